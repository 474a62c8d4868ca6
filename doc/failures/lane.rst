Lane bring-up failures
======================

The lane was first closed with behavioural stand-ins of every block in a scratch deck (not kept),
and the transistor blocks were then swapped in group by group, with a lane run at the typical
corner after each swap. The notes below are the failures met on the way.

Stand-in reference currents stopped the operating point
-------------------------------------------------------

With the transistor tail_dac and bias_dac but a stand-in bias_gen made of ideal 100 uA sources,
the operating point failed in every stepping method. An ideal current source into a device that
is still off drives its node to hundreds of volts during the iterations, and the HBT self-heating
then sees NaN. The transistor bias_gen sources its currents through mirrors, whose compliance is
bounded by the supply, and the stand-in was only needed until it arrived.

Operating point of the whole lane
---------------------------------

With every block on transistors the operating point still failed at random: a change of the
shunt resistance, of the codes or of the corner moved it between converging and failing. The lane
script now finds it from a power-up instead. Every source ramps from zero with the clocks held,
vdd over the first microsecond and vcc over the next two, and the state after 12 us seeds the
operating point through nodesets. The tail DAC's bias line carries some hundred pF and has settled
after about 5 us. The transient starts from nodesets at that operating point, so the two agree.
The bench ``benches/dac_pad.py`` uses the same power-up before its operating points.

Supplies ramped together stop the power-up
------------------------------------------

With vdd and vcc ramped at the same time, the power-up stopped with 'timestep too small' in the
replica transistor of bias_dac while vcc was near 0.7 to 1.4 V. Ramping vdd before vcc avoids it,
which is the order the lane bench uses. This is a simulator failure in the power-up only and was
not traced further; the power-up order of the real supplies is not yet specified.

Stand-in mux4 against the transistor tree
-----------------------------------------

With the transistor tree and lvl_cml but the stand-in mux4, the lane showed 18 scattered errors in
140 bits. The stand-in retimed on the rising edge of I, while the clock phase had already been set
for the transistor mux4, which retimes on the falling edge of Q. The errors went away when the
transistor mux4 and cml_dff were swapped in, and the stand-in was not mended.

Maximum time step
-----------------

A maximum step of 5 ps, against 1 ps before, stopped the transient with 'timestep too small', first
at the stand-in mux4's switches and then, with every block on transistors, at random places (the
PTAT core of bias_gen at 1.2 and 4.3 ns, an lvl_cml input at 0.5 ns). The lane runs with a 1 ps
maximum step.

Bias nodes kicked by the outputs
--------------------------------

With every block on transistors the transient also stopped in the PTAT core of bias_gen. The bias
node of each dcc feeds the bases of the follower cascodes, whose collectors are the clock outputs,
and the mirror gates of bias_gen saw those kicks. The dcc bias node and the three mirror gates of
bias_gen now carry 1 pF each (cap_cmim).

Self-heating of the bias DAC's replica
--------------------------------------

After that change every power-up stopped with 'timestep too small' at the replica transistor of
bias_dac, in any ramp order. Its self-heating is now off (selft=0): at 0.2 mW it heats by less than
1 K, and the power-up then completes.

Open: no operating point at the slow and fast corners
-----------------------------------------------------

At slow_hot, slow_cold and fast_cold every power-up of the lane (the four ramps and shunts the lane
script tries) stops with 'timestep too small' at the bias DAC's cascode (npn13G2, Nx = 5), which
carries up to 10.6 mA with self-heating on. The lane therefore gives no figures at those corners,
and their rows stand in the pending list. Turning self-heating off in a transistor that dissipates
some 10 mW would hide a real effect, so the next step is to find what in the power-up drives the
cascode (its base node falls to the replica's level before vcc is up) rather than to change the
model.
