import numpy as np
import pytest

from benches import lane_compare
from benches.lane_deck import UI

REFERENCE = """mod_code = 13
eye_height_mv = 353.054
tail_min_v = 0.7435
tail_min_node: v(xslice.ttap)
sample_phase_ui = 0.1094
edge_jitter_ps = 3.150
prbs_errors = 0
imod_ma = 12.2362
lane_time_points = 14644
lane_eye_cpu_s = 1187.6
"""


def candidate(**changes):
    text = REFERENCE
    for name, value in changes.items():
        old = next(line for line in text.splitlines() if line.startswith(f"{name} = "))
        text = text.replace(old, f"{name} = {value}")
    return lane_compare.figures(text)


def verdicts(rows):
    return {row[0]: row[4] for row in rows}


def test_figures_read_numbers_and_skip_names():
    found = lane_compare.figures(REFERENCE)
    assert found["eye_height_mv"] == 353.054 and found["prbs_errors"] == 0.0
    assert "tail_min_node" not in found


def test_equal_runs_agree_and_run_records_are_left_out():
    rows = lane_compare.compare(lane_compare.figures(REFERENCE), lane_compare.figures(REFERENCE))
    assert verdicts(rows) == {"mod_code": "no limit", "eye_height_mv": "agrees", "tail_min_v": "agrees",
                              "sample_phase_ui": "agrees", "edge_jitter_ps": "agrees", "prbs_errors": "agrees",
                              "imod_ma": "no limit"}


@pytest.mark.parametrize("name, inside, outside", [
    ("eye_height_mv", 353.054 + 1.9, 353.054 - 2.2),
    ("tail_min_v", 0.7435 - 0.0019, 0.7435 + 0.0022),
    ("edge_jitter_ps", 3.150 + 0.45, 3.150 - 0.55),
    ("sample_phase_ui", 0.1094 + 0.45e-12 / UI, 0.1094 - 0.55e-12 / UI),
])
def test_limits_in_both_directions(name, inside, outside):
    reference = lane_compare.figures(REFERENCE)
    assert verdicts(lane_compare.compare(reference, candidate(**{name: inside})))[name] == "agrees"
    assert verdicts(lane_compare.compare(reference, candidate(**{name: outside})))[name] == "differs"
    assert verdicts(lane_compare.compare(candidate(**{name: outside}), reference))[name] == "differs"


def test_a_count_must_stay_equal():
    rows = lane_compare.compare(lane_compare.figures(REFERENCE), candidate(prbs_errors=1))
    assert verdicts(rows)["prbs_errors"] == "differs"


def test_missing_or_garbled_figures_fail(tmp_path):
    rows = lane_compare.compare(lane_compare.figures(REFERENCE),
                                lane_compare.figures(REFERENCE.replace("edge_jitter_ps = 3.150\n", "")))
    assert verdicts(rows)["edge_jitter_ps"] == "missing"
    with pytest.raises(ValueError):
        lane_compare.figures(REFERENCE.replace("3.150", "3.15 ps"))
    with pytest.raises(ValueError):
        lane_compare.figures(REFERENCE + "eye_height_mv = 350.0\n")
    with pytest.raises(ValueError):
        lane_compare.figures(REFERENCE.replace("eye_height_mv", "eye_mv"))
    (tmp_path / "reference.txt").write_text(REFERENCE)
    (tmp_path / "candidate.txt").write_text(REFERENCE.replace("edge_jitter_ps = 3.150", "edge_jitter_ps = 4.0"))
    assert lane_compare.main([str(tmp_path / "reference.txt"), str(tmp_path / "reference.txt")]) == 0
    assert lane_compare.main([str(tmp_path / "reference.txt"), str(tmp_path / "candidate.txt")]) == 1


