import sys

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

# CODE SWEEP
# The trim currents of both cells come from a DC sweep over every code, and the high time from one
# transient, with the next stage as load, at the KNOTS codes only. The input offset is R_E times the
# difference of the trim currents, so the high time is interpolated in that difference between the
# knots. A code stepped once a period in a transient shows false steps, because the trim currents
# take over a nanosecond to settle. A knot holds for HOLD periods, and its last two pulses must
# agree within SETTLED_PS. A knot that is off by that much moves the reach by as much but a step by
# a sixteenth of it.
CODES = 32
MIDDLE = 16
KNOTS = (0, 16, 31)
WARM_UP = 2
HOLD = 3
CODE_DELAY = 80e-12
CODE_EDGE = 40e-12
MAX_STEP = 3e-12
SETTLED_PS = 0.25

# KLU took a third less CPU time than the sparse solver at tt with the same figures, but it can
# fail an HBT operating point, so the sparse solver is kept as the second choice.
SOLVERS = ("klu", "sparse")

# POWER-UP
# The next stage's latches keep the transient's own operating point from converging at slow_cold,
# so it is seeded from a power-up with the clocks held, as in the lane. Some mismatch samples stop
# the power-up with 'timestep too small' in a mux4 while vcc rises, so smaller steps are tried next.
POWER_UP = VDD_RAMP + VCC_RAMP + 1e-6
POWER_UP_STEPS = (10e-9, 4e-9, 1.5e-9)


class TrimError(SimError):
    pass


def input_rises(clock, back=0):
    """Input rising crossing of the measured period of each knot, or of the period back before it."""
    return [FIRST_RISE + PHASE[clock] + (WARM_UP + HOLD * (number + 1) - 1 - back) * PERIOD
            for number in range(len(KNOTS))]


def clock_source(name, clock, rising_first, vcc):
    # The clocks start from their crossing level, which leaves the input pairs at equal currents
    # and the self-heating near its running state.
    high, low = vcc, vcc - CML_SWING
    first, second = (low, high) if rising_first else (high, low)
    times, levels = [0.0, 0.1e-9], [vcc - CML_SWING / 2, first]
    for number in range(WARM_UP + HOLD * len(KNOTS) + 1):
        rise = FIRST_RISE + PHASE[clock] + number * PERIOD
        for edge, before, after in ((rise, first, second), (rise + PERIOD / 2, second, first)):
            times += [edge - EDGE_0_100 / 2, edge + EDGE_0_100 / 2]
            levels += [before, after]
    return [f"v{name} {name}_src 0 {pwl(times, levels)}", f"r{name} {name}_src {name} 50"]


def code_source(clock, bit, vdd):
    times, levels = [0.0], [vdd * bits_of(KNOTS[0], 5)[bit]]
    for number in range(1, len(KNOTS)):
        change = FIRST_RISE + PHASE[clock] + (WARM_UP + HOLD * number - 0.5) * PERIOD + CODE_DELAY
        before, after = bits_of(KNOTS[number - 1], 5)[bit], bits_of(KNOTS[number], 5)[bit]
        if before != after:
            times += [change - CODE_EDGE / 2, change + CODE_EDGE / 2]
            levels += [vdd * before, vdd * after]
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


def circuit(env):
    vcc, vdd = env["vcc"], env["vdd"]
    lines = [f"* dcc trim knots {env['corner']}", includes(env), ""] + supplies()

    lines.append("* QUADRATURE CLOCKS THROUGH 50 OHM")
    for clock in CLOCKS:
        lines += clock_source(f"ck{clock}_p", clock, True, vcc)
        lines += clock_source(f"ck{clock}_n", clock, False, vcc)
    lines.append("")

    lines.append("* TRIM CODES")
    for clock in CLOCKS:
        for bit in range(5):
            lines.append(f"vdcc{clock}{bit} dcc{clock}{bit} 0 {code_source(clock, bit, vdd)}")
    lines += [""] + cells()

    # The lanes are held static: only the clock pairs of the next stage matter to the duty.
    lines += ["* NEXT STAGE WITH STATIC LANES",
              "vlanep lanep 0 {vcc}", f"vlanen lanen 0 {{vcc-{DATA_SWING}}}",
              "Xmuxm lanep lanen lanep lanen lanep lanen lanep lanen ckip ckin ckqp ckqn mainp mainn "
              "ibn_muxm vcc gnd mux4",
              "Xdff lanep lanen ckip ckin l3dp l3dn ibn_dff vcc gnd cml_dff",
              "Xmuxt lanep lanen lanep lanen lanep lanen lanep lanen ckip ckin ckqp ckqn tapp tapn "
              "ibn_muxt vcc gnd mux4", ""]
    return lines


def power_up_deck(env, step):
    saved = POWER_UP - 3 * step
    lines = powered_up(circuit(env))
    lines += [".control", "set num_threads=1", "option sparse", "set wr_singlescale", "set wr_vecnames",
              f"tran {step * 1e9:g}n {POWER_UP * 1e6:g}u {saved * 1e6:g}u {step * 1e9:g}n uic",
              "wrdata dcc_power_up.txt all", "echo dcc_power_up_done", ".endc", ".end", ""]
    return "\n".join(lines)


