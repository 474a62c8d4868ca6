import sys
import types

import numpy as np
import pytest

import model
from benches import evaluate
from benches.op_report import Device


def device(name, kind, *nodes):
    return Device(name, kind, tuple(nodes))


LISTING = [
    device("n.xslice.xlvl0.xm1.nsg13_lv_nmos", "lv_nmos", "xslice.xlvl0.e1", "xslice.xlvl0.at", "xslice.xlvl0.tail", "0"),
    device("n.xslice.xtail.xm1.nsg13_lv_nmos", "lv_nmos", "xslice.tmain", "xslice.xtail.g", "0", "0"),
    device("n.xslice.xdcci.xmsink.nsg13_lv_nmos", "lv_nmos", "xslice.xdcci.t", "xslice.xdcci.bn", "0", "0"),
    device("n.xslice.xdcci.xmdec.nsg13_lv_nmos", "lv_nmos", "xslice.xdcci.u1", "dcci0", "0", "0"),
    device("q.xslice.xdcci.xq1.qnpn13g2", "npn13g2", "xslice.xdcci.c", "xslice.xdcci.b", "xslice.xdcci.t"),
    device("q.xslice.xbdac.xqc.qnpn13g2", "npn13g2", "outp", "xslice.xbdac.cbase", "xslice.xbdac.emit"),
    device("q.xslice.xbdac.xqr.qnpn13g2", "npn13g2", "xslice.xbdac.cbase", "xslice.xbdac.cbase", "xslice.xbdac.elev"),
]


def test_stress_devices_pick_the_swinging_ones():
    stress = evaluate.stress_devices(LISTING)
    assert [d.name for d in stress.lv] == ["n.xslice.xlvl0.xm1.nsg13_lv_nmos", "n.xslice.xdcci.xmsink.nsg13_lv_nmos"]
    assert [d.name for d in stress.cascodes] == ["q.xslice.xbdac.xqc.qnpn13g2"]
    assert "0" not in stress.nodes() and "outp" in stress.nodes()


def test_stress_devices_missing_groups_fail():
    with pytest.raises(ValueError):
        evaluate.stress_devices([LISTING[1], LISTING[3], LISTING[4], LISTING[5]])
    with pytest.raises(ValueError):
        evaluate.stress_devices(LISTING[:5])


def test_lv_max_transient_known_spread_in_both_orders():
    time = np.linspace(0, 1e-9, 401)
    first = device("n.a", "lv_nmos", "d1", "g1", "s1", "0")
    second = device("n.b", "lv_nmos", "d2", "g2", "s2", "0")
    columns = {"v(d1)": 1.0 + 0.2 * np.sin(2e10 * np.pi * time), "v(g1)": np.full_like(time, 1.1),
               "v(s1)": np.full_like(time, 0.3),
               "v(d2)": np.full_like(time, 0.9), "v(g2)": 0.6 - 0.5 * time / 1e-9, "v(s2)": np.full_like(time, 0.2)}
    # first: drain peaks at 1.2 V over gnd; second: 0.9 V drain to a gate that falls to 0.1 V
    assert evaluate.lv_max_transient([first, second], columns) == ("n.a", pytest.approx(1.2))
    assert evaluate.lv_max_transient([second, first], columns) == ("n.a", pytest.approx(1.2))
    columns["v(d2)"] = np.full_like(time, 1.4)
    assert evaluate.lv_max_transient([first, second], columns) == ("n.b", pytest.approx(1.4))
    del columns["v(s2)"]
    with pytest.raises(ValueError):
        evaluate.lv_max_transient([first, second], columns)


def test_vcb_min_sign_and_order():
    time = np.linspace(0, 1e-9, 11)
    low = device("q.low", "npn13g2", "c1", "b1", "e1")
    high = device("q.high", "npn13g2", "c2", "b2", "e2")
    columns = {"v(c1)": np.linspace(2.2, 1.8, 11), "v(b1)": np.full_like(time, 1.9),
               "v(c2)": np.full_like(time, 2.4), "v(b2)": np.full_like(time, 1.9)}
    assert evaluate.vcb_min([low, high], columns) == ("q.low", pytest.approx(-0.1))
    assert evaluate.vcb_min([high, low], columns) == ("q.low", pytest.approx(-0.1))


def test_lowest_tail_in_window():
    time = np.linspace(0, 10e-9, 101)
    wave = {"time": time, "a": np.where(time < 2e-9, 0.1, 0.5), "b": np.full_like(time, 0.45)}
    assert evaluate.lowest(wave, ["a", "b"], 3e-9, 10e-9) == (pytest.approx(0.45), "b")
    assert evaluate.lowest(wave, ["b", "a"], 0.0, 10e-9) == (pytest.approx(0.1), "a")
    with pytest.raises(ValueError):
        evaluate.lowest(wave, ["a"], 11e-9, 12e-9)


