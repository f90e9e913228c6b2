import math

import pytest

from conftest import ROOT
from solvesense import request, size, wiring
from solvesense.design import load_design
from solvesense.measure import MeasureError
from solvesense.physics import UT, VDD

DESIGN = ROOT / "design/cdet_sky130.toml"
TARGETS = ROOT / "design/targets_sky130.toml"


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def caps():
    return wiring.read_view(ROOT / "design/cdet_sky130.wiring.toml")


# THE TERMS BY HAND

def test_inverter_delay_by_hand():
    # n UT / slope = 1.4 x 25.85 mV / 0.1 V/us = 361.9 ns; 10 fF x 0.1 V / (1 nA x 361.9 ns) = 2.763
    assert request.inverter_delay_ns(1.4, 1e5, 1e-9, 10.0, 0.1) == pytest.approx(
        1.4 * UT / 1e5 * math.log(1 + 10e-15 * 0.1 / (1e-9 * 1.4 * UT / 1e5)) * 1e9)
    assert request.inverter_delay_ns(1.4, 1e5, 1e-9, 10.0, 0.1) == pytest.approx(479.6, abs=0.5)


def test_ramp_of_a_constant_current_by_hand():
    # 100 fF over 0.2 V at 1 nA
    assert request.ramp_ns(100.0, 0.0, 0.2, lambda v: 1e-9) == pytest.approx(20000.0)


def test_ramp_of_the_committed_monostable_against_c_dv_over_i(design, caps):
    # mres stays in saturation over the ramp (VSD from 0.36 down to 0.13 V, 5 UT), where DIBL alone moves its
    # current: the ramp lies between C dV / I at the start and at the switching point, near their mean
    terms = request.idle_request(design, caps, "tt")
    charge = (terms["cmono_ff"] + terms["mono_n2_ff"]) * 1e-15 * (terms["switch_v"] - terms["start_v"])
    first = request.current(design, "mres", VDD - terms["amp_out_v"], VDD - terms["start_v"], "tt")
    last = terms["mres_na"] * 1e-9
    assert first > last
    assert charge / first * 1e9 < terms["ramp_ns"] < charge / last * 1e9
    assert terms["ramp_ns"] == pytest.approx(charge * (1 / first + 1 / last) / 2 * 1e9, rel=0.05)
    assert terms["start_v"] == pytest.approx(VDD * terms["mono_n2_ff"] / (terms["cmono_ff"] + terms["mono_n2_ff"]))


def test_idle_request_is_the_sum_of_its_terms_and_faster_at_ff(design, caps):
    tt = request.idle_request(design, caps, "tt", "nom")
    ff = request.idle_request(design, caps, "ff", "low")
    parts = ("delay_ns", "set_ns", "ramp_ns", "minv_ns", "nor_ns", "buf1_ns", "buf2_ns")
    assert tt["idle_ns"] == pytest.approx(sum(tt[key] for key in parts))
    assert ff["idle_ns"] < tt["idle_ns"] / 2
    # the low capacitor corner gives the MIM 1.78 fF/um2 and a 0.055 um bias: 115.5 fF at 8 um
    assert ff["cmono_ff"] - caps[("mono_n1", "mono_n2")] == pytest.approx(1.78 * 8.055 ** 2)
    assert tt["cmono_ff"] - caps[("mono_n1", "mono_n2")] == pytest.approx(2.0 * 8.15 ** 2)


def test_the_wiring_lengthens_the_idle_request(design, caps):
    bare = request.idle_request(design, {}, "tt")
    wired = request.idle_request(design, caps, "tt")
    # the review measured 540 to 700 ns from the monostable's and the buffer's wiring; the model gives some hundreds
    assert 200 < wired["idle_ns"] - bare["idle_ns"] < 1000


@pytest.mark.parametrize("dip_mv, share", [(0.0, math.log(10)), (1e-3, math.log(10)),
                                           (35.0, None)])
def test_recovery_share_of_tau(design, caps, dip_mv, share):
    load = size.read_targets(TARGETS)["load"]
    figures = request.vlog_recovery(design, caps, load, "tt", "nom", dip_mv)
    if share is None:
        x0 = dip_mv * 1e-3 / (figures["tau_ns"] * 1e-9 * figures["standing_na"] * 1e-9
                               / (figures["vlog_ff"] * 1e-15))
        share = math.log((1 - math.exp(-x0)) / (1 - math.exp(-0.1 * x0)))
        assert share < math.log(10)
    assert figures["recovery_ns"] == pytest.approx(figures["tau_ns"] * share, rel=1e-3)


def test_vlog_time_constant_by_hand(design, caps):
    load = size.read_targets(TARGETS)["load"]
    figures = request.vlog_recovery(design, caps, load, "tt")
    n = request._fit(design, "sensor", "tt")["n"]
    assert figures["tau_ns"] == pytest.approx(figures["vlog_ff"] * 1e-15 * n * UT / (figures["standing_na"] * 1e-9)
                                              * 1e9)
    # the adder's supply capacitance is the largest part, and Ccouple counts in series with amp_in
    assert load["supply_cap_ff"] < figures["vlog_ff"] < load["supply_cap_ff"] + 400
    assert figures["standing_na"] == pytest.approx(load["idle_current_na"] + figures["bleed_na"])


# THE REQUEST OF A COMPUTATION

TERMS = {"idle_ns": 3000.0, "ramp_ns": 2500.0}


@pytest.mark.parametrize("t_comp, expected", [
    (0.0, 3000.0),
    # held 1000 + 500 ns at a tenth: 150 ns of the ramp done, 2350 ns left after it
    (1000.0, 500.0 + 1500.0 + 2350.0),
    # held 30000 ns at a tenth would finish the ramp at 25000 ns: the Request ends early
    (29500.0, 500.0 + 25000.0),
])
def test_request_of_a_computation_by_hand(t_comp, expected):
    assert request.request_of(t_comp, TERMS, 0.1, 500.0) == pytest.approx(expected)


def test_request_line_through_two_points():
    slope, intercept = request.request_line([1000.0, 2000.0], TERMS, 0.1, 500.0)
    assert slope == pytest.approx(0.9) and intercept == pytest.approx(500.0 + 500.0 * 0.9 + 2500.0)
    with pytest.raises(MeasureError, match="two distinct"):
        request.request_line([1000.0, 1000.0], TERMS, 0.1, 500.0)


# THE SIGNED-OFF RUN

def test_idle_of_a_run_takes_the_launches_without_a_computation(tmp_path):
    path = tmp_path / "handshake.tsv"
    header = "run launch a b t_comp_ns t_req_ns margin_ns pulses one_pulse latch_ns opening_ns kick_end_ns dip_start_ns"
    path.write_text(header + "\n0 1 00 00 0.0 600.0 600.0 1 1 41.7 100.3 none none\n"
                    "0 2 FF 01 2164.1 1417.6 -746.5 1 1 41.0 99.9 114.7 118.9\n"
                    "1 1 00 00 0.0 700.0 700.0 1 1 41.7 100.3 none none\n")
    assert request.idle_of_run(path) == pytest.approx(650.0)
    path.write_text(header + "\n0 2 FF 01 2164.1 1417.6 -746.5 1 1 41.0 99.9 114.7 118.9\n")
    with pytest.raises(MeasureError, match="no launch without a computation"):
        request.idle_of_run(path)


def test_a_run_folder_without_its_benches_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        request.signed_figures(tmp_path)
