import re

import numpy as np
from scipy.optimize import least_squares

from benches import measure as waveforms
from benches.sim import SimError, bits_of, includes, run_folder, run_ngspice

WORD_S = 2 / 265.625e6
EDGE_0_100 = 50e-12
FIRST_EDGE = 1e-9
PAD_RESISTANCE = 25.0   # back termination in parallel with the line
PAD_DROP = 0.3          # pad level below vcc in training
LSB = 2e-3
CODES = 64
MID_CODE = 32

# TRIP SEARCH
# Every code's DAC output comes from a DC sweep. The trip point against that output is searched at
# every eighth code and joined linearly, because one decision costs about 0.8 CPU s. Code 32 and
# the quarter codes are bisected over their whole window. The other codes are predicted from the
# trips beside them and first tried just either side of the prediction, and only a miss bisects
# the rest of the window. A trip in the outer eighth of a window fails, so a bend in the law cannot
# hide at a window edge.
TRIP_GAIN_GUESS = 0.47  # trip against DAC output
MID_WINDOW = 32e-3
MID_STEPS = 10
QUARTER_WINDOW = 12e-3
QUARTER_STEPS = 8
PREDICTED_WINDOW = 12e-3
BRACKET = 0.5e-3
BRACKET_STEPS = 3
MISS_STEPS = 7
EDGE_FRACTION = 1 / 8
DECISION_STOP = FIRST_EDGE + 5.5e-9  # in the reset phase, where the hold latch has the decision
# A decision run rests at its operating point until the clock's first edge, so the search deck moves
# that edge and the end of each run 0.8 ns earlier: the decision is the same, and each run takes
# about 15 time points fewer.
SEARCH_EDGE = 0.2e-9
SEARCH_STOP = DECISION_STOP - (FIRST_EDGE - SEARCH_EDGE)
DECISION_STEP = 20e-12
DECISION_MAX_STEP = 100e-12

# SENSE CASES
# Pad levels at both ends of the range the lane gives, and with the bias pulling outp down.
SENSE_MARGIN = 10e-3
BIAS_SHIFT = 0.265
CM_SPAN = 0.35

# THRESHOLD STEP
# The logic's register changes thr a flip-flop delay after the word clock edge. The step is the
# first and largest of the search, and the input sits 1 mV (about half an LSB) past the new
# threshold.
STEP_CASES = ((32, 48), (32, 16))
STEP_MARGIN = LSB / 2
STEP_EDGE = 2
CLOCK_TO_Q = 0.25e-9
STEP_WORDS = 6
SAMPLE_DELAY = 1e-9  # the flip-flop output is read this long after each edge, the run's end after the last

# RC STEP
RC_STEP = 86e-3
RC_SETTLE = 0.5e-3
RC_START = 10e-9
RC_STOP = 1.6e-6


# SHARED BLOCKS
# agauss draws mismatch in instance order, so a device's sample depends on every instance placed
# before it. Each deck of one sample places its instances in this order and stops where it has no
# more, so thr_dac, its buffers, the comparator, rc_avg and the pads' ESD get the same devices in
# every deck that holds them. The search deck checks the thr_dac law of the sweep at CHECK_CODES,
# within the 1 uV that the results print and the comparator's gate leakage.
SHARED_ORDER = (("Xthr", "thr_dac"),) + tuple((f"Xthrbuf{index}", "sg13g2_buf_2") for index in range(6)) + (
    ("Xcmp", "comparator"), ("Xrc", "rc_avg"), ("Xesdp", "pad_esd"), ("Xesdn", "pad_esd"),
    ("Xsample", "sg13g2_dfrbp_1"))
CHECK_CODES = (0, MID_CODE, CODES - 1)
CHECK_TOLERANCE = 10e-6

RESULTS = "results.txt"  # echo lines go to a file, because ngspice warnings on stderr can split a log line


class MonitorError(RuntimeError):
    pass


# DECKS