def power_up(env, folder):
    for attempt, step in enumerate(POWER_UP_STEPS):
        try:
            text = run_ngspice(power_up_deck(env, step), folder, f"dcc_power_up_{attempt}")
        except SimError:
            continue
        if "dcc_power_up_done" in text:
            return last_row(folder / "dcc_power_up.txt")
    raise TrimError(f"no power-up with a step of {', '.join(f'{step * 1e9:g} ns' for step in POWER_UP_STEPS)}")


def deck(env, start, solver):
    stop = max(input_rises("q")) + PERIOD
    lines = circuit(env) + nodesets(start)
    lines += ["", ".control", "set num_threads=1", f"option {solver}",
              f"tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
              "let outi = v(ckip) - v(ckin)", "let outq = v(ckqp) - v(ckqn)",
              "set wr_singlescale", "set wr_vecnames", "wrdata trim.txt outi outq",
              "echo trim_done", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def crossings(time, wave, rising):
    above = wave > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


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
            raise TrimError(f"knot {number}: {rise.size} rising crossings where one was expected")
        fall = falls[(falls > rise[0]) & (falls < start + period)]
        if fall.size == 0:
            raise TrimError(f"knot {number}: no falling crossing after the rise")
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


def trim_curve(difference, knot_highs):
    """Change of the high time against the middle code, in ps, by code."""
    difference = np.asarray(difference, dtype=float)
    knot_highs = np.asarray(knot_highs, dtype=float)
    if difference.shape != (CODES,) or knot_highs.shape != (len(KNOTS),):
        raise TrimError(f"{difference.size} currents and {knot_highs.size} knot high times, "
                        f"expected {CODES} and {len(KNOTS)}")
    if not np.all(np.isfinite(difference)) or not np.all(np.isfinite(knot_highs)) or np.any(knot_highs <= 0):
        raise TrimError("a trim current or a high time is missing or not finite")
    knots = difference[list(KNOTS)]
    if np.any(np.diff(knots) <= 0):
        raise TrimError("trim current difference does not rise through the knots")
    highs = np.interp(difference, knots, knot_highs)
    return [float(value) for value in (highs - highs[MIDDLE]) * 1e12]


def summary(curves):
    """Worst reach below and above the middle code, and the largest step, over both clocks."""
    if set(curves) != set(CLOCKS):
        raise TrimError(f"curves for {sorted(curves)}, expected {list(CLOCKS)}")
    lows, highs, steps = [], [], []
    for name in CLOCKS:
        curve = np.asarray(curves[name], dtype=float)
        if curve.shape != (CODES,) or not np.all(np.isfinite(curve)):
            raise TrimError(f"clock {name}: {curve.size} codes, expected {CODES} finite values")
        lows.append(curve[MIDDLE] - curve[0])
        highs.append(curve[-1] - curve[MIDDLE])
        steps.append(np.max(np.abs(np.diff(curve))))
    return {"reach_low_ps": float(min(lows)), "reach_high_ps": float(min(highs)),
            "max_step_ps": float(max(steps))}


def knot_highs(path):
    """High time of each knot, checked against the pulse one period before."""
    try:
        table = measure.read_wrdata(path, ["time"] + [f"out{name}" for name in CLOCKS])
    except ValueError as error:
        raise TrimError(str(error)) from error
    highs = {}
    for name in CLOCKS:
        last = high_times(table["time"], table[f"out{name}"], input_rises(name), PERIOD)
        before = high_times(table["time"], table[f"out{name}"], input_rises(name, back=1), PERIOD)
        drift = np.abs(np.subtract(last, before)) * 1e12
        if np.max(drift) > SETTLED_PS:
            raise TrimError(f"clock {name}: high time still moving by {np.max(drift):.3f} ps at a knot")
        highs[name] = last
    return highs


def sweep(env, folder):
    run_folder(folder)
    if "currents_done" not in run_ngspice(current_deck(env), folder, "dcc_currents"):
        raise TrimError(f"dcc current run ended early, see {folder / 'dcc_currents.log'}")
    difference = read_differences(folder / "currents.txt")
    start = power_up(env, folder)
    for solver in SOLVERS:
        try:
            text = run_ngspice(deck(env, start, solver), folder, f"dcc_trim_{solver}")
        except SimError:
            continue
        if "trim_done" in text:
            break
    else:
        raise TrimError(f"dcc trim run failed with every solver of {SOLVERS}, see {folder}")
    highs = knot_highs(folder / "trim.txt")
    curves = {name: trim_curve(difference[name], highs[name]) for name in CLOCKS}
    result = dict(curves)
    middle = KNOTS.index(MIDDLE)
    result["untrimmed_ps"] = {name: float((highs[name][middle] - PERIOD / 2) * 1e12) for name in CLOCKS}
    result.update(summary(curves))
    return result


def main():
    env = environment()
    folder = env["dir"] / "dcc_trim"
    before = child_cpu_seconds()
    result = sweep(env, folder)
    cpu = child_cpu_seconds() - before
    for name in CLOCKS:
        steps = np.diff(result[name])
        print(f"dcc_{name}_step_min_ps = {steps.min():.4f}")
        print(f"dcc_{name}_step_max_ps = {steps.max():.4f}")
    for key in ("reach_low_ps", "reach_high_ps", "max_step_ps"):
        print(f"dcc_{key} = {result[key]:.4f}")
    for name in CLOCKS:
        print(f"dcc_{name}_untrimmed_ps = {result['untrimmed_ps'][name]:.4f}")
    print(f"dcc_trim_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimError as error:
        print(f"dcc trim failed: {error}", file=sys.stderr)
        sys.exit(1)
