import math

import pytest

from benches import lane

DAC_LOG = """\
dac_code 0
i(vtmain) = -3.40000e-03
i(vttap) = -1.00000e-04
i(vpad) = -4.60000e-03
dac_code 1
i(vtmain) = -2.00000e-03
i(vttap) = -2.13300e-03
i(vpad) = -5.00000e-03
"""


def test_dac_currents_and_signs():
    currents = lane.parse_dac(DAC_LOG, [0, 1])
    assert currents[0]["imod"] == pytest.approx(3.5e-3)
    assert currents[1]["imod"] == pytest.approx(4.133e-3)
    assert currents[0]["ibias"] == pytest.approx(4.6e-3)
    assert currents[1]["ibias"] > currents[0]["ibias"]


def test_dac_log_with_a_missing_code_fails():
    with pytest.raises(lane.LaneError):
        lane.parse_dac(DAC_LOG, [0, 1, 2])
    with pytest.raises(lane.LaneError):
        lane.parse_dac(DAC_LOG.replace("i(vpad) = -5.00000e-03\n", ""), [0, 1])


def test_power_up_orders_the_supplies():
    lines = lane.powered_up(["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iiref vdd iref 100u",
                             "vcki_p cki_p_src 0 PULSE(2.1 2.5 10p 50p 50p 185p 470p)",
                             "vdr0 dr0 0 PWL(0.000p 1.2000 100p 0)", "rck ck_src ck 50"])
    vdd_end = f"{lane.VDD_RAMP * 1e9:g}n"
    vcc_end = f"{(lane.VDD_RAMP + lane.VCC_RAMP) * 1e9:g}n"
    assert lines[0] == f"vvcc vcc 0 PWL(0 0 {vdd_end} 0 {vcc_end} {{vcc}})"
    assert lines[1] == f"vvdd vdd 0 PWL(0 0 {vdd_end} {{vdd}})"
    assert lines[2] == f"iiref vdd iref PWL(0 0 {vdd_end} 100u)"
    assert lines[3].endswith(f"{vcc_end} 2.1)")
    assert lines[4].endswith(f"{vdd_end} 1.2000)")
    assert lines[5] == "rck ck_src ck 50"


def test_nodesets_skip_device_nodes_and_refuse_nan():
    lines = lane.nodesets({"vcc": 2.5, "xslice.tmain": 0.7, "vcc#branch": -0.04, "0": 0.0,
                           "q.x1.xq1.qnpn13g2#collci": 1.0})
    assert lines == [".nodeset v(vcc)=2.500000", ".nodeset v(xslice.tmain)=0.700000"]
    with pytest.raises(lane.LaneError):
        lane.nodesets({"xslice.tmain": math.nan})


def test_last_row(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) b\n 0 1 2\n 1e-6 3 4\n")
    assert lane.last_row(good) == {"time": 1e-6, "v(a)": 3.0, "b": 4.0}
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) b\n 0 1\n")
    with pytest.raises(lane.LaneError):
        lane.last_row(short)
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(a)\n")
    with pytest.raises(lane.LaneError):
        lane.last_row(empty)


def test_tap_code_file(tmp_path, monkeypatch):
    path = tmp_path / "tap_code.txt"
    monkeypatch.setattr(lane, "TAP_FILE", path)
    path.write_text("# comment\n5\n# 0 0 140 300.0 0.9\n")
    assert lane.tap_code() == 5
    path.write_text("# comment\n9\n")
    with pytest.raises(lane.LaneError):
        lane.tap_code()
    path.write_text("# only comments\n")
    with pytest.raises(lane.LaneError):
        lane.tap_code()


def test_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lane.LaneError):
        lane.environment()
