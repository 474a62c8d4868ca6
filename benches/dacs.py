import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.measure import read_wrdata
from benches.sim import (ROOT, SimError, child_cpu_seconds, environment, includes, nodesets, powered_up,
                         run_folder, run_ngspice)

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
# The power-up's code step is read as the mean over FLAT_WINDOW before a step or the end, and it must
# stay within a quarter of the settling band there.
SETTLE_BAND = 0.01
FLAT_WINDOW = 0.3e-6
FLAT_SHARE = 0.25

# The power-up's code step and the code sweep must agree on the size of a step to this fraction.
AGREEMENT = 0.05

# LEVELS AND STEPS
# Every law is judged against its own mean step (its LSB). A level must lie within a tenth of an LSB
# of where it settles, and a step counts as rising only above half an LSB, so neither a dead bit nor
# the tail of the step before it can pass for a code step.
SETTLE_SHARE = 0.1
RISE_SHARE = 0.5

# A level is the simulated pad current at the end of its hold, never the asymptote of a fit: an
# extrapolated law would rest on the settling model, and a slower term that the fit missed would move
# it unseen. One exponential fitted to the last 60 % of the hold only tells how far the level still
# has to go. It is trusted if it follows the samples within a twentieth of the settling tolerance and
# its time constant is under twice the window, or the window hardly moves. A hold that is not settled
# by that measure is doubled and the sweep run again, HOLD_RUNS runs in all, and then the run fails.
FIT_START = 0.4
FIT_MISFIT = 0.05
FIT_POINTS = 6
FIT_TAUS = 80
SHORTEST_TAU = 10e-9
HOLD_GROWTH = 2
HOLD_RUNS = 3

# CODE SWEEP
# The codes and data levels step in one transient from the settled power-up state, because a DC sweep
# of this deck needed gmin stepping at every code and lost its operating point at fast_cold. The master
# of the tail DAC drives about 0.6 nF of slice gates, a time constant near 0.5 us, so every code is held
# 2.5 us, and the returns from tap 7 and the step from code 15 to 12 a little longer. The time constant
# grows as the code falls (0.37 us at code 15 and 0.67 us at code 0 at tt), so codes 0 to 3 get LOW_HOLD
# more. A tap code keeps the master current, but the slice gates it moves take their charge from the
# master's line.
SWEEP_STEP = 100e-9
SWEEP_EDGE = 2e-9
CODE_HOLD = 2.5e-6
LOW_HOLD = 1e-6
TAP_HOLD = 2e-6
RETURN_HOLD = 1e-6
DATA_HOLD = 1e-6

COUNTS = {"imod": 16, "ibias": 16, "ibias_gap": 16, "deemph": 8}
FIGURE = re.compile(r"^\s*(imod|ibias_gap|ibias|deemph)_code(\d+)\s*=\s*(\S+)\s*$")
NAMED = re.compile(r"^\s*(imod|ibias_gap|ibias|deemph)_code")
TAIL_WAVES = ["time", "i(vpadp)", "i(vpadn)"]
SWEEP_SOURCES = {"bmod0", "bmod1", "bmod2", "bmod3", "btap0", "btap1", "btap2", "vmodcode", "vtapcode",
                 "vmainp", "vmainn", "vtapp", "vtapn"}
BIAS_WAVES = ["time", "i(vpad)"]

# BIAS DAC SWEEP
# The code source steps the bits in SUBSTEPS even parts between codes, each bit a straight line from
# its level at one code to its level at the next, so every point of the DC sweeps starts from a near
# solution. At whole codes the bits are those of the code. With the bits jumping at each code, about
# half the points needed gmin stepping and the sweeps took 6000 Newton iterations at tt; in steps they
# take 1200.
SUBSTEPS = 5
WHOLE = "floor(V(biascode) + 1e-6)"
PART = f"max(0, V(biascode) - {WHOLE})"


