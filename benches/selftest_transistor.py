import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benches import measure, monitor, output_path, selftest
from benches.sim import includes, pwl, run_folder, run_ngspice

# CODES AND PATTERNS
# The ends of the modulation range that the self-test is specified for. The patterns are written
# first sent bit first, as the logic sends them.
CODES = (0, 13)
PATTERNS = (("nine", "1111111110000000"), ("seven", "0001111111000000"))
UI = output_path.UI
PERIOD = 16 * UI

# PAD RUN
# Two operating points of the path hold the data at one and at zero at each code, for the model's
# levels there. A transient from the path held at zero then sends nine ones and then seven ones,
# PERIODS whole periods of each, with tap 0 and the bias off. The last period of each pattern is
# its waveform, and its mean must agree with the period before within PERIODIC on both pads. The
# difference of the pads still moves by about 0.34 mV (0.15 LSB) in the fourth period of nine ones
# at code 13, from the mean's step out of zero, and the bench prints that drift. A start from the
# data held at the crossing settled the periods sooner but is no state of the running slice: the
# swing inside a run of ones stayed 4.5 % above the held levels through the whole run at tt, which
# moved the code 13 reading by 2 LSB. rc_avg is left off the pads. It takes 0.1 % of the swing,
# and its 10 pF charging from the starting state would shift both pads for tens of ns, which no
# comparison of periods can see. The step is the largest that switched npn13G2 takes.
PATTERN_START = 0.2e-9
PERIODS = {"nine": 4, "seven": 3}
PAD_STEP = 3e-12
PERIODIC = 0.2e-3
LEVELS = "levels.txt"

# SEARCH RUN
# The pads are replayed into rc_avg from ideal sources, each holding its waveform's mean at time
# zero, so the operating point starts rc_avg in its settled state. One point a UI is kept, because
# every point is a breakpoint of the decision transients: 64 points a period cost 6.4 CPU s a
# decision at tt against 1.7 s with 16, for the same trip codes. Each decision is one transient
# from the previous threshold code. thr takes the new code a flip-flop delay after a word clock
# edge, and the comparator decides at the next edge, as in the logic's search.
# The logic's binary search ends on the highest code that decides high, so two adjacent codes
# that decide apart give its result. Each search starts at the code that the pads' mean predicts
# on the monitor's law, with thr settled there, and walks one code a decision until two adjacent
# codes have decided apart. A walk longer than SEARCH_LIMIT fails.
REPLAY_POINTS = 16
THR_CODES = 64
SEARCH_LIMIT = 8
THR_MIDDLE = 32
CLOCK_TO_Q = monitor.CLOCK_TO_Q
EDGE = monitor.EDGE_0_100
WORD_S = monitor.WORD_S
DECISION_STOP = WORD_S + 5.5e-9  # in the reset phase, where the hold latch has the decision
RESULTS = "results.txt"

# THRESHOLD LAW AT THE PADS' COMMON MODE
# The monitor bench measures the threshold law with the pads at vcc - 0.3 V, while the self-test
# holds them at the common mode that the code's tail current leaves, vcc - 0.05 V at code 0 and
# vcc - 0.16 V at code 13 (tt and slow_hot). The trip at LAW_CODES is searched again at each code's
# common mode in the monitor's own deck, and the model takes the law shifted by the difference,
# joined linearly between those codes. LAW_WINDOW either side of the monitor's trip holds the
# 1.1 mV shift seen at slow_hot more than three times over.
LAW_CODES = (16, 48)
LAW_WINDOW = 6e-3
LAW_STEPS = 8


class TransistorSelftestError(RuntimeError):
    pass



def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage)


# PAD RUN

def pattern_edges(sequence, start=PATTERN_START, first=0):
    """(time, new bit) of each data change for the patterns in turn, each given as (pattern, periods).

    A first level of None puts an edge on the first bit whatever it is."""
    edges, level, index = [], first, 0
    for pattern, periods in sequence:
        if not pattern or set(pattern) - {"0", "1"}:
            raise TransistorSelftestError(f"pattern {pattern!r} is not a string of 0 and 1")
        for bit in pattern * periods:
            if int(bit) != level:
                level = int(bit)
                edges.append((start + index * UI, level))
            index += 1
    return edges


