import pytest

from benches import design
from benches.sim import ROOT


def included(text):
    return [line.split(maxsplit=1)[1] for line in text.splitlines()]


def test_netlist_holds_every_leaf_schematic():
    paths = included(design.netlist())
    assert str(ROOT / "circuits" / "output_stage.sp") in paths
    assert str(ROOT / "circuits" / "predriver.sp") in paths
    assert not any(path.endswith(("ser_tree.sp", "tx_slice.sp")) for path in paths)


def test_extracted_stage_replaces_its_schematic(tmp_path):
    extracted = tmp_path / "output_stage.spice"
    extracted.write_text(".subckt output_stage a b\n.ends\n")
    plain = included(design.netlist())
    paths = included(design.netlist(extracted))
    assert len(paths) == len(plain)
    assert str(extracted) in paths
    assert str(ROOT / "circuits" / "output_stage.sp") not in paths
    assert [path for path in paths if path != str(extracted)] == [
        path for path in plain if not path.endswith("output_stage.sp")]


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        design.netlist(tmp_path / "output_stage.spice")


def test_option_passes_the_extraction_and_names_its_own_folder(monkeypatch):
    calls = []
    monkeypatch.setattr(design, "set_environment", lambda *args: calls.append(args))
    monkeypatch.setattr(design.runpy, "run_module", lambda *args, **kwargs: None)
    monkeypatch.setattr(design.sys, "argv", ["pytest"])
    design.main(["tt", "stage", "--extracted"])
    design.main(["tt", "stage"])
    (folder, _, stage_netlist), (plain_folder, _, plain_netlist) = [call[1:] for call in calls]
    assert folder.name == "stage-tt-extracted" and stage_netlist == design.EXTRACTED_STAGE
    assert plain_folder.name == "stage-tt" and plain_netlist is None
