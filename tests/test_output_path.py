from pathlib import Path

import numpy as np
import pytest

from benches import output_path
from benches.output_path import (SimError, aligned, band_worst, differential_return_loss, far_pulse,
                                 read_ac, read_rows, seeds, settled_states, source, state_time)

CASES = Path(__file__).resolve().parent / "cases"
ENV = {"corner": "tt", "vdd": 1.2, "vcc": 2.5, "header": Path("header.spice"), "netlist": Path("cells.spice")}


# PORT ALGEBRA
# Pad voltages of a two-port seen through 50 ohm ports, one port driven by 1 V at a time.

def ports_around(admittance):
    """(v(outp), v(outn)) with port p driven, then port n, for a 2x2 admittance matrix of the pads."""
    port = np.eye(2) / 50
    result = []
    for drive in (np.array([1.0, 0.0]), np.array([0.0, 1.0])):
        voltages = np.linalg.solve(admittance + port, drive / 50)
        result.append((np.array([voltages[0]]), np.array([voltages[1]])))
    return result


def floating(resistance):
    g = 1 / resistance
    return np.array([[g, -g], [-g, g]])


def test_matched_differential_load_has_no_reflection():
    drive_p, drive_n = ports_around(floating(100))
    assert differential_return_loss(drive_p, drive_n)[0] > 100


def test_floating_300_ohm_gives_half_reflection():
    drive_p, drive_n = ports_around(floating(300))
    assert differential_return_loss(drive_p, drive_n)[0] == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_100_ohm_per_side_to_ground():
    # each side 100 ohm, so the differential load is 200 ohm and the reflection a third
    drive_p, drive_n = ports_around(np.eye(2) / 100)
    assert differential_return_loss(drive_p, drive_n)[0] == pytest.approx(20 * np.log10(3), abs=1e-9)


def test_swapped_ports_give_the_same_loss():
    admittance = np.array([[1 / 40, -1 / 500], [-1 / 500, 1 / 70]])
    drive_p, drive_n = ports_around(admittance)
    assert differential_return_loss(drive_p, drive_n)[0] == pytest.approx(
        differential_return_loss(drive_n[::-1], drive_p[::-1])[0])


def test_pad_capacitance_against_the_closed_form():
    freq = np.array([1e9, 4.25e9])
    capacitance = 350e-15
    drive_p, drive_n = [], []
    for f in freq:
        y = 1 / 50 + 2j * np.pi * f * capacitance
        p, n = ports_around(np.eye(2) * y)
        drive_p.append(p)
        drive_n.append(n)
    drive_p = tuple(np.concatenate([d[k] for d in drive_p]) for k in range(2))
    drive_n = tuple(np.concatenate([d[k] for d in drive_n]) for k in range(2))
    z = 1 / (1 / 50 + 2j * np.pi * freq * capacitance)
    expected = -20 * np.log10(np.abs((z - 50) / (z + 50)))
    assert np.allclose(differential_return_loss(drive_p, drive_n), expected)
    # 50 ohm with 350 fF on each pad gives 12.9 dB at 4.25 GHz
    assert expected[1] == pytest.approx(12.9, abs=0.1)


# WORST OVER THE BAND

def test_band_worst_in_both_orders():
    freq = np.array([0.1e9, 2e9, 4.25e9, 6.4e9])
    assert band_worst(freq, [9.0, 20.0, 15.0, 5.0], 0.1e9, 4.25e9) == 9.0
    assert band_worst(freq, [20.0, 15.0, 9.0, 5.0], 0.1e9, 4.25e9) == 9.0
    assert band_worst(freq, [20.0, 15.0, 9.0, 5.0], 0.1e9, 6.4e9) == 5.0


def test_band_not_covered_fails():
    freq = np.array([0.2e9, 2e9, 4.25e9])
    with pytest.raises(SimError):
        band_worst(freq, [20.0, 15.0, 9.0], 0.1e9, 4.25e9)
    with pytest.raises(SimError):
        band_worst(freq, [20.0, 15.0, 9.0], 0.2e9, 6.4e9)


