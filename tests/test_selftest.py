import copy

import numpy as np
import pytest

from benches import selftest
from benches.selftest import SelftestError
from benches.selftest_plot import read_scan
from tb.logic_bench import judge_selftest

THRESHOLD = list(np.linspace(-64e-3, 62e-3, 64))  # 2 mV a code
ONE = [0.3] * 16
ZERO = [-0.3] * 16


def plant(one=ONE, zero=ZERO, threshold=THRESHOLD):
    return {"level_one_v": list(one), "level_zero_v": list(zero), "threshold_v": list(threshold)}


# COMPUTED DIFFERENCE
def test_computed_difference_is_an_eighth_of_the_swing_over_the_lsb():
    assert selftest.threshold_lsb(THRESHOLD) == pytest.approx(2e-3)
    assert selftest.computed_lsb(ONE, ZERO, THRESHOLD) == pytest.approx([37.5] * 16)


def test_computed_difference_follows_each_code_and_sign():
    one = [0.1 + 0.01 * code for code in range(16)]
    zero = [-value for value in one]
    computed = selftest.computed_lsb(one, zero, THRESHOLD)
    assert computed[0] == pytest.approx(12.5)
    assert computed[15] == pytest.approx(31.25)
    assert selftest.computed_lsb(zero, one, THRESHOLD)[15] == pytest.approx(-31.25)


@pytest.mark.parametrize("threshold", [THRESHOLD[::-1], THRESHOLD[:63], THRESHOLD[:-1] + [float("nan")], "thr"])
def test_bad_threshold_law_fails(threshold):
    with pytest.raises(SelftestError):
        selftest.computed_lsb(ONE, ZERO, threshold)


def test_short_level_table_fails():
    with pytest.raises(SelftestError):
        selftest.computed_lsb(ONE[:15], ZERO, THRESHOLD)


# READINGS
@pytest.mark.parametrize("reading, expected", [(0x25, (37, False)), (0x85, (5, True)), (0x7F, (-1, False)),
                                               (0xC0, (-64, True)), (0x00, (0, False))])
def test_register_decodes_as_twos_complement_and_rail(reading, expected):
    assert selftest.decode(reading) == expected


@pytest.mark.parametrize("reading", [256, -1, "37", True, None, 3.0])
def test_garbled_reading_fails(reading):
    with pytest.raises(SelftestError):
        selftest.decode(reading)


# ERROR FIGURE
@pytest.mark.parametrize("reported, computed", [([10, 20], [10.4, 18.5]), ([20, 10], [18.5, 10.4])])
def test_error_is_the_worst_code_in_either_order(reported, computed):
    assert selftest.error_lsb(reported, [False, False], computed) == pytest.approx(1.5)


def test_error_counts_a_low_reading_as_much_as_a_high_one():
    assert selftest.error_lsb([9, 30], [False, False], [10.5, 30.2]) == pytest.approx(1.5)


def test_rail_code_counts_beyond_any_reading():
    assert selftest.error_lsb([10, 20], [False, True], [10.0, 20.0]) == selftest.RAIL_ERROR_LSB


@pytest.mark.parametrize("reported, rails, computed", [([10], [False, False], [10.0, 11.0]), ([], [], []),
                                                      ([10.0], [False], [10.0]), ([10], [1], [10.0]),
                                                      ([10], [False], [float("nan")])])
def test_garbled_error_inputs_fail(reported, rails, computed):
    with pytest.raises(SelftestError):
        selftest.error_lsb(reported, rails, computed)


# SCAN OF ONE CORNER
def scan_result(readings=None, **changes):
    result = {"error": None, "codes": list(range(16)), "forced_ok": True,
              "readings": readings if readings is not None else [37 + (code % 2) for code in range(16)]}
    result.update(changes)
    return result


def test_figures_of_a_scan():
    readings = [37] * 16
    readings[3] = 0x80 | 36
    figures = selftest.figures(scan_result(readings), plant())
    assert figures["selftest_rail_codes"] == 1
    assert figures["selftest_error_lsb"] == selftest.RAIL_ERROR_LSB
    assert figures["selftest_code03_lsb"] == 36
    assert figures["selftest_computed_code15_lsb"] == pytest.approx(37.5)
    assert selftest.figures(scan_result([38] * 16), plant())["selftest_error_lsb"] == pytest.approx(0.5)


