Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand from the model cards and simulated nothing. A second reading of the plan
added cases 10 to 12. The plan was changed for every case below, and no limit was eased.

Each case names the test or run that covers it. Where the part that carries the test is not
built yet, the case says so and stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A bias law of 5 + code/3 mA lands exactly on 5 and 10 mA. The cascode's alpha (0.996 to
       0.999) takes code 15 below 10 mA, and a 0.1 % gain error takes code 0 above 5 mA, so a
       perfect DAC still fails a bias limit at some corner.
     - serious
     - Law of 4.6 + 0.4 x code mA, sunk through an npn13G2 cascode of Nx = 5.
     - The blocks bench (``benches/dacs.py``) sweeps the bias DAC at the pad at every corner and
       in the eight mismatch samples at slow_hot (rows ibias_low, ibias_high, ibias_monotonic and
       ibias_monotonic_mismatch). The fault ``bias_msb_switch`` must fail ibias_monotonic.
   * - 2
     - Training used the register's tap and modulation codes. With tap code 7 and 15 ps on Q the
       I loop nulls a mix of both clocks and leaves I 5.25 ps off. The self-test reads
       (27 - 2t)/27 of the swing, and at modulation code 0 one threshold step is 2.5 ps.
     - serious
     - The sequencer forces tap 0, bias off and modulation code 15 for duty training, tap 0 and
       bias off for the self-test, and restores the registers afterwards.
     - ``python3 -m tb.logic_bench`` (model, nominal plant): cases with register taps 2 to 7,
       modulation codes 0 to 2 and unequal errors on I and Q, each checking the residual and the
       restored registers. The blocks bench trains at every corner from a register state with
       modulation code 2, the model's tap and the bias on.
   * - 3
     - A search that ends on threshold code 0 or 63 was taken as valid. A stuck comparator gives
       equal codes and a false null with 15 ps left. A 30 mV offset (3 sigma of a 1 um2 pair)
       pushes the nine-ones trip past +62 mV.
     - serious
     - Flag every rail code, accept a null only on a real sign change, restore trim code 16 on
       failure, and size the comparator pair for an offset sigma of 5 mV or less.
     - ``python3 -m tb.logic_bench``: comparator stuck at 0 and at 1 (both clocks flagged, trim
       16 kept), a bias-on retrain, offsets of +-15 mV (3 sigma), errors beyond the trim reach on
       one and on both clocks (flagged). The mismatch bench feeds each sample's transistor offset
       into the plant (comparator_offset_mv, row duty_residual_mismatch).
   * - 4
     - At slow_cold the switch base near 1.2 V with Vbe near 1.0 V leaves the lv tail 0.2 V, and
       less through the crossing dip. Modulation code 15 had 3 % margin. An npn13G2 cascode sees
       1.9 V at fast_cold.
     - serious
     - Modulation law of 3.5 to 13.0 mA at typical (now 3.6 to 13.3 mA, 2.4 % more for the
       crossed corner ss_rbcs_hot), a Vbe-tracking switch base that keeps the tail at 0.3 V,
       npn13G2v cascodes.
     - The blocks bench sweeps the modulation and de-emphasis at the pads at every corner (rows
       imod_low, imod_high, imod_monotonic, deemph_*). The lane prints the lowest tail voltage
       through the eye run and the operating-point report of every npn13G2 and npn13G2v at every
       corner.
   * - 5
     - A threshold DAC added at the RC node settles through a 100 ns pole while the search
       decides every 7.5 ns, so the second decision sees about 3 mV of a 32 mV step.
     - serious
     - The threshold is added inside the comparator from a low-impedance DAC.
     - ``benches/monitor.py`` in the blocks bench at every corner: a 16-code threshold step in
       both directions, decided correctly at the next decision by a kit flip-flop on cmp
       (step_decided_next = 1 at tt, slow_hot, slow_cold, fast_cold and the six crossed corners,
       ``python3 -m benches.monitor CORNER``, schematic).
   * - 6
     - The reach and step rows allow a 1.5 to 1 spread of the trim step. A fixed-current crossing
       shift spreads 1.54 to 1 from -40 to 85 C, and a binary mid-code transition adds 11 %
       sigma of DNL, so no nominal step meets both rows.
     - serious
     - PTAT tail in the dcc stage, trim unit from iref, 31 thermometer units, 1.25 ps a code at
       typical.
     - ``benches/dcc_trim.py`` in the blocks bench, both clocks at every corner (rows
       duty_reach_low, duty_reach_high, duty_step) and in the mismatch samples at slow_hot
       (duty_step_mismatch). The trim unit comes from iref and the stage's tail is PTAT. The
       crossed corners with the passives at the opposite spread still miss (see the crossed
       corners note).
   * - 7
     - With the bias on, outp sits up to 265 mV below outn at the load. A decision at 0 V reads
       every isolated one of PRBS7 as a zero on a working lane.
     - serious
     - The lane runs with bias code 15 on and decides bits and measures the eye about the mean of
       the far-end differential.
     - ``tests/test_measure.py``: a PRBS7 waveform offset by -250 mV gives zero errors and the
       same eye height. The lane runs with bias code 15 at every corner.
   * - 8
     - Two equal RC sections have a slow pole at 2.62 RC. After 64 word clocks 2.7 % of a pattern
       step remains, about 2 threshold steps in the self-test.
     - minor
     - Second section at ten times the first's impedance, 128 word clocks after each pattern
       change.
     - ``benches/monitor.py`` in the blocks bench at every corner (rc_settle_words): 45 word
       clocks at tt and 55 at slow_hot against 128 (``python3 -m benches.monitor CORNER``,
       schematic).
   * - 9
     - A CML stage fed at vcc level puts its tail near 1.6 V, so an lv NMOS sink there sees
       1.6 V against its 1.32 V rating.
     - minor
     - lv sinks only on nodes below 1.1 V, npn13G2 sources with rppd degeneration elsewhere.
     - The lane's operating-point report of the largest terminal voltage of every sg13_lv device
       and the Vce and Vbe of every conducting npn13G2 in tx_slice, at every corner (the table per
       device in the run folder).
   * - 10
     - The comparator and the logic share ckw and a new threshold code may take a word clock to
       settle, so each search step reads the decision of the previous code. With thr parked at
       32, +10 mV of offset and 7 ps of duty error, both searches return 48 and 7 ps is kept as
       a null. A cocotb comparator that answers at once hides it.
     - serious
     - One decision every two word clocks, cmp held through the comparator's reset phase, the
       cocotb comparator given the same clocked latency, and one search checked against the
       transistor comparator's timing.
     - The logic decides once every two word clocks (``rtl/trip_search.sv``) and the cocotb plant
       returns the decision one word clock after the threshold it used (``model/duty.py``). The
       transistor comparator's latency is measured at every corner (latency_words = 2, step
       decided at the next decision). The fault ``logic_early_decision`` reads cmp one word clock
       early and must fail the logic bench.
   * - 11
     - The sense of thr and cmp was not defined. A circuit with cmp = (average + thr > 0) and
       logic that expects cmp = (average > thr) run every search to code 63, and no row with
       static codes shows it.
     - serious
     - cmp is 1 when the average of outp - outn exceeds the threshold, and the threshold rises
       with thr (datasheet port table). The blocks bench checks both senses on the transistor
       rc_avg, thr_dac and comparator.
     - ``benches/monitor.py`` in the blocks bench at every corner checks both senses on the
       transistor rc_avg, thr_dac and comparator at both ends of the pad range and with the bias
       on (threshold_sense_ok), and the threshold law rises with thr at every eighth code.
   * - 12
     - Eye and return-loss rows were judged on the schematic. A layout with 550 fF per pad
       instead of 350 fF gives 9.3 dB of return loss at 4.25 GHz against the 10 dB limit, while
       the schematic shows 12.9 dB.
     - serious
     - The build extracts the output stage, and the blocks and lane decks use that netlist for
       these rows. A missing extraction fails the run.
     - ``signoff run signoff/output_stage.toml`` judges the return loss of the extracted stage at
       every corner (11.2 dB at slow_cold, with 29.7 fF of extracted wiring a pad), and
       signoff/lane.toml gives the output stage its layout, so the blocks and lane benches judge
       the eye and return-loss rows on the extraction. Without the GDS every such row fails.