def square(shift, offset):
    time = np.arange(0, 4e-9, 0.25e-12)
    phase = (time - shift) / 235e-12
    value = 0.3 * np.tanh(4 * np.sin(np.pi * phase)) + offset
    return time, value


def test_wave_agreement_known_shift_and_offset():
    reference = square(0.0, 0.0)
    candidate = square(0.4e-12, 1e-3)
    dv, dt = evaluate.wave_agreement(reference, candidate, 0.5e-9, 3.5e-9)
    assert dt == pytest.approx(0.4e-12, rel=0.05)
    assert 1e-3 < dv < 8e-3
    same = evaluate.wave_agreement(reference, reference, 0.5e-9, 3.5e-9)
    assert same == (pytest.approx(0.0), pytest.approx(0.0, abs=1e-15))
    late = evaluate.wave_agreement(reference, square(0.8e-12, 0.0), 0.5e-9, 3.5e-9)
    assert late[1] == pytest.approx(0.8e-12, rel=0.05)


def test_wave_agreement_refuses_bad_inputs():
    reference = square(0.0, 0.0)
    with pytest.raises(ValueError):
        evaluate.wave_agreement(reference, square(0.0, 0.0), 0.5e-9, 5e-9)
    flat = (reference[0], np.zeros_like(reference[0]))
    with pytest.raises(ValueError):
        evaluate.wave_agreement(flat, flat, 0.5e-9, 3.5e-9)
    with pytest.raises(ValueError):
        evaluate.wave_agreement(reference, square(120e-12, 0.0), 0.5e-9, 3.5e-9)


def test_window_means():
    time = np.linspace(0, 1e-9, 11)
    wave = {"time": time, "x": np.where(time < 0.5e-9, 0.0, 2.0)}
    assert evaluate.window_means(wave, ["x"], 0.5e-9, 1.1e-9) == {"x": pytest.approx(2.0)}
    with pytest.raises(ValueError):
        evaluate.window_means(wave, ["x"], 2e-9, 3e-9)


def test_model_eye_error_is_absolute(monkeypatch):
    fake = types.ModuleType("model.eye")
    fake.compare_lane = lambda pulses, tap, t, far, start, bits, phase, height: {
        "phase_ui": phase + 0.1, "height_v": 0.24, "error_pct": 100.0 * (0.24 - height) / height}
    monkeypatch.setitem(sys.modules, "model.eye", fake)
    monkeypatch.setattr(model, "eye", fake, raising=False)
    error, height, phase = evaluate.model_eye_error_pct({}, 0, None, None, 6e-9, 140, 0.5, 0.3)
    assert (error, height, phase) == (pytest.approx(20.0), 0.24, pytest.approx(0.6))
    assert evaluate.model_eye_error_pct({}, 0, None, None, 6e-9, 140, 0.5, 0.2)[0] == pytest.approx(20.0)
    with pytest.raises(ValueError):
        evaluate.model_eye_error_pct({}, 0, None, None, 6e-9, 140, 0.5, 0.0)


# TAP COPY AT THE MUX OUTPUTS

def nrz(bits, ui, points=20, swing=0.25, edge=30e-12):
    time = np.arange(len(bits) * points) * ui / points
    target = np.where(np.asarray(bits)[(time // ui).astype(int)] > 0, swing, -swing)
    width = max(1, int(round(edge / (ui / points))))
    return time, np.convolve(np.pad(target, (width, 0), mode="edge"), np.ones(width) / width, mode="valid")[:time.size]


def mux_wave(main_bits, tap_bits, ui):
    time, main = nrz(main_bits, ui)
    _, tap = nrz(tap_bits, ui)
    return {"time": time, "v(xslice.mainp)": main / 2, "v(xslice.mainn)": -main / 2,
            "v(xslice.tapp)": tap / 2, "v(xslice.tapn)": -tap / 2}


def test_tap_copy_one_bit_late_is_clean_and_early_slot_is_found():
    ui = 117.6e-12
    sent = evaluate.measure.prbs7(80)
    late = np.concatenate([[0], sent[:-1]])
    assert evaluate.tap_copy(mux_wave(sent, late, ui), ui, 4 * ui, 64) == [0, 0, 0, 0]
    wrong = late.copy()
    early = np.arange(9, 76, 4)  # slot 0 of the window carries the bit three later
    wrong[early] = sent[early + 3]
    errors = evaluate.tap_copy(mux_wave(sent, wrong, ui), ui, 4 * ui, 64)
    assert errors[0] > 4 and errors[1:] == [0, 0, 0]
    assert sum(evaluate.tap_copy(mux_wave(sent, sent, ui), ui, 4 * ui, 64)) > 10


def test_tap_copy_needs_the_mux_outputs():
    ui = 117.6e-12
    sent = evaluate.measure.prbs7(80)
    wave = mux_wave(sent, sent, ui)
    del wave["v(xslice.tapn)"]
    with pytest.raises(KeyError):
        evaluate.tap_copy(wave, ui, 4 * ui, 64)