def test_band_with_nan_fails():
    with pytest.raises(SimError):
        band_worst([0.1e9, 4.25e9], [20.0, np.nan], 0.1e9, 4.25e9)


def test_read_ac(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency outp_re outp_im outn_re outn_im\n"
                    " 1e8 0.5 -0.1 0.01 0.02\n 2e8 0.4 -0.2 0.03 0.04\n")
    freq, (outp, outn) = read_ac(path)
    assert np.allclose(freq, [1e8, 2e8])
    assert np.allclose(outp, [0.5 - 0.1j, 0.4 - 0.2j])
    assert np.allclose(outn, [0.01 + 0.02j, 0.03 + 0.04j])


def test_read_ac_garbled_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency outp_re outp_im outn_re\n 1e8 0.5 -0.1 0.01\n")
    with pytest.raises(ValueError):
        read_ac(path)
    path.write_text(" frequency outp_re outp_im outn_re outn_im\n 1e8 0.5 -0.1 x 0.02\n")
    with pytest.raises(ValueError):
        read_ac(path)


# PULSES

def pulse_wave(baseline=-0.54, peak=0.43, arrival=1.0e-9, width=118e-12):
    time = np.arange(0, 4e-9, 0.5e-12)
    shape = np.clip(1 - np.abs(time - arrival - width) / width, 0, None)
    return time, baseline + peak * shape


def test_pulse_edges_start_after_the_operating_point_and_before_the_far_end_moves():
    edges = [(output_path.PULSE_START, 1), (output_path.PULSE_START + output_path.UI, 0)]
    line = next(line for line in source("main", 2.5, 2.2, edges) if line.startswith("vemainp"))
    times = [float(word.rstrip("p")) * 1e-12 for word in line.split("PWL(")[1].rstrip(")").split()[0::2]]
    assert times[0] == 0 and 0 < times[1] < times[2] < output_path.PULSE_START + output_path.UI
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert 0.7e-9 < output_path.channel_delay() < 0.8e-9


def test_far_pulse_removes_the_baseline():
    time, far = pulse_wave()
    baseline, pulse = far_pulse(time, far, 0.2e-9, 0.8e-9, step=1e-12)
    assert baseline == pytest.approx(-0.54)
    assert pulse.max() == pytest.approx(0.43, abs=1e-3)
    peak_time = 0.2e-9 + np.argmax(pulse) * 1e-12
    assert peak_time == pytest.approx(1.118e-9, abs=1e-12)


def test_far_pulse_unsettled_fails():
    time, far = pulse_wave()
    far = far + 0.01 * time / time[-1]
    with pytest.raises(SimError):
        far_pulse(time, far, 0.2e-9, 0.8e-9)


def test_far_pulse_window_outside_fails():
    time, far = pulse_wave()
    with pytest.raises(SimError):
        far_pulse(time, far, 0.2e-9, 5e-9)


def test_aligned_cuts_both_at_one_sample():
    main = np.zeros(1000)
    main[400:500] = np.linspace(0, 0.4, 100)
    tap = np.zeros(1000)
    tap[400:500] = -np.linspace(0, 0.1, 100)
    main_cut, tap_cut, start = aligned(main, tap, step=1e-12, lead=50e-12)
    first = int(np.argmax(main >= 0.004))
    assert start == pytest.approx((first - 50) * 1e-12)
    assert main_cut.size == tap_cut.size == 1000 - (first - 50)
    assert np.array_equal(main_cut, main[first - 50:])


def test_aligned_swapped_sign_fails():
    main = np.zeros(100)
    main[50] = 0.4
    tap = np.zeros(100)
    tap[50] = -0.1
    with pytest.raises(SimError):
        aligned(-main, tap)
    with pytest.raises(SimError):
        aligned(main, -tap)
    with pytest.raises(SimError):
        aligned(main, tap[:-1])