def _bench(env, thr_sources, diff=0.0, first_edge=FIRST_EDGE):
    vdd, vcc = env["vdd"], env["vcc"]
    cm = vcc - PAD_DROP
    lines = [f"* monitor {env['corner']}", includes(env), "",
             "* Gear integration and a 10 Gohm shunt on every node: without them a slow regeneration",
             "* close to the trip point stopped with 'timestep too small'.",
             ".options method=gear rshunt=1e10", "",
             "* SUPPLIES",
             "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vbench bench 0 {vdd}", "",
             "* SHARED BLOCKS IN ONE ORDER"]
    lines += _shared_blocks(with_sample=True)
    lines += ["",
              "* PADS THROUGH THE OUTPUT IMPEDANCE",
              "* The pad and ESD capacitance is part of the source. Without it the 25 ohm pad node had a",
              "* 50 fs time constant, and a slow regeneration stopped with 'timestep too small'.",
              f"vpadp padp_src 0 {cm + diff / 2:.6f}", f"vpadn padn_src 0 {cm - diff / 2:.6f}",
              f"rpadp padp_src padp {PAD_RESISTANCE:g}", f"rpadn padn_src padn {PAD_RESISTANCE:g}", "",
              "* THRESHOLD CODE"]
    lines += [f"vthr{index} thrs{index} 0 {source}" for index, source in enumerate(thr_sources)]
    lines += ["",
              "* WORD CLOCK THROUGH 50 OHM",
              f"vckw ckw_src 0 PULSE(0 {vdd} {(first_edge - EDGE_0_100 / 2) * 1e12:.3f}p "
              f"{EDGE_0_100 * 1e12:.1f}p {EDGE_0_100 * 1e12:.1f}p {(WORD_S / 2 - EDGE_0_100) * 1e12:.3f}p "
              f"{WORD_S * 1e12:.3f}p)",
              "rckw ckw_src ckw 50", ""]
    return lines


def _shared_blocks(count=None, with_sample=False):
    """Instance lines of the shared blocks, the first count of them (all but the flip-flop by default)."""
    lines = {"Xthr": "Xthr thr0 thr1 thr2 thr3 thr4 thr5 thp thn vcc vdd 0 thr_dac",
             "Xcmp": "Xcmp avgp avgn thp thn ckw cmp vcc vdd 0 comparator",
             "Xrc": "Xrc padp padn avgp avgn 0 rc_avg",
             "Xesdp": "Xesdp padp vcc 0 pad_esd", "Xesdn": "Xesdn padn vcc 0 pad_esd",
             "Xsample": "Xsample sampled sampled_b ckw cmp bench bench 0 sg13g2_dfrbp_1"}
    lines.update({f"Xthrbuf{index}": f"Xthrbuf{index} thr{index} thrs{index} bench 0 sg13g2_buf_2"
                  for index in range(6)})
    if count is None:
        count = len(SHARED_ORDER) - (0 if with_sample else 1)
    return [lines[name] for name, _ in SHARED_ORDER[:count]]


