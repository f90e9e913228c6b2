import math
import re
import subprocess
import sys

import numpy as np

import pytest

from solvesense import physics, size
from solvesense.design import load_design
from solvesense.size import SizeError

from conftest import ROOT, need_tool

DESIGN = ROOT / "design/cdet_sky130.toml"
TARGETS = ROOT / "design/targets_sky130.toml"
LIMITS = ROOT / "signoff/cdet_sky130.limits.toml"


@pytest.fixture
def targets_text():
    return TARGETS.read_text()


def targets_from(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text.replace('limits = "signoff/', f'limits = "{ROOT}/signoff/')
                    .replace('wiring = "design/', f'wiring = "{ROOT}/design/'))
    return size.read_targets(path)


# SERIES
@pytest.mark.parametrize("value, expected", [(100, 100), (100.01, 150), (150.01, 200), (200.01, 300), (300.01, 500),
                                             (500.01, 1000), (282.9, 300), (804.3, 1000), (126.6, 150)])
def test_round_up_series(value, expected):
    assert size.round_up_series(value) == pytest.approx(expected)


def test_trigger_outlasts_the_latch_by_the_factor(tmp_path, targets_text):
    widths = size.trigger(targets_from(tmp_path, targets_text))["width_ns"]
    assert widths == {"tt": 300, "ss": 1000, "ff": 150}


def test_trigger_delay_follows_the_logic_by_hand(tmp_path, targets_text):
    # 150 ns at tt; ff 150 x 765.1 / 1863.7 = 61.6 ns and ss 150 x 6659.9 / 1863.7 = 536.0 ns, to 10 ns
    delays = size.trigger(targets_from(tmp_path, targets_text))["delay_ns"]
    assert delays == {"tt": 150, "ss": 540, "ff": 60}


@pytest.mark.parametrize("old, new, message", [
    ("logic_ns = {tt = 1863.7, ss = 6659.9, ff = 765.1}", "logic_ns = {tt = 1863.7, ff = 765.1}",
     "logic_ns must give the logic's full carry at each corner"),
    ("logic_ns = {tt = 1863.7, ss = 6659.9, ff = 765.1}", "", "logic_ns must give"),
    ("logic_ns = {tt = 1863.7, ss = 6659.9, ff = 765.1}", "logic_ns = {tt = 1863.7, ss = 6659.9, ff = 0}",
     "ff must be positive"),
    ("pair_divider = [1, 2, 4, 8]", "pair_divider = [0, 2]", "pair_divider must list whole numbers"),
    ("pair_divider = [1, 2, 4, 8]", "", "pair_divider must list"),
    ("carry_sigma_pct = 7.6", "", "carry_sigma_pct must be a number"),
])
def test_bad_trigger_pair_or_load_targets_fail(tmp_path, targets_text, old, new, message):
    assert old in targets_text
    with pytest.raises(SizeError, match=message):
        targets_from(tmp_path, targets_text.replace(old, new))


# REPLICA PAIR
@pytest.mark.parametrize("total, expected", [(16.0, {"w": 4.0, "nf": 4}), (4.0, {"w": 4.0, "nf": 1}),
                                             (2.0, {"w": 2.0, "nf": 1}), (6.0, None), (1.0025, None)])
def test_pair_device_whole_fingers_or_one_narrower(total, expected):
    assert size._pair_device(total, 4.0, 0.005) == expected


