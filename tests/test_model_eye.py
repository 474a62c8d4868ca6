import numpy as np
import pytest
from scipy import special

from benches import measure, model_plots
from model import eye

UI = 1 / 8.5e9
STEP = 0.5e-12
SWING = 0.65  # 13 mA into 25 ohm, both sides


def trapezoid(start, width=UI, rise=5e-12, height=SWING, points=6000):
    time = np.arange(points) * STEP
    return height * np.clip(np.minimum((time - start) / rise + 0.5, (start + width - time) / rise + 0.5), 0, 1)


def lossless():
    return {"dt_s": STEP, "main_v": trapezoid(200e-12), "tap_v": trapezoid(200e-12, height=-SWING * 7 / 27)}


def stepped(cursors, tap_cursors=None, first=2):
    """Pulse that holds each cursor for a whole UI, with ideal edges."""
    samples = int(round(UI / STEP * 4))
    step = UI / samples

    def build(values):
        wave = np.zeros((first + len(values) + 20) * samples)
        for index, value in enumerate(values):
            wave[(first + index) * samples:(first + index + 1) * samples] = value
        return wave

    return {"dt_s": step, "main_v": build(cursors), "tap_v": build(tap_cursors or [0.0])}


# LOSSLESS CHANNEL
@pytest.mark.parametrize("tap", [0, 3, 7])
def test_lossless_eye_equals_the_swing(tap):
    expected = SWING * (27 - 2 * tap) / 27
    assert eye.model_eye(lossless(), tap).height == pytest.approx(expected, rel=1e-6)
    assert eye.eye_height_at(lossless(), tap, 0.2) == pytest.approx(expected, rel=1e-6)
    statistical = eye.statistical_eye(lossless(), tap, 0.0, 0.0)
    assert statistical.height == pytest.approx(expected, abs=1e-4)
    assert statistical.worst_height == pytest.approx(expected, rel=1e-6)
    assert statistical.width == pytest.approx(1.0, abs=1 / 64)


def test_lossless_phase_is_taken_from_the_launch():
    # the bit starts 200 ps = 1.7 UI after its launch, so its middle is at phase 0.2
    assert eye.statistical_eye(lossless(), 0, 0.0, 0.0).phase == pytest.approx(0.2, abs=0.02)
    assert eye.model_eye(lossless(), 0).phase == pytest.approx(0.2, abs=0.02)
    assert eye.eye_height_at(lossless(), 0, 0.7) < 0.1


# KNOWN ISI
@pytest.mark.parametrize("cursors", [[0.05, 1.0, 0.3, -0.1], [-0.05, 1.0, -0.3, 0.1], [0.1, 1.0, 0.05, 0.3]])
def test_known_pulse_gives_its_isi(cursors):
    # every four-bit pattern occurs in PRBS7, so its eye closes by the full peak distortion
    expected = 1.0 - sum(abs(value) for value in cursors if value != 1.0)
    pulses = stepped(cursors)
    assert eye.eye_height_at(pulses, 0, 0.5) == pytest.approx(expected, abs=1e-9)
    statistical = eye.statistical_eye(pulses, 0, 0.0, 0.0)
    assert statistical.worst_height == pytest.approx(expected, abs=1e-9)
    assert statistical.height == pytest.approx(expected, abs=1e-3)


def test_error_rate_of_two_cursors_with_noise():
    sigma = 0.01
    pulses = stepped([0.1, 0.02], first=3)
    statistical = eye.statistical_eye(pulses, 0, 0.0, sigma)
    q = special.ndtr
    # levels 0, 0.02, 0.1, 0.12 against a threshold at the mean, 0.06
    expected = 0.25 * (2 * q(-0.04 / sigma) + 2 * q(-0.06 / sigma))
    assert 10**statistical.ber_log10 == pytest.approx(expected, rel=1e-3)


def test_noise_closes_the_eye_by_its_quantiles():
    sigma = 2e-3
    statistical = eye.statistical_eye(lossless(), 0, 0.0, sigma)
    quantile = -special.ndtri(1e-12)
    assert statistical.height == pytest.approx(SWING - 2 * quantile * sigma, abs=2e-4)


