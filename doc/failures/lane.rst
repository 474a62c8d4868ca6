Lane bring-up failures
======================

The lane was first closed with behavioural stand-ins of every block in a scratch deck (not kept),
and the transistor blocks were then swapped in group by group, with a lane run at the typical
corner after each swap. The notes below are the failures met on the way, and the cost of the lane
as the bench runs it now.

Stand-in reference currents stopped the operating point
-------------------------------------------------------

With the transistor tail_dac and bias_dac but a stand-in bias_gen made of ideal 100 uA sources,
the operating point failed in every stepping method. An ideal current source into a device that
is still off drives its node to hundreds of volts during the iterations, and the HBT self-heating
then sees NaN. The transistor bias_gen sources its currents through mirrors, whose compliance is
bounded by the supply, and the stand-in was only needed until it arrived.

Operating point of the whole lane
---------------------------------

With every block on transistors the operating point failed at random: a change of the shunt
resistance, of the codes or of the corner moved it between converging and failing. The lane bench
therefore starts from a power-up. Every source ramps from zero with the clocks held, vdd over the
first microsecond and vcc over the next two, and the state after 12 us seeds the transient's own
operating point through nodesets. The tail DAC's bias line carries some hundred pF and has settled
after about 5 us.

Supplies ramped together stop the power-up
------------------------------------------

With vdd and vcc ramped at the same time, the power-up stopped with 'timestep too small' in the
replica transistor of bias_dac while vcc was near 0.7 to 1.4 V. Ramping vdd before vcc avoids it,
which is the order the lane bench uses. This is a simulator failure in the power-up only and was
not traced further.

Stand-in mux4 against the transistor tree
-----------------------------------------

With the transistor tree and lvl_cml but the stand-in mux4, the lane showed 18 scattered errors in
140 bits. The stand-in retimed on the rising edge of I, while the clock phase had already been set
for the transistor mux4, which retimes on the falling edge of Q. The errors went away when the
transistor mux4 and cml_dff were swapped in, and the stand-in was not mended.

Bias nodes kicked by the outputs
--------------------------------

With every block on transistors the transient also stopped in the PTAT core of bias_gen. The bias
node of each dcc feeds the bases of the follower cascodes, whose collectors are the clock outputs,
and the mirror gates of bias_gen saw those kicks. The dcc bias node and the three mirror gates of
bias_gen now carry 1 pF each (cap_cmim).

No operating point at the slow and fast corners
-----------------------------------------------

At slow_hot, slow_cold and fast_cold every power-up of the first lane stopped with 'timestep too
small', and the device named was the bias DAC's cascode. We first took it for a self-heating
problem and turned off the self-heating of the bias DAC's replica. The real cause was the power-up's
own time step. Its maximum step was 300 ns (a fortieth of the power-up), while the bias DAC's
cascode current grows about 25 % in 10 ns as vcc passes 0.9 V, so the integrator lost the current
and gave up. Two things misled the first diagnosis:

- ngspice prints 'The temperature limiting function received NaN' in runs that pass as well.
- The device that 'timestep too small' names is the last one ngspice checked, not the origin.

The power-up now runs with a 10 ns maximum step. In our first runs of it, it passed at the first
attempt at tt, slow_hot, slow_cold and fast_cold (about 130 CPU s each). The power-up
writes only its last 30 ns, because a row holds every node of the lane.

While bias_dac and bias_gen were being mended, the first attempt failed at some corners, with
'timestep too small' at bias_gen's PTAT core during the vdd ramp and at the bias DAC's replica
during the vcc ramp. The bench then tries a 10 Mohm shunt and ramps twice as slow, and passed at
the second attempt at tt and fast_cold and at the fourth at slow_cold. Each failed attempt costs up
to 130 CPU s. With the bias blocks of the last runs the slow_cold power-up passes at the first
attempt with the 10 ns step (124 CPU s), as it does with a 3 ns step (265 CPU s).

The bench now raises bias_en over 0.2 us once vcc is up, as the sequencer does. With an earlier bias
DAC that power-up stopped at slow_cold at the bias DAC's replica at 3.07 us, just as bias_en rose.
With the bias DAC that is defined while disabled it passes at the first attempt at all four
corners (94 to 114 CPU s). The corner runs in the cost table below still ramped bias_en with vdd.

