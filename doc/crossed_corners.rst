Crossed corners
===============

The locked corners of the sign-off (tt, slow_hot, slow_cold and fast_cold) keep the HBTs and the
passives at the spread of the MOS process, with low supplies for slow and high supplies for fast.
The supply and temperature ranges allow other crossings too, so we run six more corners outside CI
as design checks (CROSSED in ``benches/header.py``). The locked corners stay as they are.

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

Running them
------------

At each of the six corners ``make crossed`` reruns every block deck with ``benches/run.sh DECK
CORNER`` (``*_tt.sp``, ``*_dc.sp`` without ``dac_pad_dc.sp``, ``*_ac.sp`` and ``dcc_headroom.sp``),
the dcc trim sweep (``python3 -m benches.design CORNER dcc_trim``), the monitor (``python3 -m
benches.monitor CORNER``) and the pad-level DAC sweep (``python3 -m benches.dac_pad --corner
CORNER``). A failed run does not stop the loop, and the failures are listed at the end.

The figures below are from the schematic and come from the runs made while the blocks were
mended, not from one pass of ``make crossed``. The run folders named below are scratch folders
under build/. The dcc and monitor runs went through scratch drivers that wrote the same model header
and netlist (``python3 -m benches.monitor`` gave identical figures at tt and slow_hot).
``make crossed`` is the command that reproduces them.

Bias and DACs
-------------

``bias_dac_dc.sp`` and ``tail_dac_dc.sp`` feed ibn from an ideal 100 uA (run folders
``build/bias/blk``), and ``bias_gen_tt.sp`` loads bias_gen with model consumers (``build/bias2/blk``,
after the mirror change below). The pad-level sweep is a transient of bias_gen and both DACs,
measured at the pads (``build/bias2``). The rows are:

- bias, code 0 at most 5 mA and code 15 at least 10 mA (pad at 2.0 V), cascode Vcb reversed at a
  pad of 1.78 V, and Vce of 2.2 V or less with the pad at vcc,
- modulation, code 0 at most 4 mA and code 15 at least 12 mA (tails at 0.6 V),
- de-emphasis of at least 6 dB at tap 7, and 15, 15 and 7 rising steps in the three laws,
- a bias_gen start-up from zero supplies (vdd ramped, then vcc, 10 ns largest step).

.. table:: Bias and DACs (schematic, ``benches/run.sh benches/DECK.sp CORNER`` and
   ``python3 -m benches.dac_pad --corner CORNER``)

   ================================  =============  ===============  =============  ==============  ==============  ===============
   Row                               ss_cold_high   ff_hot_low       ss_rbcs_cold   ss_rbcs_hot     ff_rwcs_cold    ff_rwcs_hot
   ================================  =============  ===============  =============  ==============  ==============  ===============
   bias_dac code 0 / 15 (mA)         4.73 / 10.87   4.70 / 10.78     4.70 / 10.79   4.63 / 10.21    4.76 / 10.94    4.73 / 10.85
   bias_dac Vcb, pad 1.78 V (V)      0.260          0.503            0.385          0.572           0.248           0.377
   bias_dac Vce (V) at pad           2.02 (vcc)     2.11 (2.6 V)     2.12 (2.6 V)   2.02 (vcc)      1.97 (vcc)      2.02 (vcc)
   bias_dac off (uA)                 0.01           0.28             0.01           0.15            0.01            0.31
   tail_dac code 0 / 15 (mA)         3.63 / 13.39   3.65 / 13.40     3.60 / 13.31   3.55 / 13.08    3.66 / 13.53    3.67 / 13.47
   tail_dac code 15, 0.3-1.1 V (mA)  13.18-13.60    13.06-13.58      13.10-13.51    12.73-13.27     13.35-13.71     13.12-13.64
   tail_dac tap 7 (dB)               6.35           6.34             6.35           6.35            6.35            6.34
   bias_gen n-type / PTAT (uA)       99.90 / 71.37  100.05 / 130.65  99.41 / 85.65  99.26 / 133.11  100.52 / 69.86  100.43 / 109.14
   bias_gen start-up kick (V)        0.085          0.064            0.069          0.065           0.084           0.073
   pad imod code 0 / 15 (mA)         3.65 / 13.39   3.49 / 13.17     3.55 / 13.09   2.76 / 12.09    3.71 / 13.65    3.72 / 13.55
   pad ibias code 0 / 15 (mA)        4.73 / 10.86   4.69 / 10.77     4.67 / 10.72   4.59 / 10.11    4.78 / 11.00    4.74 / 10.89
   pad tap 7 (dB)                    6.34           6.31             6.33           6.24            6.34            6.32
   pad CPU (s)                       30             34               27             33              29              30
   pad result                        pass           pass             pass           pass            pass            pass
   ================================  =============  ===============  =============  ==============  ==============  ===============

