import klayout.db as kdb
import pytest

from solvesense import spice
from solvesense.design import load_design, mim_capacitance_ff
from solvesense.kits import load_kit
from solvesense.measure import MeasureError
from solvesense.measure.caps import between, couplings, find_capacitors, main, measure

from conftest import CASES, ROOT, built, need_tool

MIM = "sky130_fd_pr__cap_mim_m3_1"


def test_finds_the_mim_and_the_wiring_between_its_nets():
    found = find_capacitors((CASES / "caps_extracted.spice").read_text(), "cdet", MIM)
    couple = between(found, "amp_in", "VLOG")
    assert sorted(kind for kind, _, _ in couple) == ["c", "c", "mim"]
    assert sum(value for kind, _, value in couple if kind == "c") == pytest.approx(12.6646e-15)
    assert all("other" not in str(cap) for cap in found)
    assert len([cap for cap in found if cap[0] == "mim"]) == 2


def test_couplings_of_buf_n_add_up_in_both_node_orders():
    found = find_capacitors((CASES / "caps_extracted.spice").read_text(), "cdet", MIM)
    figures = couplings(found)
    assert figures["buf_n_amp_out_ff"] == pytest.approx(0.0368 + 0.02)
    # none is drawn between buf_n and amp_in in this netlist
    assert figures["buf_n_amp_in_ff"] == 0.0


def test_netlist_without_buf_n_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "caps_extracted.spice").read_text().splitlines()
                     if "buf_n" not in line)
    with pytest.raises(MeasureError, match="no net buf_n"):
        measure(text, "", MIM, tmp_path)


def test_garbled_value_fails():
    text = (CASES / "caps_extracted.spice").read_text().replace("1.16646e-14", "1.1q")
    with pytest.raises(MeasureError, match="cannot read the value"):
        find_capacitors(text, "cdet", MIM)


def test_multiplied_mim_fails():
    text = (CASES / "caps_extracted.spice").read_text().replace("l=11 w=11", "l=11 w=11 m=2")
    with pytest.raises(MeasureError, match="multiplied MIM"):
        find_capacitors(text, "cdet", MIM)


def test_missing_mim_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "caps_extracted.spice").read_text().splitlines()
                     if not line.startswith("X5"))
    with pytest.raises(MeasureError, match="no MIM capacitor between amp_in and VLOG"):
        measure(text, "", MIM, tmp_path)


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--kit", "sky130"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def drawn_capm(gds):
    """Width and length of each capm rectangle in the layout, in um."""
    layout = kdb.Layout()
    layout.read(str(gds))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(89, 44))).merged()
    return sorted((box.width() * layout.dbu, box.height() * layout.dbu) for box in (p.bbox() for p in region.each()))


def test_caps_figure_against_the_drawn_area_and_perimeter(tmp_path):
    """The simulated MIM equals 2 fF/um2 of area plus the model's perimeter term, from the drawn capm."""
    need_tool("ngspice")
    kit = load_kit("sky130")
    design = load_design(ROOT / "design" / "cdet_sky130.toml")
    figures = measure(built("sky130/cdet.spice").read_text(), spice.model_header(kit), MIM, tmp_path)
    shapes = drawn_capm(built("sky130/cdet.gds"))
    assert len(shapes) == 2
    device = kit["device"]["mim"]
    by_hand = {}
    for w, l in shapes:
        area, perimeter = w * l, 2 * (w + l)
        by_hand[round(w, 2)] = device["area_ff_um2"] * (area + device["dw_um"] * perimeter / 2 + device["dw_um"] ** 2)
    assert figures["ccouple_ff"] == pytest.approx(by_hand[design["cap"]["ccouple"]["w"]], rel=0.005)
    assert figures["cmono_ff"] == pytest.approx(by_hand[design["cap"]["cmono"]["w"]], rel=0.005)
    # the perimeter term is what sets the drawn size below the area-only value
    w = design["cap"]["ccouple"]["w"]
    assert mim_capacitance_ff(kit, w, w) > device["area_ff_um2"] * w * w + 5
