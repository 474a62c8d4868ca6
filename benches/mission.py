import numpy as np

from benches import evaluate, fit, measure, output_path
from benches.output_path import SOURCE_RAMP, SOURCE_SWING, UI
from benches.sim import SimError, pwl

# DATA
# Eight bits a period with four changes, the mean change density of PRBS7. The tap pair gets the main
# pair's bits one UI late, as the tap mux gives them.
PATTERN = (1, 1, 1, 0, 0, 1, 0, 0)
FIRST_EDGE = 0.03e-9  # just after the first ramp's start, since each picosecond at rest costs a time point
STEP = 1e-12

# START AND WINDOW
# Each code is run alone from its own operating point with the data held and the pairs switched, the
# state in which the lane's eye run starts once its power-up has loaded the mux4 latches. A start with
# the predriver inputs balanced puts tmain about 70 mV low, and when the data start, tmain's rise lifts
# the tail DAC's bias line through the gate-drain capacitance of the sinks, which the DAC's master
# takes back only over about 0.5 us (0.46 mA more at code 13 at fast_cold). The mean is taken over
# whole pattern periods from the end of the first one, so every node holds the same charge at both
# ends of the window.
PERIODS = 1
WINDOW_START = FIRST_EDGE + len(PATTERN) * UI
WINDOW_STOP = WINDOW_START + PERIODS * len(PATTERN) * UI
STOP = WINDOW_STOP + UI / 2

CASCODES = {"outp": "@q.xout.xqcp.qnpn13g2v[ic]", "outn": "@q.xout.xqcn.qnpn13g2v[ic]"}
MAX_RUNS = 3


# DECKS

def bits(count):
    return [PATTERN[index % len(PATTERN)] for index in range(count)]


def inputs(name, data, delay):
    """PWL steps of one predriver input pair: a zero until the first edge, then the bits from FIRST_EDGE + delay."""
    times, levels, level = [0.0], [0], 0
    for index, bit in enumerate(data):
        edge = FIRST_EDGE + delay + index * UI
        if bit != level:
            times += [edge - SOURCE_RAMP / 2, edge + SOURCE_RAMP / 2]
            levels += [level, bit]
            level = bit
    return {f"ve{name}{side}": f"ve{name}{side} s{name}{side} d{name}{side} "
            + pwl(times, [sign * SOURCE_SWING * value for value in levels])
            for side, sign in (("p", 1), ("n", -1))}


def run_deck(env, code, tap, seed):
    lines = output_path.circuit(env, code, tap, True, "channel")
    count = int(np.ceil((STOP - FIRST_EDGE) / UI)) + 1
    steps = inputs("main", bits(count), 0.0)
    steps.update(inputs("tap", bits(count), UI))
    replaced = [steps.get(line.split()[0], line) if line.strip() else line for line in lines]
    if sum(1 for line in lines if line.strip() and line.split()[0] in steps) != len(steps):
        raise SimError("the output path deck lacks a data source of the predrivers")
    vectors = " ".join(CASCODES.values())
    control = [f"save {vectors}", f"tran {STEP * 1e12:g}p {STOP * 1e9:.4f}n 0 {STEP * 1e12:g}p",
               f"wrdata mission_{code:02d}.txt {vectors}"]
    return replaced + output_path.seeds(seed, True), control


# READINGS

def window_current(path):
    """Mean cascode current (mA) over the window, from a wrdata file of the run."""
    table = measure.read_wrdata(path, ["time"] + list(CASCODES.values()))
    time = table["time"]
    return 1e3 * evaluate.switched_current(time, table[CASCODES["outp"]], table[CASCODES["outn"]],
                                           WINDOW_START, WINDOW_STOP)


def seed_of(states, tap):
    return states["zero_bias_tap" if tap else "zero_bias"][1]


def switched_current(env, folder, code, tap, states):
    name = f"mission_{code:02d}"
    lines, control = run_deck(env, code, tap, seed_of(states, tap))
    output_path.run(folder, name, lines, control)
    return window_current(folder / f"{name}.txt")


# CHOICE

def choose(candidate, reading):
    """Mission code from the candidate and the adjacent codes towards the target, each read by reading(code)."""
    readings = {}
    code = candidate
    for _ in range(MAX_RUNS):
        readings[code] = reading(code)
        code = fit.next_code(readings)
        if code is None:
            return fit.nearest_code(readings), readings
    raise SimError(f"{fit.MOD_TARGET_MA} mA is not between the switched currents of codes {sorted(readings)}: "
                   + ", ".join(f"{value:.3f}" for _, value in sorted(readings.items())) + " mA")


def measure_code(env, folder, candidate, tap, states):
    return choose(candidate, lambda code: switched_current(env, folder, code, tap, states))