Operating point solved twice
----------------------------

The first lane found its operating point in one ngspice run and started the transient in a second
run from nodesets at that point. Nodesets reach only circuit nodes, never a device's internal
nodes, so the transient solved the operating point again (209 to 277 s at tt). The bench now goes
straight from the power-up to the transient. The transient's own operating point, seeded by the
power-up's end state, is the only one solved. Its node table, which ngspice prints to the log,
feeds the operating-point report.

Starting the transient with uic from the power-up's end state (every circuit node given by .ic)
skips the operating point altogether, but it fails. The internal nodes of every device start at
0 V, and the run stopped at 21 fs with 'timestep too small' at the bias DAC's replica after the
temperature limiting function received NaN.

The seeded operating point converges directly in some runs (12 to 19 Newton iterations at
slow_hot, slow_cold and fast_cold) and needs gmin stepping in others (2191 and 4281 iterations at
tt, 2239 at slow_hot, about 290 CPU s each). In the tt run we looked at, it ended with the cml_dff
hold latch and one latch node of the tree in the other state from the power-up. Both states are
valid with the clocks held, and we have not found why Newton leaves the one it starts from.

Maximum time step of the eye run
--------------------------------

A maximum step of 5 ps, against 1 ps before, stopped the transient with 'timestep too small', first
at the stand-in mux4's switches and then, with every block on transistors, at random places (the
PTAT core of bias_gen at 1.2 and 4.3 ns, an lvl_cml input at 0.5 ns).

We checked larger caps against a 0.5 ps reference at tt (schematic, KLU, the same power-up and
operating point for every run, far-end differential from 5 to 15 ns, 42 crossings). The runs were
the lane bench's own deck writer and eye run driven one stage at a time.

.. list-table::
   :header-rows: 1

   * - Step cap
     - Time points a ns
     - CPU s a ns
     - Largest difference
     - Largest crossing shift
     - Eye height
   * - 0.5 ps
     - 2070
     - 151
     - reference
     - reference
     - 320.9 mV
   * - 1 ps
     - 1070
     - 85
     - 3.0 mV
     - 0.27 ps
     - 321.0 mV
   * - 2 ps
     - 580
     - 50
     - 11.3 mV
     - 1.04 ps
     - 323.7 mV

The crossing error grows with the square of the cap (mean shift +0.58 ps at 2 ps). The voltage
difference is the crossing shift times the edge slope, about 12 mV/ps, so a 2 mV limit on it
asks for crossings within 0.17 ps. No cap tried meets both 2 mV and 0.5 ps. The bench keeps the
1 ps cap, which meets the crossing limit and leaves the eye height within 0.1 mV. A 4 ps run was
stopped early to make room for the 1 ps run, so caps above 2 ps and the free step were not tried
on the mended circuits.

Integration method and step cap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second set of runs at tt (the same deck, stopped at 15 ns, only the tran line and the options
changed, compared with the same 0.5 ps Gear reference over 5 to 15 ns) tried tighter error control
and the trapezoidal rule. CPU seconds a ns leave out the operating point.

.. list-table::
   :header-rows: 1

   * - Setting
     - Largest difference
     - Largest crossing shift
     - Time points a ns
     - CPU s a ns
   * - Gear, 1 ps cap (the bench)
     - 3.03 mV
     - 0.265 ps
     - 1074
     - 87
   * - Gear, 1.5 ps cap
     - 7.16 mV
     - 0.643 ps
     - 739
     - 60
   * - Gear, 2 ps cap, trtol=1
     - 8.71 mV
     - 0.790 ps
     - 628
     - 53
   * - Gear, 2 ps cap, reltol=5e-4
     - 10.25 mV
     - 0.934 ps
     - 586
     - 50
   * - Gear, 3 ps cap, trtol=1
     - 12.68 mV
     - 1.184 ps
     - 508
     - 47
   * - trap, xmu=0.4, 2 ps cap
     - 11.59 mV
     - 0.546 ps
     - 577
     - 43
   * - trap, xmu=0.5, 2 ps cap
     - 3.64 mV
     - 0.313 ps
     - 577
     - 46.5
   * - trap, xmu=0.5, 1.5 ps cap
     - 1.74 mV
     - 0.146 ps
     - 738
     - 59

