Predriver design failures
=========================

Gain below unity
----------------

The first sizing (R_E 200 ohm, R_F 400 ohm, 150 ohm input pair loads) gave -3.2 dB of
low-frequency gain into the output stage instead of the 6 dB or more that we wanted. The 150 ohm loads
took most of the signal current away from the transimpedance input, and the loop gain of the
transimpedance stage fell below one. We raised the loads to 300 ohm, which is as far as they go before
the input pair drops under 0.4 V Vce when fully steered, set R_F to 800 ohm and R_E to 100 ohm. The gain
is now 9.4 dB at tt.

Transient stops at the first edge
---------------------------------

With the default trapezoidal integration every transient stopped with a time step too small in an HBT
at the first input edge, and before the bias decoupling was added it showed a growing common-mode
ringing. The benches now set ``.options method=gear``. AC runs of the bias node and of the output
common mode show no resonance, so we treat it as a numerical problem and not as an instability.
