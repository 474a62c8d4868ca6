lvl_cml design failures
=======================

Tail dip and drain kick
-----------------------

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
- A 50 uA keep-alive on each cascode emitter holds the off side near 0.96 V, so that emitter never
  floats. The largest lv drain voltage was then 1.00 V at tt.

Cascode Vce above 1.6 V at fast_cold
------------------------------------

The off cascode sits at vcc less its emitter, and at fast_cold (vcc 2.625 V) that was 1.59 to
1.61 V, with 1.64 V for a few tens of picoseconds at each edge. The emitter could not be raised to
cure it, because it is also the lv drain and must stay below 1.1 V. The window left between the
two rules at that corner was about 90 mV, and the edge kicks used most of it.

Fix: the cascodes are npn13G2v (Nx = 2, 0.55 mA per Nx), whose range goes to 2.2 V. The diode
that sets the cascode base is an npn13G2v as well, and the divider was retuned for its lower Vbe,
which puts the base at 1.645 V at tt and the lv drains about 50 mV lower than before.

Results of ``benches/run.sh benches/lvl_cml_tt.sp CORNER`` (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (V)
     - lv drain, highest (V)
     - Tail, lowest (V)
     - Cascode Vce, highest (V)
     - Cascode Vbe, highest (V)
     - lv terminal voltage, highest (V)
   * - tt
     - 0.348
     - 0.949
     - 0.376
     - 1.594
     - 0.817
     - 1.255
   * - slow_hot
     - 0.359
     - 0.882
     - 0.300
     - 1.524
     - 0.775
     - 1.196
   * - slow_cold
     - 0.355
     - 0.835
     - 0.273
     - 1.568
     - 0.878
     - 1.209
   * - fast_cold
     - 0.331
     - 1.005
     - 0.448
     - 1.682
     - 0.867
     - 1.315

Input overshoot in the terminal-voltage check
---------------------------------------------

The bench now takes the largest difference between any two terminals of every lv device over the
run. At fast_cold it first gave 1.340 V, above the 1.32 V rating. The worst pair was the input
node against ground: the standard-cell buffer that stands in for the tree overshot vdd by 80 mV
into the bare input gates. In the slice that node also carries the tree's 10 fF output wire, and
with that wire in the bench the overshoot is 55 mV and the figure 1.315 V. It is the highest
figure of the cell and leaves only 5 mV, so a faster driver in the tree would need a look here.

Time step at the cascode emitter
--------------------------------

The lane's transient stopped with 'timestep too small' at xq1 when its step was capped above
3 ps. We ran the cell bench with the step capped at 20 ps and 100 ps, with trapezoidal and Gear
integration and with KLU, at tt and fast_cold. Every run finished with the same swing as the 1 ps
run (within 2 mV), so the keep-alive already gives the off emitter a defined current and the cell
alone does not reproduce the failure. The device that ngspice names is only the last one it
checked, so the lane has to show whether the step can rise with the other cells mended.

Open at the crossed corners
---------------------------

Two design corners outside the locked set miss the bench's own limits, and neither is mended:

- The swing is a fixed tail current times rppd, so it follows the resistor spread. With the
  resistors opposite to the devices it reads 0.297 V at ss_rbcs_cold and 0.401 V at ff_rwcs_hot,
  just outside the 0.30 to 0.40 V window. The tail mirror adds about 5 % of spread between those
  corners, because its drain follows the tail node (0.28 to 0.48 V). A tail current that follows
  rppd would hold the swing, but the reference comes from bias_gen as a copy of iref.
- At ss_cold_high (vdd 1.26 V, -40 C) the input overshoot reaches 1.328 V on the input gates.