def test_sample_step_is_a_whole_fraction_of_the_unit_interval():
    assert output_path.UI / output_path.SAMPLE_STEP == pytest.approx(output_path.SAMPLES_PER_UI)


# SETTLING RUN

LEVEL = {"zero_first": -0.30, "one": 0.30, "zero": -0.31, "zero_bias": -0.58, "zero_bias_tap": -0.42}


def settle_rows(moving=None, drift=0.0):
    rows = []
    for state in output_path.STATES:
        for back in (output_path.HOLD / 4, 0.0):
            level = LEVEL[state] + (drift if state == moving and back == 0.0 else 0.0)
            rows.append({"time": state_time(state) - back, "outp": 2.2 + level / 2, "outn": 2.2 - level / 2,
                         "xout.xp": 1.3})
    return rows


def test_settled_levels_are_read_at_the_end_of_each_hold():
    states = settled_states(settle_rows())
    # the zero level is the power-up's, not the short return to zero before the bias comes on
    assert output_path.pad_levels(states) == pytest.approx({"one": 0.30, "zero": -0.30, "zero_bias": -0.58})
    assert states["zero"][0] == pytest.approx(-0.31)
    assert states["zero_bias_tap"][1]["xout.xp"] == 1.3


def test_hold_ends_follow_the_holds_in_order():
    ends = [state_time(state) for state in output_path.STATES]
    assert ends == pytest.approx([9e-6, 12e-6, 12.75e-6, 15.75e-6, 16.5e-6])
    assert np.diff(ends) == pytest.approx([output_path.HOLDS[state] for state in output_path.STATES[1:]])
    # every end lies on the saved grid
    grid = output_path.HOLD / 4
    assert all(abs(end / grid - round(end / grid)) < 1e-9 for end in ends)
    with pytest.raises(ValueError):
        state_time("zero_tap")


def test_the_seed_states_may_move_and_the_levels_may_not():
    for state in ("zero", "zero_bias_tap"):
        assert settled_states(settle_rows(state, 0.002))
    for state in ("zero_first", "one", "zero_bias"):
        with pytest.raises(SimError, match=state):
            settled_states(settle_rows(state, 0.002))


def test_a_level_still_moving_fails():
    with pytest.raises(SimError):
        settled_states(settle_rows("zero_bias", 0.002))
    # a state that only seeds an operating point may still move
    assert settled_states(settle_rows("zero_bias_tap", 0.002))


def test_a_power_up_still_moving_fails():
    with pytest.raises(SimError, match="zero_first"):
        settled_states(settle_rows("zero_first", 0.002))
    assert settled_states(settle_rows("zero_first", 0.0004))


def test_missing_point_or_pad_voltage_fails():
    rows = settle_rows()
    with pytest.raises(SimError):
        settled_states(rows[:-1])
    with pytest.raises(SimError):
        settled_states([{key: value for key, value in row.items() if key != "outn"} for row in rows])


def test_read_rows_keeps_the_last_of_a_repeated_name(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" time outp time outn\n 1e-6 2.2 1e-6 2.1\n 2e-6 2.3 2e-6 2.0\n")
    rows = read_rows(path)
    assert rows[1] == {"time": 2e-6, "outp": 2.3, "outn": 2.0}
    path.write_text(" time outp outn\n 1e-6 2.2\n")
    with pytest.raises(SimError):
        read_rows(path)
    path.write_text(" time outp outn\n 1e-6 2.2 abc\n")
    with pytest.raises(SimError):
        read_rows(path)


def test_seeds_leave_out_the_channel_for_the_ports():
    row = {"time": 1e-6, "outp": 2.2, "farp": 2.3, "xflexp.n1": 2.25, "xout.xp": 1.3}
    kept = "\n".join(seeds(row, False))
    assert "v(outp)=2.200000" in kept and "v(xout.xp)=1.300000" in kept
    assert "farp" not in kept and "xflexp" not in kept
    assert "v(farp)=2.300000" in "\n".join(seeds(row, True))


