DCC and bias generator design failures
======================================

Clock swing followed the trim code
----------------------------------

The first crossing stage had 640 ohm of emitter degeneration per side and 10 uA trim units. The
step was right (1.30 ps a code at tt), but the stage gain was only 0.4. At the end codes the
crossing sits 0.2 V from the centre of the input swing, so on one half cycle the limiting stage
saw about 90 mV and did not switch fully. The output swing fell from 0.35 V at code 16 to
0.316 V at code 0, which leaves nothing for the low rppd corner against the 0.3 V that the
clock pairs of mux4 and cml_dff need.

Fix:

- Degeneration is now 410 ohm with 15 uA units, which keeps the offset per code near 6 mV.
- The crossing-stage loads went from 270 to 300 ohm and the tail from 0.8 to 0.6 mA PTAT, so the
  largest collector drop stays near 0.33 V and Q1 and Q2 keep 0.4 V of Vce.
- The stage gain is now about 0.7. At tt the swing stays between 0.39 and 0.41 V over all 32
  codes.

PTAT core stayed off after power-up
-----------------------------------

The first start-up released its kick through an lv NMOS whose gate sat on the anode of the 1:8
core. With a threshold near 0.35 V that device already turned on at 0.5 V, where the core
carries only nanoamps. A transient from zero with the supplies up ended with 2.6 nA in the PTAT
outputs after 2 us.

Fix: the kick is now released by the core current itself. A quarter of the core current is
mirrored into kick against a 10 uA pull-up, so the kick holds until the core carries about
40 uA. The same transient now settles at 99.9 uA.

Limiting stage below 0.4 V of Vce at slow_hot
---------------------------------------------

The crossing-stage loads hung straight from vcc, so the limiting stage had its bases at vcc and
its emitters one Vbe (0.83 V at 85 C) below, while its own loads dropped 0.41 V at the high rppd
corner. Q4 came down to 0.402 V of Vce over a clock period at code 0, and the lane's operating
point showed 0.398 V.

Fix: both crossing-stage loads now hang from a common 67 ohm rppd (XRtop1). It carries the
constant 1.1 mA of the tail and the trim units, so it lowers both limiting-stage bases by 75 mV
at every code. The lowest Vce over a period at slow_hot is now 0.445 V (Q1 at code 31) and
0.467 V (Q4 at code 0).

Output followers above 0.96 V of Vbe at slow_cold
-------------------------------------------------

The followers ran 1.6 mA in Nx = 2, 0.8 mA per Nx, and reached 0.975 V of Vbe at slow_cold,
where the kit's npn13G2 model is valid up to 0.96 V.

Fix: the followers are Nx = 4 at the same current. The highest Vbe over a period at slow_cold is
now 0.943 V, in Q1 at code 31, and the followers stay below 0.934 V.

Both figures come from ``benches/run.sh benches/dcc_headroom.sp CORNER`` on the schematic.

Static thermometer decoder dominated the lane's cost
----------------------------------------------------

The 31-unit thermometer was decoded by static CMOS gates (254 devices) that drove complementary
switch pairs, 354 MOSFETs in a cell and 708 in the lane. Every one of them sits at DC through
a lane run and still costs a PSP103 evaluation at each Newton iteration.

Fix: the code is now decoded in the current path itself. Unit i reaches suma through switches on
the code bits exactly when the code exceeds i (its own switch for each zero bit of i, and the
switch shared by its prefix for each one bit), and a return switch biased from a replica sends it
to sumb otherwise. The cell holds 165 MOSFETs: 34 unit sinks, 31 return switches, 95 code
switches and 5 others. The transfer is unchanged, and the DC sweep of the trim currents over all
32 codes at tt gives steps of 23.5 to 24.1 uA in the difference of the two sides.

Return switches leaked at fast_cold
-----------------------------------

With the returned sinks held at 0.26 V, the steps of the trim-current difference at fast_cold fell
from 28.7 to 14.5 uA across the codes. The PTAT bias of the cascodes is lowest at -40 C and rppd
is at its low corner there, so suma came down to 0.39 V and a unit on the suma side sat only
0.1 V above a returned one. Its return switch then carried part of the unit current, and more of
it as suma fell with the code.

Fix: the replica now holds returned sinks at 0.13 to 0.2 V (6.2 kohm instead of 14 kohm). They
sit at the edge of saturation and carry 10 to 15 % less than a unit on the suma side, which only
scales the step. The steps now stay within 9 % of each other at fast_cold (23.4 to 25.5 uA) and
within 4 % at tt, slow_hot and slow_cold, from the DC sweep in ``benches/dcc_trim.py``.

Floating nodes stopped the operating point
------------------------------------------

