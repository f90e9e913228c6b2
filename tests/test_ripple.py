import math
import subprocess

import pytest

from solvesense import ripple, spice
from solvesense.design import load_design
from solvesense.measure import MeasureError
from solvesense.netlist import write_netlist

from conftest import ROOT, need_tool


OUTPUT = "carry_ns = 1751\nripple_current_na = 22.6\nidle_current_na = 0.7926\n"


def test_figures_read():
    assert ripple.read_figures(OUTPUT, "t") == {"carry_ns": 1751.0, "ripple_current_na": 22.6,
                                                 "idle_current_na": 0.7926}


@pytest.mark.parametrize("old, new, message", [
    ("ripple_current_na = 22.6\n", "", "printed no ripple_current_na"),
    ("carry_ns = 1751", "carry_ns = x1", "carry_ns is not a number"),
    ("idle_current_na = 0.7926", "idle_current_na = 0", "must be a positive number"),
    ("carry_ns = 1751", "carry_ns = -1751", "must be a positive number"),
])
def test_missing_or_garbled_figures_fail(old, new, message):
    with pytest.raises(MeasureError, match=message):
        ripple.read_figures(OUTPUT.replace(old, new), "t")


def test_efold_by_hand():
    # a carry that doubles for each 40 mV of drop e-folds every 40 / ln 2 = 57.7 mV
    points = [(0.40, 1000.0), (0.36, 2000.0), (0.32, 4000.0)]
    assert ripple.efold_mv(points) == pytest.approx(40 / math.log(2))


def test_efold_does_not_hang_on_the_order_of_the_supplies():
    points = [(0.40, 1751.0), (0.38, 2156.0), (0.36, 2799.0)]
    assert ripple.efold_mv(points) == pytest.approx(ripple.efold_mv(points[::-1]))
    assert ripple.efold_mv(points) == pytest.approx(85.28, abs=0.05)


@pytest.mark.parametrize("points, message", [
    ([(0.40, 1000.0)], "at least two supplies"),
    ([(0.40, 1000.0), (0.40, 1200.0)], "at least two supplies"),
    ([(0.40, 1000.0), (0.36, 900.0)], "does not grow"),
    ([(0.40, 1000.0), (0.36, 0.0)], "must be positive"),
])
def test_efold_refuses_bad_points(points, message):
    with pytest.raises(MeasureError, match=message):
        ripple.efold_mv(points)


def test_deck_puts_the_adder_alone_on_the_swept_supply(tmp_path):
    design = load_design(ROOT / "design" / "rca8_sky130.toml")
    deck = ripple.ripple_deck(tmp_path / "rca8.spice", design, "ff", 0.38)
    assert "vlog vlog 0 0.38" in deck and "vdd vdd 0 0.4" in deck
    assert " cout vlog 0 rca8" in deck
    # signoff's ff header, with the low resistor and capacitor corner
    assert "parameters_fet_ff.spice" in deck and "res_low__cap_low.spice" in deck and ".lib " not in deck
    assert "xdb0 b0n b0 vdd 0 bench_inv" in deck


def test_a_cdet_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="not an rca8 design file"):
        ripple.run(ROOT / "design" / "cdet_sky130.toml", "tt", tmp_path)


# EXTRACTED LOAD

def test_a_netlist_without_rca8_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text("* not the adder\n.subckt rca8_fa A B CI S CO VDD VSS\n.ends\n")
    with pytest.raises(MeasureError, match="holds no rca8 subcircuit"):
        ripple.run(ROOT / "design" / "rca8_sky130.toml", "tt", tmp_path, netlist=netlist)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        ripple.run(ROOT / "design" / "rca8_sky130.toml", "tt", tmp_path, netlist=tmp_path / "absent.spice")


def test_extracted_adder_without_its_wiring_ripples_as_the_schematic(tmp_path):
    # a second simulation of the extraction: with its capacitors taken out, Magic's netlist must give the
    # schematic's full carry and currents, so that the extracted figures differ by the wiring alone
    need_tool("ngspice")
    need_tool("signoff")
    subprocess.run(["signoff", "extract", "signoff/cdet_sky130.toml", "rca8"], cwd=ROOT, check=True,
                   capture_output=True)
    text = (ROOT / "build" / "extracted" / "rca8.spice").read_text()
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(line for line in text.splitlines(keepends=True) if not line[:1] in "Cc"))
    design = load_design(ROOT / "design" / "rca8_sky130.toml")
    write_netlist(design, tmp_path / "rca8.spice")
    figures = {}
    for name, netlist in (("extracted", bare), ("schematic", tmp_path / "rca8.spice")):
        output = spice.run(ripple.ripple_deck(netlist, design, "tt", 0.4), tmp_path / name, "ripple.sp")
        figures[name] = ripple.read_figures(output, name)
    for key, value in figures["schematic"].items():
        assert figures["extracted"][key] == pytest.approx(value, rel=0.01), key


# SUPPLY CAPACITANCE

@pytest.mark.parametrize("text, message", [("", "printed no supply_cap_ff"), ("supply_cap_ff = x\n", "not a number"),
                                           ("supply_cap_ff = 0\n", "positive")])
def test_missing_or_garbled_capacitance_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        ripple.read_capacitance(text, "t")


def test_supply_capacitance_against_the_charge_of_a_step(tmp_path):
    """A second simulation: a 10 mV step of the adder's supply at rest, the charge it draws over 2 us less the
    rest current's, over the step. A factor of 2 or a lost 2 pi falls well outside."""
    need_tool("ngspice")
    design = load_design(ROOT / "design/rca8_sky130.toml")
    write_netlist(design, tmp_path / "rca8.spice")
    ac = ripple.read_capacitance(spice.run(ripple.capacitance_deck(tmp_path / "rca8.spice", design, "tt"),
                                           tmp_path / "ac", "cap.sp"), "ac")
    deck = ripple.capacitance_deck(tmp_path / "rca8.spice", design, "tt")
    deck = deck.replace("vlog vlog 0 dc 0.4 ac 1", "vlog vlog 0 pwl(0 0.4 10u 0.4 10.001u 0.41)")
    deck = deck.replace(f"ac lin 1 {ripple.CAP_HZ:g} {ripple.CAP_HZ:g}", "tran 1n 12u")
    deck = deck.replace('let cap = abs(imag(i(vlog))) / (2 * pi * 100000) * 1e15',
                        "meas tran q integ i(vlog) from=9.99u to=11.99u\n"
                        "meas tran i0 avg i(vlog) from=7.99u to=9.99u\n"
                        "let cap = -(q - i0 * 2u) / 0.01 * 1e15")
    assert "tran 1n 12u" in deck and "pwl(" in deck and "imag" not in deck
    step = ripple.read_capacitance(spice.run(deck, tmp_path / "step", "step.sp"), "step")
    print(f"supply capacitance: {ac:.1f} fF from the ac signal, {step:.1f} fF from the step")
    assert step == pytest.approx(ac, rel=0.15)
