Logic
=====

The logic (``rtl/tx_logic.sv``) feeds the slice its data and its static codes, and closes the
duty-cycle loop and the modulation self-test through the comparator. It runs from one clock, ck265
at 265.625 MHz. A divider inside makes the word clock ckw at 132.8125 MHz, and every register of the
logic moves on the ck265 edge where ckw rises (the tick). The comparator must be clocked by this ckw,
or by a clock in phase with it, so that thr and the trim codes change on the comparator's own edge.

The word source is the training pattern while training runs, the self-test pattern while the
self-test runs, the PRBS7 generator when it is selected, and the ``word_in`` port otherwise. The 2:1
stage sends bits 31:0 of each word for the first half of the word clock and bits 63:32 for the
second, so word bit 0 leaves first. The PRBS7
generator (x^7 + x^6 + 1) gives the same sequence as ``benches.measure.prbs7``. The checker takes a
returned word on ``loop_word`` and predicts every bit from the seven before it, so it needs no
alignment and counts one flipped bit three times. It registers the word at the tick that takes it,
counts the word's mismatches at the next tick and adds them to ERRORS at the tick after, two word
clocks later. A clear written between ticks takes effect at the next tick.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - input
     - ck265, 265.625 MHz
   * - rst_n
     - input
     - asynchronous reset, released through a two-flop synchroniser
   * - vdd_good, vcc_good
     - input
     - supplies good, asynchronous
   * - bus_addr[3:0], bus_wdata[7:0], bus_write
     - input
     - register bus, a write takes one clk edge
   * - bus_rdata[7:0]
     - output
     - register at bus_addr, one clk cycle after the address
   * - word_in[63:0]
     - input
     - mission word, taken at every tick
   * - loop_word[63:0]
     - input
     - returned word for the PRBS7 checker
   * - ckw
     - output
     - word clock, 132.8125 MHz
   * - busy
     - output
     - training or self-test under way
   * - d[31:0]
     - output
     - data to ser_tree, d[0] sent first
   * - mod[3:0], tap[2:0], bias[3:0], bias_en
     - output
     - codes to tail_dac and bias_dac
   * - dcci[4:0], dccq[4:0]
     - output
     - duty trim codes, 16 is the middle
   * - thr[5:0]
     - output
     - threshold code of the comparator
   * - cmp
     - input
     - comparator decision, sampled at the tick

The codes to the slice come from registers on every clk edge, so they never glitch. thr leaves the
loop's own register directly, because one more stage would break the two-word-clock timing below.

d leaves on the falling edge of clk, half a clk period after the rising edge that loads each half
of a word, so that its change falls near the middle of the tree's data window about the ck265 rise.
clk must come from the source of ck265 and run in phase with it. Its rising edge at tx_logic may
lie from 0.2 ns before to 1.0 ns after the rising edge of ck265 at tx_slice. The datasheet's section
Lane bench clocking gives the window at each locked corner and the launch spread of d from which
that tolerance follows, and the constraints below hold the flow to it.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0x0
     - CTRL
     - 0 train (write 1 to request, reads 1 while pending), 1 PRBS7 on, 2 checker on, 3 dcc override,
       4 clear the error count (write only), 5 self-test (write 1 to request, reads 1 while pending)
     - 0x00
   * - 0x1
     - MOD
     - 3:0 modulation code
     - 0x00
   * - 0x2
     - TAP
     - 2:0 de-emphasis tap code
     - 0x00
   * - 0x3
     - BIAS
     - 3:0 bias code, 7 bias enable
     - 0x00
   * - 0x4, 0x5
     - DCCI_SET, DCCQ_SET
     - 4:0 trim codes used while the dcc override is on
     - 0x10
   * - 0x6, 0x7
     - DCCI, DCCQ
     - 4:0 trim codes found by training (read only)
     - 0x10
   * - 0x8
     - STATUS
     - 2:0 sequencer state, 3 busy, 4 vdd good, 5 vcc good (read only)
     - 0x00
   * - 0x9
     - FLAGS
     - 0 I rail, 1 I saturated, 2 Q rail, 3 Q saturated, 4 training time-out, 5 supply time-out
       (read only)
     - 0x00
   * - 0xA, 0xB
     - ERRORS
     - PRBS7 error count, low and high byte, saturating at 65535 (read only)
     - 0x00
   * - 0xC
     - THR
     - 5:0 present threshold code (read only)
     - 0x20
   * - 0xD
     - SELFTEST
     - 6:0 nine-ones trip less seven-ones trip in threshold codes (two's complement), 7 rail (read
       only)
     - 0x00

