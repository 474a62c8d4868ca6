from pathlib import Path

import numpy as np
import pytest

from benches import dcc_trim
from benches.dcc_trim import CODES, MIDDLE, PERIOD, STEPS, TrimError

CASES = Path(__file__).resolve().parent / "cases"
EDGE = 30e-12
DELAY = 70e-12
UNIT = 12.5e-6
PLAN = dcc_trim.schedule(dcc_trim.simulated_codes([12]))
CODES_RUN = [code for code, _ in PLAN]


# SYNTHETIC CLOCKS

def clock(rises, highs, delay=DELAY, swing=0.3):
    times, levels = [0.0], [-swing]
    for rise, high in zip(list(rises) + [rises[-1] + PERIOD], list(highs) + list(highs[-1:])):
        start = rise + delay
        for edge, before, after in ((start, -swing, swing), (start + high, swing, -swing)):
            times += [edge - EDGE / 2, edge + EDGE / 2]
            levels += [before, after]
    times.append(times[-1] + PERIOD)
    levels.append(-swing)
    return np.array(times), np.array(levels)


def rises(name, plan=PLAN):
    return [dcc_trim.input_rise(name, number) for number in range(dcc_trim.periods(plan))]


def pulses(highs, plan=PLAN, drift_ps=0.0):
    """High time of every period: each code's own, with a drift that decays by half each period."""
    values = []
    for (_, hold), high in zip(plan, highs):
        values += [high + drift_ps * 0.5 ** (hold - 1 - number) * 1e-12 for number in range(hold)]
    return values


def line(step_ps, offset_ps=0.0, codes=CODES_RUN):
    return [PERIOD / 2 + (offset_ps + step_ps * (code - MIDDLE)) * 1e-12 for code in codes]


def uneven(codes=CODES_RUN, steep_code=0, steep_ps=1.45, step_ps=1.25):
    """High times of a line with one steeper step, from steep_code to the next code."""
    values = {code: step_ps * code + (steep_ps - step_ps) * (code > steep_code) for code in range(CODES)}
    return [PERIOD / 2 + values[code] * 1e-12 for code in codes]


# HIGH TIMES

def test_known_high_times():
    highs = pulses(line(1.25, offset_ps=7.0))
    time, wave = clock(rises("i"), highs)
    measured = dcc_trim.high_times(time, wave, rises("i"), PERIOD)
    assert np.allclose(measured, highs, atol=1e-15)


def test_short_high_time_is_not_taken_for_the_low_time():
    highs = [180e-12] * dcc_trim.periods(PLAN)
    time, wave = clock(rises("i"), highs)
    measured = dcc_trim.high_times(time, wave, rises("i"), PERIOD)
    assert np.allclose(measured, 180e-12, atol=1e-15)


def test_inverted_clock_gives_the_low_time():
    highs = [180e-12] * dcc_trim.periods(PLAN)
    time, wave = clock(rises("i"), highs)
    measured = dcc_trim.high_times(time, -wave, [rise + 200e-12 for rise in rises("i")][:-1], PERIOD)
    assert np.allclose(measured, PERIOD - 180e-12, atol=1e-15)


def test_missing_pulse_fails():
    time, wave = clock(rises("i"), pulses(line(1.25)))
    third = rises("i")[2]
    wave = np.where((time > third) & (time < third + PERIOD), -0.3, wave)
    with pytest.raises(TrimError, match="pulse 2"):
        dcc_trim.high_times(time, wave, rises("i"), PERIOD)


def test_nan_and_bad_time_fail():
    time, wave = clock(rises("i"), pulses(line(1.25)))
    broken = wave.copy()
    broken[10] = np.nan
    with pytest.raises(TrimError):
        dcc_trim.high_times(time, broken, rises("i"), PERIOD)
    with pytest.raises(TrimError):
        dcc_trim.high_times(time[::-1], wave, rises("i"), PERIOD)


# CODE SCHEDULE

def test_fixed_and_uneven_steps_are_simulated():
    codes = dcc_trim.simulated_codes([12, 29])
    assert codes == [0, 1, 7, 8, 12, 13, 15, 16, 23, 24, 29, 30, 31]
    plan = dcc_trim.schedule(codes)
    assert plan == [(0, 3), (1, 4), (7, 6), (8, 5), (12, 6), (13, 5), (15, 6), (16, 4), (23, 5), (24, 4),
                    (29, 4), (30, 4), (31, 4)]
    assert dcc_trim.periods(plan) == 60
    longer = dcc_trim.schedule(codes, {8: 4, 0: 2})
    assert dict(longer)[8] == 9 and longer[0] == (0, 5)


