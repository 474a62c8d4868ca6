import re
import sys
from pathlib import Path

import numpy as np

from benches import measure
from benches.sim import (VCC_RAMP, VDD_RAMP, SimError, bits_of, child_cpu_seconds, environment, includes, last_row,
                         nodesets, powered_up, pwl, run_folder, run_ngspice)

# CLOCKS
PERIOD = 4 / 8.5e9
EDGE_0_100 = 50e-12
CML_SWING = 0.4
DATA_SWING = 0.35
FIRST_RISE = 0.4e-9
CLOCKS = ("i", "q")
PHASE = {"i": 0.0, "q": PERIOD / 4}

# CODE SCHEDULE
# Both cells step through one code schedule in one transient, powered up at its first code. The
# simulated codes are the two ends of each step in STEPS and, for each clock, of the step whose trim
# current in the DC sweep lies furthest from the mean step. Each adjacent pair of simulated codes
# is a simulated step, and only those are judged. The trim currents take over a nanosecond to
# settle, so a code is held for a count of periods, longer after a jump than after one code, and
# its last two pulses must agree within SETTLED_PS.
CODES = 32
MIDDLE = 16

# The lane trains its own case on a curve held at the ends and about the middle only, where its
# codes land, and judges no step or reach, so it pays for five codes instead of the whole set.
LANE_CODES = (0, 15, 16, 17, 31)
STEPS = (0, 7, 15, 23, 30)
SETTLED_PS = 0.05
CODE_EDGE = 40e-12
MAX_STEP = 3e-12

# Holds in periods. At tt, three periods after one code left 0.03 to 0.05 ps between the last two
# pulses. A code below the middle settles slower, as its side of the crossing stage carries less
# current: five periods after the jump from 1 to 7 left 0.08 ps, so a jump below the middle is held
# six. Four periods after one code below the middle left more than 0.05 ps at codes 5, 7 and 11 in
# mismatch samples at slow_hot, and five left at most 0.023 ps, so such a code is held five. The
# step from the first code keeps four (at most 0.034 ps at tt), as nothing before it is still
# settling. A jump up from the middle code follows the carry that switches all five bits, and four
# periods after it left 0.033 to 0.061 ps at codes 19, 20 and 23 (slow_hot, mismatch samples), while
# four after any other jump above the middle left at most 0.040 ps. With the thermal start below, the
# pulses of the first code agreed within 0.004 ps from the second on, so one pulse of warm-up is
# enough.
WARM_UP = 1
FIRST_HOLD = WARM_UP + 2
STEP_HOLD = 4
LOW_STEP_HOLD = 5
MIDDLE_JUMP_HOLD = 5
JUMP_HOLD = 6

# A code still moving at the end of its hold is simulated again in a short transient with the rest
# of its chain of adjacent codes, held RETRY_HOLD periods longer, at most RETRIES times.
RETRY_HOLD = 4
RETRIES = 2

# Both cells change code at once, 30 ps before the input rise of I. That is after the latest output
# fall of Q (78 ps before, at code 31) and ahead of the output rise of I (16 ps after) at tt. A
# code edge 70 ps before the rise moved the last pulse of Q at codes 29 and 30 by 0.07 to 0.09 ps.
CODE_LEAD = 30e-12

# KLU took a third less CPU time than the sparse solver at tt with the same figures, but it can
# fail an HBT operating point, so the sparse solver is kept as the second choice. The DC sweep of
# the trim currents keeps the sparse solver alone: KLU took a third fewer Newton iterations in one
# mismatch sample at slow_hot, but stopped at code 16 in another.
SOLVERS = ("klu", "sparse")

# THERMAL START
# The operating point holds the clocks at their crossing, where the HBTs dissipate otherwise than
# when they switch (Q4 of a cell at 5.6 K above ambient instead of 3.0 K at tt), and the high time
# then drifted by 0.85 ps along 6.8 ns after the clocks started (slow_cold). That drift passes the settle test and fell into the first steps. So a run of
# THERMAL_PERIODS at the first code gives each HBT its running power, and the trim transient
# starts with each thermal node at that power times the device's own rise over power at the
# operating point. A device under MIN_POWER at the operating point keeps its own rise. The output
# pairs of mux4 take turns from one period to the next, so the mean is over two whole periods.
THERMAL_PERIODS = 2
MIN_POWER = 1e-6
CELLS = {"xbias": "bias_gen", "xdcci": "dcc", "xdccq": "dcc", "xmuxm": "mux4", "xdff": "cml_dff", "xmuxt": "mux4"}

