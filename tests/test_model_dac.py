import numpy as np
import pytest

from model import dac


def test_straight_line():
    currents = 3.5e-3 + 0.633e-3 * np.arange(16)
    law = dac.modulation(currents)
    assert law.slope == pytest.approx(0.633e-3)
    assert law.intercept == pytest.approx(3.5e-3)
    assert np.abs(law.inl).max() < 1e-9
    assert np.abs(law.dnl).max() < 1e-9
    assert law.rising_steps == 15 and law.monotonic
    assert law.at(13) == pytest.approx(11.729e-3)


def test_bump_in_the_middle():
    # a bump at the middle code moves the intercept by a fifth of it and leaves the slope
    law = dac.fit(range(5), [0, 1, 2.4, 3, 4])
    assert law.slope == pytest.approx(1.0)
    assert law.intercept == pytest.approx(0.08)
    assert law.inl == pytest.approx([-0.08, -0.08, 0.32, -0.08, -0.08])
    assert law.dnl == pytest.approx([0, 0.4, -0.4, 0])


@pytest.mark.parametrize("values", [[0, 1, 0.9, 3, 4, 5], [0, 1, 2, 3, 4.2, 4.1]])
def test_a_falling_step_is_counted(values):
    law = dac.bias(values)
    assert law.rising_steps == 4
    assert not law.monotonic


def test_falling_law_has_negative_slope():
    law = dac.fit(range(4), [3, 2, 1, 0])
    assert law.slope == pytest.approx(-1)
    assert law.rising_steps == 0
    assert law.dnl == pytest.approx([0, 0, 0])


def test_deemphasis_law():
    db = [dac.deemphasis_db(tap) for tap in range(8)]
    assert db[0] == 0 and db[7] == pytest.approx(6.35, abs=0.01)
    law = dac.deemphasis(db)
    assert law.slope == pytest.approx(2 / 27)
    assert np.abs(law.inl).max() < 1e-9
    assert law.rising_steps == 7


def test_trim_reach():
    ps = [1.25 * (code - 16) for code in range(32)]
    assert dac.trim_reach(ps) == pytest.approx({"low": 20.0, "high": 18.75, "max_step": 1.25})
    assert dac.trim(ps).slope == pytest.approx(1.25)
    ps[20] -= 4.0
    assert dac.trim_reach(ps)["max_step"] == pytest.approx(5.25)


def test_levels_follow_the_current():
    currents = [1e-3 * code for code in range(1, 17)]
    one, zero = dac.levels(currents, 7, 0.29, -0.31)
    assert one[7] == pytest.approx(0.29) and zero[7] == pytest.approx(-0.31)
    assert one[3] == pytest.approx(-0.01 + 0.30 * 4 / 8)
    assert zero[15] == pytest.approx(-0.01 - 0.30 * 16 / 8)


@pytest.mark.parametrize("codes, values", [
    ([0, 1, 2], [1.0, float("nan"), 3.0]),
    ([0, 1, 2], [1.0, 2.0]),
    ([0, 2, 3], [1.0, 2.0, 3.0]),
    ([2, 1, 0], [1.0, 2.0, 3.0]),
    ([0, 1], [1.0, 2.0]),
    ([0, 1, 2], [1.0, 1.0, 1.0]),
    ([0, 1, 2], ["1", "x", "3"]),
])
def test_garbled_sweep_fails(codes, values):
    with pytest.raises(ValueError):
        dac.fit(codes, values)


def test_short_trim_sweep_fails():
    with pytest.raises(ValueError):
        dac.trim_reach([1.25 * code for code in range(16)])


def test_mission_code_without_current_fails():
    with pytest.raises(ValueError):
        dac.levels([0.0] * 16, 3, 0.3, -0.3)