def test_holds_below_and_above_the_middle():
    assert dcc_trim.schedule([0, 1, 2, 3, 4]) == [(0, 3), (1, 4), (2, 5), (3, 5), (4, 5)]
    assert dcc_trim.schedule([0, 4, 5, 16, 20, 21, 24, 27]) == [(0, 3), (4, 6), (5, 5), (16, 4), (20, 5), (21, 4),
                                                                 (24, 4), (27, 4)]
    assert dcc_trim.schedule([14, 15, 16, 17, 31]) == [(14, 3), (15, 4), (16, 4), (17, 4), (31, 4)]
    assert dcc_trim.schedule(list(dcc_trim.LANE_CODES)) == [(0, 3), (15, 6), (16, 4), (17, 4), (31, 4)]
    assert dcc_trim.periods(dcc_trim.schedule(dcc_trim.simulated_codes([29, 29]))) == 49


@pytest.mark.parametrize("codes", [[], [0, 0, 1], [0, 8, 7], [0, 32], [-1, 0], [0, 1.5]])
def test_garbled_schedule_fails(codes):
    with pytest.raises(TrimError):
        dcc_trim.schedule(codes)


def law(uneven_code=None, change=0.4):
    steps = np.full(CODES - 1, 2 * UNIT)
    if uneven_code is not None:
        steps[uneven_code] *= 1 + change
    return list(np.concatenate([[0.0], np.cumsum(steps)]) - 16 * 2 * UNIT)


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_least_even_step_of_each_clock(order):
    first, second = order
    difference = {first: law(12, 0.4), second: law(26, -0.2)}
    difference[second][20] += 0.05 * UNIT
    assert dcc_trim.uneven_steps(difference) == {first: 12, second: 26}


def test_fixed_step_is_not_chosen_again():
    difference = {"i": law(0, 0.6), "q": law(15, -0.6)}
    for name in difference:
        difference[name] = list(np.array(difference[name]) + 0.1 * UNIT * (np.arange(CODES) >= 5))
    assert dcc_trim.uneven_steps(difference) == {"i": 4, "q": 4}


def test_uneven_steps_need_every_code():
    with pytest.raises(TrimError):
        dcc_trim.uneven_steps({"i": law()[:-1], "q": law()})
    broken = law()
    broken[3] = float("nan")
    with pytest.raises(TrimError):
        dcc_trim.uneven_steps({"i": law(), "q": broken})


def edges(pwl):
    words = pwl[len("PWL("):-1].split()
    return [(float(time.rstrip("p")) * 1e-12, float(level)) for time, level in zip(words[::2], words[1::2])]


def test_code_changes_between_the_pulses_of_two_codes():
    # bit 0 changes at every code of the schedule that differs from the one before in bit 0
    points = edges(dcc_trim.code_source(0, 1.2, PLAN))
    assert points[0] == (0.0, 0.0)
    changes = [(before[0] + after[0]) / 2 for before, after in zip(points[1::2], points[2::2])]
    first = np.cumsum([hold for _, hold in PLAN])[:-1]
    pairs = zip(CODES_RUN, CODES_RUN[1:])
    expected = [number for number, (before, after) in zip(first, pairs) if (before ^ after) & 1]
    assert len(changes) == len(expected) > 3
    for change, number in zip(changes, expected):
        # after the fall of the last pulse of both clocks and before the rise of the first of either
        for name in ("i", "q"):
            assert dcc_trim.input_rise(name, number - 1) + PERIOD / 2 + 40e-12 < change
            assert change < dcc_trim.input_rise(name, number)
    levels = [level for _, level in points]
    assert levels[-1] == pytest.approx(1.2 * (CODES_RUN[-1] & 1))


def test_transients_skip_the_direct_newton_attempt():
    env = {"corner": "tt", "vcc": 2.5, "vdd": 1.2, "header": "header.spice", "netlist": "netlist.spice"}
    start = {"vcc": 2.5, "cki_p": 2.3}
    for text in (dcc_trim.deck(env, start, "klu", PLAN), dcc_trim.thermal_deck(env, start, "klu", PLAN, ["xdcci.xq4"])):
        lines = text.splitlines()
        assert "option noopiter" in lines and ".ic v(cki_p)=2.300000" in lines
        assert lines.index("option klu") < lines.index("option noopiter") < [line[:4] for line in lines].index("tran")


# SETTLING

