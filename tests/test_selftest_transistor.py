from pathlib import Path

import numpy as np
import pytest

from benches import selftest, selftest_transistor as transistor
from benches.selftest_transistor import TransistorSelftestError

ENV = {"corner": "tt", "vdd": 1.2, "vcc": 2.5, "header": Path("header.spice"), "netlist": Path("cells.spice")}
UI = transistor.UI
PERIOD = transistor.PERIOD


def walk_text(searches, ends=None, vdd=1.2):
    """Results of a search run from the (first code, trip code) of each search, walked as the deck walks."""
    lines = []
    for index, (first, trip) in enumerate(searches):
        low, high, thr = 0, 64, first
        while high - low > 1:
            decided = thr <= trip
            lines.append(f"decision {index} {thr} {vdd * decided:.4f}")
            low, high, thr = (thr, high, thr + 1) if decided else (low, thr, thr - 1)
        lines.append(f"search {index} {low if ends is None else ends[index]} {high}")
    return "\n".join(lines) + "\nsearch_done\n"


def scan(readings, rails=None):
    rails = rails or [False] * 16
    return {"error": None, "codes": list(range(16)), "forced_ok": True,
            "readings": [(value & 0x7F) | (0x80 if rail else 0) for value, rail in zip(readings, rails)]}


# PATTERNS

def test_pattern_edges_follow_the_bits_first_sent_first():
    edges = transistor.pattern_edges([("1111111110000000", 2), ("0001111111000000", 1)], start=0.0)
    times = [round(time / UI) for time, _ in edges]
    assert times == [0, 9, 16, 25, 35, 42]
    assert [bit for _, bit in edges] == [1, 0, 1, 0, 1, 0]


def test_garbled_pattern_fails():
    with pytest.raises(TransistorSelftestError):
        transistor.pattern_edges([("11x0", 1)])


def test_first_edge_is_kept_whatever_the_first_bit_when_the_level_is_unknown():
    edges = transistor.pattern_edges([("0011", 1)], start=0.0, first=None)
    assert [(round(time / UI), bit) for time, bit in edges] == [(0, 0), (2, 1)]
    assert [round(time / UI) for time, _ in transistor.pattern_edges([("0011", 1)], start=0.0)] == [2]


def test_pad_deck_runs_the_code_at_tap_0_with_the_bias_off_into_the_channel():
    lines, control = transistor.pad_deck(ENV, 13, {"outp": 2.4})
    assert {"vmod0 mod0 0 1.2000", "vmod1 mod1 0 0.0000", "vmod2 mod2 0 1.2000", "vmod3 mod3 0 1.2000",
            "vtap0 tap0 0 0.0000", "vtap1 tap1 0 0.0000", "vtap2 tap2 0 0.0000",
            "vbias_en bias_en 0 0.0000", "Xflexp outp farp gnd flex50"} <= set(lines)
    tran = [line for line in control if line.startswith("tran ")]
    assert len(tran) == 1
    periods = sum(transistor.PERIODS.values())
    stop = float(tran[0].split()[2].rstrip("n")) * 1e-9
    assert transistor.PATTERN_START + periods * PERIOD < stop < transistor.PATTERN_START + (periods + 0.1) * PERIOD


def test_pad_deck_starts_the_transient_from_the_data_held_at_zero():
    lines, control = transistor.pad_deck(ENV, 0, {"outp": 2.4})
    swing = transistor.output_path.SOURCE_SWING
    data = {line.split()[0]: line for line in lines if line.startswith("vemain")}
    start = transistor.PATTERN_START - transistor.output_path.SOURCE_RAMP / 2
    assert data["vemainp"].startswith(f"vemainp smainp dmainp dc 0 PWL(0.000p 0.0000 {start * 1e12:.3f}p 0.0000 ")
    assert data["vemainn"].startswith(f"vemainn smainn dmainn dc 0 PWL(0.000p 0.0000 {start * 1e12:.3f}p 0.0000 ")
    assert f"{-swing:.4f})" not in data["vemainp"]
    assert ".nodeset v(outp)=2.400000" in lines
    assert not any(line == "op" for line in control)