@pytest.mark.parametrize("result", [scan_result(error="self-test did not start"), scan_result(codes=[0, 1]),
                                    scan_result(readings=[37] * 15), scan_result(readings=[37] * 15 + [300]),
                                    scan_result(forced_ok=False), "scan"])
def test_bad_scan_fails(result):
    with pytest.raises(SelftestError):
        selftest.figures(result, plant())


# PRINTED SCAN
def printed(skip=None, garble=None):
    lines = ["selftest_error_lsb = 1.0000", "selftest_rail_codes = 0"]
    for code in range(16):
        lines.append(f"selftest_code{code:02d}_lsb = {9 + 2 * code}")
        lines.append(f"selftest_computed_code{code:02d}_lsb = {9.5 + 2 * code:.4f}")
    lines = [line for line in lines if not skip or not line.startswith(skip)]
    if garble:
        lines = [f"{line.split(' = ')[0]} = x" if line.startswith(garble) else line for line in lines]
    return "\n".join(lines) + "\n"


def test_printed_scan_is_read():
    scan = read_scan(printed())
    assert scan["reported"][15] == 39
    assert scan["computed"][0] == pytest.approx(9.5)
    assert scan["rail_codes"] == 0


@pytest.mark.parametrize("text", [printed(skip="selftest_code07_lsb"), printed(garble="selftest_computed_code03"),
                                  printed().replace("selftest_code02_lsb = 13", "selftest_code02_lsb = 13.5"), ""])
def test_incomplete_printed_scan_fails(text):
    with pytest.raises(ValueError):
        read_scan(text)


# LOGIC BENCH VERDICT
CASE = {"codes": [8, 15], "rail": []}


def bench_result(readings, **changes):
    registers = {"mod": 15, "tap": 3, "bias": 9, "bias_en": 1}
    result = {"error": None, "codes": [8, 15], "readings": readings, "forced_ok": True,
              "registers": registers, "outputs": dict(registers)}
    result.update(changes)
    return result


def logic_plant():
    one = [0.1 + 0.01 * code for code in range(16)]
    return plant(one, [-value for value in one])


def test_readings_within_one_lsb_pass():
    # computed 22.5 at code 8 and 31.25 at code 15
    assert judge_selftest(CASE, bench_result([23, 31]), logic_plant()) == []
    assert judge_selftest(CASE, bench_result([22, 32]), logic_plant()) == []


@pytest.mark.parametrize("readings", [[24, 31], [23, 30], [11, 31], [0x7F & -23, 31]])
def test_reading_off_by_more_than_one_lsb_is_a_miss(readings):
    misses = judge_selftest(CASE, bench_result(readings), logic_plant())
    assert len(misses) == 1 and misses[0].startswith("code")


def test_rail_flag_must_match_the_case():
    railed = dict(CASE, rail=[15])
    assert judge_selftest(railed, bench_result([23, 0x80 | 40]), logic_plant()) == []
    assert len(judge_selftest(railed, bench_result([23, 31]), logic_plant())) == 1
    assert len(judge_selftest(CASE, bench_result([23, 0x80 | 31]), logic_plant())) == 1


def test_state_not_forced_or_not_restored_is_a_miss():
    assert len(judge_selftest(CASE, bench_result([23, 31], forced_ok=False), logic_plant())) == 1
    changed = bench_result([23, 31])
    changed["outputs"] = dict(changed["outputs"], bias_en=0)
    assert len(judge_selftest(CASE, changed, logic_plant())) == 1


def test_case_that_did_not_finish_is_a_miss():
    assert judge_selftest(CASE, bench_result([], error="self-test did not start"), logic_plant()) == \
        ["self-test did not start"]
    assert len(judge_selftest(CASE, bench_result([23]), logic_plant())) == 1


def test_slow_cold_plant_leaves_room_for_four_sigma_up_to_code_13():
    from tb.logic_bench import FOUR_SIGMA, slow_cold_plant
    from model.duty import DutyPlant

    params = copy.deepcopy(slow_cold_plant())
    model = DutyPlant(params)
    threshold = params["threshold_v"]
    for code, fits in ((13, True), (15, False)):
        nine = model.pattern_average("1111111110000000", code, 0, False, 0, 16, 16)
        seven = model.pattern_average("0001111111000000", code, 0, False, 0, 16, 16)
        inside = threshold[1] < seven - FOUR_SIGMA and nine + FOUR_SIGMA < threshold[63]
        assert inside == fits