def test_settled_takes_the_last_pulse():
    highs = line(1.25)
    values, residuals, moving = dcc_trim.settled("i", PLAN, _held(pulses(highs, drift_ps=0.06)))
    assert np.allclose(values, [high + 0.06e-12 for high in highs], atol=1e-18)
    assert np.allclose(residuals, 0.03, atol=1e-9)
    assert moving == {}


def test_code_that_never_settles_is_named():
    # each pulse moves by 0.2 ps to the last, so no hold is long enough
    drifting = [high + 0.2e-12 * number for number, high in enumerate(pulses(line(1.25)))]
    _, residuals, moving = dcc_trim.settled("q", PLAN, _held(drifting))
    assert sorted(moving) == CODES_RUN
    assert "code 0 still moving by 0.200" in moving[0]
    assert np.allclose(residuals, 0.2, atol=1e-9)


def test_one_late_code_names_itself():
    values = pulses(line(1.25))
    last = sum(hold for _, hold in PLAN[:5]) - 1
    values[last] += 0.08e-12
    _, _, moving = dcc_trim.settled("i", PLAN, _held(values))
    assert list(moving) == [CODES_RUN[4]]
    assert f"code {CODES_RUN[4]} still moving by 0.080" in moving[CODES_RUN[4]]


def test_short_hold_fails():
    held = _held(pulses(line(1.25)))
    held[3] = held[3][:-1]
    with pytest.raises(TrimError):
        dcc_trim.settled("i", PLAN, held)
    with pytest.raises(TrimError):
        dcc_trim.settled("i", PLAN, held[:-1])


def _held(values):
    held, first = [], 0
    for _, hold in PLAN:
        held.append(values[first + hold - 2:first + hold])
        first += hold
    return held


# STEPS AND CURVE

def test_only_adjacent_simulated_codes_make_steps():
    steps = dcc_trim.simulated_steps(CODES_RUN, uneven(steep_code=12))
    assert sorted(steps) == [0, 7, 12, 15, 23, 30]
    assert steps[12] == pytest.approx(1.45)
    assert steps[0] == pytest.approx(1.25)


def linear_difference():
    return [UNIT * 2 * (code - MIDDLE) for code in range(CODES)]


def test_linear_curve():
    curve = dcc_trim.trim_curve(linear_difference(), CODES_RUN, line(1.25, offset_ps=7.0))
    assert curve[MIDDLE] == 0.0
    assert curve[0] == pytest.approx(-20.0, abs=1e-6)
    assert curve[-1] == pytest.approx(18.75, abs=1e-6)
    assert np.allclose(np.diff(curve), 1.25)


def test_curve_keeps_simulated_codes_and_interpolates_between():
    highs = uneven(steep_code=0, steep_ps=1.45)
    curve = dcc_trim.trim_curve(linear_difference(), CODES_RUN, highs)
    assert curve[1] - curve[0] == pytest.approx(1.45)
    assert curve[4] == pytest.approx(curve[1] + 3 * 1.25)
    short = np.array(linear_difference())
    short[4:] -= UNIT
    curve = dcc_trim.trim_curve(short, CODES_RUN, line(1.25))
    assert curve[4] - curve[3] == pytest.approx(1.25 * 6 / 11, rel=1e-6)
    assert curve[7] - curve[1] == pytest.approx(1.25 * 6, rel=1e-6)


def test_falling_difference_through_codes_fails():
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(linear_difference()[::-1], CODES_RUN, line(1.25))


def test_missing_code_fails():
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(linear_difference()[:-1], CODES_RUN, line(1.25))
    difference = linear_difference()
    difference[5] = float("nan")
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(difference, CODES_RUN, line(1.25))
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(linear_difference(), CODES_RUN, line(1.25)[:-1])
    without_middle = [code for code in CODES_RUN if code != MIDDLE]
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(linear_difference(), without_middle, line(1.25, codes=without_middle))


# TRIM CURRENT SWEEP

