Serialiser tree and lvl_cml design failures
===========================================

Lanes sampled in their transitions
----------------------------------

The first tree was sized for an lv inverter delay near 30 ps. In the kit a fanout-of-four stage
takes about 62 ps at tt, so the clock buffers took up to 0.2 ns and every ser_cell up to 0.18 ns
from its clock to q. The 1g stage was clocked only 0.1 ns after its inputs changed, and the lanes
were still switching at the sample points.

Fix:

- The mux branches, the output inverter and the clock buffers were widened, and every buffer is
  scaled to its fanout.
- The clock phases come from the measured stage delays. Each stage now samples near the middle of
  its input bits (0.45 and 0.50 ns of margin at the 531 stage, 0.22 and 0.24 ns at the 1g stage).

Lane delay depended on the clock edge
-------------------------------------

The clocked inverters took ck directly on one device and the local ckb on the other. A lane edge
therefore came 115 to 163 ps after its ck1g edge, depending on the edge and the data, and the
spread cost 50 ps of the stable window.

Fix: the true clock passes an always-on transmission gate (ckd) with the delay of the ckb inverter.
The spread at the lane is now 26 ps.

Tail dip and drain kick in lvl_cml
----------------------------------

With symmetric gate drivers the pair gates crossed near 0.5 V. The tail fell from 0.34 V to
0.06 V at every crossing. The rising gate also kicked its own drain up through Cgd while the
cascode above it carried almost nothing, and the lv drain reached 1.27 V.

We tried 150 fF on the tail first. It held the dip at 0.27 V, but recharging it added a 170 mV
undershoot to the outputs after every edge, so it was removed.

Fix:

- The last gate drivers have strong pmos and weak nmos. The gates rise fast and fall slowly, they
  cross near 0.9 V, and the tail stays at 0.38 V (tt) and 0.27 V (slow_cold).
- Each drain takes a kick down from the input of its own gate driver through about 18 fF of
  cap_cmim.
- A 50 uA keep-alive on each cascode emitter holds the off side near 0.96 V. The largest lv drain
  voltage is now 1.00 V at tt.

Order check read every bit as wrong
-----------------------------------

In an ngspice ``let`` line ``>`` is output redirection, so ``let got = sample > 0.6`` wrote a file
and kept the sampled voltage. The benches compare with ``gt``. Note also that ngspice treats a node
named ``gnd`` as ground, so a ``vgnd gnd 0 0`` source is fatal and the benches leave it out.

Open at fast_cold
-----------------

At fast_cold the off cascode of lvl_cml sits at a Vce of 1.59 to 1.61 V and reaches 1.64 V for a
few tens of picoseconds at each edge, while its emitter peaks at 1.07 V. The off emitter must stay
between about 1.01 and 1.10 V at that corner to meet both the 1.6 V Vce and the 1.1 V drain rules,
and the edge kicks take most of that range. An npn13G2v cascode would remove the Vce limit.
