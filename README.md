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

RESULTS_TABLE

## Lane bench

The lane bench (`python3 -m benches.lane`, run by signoff at every corner) first runs the blocks
stage at the corner: the DAC laws at the pads, the dcc trim sweep of both clocks, the monitor
blocks, the output path's return loss and pulse responses, the model fit and the logic's training
on that model. It then runs the whole transistor lane with the codes the logic found (dcc codes)
and the model chose (tap code), the modulation code nearest 12 mA and bias code 15. The lane sends
PRBS7 from the first state through kit buffers into d[31:0], feeds every clock through 50 ohm, and
compares 140 bits, more than one full PRBS7 period, after 6 ns of settling. Each bit is decided
about the mean of the far-end differential. ngspice adds no noise, so the count proves no error
rate. Energy is taken from the vcc and vdd sources over the compared bits, less the bias current
times vcc. The model's eye height is taken at the lane's own sampling point over the same PRBS7.

The power-up ramps vdd, then vcc, and raises bias_en once vcc is up, with a 10 ns maximum step.
Its end state seeds the one operating point the transient solves. The eye run uses Gear
integration, KLU and a 1 ps maximum step ([doc/failures/lane.rst](doc/failures/lane.rst) has the
step comparison and the cost).

LANE_COST

## Model

The model ([doc/model.rst](doc/model.rst)) builds a statistical eye from the corner's transistor
pulse responses of the main and tap paths, chooses the tap code, and holds the duty-cycle plant on
which the logic trains. Its assumptions are stated once, in `model/assumptions.py`: random jitter of
1 ps rms for the host's clock source (not simulated, an assumption), and 0.46 mV rms of noise at the
far end from a .noise run of the output path at tt (`python3 -m benches.model_plots noise`,
schematic). The error rate it prints (ber_log10) is an estimate under those assumptions.

![model bathtub](doc/model_bathtub.png) ![duty training trace](doc/model_training.png)

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): ports, registers, codes, bring-up, duty training and bench clocking
- [doc/design_review.rst](doc/design_review.rst): the cases found in the plan and the two later reviews, their fixes and the runs that cover them
- [doc/crossed_corners.rst](doc/crossed_corners.rst): every block's shortest bench at the crossed design corners, and the misses
- [doc/model.rst](doc/model.rst): the eye, the duty-cycle plant and the DAC laws
- [doc/logic.rst](doc/logic.rst): the logic, its register map and its benches
- [doc/predriver.rst](doc/predriver.rst): the capacitive emitter degeneration of the predriver
- [doc/sizing/README.rst](doc/sizing/README.rst): device tables and the sizing rules taken from them
- [doc/failures/](doc/failures): one note a block on each design failure met, with its cause and fix

## Status

STATUS

## Tools

The project needs these tools on the PATH:

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  [signoff/pending](signoff/pending), which CI prints.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Icarus Verilog (iverilog, vvp) for the logic benches; Verilator and Yosys for `make rtl-check`.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib, cocotb and pytest, and GNU make.

## Commands

| Command | Does |
|---|---|
| `make test` | runs the tests, prints the pending list and runs `signoff run` on every configuration in signoff/ |
| `make lane CORNER=tt` | the lane bench at one corner (`signoff sim signoff/lane.toml lane`) |
| `make bench-blocks CORNER=tt` | the blocks bench at one corner |
| `make bench-mismatch` | the mismatch bench, eight fixed-seed samples at slow_hot |
| `make logic` | the logic bench (cocotb on Icarus around the model) |
| `make rtl-check` | Verilator lint and a Yosys map of the logic onto the kit's cells |
| `make crossed` | every block deck, the dcc trim, the monitor and the pad-level DACs at the crossed corners |
| `make blocks CORNER=tt` | every block deck at one corner |

`.ci/run` installs what the project uses and calls `make test`. Other targets run design benches:
`make sizing` (the device tables in doc/sizing), `make channel` (the channel ladder and its plot),
`make dac-pad` (the DAC laws at the pads), `make tap-sweep` (the transistor lane at every tap code,
a cross-check of the model's choice) and `make eye-plot` (the eye of the last lane run).
`python3 -m benches.design CORNER MODULE` runs a bench module outside signoff at any corner,
crossed ones too.

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one leaf block a file, and the upper levels ser_tree and tx_slice |
| benches/ | ngspice decks, and the stages of the bench script (blocks, fit, training, lane, evaluate) with their measurements |
| model/ | channel, statistical eye, duty-cycle plant and DAC laws |
| rtl/ | synthesisable SystemVerilog of the logic |
| tb/ | cocotb benches, the Icarus wrapper and the logic bench |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | measurement and model tests, cases/ with their inputs, faults/ with the planted bugs |
| doc/ | datasheet, design review, crossed corners, model, logic, design failures, plots |
