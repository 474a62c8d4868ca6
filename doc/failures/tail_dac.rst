Tail DAC design failures
========================

Slice current followed the tail voltage
---------------------------------------

The first slices were composite pairs with a short upper device (lower 120 µm / 3 µm, upper
320 µm / 0.5 µm). From 0.3 to 1.1 V on the tail nodes the total current at code 15 rose from
13.4 to 14.3 mA at typical, 7 % against the 1 % we aimed for. At fast_cold code 0 reached
4.2 mA at 1.1 V, above the specification's 4 mA. Plain single devices were worse: even at
L = 16 µm they moved by about 8 % over the same range, because a device that must saturate at
0.3 V runs in weak or moderate inversion, where drain-induced barrier lowering dominates.

Fix:

- The upper device is now 1280 µm / 2 µm over a 160 µm / 4 µm lower one. The longer upper
  device has less barrier lowering, and the pair still saturates by 0.3 V with no extra bias
  level.
- The current now moves by about 3 % from 0.3 to 1.1 V (code 15 at typical: 12.85, 13.05 and
  13.23 mA at 0.3, 0.6 and 1.1 V). The 1 % aim is not met.
- The price is load on the tail nodes: about 19 pF on tmain and 5 pF on ttap at 1 GHz.

Reference mirror moved the gain over corners
--------------------------------------------

With a plain device copying ibn into the PMOS diode, the law at 0.6 V came out 8 % higher at
fast_cold than at the slow corners. That copy works across the difference between the PMOS
diode's level and the ibn diode's, which grows with vdd.

Fix: the copy is a composite pair, like the PMOS code sources. Code 15 at 0.6 V now spans
12.77 mA (slow_hot) to 13.17 mA (fast_cold).

Pad-level sweep solved every point by gmin stepping
---------------------------------------------------

With the tail DAC driving the switch pairs of the output stage, no point of the pad-level sweep
converged by direct Newton iteration, not even a DC sweep that starts from the previous code's
solution. Every point went through gmin stepping (about 3.5 s each at tt), and an operating point far
from the nodesets of the power-up (bias disabled, or code 0 first) was not found at all. The DAC alone
with its tails held by sources, and the output stage fed by ideal tail currents, each converge
directly after the first point. The cause inside the pair was not found.

The bench worked around it by starting every sweep at the state of the nodesets. That still cost 118
CPU s at tt and 145 to 188 s at slow_cold and slow_hot, and at fast_cold the modulation sweep lost its
operating point at code 11 or 12 ('timestep too small' in the transient operating point, naming
xqptat1 of bias_gen, also with self-heating off there). The failing run went through the transient
operating point of every later point and took over 10 CPU minutes before it was stopped.

Fix: the pad-level laws come from one transient now (`benches/dacs.py`). It starts from an operating
point seeded by the end of the power-up, steps the codes and data levels through a schedule and reads
each level as the mean of its last 0.3 us, which must be flat within a quarter of 1 % of the code 15
current. Every code is held 2.5 us, because the master drives about 0.6 nF of slice gates (a time
constant near 0.5 us), and a tap code 2 us. A failure now ends the run at once. The power-up's code
step from 13 to 15 must match the sweep's law to 5 %.

Three numerical hazards shaped the schedule:

- The damped trapezoidal rule lost the nominal slow_hot sweep at a tap data change, and gear passes
  there. The power-up keeps the damped trapezoidal rule, because gear stopped it at slow_hot.
- In mismatch samples at slow_hot, a data change with current in a switch pair stopped the transient
  with 'timestep too small' after a NaN in an HBT's temperature limiting, in five of eight samples.
  The tap data now change only at tap code 0. The main data fall and rise once in the power-up, with
  50 ps edges that keep the steps near 5 ps while the pairs switch. With 2 ns edges the steps grew to
  0.4 ns and three samples were lost.
- Four of the same samples lost the power-up at 1.73 to 1.80 us, as vcc passed 0.9 V. With the step
  held near 5 ns from 1.5 to 2.3 us (flat breakpoints on the enable source) every sample passes.
- At the crossed corner ff_hot_low the power-up stopped 0.2 ns after the bias enable edge. Flat
  breakpoints every 10 ps for 1 ns after the edge and every 0.1 ns for the next 9 ns carry it
  through, at 6 to 17 CPU s a run.