def current_sweep(path, codes=range(CODES), extra=""):
    lines = ["v-sweep code ia_i ib_i ia_q ib_q"]
    for code in codes:
        on = (code + 1) * UNIT
        off = (33 - code) * UNIT
        lines.append(f"{code:.6e} {code:.6e} {on:.6e} {off:.6e} {on * 1.01:.6e} {off:.6e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_currents_read(tmp_path):
    difference = dcc_trim.read_differences(current_sweep(tmp_path / "currents.txt"))
    assert difference["i"][MIDDLE] == pytest.approx(0.0, abs=1e-12)
    assert difference["i"][0] == pytest.approx(-32 * UNIT)
    assert difference["q"][31] == pytest.approx((32 * 1.01 - 2) * UNIT)
    assert np.allclose(np.diff(difference["i"]), 2 * UNIT)


def test_missing_code_in_sweep_fails(tmp_path):
    path = current_sweep(tmp_path / "currents.txt", [code for code in range(CODES) if code != 17])
    with pytest.raises(TrimError, match="17"):
        dcc_trim.read_differences(path)


def test_garbled_sweep_fails(tmp_path):
    with pytest.raises(TrimError):
        dcc_trim.read_differences(current_sweep(tmp_path / "a.txt", extra="3 3 1e-5 2e-5 nan 1e-5\n"))
    with pytest.raises(TrimError):
        dcc_trim.read_differences(current_sweep(tmp_path / "b.txt", extra="3.5 3.5 1e-5 2e-5 1e-5\n"))
    with pytest.raises(TrimError):
        dcc_trim.read_differences(CASES / "dcc_trim_garbled.txt")
    with pytest.raises(TrimError):
        dcc_trim.read_differences(tmp_path / "missing.txt")


# SUMMARY OF BOTH CLOCKS

def curve(step_ps, bump_code=None, bump_ps=0.0):
    values = np.array([step_ps * (code - MIDDLE) for code in range(CODES)])
    if bump_code is not None:
        values[bump_code:] += bump_ps
    return list(values - values[MIDDLE])


def steps_of(values):
    return dcc_trim.simulated_steps(CODES_RUN, [values[code] * 1e-12 for code in CODES_RUN])


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_summary_takes_the_worse_clock(order):
    weak, strong = order
    curves = {weak: curve(0.9), strong: curve(1.3, bump_code=24, bump_ps=0.6)}
    steps = {name: steps_of(values) for name, values in curves.items()}
    result = dcc_trim.summary(curves, steps)
    assert result["reach_low_ps"] == pytest.approx(16 * 0.9)
    assert result["reach_high_ps"] == pytest.approx(15 * 0.9)
    assert result["max_step_ps"] == pytest.approx(1.9)
    assert (result["max_step_clock"], result["max_step_code"]) == (strong, 23)
    assert result["largest_step"][weak][1] == pytest.approx(0.9)


@pytest.mark.parametrize("order", [(0, 30), (30, 0)])
def test_largest_step_found_at_its_pair(order):
    # one clock is steeper at its low end, the other at its high end, in both orders
    steep, other = order
    curves = {"i": curve(1.25, bump_code=steep + 1, bump_ps=0.2),
              "q": curve(1.25, bump_code=other + 1, bump_ps=0.15)}
    result = dcc_trim.summary(curves, {name: steps_of(values) for name, values in curves.items()})
    assert result["max_step_ps"] == pytest.approx(1.45)
    assert (result["max_step_clock"], result["max_step_code"]) == ("i", steep)
    assert result["largest_step"]["q"] == (other, pytest.approx(1.4))


def test_interpolated_step_is_never_judged():
    # a large step between codes 3 and 4 is off the schedule, so only the simulated steps count
    values = curve(1.25, bump_code=4, bump_ps=2.0)
    curves = {"i": values, "q": curve(1.25)}
    result = dcc_trim.summary(curves, {name: steps_of(values) for name, values in curves.items()})
    assert result["max_step_ps"] == pytest.approx(1.25)


def test_summary_counts_a_falling_step():
    curves = {"i": curve(1.2, bump_code=8, bump_ps=-3.0), "q": curve(1.2)}
    result = dcc_trim.summary(curves, {name: steps_of(values) for name, values in curves.items()})
    assert result["max_step_ps"] == pytest.approx(1.8)
    assert (result["max_step_clock"], result["max_step_code"]) == ("i", 7)


def test_summary_needs_both_clocks_and_every_fixed_step():
    steps = {name: steps_of(curve(1.2)) for name in ("i", "q")}
    with pytest.raises(TrimError):
        dcc_trim.summary({"i": curve(1.2)}, steps)
    with pytest.raises(TrimError):
        dcc_trim.summary({"i": curve(1.2), "q": curve(1.2)[:-1]}, steps)
    for step in STEPS:
        short = dict(steps, q={code: value for code, value in steps["q"].items() if code != step})
        with pytest.raises(TrimError, match=f"{step}"):
            dcc_trim.summary({"i": curve(1.2), "q": curve(1.2)}, short)


# WAVEFORM FILES

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def waveform_file(path, highs_i, highs_q):
    time_i, out_i = clock(rises("i"), highs_i)
    time_q, out_q = clock(rises("q"), highs_q)
    grid = np.linspace(0, max(time_i[-1], time_q[-1]), 200001)
    write_table(path, {"time": grid, "outi": np.interp(grid, time_i, out_i), "outq": np.interp(grid, time_q, out_q)})
    return path


@pytest.mark.parametrize("steep", ["i", "q"])
def test_uneven_curve_from_file(tmp_path, steep):
    # a 1.45 ps step from 0 to 1 on one clock and 1.38 ps from 30 to 31 on the other
    other = "q" if steep == "i" else "i"
    highs = {steep: uneven(steep_code=0, steep_ps=1.45), other: uneven(steep_code=30, steep_ps=1.38)}
    path = waveform_file(tmp_path / "trim.txt", pulses(highs["i"], drift_ps=0.04), pulses(highs["q"]))
    held, moving = dcc_trim.code_highs(path, PLAN)
    assert moving == {"i": {}, "q": {}}
    steps = {name: dcc_trim.simulated_steps(CODES_RUN, held[name][0]) for name in ("i", "q")}
    curves = {name: dcc_trim.trim_curve(linear_difference(), CODES_RUN, held[name][0])
              for name in ("i", "q")}
    result = dcc_trim.summary(curves, steps)
    assert result["max_step_ps"] == pytest.approx(1.45, abs=0.005)
    assert (result["max_step_clock"], result["max_step_code"]) == (steep, 0)
    assert result["largest_step"][other][0] == 30
    assert result["largest_step"][other][1] == pytest.approx(1.38, abs=0.005)
    assert max(held["i"][1]) == pytest.approx(0.02, abs=0.005)
    assert result["reach_low_ps"] == pytest.approx(16 * 1.25, abs=0.01)


def test_unsettled_code_in_file_is_named(tmp_path):
    path = waveform_file(tmp_path / "trim.txt", pulses(line(1.25)), pulses(line(1.25), drift_ps=0.12))
    held, moving = dcc_trim.code_highs(path, PLAN)
    assert moving["i"] == {}
    assert sorted(moving["q"]) == CODES_RUN
    assert "code 0 still moving by 0.060" in moving["q"][0]
    assert max(held["i"][1]) < 0.01


def test_garbled_file_fails():
    with pytest.raises(TrimError):
        dcc_trim.code_highs(CASES / "dcc_trim_garbled.txt", PLAN)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError):
        dcc_trim.code_highs(tmp_path / "trim.txt", PLAN)


