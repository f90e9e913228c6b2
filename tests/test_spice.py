from pathlib import Path

from conftest import ROOT
from solvesense import spice
from solvesense.design import load_design


def test_schematic_header_names_the_corner_supply_and_netlists(tmp_path):
    kit = load_design(ROOT / "design/cdet_sky130.toml")["kit"]
    lines = spice.schematic_header(kit, [tmp_path / "cdet.spice", "rca8.spice"], "ff").splitlines()
    assert lines[0].startswith(".lib ") and lines[0].endswith(" ff")
    assert lines[1] == ".param vdd=0.4"
    # a relative netlist is included by its whole path, so the deck runs from any folder
    assert lines[2:] == [f".include {tmp_path / 'cdet.spice'}", f".include {Path('rca8.spice').resolve()}"]