def data_source(env, edges, ramp=output_path.SOURCE_RAMP):
    """The mux4 Thevenin pair of output_path.source, at zero until the first edge.

    Each step source's DC value gives the operating points their data level, and its PWL the
    transient's."""
    vcc = env["vcc"]
    swing = output_path.SOURCE_SWING
    lines = {}
    for side, static, sign in (("p", vcc - swing, 1), ("n", vcc, -1)):
        level = 0.0
        times, steps = [0.0], [level]
        for time, bit in edges:
            times += [time - ramp / 2, time + ramp / 2]
            steps += [level, sign * swing * bit]
            level = sign * swing * bit
        lines[f"vemain{side}"] = f"vemain{side} smain{side} dmain{side} dc 0 {pwl(times, steps)}"
    return lines


def path_lines(env, code, sources):
    lines = output_path.circuit(env, code, 0, False, "channel")
    lines = [sources.get(line.split()[0], line) if line.strip() else line for line in lines]
    if sum(line.split()[0] in sources for line in lines if line.strip()) != len(sources):
        raise TransistorSelftestError("the output path deck has no data source pair to replace")
    return lines


def level_deck(env, code, state, row):
    """An operating point of the path at the code with the data held at zero or one."""
    bit = {"zero": 0, "one": 1}[state]
    swing = output_path.SOURCE_SWING
    lines = path_lines(env, code, data_source(env, [])) + output_path.seeds(row, True)
    control = [f"alter vemainp dc = {swing * bit:g}", f"alter vemainn dc = {-swing * bit:g}", "op",
               "let difference = v(outp) - v(outn)", "let middle = (v(outp) + v(outn)) / 2",
               f"echo \"{state} $&difference $&middle\" >> {LEVELS}"]
    return lines, control


def pad_deck(env, code, row):
    """The output path of the blocks bench at the code, tap 0, bias off, into the channel.

    The transient's own operating point is the path held at zero, so its first point is that level."""
    edges = pattern_edges([(pattern, PERIODS[name]) for name, pattern in PATTERNS])
    lines = path_lines(env, code, data_source(env, edges)) + output_path.seeds(row, True)
    stop = PATTERN_START + sum(PERIODS.values()) * PERIOD + 10 * PAD_STEP
    control = [f"tran {PAD_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {PAD_STEP * 1e12:g}p",
               "let difference = v(outp)[0] - v(outn)[0]", "let middle = (v(outp)[0] + v(outn)[0]) / 2",
               f"echo \"zero $&difference $&middle\" >> {LEVELS}",
               f"wrdata pads_{code:02d}.txt v(outp) v(outn)"]
    return lines, control


def parse_levels(text, code):
    """{state: (outp - outn, pad common mode)} of the data held at zero and at one."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0] != ["code", str(code)]:
        raise TransistorSelftestError(f"the level file is not from code {code}")
    levels = {}
    for fields in rows[1:]:
        if len(fields) != 3 or fields[0] not in ("zero", "one") or fields[0] in levels:
            raise TransistorSelftestError(f"unreadable level line {' '.join(fields)!r}")
        try:
            difference, middle = float(fields[1]), float(fields[2])
        except ValueError:
            raise TransistorSelftestError(f"unreadable level line {' '.join(fields)!r}") from None
        if not (np.isfinite(difference) and np.isfinite(middle)):
            raise TransistorSelftestError(f"level {fields[0]} is not a number")
        levels[fields[0]] = (difference, middle)
    if set(levels) != {"zero", "one"}:
        raise TransistorSelftestError(f"code {code}: levels {sorted(levels)} found, zero and one expected")
    if not levels["one"][0] > levels["zero"][0]:
        raise TransistorSelftestError(f"code {code}: the pads do not rise with the data")
    return levels


def period_mean(t, v, begin, end):
    """Mean of a trace over [begin, end], the trapezoid rule on its own points and both ends."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.diff(t) > 0):
        raise TransistorSelftestError("pad trace is garbled")
    if not t[0] <= begin < end <= t[-1]:
        raise TransistorSelftestError(f"period {begin:g}-{end:g} s lies outside the run {t[0]:g}-{t[-1]:g} s")
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - begin))


