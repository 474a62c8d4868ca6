Transmit slice datasheet
========================

The slice sends a 64-bit word at 132.8125 MHz as 8.5 Gb/s NRZ on a differential laser pad. It
has two parts. tx_logic is synthesisable SystemVerilog that holds the register block, the bring-up
sequencer, the PRBS7 generator and checker, the duty-cycle loop and an RTL 2:1 stage, which hands
32 bits at 265.625 MHz to tx_slice. tx_slice is a transistor-level circuit. A CMOS 32:4 tree on vdd
and an npn13G2 CML 4:1 mux on vcc serialise the bits, clocked at quarter rate by I and Q clocks that
each pass a 5-bit duty-cycle corrector. A Cherry-Hooper predriver drives a current-switch output
stage with a post-cursor tap, a 4-bit modulation DAC, a separate 4-bit bias DAC and 50 Ω of rppd
back termination on each pad. An RC average of the pads and a StrongARM comparator with a 6-bit
threshold DAC let the logic trim the duty cycle of both clocks.

Ports of tx_slice
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Meaning
   * - vcc, vdd, gnd
     - supply
     -
     - 2.5 V and 1.2 V, each ±5 %, and ground
   * - iref
     - input
     - vdd
     - 100 µA reference current into the pin, from the chip's bias generator. The modulation, tap
       and bias DAC currents and the dcc trim step are mirrors of iref and scale with it. The rows
       hold at 100 µA, where the bias current at code 15 keeps 5.3 % of margin at slow_hot
       (10.53 mA against 10 mA, four-core CI run of commit 12f8c29).
   * - d0 to d31
     - input
     - vdd
     - data from the RTL 2:1 stage, 265.625 Mb/s on each pin, d0 sent first
   * - ck265, ck531, ck1g
     - input
     - vdd
     - clocks of the 32:4 tree at 265.625 MHz, 531.25 MHz and 1.0625 GHz
   * - cki_p, cki_n, ckq_p, ckq_n
     - input
     - vcc CML
     - quadrature clocks at 2.125 GHz, Q a quarter period after I
   * - ckw
     - input
     - vdd
     - word clock of the comparator, the ckw output of tx_logic (ck265 divided by two)
   * - mod0 to mod3
     - input
     - vdd
     - modulation code
   * - tap0 to tap2
     - input
     - vdd
     - de-emphasis tap code
   * - bias0 to bias3
     - input
     - vdd
     - bias code
   * - bias_en
     - input
     - vdd
     - high sinks the bias current from outp, low leaves outp without bias current
   * - dcci0 to dcci4, dccq0 to dccq4
     - input
     - vdd
     - duty trim codes of the I and Q clocks, offset binary, 16 is the middle
   * - thr0 to thr5
     - input
     - vdd
     - threshold code of the comparator
   * - outp, outn
     - output
     - vcc
     - laser pads, outp high for a one
   * - cmp
     - output
     - vdd
     - comparator decision, 1 when the average of outp - outn exceeds the threshold

Bit 0 of each code bus is its LSB. Every code input is a static CMOS level from a register in
tx_logic.

The monitor's sense is fixed so that the circuit and the logic agree. cmp is 1 when the average of
outp - outn exceeds the threshold, and the threshold rises with thr. The comparator resets while
ckw is low, decides on the rising edge of ckw and holds its decision through the next reset phase.
tx_logic changes thr just after a rising edge n of ckw. The comparator decides on the new threshold
at edge n + 1, and the logic samples cmp at edge n + 2, so one decision takes two word clocks. This
holds only while the comparator's ckw is the logic's own ckw, or a clock in phase with it.

Ports of tx_logic
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Timing
     - Meaning
   * - clk
     - input
     -
     - ck265, 265.625 MHz, the only clock of the logic
   * - rst_n
     - input
     - asynchronous
     - reset, active low, released through a two-flop synchroniser
   * - vdd_good, vcc_good
     - input
     - asynchronous
     - supplies good, each through a two-flop synchroniser
   * - bus_addr[3:0], bus_wdata[7:0], bus_write
     - input
     - clk
     - register bus, a write takes effect at one clk edge
   * - bus_rdata[7:0]
     - output
     - clk
     - register at bus_addr, one clk cycle after the address
   * - word_in[63:0]
     - input
     - tick
     - mission word, bit 0 sent first
   * - loop_word[63:0]
     - input
     - tick
     - returned word for the PRBS7 checker
   * - ckw
     - output
     - clk
     - word clock, 132.8125 MHz, low in reset
   * - busy
     - output
     - clk
     - training or self-test under way
   * - d[31:0]
     - output
     - clk
     - data to d0 to d31 of tx_slice
   * - mod[3:0], tap[2:0], bias[3:0], bias_en
     - output
     - clk
     - codes to the tail and bias DACs
   * - dcci[4:0], dccq[4:0]
     - output
     - clk
     - duty trim codes
   * - thr[5:0]
     - output
     - tick
     - threshold code, straight from the duty loop's register
   * - cmp
     - input
     - tick
     - comparator decision

