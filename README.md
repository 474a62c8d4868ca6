# douro-beam

douro-beam is an 8.5 Gb/s NRZ VCSEL driver transmit slice for the host chip of a short-reach
optical module, built at transistor level on IHP SG13G2. It takes a 64-bit word at 132.8125 MHz
through an RTL 2:1 stage (32 bits at 265.625 MHz) and drives a differential laser pad through a
100 ohm flex channel. npn13G2 current-mode logic on vcc (2.5 V) carries the fast path, and
sg13_lv CMOS on vdd (1.2 V) carries the serialiser tree, the bias and the control. The predriver
is a Cherry-Hooper stage with capacitive emitter degeneration whose zero sits on the dominant
pole ([doc/predriver.rst](doc/predriver.rst)). A StrongARM comparator watches the pads through an
RC average, and the logic trains both duty-cycle correctors on it.

```
d[31:0] --> ser_tree 32:4 --> lvl_cml x4 --> mux4 (main) --> predriver --> output_stage --> pad_esd --> flex --> load
265.625 MHz  ck265 ck531 ck1g      |   L3 --> cml_dff --> mux4 (tap) --> predriver --> (tap pair)  |
                                   cki, ckq 2.125 GHz --> dcc (I), dcc (Q) --> both mux4, cml_dff  |
tail_dac (mod 4 b, tap 3 b) --> switch tails     bias_dac (4 b, enable) --> outp                    |
outp, outn --> rc_avg --> comparator (thr_dac 6 b, ckw) --> cmp --> tx_logic (duty loop, sequencer, PRBS, registers)
```

## Results

Every figure below comes from the four-core CI run of commit 12f8c29 (`taskset -c 0-3 bash
.ci/run` on a clean clone with an empty HOME, `signoff run signoff/lane.toml` with the benches lane,
blocks, mismatch, dac_laws, duty_trim, logic and flow, then `signoff run
signoff/output_stage.toml`). The output stage is extracted from its layout (capacitance only) and
every other block is simulated from its schematic. Corners: tt (27 C, vdd 1.2 V, vcc 2.5 V),
slow_hot (ss, 85 C, 1.14 V, 2.375 V, passives and HBT wcs), slow_cold (the same at -40 C),
fast_cold (ff, -40 C, 1.26 V, 2.625 V, passives and HBT bcs). The residual duty error, the error
rate and the model's side of the self-test come from the model, everything else from transistors.
Every row met, all six planted faults were caught, and both configurations ended in SIGNOFF PASS;
the run exited 0 after 77 minutes. The table of every row,
[doc/datasheet_table.rst](doc/datasheet_table.rst), is generated from both configurations. A later
clean-clone `.ci/run` of commit 405b7d8 (only documents and the pending list changed since),
unpinned on this 8-core host, gave SIGNOFF PASS on both configurations and exited 0 in 42 minutes.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0, 127 or more | 0, 128 | 0, 128 | 0, 128 | 0, 128 |
| Eye height at the dummy load (mV) | 200 or more | 336 | 342 | 344 | 320 |
| Eye width (UI) | 0.6 or more | 0.94 | 0.92 | 0.95 | 0.94 |
| Modulation of the eye run (mA) | 11.5 to 12.5 | 12.09 | 12.26 | 11.84 | 12.32 |
| Energy, bias excluded (pJ/bit) | 35 or less | 19.5 | 17.5 (recorded) | 17.9 (recorded) | 21.3 (recorded) |
| Model eye against the lane (%) | 20 or less | 5.7 | 4.8 | 4.9 | 5.3 |
| Tap copy errors (row of the project) | 0 | 0 | 0 | 0 | 0 |
| Return loss to 4.25 GHz (dB) | 10 or more | 11.9 | 12.1 | 11.2 | 11.5 |
| Return loss to 6.4 GHz (dB), stretch | 12 or more | 9.4 | 9.4 | 9.0 | 9.7 |
| Modulation at code 0 (mA) | 4 or less | 3.60 | 3.25 | 3.56 | 3.70 |
| Modulation at code 15 (mA) | 12 or more | 13.34 | 12.61 | 13.11 | 13.64 |
| Bias at code 0 (mA) | 5 or less | 4.71 | 4.63 | 4.70 | 4.75 |
| Bias at code 15 (mA) | 10 or more | 10.81 | 10.53 | 10.79 | 10.93 |
| Rising steps: modulation, bias, de-emphasis | 15, 15, 7 | 15, 15, 7 | 15, 15, 7 | 15, 15, 7 | 15, 15, 7 |
| De-emphasis at tap 0, tap 7 (dB) | 0.1 or less, 6 or more | 0.000, 6.33 | 0.000, 6.30 | -0.000, 6.34 | 0.000, 6.34 |
| Duty reach below, above (ps) | 15 or more | 18.8, 17.7 | 19.5, 18.5 | 18.7, 17.5 | 17.4, 15.8 |
| Largest simulated trim step (ps) | 1.5 or less | 1.23 | 1.29 | 1.21 | 1.25 |
| Residual duty error, model (ps) | 3 or less | 0.32 | 0.36 | 0.25 | 0.61 |
| Self-test with MOD settled, worse of transistors and model sweep (LSB) | 2 or less | 0.94 | 1.05 | 2.00 | 2.00 |
| Error rate, model, log10, stretch | -12 or less | -40 | -40 | -40 | -40 |
| Random jitter, noise to 1e-12 (ps rms, mV rms) | | 8.28, 26.5 | 8.27, 26.7 | 8.22, 26.7 | 8.22, 24.9 |
| Tree's data window about the ck265 rise (ns) | | -1.80 to +1.13 | -1.78 to +1.06 | -1.78 to +1.10 | -1.81 to +1.16 |

