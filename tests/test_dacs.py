import numpy as np
import pytest

from benches import dacs
from benches.dacs import (MAIN_HIGH_TIME, MAIN_LOW_TIME, STEP_DOWN_TIME, Level, bias_residual, exponential_tail,
                          hold_levels, judged_laws, laws_from_levels, main_flip, main_low_level, mean_step,
                          parse_figures, rising_steps, schedule_sources, settle_time, settled_level, settled_sweep,
                          step_settling, sweep_schedule)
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


def test_parse_reads_the_gap_of_the_bias_sweeps_apart():
    gaps = [1e-7 * code for code in range(16)]
    lines = law_lines("ibias", IMOD) + law_lines("ibias_gap", gaps)
    laws = parse_figures("\n".join(lines), ["ibias", "ibias_gap"])
    assert laws["ibias"] == pytest.approx(IMOD)
    assert laws["ibias_gap"] == pytest.approx(gaps)
    with pytest.raises(SimError, match="ibias_gap figure for code 4"):
        parse_figures("\n".join(lines[:20] + lines[21:]), ["ibias", "ibias_gap"])


# BIAS SWEEP IN STEPS

def bit_level(bit, code, vdd=1.2):
    """The bias bit source's level with the code source at code, as ngspice evaluates it."""
    expression = dacs.bias_bit(bit).replace("V(vdd)", repr(vdd)).replace("V(biascode)", repr(code))
    return eval(expression, {"floor": np.floor, "max": max})


@pytest.mark.parametrize("code", range(16))
def test_bias_bits_are_the_code_at_whole_codes(code):
    assert [bit_level(bit, code) for bit in range(4)] == pytest.approx([1.2 * ((code >> bit) & 1) for bit in range(4)],
                                                                       abs=1e-12)
    # a sweep point that lands a rounding error either side of the code
    assert [bit_level(bit, code - 1e-12) for bit in range(4)] == pytest.approx(
        [1.2 * ((code >> bit) & 1) for bit in range(4)], abs=1e-9)
    assert [bit_level(bit, code + 1e-12) for bit in range(4)] == pytest.approx(
        [1.2 * ((code >> bit) & 1) for bit in range(4)], abs=1e-9)


def test_bias_bits_move_in_straight_lines_between_codes():
    # 7 to 8 turns every bit over at once, each one a fifth of the way a substep
    for part in (0.2, 0.4, 0.8):
        assert [bit_level(bit, 7 + part) for bit in range(4)] == pytest.approx(
            [1.2 * (1 - part)] * 3 + [1.2 * part])
    assert [bit_level(bit, 12.5) for bit in range(4)] == pytest.approx([0.6, 0.0, 1.2, 1.2])
    assert [bit_level(bit, 0.6) for bit in range(4)] == pytest.approx([0.72, 0.0, 0.0, 0.0])


def test_bias_control_reads_the_whole_codes_of_both_sweeps():
    control = dacs.BIAS_CONTROL.splitlines()
    step = 1 / dacs.SUBSTEPS
    assert f"dc vbiascode 15 0 -{step:g}" in control and f"dc vbiascode 0 15 {step:g}" in control
    reads = [line for line in control if "i(vpad)[" in line]
    assert reads and all(f"[{dacs.SUBSTEPS} * index]" in line for line in reads)
    assert f"{{$rise}}.i(vpad)[{dacs.SUBSTEPS} * code]" in reads[1]
    assert "STEP" not in dacs.BIAS_CONTROL and "SUBSTEPS" not in dacs.BIAS_CONTROL
    assert dacs.BIAS_CIRCUIT.count("bbias") == 4 and "{" not in dacs.bias_bit(0)


# STARTING STATE

def raw_file(path, rows, names=("time", "v(outp)", "i(vvcc)"), flags="real", count=None, points=None, cut=0):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype=np.float64).tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_final_state_is_the_last_point_named_as_wrdata_names_it(tmp_path):
    path = raw_file(tmp_path / "state.raw", [[0.0, 2.0, -1e-3], [1e-6, 2.3, -2e-3]])
    assert dacs.final_state(path) == {"time": 1e-6, "outp": 2.3, "vvcc#branch": -2e-3}


@pytest.mark.parametrize("options", [{"flags": "complex"}, {"count": 4}, {"points": 3}, {"cut": 8}])
def test_garbled_state_fails(tmp_path, options):
    with pytest.raises(SimError):
        dacs.final_state(raw_file(tmp_path / "state.raw", [[0.0, 2.0, -1e-3], [1e-6, 2.3, -2e-3]], **options))


