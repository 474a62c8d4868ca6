import re

import numpy as np

from benches.measure import read_wrdata
from benches.sim import ROOT, SimError, includes, last_row, nodesets, powered_up, run_folder, run_ngspice

DECK = ROOT / "benches" / "dac_pad_dc.sp"

# POWER-UP AND STEPS
# The maximum step follows the currents: the bias cascode's current grows by about 25 % in 10 ns while
# vcc comes up, and a 300 ns step lost it at three corners. vcc is up at 3 us, and bias is enabled after.
MAX_STEP = 10e-9
EDGE = 50e-12
ENABLE_TIME = 4e-6
STEP_UP_TIME = 6e-6
STEP_DOWN_TIME = 8.5e-6
MAIN_LOW_TIME = 11e-6
MAIN_HIGH_TIME = 11.5e-6
TAIL_STOP_TIME = 12e-6
BIAS_STOP_TIME = 6e-6
PACE = 5e-9
PACE_START = 1.5e-6
PACE_STOP = 2.3e-6

# SETTLING
# A level is read as the mean over FLAT_WINDOW before a step or the end, and it must stay within a
# quarter of the settling band there.
SETTLE_BAND = 0.01
FLAT_WINDOW = 0.3e-6
FLAT_SHARE = 0.25

# The power-up's code step and the code sweep must agree on the size of a step to this fraction.
AGREEMENT = 0.05

# CODE SWEEP
# The codes and data levels step in one transient from the settled power-up state, because a DC sweep
# of this deck needed gmin stepping at every code and lost its operating point at fast_cold. The master
# of the tail DAC drives about 0.6 nF of slice gates, a time constant near 0.5 us, so every code is held
# 2.5 us, and the returns from tap 7 and the step from code 15 to 12 a little longer. A tap code keeps the
# master current, but the slice gates it moves take their charge from the master's line.
SWEEP_STEP = 100e-9
SWEEP_EDGE = 2e-9
CODE_HOLD = 2.5e-6
TAP_HOLD = 2e-6
RETURN_HOLD = 1e-6
DATA_HOLD = 0.5e-6

COUNTS = {"imod": 16, "ibias": 16, "deemph": 8}
FIGURE = re.compile(r"^\s*(imod|ibias|deemph)_code(\d+)\s*=\s*(\S+)\s*$")
NAMED = re.compile(r"^\s*(imod|ibias|deemph)_code")
TAIL_WAVES = ["time", "i(vpadp)", "i(vpadn)"]
SWEEP_SOURCES = {"bmod0", "bmod1", "bmod2", "bmod3", "btap0", "btap1", "btap2", "vmodcode", "vtapcode",
                 "vmainp", "vmainn", "vtapp", "vtapn"}
BIAS_WAVES = ["time", "i(vpad)"]

BIAS_CIRCUIT = """* bias DAC law at the pad
.options rshunt=1e9
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iiref vdd iref 100u
Xbias iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq
+ ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd bias_gen
Xbdac bias0 bias1 bias2 bias3 bias_en pad ibn_bias vcc vdd gnd bias_dac
vpad pad 0 {vcc-0.3}
vbiascode biascode 0 15
bbias0 bias0 0 V = V(vdd) * (floor(V(biascode) + 0.5) - 2 * floor(floor(V(biascode) + 0.5) / 2))
bbias1 bias1 0 V = V(vdd) * (floor(floor(V(biascode) + 0.5) / 2) - 2 * floor(floor(V(biascode) + 0.5) / 4))
bbias2 bias2 0 V = V(vdd) * (floor(floor(V(biascode) + 0.5) / 4) - 2 * floor(floor(V(biascode) + 0.5) / 8))
bbias3 bias3 0 V = V(vdd) * floor(floor(V(biascode) + 0.5) / 8)
vbias_en bias_en 0 {vdd}
"""

BIAS_CONTROL = """.control
set num_threads=1
dc vbiascode 15 0 -1
let logic = vdd[0]
set logic = "$&logic"
set sweep = $curplot
alter vbiascode dc = 15
alter vbias_en dc = 0
op
let off = i(vpad)
let index = 0
while index < 16
  let code = 15 - index
  let value = 1000 * (off - {$sweep}.i(vpad)[index])
  echo "ibias_code$&code = $&value"
  let index = index + 1
end
.endc
.end
"""


