import re
from pathlib import Path

import numpy as np

from benches import measure
from benches.sim import ROOT, SimError, bits_of, includes, nodesets, powered_up, pwl, run_ngspice

# LINE RATE
BITRATE = 8.5e9
UI = 1.0 / BITRATE

# CODES
BIAS_CODE = 15
TAP_FULL = 7

# MUX4 OUTPUT AS THE PREDRIVER SEES IT
# The predrivers are fed from a Thevenin copy of the mux4 output: its 175 ohm rppd load, its 0.35 V
# swing below vcc and a 28 ps ramp, whose 20-80 % part matches the 16.7 ps edge of a loaded mux4.
SOURCE_OHM = 150
SOURCE_SWING = 0.30
SOURCE_RAMP = 28e-12

# RETURN LOSS
# A 50 MHz grid puts points exactly on 100 MHz, 4.25 GHz and 6.4 GHz.
PORT_OHM = 50
RL_START = 100e6
RL_BAND = 4.25e9
RL_STOP = 6.4e9
RL_STEP = 50e6

# PULSE RUNS
# The responses are resampled to a whole number of points a UI, so a shift by one bit is exact. The
# path rests at its operating point until the pulse starts, so an early start gives the same response
# at an earlier time, and every picosecond before it costs a time point at the 1 ps step.
PULSE_START = 0.05e-9
PULSE_SPAN = 4.0e-9
PULSE_STEP = 1e-12
SAMPLES_PER_UI = 118
SAMPLE_STEP = UI / SAMPLES_PER_UI
LEAD = 2 * UI

# SETTLING RUN
# One transient powers the path up with the channel as load and walks it through the states below.
# The pad levels are read at the end of their holds, and the node voltages at the end of every hold
# seed the operating points of the AC and pulse runs, because a plain operating point of this path
# fails at slow_hot with the bias DAC off. The 5 ns step follows the bias DAC while vcc comes up
# (10 ns stopped at slow_hot), and the data never switches with the bias on, where the bias DAC
# stops the step at slow_hot too. Only a HOLD / 4 grid is saved. A run that stops at the 5 ns step is
# run again at 2.5 ns: with the extracted output stage, mismatch sample 2 at slow_hot stopped in the
# first data edge at 5 ns and passed at 2.5 ns, which costs about 15 CPU s more. vcc is up at 3 us,
# and by 9 us the pad differential of the first state stays within 0.1 uV of its level at 12 us (tt
# and slow_cold). The first state must be flat as the levels are, because every later one starts
# from it.
POWERED = 9e-6
HOLD = 3e-6
SETTLE_STEPS = (5e-9, 2.5e-9)
EDGE = 100e-9  # slow, so the switched HBTs pass through their states at the settling step
FLAT = 0.5e-3
STATES = ("zero_first", "one", "zero", "zero_bias", "zero_bias_tap")

# The zero level is read at the end of the power-up, whose state is the same, and the return to zero
# is held only until the bias comes on: the two zero readings differed by 0.09 uV at tt and 0.3 uV at
# slow_hot. The state with the tap on only seeds operating points, which a shorter hold serves as well.
# Each hold of 3 us costs about 600 time points at the 5 ns step.
SEED_HOLD = HOLD / 4
HOLDS = {"zero_first": POWERED, "one": HOLD, "zero": SEED_HOLD, "zero_bias": HOLD, "zero_bias_tap": SEED_HOLD}
LEVELS = {"one": "one", "zero": "zero_first", "zero_bias": "zero_bias"}
FLAT_STATES = tuple(LEVELS.values())
SHUNT = 1e9  # 2.5 nA at vcc, as in the lane


# CIRCUIT

def source(name, level_high, level_low, edges, ramp=SOURCE_RAMP):
    """Predriver input pair from the mux4 Thevenin, at zero until the edges, given as (time, new bit)."""
    lines = []
    swing = level_high - level_low
    for side, static, sign in (("p", level_low, 1), ("n", level_high, -1)):
        times, steps, level = [0.0], [0.0], 0.0
        for time, bit in edges:
            times += [time - ramp / 2, time + ramp / 2]
            steps += [level, sign * swing * bit]
            level = sign * swing * bit
        step = pwl(times, steps) if edges else "0"
        lines += [f"vd{name}{side} d{name}{side} 0 {static:.4f}",
                  f"ve{name}{side} s{name}{side} d{name}{side} {step}",
                  f"rs{name}{side} s{name}{side} {name}{side} {SOURCE_OHM}"]
    return lines