def pattern_waveforms(t, outp, outn, start=PATTERN_START, periods=PERIODS, points=None):
    """Means of both pads over each period, and each pattern's last period on a grid of points.

    The grid samples are shifted so that their mean, which is the mean of their periodic
    interpolation, equals the mean of the simulated trace."""
    t = np.asarray(t, dtype=float)
    points = REPLAY_POINTS if points is None else points
    result, first = {}, start
    for name, _ in PATTERNS:
        count = periods[name]
        if count < 2:
            raise TransistorSelftestError(f"{name} pattern: {count} period cannot show that its mean settled")
        sides = {}
        for side, trace in (("p", outp), ("n", outn), ("difference", np.asarray(outp) - np.asarray(outn))):
            means = [period_mean(t, trace, first + k * PERIOD, first + (k + 1) * PERIOD) for k in range(count)]
            if side != "difference" and abs(means[-1] - means[-2]) > PERIODIC:
                raise TransistorSelftestError(
                    f"{name} pattern: the mean of out{side} moves "
                    f"{abs(means[-1] - means[-2]) * 1e3:.3f} mV between its last two periods")
            last = first + (count - 1) * PERIOD
            samples = np.interp(last + np.arange(points) * PERIOD / points, t, trace)
            sides[side] = {"means": means, "mean": means[-1], "samples": samples - samples.mean() + means[-1]}
        result[name] = sides
        first += count * PERIOD
    return result


def pad_run(env, folder, code, states):
    """Pattern waveforms and the held levels at one code.

    A plain operating point of this path fails at slow_hot unless seeded near its solution, so
    each held level is solved from the settled state of the same data: the one in its own run, the
    zero as the pad transient's own operating point."""
    (folder / LEVELS).write_text(f"code {code}\n")
    lines, control = level_deck(env, code, "one", states["one"][1])
    output_path.run(folder, f"level_one_{code:02d}", lines, control)
    lines, control = pad_deck(env, code, states["zero"][1])
    output_path.run(folder, f"pads_{code:02d}", lines, control)
    try:
        levels = parse_levels((folder / LEVELS).read_text(), code)
        wave = measure.read_wrdata(folder / f"pads_{code:02d}.txt", ["time", "v(outp)", "v(outn)"])
    except (OSError, ValueError) as error:
        raise TransistorSelftestError(f"code {code}: {error}") from error
    return pattern_waveforms(wave["time"], wave["v(outp)"], wave["v(outn)"]), levels


# SEARCH RUN

def replay_source(name, node, samples, mean, stop):
    """A periodic replay of samples on the shared grid, at the mean at time zero."""
    step = PERIOD / len(samples)
    count = int(np.ceil(stop / step)) + 1
    times = [0.0] + [(index + 1) * step for index in range(count)]
    levels = [mean] + [samples[index % len(samples)] for index in range(count)]
    pairs = [f"{time * 1e12:.3f}p {level:.6f}" for time, level in zip(times, levels)]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "\n+ ".join([f"{name} {node} 0 PWL({rows[0]}"] + rows[1:]) + ")"


