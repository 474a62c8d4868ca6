import re

import numpy as np
import pytest

from benches import monitor

VDD = 1.2


def dac_log(codes=range(64), step=3.75e-3):
    return "".join(f"dac {code} {step * (code - 32):.6e}\n" for code in codes)


def search_log(trips, first=1.2, second=0.0, window=12e-3, centres=None):
    lines = []
    for code, trip in trips.items():
        centre = trip if centres is None else centres[code]
        lines.append(f"window {code} {centre - window:.7f} {centre + window:.7f}")
        lines.append(f"search {code} {trip:.6f} {first}")
        lines.append(f"search {code} {trip - 1e-4:.6f} {second}")
        lines.append(f"trip {code} {trip - 5e-5:.7f} {trip + 5e-5:.7f}")
    return "\n".join(lines) + "\n"


# DAC SWEEP

def test_dac_sweep_is_read_in_code_order():
    text = dac_log(reversed(range(64)))
    values = monitor.parse_dac(text)
    assert values[0] == pytest.approx(-0.12)
    assert values[63] == pytest.approx(0.11625)


def test_dac_sweep_with_a_missing_or_repeated_code_fails():
    with pytest.raises(monitor.MonitorError):
        monitor.parse_dac(dac_log(range(63)))
    with pytest.raises(monitor.MonitorError):
        monitor.parse_dac(dac_log() + "dac 5 0.0\n")


def test_dac_sweep_with_a_garbled_value_fails():
    lines = dac_log().splitlines()
    lines[7] = "dac 7 nan"
    with pytest.raises(monitor.MonitorError):
        monitor.parse_dac("\n".join(lines))
    with pytest.raises(monitor.MonitorError):
        monitor.parse_dac(dac_log(range(63)) + "dac 63 1.0x\n")


# TRIP SEARCH

def linear_dac():
    return [3.75e-3 * (code - 32) for code in range(64)]


def evaluate(expression, trips):
    return eval(re.sub(r"const\.trip(\d+)", lambda match: repr(trips[int(match.group(1))]), expression))


def test_search_plan_runs_code_32_first_and_every_eighth_code():
    plan = monitor.search_plan(linear_dac())
    assert list(plan)[0] == 32
    assert sorted(plan) == [0, 8, 16, 24, 32, 40, 48, 56, 63]


def test_search_plan_predicts_only_from_codes_already_searched():
    plan = monitor.search_plan(linear_dac())
    done = set()
    for code, (centre, _, _) in plan.items():
        used = {int(number) for number in re.findall(r"const\.trip(\d+)", centre)}
        assert used <= done, code
        done.add(code)


def test_search_plan_centres_fall_on_a_linear_law():
    dac = linear_dac()
    trips = {code: 0.003 + monitor.TRIP_GAIN_GUESS * dac[code] for code in range(64)}
    trips[32] = 0.003
    for code, (centre, _, _) in monitor.search_plan(dac).items():
        if code != 32:
            assert evaluate(centre, trips) == pytest.approx(trips[code], abs=1e-7), code


def test_search_plan_follows_an_uneven_dac():
    dac = linear_dac()
    dac[24] += 1e-3
    trips = {16: -0.036, 32: 0.0}
    centre = monitor.search_plan(dac)[24][0]
    assert evaluate(centre, trips) == pytest.approx(-0.018 + 0.036 * 1e-3 / 60e-3, abs=1e-7)


def test_search_plan_needs_a_whole_rising_dac():
    with pytest.raises(monitor.MonitorError):
        monitor.search_plan(linear_dac()[:63])
    with pytest.raises(monitor.MonitorError):
        monitor.search_plan(list(reversed(linear_dac())))


def test_search_deck_reports_every_window():
    env = {"vdd": VDD, "vcc": 2.5, "corner": "tt", "header": "header.spice", "netlist": "netlist.spice"}
    deck = monitor.search_deck(env, linear_dac())
    for code in monitor.search_plan(linear_dac()):
        assert deck.count(f'echo "window {code} ') == 1
        assert deck.count(f'echo "trip {code} ') == 1


def tran_ends(deck):
    return [float(line.split()[2].rstrip("n")) * 1e-9 for line in deck.splitlines() if line.startswith("tran ")]


