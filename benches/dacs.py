import re
import shutil

import numpy as np

from benches.measure import read_wrdata
from benches.sim import KIT, ROOT, SimError, includes, last_row, nodesets, powered_up, run_ngspice

DECK = ROOT / "benches" / "dac_pad_dc.sp"

# POWER-UP AND STEPS
# The maximum step follows the currents: the bias cascode's current grows by about 25 % in 10 ns while
# vcc comes up, and a 300 ns step lost it at three corners. vcc is up at 3 us, and bias is enabled after.
MAX_STEP = 10e-9
EDGE = 50e-12
ENABLE_TIME = 4e-6
STEP_UP_TIME = 6e-6
STEP_DOWN_TIME = 8.5e-6
TAIL_STOP_TIME = 11e-6
BIAS_STOP_TIME = 6e-6

# SETTLING
# A level is read as the mean over FLAT_WINDOW before a step or the end, and it must stay within a
# quarter of the settling band there.
SETTLE_BAND = 0.01
FLAT_WINDOW = 0.3e-6
FLAT_SHARE = 0.25

# The transient steps and the DC sweeps must agree on the size of a step to this fraction.
AGREEMENT = 0.05

COUNTS = {"imod": 16, "ibias": 16, "deemph": 8}
FIGURE = re.compile(r"^\s*(imod|ibias|deemph)_code(\d+)\s*=\s*(\S+)\s*$")
NAMED = re.compile(r"^\s*(imod|ibias|deemph)_code")
TAIL_WAVES = ["time", "i(vpadp)", "i(vpadn)"]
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
                       f"{expected:.4f} mA from the DC sweep")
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
    circuit, control = text.split(".control", 1)
    lines = [line for line in circuit.splitlines() if not line.lower().startswith(".include")]
    if not lines:
        raise SimError(f"{DECK} holds no circuit")
    return [lines[0], includes(env)] + lines[1:], ".control" + control


def tail_power_up(circuit):
    # Bit mod1 steps code 13 to 15 and back through a standard-cell buffer, as a register output would.
    times = [0, STEP_UP_TIME, STEP_UP_TIME + EDGE, STEP_DOWN_TIME, STEP_DOWN_TIME + EDGE]
    step = pwl_step("vmod1", "mod1_in", times, ["0", "0", "{vdd}", "{vdd}", "0"])
    enable = pwl_step("vbias_en", "bias_en", [0, ENABLE_TIME, ENABLE_TIME + EDGE], ["0", "0", "{vdd}"])
    replace = {"bmod1": step + "\nxmod1 mod1 mod1_in vdd 0 sg13g2_buf_1", "vbias_en": enable}
    lines = ramped(circuit, ["vmodcode", "vtapcode", "vbiascode"], replace)
    return "\n".join(lines + transient_control(TAIL_STOP_TIME, TAIL_WAVES))


def bias_power_up(circuit):
    enable = pwl_step("vbias_en", "bias_en", [0, ENABLE_TIME, ENABLE_TIME + EDGE], ["0", "0", "{vdd}"])
    lines = ramped(circuit, ["vbiascode"], {"vbias_en": enable})
    return "\n".join(lines + transient_control(BIAS_STOP_TIME, BIAS_WAVES))


# SWEEPS

def tail_sweep(env, folder):
    circuit, control = tail_circuit(env)
    run_ngspice(tail_power_up(circuit), folder, "tail_power_up")
    start = last_row(folder / "state.txt")
    log = run_ngspice("\n".join(circuit + nodesets(start) + [control]), folder, "tail_dc")
    laws = parse_figures(log, ["imod", "deemph"])

    waves = read_wrdata(folder / "waves.txt", TAIL_WAVES)
    pads = -(waves["i(vpadp)"] + waves["i(vpadn)"]) * 1e3
    expected = laws["imod"][15] - laws["imod"][13]
    rise, high = step_settling(waves["time"], pads, STEP_UP_TIME, STEP_DOWN_TIME, None, expected,
                               SETTLE_BAND * laws["imod"][15])
    fall, low = step_settling(waves["time"], pads, STEP_DOWN_TIME, TAIL_STOP_TIME, high, -expected,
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
    tail_folder.mkdir(parents=True, exist_ok=True)
    bias_folder.mkdir(parents=True, exist_ok=True)
    for run in (tail_folder, bias_folder):
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")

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
