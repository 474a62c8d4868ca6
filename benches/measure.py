from dataclasses import dataclass
from pathlib import Path

import numpy as np


# PATTERN

def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1); the first bit out is bit 6 of state, so the first seven bits are the state MSB first."""
    if count < 0:
        raise ValueError(f"negative bit count {count}")
    if not 0 < state < 0x80:
        raise ValueError(f"PRBS7 state must be 1..127, got {state}")

    period = np.empty(127, dtype=int)
    register = state
    for k in range(127):
        period[k] = (register >> 6) & 1
        feedback = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | feedback) & 0x7F
    return np.resize(period, count)


# NGSPICE WRDATA

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header {names}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number row: {line.strip()!r}") from error
    if not rows:
        raise ValueError(f"{path}: header but no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value in data")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} is not strictly increasing")
    return {name: table[:, names.index(name)].copy() for name in columns}


# WAVEFORM HELPERS

def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be 1-D arrays of the same length, at least 2 points")
    return t, v


def _check_window(t, start, stop):
    if not stop > start:
        raise ValueError(f"window stop {stop} is not after start {start}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the data [{t[0]}, {t[-1]}]")


def _window_mean(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    return np.trapezoid(values, times) / (stop - start)


def sample(t, v, times):
    t, v = _check_trace(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times [{times.min()}, {times.max()}] outside the data [{t[0]}, {t[-1]}]")
    return np.interp(times, t, v)


# EYE

@dataclass
class Eye:
    threshold: float  # V, mean of the window
    phase: float  # best sampling point, fraction of a UI after start
    height: float  # V
    width: float  # UI
    opening: np.ndarray  # inner height against phase, V


def _inner(values, labels, offset, threshold):
    if offset > 0:
        values, labels = values[:-offset], labels[offset:]
    elif offset < 0:
        values, labels = values[-offset:], labels[:offset]
    ones = values[labels]
    zeros = values[~labels]
    if ones.size == 0 or zeros.size == 0:
        return -np.inf, -np.inf
    top = ones.min()
    bottom = zeros.max()
    return min(top - threshold, threshold - bottom), top - bottom


def _assess(values, labels, phase, reference, threshold):
    # A sample belongs to the reference bit or to its neighbour on its own side of the
    # reference phase. Both are tried and the better fit kept, with the offset it used.
    neighbour = 1 if phase > reference else -1 if phase < reference else 0
    candidates = [(*_inner(values, labels, offset, threshold), offset) for offset in {0, neighbour}]
    return max(candidates)


def _longest_run(position, is_open, phases):
    order = np.argsort(position)
    best = (0, None, None)
    run = []
    for index in order:
        adjacent = bool(run) and position[index] - position[run[-1]] < 1.5 / phases
        if is_open[index] and adjacent:
            run.append(index)
        elif is_open[index]:
            run = [index]
        else:
            run = []
        if len(run) > best[0]:
            best = (len(run), run[0], run[-1])
    return best


def eye(t, v, ui, start, nbits, phases=64):
    t, v = _check_trace(t, v)
    if nbits < 8:
        raise ValueError(f"eye needs at least 8 bits, got {nbits}")
    if phases < 4:
        raise ValueError(f"eye needs at least 4 phases, got {phases}")
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    stop = start + nbits * ui
    _check_window(t, start, stop)
    threshold = _window_mean(t, v, start, stop)

    # samples, one row a bit
    bit_index = np.arange(nbits)[:, None]
    grid = np.arange(phases) / phases
    samples = sample(t, v, start + (bit_index + grid[None, :]) * ui)

    # reference decisions
    above = samples > threshold
    both = above.any(axis=0) & (~above).any(axis=0)
    if not both.any():
        raise ValueError("no transition through the threshold in the eye window")
    top = np.where(above, samples, np.inf).min(axis=0)
    bottom = np.where(above, -np.inf, samples).max(axis=0)
    gap = np.where(both, top - bottom, -np.inf)
    reference = int(np.argmax(gap))
    labels = above[:, reference]
    reference_phase = grid[reference]

    # opening against phase
    margin = np.empty(phases)
    opening = np.empty(phases)
    offset = np.empty(phases, dtype=int)
    for j in range(phases):
        margin[j], opening[j], offset[j] = _assess(samples[:, j], labels, grid[j], reference_phase, threshold)

    # best phase
    # Phases are unwrapped about the reference bit, so an open run ends where the samples
    # pass to the next bit even when no phase step lands on the crossing.
    position = grid - offset
    is_open = margin > 0
    length, first, last = _longest_run(position, is_open, phases)
    if length:
        phase = ((position[first] + position[last]) / 2) % 1.0
    else:
        phase = grid[int(np.argmax(opening))]
    width = length / phases

    values = sample(t, v, start + (np.arange(nbits) + phase) * ui)
    height = _assess(values, labels, phase, reference_phase, threshold)[1]
    return Eye(threshold=float(threshold), phase=float(phase), height=float(height), width=float(width), opening=opening)


# BIT DECISION AND COMPARISON

def decide(t, v, ui, start, nbits, phase, threshold):
    values = sample(t, v, start + (np.arange(nbits) + phase) * ui)
    return (values > threshold).astype(int)


def _check_bits(**streams):
    for name, bits in streams.items():
        if not np.isin(bits, (0, 1)).all():
            raise ValueError(f"{name} stream holds values other than 0 and 1")


def compare(received, sent):
    """Errors at the best alignment of received within sent. A complement is never taken as a match."""
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.size == 0 or sent.size == 0:
        raise ValueError("empty bit stream")
    if received.ndim != 1 or sent.ndim != 1:
        raise ValueError("bit streams must be 1-D")
    if received.size > sent.size:
        raise ValueError(f"received {received.size} bits but only {sent.size} were sent")
    _check_bits(received=received, sent=sent)

    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)
    errors = (windows != received[None, :]).sum(axis=1)
    lag = int(np.argmin(errors))
    return int(errors[lag]), int(received.size), lag


def tap_copy_errors(main_bits, tap_bits):
    """Bits where the tap stream is not the main stream one bit late, counted for each of the four slots."""
    main_bits = np.asarray(main_bits)
    tap_bits = np.asarray(tap_bits)
    if main_bits.ndim != 1 or main_bits.shape != tap_bits.shape:
        raise ValueError("main and tap streams must be 1-D and of one length")
    if main_bits.size < 9:
        raise ValueError(f"tap check needs at least 9 bits, got {main_bits.size}")
    _check_bits(main=main_bits, tap=tap_bits)
    wrong = tap_bits[1:] != main_bits[:-1]
    return [int(wrong[slot::4].sum()) for slot in range(4)]


# ENERGY

def energy_pj_per_bit(t, i_vcc, i_vdd, vcc, vdd, i_bias, bitrate, start, stop):
    """Supply energy per bit in pJ, bias current excluded. Source currents are as ngspice prints them."""
    t, i_vcc = _check_trace(t, i_vcc)
    t, i_vdd = _check_trace(t, i_vdd)
    _check_window(t, start, stop)
    if not bitrate > 0:
        raise ValueError(f"bit rate must be positive, got {bitrate}")

    # ngspice gives a delivering source a negative current
    power = -i_vcc * vcc - i_vdd * vdd
    mean_power = _window_mean(t, power, start, stop) - i_bias * vcc
    return mean_power / bitrate * 1e12
