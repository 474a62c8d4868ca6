import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import lane, lane_deck, sim

CASES = Path(__file__).resolve().parent / "cases"

def test_power_up_orders_the_supplies():
    lines = sim.powered_up(["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iiref vdd iref 100u",
                             "vcki_p cki_p_src 0 PULSE(2.1 2.5 10p 50p 50p 185p 470p)",
                             "vdr0 dr0 0 PWL(0.000p 1.2000 100p 0)", "rck ck_src ck 50"])
    vdd_end = f"{sim.VDD_RAMP * 1e9:g}n"
    vcc_end = f"{(sim.VDD_RAMP + sim.VCC_RAMP) * 1e9:g}n"
    assert lines[0] == f"vvcc vcc 0 PWL(0 0 {vdd_end} 0 {vcc_end} {{vcc}})"
    assert lines[1] == f"vvdd vdd 0 PWL(0 0 {vdd_end} {{vdd}})"
    assert lines[2] == f"iiref vdd iref PWL(0 0 {vdd_end} 100u)"
    assert lines[3].endswith(f"{vcc_end} 2.1)")
    assert lines[4].endswith(f"{vdd_end} 1.2000)")
    assert lines[5] == "rck ck_src ck 50"


def test_nodesets_skip_device_nodes_and_refuse_nan():
    lines = sim.nodesets({"vcc": 2.5, "xslice.tmain": 0.7, "vcc#branch": -0.04, "0": 0.0,
                           "q.x1.xq1.qnpn13g2#collci": 1.0})
    assert lines == [".nodeset v(vcc)=2.500000", ".nodeset v(xslice.tmain)=0.700000"]
    with pytest.raises(lane.LaneError):
        sim.nodesets({"xslice.tmain": math.nan})


def test_last_row(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) b\n 0 1 2\n 1e-6 3 4\n")
    assert sim.last_row(good) == {"time": 1e-6, "v(a)": 3.0, "b": 4.0}
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) b\n 0 1\n")
    with pytest.raises(lane.LaneError):
        sim.last_row(short)
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(a)\n")
    with pytest.raises(lane.LaneError):
        sim.last_row(empty)


def test_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lane.LaneError):
        sim.environment()


ENV = {"corner": "tt", "vdd": 1.2, "vcc": 2.5, "header": Path("h.spice"), "netlist": Path("n.spice")}
CODES = {"mod": 14, "tap": 3, "dcci": 16, "dccq": 17}


def circuit():
    return lane_deck.lane_circuit(ENV, [1, 0] * 64, CODES)


def test_lane_circuit_codes():
    lines = circuit()
    assert "vmod1 mod1 0 1.2" in lines and "vmod0 mod0 0 0.0" in lines
    assert "vtap0 tap0 0 1.2" in lines and "vtap2 tap2 0 0.0" in lines
    assert "vdccq0 dccq0 0 1.2" in lines and "vdcci0 dcci0 0 0.0" in lines
    assert "vthr5 thr5 0 1.2" in lines and "vthr0 thr0 0 0.0" in lines
    assert f".options {lane_deck.SOLVER}" in lines


def test_power_up_deck_step_follows_the_currents(monkeypatch):
    monkeypatch.setattr(lane_deck, "LATE_BIAS_ENABLE", False)
    deck = lane_deck.power_up_deck(ENV, circuit(), 1e-6, 2e-6, 1e7)
    tran = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert tran == ["tran 10n 5u 4.97u 10n uic"]
    slow = lane_deck.power_up_deck(ENV, circuit(), 2e-6, 4e-6, 1e7)
    assert [line for line in slow.splitlines() if line.startswith("tran ")] == ["tran 10n 8u 7.97u 10n uic"]
    assert ".options rshunt=1e+07" in deck.splitlines()
    assert "vbias_en bias_en 0 PWL(0 0 1000n 1.2)" in deck.splitlines()


def test_eye_run_integrates_by_trap_and_power_up_by_gear():
    assert ".options method=trap xmu=0.5" in circuit()
    deck = lane_deck.power_up_deck(ENV, circuit(), 1e-6, 2e-6, 1e9).splitlines()
    methods = [line for line in deck if line.startswith(".options method=")]
    assert methods == [".options method=gear"]


def test_late_bias_enable(monkeypatch):
    monkeypatch.setattr(lane_deck, "LATE_BIAS_ENABLE", True)
    deck = lane_deck.power_up_deck(ENV, circuit(), 1e-6, 2e-6, 1e9).splitlines()
    assert "vbias_en bias_en 0 PWL(0 0 3000n 0 3200n 1.2)" in deck
    assert "vvcc vcc 0 PWL(0 0 1000n 0 3000n {vcc})" in deck


