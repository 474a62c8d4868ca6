import numpy as np
import pytest

from benches.dacs import parse_figures, rising_steps, settle_time, settled_level, step_settling
from benches.sim import SimError


def law_lines(name, values):
    return [f"{name}_code{code} = {value}" for code, value in enumerate(values)]


IMOD = [3.5 + 0.633 * code for code in range(16)]
DEEMPH = [20 * np.log10(27 / (27 - 2 * tap)) for tap in range(8)]


# PARSING

def test_parse_reads_every_code_in_any_order():
    lines = law_lines("imod", IMOD) + law_lines("deemph", DEEMPH)
    text = "\n".join(["Doing analysis at TEMP = 27"] + lines[::-1] + ["Note: done"])
    laws = parse_figures(text, ["imod", "deemph"])
    assert laws["imod"] == pytest.approx(IMOD)
    assert laws["deemph"][7] == pytest.approx(6.3484, abs=1e-4)
    assert laws["deemph"][0] == 0.0


def test_parse_missing_code_fails():
    lines = law_lines("imod", IMOD)
    del lines[9]
    with pytest.raises(SimError, match="code 9"):
        parse_figures("\n".join(lines), ["imod"])


def test_parse_empty_value_fails():
    # ngspice prints an empty value when the vector behind it was never made
    lines = law_lines("ibias", IMOD)
    lines[4] = "ibias_code4 = "
    with pytest.raises(SimError, match="garbled"):
        parse_figures("\n".join(lines), ["ibias"])


def test_parse_garbled_value_fails():
    lines = law_lines("ibias", IMOD)
    lines[4] = "ibias_code4 = 4.1e-3mA"
    with pytest.raises(SimError, match="unreadable"):
        parse_figures("\n".join(lines), ["ibias"])


def test_parse_nan_fails():
    lines = law_lines("imod", IMOD)
    lines[0] = "imod_code0 = nan"
    with pytest.raises(SimError, match="nan"):
        parse_figures("\n".join(lines), ["imod"])


def test_parse_repeated_code_fails():
    lines = law_lines("imod", IMOD) + ["imod_code3 = 5.4"]
    with pytest.raises(SimError, match="twice"):
        parse_figures("\n".join(lines), ["imod"])


def test_parse_code_out_of_range_fails():
    lines = law_lines("deemph", DEEMPH) + ["deemph_code8 = 7.0"]
    with pytest.raises(SimError, match="beyond"):
        parse_figures("\n".join(lines), ["deemph"])


def test_parse_unexpected_law_fails():
    lines = law_lines("imod", IMOD) + law_lines("ibias", IMOD)
    with pytest.raises(SimError, match="unexpected"):
        parse_figures("\n".join(lines), ["imod"])


# STEP COUNTING

def test_rising_steps_of_a_monotonic_law():
    assert rising_steps(IMOD) == 15
    assert rising_steps(DEEMPH) == 7


def test_rising_steps_counts_a_falling_code_as_a_miss():
    values = list(IMOD)
    values[8] = values[7] - 0.01
    assert rising_steps(values) == 14
    assert rising_steps(values[::-1]) == 1


def test_rising_steps_counts_a_flat_code_as_a_miss():
    values = list(IMOD)
    values[5] = values[4]
    assert rising_steps(values) == 14


def test_rising_steps_rejects_short_or_bad_input():
    with pytest.raises(SimError):
        rising_steps([4.0])
    with pytest.raises(SimError):
        rising_steps([4.0, float("nan"), 5.0])


# SETTLING

TAU = 200e-9


def exponential_step(start, before, after, stop=4e-6, step=5e-9):
    t = np.arange(0, stop, step)
    y = np.where(t <= start, before, after + (before - after) * np.exp(-(t - start) / TAU))
    return t, y


def test_settle_time_of_an_exponential_rise():
    # 1.25 mA rising to 12.96 mA settles to 1 % of 12.96 after tau ln(1.25 / 0.1296)
    t, y = exponential_step(1e-6, 11.71, 12.96)
    found = settle_time(t, y, 1e-6, 4e-6, 12.96, 0.1296)
    assert found == pytest.approx(TAU * np.log(1.25 / 0.1296), abs=6e-9)


def test_settle_time_of_a_fall_uses_its_own_sign():
    t, y = exponential_step(1e-6, 12.96, 11.71)
    found = settle_time(t, y, 1e-6, 4e-6, 11.71, 0.1171)
    assert found == pytest.approx(TAU * np.log(1.25 / 0.1171), abs=6e-9)


def test_settle_time_counts_a_late_excursion():
    t, y = exponential_step(1e-6, 11.71, 12.96)
    y = y.copy()
    y[(t > 2.5e-6) & (t < 2.52e-6)] += 0.5
    assert settle_time(t, y, 1e-6, 4e-6, 12.96, 0.1296) == pytest.approx(1.52e-6, abs=6e-9)


def test_settle_time_fails_when_never_settled():
    t, y = exponential_step(1e-6, 11.71, 12.96)
    with pytest.raises(SimError, match="not within"):
        settle_time(t, y, 1e-6, 4e-6, 14.0, 0.1296)


def test_settled_level_fails_on_a_moving_signal():
    t = np.arange(0, 2e-6, 5e-9)
    y = 10.0 + 1e5 * t
    with pytest.raises(SimError, match="not settled"):
        settled_level(t, y, 2e-6, 0.1)


def test_step_settling_checks_the_size_against_the_sweep():
    t, y = exponential_step(1e-6, 11.71, 12.96)
    found, final = step_settling(t, y, 1e-6, 4e-6, None, 1.25, 0.1296)
    assert final == pytest.approx(12.96, abs=1e-4)
    assert found == pytest.approx(TAU * np.log(1.25 / 0.1296), abs=6e-9)
    with pytest.raises(SimError, match="step of"):
        step_settling(t, y, 1e-6, 4e-6, None, 2.5, 0.1296)
    with pytest.raises(SimError, match="step of"):
        step_settling(t, y, 1e-6, 4e-6, None, -1.25, 0.1296)
