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

Vbe above 0.96 V at slow_cold
-----------------------------

The output 2:1 ran at 1 mA per Nx (2 mA on Nx = 2) and the first-stage 2:1 at 0.8 mA on
Nx = 1. At slow_cold their Vbe reached 0.979 V and 0.960 V, at or above the 0.96 V range of
the model card. The sizing table gave 0.96 V at 1 to 1.25 mA per Nx, but the clock edges and
the emitter kicks add 20 mV on top of the static value.

Fix: the output 2:1 devices are Nx = 4 (0.5 mA per Nx) and the first-stage devices Nx = 2
(0.4 mA per Nx). The highest Vbe is now 0.936 V at slow_cold, on the output select device.

Floating emitter of the unselected branch
-----------------------------------------

In both 2:1 stages the emitter node of the branch that the clock has turned off carried no
current. Leakage and the data of that branch pumped it up to a leakage Vbe below its high base,
while the shared collector was held low by the selected branch. At the operating point and in
the transient such a device looks conducting (Vbe of 0.75 V or more) at a Vce of 0.33 V (tt)
to 0.39 V (slow_cold). The node is also left to the solver with nothing to hold it.

Fix: a resistor between the two emitter nodes of each 2:1 (4.8 kohm in the first stage, 1 kohm
at the output) keeps the unselected pair at about 20 uA and 100 uA. Its Vbe is then defined, and
wherever it reaches 0.75 V its Vce is at least 0.45 V. The data of the unselected branch reaches
the shared load at that few percent of the tail, which is small next to the swing.

Vce dips after the select edges
-------------------------------

The larger devices lowered Vbe by about 25 mV, and the static Vce of the 2:1 pairs fell with
it. On top of that the selected collector undershoots by about 0.1 V after each select edge,
while the emitter node of the newly selected branch is pulled down. The first transient check
gave 0.367 V at tt on the tap output pair and 0.397 V at slow_hot in the first stage.

Fix:

- The first-stage loads hang 0.06 V below vcc (was 0.08 V) and swing 0.18 V (was 0.22 V).
- The output swings 0.30 V (was 0.35 V). The predriver input pair has 100 ohm of emitter
  degeneration at a 2 mA tail and is fully steered by 0.3 V.
- cml_dff swings 0.25 V (was 0.27 V), as the mux4 latches do.

The check counts a device as conducting while its Vbe is 0.75 V or more, as the lane's
operating-point report does. Judged by collector current instead (50 uA or more), the unselected
first-stage pair read 0.33 V at slow_hot in a run with the first-stage swing still at 0.20 V,
because its keep-alive current flows at a Vbe near 0.65 V there.

Results of ``benches/run.sh benches/mux4_tt.sp CORNER`` (schematic, both mux4 cells and
cml_dff, nominal lane phase for the headroom figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - npn13G2 Vce, lowest / highest (V)
     - Vbe, highest (V)
     - lv terminal, highest (V)
     - Tail, lowest (V)
     - Lane phases without errors (of 8)
   * - tt
     - 0.412 / 1.322
     - 0.872
     - 0.734
     - 0.530
     - 6 (main 7)
   * - slow_hot
     - 0.470 / 1.323
     - 0.839
     - 0.649
     - 0.447
     - 6 (main 7)
   * - slow_cold
     - 0.462 / 1.309
     - 0.936
     - 0.558
     - 0.339
     - 7
   * - fast_cold
     - 0.477 / 1.302
     - 0.912
     - 0.806
     - 0.606
     - 6 (main 7)

The phases step the lane edges by 58.8 ps through the 470.6 ps lane bit. Phase 7 (412 ps) puts
them on the falling edge of Q, where mux4 samples, and fails at every corner as it did before
these changes. Phase 0 puts them on the rising edge of I, where cml_dff samples L3, and the tap
stream takes one error there at tt, slow_hot and fast_cold. Before these changes it had none at
tt, so the smaller swing of cml_dff or the larger 2:1 devices cost a little of its window. Each run now checks 40 bits a
phase (bits 8 to 47) to keep the bench near 7 minutes.
