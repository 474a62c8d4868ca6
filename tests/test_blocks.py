import tomllib

import numpy as np
import pytest

from benches import blocks
from benches.sim import ROOT
from benches.training import TrainingError


def case(i_ps, q_ps, flags=()):
    return {"dcci": 16, "dccq": 16, "flags": list(flags), "residual_i_ps": i_ps, "residual_q_ps": q_ps}


# TRAINING CASES

def test_cases_follow_the_contract():
    cases = blocks.training_cases(13, 3, {"i": 0.7, "q": -1.2})
    keys = {"i_ps", "q_ps", "mod", "tap", "bias_on", "bias"}
    assert all(set(item) == keys for item in cases)
    lane, residual = cases[0], cases[1:]
    assert (lane["i_ps"], lane["q_ps"], lane["mod"], lane["tap"]) == (0.7, -1.2, 13, 3)
    assert all(item["mod"] == blocks.LOW_MOD and item["tap"] == 3 and item["bias_on"] for item in residual)


def test_injected_errors_reach_15_ps_on_both_clocks_and_differ():
    errors = [(item["i_ps"], item["q_ps"]) for item in blocks.training_cases(13, 0, {"i": 0.7, "q": -1.2})[1:]]
    assert max(abs(value) for pair in errors for value in pair) == 15.0
    assert all(abs(value) <= 15.0 for pair in errors for value in pair)
    assert any(i_ps != q_ps and i_ps and q_ps for i_ps, q_ps in errors)
    assert (15.0, -15.0) in errors and (-15.0, 15.0) in errors


def test_self_test_case_runs_every_code_from_the_lane_state():
    case = blocks.selftest_case({"i": 0.7, "q": -1.2}, {"mod": 13, "tap": 3, "dcci": 17, "dccq": 15})
    assert case["codes"] == list(range(16))
    assert (case["i_ps"], case["q_ps"], case["tap"], case["dcc"]) == (0.7, -1.2, 3, [17, 15])
    assert case["bias_on"] and case["bias"] == blocks.BIAS_CODE


# FIGURES

def test_residual_is_the_worst_of_both_clocks_in_either_order():
    first = {"cases": [case(9.0, 9.0), case(0.5, -2.5), case(1.0, 0.2)]}
    second = {"cases": [case(9.0, 9.0), case(1.0, 0.2), case(-2.5, 0.5)]}
    assert blocks.training_figures(first, 3)["dcc_residual_ps"] == 2.5
    assert blocks.training_figures(second, 3)["dcc_residual_ps"] == 2.5


def test_lane_case_is_left_out_of_the_residual():
    outcome = {"cases": [case(9.0, -9.0), case(0.5, 0.25)]}
    figures = blocks.training_figures(outcome, 2)
    assert figures["dcc_residual_ps"] == 0.5
    assert figures["lane_residual_i_ps"] == 9.0


def test_flagged_cases_are_counted():
    outcome = {"cases": [case(0, 0), case(15.0, 0, ["i_rail"]), case(0.5, 0)]}
    assert blocks.training_figures(outcome, 3)["training_flagged_cases"] == 1


def test_missing_training_result_fails():
    with pytest.raises(TrainingError):
        blocks.training_figures({"cases": [case(0, 0), case(1, 1)]}, 3)


def test_dac_figures_take_the_ends_of_each_sweep():
    laws = {"imod_ma": [3.5 + 0.6 * code for code in range(16)],
            "ibias_ma": [4.6 + 0.4 * code for code in range(16)],
            "deemph_db": [0.0, 0.7, 1.5, 2.4, 3.3, 4.3, 5.3, 6.4], "imod_rising_steps": 15,
            "ibias_rising_steps": 14, "deemph_rising_steps": 7, "imod_residual_lsb": 0.03,
            "ibias_residual_lsb": 1e-6, "deemph_residual_lsb": 0.002, "tail_hold_us": 2.5,
            "tail_settle_ns": 40.0, "bias_enable_settle_ns": 90.0}
    figures = blocks.dac_figures(laws)
    assert figures["imod_code0_ma"] == 3.5
    assert figures["imod_code15_ma"] == pytest.approx(12.5)
    assert figures["ibias_code15_ma"] == pytest.approx(10.6)
    assert figures["deemph_code7_db"] == 6.4
    assert figures["ibias_rising_steps"] == 14
    assert (figures["imod_residual_lsb"], figures["deemph_residual_lsb"]) == (0.03, 0.002)
    del laws["deemph_residual_lsb"]
    with pytest.raises(KeyError):
        blocks.dac_figures(laws)