def shared_order(deck):
    """Instances of a deck, which must be the first ones of SHARED_ORDER, in that order."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found.append((words[0], words[-1]))
    if found != list(SHARED_ORDER[:len(found)]):
        raise MonitorError(f"deck instances {[name for name, _ in found]} do not start the shared order "
                           f"{[name for name, _ in SHARED_ORDER]}")
    return found


def _set_code(code, vdd):
    return [f"alter vthr{index} dc = {vdd * bit:g}" for index, bit in enumerate(bits_of(code, 6))]


def _decision_at(cm, level, tag, stop=DECISION_STOP):
    return ["setplot const", f"let level = {level}",
            f"let padp = {cm:.6f} + const.level / 2", f"let padn = {cm:.6f} - const.level / 2",
            "set padpvalue = \"$&padp\"", "set padnvalue = \"$&padn\"",
            "alter vpadp dc = $padpvalue", "alter vpadn dc = $padnvalue",
            f"tran {DECISION_STEP * 1e12:g}p {stop * 1e9:g}n 0 {DECISION_MAX_STEP * 1e12:g}p",
            "let points = length(v(cmp))",
            "let const.decision = v(cmp)[points - 1]",
            f"echo \"{tag} $&const.level $&const.decision\" >> {RESULTS}",
            "destroy all"]


def dac_deck(env):
    vdd = env["vdd"]
    lines = [f"* thr_dac sweep {env['corner']}", includes(env), "",
             "* The search deck's shunt on every node, so that both decks solve one thr_dac.",
             ".options rshunt=1e10", "",
             "* SUPPLIES", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vbench bench 0 {vdd}", "",
             "* SHARED BLOCKS IN ONE ORDER"]
    lines += _shared_blocks(7)
    lines += ["", "* THRESHOLD CODE THROUGH KIT BUFFERS"]
    lines += [f"vthr{index} thrs{index} 0 0" for index in range(6)]
    lines += ["", ".control", "set num_threads=1"]
    for code in range(CODES):
        lines += _set_code(code, vdd)
        lines += ["op", "let split = v(thp) - v(thn)", f"echo \"dac {code} $&split\" >> {RESULTS}", "destroy all"]
    lines += [f"echo \"dac_done\" >> {RESULTS}", ".endc", ".end", ""]
    return "\n".join(lines)


def search_deck(env, dac):
    vdd, vcc = env["vdd"], env["vcc"]
    cm = vcc - PAD_DROP
    lines = _bench(env, ["0"] * 6, first_edge=SEARCH_EDGE) + _nodesets(env)
    lines += [".control", "set num_threads=1"]

    lines.append("* THRESHOLD LAW AGAINST THE SWEEP")
    for code in CHECK_CODES:
        lines += _set_code(code, vdd)
        lines += ["op", "let split = v(thp) - v(thn)", f"echo \"check {code} $&split\" >> {RESULTS}", "destroy all"]

    lines += ["setplot const", "let decision = -1"]
    lines.append("* TRIP SEARCH")
    for code, (centre, window, steps) in search_plan(dac).items():
        lines += _set_code(code, vdd) + _search(code, centre, window, steps, cm, vdd, SEARCH_STOP)

    lines.append("* SENSE AT THE ENDS OF THE PAD RANGE")
    for index, (cm_case, diff, code, _) in enumerate(sense_cases(vcc)):
        lines += _set_code(code, vdd) + _decision_at(cm_case, f"(const.trip32 + ({diff:.6f}))", f"sense {index}",
                                                       SEARCH_STOP)
    lines += [f"echo \"search_done\" >> {RESULTS}", ".endc", ".end", ""]
    return "\n".join(lines)


def _search(code, centre, window, steps, cm, vdd, stop=DECISION_STOP):
    lines = ["setplot const", f"let centre = {centre}",
             f"let edgelow = const.centre - {window:.6f}", f"let edgehigh = const.centre + {window:.6f}",
             f"echo \"window {code} $&const.edgelow $&const.edgehigh\" >> {RESULTS}"]
    if steps is None:
        lines += [f"let low = const.centre - {BRACKET:.6f}", f"let high = const.centre + {BRACKET:.6f}",
                  f"let steps = {BRACKET_STEPS}"]
        lines += _decision_at(cm, "const.low", f"search {code}", stop)
        lines += [f"if const.decision > {vdd / 2:g}",
                  "let const.high = const.low", "let const.low = const.edgelow", f"let const.steps = {MISS_STEPS}",
                  "else"]
        lines += _decision_at(cm, "const.high", f"search {code}", stop)
        lines += [f"if const.decision < {vdd / 2:g}",
                  "let const.low = const.high", "let const.high = const.edgehigh", f"let const.steps = {MISS_STEPS}",
                  "end", "end"]
    else:
        lines += ["let low = const.edgelow", "let high = const.edgehigh", f"let steps = {steps}"]

    lines += ["setplot const", "let step = 0", "while const.step < const.steps",
              "let middle = (const.low + const.high) / 2"]
    lines += _decision_at(cm, "const.middle", f"search {code}", stop)
    lines += [f"if const.decision > {vdd / 2:g}",
              "let const.high = const.middle",
              "else",
              "let const.low = const.middle",
              "end",
              "let const.step = const.step + 1",
              "end",
              f"echo \"trip {code} $&const.low $&const.high\" >> {RESULTS}",
              "setplot const", f"let trip{code} = (const.low + const.high) / 2"]
    return lines


def search_plan(dac):
    """Centre, half width and bisection steps of each code's search, in the order they run.

    Steps of None mark a search that starts with a bracket around its predicted trip."""
    dac = _dac_law(dac)

    def guess(code):
        return f"(const.trip{MID_CODE} + {TRIP_GAIN_GUESS * (dac[code] - dac[MID_CODE]):.7f})"

    def line(code, first, second):
        weight = (dac[code] - dac[first]) / (dac[second] - dac[first])
        return f"(const.trip{first} + {weight:.7f} * (const.trip{second} - const.trip{first}))"

    return {
        MID_CODE: ("0", MID_WINDOW, MID_STEPS),
        16: (guess(16), QUARTER_WINDOW, QUARTER_STEPS),
        48: (guess(48), QUARTER_WINDOW, QUARTER_STEPS),
        24: (line(24, 16, 32), PREDICTED_WINDOW, None),
        40: (line(40, 32, 48), PREDICTED_WINDOW, None),
        8: (line(8, 16, 24), PREDICTED_WINDOW, None),
        56: (line(56, 40, 48), PREDICTED_WINDOW, None),
        0: (line(0, 8, 16), PREDICTED_WINDOW, None),
        63: (line(63, 48, 56), PREDICTED_WINDOW, None),
    }


def _nodesets(env):
    # Start the latches in a definite state, so every transient finds its operating point directly.
    vdd, vcc = env["vdd"], env["vcc"]
    average = 0.8 * (vcc - PAD_DROP)
    high = {"xcmp.qb", "xcmp.op", "xcmp.on", "xcmp.xp", "xcmp.xn", "xcmp.lsa"}
    low = {"xcmp.q", "xcmp.ck", "xcmp.lsb", "xcmp.opb", "xcmp.onb"}
    lines = [f".nodeset v({node})={vcc:g}" for node in sorted(high)]
    lines += [f".nodeset v({node})=0" for node in sorted(low)]
    lines += [".nodeset v(cmp)=0 v(xcmp.dq)=0", f".nodeset v(xcmp.cmp_b)={vdd:g}"]
    lines += [f".nodeset v({node})={average:.4f}" for node in ("avgp", "avgn", "thp", "thn")]
    return lines + [""]


def sense_cases(vcc):
    """(pad common mode, pad differential less the offset, thr code, expected cmp)."""
    cases = []
    for cm in (vcc - PAD_DROP - CM_SPAN, min(vcc - PAD_DROP + CM_SPAN, vcc)):
        cases.append((cm, SENSE_MARGIN, MID_CODE, 1))
        cases.append((cm, -SENSE_MARGIN, MID_CODE, 0))
        cases.append((cm - BIAS_SHIFT / 2, -BIAS_SHIFT, 0, 0))
    return cases


def step_deck(env, start, end, diff):
    vdd = env["vdd"]
    change = FIRST_EDGE + STEP_EDGE * WORD_S + CLOCK_TO_Q
    sources = []
    for first, second in zip(bits_of(start, 6), bits_of(end, 6)):
        sources.append(f"PWL(0 {vdd * first:g} {change * 1e12:.3f}p {vdd * first:g} "
                       f"{(change + EDGE_0_100) * 1e12:.3f}p {vdd * second:g})")
    lines = _bench(env, sources, diff) + _nodesets(env)
    stop = FIRST_EDGE + (STEP_WORDS - 1) * WORD_S + SAMPLE_DELAY + EDGE_0_100
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {DECISION_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {DECISION_MAX_STEP * 1e12:g}p",
              "wrdata step.txt v(ckw) v(cmp) v(sampled)", f"echo \"step_done\" >> {RESULTS}", ".endc", ".end", ""]
    return "\n".join(lines)


def rc_deck(env):
    vcc = env["vcc"]
    cm = vcc - PAD_DROP
    half = RC_STEP / 2
    rise = (RC_START + EDGE_0_100) * 1e12
    lines = [f"* rc_avg step {env['corner']}", includes(env), "",
             "* PADS THROUGH THE OUTPUT IMPEDANCE",
             f"vpadp padp_src 0 PWL(0 {cm:.6f} {RC_START * 1e12:.3f}p {cm:.6f} {rise:.3f}p {cm + half:.6f})",
             f"vpadn padn_src 0 PWL(0 {cm:.6f} {RC_START * 1e12:.3f}p {cm:.6f} {rise:.3f}p {cm - half:.6f})",
             f"rpadp padp_src padp {PAD_RESISTANCE:g}", f"rpadn padn_src padn {PAD_RESISTANCE:g}",
             "",
             "* COMPARATOR LOAD",
             "* The comparator is held in reset, so its input pair loads the average without kickback.",
             "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vbench bench 0 {vdd}", "vckw ckw 0 0"]
    lines += [f"vthr{index} thrs{index} 0 {env['vdd'] * bit:g}" for index, bit in enumerate(bits_of(MID_CODE, 6))]
    lines += ["", "* SHARED BLOCKS IN ONE ORDER"] + _shared_blocks() + ["",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1n {RC_STOP * 1e9:g}n 0 2n",
              "let pad = v(padp) - v(padn)", "let average = v(avgp) - v(avgn)",
              "wrdata rc_step.txt pad average", f"echo \"rc_done\" >> {RESULTS}", ".endc", ".end", ""]
    return "\n".join(lines)


# PARSING

def parse_dac(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^dac (\d+) (\S+)\s*$", line)
        if match:
            code = int(match.group(1))
            if code in values:
                raise MonitorError(f"DAC code {code} reported twice")
            values[code] = _number(match.group(2), line)
    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise MonitorError(f"DAC sweep misses codes {missing[:8]}")
    return [values[code] for code in range(CODES)]


def parse_search(text, codes, vdd):
    """Trip point of each code: the middle of the last interval of a search that saw both answers,
    away from the ends of its window."""
    decisions, trips, windows = {}, {}, {}
    for line in text.splitlines():
        match = re.match(r"^(search|trip|window) (\d+) (\S+) (\S+)\s*$", line)
        if not match:
            continue
        kind, code = match.group(1), int(match.group(2))
        if kind == "search":
            decisions.setdefault(code, []).append(_decided(match.group(4), vdd, line))
        else:
            pair = (_number(match.group(3), line), _number(match.group(4), line))
            (trips if kind == "trip" else windows)[code] = pair
    result = {}
    for code in codes:
        if code not in decisions or code not in trips or code not in windows or len(decisions[code]) < 2:
            raise MonitorError(f"trip search of code {code} is incomplete")
        if len(set(decisions[code])) < 2:
            raise MonitorError(f"code {code}: the trip point is outside the search window")
        low, high = trips[code]
        if not low < high:
            raise MonitorError(f"code {code}: search ended with low {low} not below high {high}")
        edge_low, edge_high = windows[code]
        margin = EDGE_FRACTION * (edge_high - edge_low)
        trip = (low + high) / 2
        if not edge_low + margin < trip < edge_high - margin:
            raise MonitorError(f"code {code}: trip {trip * 1e3:.2f} mV is at the edge of its search window "
                               f"{edge_low * 1e3:.2f} to {edge_high * 1e3:.2f} mV")
        result[code] = trip
    return result


def parse_check(text):
    """thr_dac split at each check code of the search deck."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^check (\d+) (\S+)\s*$", line)
        if match:
            code = int(match.group(1))
            if code in values:
                raise MonitorError(f"check code {code} reported twice")
            values[code] = _number(match.group(2), line)
    missing = [code for code in CHECK_CODES if code not in values]
    if missing:
        raise MonitorError(f"the search deck did not check the threshold at codes {missing}")
    return values


