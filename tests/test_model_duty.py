import copy
import json
import math

import pytest

from model import duty
from model.duty import NOMINAL, DutyPlant, repeat

PERIOD = 4 / 8.5e9
SWING = 13e-3 * 25  # half the differential peak to peak at code 15
GAIN = 0.8


def settled(plant, pattern, mod=15, tap=0, bias_on=False, bias=0, dcci=16, dccq=16, words=400):
    word = repeat(pattern)
    for _ in range(words):
        plant.clock(word, mod, tap, bias_on, bias, dcci, dccq, 32)
    return plant.comparator_input


def plant_with(i_ps, q_ps, params=NOMINAL):
    plant = DutyPlant(params)
    plant.inject(i_ps, q_ps)
    return plant


# NOMINAL VALUES
def test_nominal_tables():
    assert NOMINAL["level_one_v"][15] == pytest.approx(0.325)
    assert NOMINAL["level_zero_v"][0] == pytest.approx(-3.5e-3 * 25)
    assert NOMINAL["bias_shift_v"][15] == pytest.approx(-10.6e-3 * 25)
    assert NOMINAL["threshold_v"][0] == pytest.approx(-64e-3)
    assert NOMINAL["threshold_v"][63] == pytest.approx(62e-3)
    assert NOMINAL["trim_ps"]["i"][17] - NOMINAL["trim_ps"]["i"][16] == pytest.approx(1.25)
    slow, fast = NOMINAL["rc_tau_s"]
    assert slow * fast == pytest.approx((40e-9) ** 2)
    assert slow + fast == pytest.approx(2.1 * 40e-9)


# DUTY ERRORS
@pytest.mark.parametrize("error_ps", [10.0, -6.0])
def test_error_on_i_moves_the_i_patterns_only(error_ps):
    expected = 2 * SWING * error_ps * 1e-12 / PERIOD * GAIN
    assert settled(plant_with(error_ps, 0), "1100") == pytest.approx(expected, rel=1e-6)
    assert settled(plant_with(error_ps, 0), "0011") == pytest.approx(-expected, rel=1e-6)
    assert settled(plant_with(error_ps, 0), "0110") == pytest.approx(0, abs=1e-9)
    assert settled(plant_with(error_ps, 0), "1001") == pytest.approx(0, abs=1e-9)


def test_error_on_q_moves_the_q_patterns_only():
    expected = 2 * SWING * 10e-12 / PERIOD * GAIN
    assert settled(plant_with(0, 10), "0110") == pytest.approx(expected, rel=1e-6)
    assert settled(plant_with(0, 10), "1001") == pytest.approx(-expected, rel=1e-6)
    assert settled(plant_with(0, 10), "1100") == pytest.approx(0, abs=1e-9)
    assert settled(plant_with(0, 10), "0011") == pytest.approx(0, abs=1e-9)


def test_pattern_difference_per_ps():
    plant = plant_with(1.0, 0)
    high = plant.pattern_average("1100", 15, 0, False, 0, 16, 16)
    low = plant.pattern_average("0011", 15, 0, False, 0, 16, 16)
    assert (high - low) * GAIN == pytest.approx(2.21e-3, rel=0.01)


def test_trim_cancels_the_injected_error():
    plant = plant_with(5.0, -2.5)
    assert plant.residual_ps(12, 18) == pytest.approx((0.0, 0.0))
    assert plant.pattern_average("1100", 15, 0, False, 0, 12, 18) == pytest.approx(0, abs=1e-12)
    assert plant.pattern_average("0110", 15, 0, False, 0, 12, 18) == pytest.approx(0, abs=1e-12)
    assert plant.residual_ps(16, 16) == pytest.approx((5.0, -2.5))


# SELF-TEST PATTERNS
NINE_ONES = "1111111110000000"
SEVEN_ONES = "0001111111000000"


def test_self_test_patterns_reach_the_comparator_at_an_eighth_of_the_swing():
    assert settled(plant_with(0, 0), NINE_ONES) == pytest.approx(GAIN * SWING / 8, rel=1e-6)
    assert settled(plant_with(0, 0), SEVEN_ONES) == pytest.approx(-GAIN * SWING / 8, rel=1e-6)
    assert settled(plant_with(0, 0), NINE_ONES, mod=0) == pytest.approx(GAIN * 3.5e-3 * 25 / 8, rel=1e-6)


@pytest.mark.parametrize("i_ps, q_ps", [(10.0, -6.0), (-6.0, 10.0)])
def test_self_test_difference_ignores_duty_errors(i_ps, q_ps):
    plant = plant_with(i_ps, q_ps)
    nine = plant.pattern_average(NINE_ONES, 15, 0, False, 0, 16, 16)
    seven = plant.pattern_average(SEVEN_ONES, 15, 0, False, 0, 16, 16)
    assert nine - seven == pytest.approx(SWING / 4, rel=1e-9)
    assert nine != pytest.approx(SWING / 8, rel=1e-6)


def test_self_test_trip_moves_with_the_offset():
    params = copy.deepcopy(NOMINAL)
    params["offset_v"] = 0.02
    plant = DutyPlant(params)
    average = SWING / 8
    below = [plant.clock(repeat(NINE_ONES), 15, 0, False, 0, 16, 16, 51) for _ in range(400)][-1]
    above = [plant.clock(repeat(NINE_ONES), 15, 0, False, 0, 16, 16, 42) for _ in range(400)][-1]
    assert params["threshold_v"][42] + 0.02 < average < params["threshold_v"][51] + 0.02
    assert (below, above) == (0, 1)