The tick is the clk edge where ckw rises. The sequencer, the duty loop, the word source and the
PRBS7 blocks move only at ticks. The register block and the output registers of the codes move at
every clk edge, so mod, tap, bias, bias_en, dcci and dccq change one clk cycle after the register or
state that sets them, and never glitch. thr skips that output register, because one more stage would
break the two-word-clock timing of the comparator.

Words and PRBS7
---------------

The word source is the training pattern while training runs, the PRBS7 generator when CTRL bit 1 is
set, and word_in otherwise. At each tick the 2:1 stage puts word bits 31:0 on d and keeps bits
63:32 for the next clk edge, so word bit 0 leaves the pad first.

The generator (x^7 + x^6 + 1) starts from all ones at reset and gives one 64-bit word a tick while
enabled. Its sequence is that of ``benches.measure.prbs7``. The checker predicts every bit of
loop_word from the seven bits before it, so it needs no alignment, and it counts one flipped bit
three times. The first seven bits of the first word after the checker is enabled are not checked.
The checker registers loop_word at the tick that takes it, counts the word's errors at the next tick
and adds them to the count at the tick after, so ERRORS follows loop_word by two word clocks. A clear
written between ticks takes effect at the next tick.

Registers
---------

The register block is byte-wide with 4 address bits. Unused bits and the addresses 0xE and 0xF read
0, and writes to read-only registers are ignored.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x0
     - CTRL
     - 0
     - 0
     - R/W
     - training request, a 1 requests a training and the bit reads 1 while it is pending
   * -
     -
     - 1
     - 0
     - R/W
     - PRBS7 generator drives the words
   * -
     -
     - 2
     - 0
     - R/W
     - PRBS7 checker counts errors on loop_word
   * -
     -
     - 3
     - 0
     - R/W
     - dcc override, the slice takes DCCI_SET and DCCQ_SET instead of the trained codes except
       during training
   * -
     -
     - 4
     - 0
     - W
     - a 1 clears the error count, reads 0
   * -
     -
     - 5
     - 0
     - R/W
     - self-test request, a 1 requests a self-test and the bit reads 1 while it is pending
   * - 0x1
     - MOD
     - 3:0
     - 0x0
     - R/W
     - modulation code
   * - 0x2
     - TAP
     - 2:0
     - 0x0
     - R/W
     - de-emphasis tap code
   * - 0x3
     - BIAS
     - 3:0
     - 0x0
     - R/W
     - bias code
   * -
     -
     - 7
     - 0
     - R/W
     - bias enable, reaches bias_en only in READY with vcc good
   * - 0x4
     - DCCI_SET
     - 4:0
     - 0x10
     - R/W
     - trim code of I under the dcc override
   * - 0x5
     - DCCQ_SET
     - 4:0
     - 0x10
     - R/W
     - trim code of Q under the dcc override
   * - 0x6
     - DCCI
     - 4:0
     - 0x10
     - R
     - trim code of I from the duty loop, changing while training runs
   * - 0x7
     - DCCQ
     - 4:0
     - 0x10
     - R
     - trim code of Q from the duty loop, changing while training runs
   * - 0x8
     - STATUS
     - 2:0
     - 0
     - R
     - sequencer state (table below)
   * -
     -
     - 3
     - 0
     - R
     - busy
   * -
     -
     - 4
     - 0
     - R
     - vdd good, after the synchroniser
   * -
     -
     - 5
     - 0
     - R
     - vcc good, after the synchroniser
   * - 0x9
     - FLAGS
     - 0
     - 0
     - R
     - I rail, a search of the I clock ended at threshold code 0 or 63
   * -
     -
     - 1
     - 0
     - R
     - I saturated, the I error is beyond the reach of the trim
   * -
     -
     - 2
     - 0
     - R
     - Q rail
   * -
     -
     - 3
     - 0
     - R
     - Q saturated
   * -
     -
     - 4
     - 0
     - R
     - training time-out
   * -
     -
     - 5
     - 0
     - R
     - supply time-out
   * - 0xA
     - ERRORS_L
     - 7:0
     - 0x00
     - R
     - PRBS7 error count, low byte
   * - 0xB
     - ERRORS_H
     - 7:0
     - 0x00
     - R
     - PRBS7 error count, high byte, the count saturating at 65535
   * - 0xC
     - THR
     - 5:0
     - 0x20
     - R
     - present threshold code
   * - 0xD
     - SELFTEST
     - 6:0
     - 0x00
     - R
     - nine-ones trip code less seven-ones trip code of the last self-test, two's complement
   * -
     -
     - 7
     - 0
     - R
     - rail, a search of the last self-test ended at threshold code 0 or 63 and bits 6:0 are no
       reading

