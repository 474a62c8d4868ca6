import numpy as np
import pytest

from benches.dacs import (MAIN_HIGH_TIME, MAIN_LOW_TIME, hold_levels, laws_from_levels, main_flip, main_low_level,
                          parse_figures, rising_steps, schedule_sources, settle_time, settled_level, step_settling,
                          sweep_schedule)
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


# CODE SWEEP

BIAS = 10.8
TERMINATION = 6.0


def pad_currents(main_on_outn, main, tap, tap_on_outn):
    # Currents of the pad sources in mA, as ngspice signs them, for the tail currents given
    outn = TERMINATION - (main if main_on_outn else 0) - (tap if tap_on_outn else 0)
    outp = TERMINATION - BIAS - (0 if main_on_outn else main) - (0 if tap_on_outn else tap)
    return -(outp + outn), outn - outp


def synthetic_levels(imod, spread=0.0):
    levels = {}
    for label, code, tap, main_high, alike, _ in sweep_schedule():
        full = imod[code]
        main, tapped = full * (27 - tap) / 27, full * tap / 27
        total, pads = pad_currents(main_high, main, tapped, main_high != alike)
        levels[label] = (total, pads, spread)
    total, pads = pad_currents(False, imod[13], 0.0, True)
    levels["main_low"] = (total, pads, spread)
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


def test_laws_from_levels_fail_when_a_hold_is_still_moving():
    with pytest.raises(SimError, match="not settled"):
        laws_from_levels(synthetic_levels(IMOD, spread=0.1))
    laws_from_levels(synthetic_levels(IMOD, spread=0.02))


def test_laws_from_levels_fail_on_nan():
    levels = synthetic_levels(IMOD)
    levels["mod4"] = (float("nan"), 1.0, 0.0)
    with pytest.raises(SimError, match="finite"):
        laws_from_levels(levels)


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


def test_hold_levels_average_the_end_of_each_hold():
    holds = [("a", 13, 0, True, True, 1e-6), ("b", 12, 0, True, True, 2e-6)]
    t = np.arange(0, 3e-6 + 1e-12, 10e-9)
    total = np.where(t <= 1e-6, 10.0, 9.0)
    pads = np.where(t <= 1e-6, -1.0, 2.0)
    levels = hold_levels(t, total, pads, holds)
    assert levels["a"] == pytest.approx((10.0, -1.0, 0.0))
    assert levels["b"] == pytest.approx((9.0, 2.0, 0.0))
    with pytest.raises(SimError, match="fewer than 3"):
        hold_levels(t[:50], total[:50], pads[:50], holds)


def test_main_low_level_moves_the_sweep_level_by_the_power_up_change():
    t = np.arange(0, MAIN_HIGH_TIME + 0.2e-6, 10e-9)
    low = (t > MAIN_LOW_TIME) & (t <= MAIN_HIGH_TIME)
    total = np.full(t.shape, 10.6)
    pads = np.where(low, 22.5, -0.9)
    level = main_low_level(t, total, pads, (10.8, -0.7, 0.001))
    assert level == pytest.approx((10.8, 22.7, 0.001))


def test_main_flip_appends_a_fall_and_a_rise():
    line = main_flip("vmainp mainp 0 PWL(0 0 1000n 0 3000n {vcc})")
    assert line == ("vmainp mainp 0 PWL(0 0 1000n 0 3000n {vcc} 11000.000n {vcc} 11000.050n {vcc-0.33} "
                    "11500.000n {vcc-0.33} 11500.050n {vcc})")
    assert main_flip("vtapp tapp 0 PWL(0 0 1000n 0 3000n {vcc})").endswith("3000n {vcc})")
    with pytest.raises(SimError):
        main_flip("vmainn mainn 0 {vcc-0.33}")
