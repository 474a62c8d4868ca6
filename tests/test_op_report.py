from pathlib import Path

import pytest

from benches.op_report import inside, read_devices, read_voltages, report, table

CASES = Path(__file__).resolve().parent / "cases"


def test_known_operating_point():
    devices = read_devices(CASES / "op_listing.txt")
    voltages = read_voltages(CASES / "op_nodes.txt")
    figures = report(devices, voltages)
    assert [device.kind for device in devices] == ["npn13g2", "npn13g2", "npn13g2v", "lv_nmos", "lv_pmos"]
    assert figures["npn_vce_max_v"] == ("q.x1.xq1.qnpn13g2", pytest.approx(1.7))
    assert figures["npn_vce_min_v"] == ("q.x1.xq2.qnpn13g2", pytest.approx(0.6))
    assert figures["npn_vbe_max_v"][1] == pytest.approx(0.8)
    assert figures["npnv_vce_max_v"] == ("q.x1.xq3.qnpn13g2v", pytest.approx(1.1))
    assert figures["lv_max_terminal_v"] == ("n.x1.xm1.nsg13_lv_nmos", pytest.approx(1.2))


def test_worst_device_in_either_order():
    devices = read_devices(CASES / "op_listing.txt")
    voltages = read_voltages(CASES / "op_nodes.txt")
    forward = report(devices, voltages)
    backward = report(list(reversed(devices)), voltages)
    assert forward == backward


def test_table_signs():
    rows = table(read_devices(CASES / "op_listing.txt"), read_voltages(CASES / "op_nodes.txt"))
    assert "q.x1.xq1.qnpn13g2 npn13g2 vce=1.7000 vbe=0.8000" in rows


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(OSError):
        read_devices(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        read_devices(empty)
    with pytest.raises(ValueError):
        read_voltages(CASES / "op_nodes_short.txt")
    unknown = tmp_path / "nodes.txt"
    unknown.write_text(" vcc a\n 2.5 1.6\n")
    with pytest.raises(ValueError):
        report(read_devices(CASES / "op_listing.txt"), read_voltages(unknown))


def test_scope_and_idle_devices(tmp_path):
    devices = read_devices(CASES / "op_listing.txt")
    assert inside(devices, "x1") == devices
    with pytest.raises(ValueError):
        inside(devices, "xslice")
    idle = tmp_path / "nodes.txt"
    idle.write_text(" vcc a b vdd x1.e x1.c2 x1.b2 x1.b3\n 2.5 1.0 1.2 1.2 0.8 1.4 1.58 2.2\n")
    figures = report(devices, read_voltages(idle))
    assert figures["npn_vce_min_v"] == ("q.x1.xq2.qnpn13g2", pytest.approx(0.6))
    assert figures["npn_vce_max_v"] == ("q.x1.xq2.qnpn13g2", pytest.approx(0.6))