The energy row is judged at tt only, as the specification states it. The stretch rows are printed
and gate nothing. The eye run now starts with the mux4 and cml_dff latches held at a zero, so its
eye is 10 to 22 mV smaller than in the previous release and the model's eye lies about 5 % above
the lane's, where a start with balanced latches had hidden that gap with extra tail current
([doc/failures/lane.rst](doc/failures/lane.rst)).

The mismatch bench of the same run (eight fixed-seed samples at slow_hot) gave a largest
simulated trim step of 1.28 to 1.45 ps, a residual duty error of 0.41 to 0.86 ps (model, with each
sample's comparator offset of -14.5 to +8.6 mV), and 15, 15 and 7 rising steps of modulation, bias
and de-emphasis in every sample. The logic bench ran 40 cases with no failure and no unknown output
after reset (Icarus, model). The flow bench took the logic through the kit's OpenROAD flow with a
5 % derate: setup slack 0.210 ns at the slow Liberty corner and 1.290 ns at the fast one, hold
slack 0.236 and 0.020 ns, no detailed-route violation, 108918 µm² of core, in 370 s of wall time
and 593 CPU s on four cores ([doc/logic.rst](doc/logic.rst)). The five planted faults of the lane
configuration and the output stage's layout fault were all caught.

Recorded figures of the same lane runs (output stage extracted):

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Codes: modulation, tap, dcc I, dcc Q | 13, 3, 15, 15 | 14, 3, 15, 15 | 13, 3, 15, 15 | 13, 3, 15, 16 |
| Switched current of the mission part (mA) | 12.08 | 12.25 | 11.83 | 12.31 |
| Deterministic edge jitter at the far end (ps) | 3.11 | 3.32 | 3.20 | 3.87 |
| Random jitter, noise to 1e-12 with that jitter (ps rms, mV rms) | 8.16, 26.4 | 8.16, 26.8 | 8.09, 26.6 | 8.06, 24.9 |
| Largest sg13_lv terminal voltage through the eye run (V) | 1.245 | 1.184 | 1.200 | 1.306 |
| Lowest Vcb of the bias cascode through the eye run (V) | 0.538 | 0.538 | 0.280 | 0.649 |
| Lowest output tail voltage through the eye run (V) | 0.780 | 0.741 | 0.521 | 0.808 |
| npn13G2 Vce lowest / highest at the operating point (V) | 0.499 / 1.440 | 0.430 / 1.385 | 0.545 / 1.308 | 0.544 / 1.507 |
| npn13G2 Vbe highest at the operating point (V) | 0.879 | 0.841 | 0.946 | 0.921 |
| npn13G2v Vce highest at the operating point (V) | 1.408 | 1.367 | 1.548 | 1.653 |
| Power-up attempts | 1 | 2 | 1 | 1 |
| CPU seconds of the lane bench | 1712 | 1650 | 1789 | 1846 |

![far-end eye at tt, tap code 3](doc/lane_eye_tt.png)

The eye plots in doc/ are drawn from the lanes of this run (`make eye-plot`).

## Output stage layout

The output stage is drawn by `layout/output_stage.py` with the kit's PCells, and `make layout`
builds it into build/layout/output_stage.gds; no GDS is committed. In the CI run of commit 7712915,
`signoff run signoff/output_stage.toml` found zero DRC errors, matched 17 devices and 11 ports in
LVS, and met the return-loss row of the drawn stage at every corner (11.2 dB at slow_cold, against
10). The cell is 132 µm × 72.5 µm (9570 µm²). The capacitance extraction holds 317.6 fF of wiring in
the whole cell, 29.71 fF of it on outp and 29.72 fF on outn (`make pad-cap` on commit 658176e, whose
layout script has not changed since), against the 15 fF a pad that the schematic assumed. The
floorplan, the current density of the wide wires and the extracted figures against the schematic's
are in [doc/output_stage_layout.rst](doc/output_stage_layout.rst).

![output stage layout](doc/output_stage_layout.png)

## Blocks bench and its parts

The blocks bench (`python3 -m benches.blocks`) is a list of parts, each run in its own folder with
its CPU seconds printed: the DAC laws at the pads, the dcc trim sweep of both clocks, the monitor
blocks, the output path's settled levels, return loss and pulse responses, the mission code, the model fit, the
logic's training on that model, the error-rate estimate, the self-test on the model and on
transistors, and the tree's data window. `--part NAME` runs one part and the parts it needs.

- A DAC level is the pad current at the end of its hold, and must lie within a tenth of the law's
  mean step of where it settles. A step counts as rising only above half the mean step.
- The trim sweep simulates the steps 0-1, 7-8, 15-16, 23-24 and 30-31 and each clock's least even
  step of the DC trim current, each code held until its last two periods agree within 0.05 ps.
  duty_step judges those simulated steps only, and the reach rows the simulated end codes. The
  transient starts with every HBT at its running temperature, taken from a two-period run at the
  first code, and a code still moving is simulated again with its chain of adjacent codes only.
- The self-test reads codes 0 and 13 on transistors (output path, pads, rc_avg, thr_dac and the
  comparator, each trip searched from its predicted code to the code on which the logic's binary
  search ends) and compares the readings with the model's at the same operating point. selftest_error_lsb is the worse of that comparison and the model sweep.
- The mission code is the modulation code whose switched current lies nearest 12 mA in short
  output-path runs at the lane's tap and bias, simulated at the pad law's code and at each adjacent
  code towards 12 mA (`benches/mission.py`).
- The tree's data window (`benches/tree_window.py`) is the earliest and the latest change of d
  about the ck265 rise with every bit decided. The logic launches d on the falling clk edge, and
  the flow's output delays on d come from the window common to the four locked corners.

The circuit faults name project rows on part benches at tt (`dac_laws`, and `duty_trim`, which
runs the simulated trim sweep alone), so a fault reruns one part at one corner. Those rows judge the same figures against the same limits as the locked rows, which
signoff still judges on the whole blocks bench at every corner.

## Lane bench

The lane bench (`python3 -m benches.lane`, run by signoff at every corner) first runs the parts of
the blocks bench that give its codes: the DAC laws, a trim curve held at codes 0, 15, 16, 17 and 31,
the monitor, the output path's levels and pulses, the mission code, the model fit and the training
of the lane's own case. It then runs the whole transistor lane with the codes the logic found (dcc codes) and
the model chose (tap code), the modulation code nearest 12 mA and bias code 15. The lane sends
PRBS7 from the first state through kit buffers into d[31:0], feeds every clock through 50 ohm, and
compares 128 bits, more than one full PRBS7 period, from 4.3 ns on. Each bit is decided about the
mean of the far-end differential. ngspice adds no noise, so the count proves no error rate.

- The modulation current of the eye run (row eye_modulation) is the switched tail current at the
  lane's own tap code: the mean of the summed collector currents of the output cascodes over the
  compared bits. The bias current is taken the same way, and energy is taken from the vcc and vdd
  sources over the compared bits, less the bias current times vcc.
- The model's eye height is taken at the lane's own sampling point over the same PRBS7.
- The tap is checked at the mux4 outputs to be the main output one bit late (row tap_copy, a row
  of this project, 0 at every corner).
- The far-end crossings are grouped by mux slot and direction, and the spread of their mean times
  is the lane's deterministic edge jitter (edge_jitter_ps). The lane prints the model's error rate
  with that jitter (lane_ber_log10 and its margins).

The power-up ramps vdd, then vcc, and raises bias_en once vcc is up, with a 10 ns maximum step and
Gear integration. Its end state seeds the one operating point the transient solves, with every
latch of both mux4s and the cml_dff held at a zero as a running clock leaves them; a balanced start
had left 0.46 mA more tail current through the compared bits at fast_cold. The eye run stops one UI
after the last compared bit. The eye run
uses the trapezoidal rule, KLU and a 1.5 ps maximum step, which stay within 2 mV and 0.5 ps of a
0.5 ps Gear reference at every corner. Caps of 2 and 2.5 ps kept the printed figures within 1 mV
and 0.3 ps, but moved the far-end wave by 4.3 and 7.6 mV point by point, so the cap stays
([doc/failures/lane.rst](doc/failures/lane.rst) has the step comparisons and the cost).

The bench clocks are phased so that every lane is retimed on the falling edge of Q in the middle
of the gap that the lanes' arrival over the corners leaves (300 to 596 ps after ck1g). `make
lane-timing CORNER=...` runs 6 ns of the lane and prints the arrival, the margins to that edge
(at least 92 ps, at slow_hot and fast_cold), the tap check and the tree's bits on the CMOS lanes.

## Model

The model ([doc/model.rst](doc/model.rst)) builds a statistical eye from the corner's transistor
pulse responses of the main and tap paths, chooses the tap code, and holds the duty-cycle plant on
which the logic trains. Its assumptions are stated once, in `model/assumptions.py`: random jitter of
1 ps rms for the host's clock source (not simulated, an assumption), and 0.34 to 0.48 mV rms of
noise at the far end from a .noise run of the output path at each locked corner (`python3 -m
benches.design CORNER --extracted model_plots -- noise --mod CODE`). The error rate (ber_log10)
adds the corner's residual duty error after training as dual-Dirac jitter, and is printed with
the random jitter and the noise that would bring it to 1e-12 (ber_rj_margin_ps,
ber_noise_margin_mv): 8.22 to 8.28 ps rms and 24.9 to 26.7 mV rms over the four locked corners in
the four-core CI run. The lane prints the same estimate with its own far-end edge jitter.

![model bathtub](doc/model_bathtub.png) ![duty training trace](doc/model_training.png)

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): ports, registers, codes, bring-up, duty training, self-test, bench clocking, every row at every corner, the stretch rows and the plots
- [doc/design_review.rst](doc/design_review.rst): the cases found in the plan and the two later reviews, their fixes and the runs that cover them
- [doc/crossed_corners.rst](doc/crossed_corners.rst): every block bench at the crossed design corners from one pass of `make crossed`, its table ([doc/crossed_corners_table.rst](doc/crossed_corners_table.rst), generated), the misses and the lane at ss_rbcs_cold
- [doc/model.rst](doc/model.rst): the eye, the duty-cycle plant and the DAC laws
- [doc/logic.rst](doc/logic.rst): the logic, its register map and its benches
- [doc/output_stage_layout.rst](doc/output_stage_layout.rst): the drawn output stage, its sign-off and its extracted figures
- [doc/predriver.rst](doc/predriver.rst): the capacitive emitter degeneration of the predriver
- [doc/sizing/README.rst](doc/sizing/README.rst): device tables and the sizing rules taken from them
- [doc/failures/](doc/failures): one note a block on each design failure met, with its cause and fix

## Status

This release holds every row of the specification on transistors, the model, the logic and the
drawn output stage, and measures each row as it is defined: the trim steps of adjacent codes are
simulated and settled, the DAC laws are read on settled levels with a rising step above half the
mean step, the self-test is read once on transistors, the modulation of the eye run is its
switched tail current, and the error rate carries the residual duty error and the lane's own edge
jitter. The logic launches d on the falling clk edge into the middle of the tree's data window,
and the flow's constraints hold d to that window. Six planted faults come with the parts they test:
three in circuits (the dcc's degeneration, which shortens the trim's reach, the bias DAC's top
switch and a dead tail-DAC LSB), two in the logic (an early decision and a last pick that keeps the
upper code) and one in the layout.

What is still open stands in [signoff/pending](signoff/pending), which CI prints:

- One miss at the crossed corners (`make crossed` on commit 2509855, its trim sweep rerun on commit
  d45cb23): the dcc trim's reach above the middle code, 14.98 ps at ss_rbcs_cold ([doc/crossed_corners.rst](doc/crossed_corners.rst)).
- The dcc trim holds only at the stated clock edge (no limiting stage), and its returned unit
  sinks sit under saturation at the slow corners.
- The laser side of the output path is not built yet: cascodes inside their model card, the tail
  DAC's notch, full predriver drive, a VCSEL load and a transmit disable, the predriver note, and
  the supply order and start-up (review cases V3 to V6, V15 and V17).
- The stretch row for return loss to 6.4 GHz misses (9.0 dB at slow_cold against 12), as the plan
  expected without peaking. Stretch rows gate nothing.
- The netlist column of signoff's table (spec/values.csv) reads 'schematic' for the lane
  configuration's rows, because 13 of the 14 blocks are schematics. The output stage in every one
  of those runs is the extraction (the run folders' cells.spice).
- CI does not fit its budget. The four-core run of commit 12f8c29 (`taskset -c 0-3 bash .ci/run`
  on a clean clone with an empty HOME, on this 8-core host with the other four cores idle) took 77
  minutes: the lane configuration's spec stage 68.6 minutes, its faults 4.8, and the output
  stage's configuration about 2.5. By the benches' own counts the lane benches took 1650 to 1846
  CPU s a corner (the eye run 1054 to 1185 s, the lane's own block parts 505 to 598 s), the blocks
  runs 851 to 1007 s (the trim sweep 278 to 378 s, the transistor self-test 174 to 210 s, the
  tree window 53 to 75 s), the mismatch samples 516 to 656 s (the trim sweep 326 to 391 s, one
  transient in every sample), and the flow 593 s. That is about 280 CPU minutes, so a machine with
  2 cores would need about 140 minutes, past CI's 120-minute limit. The same benches' CPU seconds
  vary by up to a third with the shared host's load, so the cuts of this release (the eye run's
  operating point in about half the time, one trim transient in every sample, shorter output-path
  and self-test runs) show as a 9-minute gain against the run of commit 2509855 rather than the
  larger one counted in time points and iterations. The eye runs (128 bits at the 1.5 ps cap),
  the trim sweeps (held to 0.05 ps) and the blocks runs alone fill about 46 minutes of four cores,
  and the lanes' own block parts, the rest of the mismatch samples, the flow and the faults bring
  that to about 67. The 50 minutes therefore stay out of reach unless the lane stops training on
  block parts of its own, or the rows are simulated with fewer bits, codes or samples than they
  define (pending row ci_four_core_time).

## Tools

The project needs these tools on the PATH:

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  [signoff/pending](signoff/pending), which CI prints.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Icarus Verilog (iverilog, vvp) for the logic benches; Verilator and Yosys for `make rtl-check`.
- OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME` (default /opt/orfs/flow),
  with openroad and Yosys, for the bench `flow`.
- KLayout, Magic and netgen, which `signoff` runs for the drawn output stage.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib, cocotb, pytest, gdstk and the klayout
  module (the kit's PCells), and GNU make.

## Commands

| Command | Does |
|---|---|
| `make test` | draws the output stage, runs the tests, prints the pending list and runs `signoff run` on every configuration in signoff/ |
| `make lane CORNER=tt` | the lane bench at one corner (`signoff sim signoff/lane.toml lane`) |
| `make bench-blocks CORNER=tt` | the blocks bench at one corner |
| `make bench-mismatch` | the mismatch bench, eight fixed-seed samples at slow_hot |
| `make bench-part PART=dac_laws CORNER=tt` | one part bench of the faults (dac_laws, or duty_trim, the trim sweep alone) |
| `make logic` | the logic bench (cocotb on Icarus around the model) |
| `make rtl-check` | Verilator lint and a Yosys map of the logic onto the kit's cells |
| `make crossed` | every block bench at the six crossed corners in one pass, two at a time (CROSSED_WORKERS), writing doc/crossed_corners_table.rst and printing its misses as pending rows |
| `make crossed-refresh BENCH=mux4_tt` | one bench again at the six crossed corners, its rows replaced in the table, which names that run |
| `make crossed-lane CORNER=ss_rbcs_cold` | the whole lane at one crossed corner, with the output stage extracted |
| `make tree-window CORNER=tt` | the tree's data window about the ck265 rise at one corner |
| `make blocks CORNER=tt` | every block deck at one corner |
| `make layout` | draws the output stage into build/layout/output_stage.gds |
| `make pad-cap` | extracts the output stage and prints the wiring capacitance on each pad |
| `make layout-png` | the layout picture in doc/ |
| `make flow` | the logic through the kit's OpenROAD flow (bench `flow`) |
| `make datasheet-table SIGNOFF_RUN=build/signoff RUN_NAME='...'` | the datasheet's table of every row at every corner, from a run's values |

`.ci/run` installs what the project uses and calls `make test`. Other targets run design benches:
`make sizing` (the device tables in doc/sizing), `make channel` (the channel ladder and its plot),
`make dac-pad` (the DAC laws at the pads), `make eye-plot` (the eye of the last lane run) and
`make selftest-plot` (the self-test readings of the last blocks runs at the four corners).
`python3 -m benches.design CORNER MODULE` runs a bench module outside signoff at any corner,
crossed ones too, and with `--extracted` it simulates the output stage's extraction
(build/extracted/output_stage.spice, from `signoff extract signoff/output_stage.toml output_stage`).

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one leaf block a file, and the upper levels ser_tree and tx_slice |
| benches/ | ngspice decks, and the stages of the bench script (blocks, fit, training, lane, evaluate) with their measurements |
| layout/ | the output stage's drawing, its picture and the pad capacitance reading |
| model/ | channel, statistical eye, duty-cycle plant and DAC laws |
| rtl/ | synthesisable SystemVerilog of the logic |
| flow/ | the OpenROAD flow script of the logic, its configuration and constraints |
| tb/ | cocotb benches, the Icarus wrapper and the logic bench |
| signoff/ | the locked limits, the configurations of the lane and the output stage, and the pending list |
| tests/ | measurement and model tests, cases/ with their inputs, faults/ with the planted bugs |
| doc/ | datasheet, design review, crossed corners, model, logic, design failures, plots |
