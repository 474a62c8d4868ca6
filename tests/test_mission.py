from pathlib import Path

import numpy as np
import pytest

from benches import mission, output_path
from benches.fit import FitError
from benches.mission import PATTERN, UI, WINDOW_START, WINDOW_STOP
from benches.sim import SimError

ENV = {"corner": "tt", "vdd": 1.2, "vcc": 2.5, "header": Path("header.spice"), "netlist": Path("cells.spice")}
LAW = [3.5 + 0.633 * code for code in range(16)]


def pwl_points(line):
    values = line.split("PWL(", 1)[1].rstrip(")").split()
    return [(float(time.rstrip("p")) * 1e-12, float(level)) for time, level in zip(values[::2], values[1::2])]


# PATTERN AND WINDOW

def test_pattern_has_the_change_density_of_prbs7_and_the_window_whole_periods():
    changes = sum(PATTERN[index] != PATTERN[index - 1] for index in range(len(PATTERN)))
    assert changes == len(PATTERN) // 2 and sum(PATTERN) == len(PATTERN) // 2
    periods = (WINDOW_STOP - WINDOW_START) / (len(PATTERN) * UI)
    assert periods == pytest.approx(round(periods)) and round(periods) >= 1
    assert WINDOW_START > mission.FIRST_EDGE and mission.STOP > WINDOW_STOP


def test_inputs_start_at_a_zero_and_the_tap_follows_one_bit_late():
    main = mission.inputs("main", [1, 1, 0, 1], 0.0)
    tap = mission.inputs("tap", [1, 1, 0, 1], UI)
    first_p, first_n = pwl_points(main["vemainp"]), pwl_points(main["vemainn"])
    assert first_p[0][1] == 0 and first_n[0][1] == 0
    # changes at bits 0, 2 and 3, each a ramp of two points
    assert len(first_p) == 1 + 2 * 3
    assert first_n[2][1] == pytest.approx(-output_path.SOURCE_SWING)
    rise = first_p[2][0] - output_path.SOURCE_RAMP / 2
    assert rise == pytest.approx(mission.FIRST_EDGE, abs=1e-15)
    tap_rise = pwl_points(tap["vetapp"])[2][0] - output_path.SOURCE_RAMP / 2
    assert tap_rise - rise == pytest.approx(UI, abs=1e-15)
    assert first_p[-1][1] == pytest.approx(output_path.SOURCE_SWING)
    # the first ramp starts after the operating point, at a positive time in increasing order
    assert 0 < first_p[1][0] < first_p[2][0]
    assert all(later[0] > earlier[0] for earlier, later in zip(first_p, first_p[1:]))


def test_deck_replaces_every_data_source_and_saves_the_cascodes():
    lines, control = mission.run_deck(ENV, 12, 3, {"outp": 2.3, "outn": 2.5})
    for name in ("vemainp", "vemainn", "vetapp", "vetapn"):
        line = next(line for line in lines if line.startswith(name + " "))
        assert len(pwl_points(line)) > 2 * len(PATTERN)
    assert "vmod0 mod0 0 0.0000" in lines and "vmod2 mod2 0 1.2000" in lines
    assert "vtap0 tap0 0 1.2000" in lines and "vtap2 tap2 0 0.0000" in lines
    assert any(line.startswith(".nodeset v(outp)=") for line in lines)
    assert all(vector in control[0] and vector in control[-1] for vector in mission.CASCODES.values())


def test_deck_without_a_data_source_fails(monkeypatch):
    original = output_path.circuit
    monkeypatch.setattr(output_path, "circuit", lambda *args: [line for line in original(*args)
                                                              if not line.startswith("vetapn")])
    with pytest.raises(SimError):
        mission.run_deck(ENV, 12, 3, {})


# READINGS

def write_run(path, outp, outn, time):
    names = ["time"] + list(mission.CASCODES.values())
    rows = np.column_stack([time, outp, outn])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


def switching(time, extra_before=0.0):
    """7 mA on each pad on average, 5 mA switched with the pattern's period, and extra_before on
    both pads before the window."""
    period = len(PATTERN) * UI
    sign = np.where(np.sin(2 * np.pi * (time - WINDOW_START) / period) >= 0, 1.0, -1.0)
    early = np.where(time < WINDOW_START, extra_before, 0.0)
    return 1e-3 * (7 + 5 * sign + early), 1e-3 * (7 - 5 * sign + early)


def test_window_current_is_the_sum_of_both_pads_over_the_window(tmp_path):
    time = np.linspace(0, mission.STOP, 20001)
    outp, outn = switching(time, extra_before=3.0)
    write_run(tmp_path / "run.txt", outp, outn, time)
    assert mission.window_current(tmp_path / "run.txt") == pytest.approx(14.0, rel=2e-3)
    write_run(tmp_path / "swapped.txt", outn, outp, time)
    assert mission.window_current(tmp_path / "swapped.txt") == pytest.approx(14.0, rel=2e-3)


def test_a_pair_that_does_not_switch_fails(tmp_path):
    time = np.linspace(0, mission.STOP, 2001)
    write_run(tmp_path / "run.txt", np.full(time.size, 12e-3), np.full(time.size, 1e-6), time)
    with pytest.raises(ValueError):
        mission.window_current(tmp_path / "run.txt")


def test_a_missing_short_or_garbled_run_fails(tmp_path):
    with pytest.raises(ValueError):
        mission.window_current(tmp_path / "absent.txt")
    time = np.linspace(0, WINDOW_STOP / 2, 101)
    write_run(tmp_path / "short.txt", *switching(time), time)
    with pytest.raises(ValueError):
        mission.window_current(tmp_path / "short.txt")
    (tmp_path / "one.txt").write_text("time " + list(mission.CASCODES.values())[0] + "\n0 1\n1 1\n")
    with pytest.raises(ValueError):
        mission.window_current(tmp_path / "one.txt")
    time = np.linspace(0, mission.STOP, 101)
    write_run(tmp_path / "garbled.txt", *switching(time), time)
    text = (tmp_path / "garbled.txt").read_text().splitlines()
    text[5] = text[5].replace("e-03", "e-0x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text))
    with pytest.raises(ValueError):
        mission.window_current(tmp_path / "garbled.txt")


# CHOICE

def test_choice_reads_the_candidate_then_each_neighbour_towards_12_ma():
    read = []

    def reading(code):
        read.append(code)
        return LAW[code] + 0.6

    assert mission.choose(13, reading) == (12, {13: LAW[13] + 0.6, 12: LAW[12] + 0.6})
    assert read == [13, 12]
    read.clear()
    assert mission.choose(12, lambda code: read.append(code) or LAW[code])[0] == 13
    assert read == [12, 13, 14]


def test_choice_that_never_reaches_12_ma_fails():
    with pytest.raises(SimError):
        mission.choose(15, lambda code: 20.0 + code)
    with pytest.raises(FitError):
        mission.choose(13, lambda code: 12.5 - code)