def start_state(balance=2.4993):
    """A power-up end with every latch pair balanced, as Q low through the power-up leaves them."""
    state = {"vcc": 2.625, "xslice.tmain": 0.6}
    bases = [f"xslice.{mux}.{latch}" for mux in ("xmuxm", "xmuxt")
             for latch in ["m0", "m1", "m2", "m3", "s0", "s1", "s2", "s3", "h2", "h3"]]
    for base in bases + ["xslice.xdff.m", "xslice.l3d"]:
        state[base + "p"] = state[base + "n"] = balance
    return state


def test_latches_are_held_at_a_zero_with_the_swing_their_loads_give():
    pins = lane_deck.latch_pins(start_state())
    assert len(pins) == 22
    assert ".ic v(xslice.xmuxm.m0p)=2.373600 v(xslice.xmuxm.m0n)=2.625000" in pins
    assert ".ic v(xslice.xdff.mp)=2.373600 v(xslice.xdff.mn)=2.625000" in pins
    half = dict(start_state(), **{"xslice.xmuxt.h3p": 2.45, "xslice.xmuxt.h3n": 2.55})
    assert ".ic v(xslice.xmuxt.h3p)=2.375000 v(xslice.xmuxt.h3n)=2.625000" in lane_deck.latch_pins(half)


def test_a_start_without_every_latch_or_vcc_fails():
    state = start_state()
    del state["xslice.xmuxt.s2n"]
    with pytest.raises(ValueError):
        lane_deck.latch_pins(state)
    state = start_state()
    del state["xslice.xdff.mp"], state["xslice.xdff.mn"]
    with pytest.raises(ValueError):
        lane_deck.latch_pins(state)
    state = start_state()
    del state["vcc"]
    with pytest.raises(ValueError):
        lane_deck.latch_pins(state)


def test_eye_deck_holds_the_latches_in_place_of_their_nodesets():
    lines = lane_deck.eye_deck(circuit(), start_state(), 20e-9, ["v(farp)"], ["xslice.a"], 2e-12).splitlines()
    assert sum(line.startswith(".ic ") for line in lines) == 22
    assert ".nodeset v(vcc)=2.625000" in lines
    assert not any(line.startswith(".nodeset v(xslice.xmuxm.") for line in lines)


def test_eye_deck_solves_no_separate_operating_point():
    deck = lane_deck.eye_deck(circuit(), start_state(), 20e-9, ["v(farp)"], ["xslice.a"], 2e-12)
    lines = deck.splitlines()
    assert ".nodeset v(xslice.tmain)=0.600000" in lines
    assert "op" not in lines and not any(line.endswith(" uic") for line in lines)
    assert "tran 1p 20.0000n 0 2p" in lines
    assert "wrdata lane_stress.txt v(xslice.a)" in lines
    assert not any(line.startswith("wrdata lane_currents.txt") for line in lines)


def test_eye_deck_saves_and_writes_the_collector_currents():
    currents = ["@q.xslice.xout.xqcp.qnpn13g2v[ic]", "@q.xslice.xout.xqcn.qnpn13g2v[ic]"]
    deck = lane_deck.eye_deck(circuit(), start_state(), 20e-9, ["v(farp)"], ["xslice.a"], 2e-12,
                              currents=currents)
    lines = deck.splitlines()
    assert f"save v(farp) v(xslice.a) {' '.join(currents)}" in lines
    assert f"wrdata lane_currents.txt {' '.join(currents)}" in lines
    assert "wrdata lane_wave.txt v(farp)" in lines


def test_initial_solution_and_statistics():
    text = (CASES / "lane_log.txt").read_text()
    voltages = sim.initial_solution(text)
    assert voltages["xslice.tmain"] == pytest.approx(0.612345)
    assert voltages["vvcc#branch"] == pytest.approx(-0.0412)
    assert voltages["gnd"] == 0.0 and "reference" not in voltages
    statistics = sim.run_statistics(text)
    assert statistics["accepted_points"] == 24871
    assert statistics["iterations"] - statistics["transient_iterations"] == 311
    assert statistics["analysis_s"] == pytest.approx(912.5)


def test_missing_or_garbled_run_records_fail():
    text = (CASES / "lane_log.txt").read_text()
    with pytest.raises(lane.LaneError):
        sim.initial_solution(text.replace("Initial Transient Solution", "Initial solution"))
    with pytest.raises(lane.LaneError):
        sim.initial_solution(text.replace("0.612345", "nan"))
    with pytest.raises(lane.LaneError):
        sim.initial_solution(text.replace("0.612345", "0.61 V"))
    with pytest.raises(lane.LaneError):
        sim.initial_solution(text + "\nInitial Transient Solution\n\nvcc 2.5\n")
    with pytest.raises(lane.LaneError):
        sim.run_statistics(text.replace("Accepted timepoints = 24871\n", ""))
    with pytest.raises(lane.LaneError):
        sim.run_statistics(text.replace("= 912.5", "= many"))


