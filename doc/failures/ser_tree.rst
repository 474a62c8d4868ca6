Serialiser tree design failures
===============================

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

Order check read every bit as wrong
-----------------------------------

In an ngspice ``let`` line ``>`` is output redirection, so ``let got = sample > 0.6`` wrote a file
and kept the sampled voltage. The benches compare with ``gt``. Note also that ngspice treats a node
named ``gnd`` as ground, so a ``vgnd gnd 0 0`` source is fatal and the benches leave it out.

Stable window at the corners
----------------------------

The tree bench caps its time step at 5 ps. Against a run capped at 1 ps it gave the same worst
window within 0.5 ps at tt (390.2 against 390.7 ps) in a third of the CPU time.

Results of ``benches/run.sh benches/ser_tree_tt.sp CORNER`` (schematic, 96 lane bits, no
errors at any corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst stable window (ps)
     - Latest ck1g-to-lane delay (ps)
   * - tt
     - 390
     - 324
   * - slow_hot
     - 354
     - 451
   * - slow_cold
     - 363
     - 441
   * - fast_cold
     - 413
     - 236
