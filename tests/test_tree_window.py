from pathlib import Path

import numpy as np
import pytest

from benches import tree_window
from benches.tree_window import (CK1G_PHASE, FIRST_RISE, HALF_BIT, LANES, PERIOD, SLOTS_A, SLOTS_B, WindowError,
                                 decide, expected_bit, search)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
BUFFER = 55e-12
SPREAD = 10e-12


# SEARCH ON A KNOWN WINDOW

def window_run(early, late, calls=None):
    """A tree that decides every bit for source offsets from early to late; each lane's pins follow its
    source by BUFFER, with SPREAD between its first and last bit."""
    def run(offsets):
        if calls is not None:
            calls.append(dict(offsets))
        return {lane: {"errors": 0 if early <= offset <= late else 3, "first_s": offset + BUFFER,
                       "last_s": offset + BUFFER + SPREAD} for lane, offset in offsets.items()}
    return run


@pytest.mark.parametrize("early, late", [(-1.8e-9, 1.1e-9), (-1.98e-9, 0.9e-9), (-1.7e-9, 1.2e-9)])
def test_known_window_gives_its_edges_at_the_pins(early, late):
    calls = []
    result = search(window_run(early, late, calls))
    step = result["tree_window_step_ns"]
    assert len(calls) == tree_window.RUNS
    assert step == pytest.approx(0.4 / 9, rel=1e-9)
    # the early edge is the last bit of a passing change, the late edge the first bit of one
    assert early + BUFFER + SPREAD <= result["tree_window_early_ns"] * 1e-9 <= early + BUFFER + SPREAD + step * 1e-9
    assert late + BUFFER - step * 1e-9 <= result["tree_window_late_ns"] * 1e-9 <= late + BUFFER


def test_every_run_tries_both_sides_inside_the_brackets():
    calls = []
    search(window_run(-1.8e-9, 1.1e-9, calls))
    for offsets in calls:
        assert sorted(offsets) == list(range(LANES))
        for lane in tree_window.EARLY_LANES:
            assert -2.04e-9 < offsets[lane] < -1.64e-9
        for lane in tree_window.LATE_LANES:
            assert 0.85e-9 < offsets[lane] < 1.25e-9


@pytest.mark.parametrize("early, late", [(-2.1e-9, 1.1e-9), (-1.8e-9, 1.3e-9)])
def test_window_open_on_one_side_fails(early, late):
    with pytest.raises(WindowError, match="not closed"):
        search(window_run(early, late))


@pytest.mark.parametrize("early, late", [(-1.6e-9, 1.1e-9), (-1.8e-9, 0.8e-9)])
def test_window_closed_inside_the_inner_bound_fails(early, late):
    with pytest.raises(WindowError, match="every change"):
        search(window_run(early, late))


def test_errors_nearer_the_centre_than_a_clean_change_fail():
    def run(offsets):
        results = window_run(-1.8e-9, 1.1e-9)(offsets)
        inner = tree_window.EARLY_LANES[0]
        results[inner] = dict(results[inner], errors=1)
        return results
    with pytest.raises(WindowError, match="none further out"):
        search(run)


# DECISIONS ON A KNOWN WAVE

def square(time, edges, first, rise=30e-12):
    """A wave from 0 to VDD that starts at first and toggles at every edge, with linear ramps."""
    points, levels = [0.0], [first]
    level = first
    for edge in edges:
        points += [edge - rise / 2, edge + rise / 2]
        levels += [level, VDD - level]
        level = VDD - level
    points.append(time[-1])
    levels.append(level)
    return np.interp(time, points, levels)


def known_wave(offsets, flips=(), lane_delay=0.3e-9):
    time = np.arange(0.0, tree_window.stop_time(), 1e-12)
    boundary = FIRST_RISE + PERIOD
    wave = {"time": time}
    ck265 = [FIRST_RISE + k * PERIOD / 2 for k in range(4)]
    wave["v(ck265)"] = square(time, ck265, 0.0)
    ck1g = [FIRST_RISE + CK1G_PHASE + k * HALF_BIT for k in range(SLOTS_A + SLOTS_B + 2)]
    wave["v(ck1g)"] = square(time, ck1g, 0.0)
    for bit in range(32):
        change = boundary + offsets[bit % LANES] + BUFFER + (SPREAD if bit >= 16 else 0.0)
        wave[f"v(d{bit})"] = square(time, [change], VDD * ((tree_window.WORD_A >> bit) & 1))
    for lane in range(LANES):
        bits = [expected_bit(lane, slot) ^ ((lane, slot) in flips) for slot in range(SLOTS_A + SLOTS_B + 1)]
        edges = [ck1g[slot] + lane_delay for slot in range(1, len(bits)) if bits[slot] != bits[slot - 1]]
        wave[f"v(l{lane})"] = square(time, edges, VDD * bits[0])
    return wave