def test_report_prints_rows_first_and_fails_on_a_missing_row():
    figures = {"imod_rising_steps": 15, "return_loss_db": 12.5, "extra_mv": 1.23456}
    lines = blocks.report(figures, ["return_loss_db", "imod_rising_steps"])
    assert lines == ["return_loss_db = 12.5000", "imod_rising_steps = 15", "extra_mv = 1.2346"]
    with pytest.raises(ValueError):
        blocks.report(figures, ["return_loss_db", "ber_log10"])


def test_report_fails_on_a_value_that_is_not_finite():
    with pytest.raises(ValueError):
        blocks.report({"return_loss_db": float("nan")}, ["return_loss_db"])


def locked_figures(bench):
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    return {row["figure"].split(".", 1)[1] for row in limits["spec"] if row["figure"].startswith(bench + ".")}


def test_row_lists_hold_every_locked_figure():
    assert set(blocks.BLOCK_ROWS) >= locked_figures("blocks")
    assert len(locked_figures("blocks")) == 17
    assert set(blocks.MISMATCH_ROWS) >= locked_figures("mismatch")


def test_fault_parts_print_their_rows():
    assert blocks.rows_of(["dacs"]) == list(blocks.DAC_ROWS)
    assert "ibias_rising_steps" in blocks.DAC_ROWS and "imod_rising_steps" in blocks.DAC_ROWS
    assert "dcc_reach_low_ps" in blocks.rows_of(["dcc_trim"])


# PARTS AND SELECTIONS

def test_selections_run_each_part_after_its_needs():
    for names in (blocks.BLOCKS, blocks.MISMATCH, blocks.LANE):
        blocks.check_selection(names)
    assert "lane_training" not in blocks.BLOCKS and "training" not in blocks.LANE


def test_lane_runs_no_return_loss_self_test_or_eye_model():
    assert {"return_loss", "selftest", "eye_model", "training"}.isdisjoint(blocks.LANE)
    assert {"dacs", "lane_trim", "monitor", "pad_levels", "pulses", "lane_training"} <= set(blocks.LANE)


def test_a_part_brings_the_parts_it_needs_in_order():
    assert blocks.with_needs(["dacs"]) == ("dacs",)
    assert blocks.with_needs(["dcc_trim"]) == ("dcc_trim",)
    assert blocks.with_needs(["pulses"]) == ("dacs", "pad_levels", "pulses")
    assert blocks.with_needs(["selftest"]) == ("dacs", "dcc_trim", "monitor", "pad_levels", "plant", "training",
                                               "selftest")
    with pytest.raises(ValueError):
        blocks.with_needs(["nothing"])


def test_a_part_before_its_needs_fails():
    with pytest.raises(ValueError):
        blocks.check_selection(("pad_levels", "dacs"))
    with pytest.raises(ValueError):
        blocks.check_selection(("dacs", "nothing"))


def test_stage_runs_the_parts_in_order_and_times_each(tmp_path, monkeypatch):
    calls = []

    def first(env, folder, state):
        calls.append(("first", folder.name))
        state["value"] = 3
        return {"first_mv": 1.0}

    def second(env, folder, state):
        calls.append(("second", folder.name))
        return {"second_mv": state["value"] * 2.0}

    parts = [blocks.Part("first", "one", first, ("first_mv",)), blocks.Part("second", "two", second, needs=("first",))]
    monkeypatch.setattr(blocks, "PARTS", parts)
    monkeypatch.setattr(blocks, "PART", {part.name: part for part in parts})
    monkeypatch.setattr(blocks, "run_folder", lambda folder: folder)
    result = blocks.stage({}, tmp_path, ("first", "second"))
    assert calls == [("first", "one"), ("second", "two")]
    assert result["figures"]["second_mv"] == 6.0
    assert {"cpu_first_s", "cpu_second_s"} <= set(result["figures"])
    assert all(result["figures"][f"cpu_{name}_s"] >= 0 for name in ("first", "second"))
    with pytest.raises(ValueError):
        blocks.stage({}, tmp_path, ("second",))


def test_monitor_with_a_wrong_sense_or_a_late_decision_fails():
    blocks.check_monitor({"sense_ok": 1, "step_decided_next": 1})
    with pytest.raises(ValueError):
        blocks.check_monitor({"sense_ok": 0, "step_decided_next": 1})
    with pytest.raises(ValueError):
        blocks.check_monitor({"sense_ok": 1, "step_decided_next": 0})
    with pytest.raises(KeyError):
        blocks.check_monitor({"sense_ok": 1})


