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
     - ``make dac-pad`` (``benches/dac_pad_dc.sp``), bias and modulation measured at the pads,
       typical corner, schematic: bias 4.66 mA at code 0 to 10.71 mA at code 15 in 15 rising
       steps. The blocks bench sweep at every corner is not built yet.
   * - 2
     - Training used the register's tap and modulation codes. With tap code 7 and 15 ps on Q the
       I loop nulls a mix of both clocks and leaves I 5.25 ps off. The self-test reads
       (27 - 2t)/27 of the swing, and at modulation code 0 one threshold step is 2.5 ps.
     - serious
     - The sequencer forces tap 0, bias off and modulation code 15 for duty training, tap 0 and
       bias off for the self-test, and restores the registers afterwards.
     - Logic bench cases with a nonzero register tap, a low modulation code and unequal errors on
       I and Q. Not built yet (logic).
   * - 3
     - A search that ends on threshold code 0 or 63 was taken as valid. A stuck comparator gives
       equal codes and a false null with 15 ps left. A 30 mV offset (3 sigma of a 1 um2 pair)
       pushes the nine-ones trip past +62 mV.
     - serious
     - Flag every rail code, accept a null only on a real sign change, restore trim code 16 on
       failure, and size the comparator pair for an offset sigma of 5 mV or less.
     - Logic bench cases for a stuck comparator and a bias-on retrain; comparator offset from the
       mismatch samples. Not built yet (logic, comparator).
   * - 4
     - At slow_cold the switch base near 1.2 V with Vbe near 1.0 V leaves the lv tail 0.2 V, and
       less through the crossing dip. Modulation code 15 had 3 % margin. An npn13G2 cascode sees
       1.9 V at fast_cold.
     - serious
     - Modulation law of 3.5 to 13.0 mA at typical, a Vbe-tracking switch base that keeps the
       tail at 0.3 V, npn13G2v cascodes.
     - ``make dac-pad``, typical corner, schematic: modulation 3.52 mA at code 0 to 12.84 mA at
       code 15 in 15 rising steps, 11.62 mA at code 13. The lane prints the lowest tail voltage
       through the eye run and the largest Vce of the npn13G2v cascodes at every corner it runs
       (figures in the README for the typical corner). The blocks bench sweep at every corner is
       not built yet.
   * - 5
     - A threshold DAC added at the RC node settles through a 100 ns pole while the search
       decides every 7.5 ns, so the second decision sees about 3 mV of a 32 mV step.
     - serious
     - The threshold is added inside the comparator from a low-impedance DAC.
     - Comparator block bench with a threshold step decided on the next word clock. Not built
       yet (comparator, thr_dac).
   * - 6
     - The reach and step rows allow a 1.5 to 1 spread of the trim step. A fixed-current crossing
       shift spreads 1.54 to 1 from -40 to 85 C, and a binary mid-code transition adds 11 %
       sigma of DNL, so no nominal step meets both rows.
     - serious
     - PTAT tail in the dcc stage, trim unit from iref, 31 thermometer units, 1.25 ps a code at
       typical.
     - ``benches/dcc_tt.sp`` trim sweep at typical (run in this release). The blocks bench sweep
       of both clocks at every corner and the mismatch samples are not built yet.
   * - 7
     - With the bias on, outp sits up to 265 mV below outn at the load. A decision at 0 V reads
       every isolated one of PRBS7 as a zero on a working lane.
     - serious
     - The lane runs with bias code 15 on and decides bits and measures the eye about the mean of
       the far-end differential.
     - ``tests/test_measure.py``: a PRBS7 waveform offset by -250 mV gives zero errors and the
       same eye height. The lane at the typical corner runs with bias code 15.
   * - 8
     - Two equal RC sections have a slow pole at 2.62 RC. After 64 word clocks 2.7 % of a pattern
       step remains, about 2 threshold steps in the self-test.
     - minor
     - Second section at ten times the first's impedance, 128 word clocks after each pattern
       change.
     - rc_avg block bench, settling of an 86 mV step to 0.5 mV within 128 word clocks at
       slow_hot. Not built yet (rc_avg).
   * - 9
     - A CML stage fed at vcc level puts its tail near 1.6 V, so an lv NMOS sink there sees
       1.6 V against its 1.32 V rating.
     - minor
     - lv sinks only on nodes below 1.1 V, npn13G2 sources with rppd degeneration elsewhere.
     - The lane's operating-point report of the largest terminal voltage of every sg13_lv device
       and the Vce and Vbe of every conducting npn13G2 in tx_slice, at every corner the lane runs
       (figures in the README for the typical corner, the table per device in the run folder).
   * - 10
     - The comparator and the logic share ckw and a new threshold code may take a word clock to
       settle, so each search step reads the decision of the previous code. With thr parked at
       32, +10 mV of offset and 7 ps of duty error, both searches return 48 and 7 ps is kept as
       a null. A cocotb comparator that answers at once hides it.
     - serious
     - One decision every two word clocks, cmp held through the comparator's reset phase, the
       cocotb comparator given the same clocked latency, and one search checked against the
       transistor comparator's timing.
     - Not built yet (logic, comparator); stands in the pending list.
   * - 11
     - The sense of thr and cmp was not defined. A circuit with cmp = (average + thr > 0) and
       logic that expects cmp = (average > thr) run every search to code 63, and no row with
       static codes shows it.
     - serious
     - cmp is 1 when the average of outp - outn exceeds the threshold, and the threshold rises
       with thr (datasheet port table). The blocks bench checks both senses on the transistor
       rc_avg, thr_dac and comparator.
     - Not built yet (monitor blocks, blocks bench); stands in the pending list.
   * - 12
     - Eye and return-loss rows were judged on the schematic. A layout with 550 fF per pad
       instead of 350 fF gives 9.3 dB of return loss at 4.25 GHz against the 10 dB limit, while
       the schematic shows 12.9 dB.
     - serious
     - The build extracts the output stage, and the blocks and lane decks use that netlist for
       these rows. A missing extraction fails the run.
     - Not built yet (output stage layout); the eye and return-loss rows stay pending until it
       exists.