def bias_bit(bit):
    """Level of one bias code bit against the code source, exact at whole codes."""
    def level(code):
        return f"(floor(({code}) / {2 ** bit}) - 2 * floor(({code}) / {2 ** (bit + 1)}))"
    return f"V(vdd) * ((1 - {PART}) * {level(WHOLE)} + {PART} * {level(WHOLE + ' + 1')})"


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
""" + "\n".join(f"bbias{bit} bias{bit} 0 V = {bias_bit(bit)}" for bit in range(4)) + """
vbias_en bias_en 0 {vdd}
"""

BIAS_CONTROL = """.control
set num_threads=1
dc vbiascode 15 0 -STEP
let logic = vdd[0]
set logic = "$&logic"
set sweep = $curplot
dc vbiascode 0 15 STEP
set rise = $curplot
alter vbiascode dc = 15
alter vbias_en dc = 0
op
let off = i(vpad)
let index = 0
while index < 16
  let code = 15 - index
  let value = 1000 * (off - {$sweep}.i(vpad)[SUBSTEPS * index])
  echo "ibias_code$&code = $&value"
  let value = 1000 * ({$rise}.i(vpad)[SUBSTEPS * code] - {$sweep}.i(vpad)[SUBSTEPS * index])
  echo "ibias_gap_code$&code = $&value"
  let index = index + 1
end
.endc
.end
""".replace("SUBSTEPS", str(SUBSTEPS)).replace("STEP", f"{1 / SUBSTEPS:g}")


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


def mean_step(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SimError(f"cannot take the steps of {values.tolist()}")
    return float((values[-1] - values[0]) / (values.size - 1))


def rising_steps(values):
    # A law that does not rise from end to end has no step to compare with, and none counts.
    step = mean_step(values)
    if step <= 0:
        return 0
    return int(np.count_nonzero(np.diff(np.asarray(values, dtype=float)) > RISE_SHARE * step))


# SETTLED LEVELS

def exponential_tail(t, y, start, end):
    """Level at end of a hold from start, its signed distance from the asymptote of one exponential fitted
    to the window, the fit's rms misfit, the window's movement, and whether the time constant is resolved."""
    window = (t >= start + FIT_START * (end - start)) & (t <= end)
    if np.count_nonzero(window) < FIT_POINTS:
        raise SimError(f"{np.count_nonzero(window)} points in the settling window before {end * 1e6:.3f} us, "
                       f"at least {FIT_POINTS} needed")
    x, v = t[window] - t[window][0], y[window]
    if not np.all(np.isfinite(v)):
        raise SimError(f"a level before {end * 1e6:.3f} us is not finite")
    length = end - t[window][0]

    def best_fit(taus):
        # Least squares of v = level + amplitude e^(-x/tau) for every tau at once, on the centred samples
        basis = np.exp(-np.outer(x, 1 / taus))
        centred = basis - basis.mean(axis=0)
        power = np.sum(centred ** 2, axis=0)
        amplitudes = np.divide(centred.T @ (v - v.mean()), power, out=np.zeros_like(taus), where=power > 0)
        errors = (v - v.mean())[:, None] - centred * amplitudes
        misfits = np.sqrt(np.mean(errors ** 2, axis=0))
        best = int(np.argmin(misfits))
        return float(misfits[best]), float(taus[best]), float(amplitudes[best])

    # A coarse grid of time constants, then a fine one about the best
    taus = np.geomspace(SHORTEST_TAU, 2 * length, FIT_TAUS)
    ratio = taus[1] / taus[0]
    coarse = best_fit(taus)
    misfit, tau, amplitude = best_fit(coarse[1] * np.geomspace(1 / ratio, min(ratio, taus[-1] / coarse[1]),
                                                               FIT_TAUS // 4))
    level = float(np.interp(end, t, y))
    residual = float(amplitude * np.exp(-length / tau))
    return level, residual, misfit, float(np.ptp(v)), bool(coarse[1] < taus[-1])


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


# STARTING STATE
# The power-ups write every vector in binary, because only their last point seeds the next run:
# the same vectors as text took 2.4 CPU s more at tt.
STATE = "state.raw"


def final_state(path):
    """Every vector of a binary ngspice raw file at its last point, named as wrdata names them."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SimError(f"cannot read {path}: {error}") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SimError(f"{path} is not a binary raw file")
    lines = data[:mark].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise SimError(f"{path} has no variable count, point count or variable list") from None
    if fields.get("Flags", "").strip() != "real":
        raise SimError(f"{path} does not hold real data")
    names = [line.split("\t") for line in lines[start:]]
    if len(names) != count or any(len(name) != 4 or name[1] != str(index) for index, name in enumerate(names)):
        raise SimError(f"{path}: the variable list does not match its count of {count}")
    values = np.frombuffer(data, dtype=np.float64, offset=mark + len("Binary:\n"))
    if points < 1 or values.size != count * points:
        raise SimError(f"{path} holds {values.size} values, not {count} by {points} points")
    last = values[(points - 1) * count:]
    if not np.all(np.isfinite(last)):
        raise SimError(f"{path} holds a value that is not finite at its last point")
    state = {}
    for (_, _, name, _), value in zip(names, last):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        elif name.startswith("i(") and name.endswith(")"):
            name = name[2:-1] + "#branch"
        state[name] = float(value)
    return state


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
            "wrdata waves.txt " + " ".join(waves[1:]), "set filetype=binary", f"write {STATE} all",
            ".endc", ".end", ""]