def check_law(dac, checked):
    """Largest difference between the sweep and the search deck's thr_dac; beyond the tolerance the
    two decks hold different devices."""
    dac = _dac_law(dac)
    difference = max(abs(value - dac[code]) for code, value in checked.items())
    if difference > CHECK_TOLERANCE:
        raise MonitorError(f"thr_dac differs by {difference * 1e6:.1f} uV between the sweep and the search deck")
    return float(difference)


def parse_sense(text, count, vdd):
    decisions = {}
    for line in text.splitlines():
        match = re.match(r"^sense (\d+) (\S+) (\S+)\s*$", line)
        if match:
            decisions[int(match.group(1))] = _decided(match.group(3), vdd, line)
    missing = [index for index in range(count) if index not in decisions]
    if missing:
        raise MonitorError(f"sense cases {missing} have no decision")
    return [decisions[index] for index in range(count)]


def _number(field, line):
    try:
        value = float(field)
    except ValueError as error:
        raise MonitorError(f"not a number in {line!r}") from error
    if not np.isfinite(value):
        raise MonitorError(f"non-finite value in {line!r}")
    return value


def _decided(field, vdd, line):
    value = _number(field, line)
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MonitorError(f"undecided level {value} V in {line!r}")


# MEASUREMENTS

def _dac_law(dac):
    dac = np.asarray(dac, dtype=float)
    if len(dac) != CODES:
        raise MonitorError(f"DAC sweep has {len(dac)} codes, not {CODES}")
    if not np.all(np.isfinite(dac)) or np.any(np.diff(dac) <= 0):
        raise MonitorError("the DAC output is not monotonic")
    return dac