def test_pad_deck_takes_the_level_at_zero_from_its_own_operating_point():
    _, control = transistor.pad_deck(ENV, 13, {"outp": 2.4})
    tran = next(index for index, line in enumerate(control) if line.startswith("tran "))
    echo = next(index for index, line in enumerate(control) if line.startswith("echo \"zero "))
    assert tran < echo
    assert "let difference = v(outp)[0] - v(outn)[0]" in control[tran:echo]


def test_pad_run_solves_one_held_level_and_one_transient(tmp_path, monkeypatch):
    names = []

    def run(folder, name, lines, control):
        names.append(name)
        level = {"level_one_13": "one 0.3 2.34", "pads_13": "zero -0.3 2.34"}[name]
        with open(folder / transistor.LEVELS, "a") as handle:
            handle.write(level + "\n")

    monkeypatch.setattr(transistor.output_path, "run", run)
    row = {"outp": 2.4, "outn": 2.1}
    with pytest.raises(TransistorSelftestError, match="pads_13"):
        transistor.pad_run(ENV, tmp_path, 13, {"zero": (-0.3, row), "one": (0.3, row)})
    assert names == ["level_one_13", "pads_13"]
    assert transistor.parse_levels((tmp_path / transistor.LEVELS).read_text(), 13) == {
        "zero": (-0.3, 2.34), "one": (0.3, 2.34)}


@pytest.mark.parametrize("state, bit", [("zero", 0), ("one", 1)])
def test_level_deck_holds_the_data_and_takes_its_own_seeds(state, bit):
    swing = transistor.output_path.SOURCE_SWING
    lines, control = transistor.level_deck(ENV, 13, state, {"outp": 2.3 + bit / 10})
    assert f".nodeset v(outp)={2.3 + bit / 10:.6f}" in lines
    assert control[:3] == [f"alter vemainp dc = {swing * bit:g}", f"alter vemainn dc = {-swing * bit:g}", "op"]
    assert control[-1].startswith(f"echo \"{state} ")


def test_held_levels_are_read():
    levels = transistor.parse_levels("code 13\nzero -0.19 2.34\none 0.2 2.345\n", 13)
    assert levels == {"zero": (-0.19, 2.34), "one": (0.2, 2.345)}
    assert transistor.common_mode(levels) == pytest.approx(2.3425)


@pytest.mark.parametrize("text", ["code 0\nzero -0.19 2.34\none 0.2 2.345\n", "code 13\nzero -0.19 2.34\n",
                                  "code 13\nzero -0.19 2.34\none nan 2.3\n", "code 13\nzero -0.19\none 0.2 2.3\n",
                                  "code 13\nzero 0.2 2.34\none -0.19 2.345\n", ""])
def test_wrong_missing_garbled_or_swapped_levels_fail(text):
    with pytest.raises(TransistorSelftestError):
        transistor.parse_levels(text, 13)


# PAD WAVEFORMS

def square(t, start, high, low, ones):
    """A pad trace of a pattern with the given number of leading ones in 16 UI, ideal edges."""
    phase = ((t - start) / UI) % 16
    return np.where((t >= start) & (phase < ones), high, low)


def test_period_mean_of_a_known_pattern():
    t = np.arange(0, 4 * PERIOD, 0.5e-12)
    v = square(t, 0.0, 2.4, 2.0, 9)
    assert transistor.period_mean(t, v, PERIOD, 2 * PERIOD) == pytest.approx(2.0 + 0.4 * 9 / 16, abs=1e-4)


def test_period_outside_the_run_fails():
    t = np.linspace(0, PERIOD, 100)
    with pytest.raises(TransistorSelftestError):
        transistor.period_mean(t, np.ones(100), 0.5 * PERIOD, 1.5 * PERIOD)


