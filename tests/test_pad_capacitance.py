import subprocess
import sys

import pytest

from layout import pad_capacitance

CASES = "tests/cases/"
GOOD = CASES + "pad_capacitance.spice"


def test_values_with_suffixes():
    assert pad_capacitance.value("1.5f") == pytest.approx(1.5e-15, rel=1e-12)
    assert pad_capacitance.value("1.5e-15") == pytest.approx(1.5e-15, rel=1e-12)
    assert pad_capacitance.value("1.5F") == pytest.approx(1.5e-15, rel=1e-12)
    assert pad_capacitance.value(".0015p") == pytest.approx(1.5e-15, rel=1e-12)
    assert pad_capacitance.value("2meg") == pytest.approx(2e6, rel=1e-12)
    assert pad_capacitance.value("3m") == pytest.approx(3e-3, rel=1e-12)
    for garbled in ("1,5f", "f", "1.5e", "1.5ff", "", "1.5 f"):
        with pytest.raises(ValueError):
            pad_capacitance.value(garbled)


def test_split_by_far_net():
    capacitors, floating = pad_capacitance.read_netlist(GOOD, "output_stage")
    assert floating == {"net_38_22_5"}

    # pad first and pad second, a self capacitor, and capacitors outside the cell
    outp = pad_capacitance.split(capacitors, "outp")
    assert sorted(outp) == ["gnd", "vcb", "xp"]
    assert outp["gnd"] == pytest.approx(4e-15, rel=1e-9)
    assert outp["vcb"] == pytest.approx(3e-15, rel=1e-9)
    assert outp["xp"] == pytest.approx(0.25e-15, rel=1e-9)

    outn = pad_capacitance.split(capacitors, "OUTN")
    assert sorted(outn) == ["gnd", "net_38_22_5", "vcb"]
    assert outn["gnd"] == pytest.approx(2.5e-15, rel=1e-9)
    assert outn["vcb"] == pytest.approx(1e-15, rel=1e-9)
    assert outn["net_38_22_5"] == pytest.approx(0.3e-15, rel=1e-9)


def test_totals_and_difference_in_both_orders(capsys):
    totals = pad_capacitance.main([GOOD])
    assert totals["outp"] == pytest.approx(7.25e-15, rel=1e-9)
    assert totals["outn"] == pytest.approx(3.8e-15, rel=1e-9)
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "outp: 7.25 fF"
    assert printed[1].split() == ["gnd", "4.00"]
    assert "outn: 3.80 fF" in printed
    assert printed[-2].split() == ["net_38_22_5", "0.30", "(floating)"]
    assert printed[-1] == "outp - outn: +3.45 fF"

    pad_capacitance.main([GOOD, "outn", "outp"])
    assert capsys.readouterr().out.splitlines()[-1] == "outn - outp: -3.45 fF"


@pytest.mark.parametrize("arguments, message", [
    ([CASES + "pad_capacitance_missing.spice"], "cannot read"),
    ([GOOD, "outp", "nonet"], "net nonet has no capacitor"),
    ([GOOD, "--cell", "tx_slice"], "no subcircuit tx_slice"),
    ([CASES + "pad_capacitance_garbled.spice"], "pad_capacitance_garbled.spice:9: cannot read"),
    ([CASES + "pad_capacitance_open.spice"], "has no .ends"),
])
def test_bad_input_fails(arguments, message):
    with pytest.raises(SystemExit) as failure:
        pad_capacitance.main(arguments)
    assert message in str(failure.value.code)


def test_failure_exits_nonzero_with_plain_message():
    run = subprocess.run([sys.executable, "layout/pad_capacitance.py", CASES + "pad_capacitance_garbled.spice"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "Traceback" not in run.stderr and "2,5e-15" in run.stderr
