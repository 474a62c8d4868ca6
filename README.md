# douro-beam

douro-beam is an 8.5 Gb/s NRZ VCSEL driver transmit slice for the host chip of a short-reach
optical module, built at transistor level on IHP SG13G2. It takes 32 bits at 265.625 MHz from an
RTL 2:1 stage (a 64-bit word at 132.8125 MHz) and drives a differential laser pad through a
100 ohm flex channel. npn13G2 current-mode logic on vcc (2.5 V) carries the fast path, and
sg13_lv CMOS on vdd (1.2 V) carries the serialiser tree, the bias and the control. The predriver
is a Cherry-Hooper stage with capacitive emitter degeneration whose zero sits on the dominant
pole ([doc/predriver.rst](doc/predriver.rst)).

```
d[31:0] --> ser_tree 32:4 --> lvl_cml x4 --> mux4 (main) --> predriver --> output_stage --> pad_esd --> flex --> load
265.625 MHz  ck265 ck531 ck1g      |   L3 --> cml_dff --> mux4 (tap) --> predriver --> (tap pair)  |
                                   cki, ckq 2.125 GHz --> dcc (I), dcc (Q) --> both mux4, cml_dff
tail_dac (mod 4 b, tap 3 b) --> switch tails     bias_dac (4 b, enable) --> outp     bias_gen (iref) --> every block
```

## Results

Every figure below comes from a simulation of the schematics (no layout has been drawn or
extracted yet) and names the run that made it. The lane figures come from
`signoff run signoff/lane.toml`, bench `lane`, at the typical corner (tt, 27 C, vdd 1.2 V,
vcc 2.5 V), the same run that CI makes.

| Figure | Typical corner | Limit or rule |
|---|---|---|
| PRBS7 errors / bits compared | 0 / 140 | 0 errors in 127 bits or more |
| Differential eye height at the dummy load | 326 mV | 200 mV or more (slow corner, extracted) |
| Eye width at the dummy load | 0.92 UI | 0.6 UI or more (slow corner, extracted) |
| Modulation current (code 13) | 11.80 mA | 11.5 to 12.5 mA |
| Energy per bit, bias excluded | 19.3 pJ | 35 pJ or less |
| Bias current (code 15) | 10.71 mA | excluded from the energy |
| Lowest main tail voltage through the eye run | 0.713 V | 0.3 V or more |
| Largest voltage across an sg13_lv device (operating point) | 1.200 V | 1.32 V or less |
| npn13G2 Vce, lowest / highest, conducting (operating point) | 0.513 / 1.527 V | 0.4 to 1.6 V |
| npn13G2 Vbe, highest (operating point) | 0.921 V | 0.96 V or less |
| npn13G2v cascode Vce, highest (operating point) | 0.980 V | 2.2 V or less |

The lane runs with bias code 15 on, modulation at the code whose measured current is nearest
12 mA, dcc codes 16 and the tap code in [benches/tap_code.txt](benches/tap_code.txt), chosen by
`make tap-sweep` at the typical corner. It compares 140 bits, more than one full PRBS7 period,
after 13 ns of settling, and decides each bit about the mean of the far-end differential. ngspice
adds no noise, so the count proves no error rate. Energy is taken from the vcc and vdd sources of
the bench over the compared bits, less the bias current times vcc. The modulation and bias currents
are those of tail_dac and bias_dac in a DC run at the same corner, with the tail nodes and outp held
at their mean levels of the eye run.

Block figures at the typical corner:

| Block | Figure | Value | Run (schematic, typical corner) |
|---|---|---|---|
| predriver | -3 dB bandwidth into the output stage, with / without C_E | 49.1 / 32.5 GHz, 0.05 dB peaking | `benches/predriver_ac.sp` |
| predriver | output swing, 20-80 % differential edge | 0.22 V single-ended, 9.2 ps | `benches/predriver_tt.sp` |
| output stage | pad swing, 20-80 % edge, 13 mA, no channel | 0.321 V, 17.0 ps | `benches/output_stage_tt.sp` |
| tail_dac at the pads | modulation at code 0 / 13 / 15 | 3.52 / 11.62 / 12.84 mA, 15 rising steps | `make dac-pad` |
| bias_dac at the pad | bias at code 0 / 15 | 4.66 / 10.71 mA, 15 rising steps | `make dac-pad` |
| tail_dac at the pads | de-emphasis at tap code 0 / 7 | 0.00 / 6.36 dB, 7 rising steps | `make dac-pad` |
| dcc | trim step mean / largest, reach below / above code 16 | 1.32 / 1.34 ps, 21.2 / 19.9 ps, monotonic | `benches/dcc_tt.sp` |
| mux4 | output swing, 20-80 % edge, vcc current | 0.368 V, 16.7 ps, 7.84 mA | `benches/mux4_tt.sp` |
| ser_tree | stable window of the worst lane (300 ps needed) | 391 ps | `benches/ser_tree_tt.sp` |
| lvl_cml | swing, largest lv drain voltage | 0.348 V, 0.997 V | `benches/lvl_cml_tt.sp` |
| bias_gen | ibn output; PTAT output at -40 / 27 / 85 C | 100.2 uA; 76.9 / 99.9 / 119.9 uA | `benches/bias_gen_tt.sp` |
| channel | differential loss at 4.25 GHz; ladder pulse against the FFT of S21 | 4.000 dB; within 0.3 % of the peak | model, `tests/test_channel.py` |

The predriver, output stage, mux4, ser_tree and lvl_cml figures come from their benches as the
cells stand, with bench sources for their bias currents; the dcc and bias_gen benches were rerun
after their bias nodes were decoupled.

The other corners run in CI too; their rows stand in [signoff/pending](signoff/pending) until the
corner work is done. The eye at the far end, from the same run:

![eye at the typical corner](doc/lane_eye_tt.png)

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): ports, codes, bench clocking and the wire-load estimate (draft)
- [doc/design_review.rst](doc/design_review.rst): the cases found in the plan, their fixes and the runs that cover them
- [doc/predriver.rst](doc/predriver.rst): the capacitive emitter degeneration of the predriver
- [doc/sizing/README.rst](doc/sizing/README.rst): device tables and the sizing rules taken from them
- [doc/failures/](doc/failures): one note a block on each design failure met, with its cause and fix

## Status

This release holds the first lane on transistors at the typical corner. Every row of the
specification that is not met yet, and every part not built yet (the model, the logic, the monitor
blocks, the output stage layout, the faults, the self-test), stands in signoff/pending with its
reason, and CI prints that list. The specification's rows are judged at every corner by CI, but
only the typical-corner lane rows pass in this release. At slow_hot, slow_cold and fast_cold the
lane does not yet find an operating point, because every simulated power-up stops at the bias DAC's
cascode ([doc/failures/lane.rst](doc/failures/lane.rst)). One lane run costs about 45 CPU minutes,
far above the 4 minutes the plan expected.

## Tools

The project needs these tools on the PATH:

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  [signoff/pending](signoff/pending), which CI prints.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest, and GNU make.

## Commands

| Command | Does |
|---|---|
| `make lane` | runs the whole transistor lane at the typical corner (`signoff sim signoff/lane.toml lane --corner tt`) |
| `make test` | runs the tests, prints the pending list and runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the project uses and calls `make test`. Other targets run the design
benches: `make blocks` (every block deck at one corner, `CORNER=tt` by default), `make sizing`
(the device tables in doc/sizing), `make channel` (the channel ladder and its plot),
`make tap-sweep` (the tap code used by the lane) and `make eye-plot` (the eye of the last lane run).

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one leaf block a file, and the upper levels ser_tree and tx_slice |
| benches/ | ngspice decks, the lane script and its measurements |
| model/ | the channel model and its ngspice ladder generator |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | measurement and model tests, cases/ with their inputs |
| doc/ | datasheet, design review, predriver note, design failures, plots |
