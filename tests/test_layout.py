from solvesense.design import load_design
from solvesense.layout.devices import LIBNAME, mim_cell, mos_cell, read_pins
from solvesense.topology import MOS

from conftest import ROOT, built


def test_pins_of_each_generated_device():
    design = load_design(ROOT / "design" / "cdet_sky130.toml")
    for mos in MOS:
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