def clock_delay(deck):
    line = next(line for line in deck.splitlines() if line.startswith("vckw "))
    return float(line.split("PULSE(")[1].split()[2].rstrip("p")) * 1e-12


def test_search_decisions_start_and_end_early_by_the_same_time():
    env = {"vdd": VDD, "vcc": 2.5, "corner": "tt", "header": "header.spice", "netlist": "netlist.spice"}
    deck = monitor.search_deck(env, linear_dac())
    shift = monitor.FIRST_EDGE - monitor.SEARCH_EDGE
    assert shift == pytest.approx(0.8e-9)
    assert clock_delay(deck) == pytest.approx(monitor.SEARCH_EDGE - monitor.EDGE_0_100 / 2)
    ends = tran_ends(deck)
    assert ends and all(end == pytest.approx(monitor.DECISION_STOP - shift, rel=1e-6) for end in ends)
    # the decision is read as long after the falling clock edge as before
    assert monitor.SEARCH_STOP - (monitor.SEARCH_EDGE + monitor.WORD_S / 2) == pytest.approx(
        monitor.DECISION_STOP - (monitor.FIRST_EDGE + monitor.WORD_S / 2))


def test_other_decision_decks_keep_the_first_edge():
    env = {"vdd": VDD, "vcc": 2.5, "corner": "tt", "header": "header.spice", "netlist": "netlist.spice"}
    assert clock_delay("\n".join(monitor._bench(env, ["0"] * 6))) == pytest.approx(
        monitor.FIRST_EDGE - monitor.EDGE_0_100 / 2)
    search = "\n".join(monitor._search(32, "0", 32e-3, 10, 2.2, VDD))
    assert tran_ends(search) == [pytest.approx(monitor.DECISION_STOP, rel=1e-6)]


def test_step_deck_ends_just_after_the_last_sample():
    env = {"vdd": VDD, "vcc": 2.5, "corner": "tt", "header": "header.spice", "netlist": "netlist.spice"}
    deck = monitor.step_deck(env, 32, 48, 1e-3)
    last = monitor.FIRST_EDGE + (monitor.STEP_WORDS - 1) * monitor.WORD_S + monitor.SAMPLE_DELAY
    assert clock_delay(deck) == pytest.approx(monitor.FIRST_EDGE - monitor.EDGE_0_100 / 2)
    assert last < tran_ends(deck)[0] < last + 0.2e-9


# SHARED BLOCKS OF ONE MISMATCH SAMPLE

def all_decks():
    env = {"vdd": VDD, "vcc": 2.5, "corner": "tt", "header": "header.spice", "netlist": "netlist.spice"}
    return {"dac": monitor.dac_deck(env), "search": monitor.search_deck(env, linear_dac()),
            "step": monitor.step_deck(env, 32, 48, 1e-3), "rc": monitor.rc_deck(env)}


def test_decks_list_the_shared_blocks_first_in_one_order():
    found = {name: monitor.shared_order(deck) for name, deck in all_decks().items()}
    assert [name for name, _ in found["dac"]] == ["Xthr"] + [f"Xthrbuf{index}" for index in range(6)]
    assert found["search"] == found["step"] == list(monitor.SHARED_ORDER)
    assert found["rc"] == list(monitor.SHARED_ORDER[:-1])
    for instances in found.values():
        assert instances[0] == ("Xthr", "thr_dac")


def test_deck_with_the_shared_blocks_out_of_order_fails():
    deck = all_decks()["search"]
    swapped = deck.replace("Xcmp avgp", "Xswap avgp").replace("Xrc padp", "Xcmp padp").replace("Xswap avgp", "Xrc avgp")
    with pytest.raises(monitor.MonitorError):
        monitor.shared_order(swapped)
    with pytest.raises(monitor.MonitorError):
        monitor.shared_order("Xesdp padp vcc 0 pad_esd\n" + deck)


def check_log(values):
    return "".join(f"check {code} {value:.9e}\n" for code, value in values.items())