def fake_simulations(monkeypatch, calls):
    """Every simulation and model call of the parts, recorded, with results of the right shape."""
    from types import SimpleNamespace

    def record(name, value):
        def run(*args, **kwargs):
            calls.append(name)
            return value(*args, **kwargs) if callable(value) else value
        return run

    laws = {"imod_ma": [3.5 + 0.6 * code for code in range(16)], "ibias_ma": [4.6 + 0.4 * code for code in range(16)],
            "deemph_db": [0.9 * tap for tap in range(8)], "imod_rising_steps": 15, "ibias_rising_steps": 15,
            "deemph_rising_steps": 7, "tail_settle_ns": 40.0, "bias_enable_settle_ns": 90.0,
            "imod_residual_lsb": 0.01, "ibias_residual_lsb": 0.0, "deemph_residual_lsb": 0.002, "tail_hold_us": 2.5}
    trim = {"reach_low_ps": 18.0, "reach_high_ps": 17.0, "max_step_ps": 1.3, "untrimmed_ps": {"i": 0.5, "q": -0.5},
            "i": [1.2 * (code - 16) for code in range(32)], "q": [1.2 * (code - 16) for code in range(32)],
            "largest_step": {"i": (0, 1.3), "q": (15, 1.25)}, "residual_ps": {"i": [0.01, 0.03], "q": [0.02]},
            "runs": 1}
    watch = {"offset_v": 1e-3, "sense_ok": 1, "step_decided_next": 1, "rc_settle_words": 90, "latency_words": 1,
             "rc_gain": 0.9, "rc_tau_s": [100e-9, 10e-9], "threshold_v": [-0.1 + 0.2 * code / 63 for code in range(64)],
             "threshold_step_ratio_min": 0.9, "threshold_step_ratio_max": 1.1}
    states = {"zero_first": (-0.3,), "one": (0.3,), "zero": (-0.31,), "zero_bias": (-0.5,)}
    pulses = {"dt_s": 1e-12, "main_v": np.zeros(8), "tap_v": np.zeros(8)}
    case = {"dcci": 17, "dccq": 15, "flags": [], "residual_i_ps": 0.4, "residual_q_ps": -0.6}
    monkeypatch.setattr(blocks.dacs, "sweep", record("dacs", laws))
    def trim_sweep(env, folder, lane=False):
        calls.append("lane_trim" if lane else "dcc_trim")
        return trim

    monkeypatch.setattr(blocks.dcc_trim, "sweep", trim_sweep)
    monkeypatch.setattr(blocks.monitor, "measure", record("monitor", watch))
    monkeypatch.setattr(blocks.output_path, "settle", record("settle", (states, 5e-9)))
    monkeypatch.setattr(blocks.output_path, "return_loss", record("return_loss", {"return_loss_db": 11.0,
                                                                                  "return_loss_6g4_db": 9.0}))
    monkeypatch.setattr(blocks.output_path, "pulses", record("pulses", (pulses, {"pulse_peak_mv": 300.0})))
    monkeypatch.setattr(blocks.eye, "choose_tap", record("choose_tap", 3))
    monkeypatch.setattr(blocks.mission, "measure_code", record(
        "mission", lambda env, folder, candidate, tap, states: (candidate, {candidate: 12.1, candidate - 1: 11.5})))
    monkeypatch.setattr(blocks.eye, "statistical_eye", record("statistical_eye", SimpleNamespace(
        ber_log10=-20.0, height=0.3, width=0.8)))
    monkeypatch.setattr(blocks.eye, "model_eye", record("model_eye", SimpleNamespace(height=0.31)))
    monkeypatch.setattr(blocks.training, "train", record("train", lambda plant, folder, cases: {
        "cases": [case] * len(cases), "residual_ps": 0.6}))
    monkeypatch.setattr(blocks.training, "self_test", record("self_test", [{}]))
    monkeypatch.setattr(blocks.selftest, "figures", record("selftest_figures", {"selftest_error_lsb": 0.5}))
    monkeypatch.setattr(blocks.selftest_transistor, "stage", record("selftest_transistor",
                                                                    {"selftest_error_lsb": 1.0}))
    monkeypatch.setattr(blocks.eye, "error_rate", record("error_rate", SimpleNamespace()))
    monkeypatch.setattr(blocks.eye, "error_rate_figures", record("error_rate_figures", {"ber_log10": -30.0}))
    monkeypatch.setattr(blocks.tree_window, "measure", record("tree_window", {"tree_window_early_ns": -1.7,
                                                                              "tree_window_late_ns": 1.1}))


