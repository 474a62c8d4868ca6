mux4 design failures
====================

Output pairs below 0.4 V Vce at slow_hot
----------------------------------------

In the first sizing every stage swung 0.3 V, and the output pair swung 0.37 V with its bases
driven at full vcc level by the first-stage muxes. The conducting output device then sits at
Vbe minus the output swing. At slow_hot that dropped to 0.34 V while carrying current, below
the 0.4 V that the npn13G2 model card covers.

A common resistor of about 150 ohm from vcc to the first-stage mux loads moved their high
level down, which helped the output pairs but took the same amount from the first-stage pairs.
With a 0.12 V drop those fell to 0.26 V at slow_hot.

Fix:

- The latches now swing 0.25 V and the first-stage muxes 0.22 V, with their loads 0.08 V
  below vcc. Every stage then runs at roughly Vbe minus 0.3 V.
- At tt no device carrying more than about 0.1 mA goes below 0.47 V Vce. At slow_hot the
  first-stage mux pairs still touch 0.37 V for a few picoseconds around each select edge,
  and their 2nd percentile is 0.44 V.