def thresholds(dac, trips):
    """Trip points of every code, from the DAC sweep and the trips searched at a few codes."""
    dac = _dac_law(dac)
    if MID_CODE not in trips or len(trips) < 2:
        raise MonitorError("the trip search needs code 32 and at least one other code")
    codes = sorted(trips)
    splits = dac[codes]
    levels = np.array([trips[code] for code in codes])
    slope_low = (levels[1] - levels[0]) / (splits[1] - splits[0])
    slope_high = (levels[-1] - levels[-2]) / (splits[-1] - splits[-2])
    trip = np.interp(dac, splits, levels)
    below, above = dac < splits[0], dac > splits[-1]
    trip[below] = levels[0] + slope_low * (dac[below] - splits[0])
    trip[above] = levels[-1] + slope_high * (dac[above] - splits[-1])
    offset = float(trips[MID_CODE])
    return [float(value - offset) for value in trip], offset


def step_ratios(threshold):
    """Smallest and largest step of one code against the mean step over the range."""
    threshold = np.asarray(threshold, dtype=float)
    if len(threshold) != CODES or not np.all(np.isfinite(threshold)):
        raise MonitorError(f"threshold law needs {CODES} finite codes")
    mean = (threshold[-1] - threshold[0]) / (CODES - 1)
    if mean <= 0:
        raise MonitorError("the threshold does not rise over the code range")
    ratios = np.diff(threshold) / mean
    return float(ratios.min()), float(ratios.max())