def search_deck(env, cases):
    """rc_avg, thr_dac and the comparator, one trip search for each (tag, pads, first code) case in turn."""
    vdd = env["vdd"]
    lines = [f"* self-test search {env['corner']}", includes(env), "",
             "* Gear integration and a 10 Gohm shunt on every node, as in the monitor bench.",
             ".options method=gear rshunt=1e10", "",
             "* SUPPLIES", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vbench bench 0 {vdd}", "",
             "* SHARED BLOCKS IN THE MONITOR ORDER",
             "Xthr thr0 thr1 thr2 thr3 thr4 thr5 thp thn vcc vdd 0 thr_dac"]
    lines += [f"Xthrbuf{index} thr{index} thrs{index} bench 0 sg13g2_buf_2" for index in range(6)]
    lines += ["Xcmp avgp avgn thp thn ckw cmp vcc vdd 0 comparator",
              "Xrc padp padn avgp avgn 0 rc_avg", "",
              "* THRESHOLD CODE FROM THE PREVIOUS CODE TO THE NEW ONE",
              f"vstep step 0 PWL(0 0 {CLOCK_TO_Q * 1e12:.3f}p 0 {(CLOCK_TO_Q + EDGE) * 1e12:.3f}p 1)"]
    for index in range(6):
        lines += [f"vold{index} old{index} 0 0", f"vnew{index} new{index} 0 0",
                  f"bthr{index} thrs{index} 0 v = v(old{index}) + (v(new{index}) - v(old{index})) * v(step)"]

    lines += ["", "* PADS, ONE CASE PICKED AT A TIME"]
    terms = {"p": [], "n": []}
    for index, (_, pads, _) in enumerate(cases):
        lines.append(f"vpick{index} pick{index} 0 0")
        for side in ("p", "n"):
            lines.append(replay_source(f"vw{index}{side}", f"w{index}{side}", pads[side]["samples"],
                                       pads[side]["mean"], DECISION_STOP))
            terms[side].append(f"v(w{index}{side}) * v(pick{index})")
    lines += [f"bpad{side} pad{side} 0 v = {' + '.join(terms[side])}" for side in ("p", "n")]

    lines += ["", "* WORD CLOCK THROUGH 50 OHM, FIRST EDGE ONE WORD AFTER THE START",
              f"vckw ckw_src 0 PULSE(0 {vdd} {(WORD_S - EDGE / 2) * 1e12:.3f}p {EDGE * 1e12:.1f}p "
              f"{EDGE * 1e12:.1f}p {(WORD_S / 2 - EDGE) * 1e12:.3f}p {WORD_S * 1e12:.3f}p)",
              "rckw ckw_src ckw 50", ""]
    lines += monitor._nodesets(env)

    lines += [".control", "set num_threads=1"]
    for index, (tag, _, first) in enumerate(cases):
        if isinstance(first, bool) or not isinstance(first, (int, np.integer)) or not 0 < first < THR_CODES:
            raise TransistorSelftestError(f"search {tag}: first code {first!r} is not inside the threshold range")
        lines += [f"* SEARCH {tag}"]
        lines += [f"alter vpick{other} dc = {int(other == index)}" for other in range(len(cases))]
        lines += ["setplot const", "let low = 0", f"let high = {THR_CODES}", f"let thr = {first}",
                  f"let previous = {first}", "let count = 0", "let decision = -1",
                  f"while const.count < {SEARCH_LIMIT}", "setplot const", "if const.high - const.low > 1"]
        for name, value in (("old", "const.previous"), ("new", "const.thr")):
            for bit in range(6):
                lines += [f"let level = {vdd:g} * (floor({value} / {2 ** bit}) - 2 * floor({value} / {2 ** (bit + 1)}))",
                          "set levelvalue = \"$&level\"", f"alter v{name}{bit} dc = $levelvalue"]
        lines += [f"tran 20p {DECISION_STOP * 1e9:.4f}n 0 100p",
                  "let points = length(v(cmp))",
                  "let const.decision = v(cmp)[points - 1]",
                  "destroy all", "setplot const",
                  f"echo \"decision {index} $&const.thr $&const.decision\" >> {RESULTS}",
                  "let const.previous = const.thr",
                  f"if const.decision > {vdd / 2:g}", "let const.low = const.thr", "let const.thr = const.thr + 1",
                  "else", "let const.high = const.thr", "let const.thr = const.thr - 1", "end",
                  "end", "let const.count = const.count + 1", "end",
                  f"echo \"search {index} $&const.low $&const.high\" >> {RESULTS}"]
    lines += [f"echo \"search_done\" >> {RESULTS}", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_searches(text, firsts, vdd):
    """Trip code of each search, its decisions checked against the walk from its first code."""
    decisions, ends = {}, {}
    for line in text.splitlines():
        match = re.match(r"^(decision|search) (\d+) (.*)$", line.strip())
        if not match:
            continue
        index, fields = int(match.group(2)), match.group(3).split()
        try:
            values = [float(field) for field in fields]
            if len(values) != 2 or (match.group(1) == "search" and index in ends):
                raise ValueError
        except ValueError:
            raise TransistorSelftestError(f"unreadable search line {line.strip()!r}") from None
        if match.group(1) == "decision":
            decisions.setdefault(index, []).append(tuple(values))
        else:
            ends[index] = tuple(values)

    result = []
    for index, first in enumerate(firsts):
        if index not in ends or not decisions.get(index):
            raise TransistorSelftestError(f"search {index} is incomplete")
        low, high, thr = 0, THR_CODES, first
        for tried, level in decisions[index]:
            if high - low == 1 or tried != thr:
                raise TransistorSelftestError(f"search {index} tried code {tried:g} where the walk wants "
                                              f"{'none' if high - low == 1 else thr}")
            if not np.isfinite(level) or 0.2 * vdd <= level <= 0.8 * vdd:
                raise TransistorSelftestError(f"search {index}: undecided comparator at {level} V, code {tried:g}")
            if level > 0.8 * vdd:
                low, thr = thr, thr + 1
            else:
                high, thr = thr, thr - 1
        if high - low != 1:
            raise TransistorSelftestError(f"search {index}: no two adjacent codes decided apart in "
                                          f"{len(decisions[index])} decisions from code {first}")
        if ends[index] != (low, high):
            raise TransistorSelftestError(f"search {index} reports codes {ends[index]}, its decisions give {low} "
                                          f"and {high}")
        result.append(low)
    return result


def predicted_trip(plant, difference):
    """The highest code whose trip on the monitor's law lies below the pads' mean difference, kept off the rails."""
    trips = plant["offset_v"] + np.asarray(plant["threshold_v"], dtype=float)
    if trips.shape != (THR_CODES,) or not np.all(np.isfinite(trips)) or not np.isfinite(difference):
        raise TransistorSelftestError("no threshold law or pad difference to predict a trip from")
    below = np.nonzero(trips < difference)[0]
    return int(np.clip(below[-1] if below.size else 0, 1, THR_CODES - 1))


def search_run(env, folder, cases):
    results = folder / RESULTS
    results.unlink(missing_ok=True)
    run_ngspice(search_deck(env, cases), folder, "search")
    text = results.read_text() if results.exists() else ""
    if "search_done" not in text.splitlines():
        raise TransistorSelftestError(f"the search run stopped before its end, see {folder / 'search.log'}")
    return parse_searches(text, [first for _, _, first in cases], env["vdd"])


# THRESHOLD LAW RUN

def law_tag(code, thr):
    return 100 * code + thr


def law_deck(env, plant, common_modes):
    """The monitor's trip search at LAW_CODES, for each (code, pad common mode) in turn."""
    vdd = env["vdd"]
    lines = monitor._bench(env, ["0"] * 6) + monitor._nodesets(env)
    lines += [".control", "set num_threads=1", "setplot const", "let decision = -1"]
    for code, common in sorted(common_modes.items()):
        for thr in LAW_CODES:
            centre = plant["offset_v"] + plant["threshold_v"][thr]
            lines += [f"* CODE {code} COMMON MODE {common:.4f} V THRESHOLD CODE {thr}"]
            lines += monitor._set_code(thr, vdd)
            lines += monitor._search(law_tag(code, thr), f"{centre:.7f}", LAW_WINDOW, LAW_STEPS, common, vdd)
    lines += [f"echo \"law_done\" >> {monitor.RESULTS}", ".endc", ".end", ""]
    return "\n".join(lines)


def law_run(env, folder, plant, common_modes):
    """{code: {thr: trip (V)}} at each code's pad common mode."""
    try:
        text = monitor._run(law_deck(env, plant, common_modes), folder, "law", "law_done")
        tags = [law_tag(code, thr) for code in sorted(common_modes) for thr in LAW_CODES]
        trips = monitor.parse_search(text, tags, env["vdd"])
    except monitor.MonitorError as error:
        raise TransistorSelftestError(f"threshold law at the self-test common mode: {error}") from error
    return {code: {thr: trips[law_tag(code, thr)] for thr in LAW_CODES} for code in common_modes}


# MODEL AT THE SELF-TEST'S OPERATING POINT

def shifted_law(plant, trips):
    """(offset_v, threshold_v) of the plant's law moved onto the trips searched at LAW_CODES.

    The shift is joined linearly between the codes and carried on beyond them."""
    threshold = np.asarray(plant["threshold_v"], dtype=float)
    low, high = LAW_CODES
    if set(trips) != set(LAW_CODES):
        raise TransistorSelftestError(f"trips at codes {sorted(trips)}, {list(LAW_CODES)} expected")
    shifts = {}
    for thr in LAW_CODES:
        value = trips[thr]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value):
            raise TransistorSelftestError(f"trip at code {thr} is not a number: {value!r}")
        shifts[thr] = value - (plant["offset_v"] + threshold[thr])
    codes = np.arange(threshold.size)
    trip = plant["offset_v"] + threshold + shifts[low] + (shifts[high] - shifts[low]) * (codes - low) / (high - low)
    offset = float(trip[THR_MIDDLE])
    return offset, [float(value - offset) for value in trip]