def test_eye_run_stops_one_bit_after_the_window():
    window_end = lane.SETTLE + lane.COMPARED_BITS * lane_deck.UI
    assert lane.run_stop() == pytest.approx(window_end + lane_deck.UI)
    assert lane.run_stop() < window_end + 2 * lane_deck.UI


def earlier_run(folder, codes=None):
    (folder / "blocks").mkdir(parents=True)
    (folder / "lane_codes.json").write_text(json.dumps(codes or {"mod": 13, "tap": 3, "dcci": 15, "dccq": 16}))
    np.savez(folder / "blocks" / "pulses.npz", dt_s=1e-12, main_v=np.array([0.0, 0.2, 0.05]),
             tap_v=np.array([0.0, -0.03, 0.0]))
    (folder / "lane_power_up.txt").write_text(" time v(vcc) v(xslice.tmain)\n 1e-6 2.5 0.5\n 12e-6 2.5 0.612\n")
    (folder / "lane_listing.txt").write_text("* listing\n")
    return folder


def test_eye_run_from_an_earlier_lane_run(tmp_path):
    codes, pulses, start, listing = lane.earlier_state(earlier_run(tmp_path))
    assert codes == {"mod": 13, "tap": 3, "dcci": 15, "dccq": 16}
    assert pulses["dt_s"] == 1e-12 and list(pulses["main_v"]) == [0.0, 0.2, 0.05]
    assert start == {"time": 12e-6, "v(vcc)": 2.5, "v(xslice.tmain)": 0.612}
    assert listing == tmp_path / "lane_listing.txt"


def test_an_incomplete_earlier_run_fails(tmp_path):
    for name in ("lane_codes.json", "blocks/pulses.npz", "lane_power_up.txt", "lane_listing.txt"):
        folder = earlier_run(tmp_path / name.replace("/", "_"))
        (folder / name).unlink()
        with pytest.raises(lane.LaneError):
            lane.earlier_state(folder)
    for codes in ({"mod": 13, "tap": 3, "dcci": 15}, {"mod": 13, "tap": 3, "dcci": 15, "dccq": "16"},
                  {"mod": 13, "tap": 3, "dcci": 15, "dccq": 16, "bias": 15}):
        with pytest.raises(lane.LaneError):
            lane.earlier_state(earlier_run(tmp_path / f"codes{len(codes)}{codes.get('dccq')!r}", codes))


def test_eye_deck_caps_the_step_at_the_bench_cap():
    deck = lane_deck.eye_deck(circuit(), start_state(), 19.4765e-9, ["v(farp)"], [])
    assert "tran 1p 19.4765n 0 1.5p" in deck.splitlines()


def test_eye_deck_starts_its_operating_point_with_gmin_stepping():
    lines = lane_deck.eye_deck(circuit(), start_state(), 20e-9, ["v(farp)"], []).splitlines()
    assert lines.count(".options noopiter") == 1
    assert lines.index(".options noopiter") < lines.index(".control")
    assert sum("PULSE(" in line for line in lines) == 8


def test_power_up_keeps_the_clocks_at_their_first_level():
    deck = lane_deck.power_up_deck(ENV, circuit(), 1e-6, 2e-6, 1e9).splitlines()
    assert not any(" v = " in line for line in deck)
    assert "vcki_p cki_p_src 0 PWL(0 0 1000n 0 3000n 2.1)" in deck


def test_data_drive_with_and_without_buffers():
    lines = lane_deck.lane_circuit(ENV, [1, 0] * 64, CODES, buffers=False)
    assert not any(line.lower().startswith("xdbuf") or line.startswith("vbench") for line in lines)
    assert sum(line.startswith("vdr") and line.split()[1].startswith("d") for line in lines) == 32
    assert any(line.startswith("vdr0 d0 0 PWL(") for line in lines)
    assert not lane.EYE_RUN_BUFFERS
    buffered = circuit()
    assert "Xdbuf0 d0 dr0 bench gnd sg13g2_buf_2" in buffered and "vbench bench 0 {vdd}" in buffered
    assert any(line.startswith("vdr0 dr0 0 PWL(") for line in buffered)


def test_a_new_power_up_needs_an_earlier_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    with pytest.raises(SystemExit):
        lane.main(["--power-up"])


def test_the_eye_run_starts_without_the_buffer_nodes():
    state = {"vcc": 2.5, "bench": 1.2, "dr0": 1.2, "dr31": 0.0, "xdbuf7.net1": 0.0, "d0": 1.2,
             "xslice.xtree.slow9": 1.14, "xslice.xtree.dr0": 0.3, "v(dr5)": 1.2}
    assert lane_deck.without_buffers(state) == {"vcc": 2.5, "d0": 1.2, "xslice.xtree.slow9": 1.14,
                                                "xslice.xtree.dr0": 0.3}