A write to CTRL sets bits 1 to 3 from the written byte, so a write that clears the error count must
carry the wanted values of those bits too. A 0 in bit 0 or bit 5 does not withdraw a pending
request. A request written before READY waits, and the training or self-test starts when the
sequencer reaches READY.

The flags of the duty loop (bits 0 to 3) and the training time-out are cleared when a training
starts. The supply time-out is cleared only by reset.

Note that the two bytes of the error count are read in separate bus cycles and are not captured
together. While the checker runs they can come from different counts.

Codes
-----

The laws below are the design laws at the typical corner. The blocks bench
(``python3 -m benches.blocks``) measures them at every corner, with the output stage extracted from
its layout and the other blocks on their schematics.

.. list-table::
   :header-rows: 1

   * - Code
     - Bits
     - Law at typical
     - Range
   * - mod
     - 4
     - 3.58 + 0.65 × code mA of switched tail current, tap included
     - 3.6 to 13.3 mA
   * - tap
     - 3
     - t of 27 equal tail slices steered to the tap pair, 20 log10(27/(27 - 2t)) dB of de-emphasis
     - 0 to 6.35 dB
   * - bias
     - 4
     - 4.6 + 0.4 × code mA sunk from outp while bias_en is high
     - 4.6 to 10.6 mA
   * - dcci, dccq
     - 5
     - offset binary, about 1.25 ps of high time a code against code 16
     - 31 thermometer units
   * - thr
     - 6
     - threshold of the pad average, rising with the code
     - see Threshold

Modulation
~~~~~~~~~~

The modulation current is the sum of the main and tap tails, so the tap code does not change it.
The mission code is the code whose switched current, tap included, lies nearest 12 mA at the corner
with the lane's tap code and bias. The blocks bench reads it from short runs of the output path,
starting at the code of the pad-level sweep (13 at tt, 12.08 mA at tap code 3, mission part of the
blocks bench in the four-core CI run of commit 12f8c29, schematic with the output stage extracted). The law is 2.4 %
above the plan's 3.5 + 0.633 × code, so that code 15 still gives 12 mA at the pads at the crossed
corner ss_rbcs_hot (doc/crossed_corners.rst). MOD resets to 0, and training runs at code 15
whatever the register holds.

De-emphasis tap
~~~~~~~~~~~~~~~

The tap pair carries the stream one UI late with its collectors crossed, so its slices subtract the
previous bit. A transition bit then swings with all 27 slices and a repeated bit with 27 - 2t. The
table follows from the law.

.. list-table::
   :header-rows: 1

   * - Tap code
     - Main slices
     - Tap slices
     - Repeated bit against a transition
     - De-emphasis (dB)
   * - 0
     - 27
     - 0
     - 1.000
     - 0.00
   * - 1
     - 26
     - 1
     - 0.926
     - 0.67
   * - 2
     - 25
     - 2
     - 0.852
     - 1.39
   * - 3
     - 24
     - 3
     - 0.778
     - 2.18
   * - 4
     - 23
     - 4
     - 0.704
     - 3.05
   * - 5
     - 22
     - 5
     - 0.630
     - 4.02
   * - 6
     - 21
     - 6
     - 0.556
     - 5.11
   * - 7
     - 20
     - 7
     - 0.481
     - 6.35

Bias
~~~~

The logic raises bias_en only in READY, which the sequencer reaches 256 word clocks after vcc and
vdd are both good, and only while BIAS bit 7 is set. The laser therefore sees no bias current during
power-up. The bias current pulls outp down, which moves the pad average well outside the threshold
range, so training and the self-test run with bias_en low.

Duty trim
~~~~~~~~~

Each quadrature clock passes its own dcc stage. The code is decoded to equal thermometer units, so
the step from 15 to 16 has no binary mismatch. A code above 16 lengthens the high time of the
corrected clock, and a code below 16 shortens it.

The trim moves the crossing of the dcc's input pair by a fixed offset a code, so the time step is
that offset over the slope of the clock at its crossing. The trim rows hold for the clock edge that
the benches drive, which cki and ckq must therefore have:

.. list-table::
   :header-rows: 1

   * - Input clock
     - Value
   * - swing, each side, from vcc down
     - 0.4 V
   * - 20-80 % edge (50 ps linear edge)
     - 30 ps
   * - source impedance
     - 50 Ω