The training flags are cleared when a training starts. The supply time-out flag stays set until
reset.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Leaves
   * - OFF
     - 0
     - to SETTLE when both supplies are good; flags the supply time-out after 16384 word clocks
   * - SETTLE
     - 1
     - to READY after 256 word clocks of good supplies
   * - READY
     - 2
     - to TRAIN on a training request, else to SELFTEST on a self-test request
   * - TRAIN
     - 3
     - when the loop is done, or after 8192 word clocks with the training time-out flag and both
       trims at 16, to SELFTEST if a self-test is requested and to READY otherwise
   * - SELFTEST
     - 4
     - to READY when the self-test is done

A supply that drops sends every state to OFF and aborts a training. bias_en follows the BIAS register
only in READY, so the laser sees no bias current before vcc is good and settled.

Training forces tap 0, bias off and modulation code 15, and the self-test forces tap 0 and bias off
at the register's modulation code. The forcing is a multiplexer in front of the output registers, so
the register values return unchanged when the sequencer is back in READY.

Trip search
-----------

Training and the self-test find trip points with one search block (``rtl/trip_search.sv``), which
owns thr. While its caller holds ``run`` high it waits 128 word clocks for rc_avg to settle, then
finds the trip point of the pattern on the slice by a 6-step binary search of thr from code 32, and
starts again. The comparator decides at the tick after thr changes and the logic reads the
result at the tick after that, so each step takes two word clocks. The search registers found and
the result at its last decision (rail is decoded from the registered result), and the caller acts on
them one tick later. The wait is held for that tick, so it always follows the caller's change of
pattern or trim, and one search with its wait takes 141 word clocks. A result of code 0 or 63 is a
rail.

Duty-cycle loop
---------------

Each clock is trained on its own, I first. For I the loop sends 1100 and its inverse 0011 (first sent
bit first), for Q 0110 and 1001, and finds the trip point of each. The difference of the two trip
points cancels the comparator's offset, and it is positive when the clock's high time is long.

The trim code is bisected for the sign change of that difference, starting at code 15. The end codes
0 and 31 are measured only when the sign change lies next to one of them. There the high pattern
averages sit near the threshold rails, and a comparator offset of 15 mV would put a correctable 15 ps
error on a rail.

The difference moves in whole threshold codes (0.72 to 0.8 ps of duty error each), fewer than two
of them a trim step (1.14 to 1.25 ps), so the two codes that bracket the sign change mostly read -1
and +1 and cannot tell which lies nearer the null. The loop therefore makes one more measurement,
the split: the trim alternates between the two codes every word clock, rc_avg averages them to the
duty error of their midpoint, and the sign of that difference names the nearer code. A positive
split keeps the lower code and a negative one the upper. A split that reads 0 says that the
midpoint lies within one threshold code of the null, and the smaller of the two bracketing
differences then decides, the lower code on a tie. The kept code is thus within half a trim step
plus one threshold code of the null. One clock takes six or seven measurements of 282 word clocks
each, and a whole training took 2824 to 3388 word clocks in the cases below (21 to 26 µs).

A clock fails, keeps trim 16 and raises its flag in two cases:

- a search ends at threshold code 0 or 63 (rail), which a stuck comparator always gives;
- the end code next to the sign change does not show the opposite sign (saturated), so the error is
  beyond the reach of the trim.

A null is therefore accepted only on a measured sign change.

The training trace that ``benches.training.train`` returns per case holds one row each time thr or a
trim code changes: the word clock count, thr, dcci and dccq.

Self-test
---------

The self-test checks the modulation DAC at the pads. It runs at the MOD register's code with tap 0
and the bias off, and sends two 16-bit patterns, written first sent bit first and repeated four
times in the word:

- nine ones, 1111111110000000
- seven ones, 0001111111000000

The pad averages of the two patterns are (one - zero)/16 above and below the middle level, so the
difference of their trip codes is (one - zero)/8 in threshold LSB (a quarter of the differential
amplitude), and the comparator offset cancels. The extra one and the missing one fall in the slots
that start at the rising and the falling edge of I. Those two slots always add up to half a clock
period, so the reading does not depend on the duty cycle of either clock or on the trim codes.