def pattern_traces(start, step=0.5e-12, drift=0.0):
    nine_periods = transistor.PERIODS["nine"]
    t = np.arange(0, start + sum(transistor.PERIODS.values()) * PERIOD + 10e-12, step)
    nine = t < start + nine_periods * PERIOD
    outp = np.where(nine, square(t, start, 2.45, 2.15, 9),
                    square(t, start + nine_periods * PERIOD + 3 * UI, 2.45, 2.15, 7))
    outp = outp + drift * t / t[-1]
    outn = 2 * 2.3 - outp
    return t, outp, outn


def test_pattern_means_differ_by_an_eighth_of_the_swing():
    start = transistor.PATTERN_START
    t, outp, outn = pattern_traces(start)
    pads = transistor.pattern_waveforms(t, outp, outn, start=start)
    nine = pads["nine"]["p"]["mean"] - pads["nine"]["n"]["mean"]
    seven = pads["seven"]["p"]["mean"] - pads["seven"]["n"]["mean"]
    assert nine - seven == pytest.approx(2 * 0.3 / 8, abs=2e-4)
    for name in ("nine", "seven"):
        for side in ("p", "n"):
            samples = pads[name][side]["samples"]
            assert len(samples) == transistor.REPLAY_POINTS
            assert samples.mean() == pytest.approx(pads[name][side]["mean"], abs=1e-12)


def test_a_pad_mean_that_still_moves_fails():
    start = transistor.PATTERN_START
    t, outp, outn = pattern_traces(start, drift=5e-3)
    with pytest.raises(TransistorSelftestError, match="moves"):
        transistor.pattern_waveforms(t, outp, outn, start=start)


def test_difference_drift_is_kept_for_the_report_where_each_pad_moves_less():
    start = transistor.PATTERN_START
    t, outp, outn = pattern_traces(start)
    drift = 0.9 * transistor.PERIODIC * t / PERIOD
    pads = transistor.pattern_waveforms(t, outp + drift, outn - drift, start=start)
    means = pads["nine"]["difference"]["means"]
    assert transistor.PERIODIC < means[-1] - means[-2] < 2 * transistor.PERIODIC
    with pytest.raises(TransistorSelftestError, match="outp moves"):
        transistor.pattern_waveforms(t, outp + 2 * drift, outn, start=start)


def test_a_run_cut_short_fails():
    start = transistor.PATTERN_START
    t, outp, outn = pattern_traces(start)
    keep = t < start + (sum(transistor.PERIODS.values()) - 0.5) * PERIOD
    with pytest.raises(TransistorSelftestError):
        transistor.pattern_waveforms(t[keep], outp[keep], outn[keep], start=start)


def test_pad_file_missing_fails(tmp_path):
    from benches import measure
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "pads_13.txt", ["time", "v(outp)", "v(outn)"])


# SEARCH DECK AND RESULTS

def pads_case(mean=2.3):
    samples = np.full(transistor.REPLAY_POINTS, mean)
    return {"p": {"mean": mean + 0.01, "samples": samples + 0.01}, "n": {"mean": mean - 0.01, "samples": samples - 0.01}}


def test_search_deck_holds_the_shared_blocks_first_and_one_source_pair_a_case():
    from benches import monitor
    deck = transistor.search_deck(ENV, [("0_nine", pads_case(), 37), ("0_seven", pads_case(), 26)])
    assert [name for name, _ in monitor.shared_order(deck)] == ["Xthr"] + [f"Xthrbuf{i}" for i in range(6)] + ["Xcmp", "Xrc"]
    assert deck.count("tran ") == 2
    assert "vw1n w1n 0 PWL(0.000p 2.290000" in deck
    assert "alter vpick1 dc = 1" in deck
    assert "let thr = 37" in deck and "let previous = 26" in deck
    assert deck.count(f"while const.count < {transistor.SEARCH_LIMIT}") == 2