A slower edge makes the step larger and a faster edge makes the reach shorter, both in proportion
to the edge time. At the corners with the least margin (ff_rwcs_hot for the step, ss_rbcs_cold for
the reach) the rows leave 1.6 % and 2 %, so by that proportion the edge must stay within 1.5 % of
30 ps. No other edge was simulated. A sine-like 0.4 V clock at 2.125 GHz would give about 3.7 ps a
code.

Threshold
~~~~~~~~~

thr sets the comparator's threshold in terms of the average of outp - outn at the pads. The
transistor DAC measures -72.7 mV at code 0 and +70.7 mV at code 63 at typical, about 2.27 mV a
code, pad-referred, with the comparator's own offset (its trip point at code 32) removed
(``python3 -m benches.monitor tt``, schematic). It covers the specification's ±64 mV at every
locked corner. The narrowest range is at slow_cold, -66.7 to +64.8 mV
(``python3 -m benches.monitor slow_cold``, schematic).

Bring-up
--------

tx_logic leaves reset two clk edges after rst_n is released, with ckw low, every code at its reset
value, both trims at 16 and thr at 32. The sequencer then steps through the states below, one step
at a tick. Its state is STATUS bits 2:0.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Leaves
   * - OFF
     - 0
     - to SETTLE when both supplies are good, and after 16384 word clocks without them it raises
       the supply time-out flag and keeps waiting
   * - SETTLE
     - 1
     - to READY after 256 word clocks of good supplies
   * - READY
     - 2
     - to TRAIN on a training request, else to SELFTEST on a self-test request
   * - TRAIN
     - 3
     - when the duty loop is done, or after 8192 word clocks with the training time-out flag and
       both trims back at 16, to SELFTEST if a self-test is requested and to READY otherwise
   * - SELFTEST
     - 4
     - to READY when the self-test is done, 287 word clocks after the request

At 132.8125 MHz the supply time-out is 123 µs, the settling time 1.93 µs and the training time-out
61.7 µs. The supply time-out counts from reset, or from the last loss of a supply.

A supply that drops sends every state to OFF. A training under way is aborted, and both trims go
back to 16 and thr to 32. A self-test under way is aborted too, and SELFTEST keeps its value.
bias_en falls at the third clk edge after vcc_good falls (two synchroniser flops and the output
register).

Duty-cycle training
-------------------

A training starts at the first tick in READY with a request pending. It forces a fixed state on
the slice:

- modulation code 15, for the largest pad swing
- tap code 0, because with the tap on the tap mux's ones fall in the other clock's high time and the
  loop would null a mix of the I and Q errors
- bias_en low
- the training pattern as the word source, with the dcc override ignored

The forcing is a multiplexer ahead of the output registers, so the register values come back when
the sequencer returns to READY.

Each clock is trained on its own, I first. The loop sends a pattern and its inverse, written first
sent bit first and repeated 16 times in the word:

.. list-table::
   :header-rows: 1

   * - Clock
     - Pattern
     - Inverse
   * - I
     - 1100
     - 0011
   * - Q
     - 0110
     - 1001

The slots of the four tree lanes start at the rising edge of I, the rising edge of Q, the falling
edge of I and the falling edge of Q. 1100 is therefore high for the high time of I, and 0110 for the
high time of Q.

For one clock the loop does the following:

#. The trim starts at code 15, and the bounds of its search at codes 0 and 31, neither of them
   measured.
#. The loop sends the pattern and waits 128 word clocks for rc_avg to settle. It then finds the
   pattern's trip point by a 6-step binary search of thr from code 32, in which cmp = 1 keeps the
   bit under test set. Each step takes two word clocks.
#. It does the same with the inverse. The difference D of the two trip codes (pattern less inverse)
   cancels the comparator's offset, and it is positive when the high time is long.
#. D ≥ 0 makes the present trim the upper bound, and D < 0 the lower bound. The next trim is the
   midpoint of the bounds, rounded down.
#. When the bounds are adjacent codes, an end code (0 or 31) that was never measured is measured
   now.
#. The loop measures D once more with the trim alternating between the two bracketing codes every
   word clock, which rc_avg averages to their midpoint. D > 0 keeps the lower code, D < 0 the upper
   one, and D = 0 the one with the smaller magnitude of D, the lower one on a tie. The loop then goes
   on to Q.

The end codes are measured only when the sign change lies next to one of them. There the pattern
averages sit near the threshold rails, and a comparator offset of 15 mV would turn a correctable
15 ps error into a rail.

A clock fails, keeps trim 16 and raises its flag in two cases:

