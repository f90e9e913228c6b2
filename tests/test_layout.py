from solvesense.design import load_design
from solvesense.layout.devices import LIBNAME, mim_cell, mos_cell, read_pins
import re

from solvesense.topology import placed

from conftest import ROOT, built


def test_pins_of_each_generated_device():
    design = load_design(ROOT / "design" / "cdet_sky130.toml")
    for mos in placed(design["mos"]):
        size = design["mos"][mos.role]
        info = read_pins(built(f"sky130/devlib/{LIBNAME}_{mos_cell(mos.type, size)}.gds"))
        assert len(info["gate"]) == size["nf"]
        assert len(info["sd"]) == size["nf"] + 1
        assert len(info["bulk"]) == 1
        xs = [box[0] for box in info["sd"]]
        assert xs == sorted(xs)
    for size in design["cap"].values():
        info = read_pins(built(f"sky130/devlib/{LIBNAME}_{mim_cell(size)}.gds"))
        top, bottom = info["top"][0], info["bottom"][0]
        assert bottom[0] < top[0] and top[2] < bottom[2]


def test_bypass_is_drawn_and_a_left_out_bleeder_is_not(tmp_path):
    from solvesense.layout.cdet import generate
    text = (ROOT / "design" / "cdet_sky130.toml").read_text()
    text = re.sub(r"\[mos\.mbleed\]\n(\w+ = \S+\n)+", "", text) + "\n[mos.mbypass]\nw = 1\nl = 0.35\nnf = 2\n"
    path = tmp_path / "bypass.toml"
    path.write_text(text)
    design = load_design(path)
    gds = generate(design, tmp_path / "build")
    assert gds.is_file()
    magic = (tmp_path / "build" / "magic").glob("*")
    script = "".join(item.read_text() for item in magic if item.is_file() and item.suffix in (".tcl", ""))
    assert "Imbypass" in script and "Imbleed" not in script