def operating_plant(plant, code, levels, trips):
    """The plant with the code's held levels and the threshold law at its pad common mode."""
    result = json.loads(json.dumps(plant))
    for key, state in (("level_one_v", "one"), ("level_zero_v", "zero")):
        result[key][code] = float(levels[state][0])
    result["offset_v"], result["threshold_v"] = shifted_law(plant, trips)
    return result


def common_mode(levels):
    return (levels["one"][1] + levels["zero"][1]) / 2


def model_at_operating_points(folder, plant, case, levels, law):
    """(reading, rail) by code from the logic's self-test of that code alone on the plant of its operating point.

    The scan's other codes are left out: each self-test of the logic starts from the patterns and
    the middle threshold whatever ran before it."""
    from benches import training

    folder = Path(folder)
    runner = training.build(folder)
    result, plants = {}, {}
    for code in sorted(levels):
        plants[code] = operating_plant(plant, code, levels[code], law[code])
        alone = dict(case, codes=[code])
        scan_result = training.run_cases(plants[code], folder, [alone], runner=runner, kind="selftest",
                                         tag=f"selftest_code{code:02d}")[0]
        result[code] = model_reading(scan_result, code)
    return result, plants


# READINGS AND FIGURES

def readings(trips):
    """(reading, rail) by code from the nine-ones and seven-ones trip codes by code."""
    result = {}
    for code, pair in trips.items():
        if set(pair) != {name for name, _ in PATTERNS}:
            raise TransistorSelftestError(f"code {code}: trips {sorted(pair)} are not one of each pattern")
        nine, seven = pair["nine"], pair["seven"]
        for value in (nine, seven):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 64:
                raise TransistorSelftestError(f"code {code}: trip {value!r} is not a threshold code")
        rail = any(value in (0, 63) for value in (nine, seven))
        result[code] = (int(nine) - int(seven), rail)
    return result