- a search ends at threshold code 0 or 63 (rail), which a stuck comparator always gives
- the end code next to the sign change does not show the opposite sign (saturated), so the error is
  beyond the reach of the trim

A null is therefore accepted only on a measured sign change. A failed I clock does not stop the
training of Q. After Q the sequencer returns to READY, or goes on to a requested self-test. DCCI and
DCCQ then hold the trained codes, and the slice takes them unless the dcc override is set.

One measurement costs 282 word clocks (two settling waits and two searches), and a clock takes six
or seven of them. A whole training took 2824 to 3388 word clocks (21 to 26 µs) in the cases of
``python3 -m tb.logic_bench`` (model plant at its nominal parameters), well inside the training
time-out.

Self-test
---------

The self-test measures the modulation swing at the pads for the code in MOD. The host writes MOD,
sets CTRL bit 5 and reads SELFTEST once STATUS shows busy low again. A training and a self-test can
be requested in one write (0x21), and the self-test then follows the training without the bias
coming on between them. The sequencer forces tap 0 and bias_en low and keeps the register's
modulation code. MOD, TAP and BIAS are unchanged afterwards.

The logic sends a pattern with nine ones and one with seven ones, each 16 bits long and repeated in
the word:

.. list-table::
   :header-rows: 1

   * - Pattern
     - First sent bit first
   * - nine ones
     - 1111111110000000
   * - seven ones
     - 0001111111000000

After 128 word clocks of settling it finds each pattern's trip point with the search of the
training. The reading is the nine-ones trip code less the seven-ones trip code. The comparator's
offset cancels in it. So does the duty cycle of either clock, because the extra one and the missing
one fall in the slots that start at the rising and the falling edge of I. The reading is
(one - zero)/8 of the pad levels at the code over the threshold step, and it mostly changes in steps
of two codes, because both trip points move together about the offset. A whole self-test takes 287
word clocks (2.2 µs).

The tail DAC follows a change of MOD more slowly than the search's wait, with time constants of
0.37 to 0.67 µs at tt (the exponential fit of ``python3 -m benches.design tt dacs`` on commit
8a66ddc, schematic output stage, tail DAC failure note). The reading is therefore specified for a
MOD written at least 5 µs before the request, which is more than seven of those time constants. A
self-test requested just after a change of MOD, or together with a training (0x21), starts while
the tail current is still leaving the earlier code and can read outside the bound. After a
training that code is 15, so the reading comes out high at low codes.

The blocks bench reads all 16 codes on the model of every corner and compares each reading with
(one - zero)/8 over the mean threshold step, both from the transistor laws of that corner (row
selftest_error, at most 2 LSB with MOD settled, schematic except the extracted output stage, CI
run of commit 7712915):

.. list-table::
   :header-rows: 1

   * - Corner
     - Reading at code 0 / 13 / 15 (LSB)
     - Computed at code 0 / 13 / 15 (LSB)
     - Worst error (LSB)
     - Rail codes
   * - tt
     - 11 / 35 / 37
     - 10.27 / 34.24 / 37.89
     - 0.97
     - 0
   * - slow_hot
     - 9 / 33 / 37
     - 9.66 / 33.52 / 37.14
     - 0.88
     - 0
   * - slow_cold
     - 11 / 39 / 43
     - 11.54 / 38.31 / 42.38
     - 1.16
     - 0
   * - fast_cold
     - 9 / 33 / 37
     - 10.15 / 33.75 / 37.34
     - 1.33
     - 0

.. image:: selftest_scan.png

``make selftest-plot`` draws this picture from the blocks runs of the four corners.

The same bench reads codes 0 and 13 once on transistors and compares each reading with the model's
reading at that code. The output path of the blocks bench (predriver, extracted output stage, pads
and ESD, flex and far-end load, tap 0 and the bias off) starts from the data held at zero and sends
four periods of nine ones and then three of seven ones at 8.5 Gb/s. The last period of each
pattern is replayed into rc_avg, which starts from the pattern's mean, and thr_dac and the
comparator decide one threshold code a word clock. The logic's binary search ends on the highest
code that decides high, so the bench starts each search at the code that the pads' mean predicts
on the threshold law at the pads' common mode and steps one code a decision until two adjacent
codes decide apart. At tt and fast_cold every prediction held, and two decisions a search gave
the trip codes of the six-step search.