def square_wave(shift=0.0, offset=0.0, points=20):
    """A far-end wave with 20 ps edges on the bit grid, over the whole eye run."""
    from benches.lane import COMPARED_BITS, SETTLE
    stop = SETTLE + (COMPARED_BITS + 1) * UI
    time = np.linspace(0.0, stop, int(stop / 1.5e-12))
    bits = np.array([(index * 7 + index // 3) % 2 for index in range(int(stop / UI) + 2)])
    grid = (time - shift) / UI
    index = np.floor(grid).astype(int)
    fraction = grid - index
    edge = 20e-12 / UI
    level = np.where(fraction < edge, bits[index - 1] + (bits[index] - bits[index - 1]) * fraction / edge,
                     bits[index])
    return time, 0.4 * level - 0.2 + offset


def write_wave(path, wave):
    np.savetxt(path, np.column_stack(wave), header="time far_differential")
    return path


def test_far_wave_agreement_finds_a_shift_and_an_offset_in_both_orders(tmp_path):
    reference = square_wave()
    same = lane_compare.wave_agreement(reference, square_wave())
    assert same["difference"] == pytest.approx(0.0, abs=1e-12) and same["shift"] == pytest.approx(0.0, abs=1e-16)
    late = lane_compare.wave_agreement(reference, square_wave(shift=0.1e-12))
    assert late["shift"] == pytest.approx(0.1e-12, rel=0.05)
    early = lane_compare.wave_agreement(square_wave(shift=0.1e-12), reference)
    assert early["shift"] == pytest.approx(-0.1e-12, rel=0.05)
    high = lane_compare.wave_agreement(reference, square_wave(offset=0.5e-3))
    assert high["difference"] == pytest.approx(0.5e-3, rel=1e-6)
    for name, wave, verdict in (("same", square_wave(), False), ("late", square_wave(shift=0.3e-12), True),
                                ("high", square_wave(offset=1.5e-3), True),
                                ("close", square_wave(shift=0.02e-12, offset=0.5e-3), False)):
        _, failing = lane_compare.wave_lines(write_wave(tmp_path / "reference.txt", reference),
                                             write_wave(tmp_path / f"{name}.txt", wave))
        assert failing == verdict, name


def test_a_garbled_or_short_far_wave_fails(tmp_path):
    good = write_wave(tmp_path / "good.txt", square_wave())
    text = good.read_text().splitlines()
    (tmp_path / "nan.txt").write_text("\n".join(text[:50] + [text[50].split()[0] + " nan"] + text[51:]) + "\n")
    (tmp_path / "words.txt").write_text("\n".join(text[:50] + ["1e-9 high"] + text[51:]) + "\n")
    (tmp_path / "three.txt").write_text("0 1 2\n1e-12 1 2\n")
    (tmp_path / "back.txt").write_text("0 0.1\n2e-12 0.1\n1e-12 0.1\n")
    for name in ("nan.txt", "words.txt", "three.txt", "back.txt", "missing.txt"):
        with pytest.raises((ValueError, OSError)):
            lane_compare.far_wave(tmp_path / name)
    short = square_wave()
    with pytest.raises(ValueError):
        lane_compare.wave_agreement(square_wave(), (short[0][: len(short[0]) // 2], short[1][: len(short[0]) // 2]))


def test_start_difference_names_the_largest_in_both_orders():
    reference = {"vcc": 2.5, "xslice.tmain": 0.7842, "xslice.mainp": 2.1844, "d0": 1.14}
    candidate = {"vcc": 2.5, "xslice.tmain": 0.7839, "xslice.mainp": 2.1850, "xdbuf0.net1": 0.0}
    difference, node, alone = lane_compare.start_difference(reference, candidate)
    assert difference == pytest.approx(0.6e-3) and node == "xslice.mainp" and alone == ["d0", "xdbuf0.net1"]
    difference, node, _ = lane_compare.start_difference(candidate, reference)
    assert difference == pytest.approx(0.6e-3) and node == "xslice.mainp"
    with pytest.raises(ValueError):
        lane_compare.start_difference({"a": 1.0}, {"b": 1.0})


def test_main_fails_a_far_wave_outside_the_limits(tmp_path):
    (tmp_path / "reference.txt").write_text(REFERENCE)
    reference = write_wave(tmp_path / "reference_far.txt", square_wave())
    same = write_wave(tmp_path / "same_far.txt", square_wave())
    late = write_wave(tmp_path / "late_far.txt", square_wave(shift=0.4e-12))
    figures = [str(tmp_path / "reference.txt")] * 2
    assert lane_compare.main(figures + ["--far", str(reference), str(same)]) == 0
    assert lane_compare.main(figures + ["--far", str(reference), str(late)]) == 1
    assert lane_compare.main(figures + ["--far", str(late), str(reference)]) == 1