def model_readings(scan_result, codes):
    """(reading, rail) by code from the logic's self-test scan on the model."""
    values, rails = selftest.scan(scan_result)
    return {code: (values[code], rails[code]) for code in codes}


def model_reading(result, code):
    """(reading, rail) of a self-test case that ran the one code."""
    if not isinstance(result, dict):
        raise TransistorSelftestError(f"code {code}: self-test result is not a record")
    if result.get("error"):
        raise TransistorSelftestError(f"code {code}: self-test case did not finish: {result['error']}")
    if result.get("codes") != [code] or not isinstance(result.get("readings"), list) or len(result["readings"]) != 1:
        raise TransistorSelftestError(f"self-test ran codes {result.get('codes')} with readings "
                                      f"{result.get('readings')}, one reading of code {code} expected")
    if result.get("forced_ok") is not True:
        raise TransistorSelftestError(f"code {code}: the slice did not run at tap 0, bias off and the code while busy")
    try:
        return selftest.decode(result["readings"][0])
    except selftest.SelftestError as error:
        raise TransistorSelftestError(f"code {code}: {error}") from error


def error_lsb(transistor, model):
    """Largest |transistor - model| reading over the codes; a rail on either side counts RAIL_ERROR_LSB."""
    if not transistor or set(transistor) != set(model):
        raise TransistorSelftestError(f"transistor codes {sorted(transistor)} differ from model codes {sorted(model)}")
    errors = []
    for code in sorted(transistor):
        (reading, rail), (expected, expected_rail) = transistor[code], model[code]
        errors.append(selftest.RAIL_ERROR_LSB if rail or expected_rail else abs(reading - expected))
    return float(max(errors))