# POWER-UP
# The next stage's latches keep the transient's own operating point from converging at slow_cold,
# so it starts from a power-up with the clocks held, as in the lane. Every node is set from it by
# .ic, not .nodeset: the operating point then took 9 s instead of 28 s at tt, and only floating nodes
# of the switch network came out different (by up to 37 mV). With every node held, the transients
# skip the direct Newton attempt (noopiter) and start with gmin stepping: the attempt used up its
# 100 iterations each time (7 s at tt), and the solution came out the same to the last digit. Some
# mismatch samples stop the power-up with 'timestep too small' in a mux4 while vcc rises, so
# smaller steps are tried next.
POWER_UP = VDD_RAMP + VCC_RAMP + 1e-6
POWER_UP_STEPS = (10e-9, 4e-9, 1.5e-9)


class TrimError(SimError):
    pass


class SettleError(TrimError):
    def __init__(self, message, codes):
        super().__init__(message)
        self.codes = codes


def uneven_steps(difference):
    """Lower code of the step outside STEPS whose trim current lies furthest from the mean step, by clock."""
    chosen = {}
    for clock in CLOCKS:
        values = np.asarray(difference.get(clock, []), dtype=float)
        if values.shape != (CODES,) or not np.all(np.isfinite(values)):
            raise TrimError(f"clock {clock}: {values.size} trim currents, expected {CODES} finite values")
        deviation = np.abs(np.diff(values) - np.mean(np.diff(values)))
        candidates = [code for code in range(CODES - 1) if code not in STEPS]
        chosen[clock] = max(candidates, key=lambda code: (deviation[code], -code))
    return chosen


def simulated_codes(steps):
    return sorted({code for step in set(STEPS) | set(steps) for code in (step, step + 1)})


def schedule(codes, longer=None):
    """Each simulated code with its hold in periods, the warm-up included in the first."""
    if not codes or any(not isinstance(code, (int, np.integer)) or not 0 <= code < CODES for code in codes) \
            or any(after <= before for before, after in zip(codes, codes[1:])):
        raise TrimError(f"codes {codes} must rise through 0 to {CODES - 1}")
    plan = [(codes[0], FIRST_HOLD + (longer or {}).get(codes[0], 0))]
    for previous, code in zip(codes, codes[1:]):
        if code != previous + 1:
            hold = JUMP_HOLD if code < MIDDLE else MIDDLE_JUMP_HOLD if previous == MIDDLE else STEP_HOLD
        else:
            hold = LOW_STEP_HOLD if code < MIDDLE and previous != codes[0] else STEP_HOLD
        plan.append((code, hold + (longer or {}).get(code, 0)))
    return plan


def periods(plan):
    return sum(hold for _, hold in plan)


def input_rise(clock, number):
    return FIRST_RISE + PHASE[clock] + number * PERIOD


def clock_source(name, clock, rising_first, vcc, plan):
    # The clocks start from their crossing level, which leaves the input pairs at equal currents
    # and the self-heating near its running state.
    high, low = vcc, vcc - CML_SWING
    first, second = (low, high) if rising_first else (high, low)
    times, levels = [0.0, 0.1e-9], [vcc - CML_SWING / 2, first]
    for number in range(periods(plan) + 1):
        rise = input_rise(clock, number)
        for edge, before, after in ((rise, first, second), (rise + PERIOD / 2, second, first)):
            times += [edge - EDGE_0_100 / 2, edge + EDGE_0_100 / 2]
            levels += [before, after]
    return [f"v{name} {name}_src 0 {pwl(times, levels)}", f"r{name} {name}_src {name} 50"]