The model that the readings are compared with is the model of the self-test's own operating point.
Its levels at each code are operating points of the path with the data held at one and at zero,
and its threshold law is moved onto the trips at codes 16 and 48 searched again, in the monitor's
deck, at the pad common mode of that code. The logic then scans that model. selftest_error takes
the worse of this comparison and the model sweep above. On this release (``python3 -m
benches.design CORNER selftest_transistor`` on the blocks runs of the same corner, schematic except
the extracted output stage):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Trip codes, nine / seven ones
     - Reading, transistors / model / model sweep (LSB)
     - Pad difference, transistors / held levels (LSB)
     - Law shift at codes 16 / 48 (mV)
   * - tt
     - 0
     - 37 / 26
     - 11 / 11 / 11
     - 10.31 / 10.33
     - +0.87 / -0.87
   * - tt
     - 13
     - 49 / 14
     - 35 / 35 / 35
     - 34.14 / 34.24
     - +0.73 / -0.73
   * - slow_hot
     - 0
     - 37 / 26
     - 11 / 11 / 9
     - 10.23 / 10.24
     - +0.91 / -0.91
   * - slow_hot
     - 13
     - 49 / 14
     - 35 / 35 / 33
     - 33.43 / 33.59
     - +0.87 / -0.87
   * - slow_cold
     - 0
     - 38 / 25
     - 13 / 11 / 11
     - 11.50 / 11.51
     - +1.48 / -1.48
   * - slow_cold
     - 13
     - 52 / 11
     - 41 / 39 / 39
     - 38.21 / 38.31
     - +0.87 / -0.87
   * - fast_cold
     - 0
     - 37 / 26
     - 11 / 11 / 9
     - 10.12 / 10.14
     - +0.35 / -0.35
   * - fast_cold
     - 13
     - 49 / 14
     - 35 / 33 / 33
     - 33.66 / 33.75
     - +0.35 / -0.35

The model sweep carries the mission code's levels to the other codes by the tail DAC sweep. At
slow_hot and code 0 that gives 88.1 mV where the path held at code 0 gives 94.2 mV, and the sweep
reads 9 where the transistors read 11. The threshold law at the self-test's common mode (vcc less
45 to 48 mV at code 0 and 150 to 160 mV at code 13) is narrower than at the monitor's vcc - 0.3 V:
the trips at codes 16 and 48 move inwards by the law shift in the table.

At every corner the transistor pad difference agrees with the held levels within 0.16 LSB. The
readings at slow_cold (code 0 and code 13) and at fast_cold (code 13) still differ from the model's
by 2 LSB, the row's limit, with the pads in agreement, so the rest lies between the trips that the
search finds on the replayed patterns and the law that the model takes from DC trips at codes 16
and 48. We have not yet split it further.

The transistor check costs 217 to 262 CPU s a corner in the release's runs (tt 262 s: 177 s in the
output path runs, 45 s in the search, 26 s in the law search and 14 s in the two logic scans). With
the search started at the predicted code and the logic reading each code alone, a design run at tt
took 229 s against 237 s for the earlier search beside it on the same host (the search 15 s
against 44 s, the logic 11 s against 15 s), with the same figures. The difference of
the pads still moved by 0.32 mV (0.14 LSB) in the last period of nine ones at code 13 and tt.

The reading is specified for modulation codes 0 to 13. The threshold reaches -64.5 to +64.8 mV at
slow_cold, and the nine-ones average there (39.9 mV at code 13) leaves room for 4 sigma of
comparator offset (23.8 mV), about 4.1 sigma in all. At codes 14 and 15 a part with more offset than
about 3.7 and 3.4 sigma gets the rail flag at slow_cold instead of a reading.

Lane bench clocking
-------------------

All times are 50 % points of the bench sources, which drive every clock through 50 Ω with 50 ps
linear edges. The CML clocks swing 0.4 V on each side, from vcc down. r is any rising edge of ck265,
the first at 0.25 ns. The values are the constants of ``benches/lane_deck.py``.

.. list-table::
   :header-rows: 1

   * - Signal
     - Edge
   * - ck265
     - rises at r, 3.765 ns period
   * - ck531
     - rises 0.61 ns after every edge of ck265
   * - ck1g
     - rises 0.99 ns after every edge of ck265
   * - d0 to d31
     - change 0.89 ns after every falling edge of ck265 (0.99 ns before r), driven by the
       bench's sources with 50 ps edges
   * - cki_p
     - rises 0.309 ns after every edge of ck1g
   * - ckq_p
     - rises a quarter period (117.6 ps) after cki_p
   * - cki_n, ckq_n
     - complements of cki_p and ckq_p
   * - ckw
     - rises at every other r, 7.53 ns period

