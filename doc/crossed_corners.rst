Crossed corners
===============

The locked corners of the sign-off (tt, slow_hot, slow_cold and fast_cold) keep the HBTs and the
passives at the spread of the MOS process, with low supplies for slow and high supplies for fast.
The specification's ranges (both supplies within 5 %, -40 to 85 C) and the kit's independent
spreads of the passives and the HBTs allow other crossings too, so we run six more corners as
design checks outside CI (CROSSED in ``benches/header.py``). The locked corners stay as they are.

.. table:: Crossed corners (the diode models follow the MOS process)

   ============  ===  ===  ========  =======  =======  ========
   Corner        MOS  HBT  Res, cap  vdd (V)  vcc (V)  Temp (C)
   ============  ===  ===  ========  =======  =======  ========
   ss_cold_high  ss   wcs  wcs       1.26     2.625    -40
   ff_hot_low    ff   bcs  bcs       1.14     2.375    85
   ss_rbcs_cold  ss   wcs  bcs       1.14     2.375    -40
   ss_rbcs_hot   ss   wcs  bcs       1.14     2.375    85
   ff_rwcs_cold  ff   bcs  wcs       1.26     2.625    -40
   ff_rwcs_hot   ff   bcs  wcs       1.26     2.625    85
   ============  ===  ===  ========  =======  =======  ========

ss_cold_high and ff_hot_low swap the supplies of the locked corners, so slow devices are checked
cold at the highest supplies and fast devices hot at the lowest. The ``rbcs`` and ``rwcs`` corners
put rppd and cap_cmim at the spread opposite to the MOS and HBT devices, at both temperature ends.
A swing or trim step that a device current sets through rppd moves furthest there.

What runs
---------

``make crossed`` runs ``benches/crossed.py``. At each of the six corners it runs every block deck
with ``benches/run.sh`` (each ``*_tt.sp``, ``*_dc.sp`` and ``*_ac.sp`` deck but ``dac_pad_dc.sp``,
and ``dcc_headroom.sp``), the dcc trim sweep (``python3 -m benches.design CORNER dcc_trim``), the
monitor (``python3 -m benches.monitor CORNER``) and the pad-level DAC sweep (``python3 -m
benches.dac_pad``). Every block is the schematic. Two benches run at a time by default
(``CROSSED_WORKERS``), each in its own folder under ``build/crossed/CORNER/BENCH`` and each ngspice
on one thread, and the run goes on past a failed bench.

The script then reads the figures that each bench prints, by name, and writes
``doc/crossed_corners_table.rst``. A figure gets a limit where the specification's rows give one
(the DAC laws, the dcc trim), where the bench's own design check does (headroom, swing, delay, the
tree's window), or where the model card does (npn13G2 Vce of 0.4 to 1.6 V and Vbe up to 0.96 V,
npn13G2v Vce of 0.8 V or more). A figure that misses its limit, a figure that the bench did not
print, a bench that exits with an error and every failed check that a bench prints are misses.
Each miss is also printed as a pending row, with a key of the form
``crossed_BENCH_FIGURE_CORNER`` and the figure, corner, limit and reason after it.
``python3 -m benches.crossed --from-logs`` judges the logs of the last run again without
simulating, and ``--corners`` and ``--benches`` take a subset.

A deck's figures are read from ``run.out``, which ``benches/run.sh`` fills with ngspice's
standard output alone. ngspice writes its notes (gmin stepping, for one) unbuffered to standard
error, and in a log that merges both streams such a note can land in the middle of a half-written
figure line. Standard error therefore goes to ``run.err``, and ``run.log`` holds both files one
after the other, for reading. A figure line that is cut, carries a stray word or is missing still
counts as not printed, and for mux4 all eight SWEEP lines must be whole, once each.

``python3 -m benches.crossed --refresh BENCH`` reruns one bench at the six corners and replaces
its rows, its CPU seconds and its pending rows in the existing table. The table then names that
run and its command beside the pass that wrote the other rows.

The cheap benches run first at every corner and the costliest last (dcc_trim, ser_tree_tt,
predriver_tt, output_stage_tt, dcc_tt, mux4_tt), so that a pass stopped early still holds every
corner of the others. A full pass costs about 10,000 CPU seconds: the 14 benches below took
3216, dcc_tt takes 440 to 480 a corner and mux4_tt about 700.

The table
---------