Review of the first lane
------------------------

The first transistor lane was read and run at tt and slow_hot from a clean clone, and its cost
was profiled. Each finding was mended in the circuits or the lane bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - No operating point at slow_hot, slow_cold and fast_cold. The power-up's 300 ns maximum
       step could not follow the bias cascode's collector current while vcc passed 0.9 V. The
       self-heating note and the device named by 'timestep too small' had misled the first
       diagnosis.
     - serious
     - Power-up with a 10 ns maximum step, bias_en raised only after vcc is up, the power-up's
       end state seeding the one operating point. The bias DAC's replica keeps its self-heating,
       and its comment now gives the kit's rth (about 0.9 K at 0.17 mW for npn13G2v).
     - The lane at every corner in CI (power_up_attempts is printed). The cause and the runs are
       in the lane failure note.
   * - R2
     - The bias cascode had Vcb of 0.28 V at slow_hot and 0.13 V at slow_cold at the operating
       point, while outp swings about 300 mV below its mean, so it saturated on every low bit.
     - serious
     - Three npn13G2v of Nx = 4 whose base comes from a replica Vbe over rppd to gnd, so the
       emitter sits near 0.44 to 0.55 V. The disabled DAC holds the emitter near vdd.
     - ``benches/bias_dac_dc.sp`` with the pad at 1.78 V: Vcb 0.39, 0.47, 0.27 and 0.37 V at tt,
       slow_hot, slow_cold and fast_cold (schematic). The lane prints the lowest Vcb of the
       cascode through the eye run at every corner (bias_cascode_vcb_min_v).
   * - R3
     - lvl_cml cascode Vce 1.61 to 1.64 V at fast_cold, mux4 Vce 0.37 V and dcc Vce 0.398 V at
       slow_hot, Vbe 0.97 to 0.99 V in dcc, mux4 and the bias cascode at slow_cold.
     - serious
     - npn13G2v cascodes in lvl_cml, defined currents in the unselected mux4 branches and larger
       mux4 devices, a shared load resistor in the dcc first stage, npn13G2v in the bias cascode.
     - Block benches at the four corners (lvl_cml cascode Vce 1.68 V on npn13G2v at fast_cold,
       mux4 Vce at least 0.412 V, dcc at least 0.445 V, Vbe at most 0.943 V in dcc and 0.936 V in
       mux4 at slow_cold). The lane's operating-point report at every corner.
   * - R4
     - The operating-point report covered the op only, and the swinging lv nodes were never
       checked against the sg13_lv rating.
     - minor
     - The lane records the largest sg13_lv terminal voltage over the eye run on the lvl_cml pair
       drains, the mux4 and cml_dff tails and the dcc sinks; every cell bench prints it too.
     - lv_max_transient_v at every corner of the lane.
   * - R5
     - One lane run cost 58 CPU minutes at tt, with the operating point solved twice.
     - serious
     - One operating point, KLU, 6 ns of settling, a dcc decoder of 165 instead of 354 MOSFETs a
       cell, a bias DAC of 24 instead of 63. The step cap stays at 1 ps: a 2 ps cap differs from a
       0.5 ps reference by 11.3 mV and 1.04 ps on the far-end differential, the 1 ps cap by 3.0 mV
       and 0.27 ps.
     - The lane prints its time points and CPU seconds at every corner. With the trapezoidal rule
       (C2) and a shorter window the bench costs 701 to 771 CPU s a corner in the CI run of the
       corner lanes, inside the 20-minute target (lane failure note).