bias_dac, tail_dac and bias_gen pass at every corner, every step count is met, and the start-up
released its kick and settled at the PTAT current of the table. At ss_rbcs_hot the bias DAC is only
2.1 % above 10 mA at code 15, and its 2.25 V of Vce was taken with the pad at 2.6 V, above vcc.

bias_gen was changed after the first round. Its earlier vdd mirror, whose diode and outputs sit at
different Vds, gave 97.16 and 97.06 uA on ibn at ss_rbcs_cold and ss_rbcs_hot and 104.09 uA at
ff_rwcs_cold, and the error reached both laws at the pads (imod 11.92 mA at code 15 at slow_hot).
It now has a composite vdd mirror with NMOS copies. bias_dac did not change. The tail_dac rows and
the pad-level rows are from the tail DAC with the wider copy into its PMOS diode (see Misses).

At ff_hot_low the 50 ps enable edge of the bias DAC (about 11 mA switched) stopped the power-up
transient at 4.0002 us (ngspice named xbdac.xqr). ``benches/dacs.py`` now adds flat breakpoints
after the edge (10 ps for 1 ns, then 0.1 ns for 9 ns). The change moved no figure at the locked corners by more than
0.01 mA, and every pad-level column of the table was run with it.

CML path
--------

The benches are ``lvl_cml_tt.sp``, ``mux4_tt.sp`` (mux4 and cml_dff), ``ser_tree_tt.sp`` (ser_tree
and ser_cell), ``output_stage_tt.sp`` (predriver, output_stage and pad_esd, the "output" rows) and
``predriver_ac.sp``, with run folders in ``build/cml``. A column passes when the bench prints no
ERROR or FAIL line.

.. table:: CML path (schematic, ``benches/run.sh benches/DECK.sp CORNER``)

   ===================================  =============  =============  =============  =============  =============  =============
   Row                                  ss_cold_high   ff_hot_low     ss_rbcs_cold   ss_rbcs_hot    ff_rwcs_cold   ff_rwcs_hot
   ===================================  =============  =============  =============  =============  =============  =============
   lvl_cml swing (V)                    0.370          0.324          0.297          0.300          0.395          0.401
   lvl_cml lv drain / tail (V)          0.969 / 0.365  0.933 / 0.391  0.846 / 0.279  0.899 / 0.306  0.989 / 0.441  1.053 / 0.485
   lvl_cml cascode Vce (V)              1.689          1.494          1.567          1.518          1.679          1.615
   lvl_cml lv terminal (V)              1.328          1.185          1.210          1.196          1.315          1.305
   lvl_cml result                       ERROR          pass           ERROR          pass           pass           ERROR
   mux4 Vce (V)                         0.446-1.312    0.474-1.259    0.511-1.304    0.506-1.319    0.422-1.308    0.421-1.260
   mux4 Vbe (V)                         0.937          0.811          0.936          0.838          0.912          0.811
   mux4 lv / tail (V)                   0.793 / 0.586  0.669 / 0.470  0.558 / 0.339  0.648 / 0.447  0.807 / 0.605  0.918 / 0.717
   mux4 phases without errors           7 of 8         6 of 8         6 of 8         6 of 8         7 of 8         6 of 8
   ser_tree window (ps) / bit errors    387 / 0 of 96  393 / 0 of 96  363 / 0 of 96  355 / 0 of 96  413 / 0 of 96  403 / 0 of 96
   output tail / Vbe (V)                0.688 / 0.957  0.726 / 0.826  0.471 / 0.953  0.717 / 0.844  0.701 / 0.933  0.936 / 0.832
   output Vce (V)                       0.554-1.473    0.508-1.401    0.633-1.277    0.503-1.430    0.477-1.453    0.419-1.585
   output npn13G2v (V)                  1.212          1.010          1.143          1.052          1.166          1.085
   output eye (V)                       0.669          0.603          0.608          0.561          0.671          0.672
   output pad node (fF)                 272            245            243            251            267            273
   predriver gain (dB) / -3 dB (GHz)    11.7 / 33.1    8.1 / 33.7     9.6 / 31.0     4.9 / 20.4     13.9 / 51.8    10.6 / 36.4
   predriver peaking (dB)               0.29           0.05           0.05           0.04           1.21           0.54
   ===================================  =============  =============  =============  =============  =============  =============