def tail_circuit(env):
    text = DECK.read_text()
    lines = [line for line in text.splitlines()
             if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    if not lines:
        raise SimError(f"{DECK} holds no circuit")
    return [lines[0], includes(env)] + lines[1:]


def tail_code_sweep(circuit, start, scale=1, name="sweep"):
    holds = sweep_schedule(scale)
    sources, stop = schedule_sources(holds)
    kept = [line for line in circuit if not (line.split()[:1] and line.split()[0] in SWEEP_SOURCES)]
    if len(circuit) - len(kept) != len(SWEEP_SOURCES):
        raise SimError(f"{DECK} lacks some of the code and data sources")
    # Gear integration here. The damped trapezoidal rule of the power-up lost the slow_hot sweep at a tap
    # data change (a NaN in an HBT's temperature limiting, then 'timestep too small').
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=gear",
               f"tran 10n {stop * 1e9:g}n 0 {SWEEP_STEP * 1e9:g}n", f"wrdata {name}.txt i(vpadp) i(vpadn)",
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

def sweep_schedule(scale=1):
    # Holds as (label, modulation code, tap code, main data high, tap data alike, duration), every
    # duration multiplied by scale. The sweep starts in the state of the power-up (code 13, tap 0, main
    # and tap data high). Tap data change only at tap code 0, where the tap pair carries no current, and
    # the main data change in the power-up, because a data change with current in a pair lost this
    # transient in some mismatch samples.
    holds = [("mod13", 13, 0, True, True, DATA_HOLD)]
    holds += [(f"tap{tap}_alike", 13, tap, True, True, TAP_HOLD) for tap in range(1, 8)]
    holds += [("tap0_return", 13, 0, True, True, TAP_HOLD + RETURN_HOLD),
              ("tap0_unlike", 13, 0, True, False, DATA_HOLD)]
    holds += [(f"tap{tap}_unlike", 13, tap, True, False, TAP_HOLD) for tap in range(1, 8)]
    holds += [("tap0_unlike_return", 13, 0, True, False, TAP_HOLD + RETURN_HOLD)]
    holds += [("mod14", 14, 0, True, True, CODE_HOLD), ("mod15", 15, 0, True, True, CODE_HOLD)]
    holds += [(f"mod{code}", code, 0, True, True,
               CODE_HOLD + (RETURN_HOLD if code == 12 else 0) + (LOW_HOLD if code < 4 else 0))
              for code in range(12, -1, -1)]
    return [hold[:5] + (hold[5] * scale,) for hold in holds]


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


@dataclass(frozen=True)
class Level:
    """Pad currents at the end of a hold in mA (total and outn less outp), each with its signed distance
    from the settled level, the worse misfit of the fits, and the largest movement in a window whose
    time constant the fit did not resolve."""
    total: float
    pads: float
    total_residual: float = 0.0
    pads_residual: float = 0.0
    misfit: float = 0.0
    unresolved: float = 0.0

    def settled(self):
        return Level(self.total - self.total_residual, self.pads - self.pads_residual)

    def trusted(self, tolerance):
        return max(self.misfit, self.unresolved) <= FIT_MISFIT * tolerance


def hold_levels(t, total, pads, holds, begin=0.0):
    levels = {}
    end = begin
    for hold in holds:
        start, end = end, end + hold[5]
        try:
            total_fit = exponential_tail(t, total, start, end)
            pads_fit = exponential_tail(t, pads, start, end)
        except SimError as problem:
            raise SimError(f"{hold[0]}: {problem}") from None
        levels[hold[0]] = Level(total_fit[0], pads_fit[0], total_fit[1], pads_fit[1],
                                max(total_fit[2], pads_fit[2]),
                                max([0.0] + [fit[3] for fit in (total_fit, pads_fit) if not fit[4]]))
    return levels


def main_low_level(t, total, pads, high):
    # The sweep's code 13 level moved by the change that the main data fall made in the power-up
    flips = [("main_high", 13, 0, True, True, MAIN_LOW_TIME - STEP_DOWN_TIME),
             ("main_low", 13, 0, False, True, MAIN_HIGH_TIME - MAIN_LOW_TIME)]
    levels = hold_levels(t, total, pads, flips, STEP_DOWN_TIME)
    before, after = levels["main_high"], levels["main_low"]
    parts = (high, after, before)
    return Level(high.total + after.total - before.total, high.pads + after.pads - before.pads,
                 high.total_residual + after.total_residual - before.total_residual,
                 high.pads_residual + after.pads_residual - before.pads_residual,
                 max(part.misfit for part in parts), max(part.unresolved for part in parts))


def law_holds():
    names = ["main_low"] + [f"mod{code}" for code in range(16)]
    return names + ["tap0_unlike"] + [f"tap{tap}_{kind}" for tap in range(1, 8) for kind in ("alike", "unlike")]


def laws_from_levels(levels):
    # Modulation from the change of the total pad current against code 13 plus the current that moves
    # to outn when the main data fall at code 13. De-emphasis from the pad difference with tap data
    # alike and unlike, less the bias current on outp (the mean of the differences in the two main data
    # states).
    names = law_holds()
    missing = [name for name in names if name not in levels]
    if missing:
        raise SimError(f"no level for {', '.join(missing)}")
    if any(not np.all(np.isfinite([levels[name].total, levels[name].pads])) for name in names):
        raise SimError("a hold level is not finite")
    levels = dict(levels, tap0_alike=levels["mod13"])

    total, pads = levels["mod13"].total, levels["mod13"].pads
    low_total, low_pads = levels["main_low"].total, levels["main_low"].pads
    switched = ((low_pads - low_total) - (pads - total)) / 2
    imod = [levels[f"mod{code}"].total - total + switched for code in range(16)]

    offset = (pads + low_pads) / 2
    deemph = []
    for tap in range(8):
        alike = levels[f"tap{tap}_alike"].pads - offset
        unlike = levels[f"tap{tap}_unlike"].pads - offset
        if alike == 0 or unlike == 0:
            raise SimError(f"no pad difference at tap code {tap}")
        deemph.append(float(20 * np.log10(abs(unlike) / abs(alike))))
    return {"imod": imod, "deemph": deemph}


def lsb(values, name):
    step = abs(mean_step(values))
    if step == 0:
        raise SimError(f"the {name} law has no mean step to judge its levels by")
    return step


def judged_laws(levels):
    """Laws from the levels at the end of their holds, each law's largest distance from the law of the
    settled levels in its LSB, and the holds whose fit is not trusted."""
    laws = laws_from_levels(levels)
    final = laws_from_levels({name: level.settled() for name, level in levels.items()})
    tolerance = SETTLE_SHARE * lsb(laws["imod"], "imod")
    untrusted = [name for name in law_holds() if not levels[name].trusted(tolerance)]
    residuals = {name: float(np.max(np.abs(np.subtract(laws[name], final[name])))) / lsb(laws[name], name)
                 for name in laws}
    return laws, residuals, untrusted


def settled_sweep(run):
    # run(scale) gives the hold levels of a sweep with every hold scale times as long
    for attempt in range(HOLD_RUNS):
        scale = HOLD_GROWTH ** attempt
        laws, residuals, untrusted = judged_laws(run(scale))
        late = [f"{name} by {value:.3f} LSB" for name, value in residuals.items() if value > SETTLE_SHARE]
        if not late and not untrusted:
            return laws, residuals, scale
    reasons = late + ([f"no single exponential at {', '.join(untrusted)}"] if untrusted else [])
    raise SimError(f"levels not settled within {SETTLE_SHARE} LSB with holds {scale} times as long: "
                   + "; ".join(reasons))


# SWEEPS

def pad_currents(waves):
    return (-(waves["i(vpadp)"] + waves["i(vpadn)"]) * 1e3, (waves["i(vpadn)"] - waves["i(vpadp)"]) * 1e3)


def tail_sweep(env, folder):
    circuit = tail_circuit(env)
    run_ngspice(tail_power_up(circuit), folder, "tail_power_up")
    start = final_state(folder / STATE)
    power_up = read_wrdata(folder / "waves.txt", TAIL_WAVES)
    total, pads = pad_currents(power_up)

    def run(scale):
        name = f"sweep_x{scale}"
        deck, holds = tail_code_sweep(circuit, start, scale, name)
        run_ngspice(deck, folder, f"tail_{name}")
        waves = read_wrdata(folder / f"{name}.txt", TAIL_WAVES)
        levels = hold_levels(waves["time"], *pad_currents(waves), holds)
        levels["main_low"] = main_low_level(power_up["time"], total, pads, levels["mod13"])
        return levels

    laws, residuals, scale = settled_sweep(run)

    expected = laws["imod"][15] - laws["imod"][13]
    rise, high = step_settling(power_up["time"], total, STEP_UP_TIME, STEP_DOWN_TIME, None, expected,
                               SETTLE_BAND * laws["imod"][15])
    fall, low = step_settling(power_up["time"], total, STEP_DOWN_TIME, MAIN_LOW_TIME, high, -expected,
                              SETTLE_BAND * laws["imod"][13])
    return laws, residuals, scale, max(rise, fall) * 1e9


def bias_residual(laws):
    # The bias law is a DC sweep, so its levels are operating points with nothing left to settle. A sweep
    # up reaches every code from the other side, and the largest gap between the two sweeps stands for
    # the residual.
    residual = float(np.max(np.abs(laws["ibias_gap"]))) / lsb(laws["ibias"], "ibias")
    if residual > SETTLE_SHARE:
        raise SimError(f"the bias sweeps down and up differ by {residual:.3f} LSB")
    return residual


def bias_sweep(env, folder):
    circuit = BIAS_CIRCUIT.splitlines()
    circuit = [circuit[0], includes(env)] + circuit[1:]
    run_ngspice(bias_power_up(circuit), folder, "bias_power_up")
    start = final_state(folder / STATE)
    log = run_ngspice("\n".join(circuit + nodesets(start) + [BIAS_CONTROL]), folder, "bias_dc")
    laws = parse_figures(log, ["ibias", "ibias_gap"])
    residual = bias_residual(laws)

    waves = read_wrdata(folder / "waves.txt", BIAS_WAVES)
    pad = -waves["i(vpad)"] * 1e3
    settle, _ = step_settling(waves["time"], pad, ENABLE_TIME, BIAS_STOP_TIME, None, laws["ibias"][15],
                              SETTLE_BAND * laws["ibias"][15])
    return laws, residual, settle * 1e9


def sweep(env, folder):
    folder = folder.resolve()
    tail_folder = folder / "tail"
    bias_folder = folder / "bias"
    for run in (tail_folder, bias_folder):
        run_folder(run)

    tail, tail_residuals, scale, tail_settle = tail_sweep(env, tail_folder)
    bias, bias_residual_lsb, enable_settle = bias_sweep(env, bias_folder)
    return {
        "imod_ma": tail["imod"],
        "ibias_ma": bias["ibias"],
        "deemph_db": tail["deemph"],
        "imod_rising_steps": rising_steps(tail["imod"]),
        "ibias_rising_steps": rising_steps(bias["ibias"]),
        "deemph_rising_steps": rising_steps(tail["deemph"]),
        "imod_residual_lsb": tail_residuals["imod"],
        "ibias_residual_lsb": bias_residual_lsb,
        "deemph_residual_lsb": tail_residuals["deemph"],
        "tail_hold_us": CODE_HOLD * scale * 1e6,
        "tail_settle_ns": tail_settle,
        "bias_enable_settle_ns": enable_settle,
    }


# DESIGN RUN

def main():
    env = environment()
    result = sweep(env, env["dir"] / "dacs")
    for name in ("imod_ma", "ibias_ma", "deemph_db"):
        print(f"{name} = " + " ".join(f"{value:.4f}" for value in result[name]))
    for name, value in result.items():
        if not isinstance(value, list):
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"dacs_cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ValueError, OSError) as problem:
        print(f"dacs failed: {problem}", file=sys.stderr)
        sys.exit(1)
