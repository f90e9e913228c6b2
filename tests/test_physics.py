import math

import numpy as np
import pytest

from solvesense import physics, spice
from solvesense.design import load_design
from solvesense.measure import read_columns
from solvesense.band import band

from conftest import ROOT, built, need_tool


def test_monostable_width_reduces_to_069_cr():
    c, r = 50e-15, 20e6
    width = physics.monostable_width(c, r, ron=r * 1e-6, vdd=0.4, vth=0.2)
    assert width == pytest.approx(0.693 * c * r, rel=1e-3)
    assert physics.monostable_width_simple(c, r) == pytest.approx(width, rel=1e-3)


def test_weak_inversion_slope_and_saturation():
    fit = {"n": 1.5, "is_na": 100.0, "vt0": 0.45, "sigma": 0.0}
    one = physics.drain_current(fit, 1, 1, 0.20, 0.2)
    assert physics.drain_current(fit, 1, 1, 0.20 + 1.5 * physics.UT * math.log(10), 0.2) == pytest.approx(10 * one)
    assert physics.drain_current(fit, 2, 1, 0.20, 0.2) == pytest.approx(2 * one)
    assert physics.drain_current(fit, 1, 1, 0.20, 0.0) == 0.0


def test_bandpass_asymptotes():
    response = physics.bandpass([1.0, 1e12], 200e-15, 1e6, 50e-15, 20.0, 1e8, 10e-15)
    low, high = np.abs(response)
    assert low == pytest.approx(2 * math.pi * 200e-15 * 1e6 * 20.0, rel=1e-3)
    assert high < 1e-3


def test_pelgrom_sigma_halves_with_four_times_the_area():
    assert physics.pelgrom_sigma(10.0, 1, 1) == pytest.approx(2 * physics.pelgrom_sigma(10.0, 2, 2))


def run_bench(name, folder):
    """A committed bench deck on the schematic at tt; returns the design and ngspice's output."""
    need_tool("ngspice")
    design = load_design(ROOT / "design" / "cdet_sky130.toml")
    bench = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    deck = f"* {name} bench on the schematic\n" + spice.model_header(design["kit"]) + ".param vdd=0.4\n"
    deck += built("sky130/cdet.spice").read_text() + built("sky130/rca8.spice").read_text() + bench
    return design, spice.run(deck, folder, f"{name}.sp")


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The ac bench on the schematic at tt, through the same measurement as sign-off."""
    folder = tmp_path_factory.mktemp("ac")
    design, _ = run_bench("ac", folder)
    rows = read_columns(folder / "ac.txt", 2)
    return design, band([row[0] for row in rows], [row[1] for row in rows])


def test_equation_3_against_the_simulated_gain(simulated):
    design, figures = simulated
    predicted = physics.amplifier_band(design)
    ratio = 10 ** ((predicted["gain_db"] - figures["gain_db"]) / 20)
    # the ratio was 0.94 when written; a factor of 2 either way leaves this band
    assert 0.6667 < ratio < 1.5


def test_equation_3_against_the_simulated_band(simulated):
    design, figures = simulated
    predicted = physics.amplifier_band(design)
    ratio = predicted["bw_hz"] / figures["bw_hz"]
    # the ratio was 0.70 when written; 1.4 and 0.35 both fall outside
    assert 0.5 < ratio < 1.2
    assert predicted["f_low_hz"] < figures["f_peak_hz"] < predicted["f_high_hz"]
    assert figures["f_low_hz"] < predicted["f_peak_hz"] < figures["f_high_hz"]


# nfet_01v8_lvt at W = 1 um and VGS = VDS = 0.4 V, tt, 27 C, from the Devices table of the plan
NFET_LVT_NA_PER_UM = {0.15: 12.0, 0.35: 25.0, 0.5: 30.0, 1.0: 31.0, 2.0: 30.0}


def test_iq_bench_against_the_hand_bias(tmp_path):
    """iq_na is the supply current less the adder's: the amplifier's two branches and the sensor's bleeder."""
    design, output = run_bench("iq", tmp_path)
    iq = float(next(line for line in output.splitlines() if line.startswith("iq_na = ")).split()[2])
    bleeder = design["mos"]["mbleed"]
    hand = physics.amplifier(design)["bias_a"] * 1e9
    hand += NFET_LVT_NA_PER_UM[bleeder["l"]] * bleeder["w"] * bleeder["nf"]
    # the adder's own leakage is under 2 nA; a swapped sign, or the bleeder or an amplifier branch
    # left out, falls outside this band
    assert 0.75 * hand < iq < 1.25 * hand
