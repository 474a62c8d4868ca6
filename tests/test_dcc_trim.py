from pathlib import Path

import numpy as np
import pytest

from benches import dcc_trim
from benches.dcc_trim import CODES, KNOTS, MIDDLE, PERIOD, TrimError

CASES = Path(__file__).resolve().parent / "cases"
EDGE = 30e-12
DELAY = 70e-12
UNIT = 12.5e-6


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


def every_period(name, highs):
    """A clock that holds each knot's high time from the start of its window."""
    first = dcc_trim.input_rises(name)[0] - (dcc_trim.HOLD - 1) * PERIOD
    rises = [first + number * PERIOD for number in range(dcc_trim.HOLD * len(KNOTS))]
    return clock(rises, [high for high in highs for _ in range(dcc_trim.HOLD)])


def knot_line(step_ps, offset_ps=0.0):
    return [PERIOD / 2 + (offset_ps + step_ps * (code - MIDDLE)) * 1e-12 for code in KNOTS]


# HIGH TIMES

def test_known_high_times():
    highs = knot_line(1.25, offset_ps=7.0)
    time, wave = clock(dcc_trim.input_rises("i"), highs)
    measured = dcc_trim.high_times(time, wave, dcc_trim.input_rises("i"), PERIOD)
    assert np.allclose(measured, highs, atol=1e-15)


def test_short_high_time_is_not_taken_for_the_low_time():
    highs = [180e-12] * len(KNOTS)
    time, wave = clock(dcc_trim.input_rises("i"), highs)
    measured = dcc_trim.high_times(time, wave, dcc_trim.input_rises("i"), PERIOD)
    assert np.allclose(measured, 180e-12, atol=1e-15)


def test_inverted_clock_gives_the_low_time():
    highs = [180e-12] * len(KNOTS)
    rises = dcc_trim.input_rises("i")
    time, wave = every_period("i", highs)
    measured = dcc_trim.high_times(time, -wave, [rise + 200e-12 for rise in rises], PERIOD)
    assert np.allclose(measured, PERIOD - 180e-12, atol=1e-15)


def test_missing_pulse_fails():
    rises = dcc_trim.input_rises("i")
    time, wave = clock(rises, knot_line(1.25))
    wave = np.where((time > rises[2]) & (time < rises[2] + PERIOD), -0.3, wave)
    with pytest.raises(TrimError, match="knot 2"):
        dcc_trim.high_times(time, wave, rises, PERIOD)


def test_nan_and_bad_time_fail():
    rises = dcc_trim.input_rises("i")
    time, wave = clock(rises, knot_line(1.25))
    broken = wave.copy()
    broken[10] = np.nan
    with pytest.raises(TrimError):
        dcc_trim.high_times(time, broken, rises, PERIOD)
    with pytest.raises(TrimError):
        dcc_trim.high_times(time[::-1], wave, rises, PERIOD)


# CURVE FROM CURRENTS AND KNOTS

def linear_difference():
    return [UNIT * 2 * (code - MIDDLE) for code in range(CODES)]


def test_linear_curve():
    curve = dcc_trim.trim_curve(linear_difference(), knot_line(1.25, offset_ps=7.0))
    assert curve[MIDDLE] == 0.0
    assert curve[0] == pytest.approx(-20.0, abs=1e-6)
    assert curve[-1] == pytest.approx(18.75, abs=1e-6)
    assert np.allclose(np.diff(curve), 1.25)


def test_short_unit_shows_as_a_short_step():
    difference = np.array(linear_difference())
    difference[12:] -= 0.5 * UNIT
    curve = dcc_trim.trim_curve(difference, knot_line(1.25))
    steps = np.diff(curve)
    lower = max(knot for knot in KNOTS if knot <= 11)
    upper = min(knot for knot in KNOTS if knot >= 12)
    per_unit = (upper - lower) * 1.25 / (2 * (upper - lower) - 0.5)
    assert steps[11] == pytest.approx(1.5 * per_unit, rel=1e-6)
    assert steps[10] == pytest.approx(2 * per_unit, rel=1e-6)


def test_falling_difference_through_knots_fails():
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(linear_difference()[::-1], knot_line(1.25))


def test_missing_code_fails():
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(linear_difference()[:-1], knot_line(1.25))
    difference = linear_difference()
    difference[5] = float("nan")
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(difference, knot_line(1.25))
    with pytest.raises(TrimError):
        dcc_trim.trim_curve(linear_difference(), knot_line(1.25)[:-1])


# TRIM CURRENT SWEEP

def current_sweep(path, codes=range(CODES), extra=""):
    lines = ["v-sweep code ia_i ib_i ia_q ib_q"]
    for code in codes:
        on = (code + 1) * UNIT
        lines.append(f"{code:.6e} {code:.6e} {on:.6e} {(33 - code) * UNIT:.6e} {on * 1.01:.6e} {(33 - code) * UNIT:.6e}")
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


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_summary_takes_the_worse_clock(order):
    weak, strong = order
    curves = {weak: curve(0.9), strong: curve(1.3, bump_code=20, bump_ps=0.6)}
    result = dcc_trim.summary(curves)
    assert result["reach_low_ps"] == pytest.approx(16 * 0.9)
    assert result["reach_high_ps"] == pytest.approx(15 * 0.9)
    assert result["max_step_ps"] == pytest.approx(1.9)


def test_summary_counts_a_falling_step():
    curves = {"i": curve(1.2, bump_code=8, bump_ps=-3.0), "q": curve(1.2)}
    assert dcc_trim.summary(curves)["max_step_ps"] == pytest.approx(1.8)


def test_summary_needs_both_clocks():
    with pytest.raises(TrimError):
        dcc_trim.summary({"i": curve(1.2)})
    with pytest.raises(TrimError):
        dcc_trim.summary({"i": curve(1.2), "q": curve(1.2)[:-1]})


# WAVEFORM FILES

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_knots_from_file(tmp_path):
    time_i, out_i = every_period("i", knot_line(1.25, offset_ps=3.0))
    time_q, out_q = every_period("q", knot_line(-1.1))
    grid = np.linspace(0, max(time_i[-1], time_q[-1]), 100001)
    path = tmp_path / "trim.txt"
    write_table(path, {"time": grid, "outi": np.interp(grid, time_i, out_i), "outq": np.interp(grid, time_q, out_q)})
    highs = dcc_trim.knot_highs(path)
    assert (highs["i"][0] - PERIOD / 2) * 1e12 == pytest.approx(-17.0, abs=0.01)
    assert (highs["q"][0] - PERIOD / 2) * 1e12 == pytest.approx(17.6, abs=0.01)


def test_unsettled_knot_fails(tmp_path):
    time_i, out_i = every_period("i", knot_line(1.25))
    rises = dcc_trim.input_rises("i")
    shifted = time_i.copy()
    late = (time_i > rises[1] - PERIOD / 4) & (time_i < rises[1] + PERIOD / 4)
    shifted[late] += 0.5e-12
    grid = np.linspace(0, time_i[-1], 100001)
    path = tmp_path / "trim.txt"
    write_table(path, {"time": grid, "outi": np.interp(grid, shifted, out_i), "outq": np.interp(grid, time_i, out_i)})
    with pytest.raises(TrimError, match="still moving"):
        dcc_trim.knot_highs(path)


def test_garbled_file_fails():
    with pytest.raises(TrimError):
        dcc_trim.knot_highs(CASES / "dcc_trim_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError):
        dcc_trim.knot_highs(tmp_path / "trim.txt")
