import hashlib
import json
import os

import pytest

from conftest import ROOT
from solvesense import fidelity, netlist, spice, wiring
from solvesense.cli import main
from solvesense.design import load_design
from solvesense.kits import KitError, load_kit
from solvesense.measure import MeasureError

KIT = load_kit("sky130")
LAYOUTS = ["build/sky130/cdet.gds", "build/sky130/rca8.gds"]
EXTRACTED = """* cdet, extracted by Magic
.subckt cdet VDD VSS VLOG TRIG REQ
X0 VDD amp_in amp_out VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Cw0 REQ VDD 6.7031e-16
Cw1 amp_in VLOG 1.25024e-14
Cw2 amp_in VSS 1.35982e-14
.ends cdet
"""


# A SIGNOFF RUN FOLDER, WRITTEN HERE

def signoff_run(root, requests=None, margin="-1103.31", extracted=EXTRACTED):
    """A run folder as signoff leaves it, with the files that the check reads."""
    folder = root / "build/signoff/cdet_sky130"
    inputs = {}
    for layout in LAYOUTS:
        (root / layout).parent.mkdir(parents=True, exist_ok=True)
        (root / layout).write_bytes(layout.encode())
        inputs[layout] = hashlib.sha256(layout.encode()).hexdigest()
    (folder / "spec/vectors/tt").mkdir(parents=True)
    (folder / "spec/handshake/ff").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    requests = [1000.0 + index for index in range(50)] if requests is None else requests
    lines = ["vector a b t_comp_ns t_req_ns settled vlog_dip_mv"]
    lines += [f"{index} 00 00 0.0 {'none' if value is None else value} 1 0.00" for index, value in
              enumerate(requests)]
    (folder / fidelity.VECTORS).write_text("\n".join(lines) + "\n")
    values = ["row,where,value,unit,netlist", "handshake_margin,tt,-3077.42,ns,layout"]
    if margin is not None:
        values.append(f"handshake_margin,ff,{margin},ns,layout")
    (folder / fidelity.VALUES).write_text("\n".join(values) + "\n")
    for corner, path in fidelity.HEADERS.items():
        (folder / path).write_text(spice.corner_header(KIT, spice.read_corner(KIT, corner)))
    (folder / fidelity.EXTRACTED).write_text(extracted)
    return folder


def test_a_run_gives_its_figures(tmp_path):
    folder = signoff_run(tmp_path)
    figures = fidelity.read_run(folder, tmp_path, LAYOUTS)
    # the first 40 of 1000 to 1049 ns
    assert figures["mean_request_ns"] == pytest.approx(1019.5)
    assert figures["ff_margin_ns"] == -1103.31
    assert figures["caps"][("REQ", "VDD")] == pytest.approx(0.67031)


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "report.json").unlink(), "no signoff report"),
    (lambda folder: (folder / "report.json").write_text("{"), "not JSON"),
    (lambda folder: (folder / "report.json").write_text('{"inputs": {}}'), "names no input"),
    (lambda folder: (folder.parents[2] / LAYOUTS[0]).write_text("rebuilt"), "another build/sky130/cdet.gds"),
    (lambda folder: (folder / fidelity.VECTORS).unlink(), "cannot read"),
    (lambda folder: (folder / fidelity.VALUES).unlink(), "cannot read"),
    (lambda folder: (folder / fidelity.HEADERS["ff"]).unlink(), "cannot read"),
    (lambda folder: (folder / fidelity.EXTRACTED).unlink(), "cannot read the extracted netlist"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, change, message):
    folder = signoff_run(tmp_path)
    change(folder)
    with pytest.raises((MeasureError, wiring.WiringError), match=message):
        fidelity.read_run(folder, tmp_path, LAYOUTS)


@pytest.mark.parametrize("options, message", [
    ({"requests": [1000.0] * 39}, "fewer than 40"),
    ({"requests": [1000.0] * 10 + [None] + [1000.0] * 39}, "has no Request"),
    ({"margin": None}, "no handshake_margin at ff"),
    ({"margin": "n/a"}, "not a number"),
    ({"extracted": EXTRACTED.replace("amp_in VSS", "amp_x VSS")}, "not a net of cdet"),
    ({"extracted": EXTRACTED.replace("6.7031e-16", "6.7fF")}, "cannot read the capacitor"),
    ({"extracted": EXTRACTED.replace(".subckt cdet", ".subckt other")}, "no subcircuit cdet"),
])
def test_a_missing_figure_fails(tmp_path, options, message):
    folder = signoff_run(tmp_path, **options)
    with pytest.raises((fidelity.FidelityError, wiring.WiringError), match=message):
        fidelity.read_run(folder, tmp_path, LAYOUTS)


# TOLERANCES, A CASE JUST PAST EACH IN BOTH DIRECTIONS

@pytest.mark.parametrize("trial, within", [
    (5049.9, True), (5050.6, False), (4950.1, True), (4949.4, False), (5000.0, True)])
def test_request_within_one_percent(trial, within):
    deviation, ok = fidelity.request_check(trial, 5000.0)
    assert ok == within
    assert deviation == pytest.approx(100 * (trial - 5000.0) / 5000.0)