def two_poles(t, v):
    """Gain and two time constants of a step response that starts at t = 0."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 10 or len(t) != len(v) or np.any(np.diff(t) <= 0):
        raise MonitorError("step response too short or garbled")
    final = v[-1]
    if final == 0:
        raise MonitorError("step response has no final value")

    def model(parameters):
        gain, tau1, tau2 = parameters
        if abs(tau1 - tau2) < 1e-3 * tau1:
            tau2 = tau1 * (1 + 1e-3)
        shape = 1 - (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2)
        return gain * shape

    duration = t[-1]
    fit = least_squares(lambda p: (model(p) - v) / abs(final),
                        [final, duration / 20, duration / 60],
                        bounds=([-np.inf, duration / 1e4, duration / 1e4], [np.inf, duration, duration]))
    if not fit.success:
        raise MonitorError("two-pole fit failed")
    gain, tau1, tau2 = fit.x
    residual = np.max(np.abs(fit.fun))
    if residual > 0.02:
        raise MonitorError(f"step response is not two poles (worst residual {residual:.3f} of the step)")
    return float(gain), sorted([float(tau1), float(tau2)], reverse=True)


def settle_words(t, v, tolerance, word):
    """Word clocks after t = 0 until v stays within tolerance of its last value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(t) != len(v):
        raise MonitorError("settling trace too short or garbled")
    outside = np.nonzero(np.abs(v - v[-1]) > tolerance)[0]
    if len(outside) == 0:
        return 0
    last = outside[-1]
    if last >= len(t) - 2 or t[last + 1] > 0.5 * t[-1]:
        raise MonitorError("the step response does not settle within the run")
    return int(np.ceil(t[last + 1] / word))


