import pytest

from benches import design, stage
from benches.sim import ROOT, SimError

STAGE_TEXT = ".subckt output_stage mp mn tp tn tmain ttap outp outn ibq vcc gnd\nr1 outp vcc 50\n.ends\n"


def included(path):
    return [line.split(maxsplit=1)[1] for line in path.read_text().splitlines()]


def schematic(name):
    return str((ROOT / "circuits" / f"{name}.sp").resolve())


# NETLISTS AS SIGNOFF AND THE DESIGN RUNS GIVE THEM

def test_stage_alone_gets_every_neighbour_from_circuits(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* output_stage\n" + STAGE_TEXT)
    path = stage.stage_netlist(cells, tmp_path)
    assert included(path) == [str(cells)] + [schematic(name) for name in stage.NEIGHBOURS]


def test_design_netlist_is_taken_whole(tmp_path):
    cells = tmp_path / "netlist.spice"
    cells.write_text(design.netlist())
    assert included(stage.stage_netlist(cells, tmp_path)) == [str(cells)]


def test_extracted_stage_in_the_design_netlist(tmp_path):
    extracted = tmp_path / "output_stage.spice"
    extracted.write_text(STAGE_TEXT)
    cells = tmp_path / "netlist.spice"
    cells.write_text(design.netlist(extracted))
    path = stage.stage_netlist(cells, tmp_path)
    assert stage.definitions(path)["output_stage"] == [extracted.resolve()]


def test_relative_include_and_upper_case(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "stage.spice").write_text(STAGE_TEXT.upper())
    cells = tmp_path / "cells.spice"
    cells.write_text(".INCLUDE 'parts/stage.spice'\n")
    found = stage.definitions(cells)
    assert found == {"output_stage": [(tmp_path / "parts" / "stage.spice").resolve()]}


# NETLISTS THAT MUST FAIL

def test_missing_stage_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt output_stages a b\n.ends\n* .subckt output_stage in a comment\n")
    with pytest.raises(SimError, match="0 times"):
        stage.stage_netlist(cells, tmp_path)


def test_stage_defined_twice_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(STAGE_TEXT + STAGE_TEXT)
    with pytest.raises(SimError, match="2 times"):
        stage.stage_netlist(cells, tmp_path)
    cells.write_text(STAGE_TEXT + f".include {schematic('output_stage')}\n")
    with pytest.raises(SimError, match="2 times"):
        stage.stage_netlist(cells, tmp_path)


def test_a_neighbour_other_than_its_schematic_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(STAGE_TEXT + ".subckt predriver inp inn outp outn ibq vcc gnd\n.ends\n")
    with pytest.raises(SimError, match="predriver is defined 2 times"):
        stage.stage_netlist(cells, tmp_path)


def test_missing_or_looping_files_fail(tmp_path):
    with pytest.raises(SimError, match="missing"):
        stage.stage_netlist(tmp_path / "absent.spice", tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(STAGE_TEXT + ".include absent.spice\n")
    with pytest.raises(SimError, match="missing"):
        stage.stage_netlist(cells, tmp_path)
    cells.write_text(STAGE_TEXT + ".include cells.spice\n")
    with pytest.raises(SimError, match="includes itself"):
        stage.stage_netlist(cells, tmp_path)