SELFTEST takes the difference and the rail flag when the second search ends. The flag is set when
either search ended at code 0 or 63, and the difference is then no reading. A self-test takes 287
word clocks (2.2 µs) from the request to READY. A self-test requested together with a training
(CTRL = 0x21) follows it at once, so the bias stays off between the two. Its tail current is then
still leaving code 15, which the wait does not cover (datasheet, Self-test). A supply loss aborts a
self-test and leaves SELFTEST as it was.

Both trip points lie about the comparator's offset, nearly mirrored, so their codes move together
from one modulation code to the next and the reading mostly steps by two codes. It stays within
about one LSB of (one - zero)/8 when the threshold law is straight.

We run the self-test for the register's code instead of sweeping the 16 codes in the logic. A sweep
would hold 16 readings (112 flip-flops) behind an indirect read, since only three bus addresses are
free, while the host sweeps the codes with 16 requests of 2.2 µs, each once MOD has settled. The
logic keeps one 8-bit register.

The threshold must reach each pattern's average plus the comparator offset. The threshold range is
narrowest at slow_cold, where a search can resolve -64.5 mV (code 1) to +64.8 mV (code 63). There
the nine-ones average is 39.9 mV at code 13, 42.1 mV at code 14 and 44.2 mV at code 15 (blocks
bench figures of the CI run of commit 7712915), and 4 sigma of comparator offset is 23.8 mV (5.95 mV sigma at the pads). The
specification fixes the threshold span at ±64 mV, so the self-test is specified for modulation codes
0 to 13, where code 13 leaves room for about 4.1 sigma. At slow_cold codes 14 and 15 are read up to
about 3.7 and 3.4 sigma of offset, and beyond that the search ends on a rail and the flag says so.

Verification
------------

``python3 -m tb.logic_bench`` compiles the RTL with Icarus and runs the cocotb tests in
``tb/test_tx_logic.py`` around the wrapper ``tb/tx_logic_tb.sv``. The training cases close the loop
around ``model/duty.py`` at its nominal parameters. The plant advances once a word clock on the word
assembled from d and on the codes at the slice ports, and its decision reaches cmp one word clock
later. A trained clock must end within half the largest trim step plus one threshold code of the
difference at the training code (0.625 + 0.724 = 1.349 ps on the nominal plant). Without a
comparator offset the nominal plant's null trip falls exactly on a threshold code, so the split
reads the sign of any error at the midpoint, and there the clock must also end on the code nearest
the null. A failed clock must carry exactly the expected flags and trim 16, and in every case mod,
tap, bias and bias_en must equal the registers afterwards. A
self-test reading must lie within 1 LSB of (one - zero)/8 over the mean threshold step of its plant,
or carry the rail flag where the case expects it, and every busy word must run at tap 0, bias off
and the register's modulation code with no gap in busy. The bench prints ``failures``, ``cases``,
``reset_unknown_outputs``, the residual bound and the worst residual of the trained clocks.

Results of ``python3 -m tb.logic_bench`` (model, nominal plant):