def code_change(first):
    """Time of the code change ahead of the period numbered first, the same for both cells."""
    return input_rise("i", first) - CODE_LEAD


def code_source(bit, vdd, plan):
    times, levels = [0.0], [vdd * bits_of(plan[0][0], 5)[bit]]
    first = 0
    for (before, hold), (after, _) in zip(plan, plan[1:]):
        first += hold
        change = code_change(first)
        if bits_of(before, 5)[bit] != bits_of(after, 5)[bit]:
            times += [change - CODE_EDGE / 2, change + CODE_EDGE / 2]
            levels += [vdd * bits_of(before, 5)[bit], vdd * bits_of(after, 5)[bit]]
    return pwl(times, levels)


def supplies():
    # The code switches leave nodes of the trim network floating at some codes, and without the
    # 1 Gohm shunt the operating point fails at slow_cold. The shunt draws nA against 12 uA units.
    return [".options rshunt=1e9", "",
            "* SUPPLIES AND REFERENCE",
            "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iiref vdd iref 100u",
            "Xbias iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq",
            "+ ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd bias_gen", ""]


def cells():
    lines = ["* CELLS"]
    for clock in CLOCKS:
        codes = " ".join(f"dcc{clock}{bit}" for bit in range(5))
        lines.append(f"Xdcc{clock} ck{clock}_p ck{clock}_n {codes} ck{clock}p ck{clock}n ibp_dcc{clock} "
                     f"ibn_dcc{clock} vcc vdd gnd dcc")
    return lines + [""]