def figures(transistor, model, model_error):
    """The transistor readings against the model's, and selftest_error_lsb as the worse of both checks."""
    if isinstance(model_error, bool) or not isinstance(model_error, (int, float, np.integer, np.floating)) \
            or not np.isfinite(model_error):
        raise TransistorSelftestError(f"model sweep error {model_error!r} is not a number")
    values = {}
    for code in sorted(transistor):
        values[f"selftest_transistor_code{code:02d}_lsb"] = transistor[code][0]
        values[f"selftest_transistor_model_code{code:02d}_lsb"] = model[code][0]
    values["selftest_transistor_error_lsb"] = error_lsb(transistor, model)
    values["selftest_model_error_lsb"] = float(model_error)
    values["selftest_error_lsb"] = max(values["selftest_transistor_error_lsb"], float(model_error))
    return values


# BENCH

def measure_pads(env, folder, states, codes=CODES):
    """Pattern waveforms and held levels at each code, from transistors."""
    pads, levels = {}, {}
    for code in codes:
        pads[code], levels[code] = pad_run(env, folder, code, states)
    return pads, levels


def measure_trips(env, folder, pads, laws):
    """{code: {pattern: trip code}} searched on transistors, each search started where the code's law predicts."""
    cases = []
    for code in sorted(pads):
        offset, threshold = laws[code]
        for name, _ in PATTERNS:
            first = predicted_trip({"offset_v": offset, "threshold_v": threshold}, pads[code][name]["difference"]["mean"])
            cases.append((f"{code}_{name}", pads[code][name], first))
    trips = {}
    for (tag, _, _), found in zip(cases, search_run(env, folder, cases)):
        code, name = tag.split("_")
        trips.setdefault(int(code), {})[name] = found
    return trips


