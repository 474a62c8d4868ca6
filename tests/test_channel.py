from dataclasses import replace

import numpy as np
import pytest

from model import channel

TOLERANCE = 0.03  # of the FFT pulse peak
DELAY_TOLERANCE = 3e-12


def lossless():
    return replace(channel.flex(), r_dc=0.0, r_skin=0.0, tan_delta=0.0)


def ladder_against_fft(folder, ladder):
    time, reference = channel.pulse_response()
    spice_time, spice_volts = channel.simulate_pulse(folder, ladder)
    inside = time <= spice_time[-1]
    candidate = np.interp(time[inside], spice_time, spice_volts)
    return channel.compare_pulses(time[inside], reference[inside], candidate)


def agrees(result):
    return (
        abs(result["shift"]) < DELAY_TOLERANCE
        and abs(result["peak"]) < TOLERANCE
        and bool(np.all(np.abs(result["cursors"]) < TOLERANCE))
    )


def element_values(text):
    values = {}
    for row in text.splitlines():
        fields = row.split()
        if fields and fields[0][0] in "rlc":
            values[fields[0]] = (tuple(fields[1:3]), float(fields[3]))
        elif fields and fields[0] == "tdelay":
            values[fields[0]] = (tuple(fields[1:5]), float(fields[6].removeprefix("td=").removesuffix("p")))
    return values


# LOSS
def test_loss_at_nyquist():
    assert channel.differential_loss_db(4.25e9) == pytest.approx(4.0, abs=0.05)


def test_loss_matches_low_loss_formula():
    resistance, _, conductance, _ = channel.rlgc(4.25e9)
    nepers = (resistance / (2 * 50) + conductance * 50 / 2) * channel.flex().length
    assert 20 * np.log10(np.e) * nepers == pytest.approx(4.0, rel=0.02)


def test_loss_rises_with_frequency():
    loss = channel.differential_loss_db(np.array([1e8, 1e9, 4.25e9, 1e10]))
    assert np.all(np.diff(loss) > 0)
    assert loss[0] < 1.0 and loss[-1] > 6.0


# KNOWN ANSWERS
def test_lossless_line_passes_everything_with_its_delay():
    line = lossless()
    freq = np.array([1e8, 1e9, 4.25e9, 2e10])
    s21 = channel.line_network(freq, line).s[:, 1, 0]
    assert np.abs(s21) == pytest.approx(np.ones(4), abs=1e-9)
    assert s21 == pytest.approx(np.exp(-2j * np.pi * freq * channel.delay(line)), abs=1e-9)
    assert channel.delay(line) == pytest.approx(channel.flex().length * np.sqrt(3.4) / 299792458.0)


def test_lossless_pulse_is_half_the_source_after_the_delay():
    line = lossless()
    time, volts = channel.pulse_response(line=line)
    start = channel.delay(line)
    assert np.interp(start + (channel.UI + channel.RISE) / 2, time, volts) == pytest.approx(0.5, abs=0.005)
    assert np.interp(start - 20e-12, time, volts) == pytest.approx(0.0, abs=0.005)
    assert np.interp(start + channel.UI + 30e-12, time, volts) == pytest.approx(0.0, abs=0.005)
    rising = time[np.argmax(volts > 0.25)]
    assert rising == pytest.approx(start + channel.RISE / 2, abs=1e-12)


def test_compare_pulses_finds_shift_and_gain_in_both_orders():
    time = np.arange(0, 2e-9, 0.5e-12)
    reference = np.where(time > 0.5e-9, (time - 0.5e-9) / 50e-12 * np.exp(1 - (time - 0.5e-9) / 50e-12), 0.0)
    late = 1.1 * np.interp(time - 4e-12, time, reference)
    samples = time[np.argmax(reference)] + np.arange(3) * channel.UI

    forward = channel.compare_pulses(time, reference, late)
    assert forward["shift"] == pytest.approx(4e-12, abs=0.1e-12)
    assert forward["peak"] == pytest.approx(0.1, abs=1e-3)
    assert forward["cursors"] == pytest.approx(0.1 * np.interp(samples, time, reference), abs=1e-3)

    backward = channel.compare_pulses(time, late, reference)
    assert backward["shift"] == pytest.approx(-4e-12, abs=0.1e-12)
    assert backward["peak"] == pytest.approx(1 / 1.1 - 1, abs=1e-3)


# LADDER IN NGSPICE
def test_ladder_loss_at_nyquist(tmp_path):
    assert channel.simulate_loss(tmp_path) == pytest.approx(4.0, abs=0.05)


def test_ladder_pulse_matches_fft(tmp_path):
    result = ladder_against_fft(tmp_path, channel.LADDER_PATH)
    assert abs(result["shift"]) < DELAY_TOLERANCE
    assert abs(result["peak"]) < TOLERANCE
    assert np.all(np.abs(result["cursors"]) < TOLERANCE), result["cursors"]


def test_ladder_with_double_loss_fails_the_check(tmp_path):
    line = channel.flex()
    heavy = replace(line, r_skin=2 * line.r_skin, tan_delta=2 * line.tan_delta)
    channel.write_ladder(tmp_path / "heavy.sp", heavy)
    assert not agrees(ladder_against_fft(tmp_path, tmp_path / "heavy.sp"))


def test_ladder_with_swapped_output_fails_the_check(tmp_path):
    text = channel.LADDER_PATH.read_text()
    swapped = text.replace("tdelay far ref out ref", "tdelay far ref ref out")
    assert swapped != text
    (tmp_path / "swapped.sp").write_text(swapped)
    assert not agrees(ladder_against_fft(tmp_path, tmp_path / "swapped.sp"))


def test_committed_ladder_matches_the_model(tmp_path):
    committed = element_values(channel.LADDER_PATH.read_text())
    fresh = element_values(channel.write_ladder(tmp_path / "fresh.sp"))
    assert committed.keys() == fresh.keys()
    for name, (nodes, value) in fresh.items():
        assert committed[name][0] == nodes, name
        assert committed[name][1] == pytest.approx(value, rel=1e-5), name


# BROKEN OUTPUT
GOOD_ROWS = "".join(f"{index * 1e-12:.6e} {0.1 * index:.6e}\n" for index in range(200))


@pytest.mark.parametrize(
    "text",
    [
        "",
        "time v(in)\n" + GOOD_ROWS,
        "time v(out)\n" + GOOD_ROWS[:500] + "1.0e-10 garbage\n" + GOOD_ROWS[500:],
        "time v(out)\n" + GOOD_ROWS + "3.0e-10 1.0 2.0\n",
        "time v(out)\n" + GOOD_ROWS[:300],
        "time v(out)\n" + GOOD_ROWS + "1.0e-12 0.5\n",
        "time v(out)\n" + GOOD_ROWS.replace("1.000000e-01", "nan", 1),
    ],
    ids=["empty", "wrong signal", "text in a row", "extra column", "truncated", "time goes back", "nan"],
)
def test_garbled_waveform_raises(tmp_path, text):
    path = tmp_path / "pulse.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_wrdata(path, ["time", "v(out)"])


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_wrdata(tmp_path / "pulse.txt", ["time", "v(out)"])


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(RuntimeError):
        channel.simulate_pulse(tmp_path, tmp_path / "missing.sp")