def current_deck(env):
    vcc, vdd = env["vcc"], env["vdd"]
    lines = [f"* dcc trim currents {env['corner']}", includes(env), ""] + supplies()
    lines.append("* CLOCKS HELD AT THE CROSSING")
    for clock in CLOCKS:
        for side in "pn":
            lines += [f"vck{clock}_{side} ck{clock}_{side}_src 0 {vcc - CML_SWING / 2:.4f}",
                      f"rck{clock}_{side} ck{clock}_{side}_src ck{clock}_{side} 50"]
    lines.append("")
    lines.append("* TRIM CODES FROM ONE SWEPT SOURCE")
    lines.append("vcode code 0 0")
    for clock in CLOCKS:
        for bit in range(5):
            lines.append(f"bdcc{clock}{bit} dcc{clock}{bit} 0 v={vdd} * (floor((v(code) + 0.5) / {2 ** bit}) "
                         f"- 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
    lines += [""] + cells()
    currents = [f"@q.xdcc{clock}.xq{side}.qnpn13g2[ic]" for clock in CLOCKS for side in ("ca", "cb")]
    lines += [".control", "set num_threads=1", "option sparse", "save code " + " ".join(currents),
              f"dc vcode 0 {CODES - 1} 1"]
    lines += [f"let {name} = {current}" for name, current in zip(("ia_i", "ib_i", "ia_q", "ib_q"), currents)]
    lines += ["let code = v(code)", "set wr_singlescale", "set wr_vecnames", "wrdata currents.txt code ia_i ib_i ia_q ib_q",
              "echo currents_done", ".endc", ".end", ""]
    return "\n".join(lines)


def circuit(env, plan):
    vcc, vdd = env["vcc"], env["vdd"]
    lines = [f"* dcc trim steps {env['corner']}", includes(env), ""] + supplies()

    lines.append("* QUADRATURE CLOCKS THROUGH 50 OHM")
    for clock in CLOCKS:
        lines += clock_source(f"ck{clock}_p", clock, True, vcc, plan)
        lines += clock_source(f"ck{clock}_n", clock, False, vcc, plan)
    lines.append("")

    lines.append("* TRIM CODES")
    for clock in CLOCKS:
        for bit in range(5):
            lines.append(f"vdcc{clock}{bit} dcc{clock}{bit} 0 {code_source(bit, vdd, plan)}")
    lines += [""] + cells()

    # The lanes are held static: only the clock pairs of the next stage matter to the duty. The
    # clocks reach every cell as in tx_slice, so cml_dff takes Q inverted.
    lines += ["* NEXT STAGE WITH STATIC LANES",
              "vlanep lanep 0 {vcc}", f"vlanen lanen 0 {{vcc-{DATA_SWING}}}",
              "Xmuxm lanep lanen lanep lanen lanep lanen lanep lanen ckip ckin ckqp ckqn mainp mainn "
              "ibn_muxm vcc gnd mux4",
              "Xdff lanep lanen ckqn ckqp l3dp l3dn ibn_dff vcc gnd cml_dff",
              "Xmuxt lanep lanen lanep lanen lanep lanen lanep lanen ckip ckin ckqp ckqn tapp tapn "
              "ibn_muxt vcc gnd mux4", ""]
    return lines


def power_up_deck(env, step, plan):
    saved = POWER_UP - 3 * step
    lines = powered_up(circuit(env, plan))
    lines += [".control", "set num_threads=1", "option sparse", "set wr_singlescale", "set wr_vecnames",
              f"tran {step * 1e9:g}n {POWER_UP * 1e6:g}u {saved * 1e6:g}u {step * 1e9:g}n uic",
              "wrdata dcc_power_up.txt all", "echo dcc_power_up_done", ".endc", ".end", ""]
    return "\n".join(lines)


def power_up(env, folder, plan):
    for attempt, step in enumerate(POWER_UP_STEPS):
        try:
            text = run_ngspice(power_up_deck(env, step, plan), folder, f"dcc_power_up_{attempt}")
        except SimError:
            continue
        if "dcc_power_up_done" in text:
            return last_row(folder / "dcc_power_up.txt")
    raise TrimError(f"no power-up with a step of {', '.join(f'{step * 1e9:g} ns' for step in POWER_UP_STEPS)}")


def subcircuit_hbts(text, name):
    """Instance names of the npn13G2 devices inside one subcircuit of a netlist text."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        return None
    return [line.split()[0].lower() for line in found.group(0).splitlines()
            if line[:1] in "xX" and re.search(r"\snpn13g2(\s|$)", line.split("$")[0], re.IGNORECASE)]


def hbts(env):
    """Flat path of every npn13G2 in the trim deck, from the netlist that signoff gives."""
    try:
        netlist = Path(env["netlist"]).read_text()
        text = netlist + "".join(Path(path).read_text() for path in
                                 re.findall(r"^\.include\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE))
    except OSError as error:
        raise TrimError(f"cannot read the netlist: {error}") from error
    paths = []
    for instance, cell in CELLS.items():
        devices = subcircuit_hbts(text, cell)
        if not devices:
            raise TrimError(f"no npn13G2 found in subcircuit {cell} of {env['netlist']}")
        paths += [f"{instance}.{device}" for device in devices]
    return paths


def initial_state(start, rises=None):
    """Node voltages of the power-up, and each HBT's thermal node at its running rise where known."""
    rises = rises or {}
    values = dict(start, **{f"{path}.t": rise for path, rise in rises.items()})
    return [line.replace(".nodeset", ".ic", 1) for line in nodesets(values)]


def held_control(solver):
    """Start of the control block of a transient whose nodes are all held by .ic."""
    return ["", ".control", "set num_threads=1", f"option {solver}", "option noopiter"]


def thermal_deck(env, start, solver, plan, paths):
    first = [(plan[0][0], THERMAL_PERIODS)]
    stop = input_rise("q", THERMAL_PERIODS - 1) + PERIOD
    lines = circuit(env, first) + initial_state(start)
    saved = [f"v({path}.t) @q.{path}.qnpn13g2[p]" for path in paths]
    lines += held_control(solver) + ["save " + " ".join(saved),
              f"tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p"]
    for number, path in enumerate(paths):
        lines += [f"let rise{number} = v({path}.t)", f"let power{number} = @q.{path}.qnpn13g2[p]"]
    names = " ".join(f"rise{number} power{number}" for number in range(len(paths)))
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata thermal.txt {names}",
              "echo thermal_done", ".endc", ".end", ""]
    return "\n".join(lines)