@pytest.mark.parametrize("names, mismatch, expected, rows", [
    (blocks.BLOCKS, False, ["dacs", "dcc_trim", "monitor", "settle", "return_loss", "pulses", "choose_tap",
                            "mission", "statistical_eye", "model_eye", "train", "error_rate", "error_rate_figures", "self_test",
                            "selftest_figures", "selftest_transistor", "tree_window"],
     blocks.BLOCK_ROWS),
    (blocks.MISMATCH, True, ["dacs", "dcc_trim", "monitor", "settle", "train"], blocks.MISMATCH_ROWS),
    (blocks.LANE, False, ["dacs", "lane_trim", "monitor", "settle", "pulses", "choose_tap", "mission", "train"], []),
])
def test_each_selection_runs_its_simulations_once(tmp_path, monkeypatch, names, mismatch, expected, rows):
    calls = []
    fake_simulations(monkeypatch, calls)
    result = blocks.stage({"corner": "tt"}, tmp_path, names, mismatch=mismatch)
    assert calls == expected
    assert blocks.report(result["figures"], rows)
    assert result["codes"] == {"mod": 14, "tap": blocks.MISMATCH_TAP if mismatch else 3, "dcci": 17, "dccq": 15}
    assert (tmp_path / "plant.json").is_file()
    assert all(f"cpu_{name}_s" in result["figures"] for name in names)


def test_self_test_row_is_the_transistor_check_after_the_model_sweep(tmp_path, monkeypatch):
    calls = []
    fake_simulations(monkeypatch, calls)
    figures = blocks.stage({"corner": "tt"}, tmp_path, blocks.BLOCKS)["figures"]
    assert calls.index("selftest_transistor") > calls.index("self_test")
    assert figures["selftest_error_lsb"] == 1.0


# MISSION CODE

def test_a_moved_mission_code_runs_the_pulses_again_and_reaches_the_lane(tmp_path, monkeypatch):
    calls = []
    fake_simulations(monkeypatch, calls)
    codes = []

    def measure_code(env, folder, candidate, tap, states):
        calls.append("mission")
        codes.append((candidate, tap))
        return candidate - 1, {candidate: 12.8, candidate - 1: 12.1, candidate - 2: 11.4}

    monkeypatch.setattr(blocks.mission, "measure_code", measure_code)
    result = blocks.stage({"corner": "tt"}, tmp_path, blocks.LANE)
    assert codes == [(14, 3)]
    assert calls[calls.index("mission"):] == ["mission", "pulses", "choose_tap", "train"]
    assert result["codes"]["mod"] == 13
    figures = result["figures"]
    assert (figures["mod_code"], figures["mod_code_pad_law"], figures["mission_runs"]) == (13, 14, 3)
    assert figures["imod_mission_ma"] == 12.1 and figures["imod_eye_code12_ma"] == 11.4


def test_a_tap_that_moves_with_the_mission_code_fails(tmp_path, monkeypatch):
    calls = []
    fake_simulations(monkeypatch, calls)
    taps = iter([3, 4])
    monkeypatch.setattr(blocks.eye, "choose_tap", lambda pulses: next(taps))
    monkeypatch.setattr(blocks.mission, "measure_code",
                        lambda env, folder, candidate, tap, states: (candidate - 1, {candidate: 12.8,
                                                                                     candidate - 1: 12.1}))
    with pytest.raises(ValueError):
        blocks.stage({"corner": "tt"}, tmp_path, blocks.LANE)


def test_the_plant_keeps_the_code_of_its_pad_levels(tmp_path, monkeypatch):
    calls = []
    fake_simulations(monkeypatch, calls)
    seen = []
    original = blocks.fit.plant
    monkeypatch.setattr(blocks.fit, "plant", lambda *args: seen.append(args[-1]) or original(*args))
    monkeypatch.setattr(blocks.mission, "measure_code",
                        lambda env, folder, candidate, tap, states: (candidate - 1, {candidate: 12.8,
                                                                                     candidate - 1: 12.1}))
    names = ("dacs", "dcc_trim", "monitor", "pad_levels", "pulses", "mission", "plant")
    assert blocks.stage({"corner": "tt"}, tmp_path, names)["figures"]["mod_code"] == 13
    assert seen == [14]