Review of the second design round
---------------------------------

The changed parts of the plan (the bias DAC's enable and headroom, the power-up, the comparator's
timing and threshold DAC, the duty loop's search, the dcc decoder) were reviewed by a reviewer who
read only the specification and the changed plan, worked the cases by hand and ran single-device
checks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - The threshold pair's gates were taken to sit at vdd x code/64 near 0.6 V, below the hv
       threshold, which would make the threshold law strongly bent (code 20 at +10 mV instead of
       -27 mV at tt).
     - serious (claimed)
     - None needed. Output dividers put both gates near 0.68 vcc, where the input pair sits, and
       the ladder swings them by about +-156 mV. Measured trips at 16 codes are on a line (local
       steps 0.91 to 1.04 of the mean at tt, slow_cold and slow_hot).
     - ``benches/monitor.py`` measures every eighth code at every corner and prints
       threshold_step_ratio_min and threshold_step_ratio_max; a trip at the edge of its search
       window fails.
   * - S2
     - When both clocks need a trim code of 30 or more, training takes 3365 word clocks, more than
       the 3085 quoted, so a time-out sized from that figure would fire before the saturation flag.
     - minor
     - The training time-out is 8192 word clocks.
     - Logic bench cases with +17 ps on both clocks (trained) and +25 ps on both (both saturation
       flags, no time-out).
   * - S3
     - The self-test's nine-ones trip at modulation code 15 (43.8 mV at the pad) plus 4 sigma of
       offset (23.8 mV) passes the threshold's end at slow_cold (+64.8 mV).
     - minor
     - The specification fixes the threshold span, so the self-test's code leaves the room. It
       runs at the register's modulation code and is specified for codes 0 to 13, whose nine-ones
       average at slow_cold (at most 39.9 mV) and 23.8 mV of offset stay inside codes 1 to 63
       (-64.5 to +64.8 mV). At codes 14 and 15 a larger offset than about 3.7 and 3.4 sigma ends
       a search on a rail, which is flagged and gives no reading.
     - ``python3 -m tb.logic_bench`` on a slow_cold plant (blocks bench laws): offsets of +23.8
       and -23.8 mV read codes 0 to 13 within 1 LSB with no flag, and codes 14 and 15 at +23.8 mV
       and 15 at -23.8 mV are flagged. The blocks bench reads all 16 codes at every corner
       (row selftest_error).
   * - S4
     - The dcc step spreads 1.59 to 1 over the crossed corners with the passives at the opposite
       spread, more than the 1.5 to 1 that the reach and step rows allow together.
     - minor
     - Not mended: the unit would have to track the degeneration resistor. The locked corners
       pass.
     - Crossed-corner runs of ``benches/dcc_trim.py`` (crossed corners note).
   * - S5
     - A loss of vcc with vdd held must clear bias_en, or the laser sees the bias current during
       the next vcc ramp.
     - minor
     - The sequencer allows the bias only in its ready state with vcc good (synchronised), and
       returns to waiting for supplies on a loss.
     - Logic bench case supply_sequence (vcc dropped during mission).
   * - S6
     - The lane's state must be seeded at least 600 ns after bias_en at slow_hot (about 110 ns time
       constant), or the outp mean still drifts through the compared bits.
     - minor
     - The lane raises bias_en when vcc is up and ends the power-up several microseconds later.
     - The lane's power-up at every corner; its eye is measured about the mean of the compared
       window.

