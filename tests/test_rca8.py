import re

import numpy as np
import pytest

from solvesense import spice
from solvesense.bench import LOADS, deck, expected, load_node
from solvesense.design import DesignError, load_design, parse_design
from solvesense.measure import read_columns, settle
from solvesense.netlist import rca8_subckt
from solvesense.topology import FULL_ADDER

from conftest import ROOT, built, need_tool

VDD = 0.4
# the full carry in both directions among them
PAIRS = [(0x00, 0x00), (0xFF, 0x01), (0xFF, 0x00), (0x5A, 0x3C), (0x80, 0x80), (0x01, 0xFF), (0x00, 0x00)]


@pytest.fixture(scope="module")
def rca8():
    return load_design(ROOT / "design" / "rca8_sky130.toml")


def test_mirror_adder_has_28_transistors(rca8):
    text = rca8_subckt(rca8)
    cell = text.split(".ends rca8_fa")[0]
    devices = [line for line in cell.splitlines() if line.startswith("X")]
    assert len(FULL_ADDER) == 28
    assert len(devices) == 28 * max(size["nf"] for size in rca8["mos"].values())
    assert not re.search(r"\bm\s*=", text)
    assert len(re.findall(r"^Xfa\d ", text, re.M)) == 8


def test_balanced_gate_lengths(rca8):
    for role, size in rca8["mos"].items():
        if role.endswith("_n"):
            assert size["l"] >= 0.5, role


def test_rca8_design_missing_group():
    text = (ROOT / "design" / "rca8_sky130.toml").read_text()
    import tomllib
    data = tomllib.loads(text)
    del data["mos"]["sum_n"]
    with pytest.raises(DesignError, match="sum_n: no sizes given"):
        parse_design(data)


def test_sums_of_the_schematic(tmp_path, rca8):
    need_tool("ngspice")
    period, step = 8000.0, 40.0
    text, nodes, edges, stop = deck("rca8 sums", PAIRS, period, 0.0, step, rca8, detector=False)
    text = spice.model_header(rca8["kit"]) + ".param vdd=0.4\n" + built("sky130/rca8.spice").read_text() + text
    spice.run(text, tmp_path, "rca8.sp")
    table = np.array(read_columns(tmp_path / "wave.txt", len(nodes) + 1))
    time = table[:, 0] * 1e9
    loads = [table[:, nodes.index(load_node(name)) + 1] for name in LOADS]
    levels = expected(PAIRS)
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else stop
        t_comp, settled = settle.settling(time, loads, levels[index], edge, end, VDD)
        assert settled, f"{PAIRS[index][0]:02X} + {PAIRS[index][1]:02X} did not give its sum"
        if index in (1, 2, 5):
            # a full ripple crosses S0 to S7 in turn, far later than one bit
            assert t_comp > 1000.0