.. list-table::
   :header-rows: 1

   * - Case
     - Injected I, Q (ps)
     - Registers
     - Result
   * - Q only
     - 0, +15
     - mod 2, tap 3
     - trims 16 / 4, residual 0.00 / 0.00 ps
   * - opposite errors
     - +15, -15
     - mod 13, tap 0
     - trims 4 / 28, residual 0.00 / 0.00 ps
   * - opposite errors swapped
     - -15, +15
     - mod 1, tap 7
     - trims 28 / 4, residual 0.00 / 0.00 ps
   * - equal errors
     - +15, +15
     - mod 0, tap 5
     - trims 4 / 4, residual 0.00 / 0.00 ps
   * - unequal negative errors
     - -15, -7
     - mod 13, tap 3
     - trims 28 / 22, residual 0.00 / +0.50 ps
   * - offset +15 mV
     - +15, -15
     - mod 13, tap 0
     - trims 4 / 28, residual 0.00 / 0.00 ps
   * - offset -15 mV
     - -15, +15
     - mod 13, tap 2
     - trims 28 / 4, residual 0.00 / 0.00 ps
   * - offset +15 mV
     - -15, -15
     - mod 13, tap 0
     - trims 28 / 28, residual 0.00 / 0.00 ps
   * - offset -15 mV
     - +15, +15
     - mod 13, tap 0
     - trims 4 / 4, residual 0.00 / 0.00 ps
   * - comparator stuck at 0, stuck at 1
     - +10, -10
     - mod 13, tap 0
     - I rail and Q rail flagged, trims 16 / 16
   * - retrain with bias on
     - +10, -5
     - mod 13, tap 3, bias 15 on
     - trims 8 / 20, residual 0.00 / 0.00 ps, bias back on
   * - I beyond the trim reach
     - +25, 0
     - mod 13, tap 0
     - I saturated flagged, trims 16 / 16
   * - Q beyond the trim reach
     - 0, -25
     - mod 13, tap 4
     - Q saturated flagged, trims 16 / 16
   * - both clocks near the end of the trim
     - +17, +17
     - mod 13, tap 0
     - trims 2 / 2, residual -0.50 / -0.50 ps
   * - off the grid, lower codes nearer
     - +10.9, -6.7
     - mod 13, tap 3
     - trims 7 / 21, residual -0.35 / -0.45 ps
   * - off the grid, higher codes nearer
     - -14.6, +4.1
     - mod 13, tap 0
     - trims 28 / 13, residual +0.40 / +0.35 ps
   * - off the grid, nearer codes 0.15 ps from the null
     - -13.9, +6.1
     - mod 4, tap 0
     - trims 27 / 11, residual -0.15 / -0.15 ps
   * - off the grid, null 0.025 ps from the midpoint
     - +0.6, -0.6
     - mod 13, tap 0
     - trims 16 / 16, residual +0.60 / -0.60 ps
   * - off the grid, offset +15 mV
     - +10.9, -6.7
     - mod 13, tap 0
     - trims 7 / 21, residual -0.35 / -0.45 ps
   * - off the grid, offset -11.3 mV
     - -13.9, +6.1
     - mod 13, tap 0
     - trims 27 / 11, residual -0.15 / -0.15 ps

The nominal trim is exactly 1.25 ps a code, so the cases on its grid come out with no residual, and
the off-grid cases test the last pick. Every trained clock ended on the code nearest the null, the
worst residual is 0.60 ps against the bound of 1.349 ps, and the 40 cases gave no failure (this
release, model, nominal plant). The planted fault ``tests/faults/logic_last_pick_high.patch`` keeps
the upper bracketing code, and the bench fails five cases with it, among them -13.9 ps ending at
+1.10 ps where 0.15 ps was available. The fitted plants of the blocks stage carry the transistor
trim curves and the measured offset. On the tt plant of the blocks bench (commit 8fecbd3) the
training now ends on the nearest code in every case, and the worst residual there falls from 1.11
to 0.50 ps.

The self-test cases run on the nominal plant and on a slow_cold plant, which takes the blocks bench's
modulation law (3.4757 to 12.7655 mA), pad level (327.795 mV at 12.1522 mA) and threshold ends
(-66.61 and +64.85 mV) at that corner, each as a line. Computed readings are 10.94 + 1.98 × code LSB
on the nominal plant and 11.23 + 2.00 × code LSB on the slow_cold plant.

.. list-table::
   :header-rows: 1

   * - Case
     - Plant, offset
     - Registers, injected I, Q
     - Readings (LSB)
   * - code 8 with duty errors
     - nominal, 0
     - mod 8, tap 5, bias 9 on, +10 / -6 ps
     - 27
   * - every code
     - nominal, 0
     - mod 0 to 15
     - 11, 13, 15 ... 41, two a code
   * - after a training in the same request
     - nominal, 0
     - mod 13, tap 3, bias 15 on, +8 / -4 ps
     - 37, bias off throughout
   * - under the dcc override
     - nominal, 0
     - mod 11, dcc 12 / 12, +5 / +5 ps
     - 33
   * - comparator stuck at 0, stuck at 1
     - nominal, 0
     - mod 8
     - rail flagged
   * - offset +60 mV
     - nominal, +60 mV
     - mod 15
     - rail flagged
   * - +4 sigma at slow_cold (S3)
     - slow_cold, +23.8 mV
     - mod 0 to 13
     - 12, 14 ... 38, no rail
   * - -4 sigma at slow_cold (S3)
     - slow_cold, -23.8 mV
     - mod 0 to 13
     - 11, 13 ... 37, no rail
   * - +4 sigma at slow_cold, outside the specified codes
     - slow_cold, +23.8 mV
     - mod 14, 15
     - rail flagged on both
   * - -4 sigma at slow_cold, outside the specified codes
     - slow_cold, -23.8 mV
     - mod 15
     - rail flagged