def test_search_deck_checks_the_law_of_the_sweep():
    deck = all_decks()["search"]
    for code in monitor.CHECK_CODES:
        assert deck.count(f'echo "check {code} ') == 1
    dac = linear_dac()
    same = monitor.parse_check(check_log({code: dac[code] for code in monitor.CHECK_CODES}))
    assert monitor.check_law(dac, same) == pytest.approx(0, abs=1e-12)
    near = {code: dac[code] + (5e-6 if code == 63 else -2e-6) for code in monitor.CHECK_CODES}
    assert monitor.check_law(dac, near) == pytest.approx(5e-6)


@pytest.mark.parametrize("code", monitor.CHECK_CODES)
def test_thr_dac_that_differs_between_decks_fails(code):
    dac = linear_dac()
    values = {check: dac[check] for check in monitor.CHECK_CODES}
    values[code] -= 30e-6
    with pytest.raises(monitor.MonitorError, match="differs"):
        monitor.check_law(dac, values)


def test_missing_or_garbled_check_fails():
    dac = linear_dac()
    with pytest.raises(monitor.MonitorError):
        monitor.parse_check(check_log({0: dac[0], 32: dac[32]}))
    with pytest.raises(monitor.MonitorError):
        monitor.parse_check(check_log({0: dac[0], 63: dac[63]}) + "check 32 1.0x\n")
    with pytest.raises(monitor.MonitorError):
        monitor.parse_check(check_log({0: dac[0], 63: dac[63]}) + "check 32 nan\n")


def test_search_gives_the_middle_of_the_last_interval():
    trips = monitor.parse_search(search_log({32: 0.005, 0: -0.059}), (32, 0), VDD)
    assert trips[32] == pytest.approx(0.005)
    assert trips[0] == pytest.approx(-0.059)


def test_search_outside_its_window_fails():
    with pytest.raises(monitor.MonitorError, match="outside"):
        monitor.parse_search(search_log({32: 0.0}, second=1.2), (32,), VDD)
    with pytest.raises(monitor.MonitorError, match="outside"):
        monitor.parse_search(search_log({32: 0.0}, first=0.0), (32,), VDD)


def test_search_with_a_missing_code_or_undecided_level_fails():
    with pytest.raises(monitor.MonitorError, match="incomplete"):
        monitor.parse_search(search_log({32: 0.0}), (32, 63), VDD)
    with pytest.raises(monitor.MonitorError, match="undecided"):
        monitor.parse_search(search_log({32: 0.0}, first=0.6), (32,), VDD)


def test_search_at_the_edge_of_its_window_fails():
    centres = {32: 0.0, 16: -0.036}
    inside = {32: 0.0085, 16: -0.036 - 0.0085}
    assert monitor.parse_search(search_log(inside, centres=centres), (32, 16), VDD) == pytest.approx(inside)
    for trip in (0.0095, -0.0095):
        with pytest.raises(monitor.MonitorError, match="edge"):
            monitor.parse_search(search_log({32: trip}, centres={32: 0.0}), (32,), VDD)
    with pytest.raises(monitor.MonitorError, match="edge"):
        monitor.parse_search(search_log({16: -0.036 + 0.0095}, centres={16: -0.036}), (16,), VDD)


def test_search_without_its_window_fails():
    lines = [line for line in search_log({32: 0.0, 8: -0.054}).splitlines() if not line.startswith("window 8")]
    with pytest.raises(monitor.MonitorError, match="incomplete"):
        monitor.parse_search("\n".join(lines), (32, 8), VDD)


def test_search_with_a_garbled_window_fails():
    text = search_log({32: 0.0}).replace("window 32 -0.0120000", "window 32 -0.012x")
    with pytest.raises(monitor.MonitorError):
        monitor.parse_search(text, (32,), VDD)


# THRESHOLDS

def linear_case(offset, lsb=2e-3, codes=(32, 0, 16, 48, 63)):
    dac = linear_dac()
    trips = {code: offset + lsb * (code - 32) for code in codes}
    return dac, trips


def test_thresholds_remove_the_offset_and_keep_the_scale():
    threshold, offset = monitor.thresholds(*linear_case(0.005))
    assert offset == pytest.approx(0.005)
    assert threshold[32] == pytest.approx(0.0)
    assert threshold[0] == pytest.approx(-0.064)
    assert threshold[63] == pytest.approx(0.062)
    assert threshold[40] == pytest.approx(0.016)