Every column passes except three of lvl_cml, which report "single-ended swing outside 0.3 to
0.4 V" at ss_rbcs_cold and ff_rwcs_hot and "lv terminal voltage above 1.32 V" at ss_cold_high. The
mux4 phase count includes phase 7, which puts the lane edges on the falling Q sampling edge and
fails at every corner by design. The lvl_cml columns predate the faster cell, whose swing is
given under Misses. The output and predriver columns are from the final cells, and the other
blocks have not changed since their columns were run.

The predriver was mended at ff_rwcs_hot. Its input pair fell to 0.295 V of Vce when fully steered
(the load drop grows with rppd while the tail is a copy of the fixed reference current), and the
follower pull-downs and input tail sources saw 1.63 V and 1.60 V. The input pair loads went from
300 to 220 ohm, and rppd of 60 and 100 ohm was placed in series with the collectors of the
pull-downs and tail sources. The column now reads 0.419 to 1.585 V. The locked corners were rerun and pass.

DCC
---

The trim sweep (``benches/dcc_trim.py``) runs both dcc cells (I and Q) with bias_gen, both mux4
cells and cml_dff as load, and bench CML clocks through 50 ohm (run folders in ``build/dcc``).
Reach and step are the worse of the two clocks. The rows ask for 15 ps of reach or more on each
side and a step of 1.5 ps or less.

.. table:: dcc trim sweep (schematic, ``python3 -m benches.design CORNER dcc_trim``), locked
   corners first

   ============================  ================  ================  ====================  ====================  =======  =====================
   Corner                        Reach below (ps)  Reach above (ps)  Largest step (ps)     Mean step I / Q (ps)  CPU (s)  Row
   ============================  ================  ================  ====================  ====================  =======  =====================
   tt                            19.65             18.64             1.257                 1.240 / 1.238         126      pass
   slow_hot                      19.60             18.75             1.284                 1.237 / 1.250         101      pass
   slow_cold                     17.90             16.92             1.141                 1.123 / 1.130         104      pass
   fast_cold                     18.95             17.33             1.210                 1.179 / 1.170         107      pass
   slow_hot mismatch, seeds 1-8  19.19 worst       18.48 worst       1.383 worst (seed 6)                        102-142  pass
   ss_cold_high                  19.05             17.80             1.210                 1.189 / 1.198         106      pass
   ff_hot_low                    19.59             18.57             1.255                 1.236 / 1.231         181      pass
   ss_rbcs_cold                  15.08             **14.44**         0.976                 0.962 / 0.955         106      reach above fails
   ss_rbcs_hot                   16.69             15.98             1.074                 1.054 / 1.055         106      pass
   ff_rwcs_cold                  22.39             20.60             1.415                 1.387 / 1.387         109      pass, 0.085 ps margin
   ff_rwcs_hot                   24.35             22.99             **1.556**             1.527 / 1.538         166      step fails
   ============================  ================  ================  ====================  ====================  =======  =====================