@pytest.mark.parametrize("first", [0, 64, 12.0, True])
def test_search_deck_with_a_first_code_off_the_range_fails(first):
    with pytest.raises(TransistorSelftestError, match="first code"):
        transistor.search_deck(ENV, [("0_nine", pads_case(), first)])


def test_replay_starts_at_the_mean_and_repeats_the_period():
    samples = np.arange(4, dtype=float)
    line = transistor.replay_source("vw0p", "w0p", samples, 9.0, 2 * PERIOD)
    values = [float(word) for word in line.replace("+", " ").split("PWL(")[1].rstrip(")").split()[1::2]]
    assert values[:6] == [9.0, 0.0, 1.0, 2.0, 3.0, 0.0]


@pytest.mark.parametrize("first, trip, decisions", [(37, 37, 2), (30, 31, 3), (33, 31, 3), (1, 0, 1), (63, 63, 1),
                                                    (40, 36, 5)])
def test_walks_give_the_binary_search_result(first, trip, decisions):
    text = walk_text([(first, trip)])
    assert transistor.parse_searches(text, [first], 1.2) == [trip]
    assert text.count("decision 0 ") == decisions


def test_walks_of_several_searches_are_read_in_order():
    text = walk_text([(37, 38), (27, 26)])
    assert transistor.parse_searches(text, [37, 27], 1.2) == [38, 26]


def test_search_with_a_wrong_reported_code_fails():
    with pytest.raises(TransistorSelftestError, match="reports"):
        transistor.parse_searches(walk_text([(37, 38)], ends=[37]), [37], 1.2)


def test_search_that_tries_the_wrong_code_fails():
    text = walk_text([(37, 38)]).replace("decision 0 38 ", "decision 0 36 ")
    with pytest.raises(TransistorSelftestError, match="tried"):
        transistor.parse_searches(text, [37], 1.2)


def test_search_read_from_another_first_code_fails():
    with pytest.raises(TransistorSelftestError, match="tried"):
        transistor.parse_searches(walk_text([(37, 38)]), [36], 1.2)


def test_decision_after_the_walk_closed_fails():
    text = walk_text([(37, 37)]).replace("search 0", "decision 0 38 0.0000\nsearch 0")
    with pytest.raises(TransistorSelftestError, match="tried"):
        transistor.parse_searches(text, [37], 1.2)


def test_walk_that_never_closes_fails():
    text = "\n".join(f"decision 0 {37 + step} 1.2000" for step in range(transistor.SEARCH_LIMIT))
    text += "\nsearch 0 44 64\nsearch_done\n"
    with pytest.raises(TransistorSelftestError, match="no two adjacent codes"):
        transistor.parse_searches(text, [37], 1.2)


@pytest.mark.parametrize("edit", [lambda text: text.replace("search 1 26 27\n", ""),
                                  lambda text: "\n".join(text.splitlines()[1:]),
                                  lambda text: text.replace("decision 1 27 0.0000", "decision 1 27 0.6000"),
                                  lambda text: text.replace("decision 0 37 1.2000", "decision 0 37 x"),
                                  lambda text: text.replace("search 0 38 39", "search 0 38")])
def test_missing_undecided_or_garbled_search_fails(edit):
    text = walk_text([(37, 38), (27, 26)])
    with pytest.raises(TransistorSelftestError):
        transistor.parse_searches(edit(text), [37, 27], 1.2)


def test_predicted_trip_is_the_highest_code_below_the_pads():
    plant = {"offset_v": 1e-3, "threshold_v": [2e-3 * (code - 32) for code in range(64)]}
    assert transistor.predicted_trip(plant, 1e-3 + 10.5e-3) == 37
    assert transistor.predicted_trip(plant, 1e-3 - 10.5e-3) == 26
    assert transistor.predicted_trip(plant, -1.0) == 1
    assert transistor.predicted_trip(plant, 1.0) == 63


