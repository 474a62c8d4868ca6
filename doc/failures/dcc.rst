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