def test_request_against_no_run_fails():
    with pytest.raises(fidelity.FidelityError, match="not positive"):
        fidelity.request_check(5000.0, 0.0)


@pytest.mark.parametrize("trial, within", [
    (-1098.4, True), (-1098.2, False), (-1108.2, True), (-1108.4, False)])
def test_margin_within_five_ns(trial, within):
    difference, ok = fidelity.margin_check(trial, -1103.3)
    assert ok == within
    assert difference == pytest.approx(trial + 1103.3)


# THE WIRING VIEW

def view_file(tmp_path, body):
    path = tmp_path / "view.toml"
    path.write_text("[cap_ff]\n" + body)
    return path


@pytest.mark.parametrize("body, message", [
    ('"amp_in VSS" = 13.6\n"amp_x VDD" = 1.0\n', "not a net of cdet"),
    ('"amp_in VSS" = -1.0\n', "at least 0 fF"),
    ('"amp_in VSS" = "13.6"\n', "at least 0 fF"),
    ('"amp_in VSS" = 1.0\n"VSS amp_in" = 2.0\n', "given twice"),
    ('"amp_in" = 1.0\n', "does not name two nets"),
    ('"amp_in amp_in" = 1.0\n', "to itself"),
    ('"amp_in VSS" = 1.0\n[cap_ff\n', "view.toml"),
    ("", "no capacitors"),
])
def test_a_garbled_view_fails(tmp_path, body, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_view(view_file(tmp_path, body))


def test_a_missing_view_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.read_view(tmp_path / "none.toml")


def test_the_committed_view_is_read_and_reaches_the_trial_netlist():
    caps = wiring.read_view(ROOT / "design/cdet_sky130.wiring.toml")
    text = netlist.cdet_subckt(load_design(ROOT / "design/cdet_sky130.toml"), caps)
    body = text.split(".ends cdet")[0]
    assert sum(1 for line in body.splitlines() if line.startswith("Cw")) == len(caps)
    assert f"amp_in amp_out {caps[('amp_in', 'amp_out')]:.6g}f" in body


def test_model_table_by_hand():
    caps = {("VSS", "amp_in"): 10.0, ("VDD", "amp_in"): 5.0, ("VLOG", "amp_in"): 12.0, ("amp_in", "amp_out"): 3.0,
            ("amp_in", "buf_n"): 0.05, ("amp_out", "mono_n1"): 1.0, ("VSS", "amp_out"): 7.0,
            ("amp_out", "buf_n"): 0.04, ("VDD", "mono_n1"): 2.0}
    assert wiring.model_table(caps) == pytest.approx({
        "amp_in_ff": 15.0, "amp_out_ff": 8.0, "amp_in_out_ff": 3.0, "ccouple_ff": 12.0,
        "buf_n_amp_in_ff": 0.05, "buf_n_amp_out_ff": 0.04})


def test_compare_names_each_pair_that_differs_in_either_order():
    first = {("VSS", "amp_in"): 10.0, ("VDD", "amp_in"): 5.0}
    second = {("VSS", "amp_in"): 10.005, ("VDD", "amp_out"): 1.0}
    assert [pair for pair, _, _ in wiring.compare(first, second)] == [("VDD", "amp_in"), ("VDD", "amp_out")]
    assert [pair for pair, _, _ in wiring.compare(second, first)] == [("VDD", "amp_in"), ("VDD", "amp_out")]


# THE CORNER HEADER

@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_the_corner_header_is_signoffs(corner):
    # a copy of the header.spice that signoff wrote for the handshake bench in the CI run of efb1ba6
    text = (ROOT / f"tests/fixtures/signoff_header_{corner}.spice").read_text()
    assert spice.corner_header(KIT, spice.read_corner(KIT, corner)) == text.replace("$PDK_ROOT",
                                                                                  os.environ["PDK_ROOT"])


def test_ff_takes_the_low_resistor_and_capacitor_corner():
    text = spice.corner_header(KIT, spice.read_corner(KIT, "ff"))
    assert "parameters_cap_low.spice" in text and "res_low__cap_low.spice" in text and ".lib" not in text


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nvdd = 0.4\ntemp = 27\n', "gives no process"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "low"\ntemp = 27\n', "must be a number"),
    ('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 0.4\ntemp = 27\n', "names no corner 'tt'"),
    ('[[corner]\n', "limits.toml"),
])
def test_a_garbled_corner_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        spice.read_corner(KIT, "tt", path)


def test_a_corner_of_no_rescap_name_fails():
    corner = dict(spice.read_corner(KIT, "ff"), res="medium")
    with pytest.raises(KitError, match="no rescap name"):
        spice.corner_header(KIT, corner)


# THE COMMAND

def test_the_check_fails_without_a_run(tmp_path, capsys):
    assert main(["fidelity", str(ROOT / "design/cdet_sky130.toml"), "--view",
                 str(ROOT / "design/cdet_sky130.wiring.toml"), "--run", str(tmp_path / "none"),
                 "-f", str(tmp_path / "check")]) == 2
    assert "no signoff report" in capsys.readouterr().err