def stage(env, folder, states, plant, case, scan_result, model_error):
    """selftest_error_lsb from transistors against the model at the self-test's operating point.

    states are the output path's settled states (output_path.settle at the mission code), plant the
    blocks bench's plant, case the self-test case that the model scan ran, scan_result its result
    and model_error the sweep's selftest_error_lsb."""
    folder = run_folder(folder)
    start = cpu_seconds()
    pads, levels = measure_pads(env, folder, states)
    cpu = {"pads": cpu_seconds() - start}

    start = cpu_seconds()
    common = {code: common_mode(levels[code]) for code in levels}
    law = law_run(env, run_folder(folder / "law"), plant, common)
    cpu["law"] = cpu_seconds() - start

    start = cpu_seconds()
    trips = measure_trips(env, folder, pads, {code: shifted_law(plant, law[code]) for code in law})
    transistor = readings(trips)
    cpu["search"] = cpu_seconds() - start

    start = cpu_seconds()
    model, plants = model_at_operating_points(folder / "model", plant, case, levels, law)
    cpu["model"] = cpu_seconds() - start
    values = figures(transistor, model, model_error)
    values.update({f"cpu_selftest_{name}_s": value for name, value in cpu.items()})

    step = selftest.threshold_lsb(plant["threshold_v"])
    sweep = model_readings(scan_result, sorted(transistor))
    for code in sorted(transistor):
        nine, seven = pads[code]["nine"], pads[code]["seven"]
        values[f"selftest_transistor_trip_nine_code{code:02d}"] = trips[code]["nine"]
        values[f"selftest_transistor_trip_seven_code{code:02d}"] = trips[code]["seven"]
        values[f"selftest_transistor_pads_code{code:02d}_lsb"] = \
            (nine["difference"]["mean"] - seven["difference"]["mean"]) / step
        values[f"selftest_transistor_sweep_model_code{code:02d}_lsb"] = sweep[code][0]
        values[f"selftest_level_one_code{code:02d}_mv"] = levels[code]["one"][0] * 1e3
        values[f"selftest_level_zero_code{code:02d}_mv"] = levels[code]["zero"][0] * 1e3
        values[f"selftest_sweep_level_one_code{code:02d}_mv"] = plant["level_one_v"][code] * 1e3
        values[f"selftest_sweep_level_zero_code{code:02d}_mv"] = plant["level_zero_v"][code] * 1e3
        values[f"selftest_pad_drop_code{code:02d}_mv"] = (env["vcc"] - common[code]) * 1e3
        values[f"selftest_pattern_drop_code{code:02d}_mv"] = \
            (env["vcc"] - (nine["p"]["mean"] + nine["n"]["mean"]) / 2) * 1e3
        values[f"selftest_offset_shift_code{code:02d}_mv"] = (plants[code]["offset_v"] - plant["offset_v"]) * 1e3
        for name, _ in PATTERNS:
            means = pads[code][name]["difference"]["means"]
            values[f"selftest_{name}_drift_code{code:02d}_mv"] = (means[-1] - means[-2]) * 1e3
        for thr in LAW_CODES:
            values[f"selftest_law_shift_code{code:02d}_thr{thr}_mv"] = \
                (law[code][thr] - plant["offset_v"] - plant["threshold_v"][thr]) * 1e3
    return values


# DESIGN RUN
# python3 -m benches.design CORNER selftest_transistor [BLOCKS_FOLDER] takes the settled path,
# the plant and the model scan from a blocks run at the same corner. Without a folder it runs the
# blocks stage first, in the design run's own folder.

def blocks_records(folder):
    from benches import training

    folder = Path(folder)
    try:
        plant = json.loads((folder / "plant.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TransistorSelftestError(f"no plant in {folder}: {error}") from error
    states = output_path.settled_states(output_path.read_rows(folder / "output_path" / "settle.txt"))
    scan = training.read_results(folder / "selftest" / "selftest_results.json", 1,
                                 training.RESULT_KEYS["selftest"])[0]
    try:
        case = json.loads((folder / "selftest" / "selftest_cases.json").read_text())[0]
    except (OSError, json.JSONDecodeError, IndexError, KeyError) as error:
        raise TransistorSelftestError(f"no self-test case in {folder}: {error}") from error
    return states, plant, case, scan


def main(argv):
    from benches.blocks import line, stage as blocks_stage
    from benches.sim import environment

    if len(argv) > 1:
        raise SystemExit("usage: python3 -m benches.design CORNER selftest_transistor [BLOCKS_FOLDER]")
    env = environment()
    if argv:
        blocks = Path(argv[0])
    else:
        blocks = env["dir"] / "blocks"
        blocks_stage(env, blocks)
    states, plant, case, scan = blocks_records(blocks)
    model_error = selftest.figures(scan, plant)["selftest_error_lsb"]
    start = cpu_seconds()
    values = stage(env, env["dir"] / "selftest_transistor", states, plant, case, scan, model_error)
    values["cpu_selftest_transistor_s"] = cpu_seconds() - start
    print("\n".join(line(name, value) for name, value in values.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError, OSError, KeyError) as problem:
        print(f"selftest_transistor failed: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
