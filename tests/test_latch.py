"""trig_min_ns against a second simulation: the shortest trigger that still latches the monostable."""

import numpy as np
import pytest

from solvesense import spice
from solvesense.design import load_design
from solvesense.measure import read_columns, settle
from solvesense.measure.handshake import LATCH_PROBE

from conftest import ROOT, built, need_tool

VDD = 0.4
RISE_NS = 1000.0
EDGE_NS = 5.0


def pulse_run(folder, header, width_ns):
    """cdet with an idle stand-in load on VLOG and one trigger of width_ns (flat top); returns time and waves."""
    fall = RISE_NS + EDGE_NS + width_ns
    # a trigger with no flat top is a triangle, since two points at one time are a fault of the deck
    top = f"{fall}n {{vdd}} " if width_ns > 0 else ""
    text = "\n".join([
        "* one trigger", "vdd vdd 0 {vdd}", "xdut vdd 0 vlog trig req cdet",
        "vsense vlog vlog_load 0", "iload vlog_load 0 1n", "cload vlog_load 0 1p",
        f"vtrig trig 0 pwl(0 0 {RISE_NS}n 0 {RISE_NS + EDGE_NS}n {{vdd}} {top}{fall + EDGE_NS}n 0)",
        ".control", "set wr_singlescale", "tran 1n 5u 0 2n",
        f"wrdata wave.txt v(req) v(trig) v(xdut.{LATCH_PROBE})", ".endc", ".end", ""])
    spice.run(header + text, folder, "pulse.sp")
    table = np.array(read_columns(folder / "wave.txt", 4))
    return table[:, 0] * 1e9, {"req": table[:, 1], "trig": table[:, 2], LATCH_PROBE: table[:, 3]}


def latched(time, waves):
    """REQ rises more than 200 ns after TRIG falls: the pulse outlasted the trigger."""
    trig_fall = [at for at, rising in settle.crossings(time, waves["trig"], VDD / 2, 0, time[-1]) if not rising][0]
    rises = [at for at, rising in settle.crossings(time, waves["req"], VDD / 2, RISE_NS, time[-1]) if rising]
    return bool(rises) and rises[0] > trig_fall + 200.0


def test_latch_time_against_the_shortest_trigger(tmp_path):
    need_tool("ngspice")
    design = load_design(ROOT / "design" / "cdet_sky130.toml")
    header = spice.model_header(design["kit"]) + ".param vdd=0.4\n" + built("sky130/cdet.spice").read_text()

    # THE MEASURED LATCH TIME
    # the handshake bench's definition: TRIG's 50 % rise to mono_n3's 50 % rise, under a full trigger
    time, waves = pulse_run(tmp_path / "full", header, 300.0)
    assert latched(time, waves)
    trig_rise = settle.crossings(time, waves["trig"], VDD / 2, 0, time[-1])[0][0]
    latch = [at for at, rising in settle.crossings(time, waves[LATCH_PROBE], VDD / 2, trig_rise, time[-1])
             if rising][0] - trig_rise

    # SECOND SIMULATION
    # bisection of the flat top between a trigger that does not latch and one that does, to 1 ns
    low, high = 0.0, 300.0
    time, waves = pulse_run(tmp_path / "short", header, low)
    assert not latched(time, waves)
    runs = 0
    while high - low > 1.0:
        middle = (low + high) / 2
        time, waves = pulse_run(tmp_path / f"b{runs}", header, middle)
        low, high = (low, middle) if latched(time, waves) else (middle, high)
        runs += 1
    # the trigger's 50 % width is its flat top plus one edge
    shortest = high + EDGE_NS
    print(f"latch {latch:.1f} ns, shortest latching trigger {shortest:.1f} ns at 50 %")
    assert shortest == pytest.approx(latch, rel=0.35)