Review of the corner lanes
--------------------------

The lanes of the second design round were read slot by slot where the model and the transistors
disagreed, and the eye run's integration was checked against a finer reference at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At tt one mux4 slot's tap carried the bit three UI later instead of the bit before, so the
       eye was 25.9 % below the model's. cml_dff sampled L3 one UI after the mux4 masters, and
       the lanes, which the bench had timed from the tree's delay alone, changed inside that UI.
       Through the tree and lvl_cml the lanes arrived over a 437 ps spread of corners in a
       470.6 ps period, so no fixed clock phase could have retimed every corner.
     - serious
     - cml_dff samples on the falling edge of Q with the mux4 masters. lvl_cml drives its pair
       gates between vdd and a raised low rail, which cut its delay from 259-394 ps to 81-153 ps
       over the corners. The bench places the falling edge of Q in the middle of the gap that
       the measured arrival range leaves.
     - ``make lane-timing CORNER=...`` at the four corners (arrival range, margins to the falling
       edge of Q, tap check); tap_copy_errors and model_eye_error_pct in the lane at every corner;
       ``benches/mux4_tt.sp`` at eight lane phases. The lane failure note has the figures.
   * - C2
     - The eye run's Gear integration at a 1 ps cap differed from a 0.5 ps reference by 2.68 mV
       at slow_cold and 4.41 mV at fast_cold, above the 2 mV that the comparison allows.
     - minor
     - The eye run integrates by the trapezoidal rule with a 1.5 ps cap (at most 1.92 mV and
       0.15 ps from the reference at every corner), and the power-up keeps Gear.
     - ``make step-check CORNER=...`` at slow_cold, fast_cold and slow_hot, and the tt study, in
       the lane failure note.

Review of the release that holds the specification
--------------------------------------------------