The CPU column counts every ngspice process of the sweep with the sparse solver, on a shared
machine. The bench now tries KLU first for the knot transient, which left the locked corners and
seed 6 unchanged to the last digit shown. The crossed corners were not rerun that way.

Monitor
-------

``benches/monitor.py`` runs rc_avg, thr_dac and the comparator, with pad_esd on both pads and a kit
flip-flop on cmp (run folders in ``build/monitor``). Offset and thresholds are referred to the
pads (average of outp - outn). The offset is the trip point at code 32 and is removed from the
thresholds.

.. table:: Monitor (schematic, ``python3 -m benches.monitor CORNER``)

   ============  ===========  =====================  =======  ===========  ==============  ========  =================  =============  =======
   Corner        Offset (mV)  Threshold 0 / 63 (mV)  rc_gain  rc_tau (ns)  Settle (words)  sense_ok  step_decided_next  latency_words  CPU (s)
   ============  ===========  =====================  =======  ===========  ==============  ========  =================  =============  =======
   ss_cold_high  -0.05        -73.6 / 71.5           0.8000   67.7 / 35.9  54              1         1                  2              57.6
   ff_hot_low    -0.14        -72.2 / 70.2           0.8000   46.6 / 24.7  37              1         1                  2              45.1
   ss_rbcs_cold  -0.14        -69.2 / 67.2           0.8000   45.7 / 24.2  36              1         1                  2              50.2
   ss_rbcs_hot   -0.14        -75.9 / 73.8           0.8000   46.6 / 24.7  37              1         1                  2              43.4
   ff_rwcs_cold  -0.05        -69.3 / 67.3           0.8000   67.7 / 35.9  54              1         1                  2              53.7
   ff_rwcs_hot   -0.05        -76.3 / 74.0           0.8000   69.1 / 36.6  55              1         1                  2              47.1
   ============  ===========  =====================  =======  ===========  ==============  ========  =================  =============  =======

Every crossed corner passes, with the threshold covering at least -69.2 to +67.2 mV and the RC
settled within 55 of the 128 word clocks allowed. The sense cases (both ends of the pad range, outp
pulled down by 265 mV) decide correctly, and a 16-code threshold step is decided at the next word
clock.

Misses
------

These crossed-corner misses were not mended, apart from the modulation at the pads at
ss_rbcs_hot. The attempts on the modulation, the dcc trim and the lvl_cml swing follow the list.

- The dcc reaches only 14.44 ps above code 16 at ss_rbcs_cold and has a 1.556 ps step at
  ff_rwcs_hot. The step follows the degeneration rppd and rises about 10 % from -40 to 85 C, so
  the mean step spans 0.96 to 1.53 ps (1.59 to 1) against the 1.5 to 1 that the reach and step
  rows allow together. A unit current that follows rppd passed the block benches but failed the
  lane, and it was taken out.
- In ``dcc_headroom.sp`` Q1 of the dcc falls to 0.366 V of Vce at code 31 at ff_rwcs_hot, under
  the 0.4 V of the model card.
- The modulation at the pads was 11.81 mA at code 15 at ss_rbcs_hot, against at least 12 mA. It
  is 12.09 mA since the copy into the tail DAC's PMOS diode was made 2.4 % wider.
- The lvl_cml swing was 0.297 V at ss_rbcs_cold and 0.401 V at ff_rwcs_hot, outside its 0.30 to
  0.40 V design window. With the faster cell of the corner lanes it is 0.297 V and 0.3994 V, and
  ff_rwcs_hot is inside the window by 0.6 mV only because the off device of the pair leaks about
  0.4 % of the tail. The swing is a fixed tail current (a copy of iref) times rppd, which spreads
  10 % either way, plus about 5 % from the mirror. A tail that follows rppd was tried with the dcc
  change and taken out with it.