def circuit(env, mod, tap, bias_on, load, main_edges=(), tap_edges=()):
    vdd, vcc = env["vdd"], env["vcc"]
    high, low = vcc, vcc - SOURCE_SWING
    lines = [f"* output path {env['corner']}", includes(env)]
    if load == "channel":
        lines.append(f".include {ROOT}/benches/channel_ladder.sp")
    lines += ["", "* Gear integration, as in the lane: the trapezoidal rule stops at the first edge.",
              ".options method=gear", f".options rshunt={SHUNT:g}", "",
              "* SUPPLIES", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iiref vdd iref 100u", "",
              "* OUTPUT PATH",
              "Xbias iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq",
              "+ ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd bias_gen",
              "Xprem mainp mainn mp mn ibq_prem vcc gnd predriver",
              "Xpret tapp tapn tp tn ibq_pret vcc gnd predriver",
              "Xout mp mn tp tn tmain ttap outp outn ibq_out vcc gnd output_stage",
              "Xtail mod0 mod1 mod2 mod3 tap0 tap1 tap2 tmain ttap ibn_tail vdd gnd tail_dac",
              "Xbdac bias0 bias1 bias2 bias3 bias_en outp ibn_bias vcc vdd gnd bias_dac",
              "Xesdp outp vcc gnd pad_esd", "Xesdn outn vcc gnd pad_esd", "",
              "* DATA FROM THE MUX4 THEVENIN"]
    lines += source("main", high, low, main_edges)
    lines += source("tap", high, low, tap_edges)

    lines += ["", "* CODES"]
    codes = {"mod": bits_of(mod, 4), "tap": bits_of(tap, 3), "bias": bits_of(BIAS_CODE, 4)}
    for bus, values in codes.items():
        for index, bit in enumerate(values):
            lines.append(f"v{bus}{index} {bus}{index} 0 {vdd * bit:.4f}")
    lines.append(f"vbias_en bias_en 0 {vdd if bias_on else 0:.4f}")

    lines.append("")
    if load == "channel":
        lines += ["* CHANNEL AND FAR END",
                  "Xflexp outp farp gnd flex50", "Xflexn outn farn gnd flex50",
                  "Xesdfarp farp vcc gnd pad_esd", "Xesdfarn farn vcc gnd pad_esd",
                  "rfarp farp vcc 50", "rfarn farn vcc 50"]
    elif load == "ports":
        lines += ["* MEASUREMENT PORTS",
                  "* Each port holds its pad at vcc through 50 ohm, the DC load the far end gives.",
                  "vportp portp 0 {vcc}", f"rportp portp outp {PORT_OHM}",
                  "vportn portn 0 {vcc}", f"rportn portn outn {PORT_OHM}"]
    else:
        raise SimError(f"unknown load {load!r}")
    return lines


def run(folder, name, lines, control):
    deck = lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + control
    deck += [f"echo \"{name}_done\"", ".endc", ".end", ""]
    text = run_ngspice("\n".join(deck), folder, name)
    if f"{name}_done" not in text:
        raise SimError(f"{name}: ngspice stopped before the end of its run")
    return text


# SETTLING RUN

def state_time(state):
    """End of the state's hold."""
    return sum(HOLDS[name] for name in STATES[:STATES.index(state) + 1])


def settle_deck(env, mod, step=SETTLE_STEPS[0]):
    """The path from power-up through every state, each change made just after the previous state's end."""
    vdd, vcc = env["vdd"], env["vcc"]
    lines = powered_up(circuit(env, mod, 0, False, "channel"))
    edges = [(state_time("zero_first") + EDGE, 1), (state_time("one") + EDGE, 0)]
    data = {line.split()[0]: line for line in source("main", vcc, vcc - SOURCE_SWING, edges, EDGE)}
    enable = state_time("zero") + EDGE / 2
    tap = state_time("zero_bias") + EDGE / 2
    steps = {"vemainp": data["vemainp"], "vemainn": data["vemainn"],
             "vbias_en": f"vbias_en bias_en 0 {pwl([0, enable, enable + EDGE], [0, 0, vdd])}"}
    for index in range(3):
        steps[f"vtap{index}"] = f"vtap{index} tap{index} 0 {pwl([0, tap, tap + EDGE], [0, 0, vdd])}"
    lines = [steps.get(line.split()[0], line) if line.strip() else line for line in lines]
    stop = state_time(STATES[-1])
    return lines, ["option interp", f"tran {HOLD / 4 * 1e9:g}n {stop * 1e9:g}n 0 {step * 1e9:g}n uic",
                   "wrdata settle.txt all"]