The table below comes from one pass of ``make crossed`` on commit 2509855 with four workers
(``CROSSED_WORKERS=4``), whose circuits and benches are those of this release. It ran every bench
at all six corners in 10324 CPU seconds, of which the dcc trim sweep took 269 to 324 s a corner
and mux4_tt 357 to 460 s. The table was written from the logs of that pass, by the command on its
first line. The trim sweep's rows were then rerun alone on commit d45cb23 (``python3 -m
benches.crossed --refresh dcc_trim``, 1866 CPU seconds), after its deck's cml_dff was given the
slice's clock, Q inverted; they moved by at most 0.043 ps.

.. include:: crossed_corners_table.rst

Misses and their causes
-----------------------

The table has 1 miss, printed as a pending row and copied into the pending list:

- The dcc trim's reach above the middle code is 14.98 ps at ss_rbcs_cold, against 15 ps. Low
  rppd with slow devices gives the least trim range, because the unit sinks now copy iref from
  the reference's own finger (1.04 to 1 over the corners) and what is left is rppd's spread
  between the resistor corners, against the 1.5 to 1 that the reach and step rows allow together.
  The largest step at the other end of that spread is 1.436 ps at ff_rwcs_hot, so the
  degeneration cannot be moved towards the reach without the step passing 1.5 ps. The two step
  misses of the earlier pass (1.584 ps at ff_rwcs_cold and 1.573 ps at ff_rwcs_hot) came from the
  HBTs' warm-up in the sweep's first steps, which the sweep's thermal start now takes out (dcc
  failure note).

The whole transistor lane was run once at ss_rbcs_cold, where lvl_cml's swing, the dcc trim's
reach and the tail's headroom are the lowest of the crossed corners (``make crossed-lane
CORNER=ss_rbcs_cold``, commit 4dd1739, output stage extracted). It compared 128 bits with no
error, with an eye of 322.3 mV and 0.953 UI, a modulation of 12.22 mA at code 13 and tap code 3,
model agreement 0.74 %, tap_copy_errors 0, 17.8 pJ/bit, a lowest tail of 0.480 V, a lowest bias
cascode Vcb of 0.447 V, a largest lv terminal voltage of 1.201 V through the eye run, and
2.92 ps of deterministic edge jitter at the far end, in 1695 CPU s. No noise run exists at this
corner, so the lane printed no error-rate estimate.

Mended at the crossed corners
-----------------------------

- In the pass, mux4_tt ran to its end at every corner, but its errors at the nominal phase and
  its count of clean phases could not be read: the deck's operating point at each phase goes
  through gmin stepping, and the note that ngspice writes on it landed inside the SWEEP lines of
  the merged log (seven of the eight in a rerun at ss_rbcs_cold). The figures are now read from
  ngspice's standard output alone (see What runs). In the pass of the table the nominal phase
  has no error at any of the six corners, and 7 of the 8 phases are clean at each, as at tt. The phase that errs is the last of the sweep, with the lane edges 411.7 ps after the
  rising crossing of cki against 176.5 ps at the nominal phase, and there 21 main and 22 tap
  decisions of 40 are wrong at every corner.

- lvl_cml's swing was a fixed tail current times rppd, and its tail mirror lost up to 10 % of its
  ratio at the slow corners, where the tail sits 0.3 V below the diode. The diode's drain now
  sits at the tail level below a replica pair device, and what is left of the spread is rppd's
  (lvl_cml failure note). Its input gate, 1.328 V at ss_cold_high before the cell was redesigned
  for delay, is under the 1.32 V rating since.
- dcc Q1 at 0.366 V of Vce at ff_rwcs_hot: the crossing stage now runs 1 mA into 270 ohm loads,
  so Q1 keeps 0.408 V there (dcc failure note).
- bias_gen's vdd mirror has composite devices with NMOS copies, since its earlier mirror let ibn
  drift by up to 4 % at the resistor corners.
- The tail DAC's copy into its PMOS diode is 2.4 % wider, so that the modulation at the pads
  reaches 12 mA at code 15 at ss_rbcs_hot, where the main pair's off side takes 3.4 % of the tail
  with the predriver's drive at its smallest.
- The predriver's input pair loads went from 300 to 220 ohm, and rppd of 60 and 100 ohm sits in
  series with the collectors of its pull-downs and tail sources, for the input pair's Vce and the
  1.6 V Vce limit at ff_rwcs_hot.
- ``benches/dacs.py`` adds flat breakpoints after the bias DAC's enable edge, which had stopped
  the power-up transient at ff_hot_low.

A bias that follows rppd for the dcc and lvl_cml, built in bias_gen from a Vbe over rppd and the
PTAT core, mended both the dcc trim and the lvl_cml swing in every block bench. The transistor
lane with it then failed at tt, in the power-up and in the eye run's operating point at the PTAT
core, and the cause was not found, so it was taken out. The lvl_cml fix above stays inside the
cell and leaves bias_gen unchanged.