Gear keeps a lag in the crossings (+0.3 to +0.58 ps on average) that tighter tolerances do not
remove, because almost every step sits at the cap. The plain trapezoidal rule with a 1.5 ps cap is
the only setting that meets both 2 mV and 0.5 ps, at two thirds of the bench's cost, and no trap
run stopped with 'timestep too small' on the mended circuits. It has been run at tt only, so the
bench still uses Gear with a 1 ps cap. At 59 CPU s a ns the eye run would take about 1350 s, and
the bench with its blocks stage about 1800 s, still above 20 CPU minutes.

Cost of the lane
----------------

The first lane cost 3500 CPU s at tt: DAC sweep 18 s, power-up 50 s, operating point 217 s, the
transient's operating point again 209 to 277 s, then 98 CPU s a simulated ns over 30 ns at a 1 ps
maximum step. A Newton iteration takes 30.6 ms over 9996 equations, 80 % of it in device
evaluation and about 90 % of that in the PSP103 MOSFETs.

The bench now solves one operating point, runs KLU, and opens the eye window 6 ns after the clocks
start instead of 13 ns. The first sent bit reaches the far end's sampling point at 3.9 ns at tt and
at slow_hot. The eye run covers 22.9 ns (6 ns and 144 UI).

The corner runs below were made with a 2 ps cap, before the comparison above ruled it out, by
``signoff sim signoff/lane.toml lane --corner CORNER -j 1`` (schematic). CPU seconds are those of
every ngspice run of the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up attempts
     - Operating point iterations
     - Time points
     - Power-up CPU s
     - Eye run CPU s
     - Bench CPU s
   * - tt
     - 2
     - 4281
     - 13268
     - 111
     - 1251
     - 1374
   * - slow_hot
     - 1
     - 2239
     - 13239
     - 77
     - 1157
     - 1253
   * - slow_cold
     - 4
     - 19
     - 13309
     - 255
     - 1464
     - 1733
   * - fast_cold
     - 2
     - 16
     - 13460
     - 133
     - 1287
     - 1435

The eye run CPU seconds include the operating point. The same bench with the 1 ps cap took 1859 CPU
s at tt (power-up 101 s, eye run 1743 s with a 2179-iteration operating point, 24648 time points),
against the 20 CPU minutes we aim at.

Tap of one slot at tt
---------------------

With the tap code that the model chooses (3), the lane at tt gave 0 errors in 140 bits but an eye
of 276.3 mV against the model's 348.0 mV at the same sampling point, 25.9 % apart. At slow_cold
the two agree within 1.1 % (366 mV), and the CI run of this release gives 2.3 % at slow_hot and
0.7 % at fast_cold. Both runs are ``signoff sim signoff/lane.toml lane --corner
CORNER`` on the schematic.

A least-squares fit of the far-end samples of each slot against the neighbouring bits shows the
cause. In three slots the sample depends on the bit before it (+3 to +11 mV) and not on later
bits, as a post-cursor tap should. In the fourth slot at tt it depends on the previous bit by
+26.9 mV and on the bit three UI later by -24.7 mV. That slot's tap therefore carries L3 of the same
word cycle, a pre-cursor three bits early, instead of L3 of the previous cycle. cml_dff samples L3
on the rising edge of I and the tap mux4 samples on the falling edge of Q, so the lanes must change
between those two edges. At tt they do not: the lane edges, set in the bench by the tree's delay
measured on the first lane's circuits, sit outside that window, while at slow_cold the slower tree
puts them back inside it. The tree alone gives 298 to 324 ps from ck1g at tt, 399 to 441 ps at
slow_cold and 219 to 236 ps at fast_cold (``benches/ser_tree_tt.sp``).

The same fault explains the first lane's tap sweep, where every tap code above 0 lost eye (the
record in ``benches/tap_code.txt``). The phase of the bench clocks against the tree, or the edge on
which cml_dff samples, must be set again so that the lane edges fall inside the window at every
corner, and the model's agreement row waits for that.
