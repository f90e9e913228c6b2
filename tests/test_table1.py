import subprocess
import sys

import pytest

from solvesense import table1
from solvesense.design import load_design, mim_capacitance_ff
from solvesense.measure import MeasureError

from conftest import ROOT, need_tool

PAPER = ROOT / "tests/fixtures/table1_paper.tsv"
HEADER = "ccouple_ff\tcload_ff\tgain_db\tbw_hz"


def table(tmp_path, *lines):
    path = tmp_path / "paper.tsv"
    path.write_text("\n".join(("# Table I",) + lines) + "\n")
    return path


# PAPER
def test_rows_are_at_their_own_labels():
    paper = table1.read_paper(PAPER)
    assert len(paper) == 18
    assert paper[(20.0, 5.0)] == {"gain_db": 16.0, "bw_hz": 568e3}
    assert paper[(20.0, 15.0)] == {"gain_db": 0.321, "bw_hz": 511e3}
    assert paper[(70.0, 10.0)] == {"gain_db": 12.7, "bw_hz": 196e3}
    assert paper[(270.0, 5.0)] == {"gain_db": None, "bw_hz": 111e3}
    assert paper[(270.0, 15.0)] == {"gain_db": 19.0, "bw_hz": 69.6e3}


@pytest.mark.parametrize("lines, message", [
    (("ccouple_ff\tcload_ff\tgain_db", "20\t5\t16"), "no column bw_hz"),
    ((HEADER, "20\t5\t1x6\t568000"), "is not a number"),
    ((HEADER, "20\tabsent\t16\t568000"), "is not a number"),
    ((HEADER, "20\t5\t16\t568000", "20\t5\t3.07\t528000"), "repeats Ccouple 20 fF, Cload 5 fF"),
    ((HEADER,), "holds no rows"),
    ((), "holds no table"),
    ((HEADER, "20\t5\t16"), "has 3 columns"),
])
def test_garbled_paper_fails(tmp_path, lines, message):
    with pytest.raises(MeasureError, match=message):
        table1.read_paper(table(tmp_path, *lines))


def test_missing_paper_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        table1.read_paper(tmp_path / "none.tsv")


# MIM
def test_mim_side_is_on_the_grid_and_nearest():
    kit = load_design(ROOT / "design/cdet_sky130.toml")["kit"]
    for capacitance in (20, 270):
        side, used = table1.mim_side(kit, capacitance)
        assert round(side / kit["grid_um"]) * kit["grid_um"] == pytest.approx(side)
        assert used == mim_capacitance_ff(kit, side, side)
        for other in (side - kit["grid_um"], side + kit["grid_um"]):
            assert abs(used - capacitance) <= abs(mim_capacitance_ff(kit, other, other) - capacitance)


def test_cload_reaches_the_model():
    design = load_design(ROOT / "design/cdet_sky130.toml")
    light = table1.model_point(design, 11.0, (250, 5.0))
    heavy = table1.model_point(design, 11.0, (250, 15.0))
    assert heavy["gain_db"] < light["gain_db"] and heavy["bw_hz"] < light["bw_hz"]
    # the design's own wiring stays beside the added load
    point = table1.point_design(design, 11.0, 5.0)
    assert point["wiring"]["amp_out_ff"] == pytest.approx(design["wiring"]["amp_out_ff"] + 5.0)


# TREND
@pytest.mark.parametrize("values, expected", [
    ([3.0, 2.0, 1.0], True), ([1.0, 2.0], False), ([2.0, 1.0], True), ([2.0, 3.0, 1.0], False),
    ([2.0, 2.0], False), ([None, 2.0, 1.0], True), ([None, 1.0], None),
])
def test_falls(values, expected):
    assert table1.falls(values) is expected


def points(gains, widths):
    return {(ccouple, load): {"gain_db": gain, "bw_hz": width}
            for ccouple, rows in zip((20.0, 270.0), zip(gains, widths))
            for load, gain, width in zip((5.0, 10.0, 15.0), *rows)}