@pytest.mark.parametrize("jitter", [2e-12, 4e-12])
def test_jitter_closes_the_width_by_its_quantiles(jitter):
    # half the bits change at each edge, so each side of the bathtub reaches 1e-12 at Q(x) = 2e-12
    statistical = eye.statistical_eye(lossless(), 0, jitter, 0.0)
    closure = 2 * -special.ndtri(2e-12) * jitter / UI
    assert statistical.width == pytest.approx(1 - closure, abs=1.5 / eye.SAMPLES)
    assert statistical.ber.min() < 1e-12
    assert statistical.ber.max() > 0.2


def test_estimate_meets_the_stretch_rate_on_a_clean_eye():
    assert eye.ber_log10(lossless(), 0) < -12


# TAP
def test_tap_mix_of_both_paths():
    pulses = stepped([1.0, 0.4], tap_cursors=[-7 / 27])
    pulse = eye.combined(pulses, 7)
    samples = eye.SAMPLES
    middle = [pulse[(2 + index) * samples + samples // 2] for index in range(3)]
    assert middle == pytest.approx([20 / 27, 0.4 * 20 / 27 - 7 / 27, 0.0])


def test_choose_tap_for_a_post_cursor():
    # tap 7 leaves 20/27 - (0.4 * 20 / 27 - 7 / 27) = 0.704, tap 6 0.689, tap 0 0.6
    assert eye.choose_tap(stepped([1.0, 0.4], tap_cursors=[-7 / 27])) == 7
    assert eye.choose_tap(stepped([1.0, 0.2], tap_cursors=[-7 / 27])) == 4
    assert eye.choose_tap(lossless()) == 0


# WAVEFORMS
def test_prbs_wave_superposes_the_pulse():
    pulses = lossless()
    pulse = eye.combined(pulses, 3)
    time, volts = eye.prbs_wave(pulses, 3, [1, 0, 0, 1, 0, 0, 0, 0])
    shift = 3 * eye.SAMPLES
    expected = np.zeros(volts.size)
    expected[:pulse.size] += pulse
    expected[shift:shift + pulse.size] += pulse
    assert volts == pytest.approx(expected, abs=1e-9)
    assert time[1] - time[0] == pytest.approx(UI / eye.SAMPLES)


@pytest.mark.parametrize("latency", [1.234e-9, 2.9e-9])
def test_lane_phase_maps_the_lane_sampling_point(latency):
    # a lane waveform made from the model, late by the latency and offset by the bias
    pulses = stepped([0.1, 0.8, 0.3, -0.05])
    bits = measure.prbs7(300)
    model_time, model_volts = eye.prbs_wave(pulses, 0, bits)
    time = np.arange(0, 34e-9, 1e-12)
    far = np.interp(time - latency, model_time, model_volts, left=0.0) - 0.25
    start, nbits = 13e-9, 140
    lane = measure.eye(time, far, UI, start, nbits)
    phase = eye.lane_phase(pulses, 0, time, far, start, nbits, lane.phase)
    assert phase == pytest.approx(((start - latency) / UI + lane.phase) % 1.0, abs=0.01)
    assert eye.eye_height_at(pulses, 0, phase) == pytest.approx(lane.height, abs=2e-3)
    result = eye.compare_lane(pulses, 0, time, far, start, nbits, lane.phase, lane.height * 1.25)
    assert result["error_pct"] == pytest.approx(-20.0, abs=0.5)


def test_lane_phase_refuses_another_pattern():
    pulses = stepped([0.1, 0.8, 0.3, -0.05])
    time = np.arange(0, 34e-9, 1e-12)
    far = np.sign(np.sin(2 * np.pi * time / (3 * UI)))
    with pytest.raises(ValueError):
        eye.lane_phase(pulses, 0, time, far, 13e-9, 140, 0.5)


@pytest.mark.parametrize("model, lane, expected", [(0.30, 0.25, 20.0), (0.25, 0.30, -16.6667)])
def test_error_pct(model, lane, expected):
    assert eye.error_pct(model, lane) == pytest.approx(expected, rel=1e-4)


# BAD INPUT
@pytest.mark.parametrize("pulses", [
    {"dt_s": STEP, "main_v": trapezoid(200e-12)},
    {"dt_s": -STEP, "main_v": trapezoid(200e-12), "tap_v": trapezoid(200e-12)},
    {"dt_s": STEP, "main_v": np.full(6000, np.nan), "tap_v": trapezoid(200e-12)},
    {"dt_s": STEP, "main_v": trapezoid(200e-12)[:100], "tap_v": trapezoid(200e-12)},
    {"dt_s": STEP, "main_v": np.ones((2, 3000)), "tap_v": trapezoid(200e-12)},
    {"dt_s": STEP, "main_v": ["a"] * 6000, "tap_v": trapezoid(200e-12)},
    {"dt_s": STEP, "main_v": -trapezoid(200e-12), "tap_v": trapezoid(200e-12)},
    None,
])
def test_garbled_pulses_fail(pulses):
    with pytest.raises(ValueError):
        eye.statistical_eye(pulses, 0)
    with pytest.raises(ValueError):
        eye.choose_tap(pulses)


@pytest.mark.parametrize("tap", [-1, 8, 2.5])
def test_tap_out_of_range_fails(tap):
    with pytest.raises(ValueError):
        eye.combined(lossless(), tap)


def test_a_repeating_stream_counts_once():
    pulses = stepped([0.1, 0.8, 0.3, -0.05])
    one_period = eye.eye_height_at(pulses, 0, 0.5)
    assert eye.eye_height_at(pulses, 0, 0.5, measure.prbs7(140)) == pytest.approx(one_period, abs=1e-12)
    assert eye.eye_height_at(pulses, 0, 0.5, measure.prbs7(400, state=0x15)) == pytest.approx(one_period, abs=1e-12)
    # a one-in-four pattern has a wider eye than PRBS7 here, and keeps it when repeated
    pattern = [1, 0, 0, 0] * 4
    assert eye.eye_height_at(pulses, 0, 0.5, pattern * 10) == pytest.approx(eye.eye_height_at(pulses, 0, 0.5, pattern))
    assert eye.eye_height_at(pulses, 0, 0.5, pattern) > one_period + 0.05


def test_bits_must_be_binary():
    with pytest.raises(ValueError):
        eye.eye_height_at(lossless(), 0, 0.2, [0, 1, 2, 1, 0, 1, 0, 1])


# NOISE RUN
NOISE_LOG = "far_dc = 1.9e-02\nonoise_total = {total}\nmodel_noise_done\n"


def spectrum(path, density=1e-9, rows=200, garble=False):
    freq = np.geomspace(1e6, 1e10, rows)
    lines = ["frequency onoise_spectrum"] + [f"{f:.6e} {density:.6e}" for f in freq]
    if garble:
        lines[50] = "1.0e8 not-a-number"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_run_reads_a_flat_spectrum(tmp_path):
    total = 1e-9 * np.sqrt(1e10 - 1e6)
    freq, density, rms, level = model_plots.read_noise(NOISE_LOG.format(total=total), spectrum(tmp_path / "s.txt"))
    assert rms == pytest.approx(1e-4, rel=1e-3)
    assert level == pytest.approx(0.019)
    assert freq.size == 200 and density == pytest.approx(np.full(200, 1e-9))


@pytest.mark.parametrize("log, garble", [
    (NOISE_LOG.format(total=2e-4), False),
    (NOISE_LOG.format(total=1e-4), True),
    ("far_dc = 1.9e-02\nmodel_noise_done\n", False),
    ("far_dc = 1.9e-02\nonoise_total = 1e-4\n", False),
    ("Error: singular matrix\n" + NOISE_LOG.format(total=1e-4), False),
])
def test_garbled_noise_run_fails(tmp_path, log, garble):
    with pytest.raises(RuntimeError):
        model_plots.read_noise(log, spectrum(tmp_path / "s.txt", garble=garble))


def test_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model_plots.read_noise(NOISE_LOG.format(total=1e-4), tmp_path / "absent.txt")