The release was run from a clean clone, its far-end waveforms were decided independently, and its
benches, logic, flow, model and documents were read with blocks rerun in copies. The findings
below concern what the figures measure, the corners that the specification's ranges allow, the
interface between the logic and the tree, and the cost of CI. Findings V3 to V6, V17 and the
predriver part of V15 concern the laser side of the output path and are not built yet: they stand
in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - duty_step was the largest step of a curve interpolated in the DC trim current between
       codes 0, 16 and 31. Adjacent codes simulated in the same deck gave 1.418 ps at tt (I, 0 to
       1) against 1.257 ps reported, and 1.44 to 1.49 ps at slow_hot (Q, 0 to 1) against 1.27 ps.
     - serious
     - The trim sweep simulates the steps 0-1, 7-8, 15-16, 23-24 and 30-31 and each clock's least
       even DC step in one transient with a code schedule. Each code is held until its last two
       periods agree within 0.05 ps, and the run fails if it still moves after two retries. A
       retry simulates only the runs of adjacent codes that hold a moving code. The HBTs start at
       their running temperature, taken from a two-period run at the first code, because their
       warm-up (about 6.8 ns) had added 0.22 ps to the first step at slow_cold while passing the
       settle test. Crossings come from an inverse cubic through four samples. duty_step and
       duty_step_mismatch judge only simulated steps, and the reach rows the simulated codes 0
       and 31 against 16.
     - ``tests/test_dcc_trim.py``. Design runs of the trim part (schematic): largest step
       1.2593 ps at tt and 1.2154 ps at slow_cold, 1.3433 ps in mismatch sample 1, one transient
       each (1.5385 and 1.5729 ps before the thermal start). The blocks bench at every corner and
       the mismatch bench in its eight samples (rows duty_step, duty_step_mismatch,
       duty_reach_low, duty_reach_high): in the four-core CI run of commit 12f8c29, with the
       trim deck's cml_dff on Q inverted, 1.21 to 1.29 ps at the corners and 1.28 to 1.45 ps in
       the samples, one transient in every run.
   * - V2
     - imod_monotonic counted any positive difference over holds that ended before the tail
       current settled. With the tail DAC's LSB switch held off, 7 of 8 flat pairs read as
       rising (+2.5 to +30.3 µA), and the count missed 15 only by a -0.2 µA accident.
     - serious
     - A level is the pad current at the end of its hold, and an exponential fit over the hold's
       last 60 % must put it within a tenth of the law's mean step of its settled value, or the
       holds double (three runs at most) and the run fails. A step counts as rising only above
       half the mean step, for modulation, bias and de-emphasis.
     - ``tests/test_dacs.py``. The planted fault ``tail_lsb_dead`` gives 7 rising steps at tt,
       slow_hot, slow_cold and fast_cold (DAC part, schematic), and signoff's fault check runs
       it against the DAC part's row at tt. ``bias_msb_switch`` still gives 14.
   * - V7
     - dcc reach 14.44 ps at ss_rbcs_cold and step 1.556 ps at ff_rwcs_hot. The unit sinks
       (1.5/1 µm against a 2 × 5 µm reference) spread 1.30:1 and left saturation, more than
       rppd's 1.22:1, and the step scales with the input clock's slope.
     - serious
     - The reference, the units and the large sinks are one 8/2 µm finger at 12.5 µA (1.04:1
       over the corners), with 385 Ω of degeneration. The clock inputs' edge is stated in the
       datasheet (0.4 V a side, 30 ps from 20 to 80 %, 50 Ω). No limiting stage is built, so no
       edge tolerance is shown: that item stays pending.
     - Adjacent-code design runs of the cell (schematic): worst step 1.477 ps at ff_rwcs_hot,
       1.448 ps in the mismatch samples at slow_hot, least reach 15.31 ps at ss_rbcs_cold. The
       blocks and mismatch benches in CI, and ``make crossed`` (crossed corners note).
   * - V8
     - Misses at crossed corners stood only in a document: dcc reach and step, lvl_cml's swing
       (0.297 V at ss_rbcs_cold, 0.3994 V at ff_rwcs_hot), its 1.328 V gate at ss_cold_high and
       dcc Q1 at 0.366 V of Vce at ff_rwcs_hot.
     - serious
     - lvl_cml's tail mirror holds its diode's drain at the tail level through a replica pair
       device, so the tail spreads 1.103 to 1.117 mA and the swing follows rppd alone. dcc's
       crossing stage runs 1 mA into 270 Ω loads, so Q1 keeps 0.408 V. ``make crossed`` runs
       every block bench at the six crossed corners in one pass, writes one table and prints
       each miss as a pending row.
     - ``tests/test_crossed.py``; ``benches/lvl_cml_tt.sp`` at the ten corners (swing 0.315 to
       0.385 V, highest lv terminal 1.316 V); ``benches/dcc_headroom.sp``; the named pass of
       ``make crossed`` in the crossed corners note, whose misses stand in the pending list. The
       pass could not read the mux4 figures, because ngspice's notes on stderr split its echoed
       sweep lines in the merged log. The block decks now keep stdout and stderr in files of
       their own, the sweep lines are read only when whole, and ``make crossed-refresh
       BENCH=mux4_tt`` gave 0 errors at the nominal phase and 7 of 8 clean phases at all six
       crossed corners (schematic).
   * - V9
     - The tree decides every bit at tt for d changing from 1.8 ns before to 0.8 ns after the
       ck265 rise and errs from 1.2 ns after. The logic launched d on its clock's rising edge, the
       flow let d arrive 2.27 ns after it, and nothing related the logic's clock to ck265.
     - serious
     - d leaves serial_2to1 from a register on the falling clk edge. clk is stated in phase with
       ck265, from 0.2 ns before to 1.0 ns after its rise. The flow's constraints bound d's
       output delays from the window common to the four corners (-1.73 to +1.06 ns).
     - The blocks bench prints the tree's window at every corner (``benches/tree_window.py``;
       four-core CI run of commit 12f8c29: -1.797/+1.131, -1.775/+1.060, -1.776/+1.102 and
       -1.812/+1.163 ns at tt, slow_hot, slow_cold and fast_cold). The flow bench's slack rows
       cover the paths to d (same run: setup 0.545 ns slow, hold 0.020 ns fast). The first flow
       run with d on the falling edge missed setup at the slow corner by 0.106 ns in the PRBS
       checker's error count. The count now adds a registered word count at ticks only, under
       the two-cycle exception, and that run met every slack row (logic failure note).
       ``make lane-timing CORNER=tt`` decides 28 of 28 tree bits.
   * - V10
     - The duty loop's last pick took the upper code on a -1/+1 tie of the trip difference
       (+1.11 ps where -0.12 ps was available at tt), and the logic bench passed with either pick.
     - minor
     - After the bracket, one more measurement with the trim alternating between the two codes
       every word clock: its sign keeps the nearer code. The logic bench injects errors off the
       trim grid and bounds the residual by half a trim step plus one threshold code.
     - ``make logic``: 40 cases, worst residual 0.60 ps against 1.349 ps. The planted fault
       ``logic_last_pick_high`` fails five cases and signoff's fault check runs it.
   * - V11
     - selftest_error compared the model with itself. No transistor run sent the nine-ones and
       seven-ones patterns through the pads, rc_avg and the comparator.
     - minor
     - The blocks bench reads codes 0 and 13 on transistors: the output path at tap 0 with the
       bias off, its pads replayed into rc_avg from the settled state, and a search on thr_dac and
       the comparator that ends where the logic's binary search does. The model is taken at the same operating point
       (held levels, threshold law at the pads' common mode). selftest_error_lsb is the worse of
       that comparison and the model sweep.
     - ``tests/test_selftest_transistor.py``. Design runs (schematic, extracted output stage):
       transistor against model 0, 0, 2 and 2 LSB at tt, slow_hot, slow_cold and fast_cold. The
       row selftest_error in CI.
   * - V12
     - eye_modulation was a DC operating point with ideal tails at tap code 0, not the switched
       current of the eye run (12.39 against 12.00 mA at slow_hot). Read as the switched current,
       it came to 12.78 mA at fast_cold: the eye run started with the mux4 latches balanced, and
       tmain's rise with the first data left 0.46 mA more tail current for about 0.5 µs.
     - minor
     - The lane takes the mean of the summed collector currents of the output cascodes over the
       compared bits at its own tap code, and the bias current for the energy the same way. The
       eye run's operating point holds every latch of both mux4s and the cml_dff at a zero. The
       mission code comes from short output-path runs at the lane's tap and bias, simulated at
       each adjacent code towards 12 mA, and the code nearest 12 mA is kept. A project row holds
       tap_copy_errors at 0 at every corner. The tap sweep of the first lane is removed, because
       the lane takes its tap from the model.
     - ``tests/test_evaluate.py``, ``tests/test_fit.py``, ``tests/test_mission.py``,
       ``tests/test_lane.py``. Mission part (schematic, extracted output stage): 12.083, 12.255,
       11.831 and 12.312 mA at tt, slow_hot, slow_cold and fast_cold. Design run of the lane at
       fast_cold: 12.321 mA. The lane at every corner in CI (rows eye_modulation and tap_copy).
   * - V13
     - ber_log10 = -40 was the floor of assumed jitter and noise. No deterministic jitter entered,
       and the noise came from one tt run of an older output path.
     - minor
     - The model adds the residual duty error after training as dual-Dirac jitter, takes the
       far-end noise of today's output path at each locked corner, and prints the random jitter
       and the noise that would bring the eye to 1e-12. The lane measures its own deterministic
       edge jitter at the far end (by mux slot and direction) and prints the estimate with it.
     - ``tests/test_model_eye.py``, ``tests/test_evaluate.py``. The blocks bench at every corner
       (ber_rj_margin_ps, ber_noise_margin_mv) and the lane (edge_jitter_ps, lane_ber_log10).
   * - V14
     - CI took 275 CPU minutes: the blocks stage ran again in every lane, and two circuit faults
       reran the whole blocks bench at four corners (52 CPU minutes).
     - serious
     - The blocks bench is a list of parts. Faults name project rows on part benches at tt (the
       DAC laws, and the trim sweep alone for the dcc fault), so a fault reruns one part at one
       corner. The lane runs only the parts that give its codes and pulses, and trains on a trim
       curve held at five codes. The trim sweep settles in one transient at the locked corners
       (thermal start, retries of the moving chains only), the flow keeps Metal2 for pin access
       and finds one access point a pin, and the tree window runs at a 20 ps step. The eye run's
       cap stays at 1.5 ps, because caps of 2 to 3 ps missed the 2 mV point agreement with the
       0.5 ps reference at fast_cold. Since then the eye run's operating point goes straight to
       gmin stepping and the run leaves out the bench's data buffers (the power-up keeps them),
       the power-up ends 1.8 us after bias_en, the trim holds settle every code of the eight
       samples in one transient, the bias DAC's code source steps between codes, the output
       path's seed-only holds are shorter, the self-test's trips are searched from their
       predicted codes, and the tree window brackets each edge before stepping through it. The
       trim deck's cml_dff is now clocked by Q inverted, as in the slice (dcc failure note).
     - The four-core CI run of commit 2509855 recorded in the README: about 86 minutes and about
       290 CPU minutes (410 for commit 9cad014), against the 50 minutes aimed at. The CI run of
       commit a7e5810 failed because the duty_trim part bench, then the trim with the training,
       ran past its 15-minute limit, so its row gave no figure and the dcc fault could catch
       nothing. That bench now runs the trim sweep alone, and the dcc fault is caught by the trim
       part's reach (7.2 ps at tt). The four-core CI run of commit 12f8c29 took 77 minutes and
       about 280 CPU minutes with every figure unchanged but the trim steps (the corrected load)
       and the tree window (the bracketed search); the cost stays open in the pending list with
       its three rounds of attempts.
   * - V15
     - The datasheet table held the absolute paths of the run folder it came from, and the model
       note quoted 140 compared bits where the lane compares 128.
     - minor
     - The model note says 128. The table's generator writes the run folder as it is given, and
       the table in doc/ is generated from the relative path ``build/signoff`` of the four-core CI
       run of commit 12f8c29.
     - The model note; ``doc/datasheet_table.rst`` and its first line.
   * - V16
     - agauss draws in instance order, so the monitor's DAC deck and search deck of one mismatch
       sample gave thr_dac different devices (3.4 to 4.2 mV apart in one sample at slow_hot).
     - minor
     - Every monitor deck places the shared blocks first and in one order, the bench refuses a
       deck that breaks it, and the search deck checks thr_dac against the sweep within 10 µV.
     - ``tests/test_monitor.py``; design runs of two samples at slow_hot (decks agree within
       0.01 µV); the mismatch bench's comparator offsets.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The documents had the search's wait settle the tail DAC, whose 0.37 to 0.67 µs outlast
       it. iref's scaling was unstated.
     - minor
     - Self-test specified for MOD written 5 µs ahead, iref's scaling stated.
     - Datasheet, Self-test and Ports.