def running_rises(table, paths, end, span=2 * PERIOD):
    """Thermal rise of each HBT at its mean power over the span that ends at end, by path."""
    time = np.asarray(table["time"], dtype=float)
    if time.size < 3 or np.any(np.diff(time) <= 0) or time[0] != 0 or time[-1] < end - 1e-12 or end < span:
        raise TrimError(f"thermal run covers {time[-1] * 1e9 if time.size else 0:.3f} ns, expected {end * 1e9:.3f} ns")
    window = np.linspace(end - span, end, 4001)
    rises = {}
    for number, path in enumerate(paths):
        rise, power = (np.asarray(table[f"{name}{number}"], dtype=float) for name in ("rise", "power"))
        if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(power))):
            raise TrimError(f"{path}: thermal rise or power is not finite")
        if power[0] < MIN_POWER:
            continue
        mean = np.trapezoid(np.interp(window, time, power), window) / span
        rises[path] = float(rise[0] / power[0] * mean)
    if not rises:
        raise TrimError("no HBT dissipates at the operating point")
    return rises


def with_solvers(make_deck, folder, name, done, what):
    """Runs make_deck(solver) with each solver of SOLVERS in turn until its log holds done."""
    for solver in SOLVERS:
        try:
            text = run_ngspice(make_deck(solver), folder, f"{name}_{solver}")
        except SimError:
            continue
        if done in text:
            return
    raise TrimError(f"dcc {what} run failed with every solver of {SOLVERS}, see {folder}")


def thermal_start(env, folder, start, plan, paths):
    columns = ["time"] + [f"{name}{number}" for number in range(len(paths)) for name in ("rise", "power")]
    with_solvers(lambda solver: thermal_deck(env, start, solver, plan, paths), folder, "dcc_thermal",
                 "thermal_done", "thermal")
    try:
        table = measure.read_wrdata(folder / "thermal.txt", columns)
    except ValueError as error:
        raise TrimError(str(error)) from error
    return running_rises(table, paths, input_rise("q", THERMAL_PERIODS - 1) + PERIOD)