def test_file_short_of_the_schedule_fails(tmp_path):
    short = dcc_trim.schedule(CODES_RUN[:4])
    time, wave = clock(rises("i", short), pulses(line(1.25, codes=CODES_RUN[:4]), plan=short))
    path = tmp_path / "trim.txt"
    write_table(path, {"time": time, "outi": wave, "outq": wave})
    with pytest.raises(TrimError, match="pulse"):
        dcc_trim.code_highs(path, PLAN)


# RETRIES OF THE MOVING CHAINS

def fake_run(moving_until, offsets=None):
    """A transient whose high times carry its own number, and whose codes move until held long enough."""
    plans = []
    offsets = offsets or {}

    def run(plan):
        plans.append(plan)
        number = len(plans)
        highs = {}
        moving = {"i": {}, "q": {}}
        for name in ("i", "q"):
            values = [PERIOD / 2 + (1.25 * code + offsets.get((name, code), 0.0) + 100 * number) * 1e-12
                      for code, _ in plan]
            highs[name] = (values, [0.01 * number] * len(plan))
        for (name, code), hold in moving_until.items():
            if code in dict(plan) and dict(plan)[code] < hold:
                moving[name][code] = f"code {code} still moving by 0.080 ps after {dict(plan)[code]} periods"
        return highs, moving

    return run, plans


def test_chains_of_adjacent_codes():
    assert dcc_trim.chains([0, 1, 7, 8, 15, 16, 17, 29, 30, 31]) == [[0, 1], [7, 8], [15, 16, 17], [29, 30, 31]]
    assert dcc_trim.chains([0, 15, 16, 17, 31]) == [[0], [15, 16, 17], [31]]


def test_retry_holds_the_first_code_and_the_moving_chains():
    assert dcc_trim.retry_codes(CODES_RUN, [8]) == [0, 7, 8]
    assert dcc_trim.retry_codes(CODES_RUN, [1]) == [0, 1]
    assert dcc_trim.retry_codes(CODES_RUN, [31, 13]) == [0, 12, 13, 30, 31]


