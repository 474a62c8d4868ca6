import numpy as np
import pytest

from benches import step_check

AMPLITUDE = 0.3
EDGE = 10e-12  # tanh time constant, so the steepest slope is 30 mV/ps
EDGES = np.array([1.0, 1.4, 2.1, 2.5, 3.2]) * 1e-9
START, STOP = 0.5e-9, 3.5e-9


def wave(shifts=None, step=0.05e-12):
    time = np.arange(0.0, 4e-9, step)
    edges = EDGES if shifts is None else EDGES + np.asarray(shifts)
    value = np.full_like(time, -AMPLITUDE)
    for index, edge in enumerate(edges):
        value += (-1) ** index * AMPLITUDE * (1 + np.tanh((time - edge) / EDGE))
    return time, value


def largest_difference(shift):
    # a lone tanh edge against itself moved by shift, at their midpoint
    return 2 * AMPLITUDE * np.tanh(abs(shift) / (2 * EDGE))


def test_known_shift_and_difference():
    late = step_check.agreement(wave(), wave([0.4e-12] * 5), START, STOP)
    assert late["shift"] == pytest.approx(0.4e-12, rel=0.01)
    assert late["mean_shift"] == pytest.approx(0.4e-12, rel=0.01)
    assert late["crossings"] == 5
    assert abs(late["difference"]) == pytest.approx(largest_difference(0.4e-12), rel=0.02)

    early = step_check.agreement(wave(), wave([-0.4e-12] * 5), START, STOP)
    assert early["shift"] == pytest.approx(-0.4e-12, rel=0.01)

    same = step_check.agreement(wave(), wave(), START, STOP)
    assert same["shift"] == pytest.approx(0.0, abs=1e-16)
    assert same["difference"] == pytest.approx(0.0, abs=1e-12)


def test_difference_keeps_its_sign():
    # a late rising edge leaves the candidate below the reference
    late_rise = step_check.agreement(wave(), wave([0.4e-12, 0, 0, 0, 0]), START, STOP)
    assert late_rise["difference"] == pytest.approx(-largest_difference(0.4e-12), rel=0.02)
    late_fall = step_check.agreement(wave(), wave([0, 0.4e-12, 0, 0, 0]), START, STOP)
    assert late_fall["difference"] == pytest.approx(largest_difference(0.4e-12), rel=0.02)


@pytest.mark.parametrize("shifts, worst", [
    ([0.3e-12, -0.7e-12, 0, 0, 0], -0.7e-12),
    ([-0.7e-12, 0.3e-12, 0, 0, 0], -0.7e-12),
    ([0.7e-12, 0, 0, -0.3e-12, 0], 0.7e-12),
    ([0, 0, 0, -0.3e-12, 0.7e-12], 0.7e-12),
])
def test_picks_the_worst_edge(shifts, worst):
    result = step_check.agreement(wave(), wave(shifts), START, STOP)
    assert result["shift"] == pytest.approx(worst, rel=0.01)
    assert abs(result["difference"]) == pytest.approx(largest_difference(worst), rel=0.02)
    assert result["mean_shift"] == pytest.approx(sum(shifts) / 5, abs=0.01e-12)


def test_coarse_candidate_against_fine_reference():
    result = step_check.agreement(wave(), wave([0.2e-12] * 5, step=1.5e-12), START, STOP)
    assert result["shift"] == pytest.approx(0.2e-12, abs=0.05e-12)


def test_limits():
    assert step_check.meets({"difference": -1.9e-3, "shift": 0.49e-12})
    assert not step_check.meets({"difference": -2.1e-3, "shift": 0.1e-12})
    assert not step_check.meets({"difference": 0.1e-3, "shift": -0.51e-12})


def test_refuses_what_it_cannot_compare():
    time, value = wave()
    with pytest.raises(ValueError):
        step_check.agreement((time, value), (time[time < 3e-9], value[time < 3e-9]), START, STOP)
    with pytest.raises(ValueError):
        step_check.agreement((time, np.zeros_like(time)), (time, np.zeros_like(time)), START, STOP)
    glitch = value - np.where(np.abs(time - 1.2e-9) < 5e-12, 2 * AMPLITUDE, 0.0)
    with pytest.raises(ValueError):
        step_check.agreement((time, value), (time, glitch), START, STOP)
    with pytest.raises(ValueError):
        step_check.agreement((time, value), (time[:1], value[:1]), START, STOP)


def test_swapped_far_end_fails_the_limits():
    time, value = wave()
    result = step_check.agreement((time, value), (time, -value), START, STOP)
    assert abs(result["difference"]) == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert not step_check.meets(result)


def test_far_end_reads_the_differential(tmp_path):
    path = tmp_path / "lane_wave.txt"
    path.write_text(" time v(farp) v(farn)\n 0 1.0 0.75\n 1e-12 1.1 0.7\n")
    time, far = step_check.far_end(path)
    assert list(time) == [0.0, 1e-12]
    assert far == pytest.approx([0.25, 0.4])


@pytest.mark.parametrize("text", [
    "",
    " time v(farp)\n 0 1.0\n 1e-12 1.1\n",
    " time v(farp) v(farn)\n 0 1.0 0.75\n 1e-12 1.1\n",
    " time v(farp) v(farn)\n 0 1.0 0.75\n 1e-12 1.1 nan\n",
    " time v(farp) v(farn)\n 0 1.0 0.75\n 1e-12 1.1 x0.7\n",
])
def test_far_end_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "lane_wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        step_check.far_end(path)


def test_far_end_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        step_check.far_end(tmp_path / "lane_wave.txt")


def test_operating_points_compared_node_by_node():
    reference = {"a": 1.0, "b": 0.5}
    assert step_check.largest_op_difference(reference, {"a": 1.0, "b": 0.53}) == (pytest.approx(0.03), "b")
    assert step_check.largest_op_difference({"b": 0.5, "a": 1.0}, {"b": 0.5, "a": 0.9}) == (pytest.approx(0.1), "a")
    with pytest.raises(ValueError):
        step_check.largest_op_difference(reference, {"a": 1.0})


def test_fingerprint_follows_every_file(tmp_path):
    first, second = tmp_path / "a.sp", tmp_path / "b.sp"
    first.write_text("* a\n")
    second.write_text("* b\n")
    before = step_check.fingerprint([first, second])
    assert step_check.fingerprint([first, second]) == before
    second.write_text("* b changed\n")
    assert step_check.fingerprint([first, second]) != before
    with pytest.raises(OSError):
        step_check.fingerprint([first, tmp_path / "missing.sp"])