- lvl_cml saw 1.328 V on its input gates at ss_cold_high, above the 1.32 V rating (1.3165 V with
  the faster cell). This is the
  overshoot of the kit buffer that drives the bench (sg13g2_buf_2) above vdd of 1.26 V, 63 mV for
  about 30 ps before each falling edge, and not a node of the CML path. A 1 kohm series input
  resistor only brought it to 1.323 V and was taken out.
- mux4 phase 0 (lane edges on the rising I edge where cml_dff sampled) took tap errors at seven
  of ten corners. cml_dff now samples on the falling edge of Q with the mux4 masters, and at tt the
  tap is clean at all eight phases (lane failure note).
- The predriver peaks by 1.21 dB at ff_rwcs_cold and 0.54 dB at ff_rwcs_hot (0.12 dB at tt). There
  is no limit on peaking.

The whole lane, the return loss and the blocks stage as a whole have not been run at the crossed
corners. No crossed-corner figures are recorded for ``comparator_tt.sp``, ``dcc_tt.sp``,
``predriver_tt.sp`` and ``rc_avg_tt.sp``, which ``make crossed`` also runs. ``dcc_headroom.sp``
as it stands has a figure only at ff_rwcs_hot, and its other corners were run only with the
dropped bias (see the dcc trim below).
The first-round bias records predate the change of bias_gen's mirror, and the second-round rows
supersede them for bias_gen and the pad level.

Modulation at the pads at ss_rbcs_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail DAC has no rppd, so its law at ss_rbcs_hot is the one of slow_hot, and its tails sat at
0.75 V in the pad-level deck, where it gives a little more than at 0.6 V. The loss is in the main
switch pair. We took an operating point of the pad-level deck at modulation code 13 (tap code 0,
main data high), started from the end of its power-up, and read the currents of the main pair and
its cascodes.

.. table:: Main pair at modulation code 13 (schematic, operating point of the pad-level deck)

   ===================================  ===========  ========  =====
   Figure                               ss_rbcs_hot  slow_hot  tt
   ===================================  ===========  ========  =====
   predriver drive, mn less mp (mV)     128          163       183
   tail current (mA)                    11.48        11.47     11.84
   tail current on the off side (%)     3.38         1.18      0.20
   switch and cascode base current (%)  0.84         0.83      0.36
   switched current (mA)                10.60        11.11     11.75
   ===================================  ===========  ========  =====

The switched current is the on-side collector current less the off-side one, and the bench reads
exactly that as the change of the pad difference when the data flip, so the off-side current counts
twice. Of the 0.87 mA lost at ss_rbcs_hot, 0.78 mA goes to the off side and 0.10 mA to base
current. The predriver's drive is a copy of iref times rppd (its reference drop was 0.177 V against
0.210 V at slow_hot), so it is smallest with rppd at bcs, and at 85 C the pair needs the most drive.
With the switch bases held 228 mV apart by ideal sources at the same corner, the off side fell to
0.16 % and the switched current rose to 11.35 mA. The pad-level figure at code 0 carries the same
0.87 mA, because the bench adds the change of the total pad current to the switched current at
code 13.

Two rows bound a change of the tail DAC's gain. imod_high at ss_rbcs_hot needs at least 1.6 % more.
At slow_hot the eye run's modulation row reads the tail DAC current at the mission code (12.087 mA
at code 14 in the last CI run), so it allows at most 3.4 % more while the lane keeps code 14.

