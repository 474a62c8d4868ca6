from pathlib import Path

import numpy as np
import pytest

from benches.measure import (compare, decide, energy_pj_per_bit, eye, prbs7, read_wrdata, sample,
                             tap_copy_errors)

CASES = Path(__file__).resolve().parent / "cases"

UI = 117.6e-12
RISE = 40e-12  # 0 to 100 %
AMPLITUDE = 0.3
PHASES = 64
STEP = 1 / PHASES
FIRST = 16
START = FIRST * UI
NBITS = 127
SENT = prbs7(3 * 127)


# SYNTHETIC WAVEFORMS

def nrz(levels, rise=RISE, rise_delay=0.0, delay=0.0):
    levels = np.asarray(levels, dtype=float)
    times = [0.0]
    values = [levels[0]]
    for k in range(1, levels.size):
        begin = k * UI + (rise_delay if levels[k] > levels[k - 1] else 0.0)
        times += [begin, begin + rise]
        values += [levels[k - 1], levels[k]]
    times.append(levels.size * UI)
    values.append(levels[-1])
    return np.array(times) + delay, np.array(values)


def symbols(bits=SENT, post=0.0):
    main = AMPLITUDE * (2 * np.asarray(bits) - 1)
    return main + post * np.concatenate(([main[0]], main[:-1]))


def dense_mean(t, v, start=START, nbits=NBITS):
    grid = start + (np.arange(200 * nbits) + 0.5) * (UI / 200)
    return np.interp(grid, t, v).mean()


def crossing(low, high, threshold, rise=RISE):
    return rise * (threshold - low) / (high - low)


def circular_distance(a, b):
    return abs((a - b + 0.5) % 1.0 - 0.5)


# PRBS7

