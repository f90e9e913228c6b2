import re

import numpy as np
import pytest

from solvesense import spice
from solvesense.bench import LOADS, deck, load_node
from solvesense.design import load_design
from solvesense.measure import read_columns, settle
from solvesense.measure.timing import measure

from conftest import ROOT, built, need_tool

VDD = 0.4
SEQUENCE = [(0x00, 0x00), (0x00, 0x00), (0xFF, 0x01)]


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    """The rising full carry through cdet and rca8 (schematics, tt), as the vectors bench simulates it."""
    need_tool("ngspice")
    folder = tmp_path_factory.mktemp("meas")
    cdet = load_design(ROOT / "design" / "cdet_sky130.toml")
    rca8 = load_design(ROOT / "design" / "rca8_sky130.toml")
    trig = cdet["trigger"]
    text, nodes, edges, stop = deck("full carry", SEQUENCE, 10000.0, trig["width_ns"]["tt"], 20.0, rca8,
                                    trig_delay_ns=trig["delay_ns"]["tt"])
    header = spice.model_header(rca8["kit"]) + ".param vdd=0.4\n"
    header += built("sky130/cdet.spice").read_text() + built("sky130/rca8.spice").read_text()
    spice.run(header + text, folder, "bench.sp")
    table = np.array(read_columns(folder / "wave.txt", len(nodes) + 1))
    time = table[:, 0] * 1e9
    waves = {node: table[:, index + 1] for index, node in enumerate(nodes)}
    return header + text, folder, time, waves, edges, stop


def test_full_carry_against_ngspice_meas(transient):
    text, folder, time, waves, edges, stop = transient
    rows = measure(time, waves, edges, stop, SEQUENCE, VDD)
    row = rows[-1]
    assert row["settled"] and row["t_req"] is not None

    # SECOND SIMULATION
    # the same deck, measured by ngspice itself: last crossing of each load output, last rise of REQ;
    # S0 of 0 + 0 to FF + 01 stays low and has no crossing to measure
    assert not settle.crossings(time, waves["ls0"], VDD / 2, edges[0], stop)
    moving = LOADS[1:]
    lines = [f"meas tran c_{name.lower()} when v({load_node(name)})=0.2 cross=LAST" for name in moving]
    lines += ["meas tran r_req when v(req)=0.2 rise=LAST"]
    lines += [f'echo "c_{name.lower()} = $&c_{name.lower()}"' for name in moving]
    lines += ['echo "r_req = $&r_req"']
    second = text.replace("wrdata wave.txt", "\n".join(lines) + "\n* wrdata wave.txt")
    output = spice.run(second, folder / "meas", "meas.sp")
    found = {key: float(value) * 1e9 for key, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    t_comp = max(found[f"c_{name.lower()}"] for name in moving) - edges[-1]
    t_req = found["r_req"] - edges[-1]
    assert t_comp > 1000.0
    assert row["t_comp"] == pytest.approx(t_comp, rel=0.01, abs=2.0)
    assert row["t_req"] == pytest.approx(t_req, rel=0.01, abs=2.0)