# PARSING AND COUNTING

def parse_figures(text, names):
    found = {name: {} for name in names}
    for line in text.splitlines():
        if not NAMED.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise SimError(f"garbled DAC figure line: {line.strip()!r}")
        name, code, value = match.group(1), int(match.group(2)), match.group(3)
        if name not in names:
            raise SimError(f"unexpected DAC figure line: {line.strip()!r}")
        try:
            number = float(value)
        except ValueError:
            raise SimError(f"unreadable value in DAC figure line: {line.strip()!r}") from None
        if not np.isfinite(number):
            raise SimError(f"{name}_code{code} is {value}")
        if code >= COUNTS[name]:
            raise SimError(f"{name}_code{code} is beyond the {COUNTS[name]} codes")
        if code in found[name]:
            raise SimError(f"{name}_code{code} printed twice")
        found[name][code] = number
    result = {}
    for name in names:
        missing = [code for code in range(COUNTS[name]) if code not in found[name]]
        if missing:
            raise SimError(f"no {name} figure for code {', '.join(map(str, missing))}")
        result[name] = [found[name][code] for code in range(COUNTS[name])]
    return result


def rising_steps(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SimError(f"cannot count steps in {values.tolist()}")
    return int(np.count_nonzero(np.diff(values) > 0))


def settled_level(t, y, stop, band):
    chosen = (t >= stop - FLAT_WINDOW) & (t <= stop)
    if np.count_nonzero(chosen) < 3:
        raise SimError(f"fewer than 3 points before {stop * 1e6:.3f} us")
    spread = np.ptp(y[chosen])
    if spread > FLAT_SHARE * band:
        raise SimError(f"not settled before {stop * 1e6:.3f} us: moves by {spread:.4g} against a band of {band:.4g}")
    return float(np.mean(y[chosen]))


def settle_time(t, y, start, stop, final, band):
    # Time from start until y stays within band of final up to stop
    chosen = (t > start) & (t <= stop)
    if np.count_nonzero(chosen) < 2:
        raise SimError(f"no points between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    times = t[chosen]
    outside = np.abs(y[chosen] - final) > band
    if outside[-1]:
        raise SimError(f"not within {band:.4g} of {final:.4g} by {stop * 1e6:.3f} us")
    if not outside.any():
        return float(times[0] - start)
    last = np.flatnonzero(outside)[-1]
    return float(times[last + 1] - start)


def step_settling(t, y, start, stop, before, expected, band):
    # Settling of a step of the expected size that starts at start and holds until stop
    initial = settled_level(t, y, start, band)
    final = settled_level(t, y, stop, band)
    if abs(final - initial - expected) > AGREEMENT * abs(expected):
        raise SimError(f"step of {final - initial:.4f} mA at {start * 1e6:.3f} us against "
                       f"{expected:.4f} mA from the law")
    if before is not None and abs(initial - before) > band:
        raise SimError(f"level before {start * 1e6:.3f} us is {initial:.4f} mA, not {before:.4f} mA")
    return settle_time(t, y, start, stop, final, band), final


# DECKS

def pwl_step(name, node, times, level):
    points = " ".join(f"{time * 1e9:.3f}n {value}" for time, value in zip(times, level))
    return f"{name} {node} 0 PWL({points})"


def ramped(circuit, keep, replace):
    # Supplies and inputs ramp as in every power-up. The code sources keep their values, because their
    # bits already follow vdd.
    held = {line.split()[0]: line for line in circuit if line.split()[:1] and line.split()[0] in keep}
    if set(held) != set(keep):
        raise SimError(f"power-up deck lacks {', '.join(sorted(set(keep) - set(held)))}")
    lines = []
    for line in powered_up(circuit):
        name = line.split()[0] if line.split() else ""
        lines.append(held.get(name, replace.get(name, line)))
    return lines


def transient_control(stop, waves):
    # Damped trapezoidal integration. The plain rule rang from point to point by 0.27 mA in the pad
    # currents, and gear stopped the slow_hot power-up with 'timestep too small' as vcc passed 0.95 V.
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option xmu=0.4",
            f"tran 10n {stop * 1e9:g}n 0 {MAX_STEP * 1e9:g}n uic",
            "wrdata waves.txt " + " ".join(waves[1:]), "wrdata state.txt all", ".endc", ".end", ""]


def tail_circuit(env):
    text = DECK.read_text()
    lines = [line for line in text.splitlines()
             if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    if not lines:
        raise SimError(f"{DECK} holds no circuit")
    return [lines[0], includes(env)] + lines[1:]


def tail_code_sweep(circuit, start):
    holds = sweep_schedule()
    sources, stop = schedule_sources(holds)
    kept = [line for line in circuit if not (line.split()[:1] and line.split()[0] in SWEEP_SOURCES)]
    if len(circuit) - len(kept) != len(SWEEP_SOURCES):
        raise SimError(f"{DECK} lacks some of the code and data sources")
    # Gear integration here. The damped trapezoidal rule of the power-up lost the slow_hot sweep at a tap
    # data change (a NaN in an HBT's temperature limiting, then 'timestep too small').
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=gear",
               f"tran 10n {stop * 1e9:g}n 0 {SWEEP_STEP * 1e9:g}n", "wrdata sweep.txt i(vpadp) i(vpadn)",
               ".endc", ".end", ""]
    return "\n".join(kept + sources + nodesets(start) + control), holds


def enable_source():
    # The flat corners are breakpoints only. Before the enable they hold the step near PACE while vcc
    # passes 0.9 V, where 10 ns steps lost the power-up of some mismatch samples at slow_hot. After it
    # they hold the step to 10 ps for 1 ns and 0.1 ns for the next 9 ns while the bias cascode turns on,
    # which the free step lost at ff_hot_low.
    paced = list(np.arange(PACE_START, PACE_STOP, PACE))
    start = ENABLE_TIME + EDGE
    after = [start + k * 10e-12 for k in range(1, 100)] + [start + 1e-9 + k * 0.1e-9 for k in range(1, 90)]
    times = [0] + paced + [ENABLE_TIME, start] + after
    return pwl_step("vbias_en", "bias_en", times, ["0"] * (len(paced) + 2) + ["{vdd}"] * (len(after) + 1))


def main_flip(line):
    # The main data fall at MAIN_LOW_TIME and rise again at MAIN_HIGH_TIME, after the code step. The edges
    # are fast on purpose: a 2 ns edge let the steps grow to 0.4 ns while the pairs switched, which lost
    # some mismatch samples, and a 50 ps edge keeps them near 5 ps.
    words = line.split()
    if not words or words[0] not in ("vmainp", "vmainn"):
        return line
    if not line.endswith(")") or "PWL(" not in line:
        raise SimError(f"unexpected power-up source: {line}")
    high, low = ("{vcc}", "{vcc-0.33}") if words[0] == "vmainp" else ("{vcc-0.33}", "{vcc}")
    times = [MAIN_LOW_TIME, MAIN_LOW_TIME + EDGE, MAIN_HIGH_TIME, MAIN_HIGH_TIME + EDGE]
    points = " ".join(f"{time * 1e9:.3f}n {level}" for time, level in zip(times, [high, low, low, high]))
    return line[:-1] + " " + points + ")"


def tail_power_up(circuit):
    # Bit mod1 steps code 13 to 15 and back through a standard-cell buffer, as a register output would.
    times = [0, STEP_UP_TIME, STEP_UP_TIME + EDGE, STEP_DOWN_TIME, STEP_DOWN_TIME + EDGE]
    step = pwl_step("vmod1", "mod1_in", times, ["0", "0", "{vdd}", "{vdd}", "0"])
    replace = {"bmod1": step + "\nxmod1 mod1 mod1_in vdd 0 sg13g2_buf_1", "vbias_en": enable_source()}
    lines = [main_flip(line) for line in ramped(circuit, ["vmodcode", "vtapcode", "vbiascode"], replace)]
    return "\n".join(lines + transient_control(TAIL_STOP_TIME, TAIL_WAVES))


def bias_power_up(circuit):
    lines = ramped(circuit, ["vbiascode"], {"vbias_en": enable_source()})
    return "\n".join(lines + transient_control(BIAS_STOP_TIME, BIAS_WAVES))


# CODE SWEEP SCHEDULE

def sweep_schedule():
    # Holds as (label, modulation code, tap code, main data high, tap data alike, duration). The sweep
    # starts in the state of the power-up (code 13, tap 0, main and tap data high). Tap data change only
    # at tap code 0, where the tap pair carries no current, and the main data change in the power-up,
    # because a data change with current in a pair lost this transient in some mismatch samples.
    holds = [("mod13", 13, 0, True, True, DATA_HOLD)]
    holds += [(f"tap{tap}_alike", 13, tap, True, True, TAP_HOLD) for tap in range(1, 8)]
    holds += [("tap0_return", 13, 0, True, True, TAP_HOLD + RETURN_HOLD),
              ("tap0_unlike", 13, 0, True, False, DATA_HOLD)]
    holds += [(f"tap{tap}_unlike", 13, tap, True, False, TAP_HOLD) for tap in range(1, 8)]
    holds += [("tap0_unlike_return", 13, 0, True, False, TAP_HOLD + RETURN_HOLD)]
    holds += [("mod14", 14, 0, True, True, CODE_HOLD), ("mod15", 15, 0, True, True, CODE_HOLD)]
    holds += [(f"mod{code}", code, 0, True, True, CODE_HOLD + (RETURN_HOLD if code == 12 else 0))
              for code in range(12, -1, -1)]
    return holds


def schedule_sources(holds):
    # PWL sources that step the code bits and the data levels at the start of every hold
    high, low = "{vcc}", "{vcc-0.33}"
    levels = {f"mod{bit}": lambda hold, bit=bit: "{vdd}" if (hold[1] >> bit) & 1 else "0" for bit in range(4)}
    levels.update({f"tap{bit}": lambda hold, bit=bit: "{vdd}" if (hold[2] >> bit) & 1 else "0"
                   for bit in range(3)})
    levels["mainp"] = lambda hold: high if hold[3] else low
    levels["mainn"] = lambda hold: low if hold[3] else high
    levels["tapp"] = lambda hold: high if hold[4] else low
    levels["tapn"] = lambda hold: low if hold[4] else high
    lines = []
    for node, level in levels.items():
        times, values = [0.0], [level(holds[0])]
        start = 0.0
        for before, hold in zip(holds, holds[1:]):
            start += before[5]
            if level(hold) != level(before):
                times += [start, start + SWEEP_EDGE]
                values += [level(before), level(hold)]
        lines.append(pwl_step(f"v{node}", node, times, values))
    return lines, sum(hold[5] for hold in holds)


def hold_levels(t, total, pads, holds):
    # Mean pad currents over the last FLAT_WINDOW of every hold, with their spread
    levels = {}
    end = 0.0
    for hold in holds:
        end += hold[5]
        chosen = (t >= end - FLAT_WINDOW) & (t <= end)
        if np.count_nonzero(chosen) < 3:
            raise SimError(f"fewer than 3 points in the window of {hold[0]}")
        spread = max(np.ptp(total[chosen]), np.ptp(pads[chosen]))
        levels[hold[0]] = (float(np.mean(total[chosen])), float(np.mean(pads[chosen])), float(spread))
    return levels


def main_low_level(t, total, pads, high):
    # The sweep's code 13 level moved by the change that the main data fall made in the power-up
    flips = [("main_high", 13, 0, True, True, MAIN_LOW_TIME), ("main_low", 13, 0, False, True,
                                                              MAIN_HIGH_TIME - MAIN_LOW_TIME)]
    levels = hold_levels(t, total, pads, flips)
    before, after = levels["main_high"], levels["main_low"]
    return (high[0] + after[0] - before[0], high[1] + after[1] - before[1], max(before[2], after[2], high[2]))


def laws_from_levels(levels):
    # Modulation from the change of the total pad current against code 13 plus the current that moves
    # to outn when the main data fall at code 13. De-emphasis from the pad difference with tap data
    # alike and unlike, less the bias current on outp (the mean of the differences in the two main data
    # states). Each level is (total, outn less outp, spread), in mA.
    names = ["main_low"] + [f"mod{code}" for code in range(16)]
    names += ["tap0_unlike"] + [f"tap{tap}_{kind}" for tap in range(1, 8) for kind in ("alike", "unlike")]
    missing = [name for name in names if name not in levels]
    if missing:
        raise SimError(f"no level for {', '.join(missing)}")
    if any(not np.all(np.isfinite(levels[name])) for name in names):
        raise SimError("a hold level is not finite")
    levels = dict(levels, tap0_alike=levels["mod13"])

    total, pads = levels["mod13"][:2]
    low_total, low_pads = levels["main_low"][:2]
    switched = ((low_pads - low_total) - (pads - total)) / 2
    imod = [levels[f"mod{code}"][0] - total + switched for code in range(16)]
    band = SETTLE_BAND * abs(imod[15])
    moving = [name for name in names if levels[name][2] > FLAT_SHARE * band]
    if moving:
        raise SimError(f"not settled at the end of {', '.join(moving)}")

    offset = (pads + low_pads) / 2
    deemph = []
    for tap in range(8):
        alike = levels[f"tap{tap}_alike"][1] - offset
        unlike = levels[f"tap{tap}_unlike"][1] - offset
        if alike == 0 or unlike == 0:
            raise SimError(f"no pad difference at tap code {tap}")
        deemph.append(float(20 * np.log10(abs(unlike) / abs(alike))))
    return {"imod": imod, "deemph": deemph}


# SWEEPS

def tail_sweep(env, folder):
    circuit = tail_circuit(env)
    run_ngspice(tail_power_up(circuit), folder, "tail_power_up")
    start = last_row(folder / "state.txt")
    deck, holds = tail_code_sweep(circuit, start)
    run_ngspice(deck, folder, "tail_sweep")
    waves = read_wrdata(folder / "sweep.txt", TAIL_WAVES)
    total = -(waves["i(vpadp)"] + waves["i(vpadn)"]) * 1e3
    pads = (waves["i(vpadn)"] - waves["i(vpadp)"]) * 1e3
    levels = hold_levels(waves["time"], total, pads, holds)

    waves = read_wrdata(folder / "waves.txt", TAIL_WAVES)
    total = -(waves["i(vpadp)"] + waves["i(vpadn)"]) * 1e3
    pads = (waves["i(vpadn)"] - waves["i(vpadp)"]) * 1e3
    levels["main_low"] = main_low_level(waves["time"], total, pads, levels["mod13"])
    laws = laws_from_levels(levels)

    expected = laws["imod"][15] - laws["imod"][13]
    rise, high = step_settling(waves["time"], total, STEP_UP_TIME, STEP_DOWN_TIME, None, expected,
                               SETTLE_BAND * laws["imod"][15])
    fall, low = step_settling(waves["time"], total, STEP_DOWN_TIME, MAIN_LOW_TIME, high, -expected,
                              SETTLE_BAND * laws["imod"][13])
    return laws, max(rise, fall) * 1e9


def bias_sweep(env, folder):
    circuit = BIAS_CIRCUIT.splitlines()
    circuit = [circuit[0], includes(env)] + circuit[1:]
    run_ngspice(bias_power_up(circuit), folder, "bias_power_up")
    start = last_row(folder / "state.txt")
    log = run_ngspice("\n".join(circuit + nodesets(start) + [BIAS_CONTROL]), folder, "bias_dc")
    laws = parse_figures(log, ["ibias"])

    waves = read_wrdata(folder / "waves.txt", BIAS_WAVES)
    pad = -waves["i(vpad)"] * 1e3
    settle, _ = step_settling(waves["time"], pad, ENABLE_TIME, BIAS_STOP_TIME, None, laws["ibias"][15],
                              SETTLE_BAND * laws["ibias"][15])
    return laws, settle * 1e9


def sweep(env, folder):
    folder = folder.resolve()
    tail_folder = folder / "tail"
    bias_folder = folder / "bias"
    for run in (tail_folder, bias_folder):
        run_folder(run)

    tail, tail_settle = tail_sweep(env, tail_folder)
    bias, enable_settle = bias_sweep(env, bias_folder)
    return {
        "imod_ma": tail["imod"],
        "ibias_ma": bias["ibias"],
        "deemph_db": tail["deemph"],
        "imod_rising_steps": rising_steps(tail["imod"]),
        "ibias_rising_steps": rising_steps(bias["ibias"]),
        "deemph_rising_steps": rising_steps(tail["deemph"]),
        "tail_settle_ns": tail_settle,
        "bias_enable_settle_ns": enable_settle,
    }