def test_prbs7_period_and_balance():
    bits = prbs7(2 * 127)
    assert np.array_equal(bits[:127], bits[127:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[shift:shift + 127], bits[:127])
    assert bits[:127].sum() == 64


def test_prbs7_longest_runs():
    bits = prbs7(2 * 127)
    edges = np.flatnonzero(np.diff(bits)) + 1
    runs = np.split(bits, edges)
    assert max(run.size for run in runs if run[0] == 1) == 7
    assert max(run.size for run in runs if run[0] == 0) == 6


def test_prbs7_first_bits():
    # s[n] = s[n-7] xor s[n-6], worked by hand from the seed
    assert "".join(map(str, prbs7(21))) == "111111100000010000011"
    assert "".join(map(str, prbs7(15, state=0x01))) == "000000100000110"


def test_prbs7_rejects_bad_state():
    with pytest.raises(ValueError):
        prbs7(10, state=0)
    with pytest.raises(ValueError):
        prbs7(10, state=0x80)


# WRDATA

def test_read_wrdata_good():
    data = read_wrdata(CASES / "wrdata_good.txt", ["i(vvcc)", "time", "v(outp)"])
    assert list(data) == ["i(vvcc)", "time", "v(outp)"]
    assert np.allclose(data["time"], [0.0, 10e-12, 25e-12, 40e-12], rtol=0, atol=1e-18)
    assert np.allclose(data["v(outp)"], [2.1, 2.25, 2.4, 2.4])
    assert np.allclose(data["i(vvcc)"], [-0.070, -0.071, -0.069, -0.070])


@pytest.mark.parametrize("name, reason", [
    ("wrdata_text_line.txt", "not a number"),
    ("wrdata_short_row.txt", "2 fields, header has 3"),
    ("wrdata_time_repeat.txt", "not strictly increasing"),
    ("wrdata_nan.txt", "non-finite"),
    ("wrdata_header_only.txt", "no data"),
    ("wrdata_blank.txt", "empty file"),
    ("no_such_file.txt", "cannot read"),
])
def test_read_wrdata_garbled(name, reason):
    with pytest.raises(ValueError, match=reason):
        read_wrdata(CASES / name, ["time", "v(outp)"])


def test_read_wrdata_missing_column():
    with pytest.raises(ValueError, match="v\\(outx\\)"):
        read_wrdata(CASES / "wrdata_good.txt", ["time", "v(outx)"])


# SAMPLE

def test_sample_interpolates_and_bounds():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert np.allclose(sample(t, v, [0.5, 2.0, 3.0]), [1.0, 0.0, -2.0])
    with pytest.raises(ValueError):
        sample(t, v, [-0.1, 1.0])
    with pytest.raises(ValueError):
        sample(t, v, [1.0, 3.1])


# EYE

def test_eye_clean():
    t, v = nrz(symbols())
    result = eye(t, v, UI, START, NBITS)

    assert result.threshold == pytest.approx(dense_mean(t, v), abs=1e-5)
    assert result.height == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    assert result.width >= 1 - STEP
    assert circular_distance(result.phase, (RISE / 2 + UI / 2) / UI) <= STEP
    assert result.opening.shape == (PHASES,)


def test_eye_duty_distortion_width():
    delay = 12e-12
    t, v = nrz(symbols(), rise_delay=delay)
    result = eye(t, v, UI, START, NBITS)

    threshold = dense_mean(t, v)
    rising = delay + crossing(-AMPLITUDE, AMPLITUDE, threshold)
    falling = crossing(AMPLITUDE, -AMPLITUDE, threshold)
    assert result.width == pytest.approx(1 - abs(rising - falling) / UI, abs=STEP)
    assert result.width < 1 - 0.5 * delay / UI
    assert result.height == pytest.approx(2 * AMPLITUDE, abs=1e-9)


@pytest.mark.parametrize("offset", [-30e-12, 30e-12, 70e-12])
def test_eye_centre_anywhere_in_ui(offset):
    delay = 12e-12
    t, v = nrz(symbols(), rise_delay=delay)
    result = eye(t, v, UI, START + offset, NBITS)

    opens = delay + RISE / 2
    closes = UI + RISE / 2
    expected = (((opens + closes) / 2 - offset) / UI) % 1.0
    assert circular_distance(result.phase, expected) <= STEP
    assert result.height == pytest.approx(2 * AMPLITUDE, abs=1e-9)


def notched(notch_centre, rise=20e-12, notch_width=6e-12, notch_edge=2e-12):
    levels = symbols()
    t, v = nrz(levels, rise=rise)
    corners = np.array([-notch_width / 2 - notch_edge, -notch_width / 2, notch_width / 2, notch_width / 2 + notch_edge])
    notch_t = (np.arange(levels.size)[:, None] * UI + notch_centre + corners).ravel()
    notch_v = (-1.5 * levels[:, None] * np.array([0, 1, 1, 0])).ravel()
    times = np.union1d(t, notch_t)
    return times, np.interp(times, t, v) + np.interp(times, notch_t, notch_v)


# Each open run stops 0.67 ps outside the notch, where its 2 ps edges cross the threshold.
@pytest.mark.parametrize("notch_centre, long_run", [
    (45e-12, (48.7e-12, UI + 10e-12)),
    (90e-12, (10e-12, 86.3e-12)),
])
def test_eye_takes_longest_open_run(notch_centre, long_run):
    t, v = notched(notch_centre)
    result = eye(t, v, UI, START, NBITS)

    assert circular_distance(result.phase, sum(long_run) / 2 / UI) <= 1.5 * STEP
    assert result.width == pytest.approx((long_run[1] - long_run[0]) / UI, abs=1.5 * STEP)
    assert result.height == pytest.approx(2 * AMPLITUDE, abs=1e-9)


def test_eye_post_cursor():
    post = 0.2
    levels = symbols(post=post)
    t, v = nrz(levels)
    result = eye(t, v, UI, START, NBITS)

    inner_one = AMPLITUDE - post * AMPLITUDE
    assert result.height == pytest.approx(2 * inner_one, abs=1e-9)

    threshold = dense_mean(t, v)
    window = levels[FIRST - 1:FIRST + NBITS]
    edges = [crossing(a, b, threshold) for a, b in zip(window[:-1], window[1:]) if (a - threshold) * (b - threshold) < 0]
    assert result.width == pytest.approx(1 - (max(edges) - min(edges)) / UI, abs=STEP)


@pytest.mark.parametrize("post", [0.0, 0.2])
def test_eye_follows_mean(post):
    t, v = nrz(symbols(post=post))
    level = eye(t, v, UI, START, NBITS)
    shifted = eye(t, v - 0.25, UI, START, NBITS)

    assert shifted.threshold == pytest.approx(level.threshold - 0.25, abs=1e-9)
    assert shifted.height == pytest.approx(level.height, abs=1e-9)
    assert shifted.width == level.width
    assert shifted.phase == level.phase

    received = decide(t, v - 0.25, UI, START, NBITS, shifted.phase, shifted.threshold)
    assert compare(received, SENT) == (0, NBITS, FIRST)


def test_eye_rejects_bad_input():
    t, v = nrz(symbols())
    with pytest.raises(ValueError):
        eye(t, v, UI, START, 7)
    with pytest.raises(ValueError):
        eye(t, v, UI, -UI, NBITS)
    with pytest.raises(ValueError):
        eye(t, v, UI, t[-1] - 100 * UI, NBITS)
    with pytest.raises(ValueError):
        eye(t, np.full(t.size, 0.1), UI, START, NBITS)


# DECISION AND COMPARISON

DELAY = 3 * UI + 37e-12


def delayed_bits(levels):
    t, v = nrz(levels, delay=DELAY)
    result = eye(t, v, UI, START, NBITS)
    return result, decide(t, v, UI, START, NBITS, result.phase, result.threshold)


def expected_lag(phase):
    return int(np.floor(START / UI + phase - (DELAY + RISE / 2) / UI))


def test_delayed_stream_finds_lag():
    result, received = delayed_bits(symbols())
    assert compare(received, SENT) == (0, NBITS, expected_lag(result.phase))


def test_one_flipped_bit_is_one_error():
    levels = symbols()
    result, _ = delayed_bits(levels)
    flipped = expected_lag(result.phase) + 40
    levels[flipped] = -levels[flipped]
    _, received = delayed_bits(levels)
    assert compare(received, SENT) == (1, NBITS, expected_lag(result.phase))


def test_inverted_stream_is_never_matched():
    _, received = delayed_bits(-symbols())
    errors, bits, _ = compare(received, SENT)
    # The complement of a whole PRBS7 period disagrees in exactly 63 places at every other alignment.
    assert errors == 63
    assert bits == NBITS


def test_sampling_at_edge_is_worse():
    t, v = nrz(symbols())
    result = eye(t, v, UI, START, NBITS)
    edge = int(round(((result.phase + 0.5) % 1.0) * PHASES)) % PHASES
    assert result.opening[edge] < 0.25 * result.height


@pytest.mark.parametrize("exact_first", [True, False])
def test_compare_picks_best_lag_in_either_order(exact_first):
    received = prbs7(40, state=0x35)
    near = received.copy()
    near[11] ^= 1
    filler = np.tile([0, 1], 10)
    parts = (received, filler, near) if exact_first else (near, filler, received)
    assert compare(received, np.concatenate(parts)) == (0, 40, 0 if exact_first else 60)


def test_compare_rejects_bad_input():
    with pytest.raises(ValueError):
        compare([], [0, 1])
    with pytest.raises(ValueError):
        compare([0, 1, 1], [0, 1])
    with pytest.raises(ValueError):
        compare([0, 2], [0, 1, 1])


# ENERGY

BITRATE = 8.5e9


def test_energy_constant_currents():
    t = np.linspace(0, 1e-9, 11)
    vcc_current = np.full(t.size, -0.070)
    vdd_current = np.full(t.size, -0.008)
    energy = energy_pj_per_bit(t, vcc_current, vdd_current, 2.5, 1.2, 0.010, BITRATE, 0.0, 1e-9)
    assert energy == pytest.approx((0.175 + 0.0096 - 0.025) / BITRATE * 1e12, rel=1e-9)
    assert energy == pytest.approx(18.776, abs=1e-3)


def test_energy_sign_convention():
    t = np.linspace(0, 1e-9, 11)
    energy = energy_pj_per_bit(t, np.full(t.size, 0.070), np.full(t.size, 0.008), 2.5, 1.2, 0.010, BITRATE, 0.0, 1e-9)
    assert energy == pytest.approx((-0.175 - 0.0096 - 0.025) / BITRATE * 1e12, rel=1e-9)


def test_energy_time_weighted_over_window():
    t = np.array([0.0, 1e-9, 4e-9])
    vcc_current = np.array([-0.06, -0.06, -0.09])
    vdd_current = np.full(t.size, -0.008)
    whole = energy_pj_per_bit(t, vcc_current, vdd_current, 2.5, 1.2, 0.010, BITRATE, 0.0, 4e-9)
    assert whole == pytest.approx((0.07125 * 2.5 + 0.0096 - 0.025) / BITRATE * 1e12, rel=1e-9)
    part = energy_pj_per_bit(t, vcc_current, vdd_current, 2.5, 1.2, 0.010, BITRATE, 0.5e-9, 2.5e-9)
    assert part == pytest.approx((0.065625 * 2.5 + 0.0096 - 0.025) / BITRATE * 1e12, rel=1e-9)


def test_energy_rejects_bad_window():
    t = np.linspace(0, 1e-9, 11)
    current = np.full(t.size, -0.05)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, current, current, 2.5, 1.2, 0.010, BITRATE, 0.0, 1.1e-9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, current, current, 2.5, 1.2, 0.010, BITRATE, -0.1e-9, 0.5e-9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, current, current, 2.5, 1.2, 0.010, BITRATE, 0.5e-9, 0.5e-9)