def deck(env, start, solver, plan, rises=None):
    stop = input_rise("q", periods(plan) - 1) + PERIOD
    lines = circuit(env, plan) + initial_state(start, rises)
    lines += held_control(solver) + ["save ckip ckin ckqp ckqn",
              f"tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
              "let outi = v(ckip) - v(ckin)", "let outq = v(ckqp) - v(ckqn)",
              "set wr_singlescale", "set wr_vecnames", "wrdata trim.txt outi outq",
              "echo trim_done", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def crossings(time, wave, rising):
    # Each crossing is the inverse cubic through the two samples on either side of it, or the
    # straight line where those four are not monotonic. A straight line through 3 ps samples read
    # the steps up to 0.12 ps off a 2 ps run at tt, the cubic 0.024 ps.
    above = wave > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    linear = time[index] + fraction * (time[index + 1] - time[index])
    inner = (index >= 1) & (index + 2 < time.size)
    points = index[inner][:, None] + np.arange(-1, 3)
    times, values = time[points], wave[points]
    steps = np.diff(values, axis=1)
    monotonic = np.all(steps > 0, axis=1) | np.all(steps < 0, axis=1)
    cubic = np.zeros(len(points))
    with np.errstate(divide="ignore", invalid="ignore"):
        for k in range(4):
            others = [j for j in range(4) if j != k]
            weight = np.prod([-values[:, j] / (values[:, k] - values[:, j]) for j in others], axis=0)
            cubic += np.where(monotonic, weight, 0.0) * times[:, k]
    within = monotonic & (cubic >= times[:, 1]) & (cubic <= times[:, 2])
    result = linear.copy()
    result[np.nonzero(inner)[0][within]] = cubic[within]
    return result


def high_times(time, wave, rises_in, period):
    """High time of the output pulse whose rising crossing follows each input rise within half a period."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise TrimError("time and wave must be 1-D arrays of the same length")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise TrimError("wave is not finite or time is not increasing")
    rises = crossings(time, wave, True)
    falls = crossings(time, wave, False)
    highs = []
    for number, start in enumerate(rises_in):
        rise = rises[(rises >= start) & (rises < start + period / 2)]
        if rise.size != 1:
            raise TrimError(f"pulse {number}: {rise.size} rising crossings where one was expected")
        fall = falls[(falls > rise[0]) & (falls < start + period)]
        if fall.size == 0:
            raise TrimError(f"pulse {number}: no falling crossing after the rise")
        highs.append(fall[0] - rise[0])
    return highs


def read_differences(path):
    """Difference of the trim currents (suma less sumb) of each cell, by code."""
    names = ["code"] + [f"i{side}_{clock}" for clock in CLOCKS for side in "ab"]
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise TrimError(f"{path}: empty file")
    header = lines[0]
    if any(name not in header for name in names):
        raise TrimError(f"{path}: columns {header}, expected {names}")
    rows = {}
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise TrimError(f"{path}: row {fields} does not match the header")
        try:
            values = dict(zip(header, (float(field) for field in fields)))
        except ValueError as error:
            raise TrimError(f"{path}: not a number row {fields}") from error
        code = int(round(values["code"]))
        if abs(values["code"] - code) > 1e-6 or code in rows or not all(np.isfinite(list(values.values()))):
            raise TrimError(f"{path}: bad or repeated code in row {fields}")
        rows[code] = values
    if sorted(rows) != list(range(CODES)):
        raise TrimError(f"{path}: no trim currents for codes {sorted(set(range(CODES)) - set(rows))}")
    return {clock: [rows[code][f"ia_{clock}"] - rows[code][f"ib_{clock}"] for code in range(CODES)]
            for clock in CLOCKS}


def held_highs(time, wave, clock, plan):
    """High times of the last two pulses of each held code, in schedule order.

    The first pulses after a code change are left out: a carry moved the output rise of the first
    by up to 18 ps.
    """
    last = np.cumsum([hold for _, hold in plan]) - 1
    numbers = [number for end in last for number in (end - 1, end)]
    highs = high_times(time, wave, [input_rise(clock, number) for number in numbers], PERIOD)
    return [highs[index:index + 2] for index in range(0, len(highs), 2)]


def settled(clock, plan, held):
    """High time of each code from its last pulse, its settle residual against the pulse before, and
    the codes still moving with their text."""
    if len(held) != len(plan):
        raise TrimError(f"clock {clock}: {len(held)} held codes, expected {len(plan)}")
    values, residuals, moving = [], [], {}
    for (code, hold), highs in zip(plan, held):
        if len(highs) != 2 or hold < 2:
            raise TrimError(f"clock {clock}: code {code} has {len(highs)} of its last two pulses")
        residual = abs(highs[-1] - highs[-2]) * 1e12
        if not residual <= SETTLED_PS:
            moving[code] = f"code {code} still moving by {residual:.3f} ps after {hold} periods"
        values.append(float(highs[-1]))
        residuals.append(float(residual))
    return values, residuals, moving


def code_highs(path, plan):
    """Settled high time and settle residual of every code of the plan by clock, and the texts of the
    codes still moving by clock."""
    try:
        table = measure.read_wrdata(path, ["time"] + [f"out{name}" for name in CLOCKS])
    except ValueError as error:
        raise TrimError(str(error)) from error
    result, moving = {}, {}
    for name in CLOCKS:
        values, residuals, moving[name] = settled(name, plan, held_highs(table["time"], table[f"out{name}"], name, plan))
        result[name] = (values, residuals)
    return result, moving


def chains(codes):
    """Runs of adjacent codes, in schedule order."""
    runs = []
    for code in codes:
        if runs and code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    return runs


def retry_codes(codes, moving):
    """The chains that hold a moving code, behind the first code, which starts every transient."""
    retried = [code for chain in chains(codes) if set(chain) & set(moving) for code in chain]
    return retried if retried[:1] == [codes[0]] else [codes[0]] + retried


def settled_run(codes, run):
    """Settled high time and residual of every code by clock, the plans run and the extra holds.

    A transient that leaves a code moving is followed by one of the first code and of every chain of
    adjacent codes that holds a moving code, so each judged step still comes from one transient. The
    moving codes are held RETRY_HOLD periods longer each time, at most RETRIES times.
    """
    found = {name: {} for name in CLOCKS}
    plans, longer, simulated = [], {}, list(codes)
    judged = set(codes)
    for attempt in range(RETRIES + 1):
        plan = schedule(simulated, longer)
        plans.append(plan)
        highs, moving = run(plan)
        for name in CLOCKS:
            for (code, _), value, residual in zip(plan, *highs[name]):
                if code in judged:
                    found[name][code] = (value, residual)
        texts = {name: {code: text for code, text in moving[name].items() if code in judged} for name in CLOCKS}
        still = sorted({code for name in CLOCKS for code in texts[name]})
        if not still:
            break
        if attempt == RETRIES:
            raise SettleError("; ".join(f"clock {name}: " + ", ".join(texts[name].values())
                                        for name in CLOCKS if texts[name]), still)
        for code in still:
            longer[code] = longer.get(code, 0) + RETRY_HOLD
        simulated = retry_codes(codes, still)
        judged = {code for chain in chains(codes) if set(chain) & set(still) for code in chain}
    held = {name: ([found[name][code][0] for code in codes], [found[name][code][1] for code in codes])
            for name in CLOCKS}
    return held, plans, longer


def simulated_steps(codes, highs):
    """Change of the high time in ps between adjacent codes that were both simulated, by lower code."""
    return {code: (highs[index + 1] - highs[index]) * 1e12 for index, code in enumerate(codes[:-1])
            if codes[index + 1] == code + 1}


def trim_curve(difference, codes, highs):
    """Change of the high time against the middle code, in ps, by code.

    The simulated codes keep their own high times. The model needs every code, so a code between two
    simulated codes is interpolated in the difference of the trim currents, which sets the input
    offset. No step is taken from this curve.
    """
    difference = np.asarray(difference, dtype=float)
    highs = np.asarray(highs, dtype=float)
    codes = list(codes)
    if difference.shape != (CODES,) or highs.shape != (len(codes),):
        raise TrimError(f"{difference.size} currents and {highs.size} high times for {len(codes)} codes, "
                        f"expected {CODES} currents")
    if codes != sorted(set(codes)) or not {0, MIDDLE, CODES - 1} <= set(codes) or codes[-1] >= CODES:
        raise TrimError(f"simulated codes {codes} must rise and hold 0, {MIDDLE} and {CODES - 1}")
    if not np.all(np.isfinite(difference)) or not np.all(np.isfinite(highs)) or np.any(highs <= 0):
        raise TrimError("a trim current or a high time is missing or not finite")
    knots = difference[codes]
    if np.any(np.diff(knots) <= 0):
        raise TrimError("trim current difference does not rise through the simulated codes")
    curve = np.interp(difference, knots, highs)
    curve[codes] = highs
    return [float(value) for value in (curve - curve[MIDDLE]) * 1e12]


def summary(curves, steps):
    """Worst reach below and above the middle code over both clocks, and the largest simulated step."""
    if set(curves) != set(CLOCKS) or set(steps) != set(CLOCKS):
        raise TrimError(f"curves for {sorted(curves)} and steps for {sorted(steps)}, expected {list(CLOCKS)}")
    lows, highs, largest = [], [], {}
    for name in CLOCKS:
        curve = np.asarray(curves[name], dtype=float)
        if curve.shape != (CODES,) or not np.all(np.isfinite(curve)):
            raise TrimError(f"clock {name}: {curve.size} codes, expected {CODES} finite values")
        missing = sorted(set(STEPS) - set(steps[name]))
        if missing:
            raise TrimError(f"clock {name}: no simulated step from code {missing}")
        if not all(np.isfinite(value) for value in steps[name].values()):
            raise TrimError(f"clock {name}: a simulated step is not finite")
        lows.append(curve[MIDDLE] - curve[0])
        highs.append(curve[-1] - curve[MIDDLE])
        code = max(sorted(steps[name]), key=lambda lower: abs(steps[name][lower]))
        largest[name] = (code, float(abs(steps[name][code])))
    clock = max(CLOCKS, key=lambda name: largest[name][1])
    return {"reach_low_ps": float(min(lows)), "reach_high_ps": float(min(highs)),
            "max_step_ps": largest[clock][1], "max_step_clock": clock, "max_step_code": largest[clock][0],
            "largest_step": largest}


def sweep(env, folder, lane=False):
    run_folder(folder)
    cpu = [child_cpu_seconds()]
    if "currents_done" not in run_ngspice(current_deck(env), folder, "dcc_currents"):
        raise TrimError(f"dcc current run ended early, see {folder / 'dcc_currents.log'}")
    difference = read_differences(folder / "currents.txt")
    uneven = {} if lane else uneven_steps(difference)
    codes = list(LANE_CODES) if lane else simulated_codes(uneven.values())
    cpu.append(child_cpu_seconds())
    start = power_up(env, folder, schedule(codes))
    cpu.append(child_cpu_seconds())
    rises = thermal_start(env, folder, start, schedule(codes), hbts(env))
    cpu.append(child_cpu_seconds())
    count = [0]

    def run(plan):
        count[0] += 1
        with_solvers(lambda solver: deck(env, start, solver, plan, rises), folder, f"dcc_trim_{count[0]}",
                     "trim_done", "trim")
        return code_highs(folder / "trim.txt", plan)

    held, plans, longer = settled_run(codes, run)
    cpu.append(child_cpu_seconds())
    stages = ("currents", "power_up", "thermal_start", "transients")
    result = {"codes": codes, "plans": plans, "uneven_steps": uneven,
              "runs": len(plans), "longer": longer, "steps": {}, "residual_ps": {}, "untrimmed_ps": {},
              "cpu_s": {stage: after - before for stage, before, after in zip(stages, cpu, cpu[1:])}}
    for name in CLOCKS:
        highs, residuals = held[name]
        result[name] = trim_curve(difference[name], codes, highs)
        result["steps"][name] = simulated_steps(codes, highs)
        result["residual_ps"][name] = residuals
        result["untrimmed_ps"][name] = float((highs[codes.index(MIDDLE)] - PERIOD / 2) * 1e12)
    if not lane:
        result.update(summary({name: result[name] for name in CLOCKS}, result["steps"]))
    return result


def main():
    env = environment()
    folder = env["dir"] / "dcc_trim"
    before = child_cpu_seconds()
    result = sweep(env, folder)
    cpu = child_cpu_seconds() - before
    codes = result["codes"]
    print(f"dcc simulated codes: {' '.join(str(code) for code in codes)}")
    for number, plan in enumerate(result["plans"], start=1):
        print(f"dcc transient {number}, codes and holds in periods: "
              + " ".join(f"{code}:{hold}" for code, hold in plan))
    print(f"dcc_trim_runs = {result['runs']}")
    print("dcc codes held longer: "
          + (", ".join(f"{code} by {extra}" for code, extra in result["longer"].items()) or "none"))
    print("dcc least even steps of the DC sweep: "
          + ", ".join(f"{name} {code} to {code + 1}" for name, code in result["uneven_steps"].items()))
    for name in CLOCKS:
        for code, value in result["steps"][name].items():
            print(f"dcc_{name}_step_{code}_{code + 1}_ps = {value:.4f}")
    for name in CLOCKS:
        for code, residual in zip(codes, result["residual_ps"][name]):
            print(f"dcc_{name}_settle_{code}_ps = {residual:.4f}")
    for key in ("reach_low_ps", "reach_high_ps", "max_step_ps"):
        print(f"dcc_{key} = {result[key]:.4f}")
    code = result["max_step_code"]
    print(f"dcc largest step: {result['max_step_ps']:.4f} ps, clock {result['max_step_clock']}, "
          f"codes {code} to {code + 1}")
    for name in CLOCKS:
        print(f"dcc_{name}_untrimmed_ps = {result['untrimmed_ps'][name]:.4f}")
    print("dcc trim CPU s by stage: " + ", ".join(f"{stage} {value:.1f}" for stage, value in result["cpu_s"].items()))
    print(f"dcc_trim_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimError as error:
        print(f"dcc trim failed: {error}", file=sys.stderr)
        sys.exit(1)