def decisions_at_edges(t, clock, cmp, sampled, vdd, edges, word):
    """The comparator output just before each edge and the flip-flop output just after it."""
    before, after = [], []
    for edge in edges:
        time = FIRST_EDGE + edge * word
        if time + SAMPLE_DELAY > t[-1]:
            raise MonitorError(f"run ends before word clock edge {edge}")
        index = np.searchsorted(t, time)
        if not (clock[max(index - 5, 0)] < 0.5 * vdd < clock[min(index + 5, len(t) - 1)]):
            raise MonitorError(f"no rising word clock at edge {edge}")
        before.append(_level(np.interp(time - 0.3e-9, t, cmp), vdd, f"cmp before edge {edge}"))
        after.append(_level(np.interp(time + SAMPLE_DELAY, t, sampled), vdd, f"sampled cmp after edge {edge}"))
    return before, after


def _level(value, vdd, what):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MonitorError(f"{what} is undecided at {value:.3f} V")


def sense_result(trips, decided, expected):
    """1 when the trip rises with the code and every sense case decides as expected."""
    if len(decided) != len(expected):
        raise MonitorError("sense cases and decisions differ in number")
    ordered = sorted(trips)
    rising = all(trips[low] < trips[high] for low, high in zip(ordered, ordered[1:]))
    return int(rising and list(decided) == list(expected))


def step_result(before, after, expected):
    """Whether the decision after a threshold step is right at the next edge, and the latency."""
    changed = before[STEP_EDGE] != expected
    decided_next = changed and before[STEP_EDGE + 2] == expected
    return decided_next, latency(after, STEP_EDGE, expected)


def summarise_steps(steps):
    if not steps:
        raise MonitorError("no threshold step was run")
    return int(all(decided for decided, _ in steps)), max(words for _, words in steps)


def latency(sampled, change_edge, expected):
    """Word clocks from the edge that changes thr to the first sample that is right from then on."""
    for edge in range(change_edge, len(sampled)):
        if all(value == expected for value in sampled[edge:]):
            return edge - change_edge
    raise MonitorError("the sampled decision never settles to the new threshold")


# BENCH