.. table:: Pad-level modulation, code 0 / code 15 (mA), then the mission code and its current
   (schematic, ``python3 -m benches.dac_pad --corner CORNER``)

   ===========  ===========================  ===========================  ===========================
   Corner       Before                       Attempt 1                    Attempt 2 (kept)
   ===========  ===========================  ===========================  ===========================
   tt           3.52 / 13.00, 13 at 11.75    3.63 / 13.38, 13 at 12.10    3.62 / 13.34, 13 at 12.06
   slow_hot     3.21 / 12.32, 14 at 11.72    3.29 / 12.66, 14 at 12.04    3.28 / 12.61, 14 at 12.00
   slow_cold    3.48 / 12.77, 14 at 12.15    3.58 / 13.14, 13 at 11.88    3.57 / 13.11, 13 at 11.85
   fast_cold    3.61 / 13.28, 13 at 12.00    3.72 / 13.68, 12 at 11.70    3.71 / 13.64, 12 at 11.67
   ss_rbcs_hot  2.70 / 11.81                 2.76 / 12.13                 2.76 / 12.09
   ===========  ===========================  ===========================  ===========================

- Attempt 1 took the PMOS diode of the tail DAC from 34 to 33 fingers, so every code source carries
  3.0 % more (tail DAC alone at tt with tails at 0.6 V, 3.64 / 13.44 mA). ss_rbcs_hot reached
  12.13 mA. It was dropped, because the slow_hot eye run would read about 12.087 × 1.028 =
  12.43 mA at code 14, only 0.07 mA under its limit.
- Attempt 2 widened the NMOS copy into the PMOS diode from 10 / 80 um to 10.24 / 81.92 um
  (2.4 %), which raised the tail DAC alone by 2.5 to 2.7 % (3.63 / 13.40 mA at tt). ss_rbcs_hot
  reads 12.09 mA, and the slow_hot eye run should read about 12.087 × 1.025 = 12.39 mA. It was
  kept.
- A third attempt was not made. The change that removes the loss itself is a predriver drive that
  follows rppd, which lies in the predriver and bias_gen and moves the rows of the CML path.

With attempt 2 every step rises at all ten corners. Code 0 is at most 3.72 mA (ff_rwcs_hot, and
3.71 mA at fast_cold), and code 15 is at least 12.61 mA at the locked corners. The tail DAC alone
(``benches/run.sh benches/tail_dac_dc.sp CORNER``) gives 3.55 to 3.66 mA at code 0 and 13.08 to
13.53 mA at code 15 at the locked corners with its tails at 0.6 V, and 3.72 mA at code 0 at
fast_cold with 1.1 V. The typical law at the pads is now about 3.6 + 0.65 × code mA.

The mission code moves from 14 to 13 at slow_cold and from 13 to 12 at fast_cold, where codes 12
and 13 lie 0.329 mA either side of 12 mA, so the blocks bench with the extracted output stage can
pick either. Scaled from the last CI run, the eye run should read about 12.15 mA at tt, 12.39 mA at
slow_hot, 11.86 mA at slow_cold and 11.68 mA (code 12) or 12.34 mA (code 13) at fast_cold. The
lane, the blocks bench and CI were not rerun, so these figures and the energy (about 0.1 pJ a bit
more at tt for 0.3 mA more at the mission code) are estimates. The self-test's nine-ones average at
slow_cold and code 13 grows from 38.9 mV to about 39.9 mV, which with 4 sigma of comparator offset
(23.8 mV) stays inside the 64.8 mV reach of the threshold.

dcc trim and lvl_cml swing at the resistor corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both figures are a current times rppd, and the current is a copy of iref. The dcc step is the
degeneration times the change of the trim-current difference per code, divided by the slope of
the input clock, which the bench holds fixed. From the DC sweep of ``benches/dcc_trim.py`` that
change was 20.6 uA a code at ss_rbcs_cold, 23.8 uA at tt and 26.5 uA at ff_rwcs_hot, and the step
divided by it and by the rppd corner factor came out within 5 % at the six corners we checked. The
unit sinks alone spread by 1.30 to 1 (less current at slow and cold, where they sit nearer the edge
of saturation), and rppd by 1.22 to 1 between bcs and wcs. Together they gave the 1.59 to 1. The
lvl_cml swing is 11.5 times ibn through 318 ohm.

