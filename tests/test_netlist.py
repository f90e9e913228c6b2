import re

import pytest

from solvesense.design import load_design
from solvesense.netlist import cdet_subckt, diffusion
from solvesense.topology import CAPS, MOS, PORTS, PROBED

from conftest import ROOT


@pytest.fixture(scope="module")
def subckt():
    return cdet_subckt(load_design(ROOT / "design" / "cdet_sky130.toml"))


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]


def test_ports_in_order(subckt):
    assert subckt.splitlines()[0] == ".subckt cdet " + " ".join(PORTS)


def test_inner_nets_named(subckt):
    nets = set()
    for line in body(subckt):
        nets.update(line.split()[1:5])
    for name in PROBED:
        assert name in nets


def test_one_instance_a_finger_and_no_multiplier(subckt):
    design = load_design(ROOT / "design" / "cdet_sky130.toml")
    for mos in MOS:
        lines = [line for line in body(subckt) if line.startswith(f"X{mos.role}_")]
        assert len(lines) == design["mos"].get(mos.role, {"nf": 0})["nf"]
    assert not re.search(r"\bm\s*=", subckt)


def test_a_left_out_bleeder_writes_no_line_and_a_bypass_its_fingers(tmp_path):
    text = (ROOT / "design" / "cdet_sky130.toml").read_text()
    text = re.sub(r"\[mos\.mbleed\]\n(\w+ = \S+\n)+", "", text) + "\n[mos.mbypass]\nw = 1\nl = 0.35\nnf = 2\n"
    path = tmp_path / "cdet.toml"
    path.write_text(text)
    lines = body(cdet_subckt(load_design(path)))
    assert not [line for line in lines if line.startswith("Xmbleed")]
    bypass = [line.split()[1:5] for line in lines if line.startswith("Xmbypass_")]
    assert bypass == [["VLOG", "buf_n", "VDD", "VDD"]] * 2


def test_only_kit_devices(subckt):
    kit = load_design(ROOT / "design" / "cdet_sky130.toml")["kit"]
    models = {kit["device"][kind]["model"] for kind in ("pmos", "nmos", "mim")}
    for line in body(subckt):
        assert line[0] == "X", f"ideal element in the block: {line}"
        assert any(model in line.split() for model in models)


def test_mim_top_plate_first(subckt):
    for cap in CAPS:
        line = next(line for line in body(subckt) if line.startswith(f"X{cap.role} "))
        assert line.split()[1:3] == [cap.top, cap.bottom]


@pytest.mark.parametrize("nf", [1, 2, 3, 4])
def test_diffusion_adds_up_to_the_drawn_strips(nf):
    w, length = 4.0, 0.29
    fingers = [diffusion(w, nf, finger, length) for finger in range(nf)]
    total = sum(finger["ad"] + finger["as"] for finger in fingers)
    assert total == pytest.approx((nf + 1) * w * length)
    # an outer strip is whole, a shared one is halved
    assert fingers[0]["as"] == pytest.approx(w * length)
    if nf > 1:
        assert fingers[0]["ad"] == pytest.approx(w * length / 2)