Every lane is retimed on the falling edge of Q, in the mux4 masters and in cml_dff alike. Through
the tree and lvl_cml the lanes change between 300 ps (fast_cold) and 596 ps (slow_hot) after each
ck1g edge, and the falling edge of Q reaches the latches 16 to 26 ps after the bench's edge (dcc),
as ``make lane-timing CORNER=...`` measured on the schematic at the four corners.
The phase of cki_p places that edge in the middle of the 175 ps that the lane edges leave free, so
a corner between the locked ones lands inside the same window.

The data sources follow tx_logic with clk in phase with ck265. The logic launches d on the falling
edge of clk, and the flow places the change at its ports 0.46 to 1.32 ns after that edge (fast
and slow Liberty corners, Logic, section Flow). The bench takes the middle of that spread. With
that timing ``make lane-timing CORNER=tt`` (schematic, this release) found all 28 tree bits of its
6 ns run right on the four CMOS lanes, bits 8 to 31 of the first word and the first slot of the
next, and no tap copy error.

The logic's clock and the data window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

clk of tx_logic and ck265 of tx_slice must come from one source. The rising edge of clk at tx_logic
may lie from 0.2 ns before to 1.0 ns after the rising edge of ck265 at tx_slice. d then changes
inside the tree's data window at every locked corner. The window is the earliest and the latest
change of d at the tree's pins, against the ck265 rise there, with no bit error. The figures below
are the blocks bench's of the four-core CI run of commit 12f8c29 (schematic), in steps of 44 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Earliest change (ns)
     - Latest change (ns)
     - CPU (s)
   * - tt
     - -1.797
     - +1.131
     - 63
   * - slow_hot
     - -1.775
     - +1.060
     - 53
   * - slow_cold
     - -1.776
     - +1.102
     - 75
   * - fast_cold
     - -1.812
     - +1.163
     - 63

The early edge is the set-up of the first stage's latches, which take bits 16 to 31 on the falling
edge of ck265, 1.88 ns before the rise. The late edge is set by the first bit of the new word, which
must pass all three stages before the lane holds it, from ck1g's rise 0.99 ns after ck265. The
window common to the four corners runs from -1.77 ns to +1.06 ns, both at slow_hot, 2.83 ns wide.

The tolerance of the clock relation is that window less the launch spread of d. With clk rising a
time p after ck265, d changes p + D - 1.88 ns about the ck265 rise, where D is the delay from the
falling clk edge to the change at the port. D runs from 0.46 ns (fast corner) to 1.32 ns (slow
corner) in the flow, so p may lie from -0.35 to +1.62 ns. ``flow/constraint.sdc`` holds the
output delays of d to the window rounded inward (-1.73 to +1.06 ns) and to p from -0.2 to +1.0 ns,
with the clock uncertainty (0.1 ns at set-up, 0.05 ns at hold) on top. The flow's set-up slack at
the slow Liberty corner and its hold slack at the fast one therefore cover this interface. In the
flow bench of the same CI run the paths to d kept 0.545 ns of set-up slack (slow) and 0.020 ns of
hold slack (fast).

Estimated wire loads
--------------------

Every schematic but the output stage's carries its estimated wire loads as capacitors named
Cwire_NET to gnd, at 0.1 fF per µm of route. The length of each is given beside it. The output
stage is drawn, and its capacitance extraction takes the place of such loads in every bench.

Figures at every corner
-----------------------

