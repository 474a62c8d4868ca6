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

RESULTS_TABLE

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