def read_rows(path):
    """Every row of a wrdata file by its first column; a repeated column name keeps its last copy."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SimError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append(dict(zip(names, (float(field) for field in fields))))
        except ValueError:
            raise SimError(f"{path}:{number}: not a number row") from None
    return rows


def row_at(rows, time, tolerance=1e-9):
    for row in rows:
        if abs(row["time"] - time) <= tolerance:
            return row
    raise SimError(f"no saved point at {time * 1e6:.3f} us")


def settled_states(rows):
    """Pad differential and node voltages at the end of each hold, levels checked flat over its last quarter."""
    states = {}
    for state in STATES:
        end = row_at(rows, state_time(state))
        before = row_at(rows, state_time(state) - HOLD / 4)
        if not {"outp", "outn"} <= set(end):
            raise SimError("the settling run saved no pad voltages")
        level = end["outp"] - end["outn"]
        earlier = before["outp"] - before["outn"]
        if not np.isfinite(level) or (state in FLAT_STATES and abs(level - earlier) > FLAT):
            raise SimError(f"pad differential in state {state} moves {abs(level - earlier) * 1e3:.2f} mV "
                           f"over the last {HOLD / 4 * 1e9:.0f} ns of its hold")
        states[state] = (level, end)
    return states


def settle(env, folder, mod):
    """Settled states, and the step of the run that gave them."""
    for step in SETTLE_STEPS:
        lines, control = settle_deck(env, mod, step)
        try:
            run(folder, "settle", lines, control)
        except SimError:
            continue
        return settled_states(read_rows(folder / "settle.txt")), step
    raise SimError(f"no settling run with a step of {', '.join(f'{step * 1e9:g} ns' for step in SETTLE_STEPS)}")


def seeds(row, channel):
    """Nodesets from a saved row, less the channel's nodes for a deck without it."""
    far = ("xflexp.", "xflexn.", "xesdfarp.", "xesdfarn.", "farp", "farn")
    return nodesets({name: value for name, value in row.items() if channel or not name.startswith(far)})


def pad_levels(states):
    return {level: states[state][0] for level, state in LEVELS.items()}


# RETURN LOSS

def return_loss_control():
    """Two AC runs, one port driven in each."""
    points = int(round((RL_STOP - RL_START) / RL_STEP)) + 1
    lines = []
    for port, (drive_p, drive_n) in (("p", (1, 0)), ("n", (0, 1))):
        lines += [f"alter @vportp[acmag] = {drive_p}", f"alter @vportn[acmag] = {drive_n}",
                  f"ac lin {points} {RL_START:g} {RL_STOP:g}",
                  "let outp_re = real(v(outp))", "let outp_im = imag(v(outp))",
                  "let outn_re = real(v(outn))", "let outn_im = imag(v(outn))",
                  f"wrdata rl_{port}.txt outp_re outp_im outn_re outn_im"]
    return lines


def differential_return_loss(drive_p, drive_n):
    """Return loss (dB) of Sdd11 from pad voltages with a 1 V source behind each 50 ohm port in turn.

    drive_p and drive_n are (v(outp), v(outn)) complex arrays with port p or port n driven.
    """
    s11 = 2 * drive_p[0] - 1
    s21 = 2 * drive_p[1]
    s12 = 2 * drive_n[0]
    s22 = 2 * drive_n[1] - 1
    sdd11 = (s11 - s12 - s21 + s22) / 2
    with np.errstate(divide="ignore"):
        return -20 * np.log10(np.abs(sdd11))


def band_worst(freq, loss_db, low, high):
    freq = np.asarray(freq, dtype=float)
    loss_db = np.asarray(loss_db, dtype=float)
    if freq.shape != loss_db.shape or freq.size == 0:
        raise SimError("return loss and frequency arrays differ or are empty")
    if not np.all(np.isfinite(freq)) or np.any(np.isnan(loss_db)):
        raise SimError("return loss holds a value that is not a number")
    tolerance = 1e-6 * high
    if freq.min() > low + tolerance or freq.max() < high - tolerance:
        raise SimError(f"sweep {freq.min():g}-{freq.max():g} Hz does not cover {low:g}-{high:g} Hz")
    inside = (freq >= low - tolerance) & (freq <= high + tolerance)
    return float(loss_db[inside].min())


def read_ac(path):
    columns = ["frequency", "outp_re", "outp_im", "outn_re", "outn_im"]
    table = measure.read_wrdata(path, columns)
    outp = table["outp_re"] + 1j * table["outp_im"]
    outn = table["outn_re"] + 1j * table["outn_im"]
    return table["frequency"], (outp, outn)