OFFSETS = {0: -1.6e-9, 1: -1.3e-9, 2: 0.4e-9, 3: 0.9e-9}


def test_clean_wave_has_no_error_and_its_pin_times():
    lanes = decide(known_wave(OFFSETS), VDD)
    for lane, offset in OFFSETS.items():
        assert lanes[lane]["errors"] == 0
        assert lanes[lane]["first_s"] == pytest.approx(offset + BUFFER, abs=2e-12)
        assert lanes[lane]["last_s"] == pytest.approx(offset + BUFFER + SPREAD, abs=2e-12)


def test_flipped_bits_are_counted_on_their_lanes():
    flips = {(1, 5), (1, 6), (3, 9)}
    lanes = decide(known_wave(OFFSETS, flips, lane_delay=0.42e-9), VDD)
    assert [lanes[lane]["errors"] for lane in range(LANES)] == [0, 2, 0, 1]


def test_word_b_late_on_a_lane_is_counted():
    # lane 2 shows word A through the first half of word B
    wave = known_wave(OFFSETS, {(2, slot) for slot in range(SLOTS_A, SLOTS_A + SLOTS_B)})
    assert decide(wave, VDD)[2]["errors"] == sum(expected_bit(2, slot) != expected_bit(2, slot - SLOTS_A)
                                                 for slot in range(SLOTS_A, SLOTS_A + SLOTS_B))


def test_wave_without_a_ck265_rise_fails():
    wave = known_wave(OFFSETS)
    wave["v(ck265)"] = np.zeros_like(wave["time"])
    with pytest.raises(WindowError, match="ck265"):
        decide(wave, VDD)


def test_data_pin_that_never_changes_fails():
    wave = known_wave(OFFSETS)
    wave["v(d7)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(WindowError, match="d7"):
        decide(wave, VDD)


# FAILED AND GARBLED RUNS

ENV = {"corner": "tt", "vdd": VDD, "vcc": 2.5, "header": Path("header.spice"), "netlist": Path("netlist.spice")}


def test_run_that_stops_early_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tree_window, "run_ngspice", lambda deck, folder, name: "tran started\n")
    with pytest.raises(WindowError, match="ended early"):
        tree_window.probe(ENV, tmp_path, OFFSETS, 0, None)


@pytest.mark.parametrize("name", ["wrdata_text_line.txt", "wrdata_nan.txt", "wrdata_good.txt", "no_such_file.txt"])
def test_garbled_or_foreign_wave_file_fails(tmp_path, monkeypatch, name):
    monkeypatch.setattr(tree_window, "run_ngspice", lambda deck, folder, name: "tree_window_done\n")
    if (CASES / name).exists():
        (tmp_path / "tree_window.txt").write_text((CASES / name).read_text())
    with pytest.raises(WindowError):
        tree_window.probe(ENV, tmp_path, OFFSETS, 0, None)


def test_measure_gives_both_edges_from_one_starting_state(tmp_path, monkeypatch):
    starts = []
    solution = "Initial Transient Solution\n--------\nNode  Voltage\nvdd  1.2\nl0  0.0\n\n"

    def probe(env, folder, offsets, number, start):
        starts.append(start)
        return window_run(-1.8e-9, 1.1e-9)(offsets), solution
    monkeypatch.setattr(tree_window, "probe", probe)
    result = tree_window.measure(ENV, tmp_path)
    assert sorted(result) == ["tree_window_early_ns", "tree_window_late_ns"]
    assert result["tree_window_early_ns"] < -1.6 and result["tree_window_late_ns"] > 1.0
    assert starts[0] is None and len(starts) == tree_window.RUNS
    assert all(start == {"vdd": 1.2, "l0": 0.0, "0": 0.0, "gnd": 0.0} for start in starts[1:])


def test_deck_needs_an_offset_for_every_lane():
    with pytest.raises(WindowError):
        tree_window.deck(ENV, {0: 0.0, 1: 0.0, 2: 0.0}, None)


def test_later_run_starts_from_the_first_operating_point_without_its_own():
    start = {"vdd": 1.2, "xtree.slow0": 0.3, "0": 0.0, "gnd": 0.0}
    deck = tree_window.deck(ENV, OFFSETS, start).splitlines()
    assert ".ic v(xtree.slow0)=0.300000" in deck and ".ic v(vdd)=1.200000" in deck
    assert not any(line.startswith(".nodeset") for line in deck)
    assert [line for line in deck if line.startswith("tran ")][0].endswith(" uic")
    first = tree_window.deck(ENV, OFFSETS, None).splitlines()
    assert not any(line.startswith((".ic", ".nodeset")) for line in first)
    assert not [line for line in first if line.startswith("tran ")][0].endswith(" uic")