We tried a bias that follows rppd and took it out again, so both misses are open. The change
was in bias_gen. ibn_lvl0 to ibn_lvl3, ibn_dcci and ibn_dccq came from vcc as the sum of two hv
PMOS copies. One copied a Vbe over rppd (a 25 uA PTAT current into an npn whose Vbe an hv NMOS
follower held across about 15 kohm of rppd, about 49 uA at 27 C), and the other copied the PTAT
core, which is V_T ln 8 over rppd. Both parts scale as 1/rppd, and their ratio sets the
temperature law. The lvl_cml outputs took 73 uA of the first and 25 uA of the second at 27 C, so
the swing stayed flat over temperature. The dcc outputs took 90 uA and 10 uA, so their current fell
by about 12 % from -40 to 85 C against the rise of the unit sinks. For the attempt,
``benches/lvl_cml_tt.sp`` and ``benches/dcc_headroom.sp`` took ibn from bias_gen. bias_gen and
these benches are now back as they were before it.

Attempts (block benches on the schematic):

- Attempt 1 sized the CTAT copies of the dcc outputs at 36 um, 97.7 uA at tt. The trim run gave
  18.07 / 16.93 ps of reach and a 1.150 ps largest step at ss_rbcs_cold, and 20.14 / 18.47 ps and
  1.284 ps at ff_rwcs_cold. At ff_rwcs_hot the trim run's transient operating point failed with
  both solvers (the HBT temperature limiting received NaN), so the corner was not measured. It was
  dropped.
- Attempt 2 made those copies 37 um, 100.1 uA at tt. Every block bench passed at all ten corners
  (tables below), but the transistor lane failed at tt (``signoff sim signoff/lane.toml lane``,
  schematic blocks with the extracted output stage). The power-up needed four tries, where it had
  passed at the first. The first three stopped with 'timestep too small' at xslice.xbdac.xqr, at
  0.41, 2.30 and 4.62 us. The eye run's operating point then failed at the initial time point
  ('Transient op failed, timestep too small') at xslice.xbias.xqptat1, in the PTAT core. We did
  not find the cause, and the change was taken out.
- A third attempt was not made.

.. table:: dcc trim sweep with attempt 2, dropped (schematic, ``python3 -m benches.design CORNER dcc_trim``)

   ============================  ================  ================  =================
   Corner                        Reach below (ps)  Reach above (ps)  Largest step (ps)
   ============================  ================  ================  =================
   tt                            19.59             18.59             1.254
   slow_hot                      17.66             16.88             1.156
   slow_cold                     17.91             16.93             1.142
   fast_cold                     21.43             19.44             1.366
   slow_hot mismatch, seeds 1-8  17.08 worst       16.15 worst       1.217 worst (seed 5)
   ss_cold_high                  18.58             17.37             1.179
   ff_hot_low                    20.03             19.02             1.284
   ss_rbcs_cold                  18.48             17.33             1.177
   ss_rbcs_hot                   17.95             17.18             1.164
   ff_rwcs_cold                  20.65             18.93             1.315
   ff_rwcs_hot                   20.07             19.07             1.285
   ============================  ================  ================  =================

With attempt 2 every corner passed both rows. The largest steps spanned 1.142 to 1.366 ps (1.20
to 1), so the reach had at least 1.88 ps of margin and the step 0.134 ps.