@pytest.mark.parametrize("plant, difference", [({"offset_v": 0.0, "threshold_v": [0.0] * 63}, 0.0),
                                               ({"offset_v": float("nan"), "threshold_v": [0.0] * 64}, 0.0),
                                               ({"offset_v": 0.0, "threshold_v": [0.0] * 64}, float("nan"))])
def test_prediction_from_a_garbled_law_fails(plant, difference):
    with pytest.raises(TransistorSelftestError):
        transistor.predicted_trip(plant, difference)


# READINGS AND FIGURES

def test_known_reading_pair_gives_its_error():
    readings = transistor.readings({0: {"nine": 38, "seven": 27}, 13: {"nine": 50, "seven": 15}})
    assert readings == {0: (11, False), 13: (35, False)}
    model = transistor.model_readings(scan([10] + [0] * 12 + [34, 0, 0]), [0, 13])
    values = transistor.figures(readings, model, 0.5)
    assert values["selftest_transistor_error_lsb"] == 1.0
    assert values["selftest_transistor_code13_lsb"] == 35
    assert values["selftest_transistor_model_code13_lsb"] == 34


def test_error_counts_a_low_reading_as_much_as_a_high_one():
    model = {0: (10, False), 13: (34, False)}
    assert transistor.error_lsb({0: (10, False), 13: (32, False)}, model) == 2.0
    assert transistor.error_lsb({0: (12, False), 13: (34, False)}, model) == 2.0


@pytest.mark.parametrize("transistor_error, model_error, worst", [(3, 1.5, 3.0), (1, 1.5, 1.5)])
def test_selftest_error_is_the_worse_of_both_checks_in_either_order(transistor_error, model_error, worst):
    model = {0: (10, False), 13: (34, False)}
    readings = {0: (10, False), 13: (34 + transistor_error, False)}
    values = transistor.figures(readings, model, model_error)
    assert values["selftest_error_lsb"] == worst
    assert values["selftest_transistor_error_lsb"] == transistor_error
    assert values["selftest_model_error_lsb"] == model_error


def test_rail_on_either_side_counts_beyond_any_reading():
    model = {0: (10, False), 13: (34, False)}
    assert transistor.error_lsb({0: (10, False), 13: (34, True)}, model) == selftest.RAIL_ERROR_LSB
    assert transistor.error_lsb({0: (10, False), 13: (34, False)}, {0: (10, True), 13: (34, False)}) \
        == selftest.RAIL_ERROR_LSB
    assert transistor.readings({13: {"nine": 63, "seven": 20}})[13] == (43, True)


@pytest.mark.parametrize("trips", [{13: {"nine": 50}}, {13: {"nine": 50, "seven": 64}},
                                   {13: {"nine": 50.0, "seven": 15}}, {13: {"nine": True, "seven": 15}}])
def test_garbled_trips_fail(trips):
    with pytest.raises(TransistorSelftestError):
        transistor.readings(trips)


def test_codes_that_differ_from_the_model_fail():
    with pytest.raises(TransistorSelftestError):
        transistor.error_lsb({0: (10, False)}, {13: (34, False)})
    with pytest.raises(TransistorSelftestError):
        transistor.error_lsb({}, {})


@pytest.mark.parametrize("model_error", [float("nan"), None, "1.0", True])
def test_garbled_model_error_fails(model_error):
    with pytest.raises(TransistorSelftestError):
        transistor.figures({0: (10, False)}, {0: (10, False)}, model_error)


def test_one_code_self_test_gives_its_reading():
    result = {"error": None, "codes": [13], "forced_ok": True, "readings": [35]}
    assert transistor.model_reading(result, 13) == (35, False)
    assert transistor.model_reading(dict(result, readings=[0x80 | 0x7E]), 13) == (-2, True)


