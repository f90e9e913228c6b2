import re

import klayout.db as kdb
import pytest

from solvesense.layout import rca8
from solvesense.layout.devices import LayoutError
from solvesense.layout.row import left_edge
from solvesense.topology import FULL_ADDER, RCA8_PORTS

from conftest import ROOT, built


# TRACKS

def test_left_edge_shares_a_track_only_past_the_gap():
    assert left_edge({"a": (0, 1000), "b": (2000, 3000)}, 1000) == {"a": 0, "b": 0}
    assert left_edge({"a": (0, 1000), "b": (1995, 3000)}, 1000) == {"a": 0, "b": 1}


def test_left_edge_does_not_hang_on_the_order_of_the_nets():
    spans = {"a": (0, 5000), "b": (1000, 2000), "c": (3000, 4000), "d": (6000, 7000)}
    forward = left_edge(spans, 1000)
    backward = left_edge(dict(reversed(list(spans.items()))), 1000)
    assert forward == backward == {"a": 0, "b": 1, "c": 1, "d": 0}


def test_a_net_that_leaves_the_adder_keeps_its_own_track():
    pins = [(5000, 0, "VSS", "bottom"), (9000, 0, "VSS", "bottom"), (20000, 0, "x", "bottom")]
    tracks, spans = rca8._channel(pins, {"VSS": "left"}, 30000, [])
    assert spans["VSS"] == (0, 9000)
    assert tracks == {"VSS": 0, "x": 1}


def test_a_track_reaches_its_columns():
    pins = [(5000, 0, "CI", "middle"), (9000, 0, "CI", "middle")]
    _, spans = rca8._channel(pins, {}, 30000, [("CI", 12000), ("con", 2000)])
    assert spans == {"CI": (5000, 12000)}


def test_a_side_net_without_pins_fails():
    with pytest.raises(LayoutError, match="no pins of VSS"):
        rca8._channel([(5000, 0, "x", "bottom")], {"VSS": "left"}, 30000, [])


# ROWS

def _info(left, right, ring):
    return {"bbox": [left - 100, 0, right + 100, 100], "ring": [left, right, ring]}


def test_neighbours_share_their_guard_ring():
    info = {"n": _info(-1050, 1050, 170), "p": _info(-1050, 1050, 170)}
    xs = rca8._centres([("n", "p"), ("n", "p"), ("n", "p")], info)
    assert xs == [rca8.EDGE + 1050, rca8.EDGE + 1050 + 1930, rca8.EDGE + 1050 + 2 * 1930]


def test_different_devices_of_one_width_keep_the_row_gap():
    # a taller device's ring has its contacts elsewhere, so it shares no ring even at the same width
    info = {"n": _info(-1050, 1050, 170), "tall": _info(-1050, 1050, 170), "p": _info(-1050, 1050, 170)}
    xs = rca8._centres([("n", "p"), ("tall", "p")], info)
    assert xs[1] - xs[0] == 1150 + 1150 + rca8.ROW_GAP


def test_unequal_rings_keep_the_row_gap_in_both_orders():
    info = {"n": _info(-1050, 1050, 170), "wide": _info(-1500, 1500, 170), "p": _info(-1050, 1050, 170)}
    for columns in ([("n", "p"), ("wide", "p")], [("wide", "p"), ("n", "p")]):
        xs = rca8._centres(columns, info)
        assert xs[1] - xs[0] == 1150 + 1600 + rca8.ROW_GAP


def test_gate_lines_of_one_net_may_meet_and_others_keep_clear():
    assert rca8._clear([(0, 0, "A", "middle"), (0, 9, "A", "middle"), (400, 0, "B", "middle")])
    assert not rca8._clear([(0, 0, "A", "middle"), (0, 9, "B", "middle")])
    assert not rca8._clear([(0, 0, "A", "middle"), (395, 0, "B", "middle")])
    assert not rca8._clear([(395, 0, "B", "middle"), (0, 0, "A", "middle")])


def test_rows_name_every_device_once():
    names = sorted(rca8.ROWS["nmos"] + rca8.ROWS["pmos"])
    assert names == sorted(device.name for device in FULL_ADDER)
    types = {device.name: device.type for device in FULL_ADDER}
    assert all(types[name] == kind for kind, row in rca8.ROWS.items() for name in row)


def test_a_row_without_a_device_fails(monkeypatch, tmp_path):
    from solvesense.design import load_design
    monkeypatch.setitem(rca8.ROWS, "nmos", rca8.ROWS["nmos"][:-1])
    with pytest.raises(LayoutError, match="do not name every device"):
        rca8.generate(load_design(ROOT / "design" / "rca8_sky130.toml"), tmp_path)


# THE BUILT LAYOUT

@pytest.fixture(scope="module")
def layout():
    gds = kdb.Layout()
    gds.read(str(built("sky130/rca8.gds")))
    return gds


def test_eight_adders_stacked(layout):
    top = layout.top_cell()
    assert top.name == "rca8"
    adders = [inst for inst in top.each_inst() if inst.cell.name == "rca8_fa"]
    assert len(adders) == 8
    ys = sorted(inst.trans.disp.y for inst in adders)
    assert len(set(ys)) == 8 and len({inst.trans.disp.x for inst in adders}) == 1
    devices = [inst for inst in layout.cell("rca8_fa").each_inst()]
    assert len(devices) == len(FULL_ADDER)


def test_every_port_is_labelled_once_on_metal_in_the_top_cell(layout):
    top = layout.top_cell()
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, info.layer))
    names = [name for name, _ in labels]
    assert sorted(set(names)) == sorted(RCA8_PORTS)
    # Magic writes each port's text on the metal's label and pin layers
    assert all(layer == 69 for _, layer in labels)
    assert all(names.count(port) == names.count("VDD") for port in RCA8_PORTS)


def test_layout_script_names_no_kit_cell():
    script = (built("sky130/rca8/magic/run.tcl")).read_text()
    assert not re.search(r"sky130_fd_sc_", script)