def test_thresholds_join_unequal_halves_piecewise():
    dac, trips = linear_case(0.0)
    trips[0], trips[16] = -0.080, -0.040
    threshold, _ = monitor.thresholds(dac, trips)
    assert threshold[8] == pytest.approx(-0.060)
    assert threshold[56] == pytest.approx(0.048)


def test_thresholds_need_a_rising_dac_and_code_32():
    dac, trips = linear_case(0.0)
    falling = list(reversed(dac))
    with pytest.raises(monitor.MonitorError):
        monitor.thresholds(falling, trips)
    del trips[32]
    with pytest.raises(monitor.MonitorError):
        monitor.thresholds(dac, trips)
    with pytest.raises(monitor.MonitorError):
        monitor.thresholds(dac[:63], linear_case(0.0)[1])





def test_thresholds_follow_a_bend_between_every_eighth_code():
    dac, trips = linear_case(0.0, codes=tuple(monitor.search_plan(linear_dac())))
    trips[24] = -0.012
    threshold, _ = monitor.thresholds(dac, trips)
    assert threshold[20] == pytest.approx(-0.022)
    assert threshold[28] == pytest.approx(-0.006)
    assert threshold[12] == pytest.approx(-0.040)


# STEP RATIOS

def test_step_ratios_of_a_linear_law_are_one():
    low, high = monitor.step_ratios([2e-3 * (code - 32) for code in range(64)])
    assert low == pytest.approx(1.0)
    assert high == pytest.approx(1.0)


def test_step_ratios_find_the_worst_steps_in_either_order():
    steps = [2e-3] * 63
    steps[5], steps[50] = 4e-3, 0.5e-3
    for ordered in (steps, list(reversed(steps))):
        law = np.concatenate([[0.0], np.cumsum(ordered)])
        mean = law[-1] / 63
        low, high = monitor.step_ratios(law - 0.064)
        assert low == pytest.approx(0.5e-3 / mean)
        assert high == pytest.approx(4e-3 / mean)
        assert high > 1.9 and low < 0.26


def test_step_ratios_of_a_short_falling_or_garbled_law_fail():
    law = [2e-3 * (code - 32) for code in range(64)]
    with pytest.raises(monitor.MonitorError):
        monitor.step_ratios(law[:63])
    with pytest.raises(monitor.MonitorError):
        monitor.step_ratios(list(reversed(law)))
    with pytest.raises(monitor.MonitorError):
        monitor.step_ratios(law[:20] + [float("nan")] + law[21:])


# SENSE

def test_sense_needs_a_rising_trip_in_either_order():
    expected = [1, 0, 0]
    assert monitor.sense_result({0: -0.06, 32: 0.0, 63: 0.06}, [1, 0, 0], expected) == 1
    assert monitor.sense_result({0: 0.06, 32: 0.0, 63: -0.06}, [1, 0, 0], expected) == 0
    assert monitor.sense_result({63: 0.06, 32: 0.0, 0: -0.06}, [0, 1, 0], expected) == 0
    with pytest.raises(monitor.MonitorError):
        monitor.sense_result({0: -0.06, 32: 0.0}, [1, 0], expected)


def test_sense_log_with_a_missing_case_fails():
    text = "sense 0 0.01 1.2\nsense 2 -0.2 0.0\n"
    with pytest.raises(monitor.MonitorError):
        monitor.parse_sense(text, 3, VDD)
    assert monitor.parse_sense(text + "sense 1 -0.01 0.0\n", 3, VDD) == [1, 0, 0]


# RC AVERAGE

def two_pole_step(t, gain, tau1, tau2):
    return gain * (1 - (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2))


def test_two_poles_recovered_in_either_order():
    t = np.linspace(0, 1.6e-6, 1601)
    for tau1, tau2 in ((40e-9, 20e-9), (20e-9, 40e-9)):
        gain, taus = monitor.two_poles(t, two_pole_step(t, 0.0688, tau1, tau2))
        assert gain == pytest.approx(0.0688, rel=1e-3)
        assert taus[0] == pytest.approx(40e-9, rel=1e-2)
        assert taus[1] == pytest.approx(20e-9, rel=1e-2)