def test_only_the_moving_chain_is_simulated_again():
    codes = dcc_trim.simulated_codes([12])
    run, plans = fake_run({("q", 8): dcc_trim.STEP_HOLD + dcc_trim.RETRY_HOLD})
    held, run_plans, longer = dcc_trim.settled_run(codes, run)
    assert run_plans == plans and len(plans) == 2
    assert longer == {8: dcc_trim.RETRY_HOLD}
    assert plans[1] == [(0, dcc_trim.FIRST_HOLD), (7, dcc_trim.JUMP_HOLD),
                        (8, dcc_trim.LOW_STEP_HOLD + dcc_trim.RETRY_HOLD)]
    # both codes of the step 7 to 8 come from the second transient, the others from the first
    for name in ("i", "q"):
        values, residuals = held[name]
        run_of = {code: round((value - PERIOD / 2) * 1e12 - 1.25 * code) // 100 for code, value in zip(codes, values)}
        assert run_of == {code: 2 if code in (7, 8) else 1 for code in codes}
        assert residuals[codes.index(8)] == pytest.approx(0.02)
        assert residuals[codes.index(0)] == pytest.approx(0.01)
    steps = dcc_trim.simulated_steps(codes, held["i"][0])
    assert steps[7] == pytest.approx(1.25) and steps[0] == pytest.approx(1.25)


def test_first_code_moving_in_a_retry_of_another_chain_is_not_judged():
    # code 0 moves only where it is the warm-up of a retry, and keeps the value of the first transient
    codes = dcc_trim.simulated_codes([12])
    run, plans = fake_run({("i", 16): dcc_trim.STEP_HOLD + 1})

    def retry_moves_first_code(plan):
        highs, moving = run(plan)
        if 1 not in dict(plan):
            moving["i"][0] = "code 0 still moving by 0.090 ps after 5 periods"
        return highs, moving

    held, _, _ = dcc_trim.settled_run(codes, retry_moves_first_code)
    assert [[code for code, _ in plan] for plan in plans[1:]] == [[0, 15, 16]]
    assert held["i"][0][0] == pytest.approx(PERIOD / 2 + 100e-12)


def test_step_at_the_moving_chain_keeps_its_own_values():
    # the second transient reads 0.3 ps more on code 13 of Q, and the step 12 to 13 takes it whole
    codes = dcc_trim.simulated_codes([12])
    run, plans = fake_run({("q", 13): dcc_trim.LOW_STEP_HOLD + 1})
    offsets = {("q", 13): 0.3}
    held, _, _ = dcc_trim.settled_run(codes, lambda plan: fake_with_offsets(run, plan, offsets, plans))
    steps = dcc_trim.simulated_steps(codes, held["q"][0])
    assert steps[12] == pytest.approx(1.55)
    assert steps[15] == pytest.approx(1.25)


def fake_with_offsets(run, plan, offsets, plans):
    highs, moving = run(plan)
    if len(plans) > 1:
        for (name, code), offset in offsets.items():
            if code in dict(plan):
                index = [entry[0] for entry in plan].index(code)
                highs[name][0][index] += offset * 1e-12
    return highs, moving


def test_code_that_never_settles_fails_after_the_retries():
    run, plans = fake_run({("q", 1): 10 ** 6})
    with pytest.raises(dcc_trim.SettleError, match="clock q: code 1 still moving") as error:
        dcc_trim.settled_run(CODES_RUN, run)
    assert error.value.codes == [1]
    assert len(plans) == dcc_trim.RETRIES + 1
    assert dict(plans[-1])[1] == dict(PLAN)[1] + dcc_trim.RETRIES * dcc_trim.RETRY_HOLD
    assert [code for code, _ in plans[-1]] == [0, 1]


def test_failed_run_is_not_retried():
    def run(plan):
        raise TrimError("ngspice failed")

    with pytest.raises(TrimError, match="ngspice"):
        dcc_trim.settled_run(CODES_RUN, run)


def test_every_moving_code_of_both_clocks_is_named(tmp_path):
    values = pulses(line(1.25))
    for slot in (1, 4):
        values[sum(hold for _, hold in PLAN[:slot + 1]) - 1] += 0.07e-12
    path = waveform_file(tmp_path / "trim.txt", pulses(line(1.25)), values)
    _, moving = dcc_trim.code_highs(path, PLAN)
    assert moving["i"] == {}
    assert sorted(moving["q"]) == [CODES_RUN[1], CODES_RUN[4]]


# THERMAL START

RTH = 11355.0


def thermal_table(powers, rises_at_start, periods=dcc_trim.THERMAL_PERIODS + 1, points=400):
    """Rise and power of each device over the thermal run: a square power wave per period over the
    last two, and its own level before them."""
    end = dcc_trim.input_rise("q", periods - 1) + PERIOD
    time = np.linspace(0.0, end, points * periods + 1)
    table = {"time": time}
    for number, ((first, high, low), rise) in enumerate(zip(powers, rises_at_start)):
        phase = ((time - (end - PERIOD)) / PERIOD) % 1.0
        table[f"power{number}"] = np.where(time < end - 2 * PERIOD, first, np.where(phase < 0.5, high, low))
        table[f"rise{number}"] = np.full_like(time, rise)
    return table, end


def test_running_rise_from_the_mean_power_of_the_last_two_periods():
    # 2 mW at the operating point and before the last two periods, then 1.2 and 0.4 mW by halves
    table, end = thermal_table([(2e-3, 1.2e-3, 0.4e-3), (1e-3, 1e-3, 1e-3)], [2e-3 * RTH, 1e-3 * 2 * RTH])
    rises = dcc_trim.running_rises(table, ["xdcci.xq1", "xdcci.xq2"], end)
    assert rises["xdcci.xq1"] == pytest.approx(0.8e-3 * RTH, rel=2e-3)
    assert rises["xdcci.xq2"] == pytest.approx(2 * RTH * 1e-3, rel=1e-6)


def test_device_without_power_keeps_its_own_rise():
    table, end = thermal_table([(0.0, 1e-3, 1e-3), (1e-3, 0.5e-3, 0.5e-3)], [0.0, 1e-3 * RTH])
    rises = dcc_trim.running_rises(table, ["xmuxm.xq1", "xmuxm.xq2"], end)
    assert list(rises) == ["xmuxm.xq2"]
    assert rises["xmuxm.xq2"] == pytest.approx(0.5e-3 * RTH, rel=1e-3)


def test_short_or_broken_thermal_run_fails():
    table, end = thermal_table([(1e-3, 1e-3, 1e-3)], [1e-3 * RTH])
    with pytest.raises(TrimError, match="covers"):
        dcc_trim.running_rises(table, ["xdcci.xq1"], end + PERIOD)
    with pytest.raises(TrimError, match="covers"):
        dcc_trim.running_rises(table, ["xdcci.xq1"], end, span=end + PERIOD)
    broken = dict(table, power0=table["power0"].copy())
    broken["power0"][7] = np.nan
    with pytest.raises(TrimError, match="not finite"):
        dcc_trim.running_rises(broken, ["xdcci.xq1"], end)
    idle, _ = thermal_table([(0.0, 0.0, 0.0)], [0.0])
    with pytest.raises(TrimError, match="no HBT"):
        dcc_trim.running_rises(idle, ["xdcci.xq1"], end)


def write_cells(folder, skip=None, empty=None):
    lines = []
    for cell in sorted(set(dcc_trim.CELLS.values())):
        if cell == skip:
            continue
        body = [f".subckt {cell} a b c vcc gnd", "xr1 a b gnd rppd w=1u l=2u $ load, not an npn13G2"]
        if cell != empty:
            body += [f"XQ1 a b c gnd npn13G2 Nx=1 $ Nx=1: first of {cell}", "xq2 b a c gnd npn13g2 Nx=4"]
        body.append(f".ends {cell}")
        (folder / f"{cell}.sp").write_text("\n".join(body) + "\n")
        lines.append(f".include {folder / f'{cell}.sp'}")
    (folder / "netlist.spice").write_text("\n".join(lines) + "\n")
    return {"netlist": folder / "netlist.spice"}


def test_every_hbt_of_the_deck_is_found(tmp_path):
    paths = dcc_trim.hbts(write_cells(tmp_path))
    assert len(paths) == 2 * len(dcc_trim.CELLS)
    assert paths[:2] == ["xbias.xq1", "xbias.xq2"]
    assert "xdccq.xq2" in paths and "xmuxt.xq1" in paths
    assert not any("xr1" in path for path in paths)


def test_missing_cell_or_netlist_fails(tmp_path):
    with pytest.raises(TrimError, match="mux4"):
        dcc_trim.hbts(write_cells(tmp_path, skip="mux4"))
    with pytest.raises(TrimError, match="cml_dff"):
        dcc_trim.hbts(write_cells(tmp_path, empty="cml_dff"))
    with pytest.raises(TrimError, match="cannot read"):
        dcc_trim.hbts({"netlist": tmp_path / "missing.spice"})


def test_thermal_nodes_start_at_their_running_rise():
    lines = dcc_trim.initial_state({"ckip": 2.1, "xdcci.xq1.t": 3.4, "vvcc#branch": -0.03, "time": 4e-6},
                                   {"xdcci.xq1": 2.73})
    assert lines == [".ic v(ckip)=2.100000", ".ic v(xdcci.xq1.t)=2.730000"]
    with pytest.raises(Exception):
        dcc_trim.initial_state({"ckip": float("nan")})


@pytest.mark.parametrize("order", [(1.5e-3, 0.1e-3), (0.1e-3, 1.5e-3)])
def test_pair_that_takes_turns_by_period_gets_the_mean_of_both(order):
    table, end = thermal_table([(1e-3, 1e-3, 1e-3)], [1e-3 * RTH])
    time = table["time"]
    turn = ((end - time) // PERIOD) % 2
    table["power0"] = np.where(time < end - 2 * PERIOD, 1e-3, np.where(turn == 0, *order))
    rises = dcc_trim.running_rises(table, ["xmuxm.xqoa1"], end)
    assert rises["xmuxm.xqoa1"] == pytest.approx(0.8e-3 * RTH, rel=2e-3)


# CROSSINGS OF A CURVED EDGE

def bent_edge(x, bend=0.3):
    """A smooth edge through zero at x = 0, steeper above than below."""
    return np.tanh(x) + bend / np.cosh(x) ** 2 - bend


@pytest.mark.parametrize("offset", [0.0, 0.7e-12, 1.9e-12])
def test_bent_edge_sampled_at_the_step_cap(offset):
    # 12 ps edges sampled every 3 ps, the samples shifted against the crossings
    time = np.arange(0.0, 600e-12, dcc_trim.MAX_STEP) + offset
    rise, fall = 200.3e-12, 420.0e-12
    wave = 0.3 * np.where(time < 310e-12, bent_edge((time - rise) / 12e-12), -bent_edge((time - fall) / 12e-12))
    found = dcc_trim.crossings(time, wave, True)
    assert found == pytest.approx([rise], abs=0.015e-12)
    assert dcc_trim.crossings(time, wave, False) == pytest.approx([fall], abs=0.015e-12)

    # a straight line through the same samples misses the bent rise by far more
    index = np.nonzero((wave[1:] > 0) & (wave[:-1] <= 0))[0][0]
    straight = time[index] + wave[index] / (wave[index] - wave[index + 1]) * dcc_trim.MAX_STEP
    assert abs(straight - rise) > 0.03e-12
    assert abs(straight - rise) > 2.5 * abs(found[0] - rise)


def test_glitch_at_a_crossing_falls_back_to_the_straight_line():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-12
    wave = np.array([-1.0, -0.5, 0.5, 0.2, 1.0, 1.0])
    assert dcc_trim.crossings(time, wave, True) == pytest.approx([1.5e-12])


# NEXT STAGE

def clock_pins(lines, instance, cell):
    """Nets on the clock pins of one instance, by pin name, from the subcircuit's port list."""
    ports = (Path(__file__).resolve().parents[1] / "circuits" / f"{cell}.sp").read_text().split("\n")[0].split()[2:]
    found = [line.split() for line in lines if line.split()[:1] == [instance]]
    assert len(found) == 1, f"{instance}: {len(found)} lines"
    nets = found[0][1:-1]
    assert len(nets) == len(ports)
    return {port: net for port, net in zip(ports, nets) if port in ("cip", "cin", "cqp", "cqn")}


def test_next_stage_takes_the_clocks_as_in_the_slice():
    slice_lines = (Path(__file__).resolve().parents[1] / "circuits" / "tx_slice.sp").read_text().splitlines()
    env = {"corner": "tt", "vcc": 2.5, "vdd": 1.2, "header": "header.spice", "netlist": "netlist.spice"}
    deck_lines = dcc_trim.circuit(env, PLAN)
    for instance, cell in (("Xmuxm", "mux4"), ("Xdff", "cml_dff"), ("Xmuxt", "mux4")):
        assert clock_pins(deck_lines, instance, cell) == clock_pins(slice_lines, instance, cell)
    assert clock_pins(deck_lines, "Xdff", "cml_dff") == {"cip": "ckqn", "cin": "ckqp"}