.. table:: lvl_cml with attempt 2, dropped (schematic, ``benches/run.sh benches/lvl_cml_tt.sp
   CORNER``), swing of the kept cell in the last column

   ============  =========  ==================  =============  ========  ===============  ==========  ==============
   Corner        Swing (V)  Delay r / f (ps)    lv drain (V)   Tail (V)  Cascode Vce (V)  lv max (V)  Kept cell (V)
   ============  =========  ==================  =============  ========  ===============  ==========  ==============
   tt            0.342      110.2 / 113.6       0.980          0.412     1.608            1.246       0.348
   slow_hot      0.322      150.3 / 153.1       0.920          0.342     1.536            1.186       0.359
   slow_cold     0.325      144.4 / 142.3       0.869          0.300     1.582            1.198       0.355
   fast_cold     0.362      81.1 / 84.8         1.027          0.478     1.693            1.306       0.331
   ss_cold_high  0.340      117.0 / 116.8       1.019          0.399     1.708            1.316       0.370
   ff_hot_low    0.342      99.9 / 105.8        0.936          0.429     1.506            1.179       0.323
   ss_rbcs_cold  0.329      139.9 / 139.3       0.861          0.278     1.581            1.199       0.297
   ss_rbcs_hot   0.324      145.5 / 150.0       0.914          0.318     1.537            1.186       0.300
   ff_rwcs_cold  0.359      84.2 / 87.3         1.033          0.499     1.693            1.306       0.395
   ff_rwcs_hot   0.352      89.8 / 95.8         1.075          0.559     1.627            1.298       0.3994
   ============  =========  ==================  =============  ========  ===============  ==========  ==============

With attempt 2 the deck reported no ERROR at any of the ten corners, and the delays moved by at
most 0.6 ps.

With attempt 2, ``benches/run.sh benches/dcc_headroom.sp CORNER`` kept every npn13G2 of the dcc
between 0.435 and 1.413 V of Vce and below 0.948 V of Vbe (ss_rbcs_cold) at nine corners, and at
ff_rwcs_hot Q1 fell to 0.388 V of Vce at code 31 over a clock period. With the fixed ibn of the
bench as it stands, Q1 reaches 0.366 V there, under the 0.4 V of the model card. This miss is not
mended. The bench's PTAT reference is ideal (100 uA at 27 C, no rppd spread), so this corner's
tail current in the deck is about 9 % above what bias_gen gives.

With attempt 2, bias_gen's own deck (``benches/run.sh benches/bias_gen_tt.sp CORNER``) gave 87.3
to 111.4 uA on the lvl_cml outputs and 84.6 to 119.2 uA on the dcc outputs over the ten corners,
with every other output unchanged, and its start-up run from zero supplies ended at the operating
point at all ten corners.

``benches/dcc_tt.sp`` keeps an ideal 100 uA for ibn, because with bias_gen in the deck its
transient operating point failed at slow_cold and fast_cold, with the bias_gen that is kept as well.

Lane timing at the crossed corners
----------------------------------

The lanes must change away from the falling edge of Q at every corner. The whole lane was not run
at the crossed corners, so the arrival there was estimated from two block benches, the tree's
ck1g-to-lane delay (``benches/run.sh benches/ser_tree_tt.sp CORNER``) plus the lvl_cml delay
(``benches/run.sh benches/lvl_cml_tt.sp CORNER``), both schematic. At the locked corners the same
sum reads about 10 to 15 ps later than the lane itself, because the lvl_cml bench drives the cell
from a kit buffer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tree, ck1g to lane (ps)
     - lvl_cml, rise / fall (ps)
     - Latest arrival, sum (ps)
   * - fast_cold
     - 223 to 241
     - 81 / 85
     - 326
   * - ff_rwcs_cold
     - 223 to 241
     - 84 / 87
     - 328
   * - ff_rwcs_hot
     - 234 to 254
     - 89 / 95
     - 349
   * - ff_hot_low
     - 275 to 299
     - 100 / 106
     - 405
   * - ss_cold_high
     - 322 to 350
     - 117 / 117
     - 467
   * - ss_rbcs_cold
     - 408 to 447
     - 140 / 140
     - 587
   * - ss_rbcs_hot
     - 415 to 459
     - 146 / 150
     - 609
   * - slow_hot
     - 415 to 459
     - 150 / 153
     - 612

Every crossed corner lands between fast_cold and slow_hot, the two ends that set the bench's clock
phase, so the margins measured by the lane at those two corners bound the crossed ones.