def return_loss(env, folder, mod, states):
    """Worst differential return loss over both bands, with the main path static at zero and the bias on.

    In that state outp carries the switched current, its cascode and the bias DAC at once.
    """
    lines = circuit(env, mod, 0, True, "ports")
    run(folder, "return_loss", lines + seeds(states["zero_bias"][1], False), return_loss_control())
    freq, drive_p = read_ac(folder / "rl_p.txt")
    freq_n, drive_n = read_ac(folder / "rl_n.txt")
    if freq.shape != freq_n.shape or np.any(freq != freq_n):
        raise SimError("the two port runs have different frequency points")
    loss = differential_return_loss(drive_p, drive_n)
    return {"return_loss_db": band_worst(freq, loss, RL_START, RL_BAND),
            "return_loss_6g4_db": band_worst(freq, loss, RL_START, RL_STOP), "frequency": freq, "loss_db": loss}


# PULSE RESPONSES

def pulse_control(stop, name):
    return [f"tran {PULSE_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {PULSE_STEP * 1e12:g}p",
            f"wrdata {name}.txt v(farp) v(farn)"]


def far_pulse(time, far, start, quiet_until, step=SAMPLE_STEP, flat=1e-3):
    """Far-end differential from start on a uniform grid, less its level before the pulse arrives."""
    time = np.asarray(time, dtype=float)
    far = np.asarray(far, dtype=float)
    if not time[0] <= start < quiet_until < time[-1]:
        raise SimError(f"pulse window {start:g}-{quiet_until:g} s is outside the run {time[0]:g}-{time[-1]:g} s")
    quiet = far[time <= quiet_until]
    if quiet.max() - quiet.min() > flat:
        raise SimError(f"far end moves by {(quiet.max() - quiet.min()) * 1e3:.2f} mV before the pulse arrives")
    baseline = float(quiet.mean())
    grid = start + np.arange(int((time[-1] - start) / step) + 1) * step
    return baseline, np.interp(grid, time, far) - baseline


def aligned(main, tap, step=SAMPLE_STEP, lead=LEAD):
    """Both responses cut at the same sample, a lead before the main response first reaches 1 % of its peak."""
    main = np.asarray(main, dtype=float)
    tap = np.asarray(tap, dtype=float)
    if main.shape != tap.shape or main.ndim != 1:
        raise SimError("main and tap responses are not on one time grid")
    if main.max() <= 0 or main.max() < -main.min():
        raise SimError("the main pulse does not rise at the far end (swapped polarity?)")
    if tap.min() >= 0 or -tap.min() < tap.max():
        raise SimError("the tap pulse does not subtract at the far end (swapped polarity?)")
    first = int(np.argmax(np.abs(main) >= 0.01 * main.max()))
    cut = max(0, first - int(round(lead / step)))
    return main[cut:], tap[cut:], cut * step


def channel_delay():
    match = re.search(r"delay ([0-9.]+) ps", (ROOT / "benches" / "channel_ladder.sp").read_text())
    if not match:
        raise SimError("benches/channel_ladder.sp states no delay")
    return float(match.group(1)) * 1e-12


def pulse_run(env, folder, name, mod, tap, row):
    edges = [(PULSE_START, 1), (PULSE_START + UI, 0)]
    if tap == 0:
        lines = circuit(env, mod, 0, True, "channel", main_edges=edges)
    else:
        lines = circuit(env, mod, tap, True, "channel", tap_edges=edges)
    run(folder, name, lines + seeds(row, True), pulse_control(PULSE_START + PULSE_SPAN, name))
    wave = measure.read_wrdata(folder / f"{name}.txt", ["time", "v(farp)", "v(farn)"])
    far = wave["v(farp)"] - wave["v(farn)"]
    quiet_until = PULSE_START + 0.8 * channel_delay()
    return far_pulse(wave["time"], far, PULSE_START, quiet_until)


def pulses(env, folder, mod, states):
    main_baseline, main = pulse_run(env, folder, "pulse_main", mod, 0, states["zero_bias"][1])
    tap_baseline, tap = pulse_run(env, folder, "pulse_tap", mod, TAP_FULL, states["zero_bias_tap"][1])
    main, tap, cut = aligned(main, tap)
    figures = {"pulse_main_peak_mv": main.max() * 1e3, "pulse_tap_peak_mv": tap.min() * 1e3,
               "pulse_main_baseline_mv": main_baseline * 1e3, "pulse_tap_baseline_mv": tap_baseline * 1e3,
               "pulse_start_ps": (PULSE_START + cut) * 1e12}
    return {"dt_s": SAMPLE_STEP, "main_v": main, "tap_v": tap}, figures