@pytest.mark.parametrize("edit", [{"codes": list(range(16))}, {"codes": [12]}, {"readings": []}, {"readings": [300]},
                                  {"forced_ok": False}, {"error": "RuntimeError: self-test did not start"}])
def test_one_code_self_test_of_another_code_or_garbled_fails(edit):
    result = dict({"error": None, "codes": [13], "forced_ok": True, "readings": [35]}, **edit)
    with pytest.raises(TransistorSelftestError):
        transistor.model_reading(result, 13)


def test_failed_model_scan_fails():
    result = scan([10] * 16)
    result["error"] = "RuntimeError: self-test did not start"
    with pytest.raises(selftest.SelftestError):
        transistor.model_readings(result, [0, 13])


# MODEL AT THE OPERATING POINT

def law_plant():
    return {"offset_v": 0.5e-3, "threshold_v": [2e-3 * (code - 32) for code in range(64)],
            "level_one_v": [0.01 * code for code in range(16)], "level_zero_v": [-0.01 * code for code in range(16)]}


def test_law_moves_by_the_searched_shifts_joined_linearly():
    plant = law_plant()
    trips = {16: 0.5e-3 - 32e-3 + 1e-3, 48: 0.5e-3 + 32e-3 + 3e-3}
    offset, threshold = transistor.shifted_law(plant, trips)
    assert offset == pytest.approx(0.5e-3 + 2e-3)
    assert threshold[32] == pytest.approx(0.0)
    assert offset + threshold[16] == pytest.approx(trips[16])
    assert offset + threshold[48] == pytest.approx(trips[48])
    assert offset + threshold[0] == pytest.approx(0.5e-3 - 64e-3 + 0.0)
    assert offset + threshold[63] == pytest.approx(0.5e-3 + 62e-3 + 1e-3 + 2e-3 * 47 / 32)


def test_law_shift_in_the_other_order_turns_the_slope():
    plant = law_plant()
    offset, threshold = transistor.shifted_law(plant, {16: 0.5e-3 - 32e-3 + 3e-3, 48: 0.5e-3 + 32e-3 + 1e-3})
    assert offset == pytest.approx(0.5e-3 + 2e-3)
    assert threshold[48] - threshold[16] == pytest.approx(64e-3 - 2e-3)


@pytest.mark.parametrize("trips", [{16: 0.0}, {16: 0.0, 48: float("nan")}, {16: 0.0, 48: "0.03"}, {}])
def test_missing_or_garbled_law_trips_fail(trips):
    with pytest.raises(TransistorSelftestError):
        transistor.shifted_law(law_plant(), trips)


def test_operating_plant_takes_the_code_levels_and_leaves_the_input_alone():
    plant = law_plant()
    levels = {"one": (0.11, 2.4), "zero": (-0.095, 2.41)}
    trips = {16: 0.5e-3 - 32e-3, 48: 0.5e-3 + 32e-3}
    result = transistor.operating_plant(plant, 0, levels, trips)
    assert result["level_one_v"][0] == 0.11 and result["level_zero_v"][0] == -0.095
    assert result["level_one_v"][1:] == plant["level_one_v"][1:]
    assert plant["level_one_v"][0] == 0.0
    assert result["offset_v"] == pytest.approx(plant["offset_v"])
    assert result["threshold_v"] == pytest.approx(plant["threshold_v"])


def test_law_deck_searches_each_code_at_its_common_mode_in_the_monitor_order():
    from benches import monitor
    deck = transistor.law_deck(ENV, law_plant(), {0: 2.45, 13: 2.34})
    monitor.shared_order(deck)
    assert deck.count("let padp = 2.450000 + const.level / 2") == len(transistor.LAW_CODES)
    assert deck.count("let padp = 2.340000 + const.level / 2") == len(transistor.LAW_CODES)
    assert "echo \"window 1348 " in deck and "echo \"window 16 " in deck
    assert f"let centre = {0.5e-3 + 32e-3:.7f}" in deck