# TAP COPY

def test_tap_copy_of_a_delayed_stream_is_clean():
    main = prbs7(40)
    tap = np.concatenate([[0], main[:-1]])
    assert tap_copy_errors(main, tap) == [0, 0, 0, 0]


def test_tap_copy_counts_the_slot_of_a_wrong_bit():
    main = prbs7(40)
    tap = np.concatenate([[0], main[:-1]])
    tap[6] ^= 1  # compared with main[5], the second pair of slot 1
    tap[11] ^= 1  # slot 2
    assert tap_copy_errors(main, tap) == [0, 1, 1, 0]


def test_tap_copy_finds_an_early_slot():
    # slot 0 carries the bit three later instead of the bit before, as a lane retimed a cycle early does
    main = prbs7(64)
    tap = np.concatenate([[0], main[:-1]])
    early = np.arange(5, 58, 4)
    tap[early] = main[early + 3]
    errors = tap_copy_errors(main, tap)
    assert errors[1:] == [0, 0, 0] and errors[0] > 4


def test_tap_copy_rejects_same_time_stream():
    main = prbs7(40)
    assert sum(tap_copy_errors(main, main)) > 10


@pytest.mark.parametrize("main, tap", [([0, 1] * 8, [0, 1] * 7), ([0, 1] * 4, [0, 1] * 4),
                                       ([0, 2] * 8, [0, 1] * 8)])
def test_tap_copy_rejects_bad_input(main, tap):
    with pytest.raises(ValueError):
        tap_copy_errors(main, tap)