The table below lists every row of the specification with the figure that signoff judged at each
locked corner in one sign-off run, which its first line names. It is generated by
``make datasheet-table RUN_NAME='...'`` from the run's build folder (``SIGNOFF_RUN``, build/signoff
by default). To move the datasheet to another run, regenerate the table rather than edit it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - vcc (V)
     - Temperature (°C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2
     - 2.5
     - 27
     - typical
   * - slow_hot
     - ss
     - 1.14
     - 2.375
     - 85
     - wcs
   * - slow_cold
     - ss
     - 1.14
     - 2.375
     - -40
     - wcs
   * - fast_cold
     - ff
     - 1.26
     - 2.625
     - -40
     - bcs

The Source column says what was simulated for each figure.

.. list-table::
   :header-rows: 1

   * - Source
     - Meaning
   * - schematic, output stage extracted
     - the lane, blocks or mismatch bench, with the output stage from its capacitance extraction and
       the other 13 blocks from their schematics (signoff's netlist column reads "schematic" for these)
   * - model
     - the statistical eye or the duty-cycle plant of the model, built from the transistor figures
       that the same bench measured at the same corner or sample
   * - model and schematic, output stage extracted
     - the model's eye height against the lane's, at the lane's sampling point
   * - extracted layout
     - the stage bench of the output stage configuration, the extracted stage with its pads and ESD,
       fed and loaded by the schematics of the blocks around it
   * - RTL
     - the logic bench, the RTL in Icarus around the model plant at its nominal parameters
   * - routed
     - the OpenROAD flow of the logic, timed at the kit's slow and fast Liberty corners

An empty cell is a corner at which the row is not judged. The first lane's rows (``prbs_errors_tt``
and ``prbs_bits_tt``) and the energy are judged at tt alone. The logic and flow rows also sit in
the tt column only, because no analog corner bears on the logic benches and the flow times its own
Liberty corners. The mismatch rows run eight samples with fixed seeds at slow_hot, and their cell
gives the sample nearest the limit (the lowest-numbered one on a tie). The Status column is
signoff's verdict over all the corners of the row, and a stretch row is printed but gates nothing.

The generator fails when a row has no value at a corner where it is judged, when a row is missing
from its own table of sources, or when a line of the run's files cannot be read. Only
``--allow-missing``, which ``make datasheet-table`` never passes, writes "not measured in this run"
in place of a missing value.

.. include:: datasheet_table.rst

Stretch rows
~~~~~~~~~~~~

Two rows of the specification are stretch goals.

- ``ber`` is the model's estimate of the error rate at the best sampling phase, as its log10, from
  the corner's transistor pulses of the main and tap paths. It assumes 1.0 ps rms of random jitter
  for the host's 2.125 GHz clock source, which is not simulated. It takes the far-end noise
  of a .noise run of the output path at the same corner, and the corner's residual duty error after
  training as dual-Dirac jitter. The blocks bench prints all three beside the estimate
  (``ber_jitter_rms_ps``, ``ber_noise_rms_mv``, ``ber_dj_ps``), and the random jitter and the noise
  that would bring the rate to 1e-12 at the same sampling point (``ber_rj_margin_ps``,
  ``ber_noise_margin_mv``). The estimate is floored at 1e-40, so -40 means an error rate at or below
  1e-40, and the margins say how far the eye stands from the goal. The goal is -12 or less. A
  transistor run proves no such rate, because ngspice's devices are silent in transient and the
  lane compares 128 bits.
- ``return_loss_6g4`` is the differential return loss at the pads from 100 MHz to 6.4 GHz, with
  the extracted output stage, pads and ESD, against a goal of 12 dB. That goal leaves about 258 fF
  a pad in all, which the pad and ESD alone nearly use, so the row misses without inductive
  peaking, which the slice does not have.

Plots
-----

Each plot is committed with the command that draws it. The three lane eyes come from the
four-core CI run of commit 12f8c29, and the bathtub and self-test plots from the CI run of commit
7712915. Their folders are build/signoff/lane/spec/lane/CORNER and
build/signoff/lane/spec/blocks/CORNER of those runs.

.. figure:: lane_eye_fast_cold.png

   Far-end eye at fast_cold, the corner with the lowest eye height (schematic, output stage
   extracted). ``make eye-plot CORNER=fast_cold LANE_RUN=build/signoff/lane``.

.. figure:: lane_eye_tt.png

   Far-end eye at tt (schematic, output stage extracted). ``make eye-plot CORNER=tt
   LANE_RUN=build/signoff/lane``.

.. figure:: lane_eye_slow_cold.png

   Far-end eye at slow_cold, the corner with the highest eye height (schematic, output stage
   extracted). ``make eye-plot CORNER=slow_cold LANE_RUN=build/signoff/lane``.

.. figure:: model_bathtub.png

   PRBS7 eye and bathtub of the model from the transistor pulses of the blocks bench at tt
   (model, pulses on schematic with the output stage extracted), with 1.0 ps rms of random jitter
   and 0.46 mV rms of far-end noise. ``python3 -m benches.model_plots bathtub --pulses
   build/signoff/lane/spec/blocks/tt/pulses.npz``, with the run named in ``--label``.

.. figure:: channel_loss.png

   Differential insertion loss of the flex channel, 4 dB at 4.25 GHz, and its 1 UI pulse from an
   FFT of S21 against the SPICE ladder in ngspice (model). ``make channel``.

.. figure:: model_training.png

   Duty-cycle training of one case: 12 ps of error on I and -7 ps on Q, register tap 3, modulation
   code 4 and bias on. The logic runs in Icarus under cocotb around the model plant at its nominal
   parameters (model, RTL). ``python3 -m benches.model_plots training``.

.. figure:: selftest_scan.png

   Self-test readings of the 16 modulation codes at the four corners against the ones computed
   from the transistor swing (model on the transistor laws of the blocks bench, schematic with the
   output stage extracted). ``make selftest-plot BLOCKS_RUN=build/signoff/lane``.

.. figure:: output_stage_layout.png
   :width: 600

   The drawn output stage (layout), as ``layout/output_stage.py`` builds it. ``make layout-png``.