The run now costs 56 to 62 CPU s at the four locked corners and 52 to 69 s for the eight mismatch
samples at slow_hot (`python3 -m benches.dac_pad --corner slow_hot --mismatch --seed N`, N = 1 to 8,
schematic). In those samples the modulation at code 15 spans 12.21 to 12.40 mA and at code 0 3.13 to
3.28 mA, the bias at code 0 4.60 to 4.65 mA and at code 15 10.48 to 10.60 mA, and de-emphasis at tap 7
6.23 to 6.37 dB, with every step rising. Note that the bias law comes from its own deck, so its
mismatch draw differs from the one of the pad-level deck.

Tap code 7 to 0 with the tap data changing
------------------------------------------

With the extracted output stage in the mismatch bench, slow_hot sample 2 lost the code sweep with
'timestep too small' 0.6 ns into the step from the last de-emphasis hold to code 14. That step moved
the tap code from 7 to 0, the modulation code from 13 to 14 and the tap data from unlike to alike
at once, so the tap data changed while the tap pair still carried about 3 mA, which the schedule's own
rule forbids. A maximum step of 20 ns and the trapezoidal rule failed there too, while the schematic
had passed in the same sample.

Fix: a hold at tap code 0 with the data still unlike (tap0_unlike_return, 3 us) comes before code 14,
and a test checks that the tap data change only between holds at tap code 0. The laws at the four
locked corners are unchanged to the last printed digit (``signoff sim signoff/lane.toml blocks -j
4``). The same sample then stopped in the output path's settling run, in the first data edge at the
5 ns step. That run now goes again at 2.5 ns when the 5 ns run stops, and the blocks bench prints
the step that it used (settle_step_ns).

Modulation lost in the main pair at ss_rbcs_hot
-----------------------------------------------

At the crossed corner ss_rbcs_hot the modulation at code 15 was 11.81 mA at the pads, under the
specification's 12 mA, although the DAC alone gives 12.77 mA there with tails at 0.6 V
(``python3 -m benches.dac_pad --corner ss_rbcs_hot``, schematic). The DAC was not at fault. The
predriver drives the main pair with a copy of iref times rppd, only 128 mV at 85 C with rppd at bcs,
and 3.4 % of the tail stayed on the off side. The pad-level sweep counts that current twice, which
cost 0.78 mA, and base current cost another 0.10 mA.

Fix: the copy into the PMOS diode is 2.4 % wider (10.24 / 81.92 um), and code 15 reads 12.09 mA at
ss_rbcs_hot. The law at typical is about 3.6 + 0.65 × code mA at the pads. A 33-finger diode (3.0 %)
read 12.13 mA but left the slow_hot eye run about 0.07 mA under its 12.5 mA limit, because that row
reads the DAC current, not the pad current. No gain change gives more than about 1 % of room on both
rows. A predriver drive that follows rppd would remove the loss itself.

De-emphasis at tap code 0 printed below zero
--------------------------------------------

A blocks bench run at slow_hot printed -0.0046 dB for the de-emphasis at tap code 0 (``signoff sim
signoff/lane.toml blocks --corner slow_hot``, schematic, on a copy that carried the bias DAC fault,
which leaves the tail DAC alone). At tap code 0 the tap pair carries no
current, so the figure is the ratio of two pad differences that should be equal, and the drift
between the two holds of the pad-level sweep sets its sign. signoff fails a figure that meets a lone
maximum only by being negative, so the row would have failed on noise. The blocks bench now lists
deemph_code0_db (and ber_log10, a log of a rate) in as_printed. The limit of 0.1 dB is unchanged,
and the CI run gave -0.005 to -0.000 dB at the four corners.

Monotonic count blind to a dead bit
-----------------------------------

The pad-level sweep counted every positive difference between adjacent codes as a rising step,
over 2.5 us holds that end before the tail current has settled. Each level still carries a part
of the step before it, in the direction of that step, and the sweep walks down from code 15. With
the gate of the LSB switch (xsb0) tied to vdd, seven of the eight flat code pairs read as rising by
2.5 to 30.3 uA, and the count came to 14 only because codes 12 and 13 happened to differ by -0.2 uA
(commit 8fecbd3 at tt, the same DAC part, schematic).

Fix:

- Every law is judged against its own mean step, its LSB. A step counts as rising only above half
  an LSB, for the modulation, the bias and the de-emphasis alike.
- A level is the simulated pad current at the end of its hold. One exponential is fitted to the
  last 60 % of every hold, in place of the flat window above, and the distance from its asymptote,
  carried through the law, must stay within a tenth of an LSB. The fit is trusted only when it
  follows the samples within a twentieth of that tolerance. A hold that fails is doubled and the
  sweep run again, three runs at most, and then the run fails. The bias law is a DC sweep, so its
  levels are operating points, and a sweep up must meet the sweep down within the same tenth of an
  LSB.
- The largest residual of each law is printed in LSB (imod_residual_lsb, ibias_residual_lsb,
  deemph_residual_lsb), with the hold used (tail_hold_us).
- The fit found time constants of 0.37 us at code 15 to 0.67 us at code 0 at tt, and the residual
  at code 0 was the largest, so codes 0 to 3 are held 1 us longer. The two 0.5 us data holds are
  1 us now, which gives the fit enough points.
- The fault ``tail_lsb_dead`` holds xsb0 off.

The DAC part of this release (``python3 -m benches.design CORNER dacs``, schematic output stage) gave
the figures below. The bias sweeps down and up agree within 6e-5 LSB in every run, which prints as
0.0000 or 0.0001.

.. list-table::
   :header-rows: 1

   * - Run
     - Modulation, codes 0 and 15 (mA)
     - Rising steps, modulation, bias, de-emphasis
     - Largest residual, modulation and de-emphasis (LSB)
   * - tt
     - 3.601, 13.341
     - 15, 15, 7
     - 0.011, 0.002
   * - slow_hot
     - 3.253, 12.613
     - 15, 15, 7
     - 0.030, 0.006
   * - slow_cold
     - 3.562, 13.112
     - 15, 15, 7
     - 0.006, 0.003
   * - fast_cold
     - 3.701, 13.641
     - 15, 15, 7
     - 0.003, 0.000
   * - slow_hot, mismatch samples 2 and 3
     - 3.201 and 3.262, 12.525 and 12.646
     - 15, 15, 7
     - 0.030 and 0.031, 0.012 and 0.004
   * - tail_lsb_dead at tt
     - 3.603, 12.705
     - 7, 15, 7
     - 0.020, 0.002
   * - tail_lsb_dead at slow_hot
     - 3.271, 12.026
     - 7, 15, 7
     - 0.051, 0.007
   * - tail_lsb_dead at slow_cold
     - 3.561, 12.484
     - 7, 15, 7
     - 0.010, 0.003
   * - tail_lsb_dead at fast_cold
     - 3.700, 12.987
     - 7, 15, 7
     - 0.006, 0.000
   * - ss_rbcs_hot
     - 2.730, 12.089
     - 15, 15, 7
     - 0.030, 0.006
   * - ff_hot_low
     - 3.459, 13.170
     - 15, 15, 7
     - 0.027, 0.004

With the fault the eight flat pairs read -0.1 to +9.5 uA at tt and -1.0 to +22.0 uA at slow_hot,
against half a mean step of 303 and 292 uA. The bias fault ``bias_msb_switch`` still gives 14 rising
bias steps at tt. Every sweep settled with its first holds (tail_hold_us 2.5), so none ran twice.
Run back to back on a shared host, the part took 71.5 CPU s before and 79.2 s after at tt, and 79.0
and 83.0 s at slow_hot. The code sweep alone took 28.6 and 31.4 s at tt, the bias sweeps 0.5 and
0.6 s, and the fits take 0.07 s.

Bias sweeps through gmin stepping
---------------------------------

The bias law's two DC sweeps stepped the code source by whole codes, so every bit jumped by vdd at
once. Direct Newton iteration from the previous point then failed at about half of the 32 points,
and those went through dynamic gmin stepping: 6043 Newton iterations and 7.6 s of analysis at tt
(the bias deck run alone, schematic), more than its power-up.

Fix: the code source moves in five even parts between codes, and each bit follows a straight line
from its level at one code to its level at the next, so it is exact at whole codes. The sweeps read
every fifth point and need no gmin stepping (1224 iterations, 1.3 s). After the change the bias law at
tt and slow_hot is unchanged to the printed digit, and the sweeps down and up still agree within
3e-8 mA.