def test_missing_text_or_unfinished_state_fails(tmp_path):
    with pytest.raises(SimError):
        dacs.final_state(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("time outp\n0 2.0\n")
    with pytest.raises(SimError):
        dacs.final_state(tmp_path / "text.raw")
    with pytest.raises(SimError):
        dacs.final_state(raw_file(tmp_path / "state.raw", [[0.0, 2.0, -1e-3], [1e-6, np.nan, -2e-3]]))


def test_power_ups_write_their_state_in_binary():
    control = dacs.transient_control(6e-6, dacs.BIAS_WAVES)
    assert control.index("set filetype=binary") < control.index(f"write {dacs.STATE} all")
    assert not any(line.startswith("wrdata") and "all" in line.split() for line in control)


# STEP COUNTING
# IMOD rises by 0.633 mA a code, so half its mean step is 0.3165 mA.

def test_rising_steps_of_a_monotonic_law():
    assert mean_step(IMOD) == pytest.approx(0.633)
    assert rising_steps(IMOD) == 15
    assert rising_steps(DEEMPH) == 7


def test_rising_steps_counts_a_falling_code_as_a_miss():
    values = list(IMOD)
    values[8] = values[7] - 0.01
    assert rising_steps(values) == 14
    assert rising_steps(values[::-1]) == 0


def test_rising_steps_counts_a_flat_code_as_a_miss():
    values = list(IMOD)
    values[5] = values[4]
    assert rising_steps(values) == 14


def test_rising_steps_miss_a_flat_pair_with_20_ua_of_residual():
    values = list(IMOD)
    values[5] = values[4] + 0.020
    assert rising_steps(values) == 14


def test_rising_steps_miss_every_pair_of_a_dead_lsb():
    # The LSB off: codes 2k and 2k+1 carry the same current, each read with up to 30 uA of residual
    residual = [0.0025, 0.030, 0.012, 0.004, 0.021, 0.009, 0.017, 0.028]
    values = [3.5 + 1.266 * (code // 2) + (residual[code // 2] if code % 2 else 0.0) for code in range(16)]
    assert rising_steps(values) == 7


def test_rising_steps_judge_a_step_against_half_the_mean_step():
    # A short step at code 5 of 0.45 and 0.55 of the others: the law's mean step is 0.614 and 0.608 mA
    short = list(IMOD[:5]) + [value - 0.633 * 0.55 for value in IMOD[5:]]
    assert short[5] - short[4] == pytest.approx(0.2849, abs=1e-4)
    assert 0.5 * mean_step(short) == pytest.approx(0.3049, abs=1e-4)
    assert rising_steps(short) == 14
    real = list(IMOD[:5]) + [value - 0.633 * 0.45 for value in IMOD[5:]]
    assert real[5] - real[4] == pytest.approx(0.3482, abs=1e-4)
    assert 0.5 * mean_step(real) == pytest.approx(0.3070, abs=1e-4)
    assert rising_steps(real) == 15


def test_rising_steps_of_unequal_steps_in_both_orders():
    # A step of a quarter of the mean and one of 1.75 times it, first at the bottom and then at the top
    steps = [0.2, 1.4] + [0.8] * 13
    assert sum(steps) / 15 == pytest.approx(0.8)
    low_first = np.concatenate([[3.5], 3.5 + np.cumsum(steps)])
    high_first = np.concatenate([[3.5], 3.5 + np.cumsum(steps[::-1])])
    assert rising_steps(low_first) == 14
    assert rising_steps(high_first) == 14
    assert rising_steps(low_first[::-1]) == 0
    assert rising_steps(high_first[::-1]) == 0


def test_rising_steps_rejects_short_or_bad_input():
    with pytest.raises(SimError):
        rising_steps([4.0])
    with pytest.raises(SimError):
        rising_steps([4.0, float("nan"), 5.0])
    with pytest.raises(SimError):
        rising_steps([])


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


# SETTLED LEVELS

def decay(start, end, before, after, tau, step=40e-9):
    # Samples every step from start to end of an exponential from before towards after
    t = np.append(np.arange(start, end, step), end)
    return t, after + (before - after) * np.exp(-(t - start) / tau)


def test_exponential_tail_of_a_fall_and_a_rise():
    # 0.65 mA steps with a time constant of 0.6 us leave 0.65 e^(-2.5/0.6) = 10.1 uA after 2.5 us
    t, y = decay(0, 2.5e-6, 12.0, 11.35, 0.6e-6)
    level, residual, misfit, moved, resolved = exponential_tail(t, y, 0, 2.5e-6)
    assert level == pytest.approx(y[-1])
    assert residual == pytest.approx(0.65 * np.exp(-2.5 / 0.6), rel=0.02)
    assert misfit < 1e-4
    assert resolved
    t, y = decay(0, 2.5e-6, 11.35, 12.0, 0.6e-6)
    assert exponential_tail(t, y, 0, 2.5e-6)[1] == pytest.approx(-0.65 * np.exp(-2.5 / 0.6), rel=0.02)


def test_exponential_tail_of_a_longer_time_constant():
    t, y = decay(0, 2.5e-6, 12.0, 11.35, 1.2e-6)
    assert exponential_tail(t, y, 0, 2.5e-6)[1] == pytest.approx(0.65 * np.exp(-2.5 / 1.2), rel=0.02)


def test_exponential_tail_of_two_time_constants_misfits():
    t, y = decay(0, 2.5e-6, 12.0, 11.35, 0.1e-6)
    y = y + 0.3 * np.exp(-t / 0.3e-6) - 0.3 * np.exp(-t / 0.05e-6) + 0.0005 * np.sin(2 * np.pi * t / 0.4e-6)
    misfit = exponential_tail(t, y, 0, 2.5e-6)[2]
    assert misfit > 1e-4


def test_exponential_tail_of_a_slow_drift_is_not_resolved():
    t = np.append(np.arange(0, 2.5e-6, 40e-9), 2.5e-6)
    y = 12.0 - 0.02 * t / 2.5e-6
    _, _, _, moved, resolved = exponential_tail(t, y, 0, 2.5e-6)
    assert not resolved
    assert moved == pytest.approx(0.012, rel=0.05)


def test_exponential_tail_needs_points_and_numbers():
    t, y = decay(0, 2.5e-6, 12.0, 11.35, 0.6e-6, step=0.5e-6)
    with pytest.raises(SimError, match="points in the settling window"):
        exponential_tail(t, y, 0, 2.5e-6)
    t, y = decay(0, 2.5e-6, 12.0, 11.35, 0.6e-6)
    y[-3] = np.nan
    with pytest.raises(SimError, match="not finite"):
        exponential_tail(t, y, 0, 2.5e-6)


def test_hold_levels_read_the_end_of_each_hold():
    holds = [("a", 13, 0, True, True, 2e-6), ("b", 12, 0, True, True, 2.5e-6)]
    t1, y1 = decay(0, 2e-6, 10.0, 10.0, 0.5e-6)
    t2, y2 = decay(2e-6, 4.5e-6, 10.0, 9.35, 0.5e-6)
    t, total = np.concatenate([t1, t2[1:]]), np.concatenate([y1, y2[1:]])
    pads = 1.0 - total
    levels = hold_levels(t, total, pads, holds)
    assert levels["a"].total == pytest.approx(10.0)
    assert levels["a"].total_residual == pytest.approx(0.0, abs=1e-9)
    assert levels["b"].total == pytest.approx(y2[-1])
    assert levels["b"].total_residual == pytest.approx(0.65 * np.exp(-5), rel=0.02)
    assert levels["b"].pads_residual == pytest.approx(-0.65 * np.exp(-5), rel=0.02)
    assert levels["b"].settled().total == pytest.approx(9.35, abs=1e-4)
    with pytest.raises(SimError, match="b: "):
        hold_levels(t[:60], total[:60], pads[:60], holds)


def test_main_low_level_moves_the_sweep_level_by_the_power_up_change():
    t = np.arange(STEP_DOWN_TIME, MAIN_HIGH_TIME + 0.2e-6, 10e-9)
    low = (t > MAIN_LOW_TIME) & (t <= MAIN_HIGH_TIME)
    total = np.full(t.shape, 10.6)
    pads = np.where(low, 22.5, -0.9)
    level = main_low_level(t, total, pads, Level(10.8, -0.7, 0.001, -0.002, 1e-5))
    assert (level.total, level.pads) == pytest.approx((10.8, 22.7))
    assert (level.total_residual, level.pads_residual) == pytest.approx((0.001, -0.002))
    assert level.misfit == pytest.approx(1e-5)


# CODE SWEEP

BIAS = 10.8
TERMINATION = 6.0


def pad_currents(main_on_outn, main, tap, tap_on_outn):
    # Currents of the pad sources in mA, as ngspice signs them, for the tail currents given
    outn = TERMINATION - (main if main_on_outn else 0) - (tap if tap_on_outn else 0)
    outp = TERMINATION - BIAS - (0 if main_on_outn else main) - (0 if tap_on_outn else tap)
    return -(outp + outn), outn - outp


def synthetic_levels(imod, residual=None, misfit=0.0):
    # Levels of a sweep of the law imod, each read the given residual in mA away from where it settles
    residual = residual or {}
    levels = {}
    for label, code, tap, main_high, alike, _ in sweep_schedule():
        full = imod[code]
        main, tapped = full * (27 - tap) / 27, full * tap / 27
        total, pads = pad_currents(main_high, main, tapped, main_high != alike)
        extra = residual.get(label, 0.0)
        levels[label] = Level(total + extra, pads - extra, extra, -extra, misfit)
    total, pads = pad_currents(False, imod[13], 0.0, True)
    levels["main_low"] = Level(total, pads, 0.0, 0.0, misfit)
    return levels


def test_laws_from_levels_recover_a_known_law():
    laws = laws_from_levels(synthetic_levels(IMOD))
    assert laws["imod"] == pytest.approx(IMOD, abs=1e-9)
    assert laws["deemph"] == pytest.approx(DEEMPH, abs=1e-9)


def test_laws_from_levels_catch_swapped_data_states():
    levels = synthetic_levels(IMOD)
    levels["mod13"], levels["main_low"] = levels["main_low"], levels["mod13"]
    laws = laws_from_levels(levels)
    assert laws["imod"][13] == pytest.approx(-IMOD[13], abs=1e-9)


def test_laws_from_levels_fail_on_a_missing_hold():
    levels = synthetic_levels(IMOD)
    del levels["tap5_unlike"]
    with pytest.raises(SimError, match="tap5_unlike"):
        laws_from_levels(levels)


def test_laws_from_levels_fail_on_nan():
    levels = synthetic_levels(IMOD)
    levels["mod4"] = Level(float("nan"), 1.0)
    with pytest.raises(SimError, match="finite"):
        laws_from_levels(levels)


def test_judged_laws_give_the_worst_residual_in_lsb_in_both_orders():
    for first, second in ((0.020, 0.050), (0.050, 0.020)):
        laws, residuals, untrusted = judged_laws(synthetic_levels(IMOD, {"mod4": first, "mod9": second}))
        assert laws["imod"][4] == pytest.approx(IMOD[4] + first)
        assert residuals["imod"] == pytest.approx(0.050 / mean_step(laws["imod"]), rel=1e-6)
        assert residuals["deemph"] == pytest.approx(0.0, abs=1e-9)
        assert untrusted == []


def test_judged_laws_see_a_tap_level_in_the_de_emphasis():
    laws, residuals, _ = judged_laws(synthetic_levels(IMOD, {"tap7_unlike": 0.1}))
    assert residuals["imod"] == pytest.approx(0.0, abs=1e-9)
    assert residuals["deemph"] > 1e-3


def test_judged_laws_distrust_a_poor_fit():
    levels = synthetic_levels(IMOD, misfit=0.001)
    levels["tap3_alike"] = Level(levels["tap3_alike"].total, levels["tap3_alike"].pads, 0.0, 0.0, 0.01)
    levels["main_low"] = Level(levels["main_low"].total, levels["main_low"].pads, 0.0, 0.0, 0.0, 0.01)
    assert judged_laws(levels)[2] == ["main_low", "tap3_alike"]


def run_with(residuals_by_scale, misfit=0.0):
    scales = []

    def run(scale):
        scales.append(scale)
        return synthetic_levels(IMOD, {"mod2": residuals_by_scale[scale]}, misfit)
    return run, scales


def test_settled_sweep_takes_the_first_settled_hold():
    run, scales = run_with({1: 0.02, 2: 0.01, 4: 0.005})
    laws, residuals, scale = settled_sweep(run)
    assert (scale, scales) == (1, [1])
    assert residuals["imod"] == pytest.approx(0.02 / 0.633, rel=1e-3)
    assert laws["imod"][2] == pytest.approx(IMOD[2] + 0.02)


def test_settled_sweep_doubles_the_holds_of_a_late_level():
    # 20 uA is below a tenth of the 0.633 mA LSB, 80 uA above it
    run, scales = run_with({1: 0.08, 2: 0.08, 4: 0.02})
    assert settled_sweep(run)[2] == 4
    assert scales == [1, 2, 4]


def test_settled_sweep_fails_a_level_not_settled_within_its_holds():
    run, scales = run_with({1: 0.2, 2: 0.1, 4: 0.07})
    with pytest.raises(SimError, match="imod by 0.11"):
        settled_sweep(run)
    assert scales == [1, 2, 4]


def test_settled_sweep_fails_when_no_fit_is_trusted():
    run, scales = run_with({1: 0.0, 2: 0.0, 4: 0.0}, misfit=0.01)
    with pytest.raises(SimError, match="no single exponential at main_low"):
        settled_sweep(run)


def test_bias_residual_is_the_worst_gap_of_the_sweeps_in_both_orders():
    for first, second in ((0.01, -0.03), (-0.03, 0.01)):
        gaps = [0.0] * 16
        gaps[3], gaps[11] = first, second
        assert bias_residual({"ibias": IMOD, "ibias_gap": gaps}) == pytest.approx(0.03 / 0.633)
    gaps[7] = 0.07
    with pytest.raises(SimError, match="differ by 0.11"):
        bias_residual({"ibias": IMOD, "ibias_gap": gaps})
    with pytest.raises(SimError, match="no mean step"):
        bias_residual({"ibias": [5.0] * 16, "ibias_gap": [0.0] * 16})


def test_schedule_covers_every_code_once():
    labels = [hold[0] for hold in sweep_schedule()]
    assert len(labels) == len(set(labels))
    assert {f"mod{code}" for code in range(16)} <= set(labels)
    assert {f"tap{tap}_{kind}" for tap in range(1, 8) for kind in ("alike", "unlike")} <= set(labels)


def test_schedule_changes_tap_data_only_at_tap_code_zero():
    holds = sweep_schedule()
    changes = [(before, after) for before, after in zip(holds, holds[1:]) if before[4] != after[4]]
    assert len(changes) == 2
    for before, after in changes:
        assert before[2] == 0 and after[2] == 0, (before[0], after[0])


def test_schedule_sources_step_only_the_changed_bits():
    holds = [("a", 13, 0, True, True, 1e-6), ("b", 12, 0, True, True, 2e-6), ("c", 12, 3, False, True, 1e-6)]
    lines, stop = schedule_sources(holds)
    assert stop == pytest.approx(4e-6)
    sources = {line.split()[0]: line for line in lines}
    assert sources["vmod0"] == "vmod0 mod0 0 PWL(0.000n {vdd} 1000.000n {vdd} 1002.000n 0)"
    assert sources["vmod2"] == "vmod2 mod2 0 PWL(0.000n {vdd})"
    assert sources["vtap1"] == "vtap1 tap1 0 PWL(0.000n 0 3000.000n 0 3002.000n {vdd})"
    assert sources["vmainp"] == "vmainp mainp 0 PWL(0.000n {vcc} 3000.000n {vcc} 3002.000n {vcc-0.33})"
    assert sources["vmainn"] == "vmainn mainn 0 PWL(0.000n {vcc-0.33} 3000.000n {vcc-0.33} 3002.000n {vcc})"
    assert sources["vtapp"] == "vtapp tapp 0 PWL(0.000n {vcc})"


def test_schedule_scales_every_hold():
    plain, longer = sweep_schedule(), sweep_schedule(2)
    assert [hold[:5] for hold in plain] == [hold[:5] for hold in longer]
    assert [hold[5] * 2 for hold in plain] == pytest.approx([hold[5] for hold in longer])
    assert plain[0][5] == dacs.DATA_HOLD
    assert plain[-1] == ("mod0", 0, 0, True, True, dacs.CODE_HOLD + dacs.LOW_HOLD)


def test_main_flip_appends_a_fall_and_a_rise():
    line = main_flip("vmainp mainp 0 PWL(0 0 1000n 0 3000n {vcc})")
    assert line == ("vmainp mainp 0 PWL(0 0 1000n 0 3000n {vcc} 11000.000n {vcc} 11000.050n {vcc-0.33} "
                    "11500.000n {vcc-0.33} 11500.050n {vcc})")
    assert main_flip("vtapp tapp 0 PWL(0 0 1000n 0 3000n {vcc})").endswith("3000n {vcc})")
    with pytest.raises(SimError):
        main_flip("vmainn mainn 0 {vcc-0.33}")