A node of the switch network floats at the codes where its shared switch and every unit switch
into it are off. With bench sources for the bias currents, the headroom deck then found no
operating point at slow_cold (gmin and source stepping both failed). The benches that hold the
cell now set a 1 Gohm shunt (rshunt), as the lane does. It draws a few nA against units of 12 uA.

Code steps in one transient showed false steps
----------------------------------------------

The first trim sweep stepped the code once a clock period in one transient. It gave the right
mean step (1.23 ps at tt) but steps down to -1.4 ps (codes 7 to 8), because the trim currents
need more than a nanosecond to settle after a code change: 1.5 ns after the change from 15 to 16
a fifth of a unit was still missing. The loop waits 128 word clocks after a change, so this is a
property of the bench, not of the cell.

Fix: ``benches/dcc_trim.py`` takes the trim currents of every code from a DC sweep and the high
time from one transient at codes 0, 16 and 31, each held for three periods, and interpolates the
high time in the difference of the trim currents. The last two pulses of each held code must
agree within 0.25 ps.

Next stage stopped the trim run's operating point at slow_cold
--------------------------------------------------------------

With both mux4 cells and cml_dff as the load, the transient's own operating point failed at
slow_cold with the old cell as well as the new one. The trim run now seeds it from a power-up
with the clocks held, as the lane does. In the mismatch sample of seed 5 at slow_hot that
power-up stopped with 'timestep too small' in a mux4 output pair while vcc rose (10 ns step), so
a 4 ns and then a 1.5 ns step are tried next. The 4 ns step passed.

Unit sinks spread the trim step at the crossed corners
------------------------------------------------------

The step is the degeneration rppd times the change of the trim-current difference per code, over
the slope of the input clock. The unit sinks were single 1.5/1 um fingers copying a reference of
two 5/1 um fingers at 15 uA. The narrow unit copied iref with its own threshold, and at 15 uA it
was strongly inverted, so at the returned level of 0.13 to 0.2 V it had left saturation (10.6 to
12.8 uA at tt between 0.15 and 0.45 V). The difference per code spread from 20.4 uA (slow_cold) to
26.5 uA (ff_rwcs_hot), 1.30 to 1, on top of 1.22 to 1 for rppd. ss_rbcs_cold reached only 14.44 ps
above code 16, and ff_rwcs_hot had a 1.556 ps step (interpolated trim sweep).

We first fed ibn_dcci and ibn_dccq from bias_gen as a Vbe over rppd plus a tenth of the PTAT
current, with the cell unchanged. rppd then cancelled out of the step, but the reference fell by
about 12 % from -40 to 85 C against the rise of the unit sinks, so it mended the smaller of the two
terms. The transistor lane with it failed at tt in its power-up and in the eye run's operating
point, and the change was taken out (bias_gen note).

Fix:

- The reference, every unit and fixed unit, and the sinks of the limiting stage and followers are
  now one finger, 8/2 um at 12.5 uA (8 fingers in the reference, 1 in a unit, 120 in the limiting
  stage's tail and 128 in each follower), so the copy ratio no longer moves with the corner. The
  finger sits in moderate inversion (0.27 to 0.39 V of Vgs).
- In a DC check of the finger alone at seven corners, a returned unit (0.13 V) and a unit on suma
  (0.45 V) add up to 23.5 to 24.5 uA, a spread of 1.04 to 1.
- 12.5 uA units lower the largest collector current of the crossing stage to 1 mA. The degeneration
  is 385 ohm, which centres the step between the reach at ss_rbcs_cold and the step at ff_rwcs_hot.

The trim after the change, every code in its own transient from its operating point, held until
two successive high times agreed within 0.05 ps (adjacent codes simulated, both cells with bias_gen
and the next stage as in ``benches/dcc_trim.py``, schematic, this release). Reach is from codes 0,
16 and 31, and the steps are 0-1, 15-16 and 30-31, the worse of the two clocks. The mismatch seeds
are those of the mismatch bench. Where the note says so, the last two periods of an end code
still differed by 0.05 to 0.06 ps after five periods.

.. table:: Adjacent-code trim after the change

   ===============  ================  ================  =================  ====================================
   Corner           Reach below (ps)  Reach above (ps)  Largest step (ps)  Note
   ===============  ================  ================  =================  ====================================
   tt               19.49             18.08             1.300 (Q 15-16)
   slow_hot         19.98             18.78             1.338 (Q 30-31)
   slow_cold        19.39             18.04             1.301 (Q 0-1)      end codes still moving up to 0.06 ps
   fast_cold        18.18             16.59             1.189 (I 15-16)    end codes still moving up to 0.06 ps
   slow_hot seed 1  20.76             19.36             1.348 (Q 0-1)
   slow_hot seed 2  19.69             18.36             1.280 (Q 0-1)
   slow_hot seed 3  19.92             18.53             1.448 (Q 30-31)
   slow_hot seed 4  19.69             18.60             1.328 (Q 0-1)
   slow_hot seed 5  19.87             18.93             1.331 (Q 30-31)
   slow_hot seed 6  20.09             19.09             1.433 (Q 30-31)
   slow_hot seed 7  20.10             19.05             1.356 (Q 30-31)
   slow_hot seed 8  20.23             19.07             1.372 (Q 0-1)
   ss_cold_high     19.90             18.39             not simulated
   ff_hot_low       18.45             17.26             not simulated
   ss_rbcs_cold     16.66             15.31             not simulated
   ss_rbcs_hot      17.03             16.08             not simulated
   ff_rwcs_cold     21.00             19.32             not simulated      end codes still moving up to 0.06 ps
   ff_rwcs_hot      22.17             20.53             1.477 (Q 15-16)
   ===============  ================  ================  =================  ====================================

At the corners marked not simulated only codes 0, 16 and 31 were run. Their mean steps (1.02 to
1.31 ps from the reach) lie under those of ff_rwcs_hot and slow_hot.

Against the limits the least margins are the step at ff_rwcs_hot (1.6 %) and the reach above code
16 at ss_rbcs_cold (2 %). The high time at the end codes still drifts by about 0.04 ps a period when
two periods agree within 0.05 ps. Extrapolating that drift puts the settled reach at ss_rbcs_cold
near 14.7 ps, so this corner stays open until the trim is judged on a longer hold.

The delay from the input to the output crossing at code 16 fell by 0.2 to 1.2 ps at the four locked
corners (falling edge of Q, 19.5 ps at tt), so the lane's retiming margins were not rerun.

Still open: the returned level is under the finger's saturation voltage at the slow corners. The
model's vdss is 0.13 to 0.19 V, and ``benches/dcc_headroom.sp`` holds a returned unit at 0.115 V
(slow_cold) and 0.142 V (slow_hot) against 0.193 V (fast_cold) and 0.226 V (ff_rwcs_hot). A
returned unit there carries about a quarter less than one on suma. The spread this leaves is small
beside rppd's, but raising the returned level would bring back the leak of the return switches at
fast_cold (see above), and a wider finger would make the large sinks larger still.

Q1 and Q2 below 0.4 V of Vce at ff_rwcs_hot
-------------------------------------------

The clock takes the base of Q1 up to vcc, so at full current its Vce is its Vbe less the drops on
XRtop1 and its load. At ff_rwcs_hot Vbe is 0.83 V, the load is at the high rppd corner, and Q1
carried the tail and the whole trim current (1.1 mA) at code 31. It fell to 0.366 V of Vce at code
31, and Q2 to 0.382 V at code 0 (``benches/run.sh benches/dcc_headroom.sp ff_rwcs_hot``).

Fix: the 12.5 uA units bring the largest collector current to 1 mA, and the loads are 270 ohm
instead of 300 ohm. The stage keeps 0.16 V of swing a side, which still switches the limiting
stage fully. Over a clock period at codes 0, 16 and 31 (``benches/dcc_headroom.sp``, schematic,
this release), Q1 now keeps 0.408 V of Vce at ff_rwcs_hot, and every npn13G2 of the cell stays
between 0.408 and 1.409 V of Vce at slow_hot, slow_cold, fast_cold and ff_rwcs_hot. The other six
corners were run with 400 ohm of degeneration, one step before the final cell, and gave 0.476 to
1.355 V. The highest Vbe is 0.946 V (Q1 at code 31, slow_cold), and no device carries more than
1 mA per Nx. Every lv MOSFET stays between 0 V and vdd (1.26 V at most).

Trim step follows the clock edge
--------------------------------

The cell has no limiting stage ahead of the trim point, so the step is the offset per code over the
slope of cki or ckq at the crossing. The bench drives 0.4 V in a 50 ps linear edge (30 ps 20-80 %),
and a sine-like 0.4 V clock at 2.125 GHz would give about 3.7 ps a code. The datasheet therefore
states the clock edge for which the trim rows hold: 0.4 V a side and 30 ps from 20 to 80 %.
With 1.6 % left on the step at ff_rwcs_hot and 2 % on the reach at ss_rbcs_cold, a limiting stage
ahead of the trim point is still needed before the edge can be given a tolerance.

Open: no time step above 3 ps
-----------------------------

The lane stopped with 'timestep too small' naming xqfn of a dcc when its step cap was above 3 ps.
With the cells as they stand, the trim transient at tt with a 5 ps cap stopped at 13.8 ns with KLU
(naming xq1 of the I cell) and at 19.0 ns with the sparse solver (naming xqptat1 of bias_gen). The
named device is only the last one checked, so the cause was not traced. A 4 ps cap ran through
and saved only 3 % of the CPU time (257.9 against 266.2 s), but moved the steps by up to 0.065 ps
and the end codes' high times by up to 0.085 ps. The trim transient keeps its 3 ps cap, which
agrees with a 2 ps run within 0.024 ps on every step and 0.041 ps on the end codes' high times
(369.5 CPU s at 2 ps).

The crossings were first taken on a straight line between the two samples about each. At a 3 ps
cap that read the steps up to 0.12 ps off the 2 ps run, more than the cap itself. They are now
the inverse cubic through two samples on either side of the crossing, which gave the figures
below from the same transients.

.. table:: Step cap of the trim transient (tt, schematic, this release, ``python3 -m
   benches.design tt dcc_trim`` with the cap changed; 2 and 3 ps with the final schedule, 3 and
   4 ps with a schedule of 53 periods, both with the thermal start)

   ====================  ========  ========  =======  ========  ========  =======
   Figure (ps)           2 ps      3 ps      Change   3 ps      4 ps      Change
   ====================  ========  ========  =======  ========  ========  =======
   I step 0 to 1         1.1670    1.1864    +0.0194  1.1857    1.1591    -0.0266
   I step 7 to 8         1.1729    1.1529    -0.0200  1.1546    1.1413    -0.0133
   I step 15 to 16       1.2352    1.2593    +0.0241  1.2607    1.1963    -0.0644
   I step 23 to 24       1.2400    1.2210    -0.0190  1.2168    1.2128    -0.0040
   I step 29 to 30       1.1905    1.2061    +0.0156  1.2019    1.1748    -0.0272
   I step 30 to 31       1.1840    1.1808    -0.0032  1.1761    1.1818    +0.0057
   Q step 0 to 1         1.1834    1.1814    -0.0020  1.1791    1.1758    -0.0033
   Q step 7 to 8         1.1742    1.1693    -0.0050  1.1669    1.1720    +0.0050
   Q step 15 to 16       1.2212    1.2441    +0.0229  1.2442    1.1795    -0.0647
   Q step 23 to 24       1.2352    1.2221    -0.0131  1.2180    1.2455    +0.0275
   Q step 29 to 30       1.1966    1.1985    +0.0020  1.1931    1.1694    -0.0238
   Q step 30 to 31       1.1982    1.2027    +0.0045  1.1988    1.2229    +0.0241
   I high time, code 0   217.4559  217.4545  -0.0013  217.4579  217.5183  +0.0604
   I high time, code 16  236.3055  236.3252  +0.0196  236.3233  236.2751  -0.0482
   I high time, code 31  253.9747  253.9689  -0.0058  253.9845  253.9386  -0.0459
   Q high time, code 0   217.3779  217.4191  +0.0413  217.4228  217.5081  +0.0853
   Q high time, code 16  236.2239  236.2391  +0.0152  236.2358  236.1811  -0.0547
   Q high time, code 31  253.9159  253.8785  -0.0374  253.8939  253.8176  -0.0763
   ====================  ========  ========  =======  ========  ========  =======

The slow_cold comparison was not run, as the 4 ps cap already fails the 0.02 ps agreement at tt
and a 5 ps cap does not finish.

Duty step taken from interpolated codes
---------------------------------------

The trim sweep simulated the high time at codes 0, 16 and 31 only and spread the other codes
through the DC trim currents, and duty_step was the largest step of that curve. Such a curve is
linear in the current difference between its three codes, so it hides every step that the
transient makes larger, and the steps next to the end codes and the carry into code 16 are
larger. The same deck run with adjacent codes gave 1.418 ps from code 0 to 1 at tt (I clock) where
the curve gave 1.257 ps, and 1.44 to 1.49 ps at slow_hot (Q clock) against 1.27 ps.

Fix: the sweep now simulates every step that it judges.

- Both cells step through one code schedule in one transient: codes 0 and 1, 7 and 8, 15 and 16,
  23 and 24, 30 and 31, and for each clock both codes of the step whose DC trim current lies
  furthest from the mean step.
- Each code is held for a count of periods (three after one code, five after a jump, one more in
  the first 20 periods), and its last two pulses must agree within 0.05 ps. A code still moving
  is held four periods longer in a new transient, at most twice, and then fails the run.
- duty_step and duty_step_mismatch take the largest step between two adjacent simulated codes,
  and the reach rows take codes 0 and 31 against code 16. The model's trim curve still holds all
  32 codes, interpolated in the trim current between simulated codes only.

Three effects set the schedule.

- After the clocks start from the operating point, the high time drifts by 0.04 to 0.05 ps a
  period for the first few nanoseconds at tt, so the codes early in the schedule are held longer.
- A carry moves the output rise of the first pulse after a code change by up to 18 ps, and a code
  edge of one cell that fell on the last pulse of the other moved that pulse by 0.07 to 0.09 ps.
  Both cells therefore change code at once, 30 ps ahead of the input rise of I, and only the last
  two pulses of each code are measured.
- Some codes settle more slowly. In mismatch sample 2 at slow_hot, code 11 of I (from 10) still
  moved by 0.108 ps after three periods.

.. table:: Simulated trim steps of the cell before the unit-sink change below (schematic,
   ``python3 -m benches.design CORNER dcc_trim``)

   ==========================  ===========================  ===========  ===========  =======
   Run                         Largest step (ps)            Reach below  Reach above  CPU (s)
   ==========================  ===========================  ===========  ===========  =======
   tt                          1.381 (I, 15 to 16)          20.01        18.42        294
   slow_hot                    1.455 (Q, 0 to 1)            20.23        18.93        299
   slow_hot, seed 1            1.440 (Q, 0 to 1)            21.06        19.73        339
   slow_hot, seed 2 (2 runs)   1.416 (Q, 0 to 1)            19.87        18.41        672
   slow_hot, seed 3            1.481 (Q, 22 to 23)          20.18        18.73        355
   slow_hot, seed 4 (2 runs)   1.382 (Q, 0 to 1)            19.99        18.74        576
   slow_hot, seed 5 (2 runs)   1.455 (Q, 0 to 1)            20.18        18.96        692
   slow_hot, seed 6 (2 runs)   1.359 (Q, 30 to 31)          20.26        19.29        589
   slow_hot, seed 7 (2 runs)   1.5004 (Q, 4 to 5)           20.41        19.06        682
   slow_hot, seed 8            1.434 (Q, 24 to 25)          20.56        19.30        324
   ==========================  ===========================  ===========  ===========  =======

The seeded rows are mismatch samples at slow_hot. Seed 7 misses the specification's 1.5 ps at the
step from code 4 to 5 of Q, which the DC sweep picked as the least even step of that cell, and
stays open with the step spread of the cell itself. Seeds 1 and 3 ran before codes could be held
longer, with the same first schedule. Their CPU seconds, and those of the other samples, were taken
two samples at a time on a loaded machine, and a second transient doubles them. The sweep runs 49
to 54 periods of 0.47 ns against 12 before and costs about three times the CPU time of the
three-code sweep (94 s at tt). The trapezoidal rule with KLU and a 3 ps step cap is kept from the
three-code sweep, and was not compared with Gear or a smaller cap here.

First step read high by the HBTs' warm-up
-----------------------------------------

With the redrawn unit sinks, the blocks bench at slow_cold (four-core CI run of this release,
schematic) read Q's step from code 0 to 1 as 1.5385 ps and I's as 1.3732 ps, above the 1.5 ps of
the specification, where the cell simulated code by code from its own operating points had given
at most 1.301 ps. The per-period high times of that run show the cause. After the clocks start,
the HBTs heat up and lift the high time by about 0.85 ps along one exponential of 6.8 ns at
slow_cold (the npn13G2 thermal time constant is about 5 ns at Nx = 1). The drift is under 0.05 ps
a period by the end of the warm-up, so it passes the settle test, but 0.22 ps of it falls within
the hold of code 1, and the first step of the schedule carries it. A retry lengthens that hold and
makes the error larger. The code edge was checked against Q's measured pulse (it starts at least
38 ps after the pulse's fall) and the trim bias lines settle within five periods with self-heating
off, so neither is the cause.

Design runs at slow_cold on a scratch copy gave Q 0 to 1 as 1.3410 ps with self-heating off, and
1.3186 ps against code 0 taken at the same time in a long run. A schedule that visits code 0 again
after code 1 and takes the first step against code 0 interpolated in time between its two visits
gave 1.3399 ps (largest step of the sweep, reach 18.94 and 17.53 ps) for about 4 periods more a
transient.

The thermal nodes show where the drift comes from. With the clocks held at their crossing, the
trim offset at code 0 leaves the limiting stage switched to one side, so Q4 of the I cell sits
5.6 K above ambient and Q3 0.9 K (tt). Switching, they settle at 3.0 and 2.7 K, the crossing
stage's Q1 and Q2 fall from 3.4 and 6.0 K to 2.7 and 4.7 K, and the follower cascodes move by
1.5 K (from the thermal run below, tt, schematic, this release).

Fix: the trim transient starts from the running thermal state instead of revisiting code 0.

- A run of two periods at the first code, from the power-up, records each HBT's power and thermal
  node. Each thermal node of the trim transient then starts at the device's mean power over those
  two periods times its own rise over power at the operating point, which is its thermal
  resistance. The mean is over two periods because the output pairs of mux4 take turns from one
  period to the next.
- The pulses of code 0 then agree within 0.004 ps from the second on, against 0.04 to 0.05 ps a
  period before, and the warm-up shrinks from five periods to one.

This costs one operating point and two periods (15 to 24 CPU s), less than the revisit (four
periods and its share of every retry), and it removes the drift from every code of the schedule,
not from the first step alone. A longer warm-up would have needed about three thermal time
constants (20 ns, some 40 periods) to bring the drift over a hold under a tenth of its size.

Trim sweep reran its whole schedule
-----------------------------------

In the four-core CI run of this release, the trim sweep cost 570 to 1030 CPU s in each blocks run
and 640 to 1080 s in each mismatch sample at slow_hot, with two or three transients of 23 to 41 ns
(about 10 CPU s a simulated ns). A code still moving at the end of its hold reran the whole
schedule with that code held longer, and the warm-up drift above kept codes 1, 7, 8, 16 and 24
moving at tt.

Fix:

- With the thermal start, the holds come from the per-period high times of settled runs: one
  warm-up pulse, four periods after one code, five after a carry below the middle code, six after a
  jump below it and four after a jump above it. The locked corners' schedule is 48 periods
  (23.1 ns) against 49 at the same codes before.
- A retry simulates only the first code and every chain of adjacent codes that holds a moving code,
  with the moving codes held four periods longer, so each judged step still comes from one
  transient between two settled codes. With four periods after the carry into code 2, mismatch
  sample 1 at slow_hot still had code 2 moving, and its retry ran codes 0, 1 and 2 (17 periods)
  instead of the whole schedule (design run, schematic, this release).
- Every node starts from the power-up by .ic rather than .nodeset, which took the operating point
  from 28 to 9 s at tt, and only the four clock outputs are saved.

.. table:: Trim sweep before and after (schematic; before from the blocks and mismatch benches of
   the four-core CI run, after from ``python3 -m benches.design CORNER dcc_trim`` in this release,
   with ``--seed 1`` for the mismatch sample)

   =======================  ====================  =======================  =====================  ==========  =======
   Run                      Largest step (ps)     Reach below, above (ps)  Largest residual (ps)  Transients  CPU (s)
   =======================  ====================  =======================  =====================  ==========  =======
   tt, before               1.4660 (Q, 0 to 1)    19.30, 17.62             0.0456                 3           824
   tt, after                1.2593 (I, 15 to 16)  18.82, 17.64             0.0337                 1           288
   slow_cold, before        1.5385 (Q, 0 to 1)    19.13, 17.55             0.0439                 3           1026
   slow_cold, after         1.2154 (Q, 15 to 16)  18.73, 17.52             0.0317                 1           317
   slow_hot seed 1, before  1.5729 (Q, 1 to 2)    20.56, 19.14             0.0379                 2           730
   slow_hot seed 1, after   1.3433 (I, 15 to 16)  20.23, 19.12             0.0356                 1           359
   =======================  ====================  =======================  =====================  ==========  =======

After the change, Q's step from code 1 to 2 in the sample reads 1.3209 ps. The reach below code
16 reads 0.3 to 0.5 ps less, as code 0 is no longer taken before the HBTs have reached their
running temperature. The CPU seconds were taken two runs at a time on a shared host with 8 to 10
processes on 8 cores, and vary with its load: the same transients took 266 s at tt and 299 s at
slow_cold in an earlier run with the straight-line crossings. The sample's cost includes a
second power-up (its 10 ns step stops in a mux4, see above) and a DC sweep of 26 s, against 5 to
9 s at the locked corners, and its schedule holds 13 codes in 57 periods.

Three more design runs of the same kind show the retry and the corners with the least margin:

- Mismatch sample 3 at slow_hot left codes 11 (0.050 ps after four periods) and 23 (0.072 ps after
  four periods, from code 16) moving, and its retry ran codes 0, 10, 11, 12, 23 and 24 in 30
  periods. Its largest step is 1.4333 ps (Q, 30 to 31) against 1.4820 ps in the CI run, for 429
  CPU s against 676 s.
- ff_rwcs_cold gave 1.3451 ps (I, 23 to 24) in one transient, where ``make crossed`` had read
  1.584 ps (Q, 0 to 1) with the warm-up in the first step. This run had the straight-line
  crossings and was read again with the cubic ones (1.3355 ps before).
- ff_rwcs_hot gave 1.4678 ps (Q, 15 to 16) in one transient, against 1.573 ps in ``make crossed``.

Trim sweep ran a second transient at slow_hot
---------------------------------------------

In the four-core CI run of commit 2509855, the blocks bench at slow_hot and six of the eight
mismatch samples there ran a second transient, and the sweep cost 273 to 521 CPU s a sample. The
codes still moving after their holds were 23 after the jump from code 16 (six of the nine runs at
slow_hot) and one code below the middle after its neighbour: 11 after 10 (samples 2 and 3), 7
after 6 (samples 4 and 5) and 5 after 4 (sample 7). All of them had four periods, a hold set from
tt and slow_cold. In sample 2, four periods left 0.051 ps at code 11 and 0.061 ps at code 23 (I),
and the change from one pulse to the next fell by about five times a period.

Fix:

- A code below the middle is held five periods after one code, as after a carry before. The step
  from the first code keeps four (at most 0.034 ps at tt), as no earlier code is still settling.
  A jump up from code 16 is held five periods. Jumps from other codes above the middle settled
  within 0.040 ps in four periods in every run (23 after 20 in sample 7 came closest) and keep
  four. The locked corners' schedule grows
  from 48 to 49 periods, and a sample's from 52 to 62 periods to 54 to 64.
- The thermal run and the trim transient skip the direct Newton attempt of their operating point
  (noopiter). With every node held by .ic, the attempt used up its 100 iterations each time, 7 to
  9 CPU s at tt. Gmin stepping then took 34 iterations, and the thermal run's output came out the
  same to the last digit.
- The blocks bench prints the sweep's CPU seconds by stage: dcc_cpu_currents_s,
  dcc_cpu_power_up_s, dcc_cpu_thermal_start_s and dcc_cpu_transients_s.

Every code of the locked corners and the eight samples settled in one transient (tables below).
At tt and slow_hot, the largest step, the reach and the untrimmed high times agree with the CI run
within 0.0032 ps, and at tt every code up to 16 to the last digit, as its schedule is unchanged
there. A step that both runs took from one transient moved by at most 0.012 ps (20 to 21 in sample
1, where code 20 is now held a period longer). A step that the CI run took from its second
transient moved by 0.009 to 0.037 ps (10 to 11 in sample 3 the most). The second transient reached
those codes straight from code 0, the one transient from their neighbours in the schedule. Both
pass the settle test, and the difference is the HBTs' thermal history, whose drift a period is
below what the test can see. The largest step of a run moved by at most 0.005 ps.

.. table:: Trim sweep before and after the holds (schematic; CI from the blocks and mismatch
   benches of the four-core CI run of commit 2509855, the others from ``python3 -m benches.design
   CORNER dcc_trim`` on this release before the load change below, with ``--seed N`` for the
   mismatch samples at slow_hot; periods of each transient)

   ===============  ===========  =======  =====================  ====================  ==============  ============  ===========  =======
   Run              Periods, CI  Periods  Largest step, CI (ps)  Largest step (ps)     Reach, CI (ps)  Reach (ps)    CPU, CI (s)  CPU (s)
   ===============  ===========  =======  =====================  ====================  ==============  ============  ===========  =======
   tt               48           49       1.2593 (I, 15 to 16)   1.2593 (I, 15 to 16)  18.82, 17.64    18.82, 17.64  255          274
   slow_hot         48+15        49       1.2895 (Q, 29 to 30)   1.2886 (Q, 29 to 30)  19.53, 18.45    19.53, 18.46  343          278
   slow_hot seed 1  57           58       1.3433 (I, 15 to 16)   1.3433 (I, 15 to 16)  20.23, 19.12    20.23, 19.12  355          380
   slow_hot seed 3  59+34        61       1.4333 (Q, 30 to 31)   1.4322 (Q, 30 to 31)  19.45, 18.15    19.45, 18.15  494          397
   slow_hot seed 4  52+34        54       1.3071 (I, 23 to 24)   1.3023 (I, 23 to 24)  19.25, 18.25    19.25, 18.25  455          353
   slow_hot seed 5  61+39        63       1.2944 (I, 15 to 16)   1.2929 (I, 15 to 16)  19.52, 18.53    19.52, 18.53  521          472
   slow_hot seed 6  53+15        55       1.3103 (Q, 30 to 31)   1.3091 (Q, 30 to 31)  19.66, 18.70    19.67, 18.70  346          356
   slow_hot seed 7  62+17        64       1.3107 (Q, 30 to 31)   1.3101 (Q, 30 to 31)  19.73, 18.74    19.73, 18.74  400          411
   slow_hot seed 8  56           57       1.3161 (Q, 15 to 16)   1.3161 (Q, 15 to 16)  19.75, 18.69    19.75, 18.69  273          371
   ===============  ===========  =======  =====================  ====================  ==============  ============  ===========  =======

Sample 2 ran with an earlier form of the holds (code 1 and every jump above the middle held five)
and settled in one transient of 62 periods, against 58 and 29. The CPU seconds of this release were
taken two runs at a time on a shared host with eight to ten simulations on 8 cores, and vary with
its load by a third: sample 8 ran the CI run's schedule with one period more and took 371 s
against 273 s. Counted in periods, the eight samples simulate 472 periods against 626, and each
sweep one operating point fewer where the CI run needed a second transient.

Tried and not kept:

- The clocks from behavioural sources, which set no breakpoints, took 11 % fewer timepoints at tt,
  but the pulses then fall on a different step grid each period: code 16 of I moved by 0.054 ps
  between its last two pulses and failed the settle test. Breakpoints at the start of every clock
  edge alone kept the grid and saved 8 %, but moved the steps by up to 0.022 ps.
- KLU for the DC sweep of the trim currents took a third fewer Newton iterations in sample 2 and
  stopped at code 16 in sample 3.
- A power-up of 1 us instead of 4 us ended with the same node voltages within 0.3 mK and a few
  microvolts, but the floating nodes of the switch network 13 mV lower, and samples 1 and 5 stopped
  its 10 ns step as before.

The cost that remains is the transient itself: about 190 timepoints a period, of which some 30
follow the breakpoints at both ends of every clock edge, at 23 to 29 ms each on this host. The
fixed stages cost 5 to 29 s for the DC sweep (sparse, up to 80 Newton iterations a code at
slow_hot), 11 to 18 s for the power-up (43 to 58 s where its 10 ns step stops: samples 1 and 5
with the old load, sample 2 with the new) and 14 to 24 s for the thermal run.

Trim deck clocked cml_dff from I
--------------------------------

The trim deck clocked the next stage's cml_dff from ckip and ckin, where tx_slice clocks it from
ckqn and ckqp. The I cell therefore drove the clock pairs of both mux4 cells and of cml_dff, and the
Q cell those of the two mux4 cells alone, so the clock pair of cml_dff loaded I instead of Q.

Fix: the deck takes the clocks as tx_slice does, and a test compares the clock pins of its three
next-stage cells with the slice's. At tt, the largest step moved from 1.2593 to 1.2342 ps, the
reach below from 18.82 to 18.80 ps and above from 17.64 to 17.65 ps, and the untrimmed high times
of both clocks by -0.03 ps. Every step moved by 0.03 ps or less. Against the CI run, the largest
change of a row figure is at fast_cold, where the largest step reads 1.2520 ps (Q, 15 to 16)
against 1.2030 ps. Every run settled in one transient.

.. table:: Trim sweep with the slice's load (schematic, this release, ``python3 -m benches.design
   CORNER dcc_trim`` with ``--seed N`` for the mismatch samples at slow_hot; CPU seconds taken two
   runs at a time on the shared host)

   ===============  =======  ====================  =======================  ===================  =====================  =======
   Run              Periods  Largest step (ps)     Reach below, above (ps)  Untrimmed I, Q (ps)  Largest residual (ps)  CPU (s)
   ===============  =======  ====================  =======================  ===================  =====================  =======
   tt               49       1.2342 (I, 23 to 24)  18.80, 17.65             1.001, 0.916         0.0337                 275
   slow_hot         49       1.2942 (Q, 29 to 30)  19.54, 18.46             1.449, 1.341         0.0371                 289
   slow_cold        49       1.2057 (I, 23 to 24)  18.73, 17.52             1.097, 0.972         0.0318                 358
   fast_cold        49       1.2520 (Q, 15 to 16)  17.39, 15.79             0.579, 0.572         0.0292                 326
   slow_hot seed 1  58       1.3414 (I, 15 to 16)  20.24, 19.16             2.143, -1.364        0.0272                 361
   slow_hot seed 2  60       1.2786 (Q, 0 to 1)    19.24, 18.02             2.079, -2.002        0.0383                 404
   slow_hot seed 3  61       1.4458 (Q, 30 to 31)  19.47, 18.14             1.212, 7.394         0.0349                 364
   slow_hot seed 4  54       1.3033 (I, 23 to 24)  19.26, 18.29             0.114, 1.046         0.0281                 326
   slow_hot seed 5  63       1.2960 (Q, 30 to 31)  19.54, 18.58             1.253, 1.085         0.0231                 351
   slow_hot seed 6  55       1.2988 (Q, 30 to 31)  19.69, 18.68             2.114, 1.561         0.0271                 313
   slow_hot seed 7  64       1.3141 (Q, 30 to 31)  19.76, 18.74             1.568, 2.958         0.0404                 344
   slow_hot seed 8  57       1.3107 (Q, 15 to 16)  19.73, 18.70             -1.554, -0.533       0.0381                 349
   ===============  =======  ====================  =======================  ===================  =====================  =======