# TAP AND BIAS
def test_tap_mixes_the_other_clock():
    # With tap 7 and 15 ps on Q, the 1100 average is nulled by 5.25 ps on I.
    assert plant_with(5.25, 15).pattern_average("1100", 15, 7, False, 0, 16, 16) == pytest.approx(0, abs=1e-12)
    value = plant_with(4.0, 15).pattern_average("1100", 15, 7, False, 0, 16, 16)
    assert value == pytest.approx(2 * SWING / PERIOD * (20 * 4e-12 - 7 * 15e-12) / 27, rel=1e-9)


@pytest.mark.parametrize("tap", [0, 3, 7])
def test_tap_lowers_the_all_ones_level(tap):
    plant = DutyPlant(NOMINAL)
    assert plant.pattern_average("1111", 15, tap, False, 0, 16, 16) == pytest.approx(SWING * (27 - 2 * tap) / 27)
    assert plant.pattern_average("0000", 15, tap, False, 0, 16, 16) == pytest.approx(-SWING * (27 - 2 * tap) / 27)


def test_tap_takes_the_last_bit_of_the_word_before():
    plant = DutyPlant(NOMINAL)
    ones = plant.word_average(2**64 - 1, 15, 7, False, 0, 16, 16, previous=1)
    after_zero = plant.word_average(2**64 - 1, 15, 7, False, 0, 16, 16, previous=0)
    assert ones - after_zero == pytest.approx(-2 * SWING * 7 / 27 / 64)


def test_bias_shifts_every_pattern():
    plant = DutyPlant(NOMINAL)
    off = plant.pattern_average("1100", 15, 0, False, 9, 16, 16)
    on = plant.pattern_average("1100", 15, 0, True, 9, 16, 16)
    assert on - off == pytest.approx(-(4.6e-3 + 0.4e-3 * 9) * 25)


# RC AVERAGE
@pytest.mark.parametrize("words", [4, 16, 128])
def test_rc_settles_as_two_poles(words):
    slow, fast = NOMINAL["rc_tau_s"]
    time = words * 64 / 8.5e9
    closed = 1 - (slow * math.exp(-time / slow) - fast * math.exp(-time / fast)) / (slow - fast)
    plant = DutyPlant(NOMINAL)
    assert settled(plant, "1111", words=words) == pytest.approx(GAIN * SWING * closed, rel=1e-9, abs=1e-12)


def test_rc_with_equal_poles():
    params = copy.deepcopy(NOMINAL)
    params["rc_tau_s"] = [40e-9, 40e-9]
    time = 16 * 64 / 8.5e9
    closed = 1 - (1 + time / 40e-9) * math.exp(-time / 40e-9)
    assert settled(DutyPlant(params), "1111", words=16) == pytest.approx(GAIN * SWING * closed, rel=1e-9)


# COMPARATOR
def test_comparator_trips_at_threshold_plus_offset():
    params = copy.deepcopy(NOMINAL)
    params["offset_v"] = 15e-3
    plant = DutyPlant(params)
    word = repeat("1110")
    level = plant.pattern_average("1110", 2, 0, False, 0, 16, 16)
    assert level == pytest.approx((3.5e-3 + 9.5e-3 * 2 / 15) * 25 / 2)
    for _ in range(400):
        plant.clock(word, 2, 0, False, 0, 16, 16, 32)
    above = [code for code in range(64) if plant.clock(word, 2, 0, False, 0, 16, 16, code)]
    first_low = len(above)
    assert above == list(range(first_low))
    assert NOMINAL["threshold_v"][first_low - 1] + 15e-3 < level <= NOMINAL["threshold_v"][first_low] + 15e-3


@pytest.mark.parametrize("offset", [-20e-3, 20e-3])
def test_offset_sign(offset):
    params = copy.deepcopy(NOMINAL)
    params["offset_v"] = offset
    plant = DutyPlant(params)
    settled(plant, "1100")
    assert plant.clock(repeat("1100"), 15, 0, False, 0, 16, 16, 32) == int(offset < 0)


def test_codes_out_of_range_fail():
    plant = DutyPlant(NOMINAL)
    with pytest.raises(ValueError):
        plant.clock(0, 16, 0, False, 0, 16, 16, 32)
    with pytest.raises(ValueError):
        plant.clock(0, 15, 0, False, 0, 32, 16, 32)
    with pytest.raises(ValueError):
        plant.clock(0, 15, 0, False, 0, 16, 16, 64)
    with pytest.raises(ValueError):
        plant.clock(2**64, 15, 0, False, 0, 16, 16, 32)


# PARAMETER FILES
def test_json_round_trip(tmp_path):
    params = copy.deepcopy(NOMINAL)
    params["offset_v"] = 4e-3
    DutyPlant(params).to_json(tmp_path / "plant.json")
    assert duty.from_json(tmp_path / "plant.json").params == DutyPlant(params).params


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({key: value for key, value in NOMINAL.items() if key != "rc_gain"}),
    json.dumps(dict(NOMINAL, threshold_v=NOMINAL["threshold_v"][:63])),
    json.dumps(dict(NOMINAL, trim_ps={"i": NOMINAL["trim_ps"]["i"]})),
    json.dumps(dict(NOMINAL, rc_tau_s=[40e-9, -1e-9])),
    json.dumps(dict(NOMINAL, offset_v="0")),
    json.dumps(dict(NOMINAL, level_one_v=[None] * 16)),
    json.dumps(dict(NOMINAL, extra=1)),
    json.dumps(dict(NOMINAL, word_s=32 / 8.5e9)),
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "plant.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        duty.from_json(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError):
        duty.from_json(tmp_path / "absent.json")


def test_not_a_number_fails():
    with pytest.raises(ValueError):
        DutyPlant(dict(NOMINAL, rc_gain=float("nan")))