def test_a_response_that_is_not_two_poles_fails():
    t = np.linspace(0, 1.6e-6, 1601)
    with pytest.raises(monitor.MonitorError):
        monitor.two_poles(t, np.minimum(t / 0.4e-6, 1.0) * 0.07)
    with pytest.raises(monitor.MonitorError):
        monitor.two_poles(t[:5], t[:5])


def test_settling_in_word_clocks():
    word = 7.5294e-9
    t = np.linspace(0, 2e-6, 20001)
    v = 0.086 * (1 - np.exp(-t / 40e-9))
    expected = np.ceil(40e-9 * np.log(0.086 / 0.5e-3) / word)
    assert monitor.settle_words(t, v, 0.5e-3, word) == pytest.approx(expected, abs=1)
    slow = 0.086 * (1 - np.exp(-t / 400e-9))
    with pytest.raises(monitor.MonitorError):
        monitor.settle_words(t, slow, 0.5e-3, word)


# THRESHOLD STEP AND LATENCY

def edge_waves(decisions, word=monitor.WORD_S, vdd=VDD):
    """Clock, comparator output and sampled output for one decision a rising edge."""
    t = np.arange(0, monitor.FIRST_EDGE + (len(decisions) + 0.5) * word, 10e-12)
    phase = (t - monitor.FIRST_EDGE) / word
    clock = np.where((phase >= 0) & (phase % 1 < 0.5), vdd, 0.0)
    cmp = np.zeros_like(t)
    sampled = np.zeros_like(t)
    for edge, value in enumerate(decisions):
        time = monitor.FIRST_EDGE + edge * word
        cmp[t >= time + 0.5e-9] = value * vdd
        previous = decisions[edge - 1] if edge else 0
        sampled[t >= time + 0.2e-9] = previous * vdd
    return t, clock, cmp, sampled


def test_step_decided_next_edge_and_latency_two():
    decisions = [1, 1, 1, 0, 0, 0]
    before, after = monitor.decisions_at_edges(*edge_waves(decisions), VDD, range(6), monitor.WORD_S)
    assert before == [0, 1, 1, 1, 0, 0]
    assert after == [0, 1, 1, 1, 0, 0]
    assert monitor.step_result(before, after, 0) == (True, 2)


def test_slow_threshold_step_is_caught():
    decisions = [1, 1, 1, 1, 0, 0]
    before, after = monitor.decisions_at_edges(*edge_waves(decisions), VDD, range(6), monitor.WORD_S)
    decided, words = monitor.step_result(before, after, 0)
    assert not decided
    assert words == 3


def test_worst_step_is_kept_in_either_order():
    assert monitor.summarise_steps([(True, 2), (False, 3)]) == (0, 3)
    assert monitor.summarise_steps([(False, 3), (True, 2)]) == (0, 3)
    assert monitor.summarise_steps([(True, 2), (True, 2)]) == (1, 2)
    with pytest.raises(monitor.MonitorError):
        monitor.summarise_steps([])


def test_undecided_or_missing_edges_fail():
    t, clock, cmp, sampled = edge_waves([1, 1, 1, 0, 0, 0])
    with pytest.raises(monitor.MonitorError):
        monitor.decisions_at_edges(t, clock, cmp * 0 + 0.6, sampled, VDD, range(6), monitor.WORD_S)
    with pytest.raises(monitor.MonitorError):
        monitor.decisions_at_edges(t, clock, cmp, sampled, VDD, range(9), monitor.WORD_S)
    with pytest.raises(monitor.MonitorError):
        monitor.decisions_at_edges(t, clock * 0, cmp, sampled, VDD, range(6), monitor.WORD_S)
    # a run that ends before the last edge's sample
    last = monitor.FIRST_EDGE + 5 * monitor.WORD_S + monitor.SAMPLE_DELAY
    short = t < last - 20e-12
    with pytest.raises(monitor.MonitorError, match="edge 5"):
        monitor.decisions_at_edges(t[short], clock[short], cmp[short], sampled[short], VDD, range(6), monitor.WORD_S)
    with pytest.raises(monitor.MonitorError):
        monitor.latency([0, 1, 1, 1, 1, 1], 2, 0)