The other tests check the reset (no unknown output bit for 256 clk cycles after reset), the register
map, the order of the two halves of each word, the PRBS7 sequence, the checker's count, its latency
of two word clocks and a clear on either phase of ckw, and the bring-up: no bias before vcc is good
and settled, the supply time-out at 16384 word clocks, and the bias removed within three word
clocks of losing vcc. A vcc lost in the middle of a training must stop it and leave both trims at
16, and one lost in the middle of a self-test must return thr to 32, leave SELFTEST at 0 and let the next self-test run. The whole
bench took 70 s of CPU time on this release, against 56 s on the same host before the split
measurement and the six off-grid cases. The training time-out is not reached by any case.

The blocks bench runs the self-test at every corner on that corner's fitted plant for the codes 0 to
15, with the lane's registers (tap, bias on) and trained trims under the dcc override, and prints
selftest_error_lsb against (one - zero)/8 over the mean threshold step of the monitor bench. A
flagged code enters that figure as 64 LSB, more than any reading can be off, so the row fails, and
selftest_rail_codes counts the flagged codes.

The same bench then reads codes 0 and 13 once on transistors (``benches/selftest_transistor.py``).
The output path sends both patterns at 8.5 Gb/s with tap 0 and the bias off, rc_avg takes the
last period of the pads from its settled state, and thr_dac and the comparator run the binary
search of the trip search block, one decision a word clock. The row takes the worse of two
figures, the model sweep (selftest_model_error_lsb) and the transistor readings against the
model's readings at the same codes (selftest_transistor_error_lsb), and a rail on either side
counts 64 LSB here too. For that comparison the logic scans the model of the self-test's own
operating point: the pad levels held at each code, and the threshold law moved onto trips searched
again at that code's pad common mode.

``tb/check_rtl.sh`` lints the RTL in Verilator with ``-Wall`` (clean) and maps it in Yosys onto the
typical SG13G2 standard-cell library. It gives 454 flip-flops and 43,797 µm² of cell area, without
timing (this release). The flow below times it.

Flow
----

``flow/run.py`` (``make flow``, and the bench ``flow`` of ``signoff/lane.toml``) takes the RTL, in
the module order of ``benches.training.RTL``, through the kit's stock OpenROAD-flow-scripts for
ihp-sg13g2: synthesis, floorplan, placement, clock tree, global and detailed routing and the final
report. It empties ``build/flow`` first, runs on every core that ``nproc`` gives (or ``NUM_CORES``)
and routes with a fixed seed. The flow times and repairs the slow (1.08 V, 125 °C) and fast (1.32 V,
-40 °C) Liberty corners together. A hook after the final report writes the worst paths of every path
group at each corner on the extracted parasitics, and the worst paths to d apart. The script prints
the worst setup and hold slack of each corner from that report, the derate from the flow's final
SDC, the detailed-route violations, core area and cell count from the flow's metrics, and its own
wall and CPU time with the CPU time of each stage from its log. A missing or unreadable report
fails the run.

We keep the platform's settings except for these:

- CTS_CLUSTER_SIZE is 8, because Liberty's fanout limit of 8 also binds the tree's leaves.
- Routing tracks on Metal1 to Metal5 sit at the cell pitches (0.48 µm across, 0.42 µm up), where
  about 96 % of the pins of the cells in use take a via on the tracks.
- The global router keeps 15 % of Metal2, 70 % of Metal3 and 90 % of Metal4 and Metal5, so that
  Metal2 stays free for the pins' vias and the upright trunks run on Metal4.
- Pin access looks for one access point a pin, once, in the global route stage, and detailed
  routing reuses it.
- The pins keep to the top and bottom edges, away from the ring's via stacks at the rails.
- HOLD_SLACK_MARGIN is 50 ps, the core utilisation 45 % and the placement density 0.60.