def test_pair_is_the_inverter_divided(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    for amplifier in size.candidates(targets):
        for pair, inverter in (("mp1", "mp2"), ("mn1", "mn2")):
            ratio = (amplifier[inverter]["w"] * amplifier[inverter]["nf"]) / (amplifier[pair]["w"] * amplifier[pair]["nf"])
            assert ratio in targets["amplifier"]["divider"]
            assert amplifier[pair]["l"] == amplifier[inverter]["l"]


def test_candidates_without_a_fit_are_counted(tmp_path, targets_text):
    result = size.around(targets_from(tmp_path, targets_text), size.read_limits(LIMITS), load_design(DESIGN))
    assert result["unfitted"] > 0
    assert result["candidates"] + result["unfitted"] == len(list(size.candidates(targets_from(tmp_path, targets_text))))


# EQUATION (3)
def test_predicted_gain_against_the_hand_formula_of_equation_3():
    # two real poles: the peak of s Cc Rin A / ((1 + s tau1)(1 + s tau2)) is A Cc Rin / (tau1 + tau2)
    design = load_design(ROOT / "design/cdet_sky130.toml")
    elements = physics.amplifier(design)
    tau1 = elements["rin"] * (elements["cin"] + elements["ccouple"])
    tau2 = elements["rout"] * elements["cload"]
    hand = 20 * math.log10(elements["gain"] * elements["ccouple"] * elements["rin"] / (tau1 + tau2))
    freq = np.logspace(1, 10, 1801)
    equation = np.abs(physics.bandpass(freq, elements["ccouple"], elements["rin"], elements["cin"], elements["gain"],
                                       elements["rout"], elements["cload"]))
    assert 20 * math.log10(equation.max()) == pytest.approx(hand, abs=0.05)
    # the two-node response keeps the Miller current, which moves the gain by far less than a factor of 2
    assert physics.amplifier_band(design)["gain_db"] == pytest.approx(hand, abs=1.5)
    assert size.peak_gain_db(elements, elements["gain"], elements["rout"]) == pytest.approx(
        physics.amplifier_band(design)["gain_db"], abs=0.05)


def test_two_node_response_without_miller_is_equation_3():
    elements = {"rin": 5e6, "cin": 180e-15, "ccouple": 250e-15, "gain": 30.0, "rout": 2e8, "cload": 20e-15,
                "miller": 0.0}
    freq = np.logspace(2, 8, 601)
    two_node = physics.response(elements, freq)
    equation = physics.bandpass(freq, 250e-15, 5e6, 180e-15, 30.0, 2e8, 20e-15)
    assert np.allclose(two_node, equation, rtol=1e-9)


# OFFSET
def test_offset_of_a_balanced_pair_by_hand():
    kit = load_design(ROOT / "design/cdet_sky130.toml")["kit"]
    mos = {role: {"w": 4.0, "l": 1.0 if role.startswith("mp") else 0.5, "nf": 2} for role in size.AMPLIFIER}
    sigma = size.offset_sigma_mv(kit, mos)
    n_p = physics.device_fit(kit, "pmos", 4.0, 1.0)["n"]
    n_n = physics.device_fit(kit, "nmos", 4.0, 0.5)["n"]
    share_p, share_n = (1 / n_p) / (1 / n_p + 1 / n_n), (1 / n_n) / (1 / n_p + 1 / n_n)
    sigma_p = kit["pelgrom"]["pmos"]["a_vt_mv_um"] / math.sqrt(8 * 1.0)
    sigma_n = kit["pelgrom"]["nmos"]["a_vt_mv_um"] / math.sqrt(8 * 0.5)
    pair = math.hypot(share_p * sigma_p, share_n * sigma_n)
    assert sigma == pytest.approx(math.sqrt(2) * pair, rel=1e-9)


def test_offset_falls_with_area():
    kit = load_design(ROOT / "design/cdet_sky130.toml")["kit"]
    small = {role: {"w": 4.0, "l": 0.5, "nf": 1} for role in size.AMPLIFIER}
    large = {role: {"w": 4.0, "l": 0.5, "nf": 4} for role in size.AMPLIFIER}
    assert size.offset_sigma_mv(kit, large) == pytest.approx(size.offset_sigma_mv(kit, small) / 2, rel=1e-9)


def test_trip_point_of_an_equal_pair_is_half_the_offset_variance():
    # with all four devices alike, the pair and the inverter each give half of the offset's variance
    kit = load_design(ROOT / "design/cdet_sky130.toml")["kit"]
    mos = {role: {"w": 4.0, "l": 1.0 if role.startswith("mp") else 0.5, "nf": 2} for role in size.AMPLIFIER}
    assert size.trip_sigma_mv(kit, mos) == pytest.approx(size.offset_sigma_mv(kit, mos) / math.sqrt(2), rel=1e-9)


def test_drift_over_the_idle_width_by_hand(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    design = load_design(ROOT / "design/cdet_sky130.toml")
    figures = size.amplifier_figures(design, size.read_limits(LIMITS), targets)
    idle_us = targets["monostable"]["idle_request_ns"] / 1000
    hand = figures["out_sigma_mv"] * (1 - math.exp(-idle_us / figures["tau_in_us"]))
    assert figures["drift_sigma_mv"] == pytest.approx(hand, rel=1e-9)
    assert figures["sense_sigma_mv"] == pytest.approx(math.hypot(hand, figures["trip_sigma_mv"]), rel=1e-9)


def test_width_spread_by_hand(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    kit = targets["kit"]
    mos = {"mres": {"w": 3.0, "l": 0.5, "nf": 2}}
    figures = {"trip_sigma_mv": 2.0, "drift_sigma_mv": 8.0}
    spread = size.width_spread(kit, mos, figures, {"idle_ns": 3000.0}, targets)
    mres = kit["pelgrom"]["pmos"]["a_vt_mv_um"] / math.sqrt(6 * 0.5)
    gate = math.sqrt(mres ** 2 + 4.0 + 16.0)
    n = physics.device_fit(kit, "pmos", 3.0, 0.5)["n"]
    width = math.exp(gate / 1000 / (n * physics.UT)) - 1
    needed = 3 * math.hypot(width * 3000.0, 0.076 * 8464.0)
    assert spread["width_sigma_pct"] == pytest.approx(100 * width, rel=1e-9)
    assert spread["margin_needed_ns"] == pytest.approx(needed, rel=1e-9)
    assert spread["slope_aim"] == pytest.approx((8464.0 + needed - 3000.0) / 8464.0, rel=1e-9)


def test_kit_without_pelgrom_fails():
    kit = dict(load_design(ROOT / "design/cdet_sky130.toml")["kit"])
    del kit["pelgrom"]
    with pytest.raises(SizeError, match="no \\[pelgrom\\]"):
        size.offset_sigma_mv(kit, {role: {"w": 4.0, "l": 0.5, "nf": 1} for role in size.AMPLIFIER})


# CHOICE
def entry(name, offset, gain, bias, hard_margin=1.0):
    checked = [{"row": "amp_gain", "bound": "gain", "value": gain, "limit": 15, "sense": "min",
                "margin": hard_margin},
               {"row": "amp_gain_mismatch", "bound": "room", "value": offset, "limit": 0, "sense": "min",
                "margin": offset}]
    return ({"name": name}, {"offset_margin_mv": offset, "gain_db": gain, "bias_a": bias}, checked)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_most_offset_room_in_both_orders(order):
    tried = [entry("a", -150.0, 16.0, 1e-8), entry("b", -120.0, 15.5, 2e-8)][::order]
    assert size.choose(tried)[0]["name"] == "b"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_breaks_a_tie_on_gain_then_current(order):
    tried = [entry("a", -120.0, 16.0, 2e-8), entry("b", -120.0, 15.5, 1e-8)][::order]
    assert size.choose(tried)[0]["name"] == "a"
    tried = [entry("a", -120.0, 16.0, 2e-8), entry("b", -120.0, 16.0, 1e-8)][::order]
    assert size.choose(tried)[0]["name"] == "b"


def test_choice_skips_a_candidate_just_past_a_hard_bound():
    tried = [entry("a", -10.0, 16.0, 1e-8, hard_margin=-0.001), entry("b", -120.0, 15.5, 1e-8, hard_margin=0.0)]
    assert size.choose(tried)[0]["name"] == "b"


def missing(name, row, limit, margin):
    checked = [{"row": row, "bound": row, "value": limit - margin, "limit": limit, "sense": "max", "margin": margin}]
    return ({"name": name}, {"offset_margin_mv": 0.0, "gain_db": 16.0, "bias_a": 1e-8}, checked)


@pytest.mark.parametrize("order", [1, -1])
def test_least_failing_candidate_by_share_of_its_limit_in_both_orders(order):
    # 2 nA over a 200 nA limit is the smaller miss than 1 us over 20 us, though its number is the larger
    tried = [missing("a", "quiescent", 200.0, -2.0), missing("b", "startup", 20.0, -1.0)][::order]
    with pytest.raises(SizeError, match="infeasible: row quiescent"):
        size.choose(tried)


def test_no_feasible_candidate_names_the_row():
    tried = [entry("a", -10.0, 14.0, 1e-8, hard_margin=-1.0), entry("b", -10.0, 14.5, 1e-8, hard_margin=-0.5)]
    with pytest.raises(SizeError, match="infeasible: row amp_gain"):
        size.choose(tried)


# BOUNDS
def test_ccouple_side_just_within_the_row(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    kit = targets["kit"]
    limits = size.read_limits(LIMITS)
    side = size.ccouple_side(kit, limits, targets)
    extra = targets["wiring"]["ccouple_ff"]
    assert size.mim_capacitance_ff(kit, side, side) + extra <= limits["ccouple"]["value"]
    step = targets["ccouple"]["step_um"]
    assert size.mim_capacitance_ff(kit, side + step, side + step) + extra > limits["ccouple"]["value"]


def test_ccouple_row_too_tight_fails(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    limits = size.read_limits(LIMITS)
    limits["ccouple"]["value"] = 10.0
    with pytest.raises(SizeError, match="ccouple: no MIM"):
        size.ccouple_side(targets["kit"], limits, targets)


def test_infeasible_gain_row_stops_with_its_name(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    limits = size.read_limits(LIMITS)
    limits["amp_gain"]["value"] = 40.0
    with pytest.raises(SizeError, match="infeasible: row amp_gain"):
        size.size(targets, limits)


def test_startup_row_just_below_the_settling_fails(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    limits = size.read_limits(LIMITS)
    result = size.around(targets, limits, load_design(DESIGN))
    settle = next(b["value"] for b in result["bounds"] if b["row"] == "startup")
    assert settle <= limits["startup"]["value"]
    limits["startup"]["value"] = 0.5
    with pytest.raises(SizeError, match="infeasible: row startup"):
        size.size(targets, limits)


# INPUTS
def test_missing_row_fails(tmp_path):
    text = LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(re.sub(r'\[\[spec\]\]\nname = "ccouple"', '[[spec]]\nname = "nocouple"', text))
    with pytest.raises(SizeError, match="no row 'ccouple'"):
        size.read_limits(path)


@pytest.mark.parametrize("text, message", [("[[spec]\n", "Expected|expected|Invalid|invalid"),
                                           ("", "no row")])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizeError, match=message):
        size.read_limits(path)


def test_unknown_kit_fails(tmp_path, targets_text):
    with pytest.raises(SizeError, match="unknown kit 'nokit'"):
        targets_from(tmp_path, targets_text.replace('kit = "sky130"', 'kit = "nokit"'))


@pytest.mark.parametrize("old, new, message", [
    ("idle_request_ns = 2350", 'idle_request_ns = "2350"', "idle_request_ns must be a number"),
    ("width_factor = 1.036", "width_factor = -1.036", "width_factor must be positive"),
    ('wiring = "design/cdet_sky130.wiring.toml"', "wiring = 3", "wiring must name the wiring view"),
    ('wiring = "design/cdet_sky130.wiring.toml"', 'wiring = "design/none.wiring.toml"', "cannot read the wiring view"),
    ("full_carry_ns = 8464", "full_carry_ns = 0", "full_carry_ns must be positive"),
    ("[mos.mres]\nw = 4.0\nl = 0.6\nnf = 5\n", "", "mres is neither sized"),
    ("latch_factor = 3.0", "", "latch_factor must be a number"),
])
def test_bad_targets_fail(tmp_path, targets_text, old, new, message):
    assert old in targets_text
    with pytest.raises(SizeError, match=message):
        targets_from(tmp_path, targets_text.replace(old, new))


def test_a_given_amplifier_device_fails(tmp_path, targets_text):
    with pytest.raises(SizeError, match="mp1 is sized by the tool"):
        targets_from(tmp_path, targets_text + "\n[mos.mp1]\nw = 4.0\nl = 1.0\nnf = 4\n")


def test_garbled_kit_fit_fails(tmp_path, targets_text, monkeypatch):
    targets = targets_from(tmp_path, targets_text)
    targets["kit"] = dict(targets["kit"])
    targets["kit"]["fit"] = {"nmos": {"4/0.5": {"n": "x"}}, "pmos": {}}
    with pytest.raises(SizeError):
        size.size(targets, size.read_limits(LIMITS))


def test_one_garbled_fit_stops_the_tool_and_is_not_skipped(tmp_path, targets_text, monkeypatch):
    # the pair's 4 / 1 PMOS is fitted and garbled here: that must stop the tool, while a size with no fit at all
    # only leaves its candidates out
    from solvesense.kits import KitError
    targets = targets_from(tmp_path, targets_text)
    kit = dict(targets["kit"])
    kit["fit"] = {kind: dict(tables) for kind, tables in kit["fit"].items()}
    kit["fit"]["pmos"]["4/1"] = dict(kit["fit"]["pmos"]["4/1"], n="x")
    targets["kit"] = kit
    # the sized designs read their kit by name
    monkeypatch.setattr("solvesense.design.load_kit", lambda name: kit)
    with pytest.raises((SizeError, KitError), match="n is missing or not a number"):
        size.size(targets, size.read_limits(LIMITS))


# COMMAND
def test_committed_design_is_the_tool_output(tmp_path):
    output = tmp_path / "cdet.toml"
    result = subprocess.run([sys.executable, "-m", "solvesense", "size", "design/targets_sky130.toml",
                             "--design", "design/cdet_sky130.toml", "-o", str(output)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == DESIGN.read_text()
    assert "Request model:" in result.stdout and "idle Request at ff" in result.stdout


def test_with_the_layouts_wiring_the_analytic_sizing_finds_no_usable_design(tmp_path):
    # a listed miss (doc/sizing_sky130.md, Faithful trials and Vectors rows on every chip): with the view's wiring
    # and the gate of the long mres on amp_out, the one amplifier candidate that keeps the band's corners idles near
    # VSS and has no room for the trip point's spread, which ranks only
    output = tmp_path / "cdet.toml"
    result = subprocess.run([sys.executable, "-m", "solvesense", "size", "design/targets_sky130.toml", "-o",
                             str(output)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "1 of 56 candidates meet the hard bounds" in result.stdout
    room = re.search(r"^amp_gain_mismatch \| room .*\| ([-+][\d.]+)$", result.stdout, re.M)
    assert room and float(room.group(1)) < 0


def test_command_writes_nothing_on_an_infeasible_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(re.sub(r'(name = "amp_gain"\nfigure = "ac.gain_db"\nmin = )12', r"\g<1>40",
                             LIMITS.read_text()))
    output = tmp_path / "cdet.toml"
    result = subprocess.run([sys.executable, "-m", "solvesense", "size", "design/targets_sky130.toml",
                             "--limits", str(limits), "-o", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "infeasible: row amp_gain" in result.stderr
    assert not output.exists()


# MONOSTABLE
def test_cmono_from_the_width_law_by_hand(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    kit = targets["kit"]
    mos = {"mres": {"w": 3.0, "l": 0.5, "nf": 2}}
    result = size.monostable(kit, mos, 0.24, targets)
    current = physics.drain_current(physics.device_fit(kit, "pmos", 3.0, 0.5), 6.0, 0.5, 0.16, 0.2)
    hand = targets["monostable"]["idle_request_ns"] * 1e-9 * current / (
        targets["monostable"]["width_factor"] * math.log(2) * 0.4) * 1e15
    assert result["cmono_ff"] == pytest.approx(hand, rel=1e-9)
    side = result["side_um"]
    step = targets["monostable"]["step_um"]
    assert abs(size.mim_capacitance_ff(kit, side, side) - hand) <= size.mim_capacitance_ff(
        kit, side + step / 2, side + step / 2) - size.mim_capacitance_ff(kit, side, side) + 1e-9


# OFFSET AGAINST MISMATCH SAMPLES
@pytest.mark.parametrize("trig, predicted_by", [("0.4", "open"), ("0", "closed")])
def test_offset_at_amp_out_against_30_mismatch_samples(tmp_path, trig, predicted_by):
    # the spread of amp_out over 30 instances of the schematic, each with its own draw of the kit's mismatch
    # model: with TRIG high the switch is open and the prediction is the gain times the input-referred sigma;
    # with TRIG low it is closed and the prediction is the trip point's own sigma; 30 draws leave about 13 % on
    # a sigma
    need_tool("ngspice")
    from solvesense import spice
    from solvesense.netlist import write_netlist
    design = load_design(ROOT / "design/cdet_sky130.toml")
    kit = design["kit"]
    write_netlist(design, tmp_path / "cdet.spice")
    count = 30
    lines = ["* amp_out of 30 instances under mismatch", ".option seed=1", spice.model_header(kit, "tt_mm").rstrip(),
             f".include {tmp_path / 'cdet.spice'}", "vdd vdd 0 0.4", "vlog vlog 0 0.4", f"vtrig trig 0 {trig}"]
    lines += [f"xdut{index} vdd 0 vlog trig req{index} cdet" for index in range(count)]
    lines += [".control", "op"]
    lines += [f'echo "amp_out{index} = $&v(xdut{index}.amp_out)"' for index in range(count)]
    lines += [".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", tmp_path)
    levels = [float(re.search(rf"^amp_out{index} = (\S+)", output, re.M).group(1)) for index in range(count)]
    simulated = float(np.std(levels, ddof=1)) * 1e3
    if predicted_by == "open":
        predicted = physics.amplifier(design)["gain"] * size.offset_sigma_mv(kit, design["mos"])
    else:
        predicted = size.trip_sigma_mv(kit, design["mos"])
    print(f"amp_out sigma, switch {predicted_by}: predicted {predicted:.2f} mV, simulated {simulated:.2f} mV")
    assert 0.5 < predicted / simulated < 2.0, (predicted, simulated)


# EACH BOUND JUST PAST ITS LIMIT
def figures_at(**values):
    figures = {"gain_db": 16.0, "f_low_hz": 20e3, "f_high_hz": 200e3, "ccouple_ff": 250.0, "settle_us": 15.0,
               "offset_margin_mv": -100.0}
    figures.update(values)
    return figures


@pytest.mark.parametrize("row, bound, inside, outside", [
    ("amp_gain", "gain", {"gain_db": 15.0}, {"gain_db": 14.999}),
    # a full ripple of 8464 ns: 1 / (2 pi 8.464 us) = 18.804 kHz
    ("band", "low corner", {"f_low_hz": 18800.0}, {"f_low_hz": 18810.0}),
    # half the idle Request of 2350 ns: 1 / (pi 2.35 us) = 135.451 kHz
    ("band", "high corner", {"f_high_hz": 135460.0}, {"f_high_hz": 135440.0}),
    ("ccouple", "Ccouple", {"ccouple_ff": 270.0}, {"ccouple_ff": 270.001}),
    ("startup", "settling", {"settle_us": 20.0}, {"settle_us": 20.001}),
    ("amp_gain_mismatch", "room", {"offset_margin_mv": 0.0}, {"offset_margin_mv": -0.001}),
])
def test_each_bound_either_side_of_its_limit(tmp_path, targets_text, row, bound, inside, outside):
    targets = targets_from(tmp_path, targets_text)
    limits = size.read_limits(LIMITS)

    def margin(values, quiescent=30.0):
        checked = size.bounds(figures_at(**values), limits, targets, quiescent)
        return next(b["margin"] for b in checked if b["row"] == row and bound in b["bound"])

    assert margin(inside) >= -1e-6
    assert margin(outside) < 0


def test_quiescent_either_side_of_its_limit(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    limits = size.read_limits(LIMITS)
    for quiescent, met in ((200.0, True), (200.001, False)):
        checked = size.bounds(figures_at(), limits, targets, quiescent)
        assert (next(b["margin"] for b in checked if b["row"] == "quiescent") >= 0) == met


def test_missing_targets_file_fails(tmp_path):
    with pytest.raises(SizeError, match="targets file .* not found"):
        size.read_targets(tmp_path / "absent.toml")


# SENSOR STUDY
def bypass_design(tmp_path, fingers):
    text = (ROOT / "design/cdet_sky130.toml").read_text()
    text = re.sub(r"\[mos\.mbleed\]\n(\w+ = \S+\n)+", "", text) + "\n[mos.mbypass]\nw = 1\nl = 0.35\nnf = 2\n"
    text = re.sub(r"(\[mos\.sensor\]\nw = 5\nl = 0.35\nnf = )\d+", rf"\g<1>{fingers}", text)
    path = tmp_path / "bypass.toml"
    path.write_text(text)
    return load_design(path)


def test_sensor_drop_balances_the_adder_by_hand(tmp_path, targets_text):
    # 48 fingers of 5 / 0.35 um at a drop of 11.810 mV, from the kit's fit (n 1.728, Is 184.9 nA, Vt0 0.3361 V,
    # sigma 0.1184): 184.9 nA x 240 / 0.35 x exp((11.810 - 336.1 + 0.1184 (11.810 - 200)) mV / (1.728 x 25.85 mV))
    # x (1 - exp(-11.810 / 25.85)) = 19.85 nA; the extracted adder draws 23.67 nA x (1 - 11.810 / 400)
    # x exp(-11.810 / 81) = 19.85 nA there
    targets = targets_from(tmp_path, targets_text)
    design = bypass_design(tmp_path, 48)
    row = size.sensor_cost(targets["kit"], design["mos"], targets, 48)
    assert row["active_mv"] == pytest.approx(11.810, abs=0.01)
    assert row["idle_mv"] == 0.0 and row["dip_mv"] == row["active_mv"]
    assert row["penalty"] == pytest.approx(math.exp(11.810 / 81), rel=1e-3)
    assert row["gain_asked_db"] == pytest.approx(20 * math.log10(80 / 11.810), abs=0.01)


def test_without_the_bypass_the_idle_drop_comes_off_the_dip(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    design = load_design(ROOT / "design/cdet_sky130.toml")
    row = size.sensor_cost(targets["kit"], design["mos"], targets, 6)
    bleed = size.bleeder_na(targets["kit"], design["mos"])
    assert bleed > 0
    idle = size.sensor_drop_mv(targets["kit"], design["mos"]["sensor"], 6, 0.79 + bleed)
    assert row["idle_mv"] == pytest.approx(idle)
    assert row["dip_mv"] == pytest.approx(row["active_mv"] - idle)


def test_wider_sensor_drops_less_and_costs_less(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    design = bypass_design(tmp_path, 24)
    narrow, wide = (size.sensor_cost(targets["kit"], design["mos"], targets, count) for count in (12, 48))
    assert narrow["dip_mv"] > wide["dip_mv"] and narrow["penalty"] > wide["penalty"]
    assert narrow["gain_asked_db"] < wide["gain_asked_db"]


@pytest.mark.parametrize("listed", ["[48, 6, 24]", "[6, 24, 48]"])
def test_study_is_narrowest_first_whatever_the_order(tmp_path, targets_text, listed):
    text = targets_text.replace("fingers = [6, 12, 24, 48, 96]", f"fingers = {listed}")
    targets = targets_from(tmp_path, text)
    design = bypass_design(tmp_path, 12)
    rows = size.sensor_study(targets["kit"], design["mos"], targets)
    assert [row["fingers"] for row in rows] == [6, 24, 48]
    assert [row["penalty"] for row in rows] == sorted((row["penalty"] for row in rows), reverse=True)


def test_a_sensor_that_cannot_carry_the_current_fails(tmp_path, targets_text):
    targets = targets_from(tmp_path, targets_text)
    sensor = {"w": 5.0, "l": 0.35, "nf": 1}
    with pytest.raises(SizeError, match="cannot carry"):
        size.sensor_drop_mv(targets["kit"], sensor, 1, 1e6)
    with pytest.raises(SizeError, match="negative"):
        size.sensor_drop_mv(targets["kit"], sensor, 1, -1.0)


@pytest.mark.parametrize("old, new, message", [
    ("fingers = [6, 12, 24, 48, 96]", "fingers = []", "fingers must list whole numbers"),
    ("fingers = [6, 12, 24, 48, 96]", "fingers = [0, 6]", "fingers must list whole numbers"),
    ("fingers = [6, 12, 24, 48, 96]", 'fingers = ["6"]', "fingers must list whole numbers"),
    ("hold_mv = 80", "", "hold_mv must be a number"),
    ("hold_mv = 80", "hold_mv = 0", "hold_mv must be positive"),
    ("ripple_current_na = 23.67", "", "ripple_current_na must be a number"),
    ("carry_efold_mv = 81", "carry_efold_mv = -81", "carry_efold_mv must be positive"),
    ("[sensor]", "[sensors]", r"no \[sensor\] table"),
])
def test_bad_sensor_targets_fail(tmp_path, targets_text, old, new, message):
    assert old in targets_text
    with pytest.raises(SizeError, match=message):
        targets_from(tmp_path, targets_text.replace(old, new))


def sensor_row(fingers, penalty, asked):
    return {"fingers": fingers, "penalty": penalty, "gain_asked_db": asked}


@pytest.mark.parametrize("order", [1, -1])
def test_sensor_of_least_penalty_among_those_lifted(order):
    rows = [sensor_row(6, 2.2, 16.0), sensor_row(12, 1.8, 15.9), sensor_row(24, 1.5, 16.9)][::order]
    assert size.choose_sensor(rows, 16.37)["fingers"] == 12
    # 24 fingers just past the gain held, and at it
    assert size.choose_sensor(rows, 16.89)["fingers"] == 12
    assert size.choose_sensor(rows, 16.9)["fingers"] == 24


def test_no_sensor_lifted_fails():
    rows = [sensor_row(6, 2.2, 16.63), sensor_row(12, 1.8, 15.90)]
    with pytest.raises(SizeError, match="the best, 12 fingers, asks 15.90 dB against 15.89 dB held"):
        size.choose_sensor(rows, 15.89)


def test_the_committed_sensor_asks_the_least_gain_of_the_study(tmp_path, targets_text):
    # its 12 fingers ask the least gain, so they stay the study's best, and the pair divided by 8 lifts their dip
    # after the 3 dB margin
    result = size.around(targets_from(tmp_path, targets_text), size.read_limits(LIMITS), load_design(DESIGN))
    chosen = result["design"]["mos"]["sensor"]["nf"]
    rows = {row["fingers"]: row for row in result["sensor"]}
    assert min(rows, key=lambda fingers: rows[fingers]["gain_asked_db"]) == chosen
    assert rows[chosen]["gain_asked_db"] <= result["figures"]["gain_db"] - 3.0
