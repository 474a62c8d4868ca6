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

Work-around in the bench: every sweep starts at the state of the nodesets (code 13, tap 0, bias on)
and walks away from it, the modulation law takes one data state plus one operating point, and the
bias law runs on its own small deck. The pad-level run still costs 118 CPU s at tt and 145 to 188 s
at slow_cold and slow_hot, against 60 s planned. Skipping the direct iteration (noopiter) halved the
time while the point stayed close to the nodesets and failed otherwise, so it is not used.

Open: at fast_cold the modulation sweep loses its operating point at code 11 or 12 with 'timestep
too small' in the transient operating point, naming xqptat1 of bias_gen. It does the same with
self-heating off in every HBT of bias_gen, so that device is only the last one checked. The failing
run goes on through the transient operating point of every later point and took over 10 CPU minutes
before it was stopped, so the pad-level figures at fast_cold are missing.