Constraints
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Paths
     - Constraint
     - Reason
   * - clk
     - 3.765 ns, uncertainty 100 ps (setup) and 50 ps (hold)
     - ck265
   * - every cell and net, clock and data
     - derate 0.95 early, 1.05 late
     - on-chip variation
   * - bus_addr, bus_wdata, bus_write
     - input delay 0.2 to 1.5 ns
     - register bus on clk, 40 % of the period outside
   * - every output but d
     - output delay 0 to 1.5 ns, 10 fF
     - 40 % of the period outside, ckw included
   * - d[31:0]
     - output delay -0.353 to 1.822 ns from the falling clk edge, 10 fF
     - the tree's data window common to the four locked corners (-1.73 to +1.06 ns about the ck265
       rise) with clk from 0.2 ns before to 1.0 ns after ck265
   * - word_in, loop_word, cmp
     - input delay 0.2 to 3.0 ns, multicycle 2
     - sources clocked by ckw, sampled at the next tick
   * - rst_n, vdd_good, vcc_good
     - max delay 3.765 ns, no hold check
     - two-flop synchronisers
   * - sequencer, trip search, duty loop and self-test, among themselves
     - multicycle 2
     - every register of these four loads only at a tick
   * - checker's registered word, history, flags and counts to the word's count and the error count
     - multicycle 2
     - all load only at ticks, a clear of the count included

Inputs are driven by sg13g2_buf_4. ckw rises at every tick edge and leaves the block 1.48 ns after
clk at the slow corner. The 3.0 ns word-rate budget therefore leaves 1.5 ns for the comparator, or
for the source of a word, behind ckw. No clock is created on ckw, because nothing inside is clocked
by it. A clear written between ticks waits in a flag of its own for the next tick, so the error
count loads only at ticks too, and only that flag's path to the counts stays single-cycle.
The two-cycle exceptions rest on a reading of the RTL, in which every always_ff block of those
modules loads only under ``tick``. Neither the flow nor the sign-off checks them.

Results
~~~~~~~

The flow bench of the four-core CI run of commit 12f8c29 (the flow settings above, d launched on
the falling clk edge, the checker's count in two stages, the window's late edge at 1.06 ns) gave
these figures on four cores (``NUM_CORES=4``). With the late edge at 1.07 ns, an earlier run on two
cores had given the same slack report path for path as one on four, in 336 s wall and 437 s CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setup slack, slow
     - 0.210 ns
   * - hold slack, slow
     - 0.236 ns
   * - setup slack, fast
     - 1.290 ns
   * - hold slack, fast
     - 0.020 ns
   * - setup and hold slack of the paths to d, slow
     - 0.545 and 0.591 ns
   * - setup and hold slack of the paths to d, fast
     - 1.290 and 0.020 ns
   * - derate
     - 5 %
   * - detailed-route violations
     - 0
   * - core area
     - 108,918 µm²
   * - cells (fill excluded)
     - 3,537
   * - run time
     - 370 s wall, 593 s CPU

The worst setup path at the slow corner runs from the sequencer's state to the busy port, the
worst hold path at the slow corner inside the reset synchroniser, and the worst hold path at the
fast corner to d. The paths to d run from the falling clk edge to the port in 0.55 ns at the fast
corner and 1.30 ns at the slow one. With the previous flow settings (pins on all four edges, the
release's run), the reset release of the falling-edge register kept 0.606 ns of slack in its half
period, and at the slow corner the word's count kept 0.978 ns of its two clk periods, and the error
count 1.346 ns, on its single-cycle path from the tick (OpenSTA on that run's final database and
parasitics).

The run with d on the falling edge alone missed setup at the slow corner by 0.106 ns in the error
count, behind a chain of 12 buffers that the repair had left in its adder. The count back to itself
was single-cycle then, and the path from the registered word through the mismatch count and the
saturating sum needed 7.03 ns of its 7.53 ns. The checker now holds a clear until the next tick and
counts the word's mismatches a tick before adding them, so both stages have two clk periods (Logic
bench failures, section Setup missed by the error count after the d change).

Two changes closed setup at the slow corner, where the earlier RTL failed by 1.669 ns:

- The checker registers ``loop_word`` at the tick and counts the registered word at the next one.
  The 64-bit mismatch count and the saturating sum took 6.45 ns after the 3.0 ns input budget when
  the returned word fed them directly.
- The trip search registers found and the result at the last decision, so the path from cmp
  through the bisection to the trim codes no longer shares the two clk periods with the input
  budget. With the checker change alone it failed by 0.14 ns.

Each adds one word clock of latency, and the checker's count stage one more. The error count
follows ``loop_word`` two word clocks later, and every search takes one word clock more (a
self-test two). The checker word adds 65 flip-flops, its count stage and clear flag 8, and the
registered result 7.