def study():
    return {
        "paper": points(([16.0, 3.07, 0.321], [None, 20.6, 19.0]), ([568e3, 528e3, 511e3], [111e3, 81.6e3, 69.6e3])),
        "model": points(([10.0, 9.0, 8.0], [20.0, 19.0, 18.0]), ([200e3, 180e3, 150e3], [100e3, 90e3, 80e3])),
        "ngspice": points(([11.0, 10.5, 10.0], [21.0, 20.0, 20.5]), ([210e3, 190e3, 170e3], [110e3, 99e3, 88e3])),
        "sides": {20.0: (3.01, 19.97), 270.0: (11.47, 270.05)},
        "mim_ff": 248.6, "ccouple_wiring_ff": 12.1, "amp_out_ff": 37.7,
    }


def row(text, *first):
    line = next(line for line in text.splitlines() if line.startswith("| " + " | ".join(first) + " |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_report_trend_by_hand():
    text = table1.report(study(), "python -m solvesense table1 x")
    assert text.splitlines()[2].startswith("Written by `python -m solvesense table1 x`")
    assert "gates nothing" in text.splitlines()[2]
    assert "no figure for Ccouple 270 fF at Cload 5 fF" in text and "skipped" in text

    # the paper at 20 fF: 16 - 0.321 dB and 511k / 568k
    paper = row(text, "20", "paper")
    assert paper[3] == "15.68" and paper[5] == f"{511 / 568:.3f}"
    assert row(text, "270", "paper")[2:4] == ["absent", "absent"]
    assert row(text, "270", "paper")[5] == f"{69.6 / 111:.3f}"

    # the means leave 270 fF out of the gain drop and keep it in the bandwidth ratio
    means = row(text, "model")
    assert means[2] == "2.00" and means[4] == f"{(150 / 200 + 80 / 100) / 2:.3f}"
    assert row(text, "paper")[2] == f"{16 - 0.321:.2f}"
    assert "The mean gain drops to 10 and 15 fF leave out Ccouple 270 fF." in text

    # ngspice's gain rises from 10 to 15 fF at 270 fF
    assert row(text, "270", "ngspice")[6:] == ["no", "yes"]
    assert "- ngspice: gain does not fall at Ccouple 270 fF, and bandwidth falls at every Ccouple." in text
    assert "- paper: gain falls at every Ccouple, and bandwidth falls at every Ccouple." in text


def test_a_sweep_without_a_band_fails():
    with pytest.raises(MeasureError, match="Ccouple 20 fF, Cload 5 fF, ngspice: the gain does not fall"):
        table1._band([1e3, 1e4, 1e5, 1e6], [1.0, 1.0, 1.0, 0.1], (20.0, 5.0))


# CLI AND NGSPICE
def test_cli_fails_on_a_missing_paper(tmp_path):
    output = tmp_path / "table1.md"
    result = subprocess.run([sys.executable, "-m", "solvesense", "table1", "design/cdet_sky130.toml",
                             "--paper", str(tmp_path / "none.tsv"), "-f", str(tmp_path / "runs"),
                             "-o", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "not found" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not output.exists()


def test_one_point_on_the_schematic(tmp_path):
    need_tool("ngspice")
    design = load_design(ROOT / "design/cdet_sky130.toml")
    side, _ = table1.mim_side(design["kit"], 270)
    light = table1.spice_point(design, side, (270.0, 5.0), tmp_path / "light")
    heavy = table1.spice_point(design, side, (270.0, 15.0), tmp_path / "heavy")
    assert "Cload amp_out VSS 15f\n.ends cdet" in (tmp_path / "heavy/cdet.spice").read_text()
    assert heavy["gain_db"] < light["gain_db"] and heavy["bw_hz"] < light["bw_hz"]