def measure(env, folder, mismatch=False):
    folder = run_folder(folder)
    vdd, vcc = env["vdd"], env["vcc"]

    dac = parse_dac(_run(dac_deck(env), folder, "monitor_dac", "dac_done"))
    text = _run(search_deck(env, dac), folder, "monitor_search", "search_done")
    deck_difference = check_law(dac, parse_check(text))
    trips = parse_search(text, tuple(search_plan(dac)), vdd)
    threshold, offset = thresholds(dac, trips)
    ratio_min, ratio_max = step_ratios(threshold)
    cases = sense_cases(vcc)
    sense_ok = sense_result(trips, parse_sense(text, len(cases), vdd), [case[3] for case in cases])

    steps = []
    for start, end in STEP_CASES:
        expected = 0 if end > start else 1
        diff = trips[end] - STEP_MARGIN if expected == 0 else trips[end] + STEP_MARGIN
        _run(step_deck(env, start, end, diff), folder, f"monitor_step_{start}_{end}", "step_done")
        wave = waveforms.read_wrdata(folder / "step.txt", ["time", "v(ckw)", "v(cmp)", "v(sampled)"])
        before, after = decisions_at_edges(wave["time"], wave["v(ckw)"], wave["v(cmp)"], wave["v(sampled)"],
                                           vdd, range(STEP_WORDS), WORD_S)
        steps.append(step_result(before, after, expected))
    step_ok, latency_words = summarise_steps(steps)

    _run(rc_deck(env), folder, "monitor_rc", "rc_done")
    wave = waveforms.read_wrdata(folder / "rc_step.txt", ["time", "pad", "average"])
    after_step = wave["time"] >= RC_START
    t = wave["time"][after_step] - RC_START
    pad = wave["pad"][after_step]
    average = wave["average"][after_step] - wave["average"][0]
    _, taus = two_poles(t, average)
    gain = float(wave["average"][-1] - wave["average"][0]) / float(pad[-1] - wave["pad"][0])
    words = settle_words(t, average / gain, RC_SETTLE, WORD_S)

    return {"threshold_v": threshold, "offset_v": offset, "rc_gain": gain, "rc_tau_s": taus,
            "rc_settle_words": words, "sense_ok": sense_ok, "step_decided_next": step_ok,
            "latency_words": latency_words, "threshold_step_ratio_min": ratio_min,
            "threshold_step_ratio_max": ratio_max, "dac_split_v": dac, "trip_v": trips,
            "threshold_deck_difference_v": deck_difference}


def _run(deck, folder, name, done):
    shared_order(deck)
    results = folder / RESULTS
    results.unlink(missing_ok=True)
    try:
        run_ngspice(deck, folder, name)
    except SimError as error:
        raise MonitorError(str(error)) from error
    text = results.read_text() if results.exists() else ""
    if done not in text.splitlines():
        raise MonitorError(f"{name} stopped before its end, see {folder / name}.log")
    return text


# DESIGN RUN
# python3 -m benches.monitor CORNER [SEED] runs the measurement outside signoff, in
# build/monitor/CORNER (a SEED selects the corner's mismatch models and that seed). Without
# arguments it takes the environment that python3 -m benches.design CORNER monitor [--seed N] sets.

def design_run(corner=None, seed=None):
    from benches import design, sim

    if corner is not None:
        folder = sim.ROOT / "build" / "monitor" / (corner if seed is None else f"{corner}_seed{seed}")
        design.set_environment(corner, folder, seed)
    env = sim.environment()
    result = measure(env, env["dir"] / "work", mismatch=seed is not None)
    figures = {"offset_mv": result["offset_v"] * 1e3, "threshold_code0_mv": result["threshold_v"][0] * 1e3,
               "threshold_code63_mv": result["threshold_v"][63] * 1e3,
               "threshold_step_ratio_min": result["threshold_step_ratio_min"],
               "threshold_step_ratio_max": result["threshold_step_ratio_max"], "rc_gain": result["rc_gain"],
               "rc_tau_slow_ns": result["rc_tau_s"][0] * 1e9, "rc_tau_fast_ns": result["rc_tau_s"][1] * 1e9,
               "rc_settle_words": result["rc_settle_words"], "sense_ok": result["sense_ok"],
               "step_decided_next": result["step_decided_next"], "latency_words": result["latency_words"],
               "threshold_deck_difference_uv": result["threshold_deck_difference_v"] * 1e6,
               "dac_split_code32_mv": result["dac_split_v"][MID_CODE] * 1e3,
               "monitor_cpu_s": sim.child_cpu_seconds()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    import sys

    if len(sys.argv) not in (1, 2, 3):
        raise SystemExit("usage: python3 -m benches.monitor [CORNER [SEED]]")
    design_run(sys.argv[1] if len(sys.argv) > 1 else None, int(sys.argv[2]) if len(sys.argv) == 3 else None)