def test_settle_deck_changes_one_thing_at_a_time():
    lines, control = output_path.settle_deck(ENV, 13)
    enable = next(line for line in lines if line.startswith("vbias_en"))
    data = next(line for line in lines if line.startswith("vemainp"))
    tap = next(line for line in lines if line.startswith("vtap2"))
    assert "PWL(" in enable and "PWL(" in data and "PWL(" in tap
    assert f"{state_time('zero') * 1e12 + output_path.EDGE * 1e12 / 2:.3f}p 0.0000" in enable
    assert f"{state_time('zero_bias') * 1e12 + output_path.EDGE * 1e12 / 2:.3f}p 0.0000" in tap
    assert f"{(state_time('one') + output_path.EDGE / 2) * 1e12:.3f}p" in data
    assert any(line.startswith("tran") and f" {state_time('zero_bias_tap') * 1e9:g}n " in line for line in control)
    assert any("tran" in line and "uic" in line for line in control)


def write_settle_rows(folder):
    rows = settle_rows()
    names = list(rows[0])
    text = " ".join(names) + "\n" + "".join(" ".join(f"{row[name]:.9g}" for name in names) + "\n" for row in rows)
    (folder / "settle.txt").write_text(text)


def test_settle_runs_again_at_the_shorter_step(monkeypatch, tmp_path):
    steps = []

    def run(folder, name, lines, control):
        steps.append(next(line for line in control if line.startswith("tran")).split()[4])
        if len(steps) == 1:
            raise SimError("timestep too small")
        write_settle_rows(folder)

    monkeypatch.setattr(output_path, "run", run)
    states, step = output_path.settle(ENV, tmp_path, 13)
    assert steps == ["5n", "2.5n"]
    assert step == pytest.approx(2.5e-9)
    assert set(states) == set(output_path.STATES)


def test_settle_fails_when_every_step_stops(monkeypatch, tmp_path):
    def run(folder, name, lines, control):
        raise SimError("timestep too small")

    monkeypatch.setattr(output_path, "run", run)
    with pytest.raises(SimError, match="5 ns, 2.5 ns"):
        output_path.settle(ENV, tmp_path, 13)


# SOURCES AND CIRCUIT

def test_source_levels_and_edges():
    lines = source("main", 2.5, 2.15, [(1e-9, 1), (2e-9, 0)])
    text = "\n".join(lines)
    assert "vdmainp dmainp 0 2.1500" in text
    assert "vdmainn dmainn 0 2.5000" in text
    plus = next(line for line in lines if line.startswith("vemainp"))
    minus = next(line for line in lines if line.startswith("vemainn"))
    # the plus side rises by the swing for the one and returns, the minus side falls
    assert "986.000p 0.0000 1014.000p 0.3500" in plus
    assert "1986.000p 0.3500 2014.000p 0.0000" in plus
    assert "1014.000p -0.3500" in minus
    assert f"rsmainp smainp mainp {output_path.SOURCE_OHM}" in text


def test_static_source():
    lines = source("tap", 2.5, 2.15, [])
    assert "vdtapp dtapp 0 2.1500" in lines
    assert "vdtapn dtapn 0 2.5000" in lines
    assert "vetapp stapp dtapp 0" in lines


def test_circuit_codes_and_unknown_load():
    lines = output_path.circuit(ENV, 13, 7, True, "ports")
    text = "\n".join(lines)
    for name, level in (("vmod0", 1.2), ("vmod1", 0.0), ("vmod2", 1.2), ("vmod3", 1.2),
                        ("vtap0", 1.2), ("vtap1", 1.2), ("vtap2", 1.2), ("vbias_en", 1.2)):
        assert any(line.startswith(f"{name} ") and line.endswith(f"{level:.4f}") for line in lines), name
    assert "rportp portp outp 50" in text
    assert "flex50" not in text
    with pytest.raises(SimError):
        output_path.circuit(ENV, 13, 0, True, "open")
