Channel model failures
======================

Ladder with the physical R and G
--------------------------------

The first ladder put the fitted skin impedance R(f) + jwL_int(f) in series and the fitted dielectric
conductance G(f) in shunt, with the line's L and C cut down to the ladder's 60 ps and a lossless line for
the rest of the delay. An ABCD cascade of that ladder (12 sections, 4 branches) put the pulse peak and the
main cursor about 3 % above the FFT of S21, at the limit of the check.

The cause is the reduced L. Below a few GHz the series R is no longer small against wL of a 60 ps ladder, so
the sections are far from 50 ohm and the loss no longer adds up as it does along the line.

We now split the line's loss term P evenly, Z0 P in series and P / Z0 in shunt, which keeps every section at
50 ohm whatever delay it carries. The ngspice pulse of the new ladder agrees with the FFT within 0.3 % of the
peak.

Ground alias in a test deck
---------------------------

A test deck that tied ``gnd`` to node 0 with ``vgnd gnd 0 0`` stopped with "instance vgnd is a shorted VSRC",
because ngspice-45 takes ``gnd`` as another name for node 0. The channel's test decks use node 0 directly.
