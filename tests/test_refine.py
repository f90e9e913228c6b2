import json
import math
import shutil

import pytest

from conftest import ROOT
from solvesense import refine, size
from solvesense.cli import main
from solvesense.design import load_design

TARGETS = ROOT / "design/targets_sky130.toml"
DESIGN = ROOT / "design/cdet_sky130.toml"


@pytest.fixture(autouse=True)
def in_root(monkeypatch):
    # the targets name their limits file from the project's root
    monkeypatch.chdir(ROOT)


def fake_runner(fail_on=None):
    """Bench runs whose figures follow a few sizes of the trial's design, so a search has a slope to climb."""

    def runner(design_path, load, vectors, count, folder, wiring=None):
        design = load_design(design_path)
        cmono = design["cap"]["cmono"]["w"]
        fingers = design["mos"]["sensor"]["nf"]
        launch = design["trigger"]["launch_min_ns"]
        saving = 20 - 3 * (cmono - 6.5) ** 2 - abs(fingers - 24) / 6
        shake = {"min_margin_ns": 900 - 100 * abs(cmono - 7), "full_carry_ns": 3700, "pulse_errors": 0}
        runs = {
            "ac": lambda: {"gain_db": 17.0, "gain_model_ratio": 1.1, "bw_model_ratio": 0.9},
            "iq": lambda: {"iq_na": 21.0},
            "handshake_tt": lambda: dict(shake),
            "handshake_ff": lambda: dict(shake, min_margin_ns=launch / 10, full_carry_ns=977),
            "vectors": lambda: {"after_settle_pct": 100.0, "correlation": 0.9, "mean_saving_pct": saving,
                                "sensor_penalty": 2.0, "cycle_ratio": 3.0, "saving_ratio": saving / 60,
                                "req_slope": 0.6, "req_intercept_ns": 4000.0},
            "startup": lambda: {"valid_after_us": 3.5},
        }
        if fail_on and fail_on(design):
            def broken():
                raise RuntimeError("ngspice failed")
            runs["vectors"] = broken
        return runs

    return runner


def committed_wiring(design_path, folder):
    """The committed layout's wiring for every trial, in place of drawing and extracting each one."""
    from solvesense.wiring import read_view
    return read_view(ROOT / "design/cdet_sky130.wiring.toml")


def run(folder, optimiser, trials, seed=3, runner=None, journal=None, design=DESIGN):
    return refine.refine(TARGETS, optimiser, trials * refine.SIMULATIONS_PER_TRIAL, seed, 2, folder,
                         "design/rca8_sky130.toml", "tests/cases/vectors.txt", journal=journal,
                         runner=runner or fake_runner(), extractor=committed_wiring, design=design)


# THE GIVEN DESIGN IS THE FIRST TRIAL
def test_first_trial_is_the_given_design(tmp_path):
    trials = run(tmp_path, "de", 1)
    # the lines before the kit name the command that wrote each file
    written = (tmp_path / "trial0000/cdet.toml").read_text()
    assert written[written.index("kit = "):] == DESIGN.read_text()[DESIGN.read_text().index("kit = "):]
    assert trials.record[0]["point"]["amplifier"] == 0


# SEEDS
@pytest.mark.parametrize("optimiser", ["tpe", "de"])
def test_same_seed_same_trials(tmp_path, optimiser):
    first = run(tmp_path / "first", optimiser, 12)
    second = run(tmp_path / "second", optimiser, 12)
    assert [entry["point"] for entry in first.record] == [entry["point"] for entry in second.record]
    assert len(first.record) == 12
    other = run(tmp_path / "other", optimiser, 12, seed=4)
    assert [entry["point"] for entry in other.record] != [entry["point"] for entry in first.record]


def test_tpe_resumes_from_its_journal(tmp_path):
    journal = tmp_path / "journal.log"
    stopped = run(tmp_path / "run", "tpe", 4, journal=journal)
    resumed = run(tmp_path / "run", "tpe", 8, journal=journal)
    assert len(resumed.record) == 8
    assert [entry["point"] for entry in resumed.record[:4]] == [entry["point"] for entry in stopped.record]
    assert [entry["trial"] for entry in resumed.record] == list(range(8))


def test_a_failed_run_scores_the_trial_as_failed(tmp_path):
    trials = run(tmp_path, "de", 10, runner=fake_runner(lambda design: design["mos"]["sensor"]["nf"] != 12))
    failed = [entry for entry in trials.record if entry["status"] == "failed"]
    # the other failures are points that the sizing cannot build (a pair size with no legal device or kit fit)
    ran_and_failed = [entry for entry in failed if "ngspice failed" in entry["error"]]
    assert ran_and_failed and all("least" not in entry for entry in failed)
    assert all("ngspice failed" in entry["error"] or "pair device" in entry["error"] or "no weak-inversion fit"
               in entry["error"] for entry in failed)
    assert refine.best(trials.record)["point"]["sensor_nf"] == 12


# PICKING THE BEST
def entry(number, least=None, **margins):
    if least is None:
        return {"trial": number, "status": "failed", "error": "x"}
    return {"trial": number, "status": "ran", "least": least, "margins": margins or {"row": least}}


def test_best_takes_the_greatest_least_margin_in_either_order():
    assert refine.best([entry(0, -0.5), entry(1, 0.2)])["trial"] == 1
    assert refine.best([entry(0, 0.2), entry(1, -0.5)])["trial"] == 0
    assert refine.best([entry(0, 0.2), entry(1, 0.2)])["trial"] == 0
    assert refine.best([entry(0), entry(1, -3.0)])["trial"] == 1
    with pytest.raises(refine.RefineError, match="no trial ran"):
        refine.best([entry(0), entry(1)])


def test_best_keeps_every_row_that_the_analytic_design_meets():
    analytic = entry(0, -2.0, saving=-2.0, ff=0.1)
    loses_ff = entry(1, -0.5, saving=-0.5, ff=-0.3)
    keeps_ff = entry(2, -1.5, saving=-1.5, ff=0.05)
    assert refine.best([analytic, loses_ff, keeps_ff])["trial"] == 2
    assert refine.best([keeps_ff, loses_ff, analytic])["trial"] == 2
    assert refine.best([analytic, loses_ff])["trial"] == 0
    # a row that the analytic design misses may stay missed
    assert refine.best([entry(0, -2.0, saving=-2.0, ff=-0.1), loses_ff])["trial"] == 1


def test_least_row_in_either_order():
    assert refine.least({"a": 0.1, "b": -0.2}) == ("b", -0.2)
    assert refine.least({"b": -0.2, "a": 0.1}) == ("b", -0.2)


def test_milestones_count_six_simulations_a_trial():
    record = [entry(0, -1.0, saving=-1.0, ff=0.2), entry(1), entry(2, 0.5, saving=0.5, ff=-0.1)]
    record += [entry(number, -0.5, saving=-0.5, ff=0.1) for number in range(3, 43)]
    rows = refine.milestones(record, 200)
    # 50 simulations hold 8 trials, 100 hold 16 and 200 hold 33
    assert [(mark, count) for mark, count, *_ in rows] == [(50, 8), (100, 16), (200, 33)]
    # trial 2 has the greatest least margin, but it loses ff, so trial 3 is the winner
    assert rows[0][2:] == (0.5, -0.5)
    assert refine.milestones(record[:2], 12) == [(12, 2, -1.0, -1.0)]


# MARGINS
LIMITS = {"request_after_settle": 99, "width_correlation": 0.6, "mean_delay_saving": 10, "amp_gain": 12,
          "quiescent": 200, "startup": 20, "model_gain": (0.6667, 1.5), "model_bandwidth": (0.6667, 1.5)}


def figures(**changes):
    table = {
        "ac": {"gain_db": 18.0, "gain_model_ratio": 1.0, "bw_model_ratio": 1.0},
        "iq": {"iq_na": 20.0},
        "handshake_tt": {"min_margin_ns": 2000.0, "full_carry_ns": 4000.0, "pulse_errors": 0},
        "handshake_ff": {"min_margin_ns": 100.0, "full_carry_ns": 1000.0, "pulse_errors": 0},
        "vectors": {"after_settle_pct": 100.0, "correlation": 0.9, "mean_saving_pct": 20.0},
        "startup": {"valid_after_us": 5.0},
    }
    for key, value in changes.items():
        bench, name = key.split("__")
        table[bench][name] = value
    return table


AMPLIFIER = {"window_low_v": 0.1, "window_high_v": 0.3, "offset_margin_mv": 50.0}
SPREAD = {"margin_needed_ns": 1000.0}


def test_margins_by_hand():
    rows = refine.margins(figures(), SPREAD, AMPLIFIER, LIMITS)
    assert rows["mean_delay_saving"] == pytest.approx(1.0)
    assert rows["quiescent"] == pytest.approx(0.9)
    assert rows["handshake_margin_ff"] == pytest.approx(0.1)
    assert rows["amp_gain_mismatch"] == pytest.approx(0.5)
    assert rows["handshake_margin_mismatch"] == pytest.approx(0.25)
    assert rows["model_gain"] == pytest.approx(min(1 / 0.6667 - 1, 1 - 1 / 1.5))
    assert "one_pulse_tt" not in rows and "one_pulse_ff" not in rows
    # 100 % after settling leaves only one point over its 99 %
    assert refine.least(rows) == ("request_after_settle", pytest.approx(1 / 99))


@pytest.mark.parametrize("change, row", [
    ({"vectors__after_settle_pct": 98.9}, "request_after_settle"),
    ({"vectors__correlation": 0.599}, "width_correlation"),
    ({"vectors__mean_saving_pct": 9.99}, "mean_delay_saving"),
    ({"ac__gain_db": 11.99}, "amp_gain"),
    ({"iq__iq_na": 200.1}, "quiescent"),
    ({"startup__valid_after_us": 20.01}, "startup"),
    ({"ac__gain_model_ratio": 1.501}, "model_gain"),
    ({"ac__bw_model_ratio": 0.6666}, "model_bandwidth"),
    ({"handshake_tt__min_margin_ns": -1.0}, "handshake_margin_tt"),
    ({"handshake_ff__min_margin_ns": -0.1}, "handshake_margin_ff"),
    ({"handshake_ff__pulse_errors": 1}, "one_pulse_ff"),
])
def test_just_past_each_limit_is_negative(change, row):
    assert min(refine.margins(figures(), SPREAD, AMPLIFIER, LIMITS).values()) > 0
    rows = refine.margins(figures(**change), SPREAD, AMPLIFIER, LIMITS)
    assert rows[row] < 0 and refine.least(rows)[1] < 0


def test_a_missing_figure_or_a_nan_fails():
    table = figures()
    del table["iq"]["iq_na"]
    with pytest.raises(KeyError):
        refine.margins(table, SPREAD, AMPLIFIER, LIMITS)
    with pytest.raises(refine.MeasureError, match="correlation"):
        refine.margins(figures(vectors__correlation=math.nan), SPREAD, AMPLIFIER, LIMITS)


# BAD INPUT
def targets_with(tmp_path, old, new):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(old, new))
    return path


def refused(capsys, tmp_path, args, message):
    output = tmp_path / "out.toml"
    assert main(["refine", *args, "--design", str(DESIGN), "-o", str(output), "-f", str(tmp_path / "run")]) == 2
    assert message in capsys.readouterr().err
    assert not output.exists() and not (tmp_path / "run/trial0000").exists()


def test_missing_targets(tmp_path, capsys):
    refused(capsys, tmp_path, [str(tmp_path / "none.toml"), "--optimiser", "tpe"], "not found")


def test_garbled_targets(tmp_path, capsys):
    path = targets_with(tmp_path, "[refine]\n", "[refine\n")
    refused(capsys, tmp_path, [str(path), "--optimiser", "tpe"], str(path))


def test_unknown_optimiser(tmp_path, capsys):
    output = tmp_path / "out.toml"
    with pytest.raises(SystemExit) as stop:
        main(["refine", str(TARGETS), "--optimiser", "cmaes", "-o", str(output)])
    assert stop.value.code == 2 and "invalid choice" in capsys.readouterr().err
    assert not output.exists()
    with pytest.raises(refine.RefineError, match="unknown optimiser"):
        refine.refine(TARGETS, "cmaes", 60, 1, 1, tmp_path, "", "")


@pytest.mark.parametrize("budget", ["0", "-6", "5"])
def test_budget_without_a_trial(tmp_path, capsys, budget):
    refused(capsys, tmp_path, [str(TARGETS), "--optimiser", "de", "--budget", budget], "holds no trial")


@pytest.mark.parametrize("old, new, message", [
    ("mzero_l = {choices = [0.35, 0.5, 1.0]}", "mzero_l = {choices = [0.1, 0.5]}", "kit's PMOS lengths"),
    ("mzero_l = {choices = [0.35, 0.5, 1.0]}", "mzero_l = {choices = [0.35, 0.502]}", "grid"),
    ("amplifier = {low = 0, high = 4, step = 1}", "amplifier = {low = 0, high = 60, step = 1}", "candidates"),
    ("mres_nf = {low = 1, high = 6, step = 1}", "mres_nf = {low = 0, high = 6, step = 1}", "outside"),
    ("recovery = {choices = [\"bleeder\", \"bypass\"]}", "recovery = {choices = [\"bleeder\", \"shunt\"]}",
     "recovery choices"),
    ("launch_min_ns = {low = 1000, high = 3000, step = 250}", "launch_min_ns = {low = 1000, high = 3000, step = 300}",
     "whole steps"),
    ("sensor_nf = {choices = [6, 12, 24, 48]}", "sensor_nf = {choices = [6, 24, 48]}", "starting design's sensor_nf"),
    ("population = 10", "population = 4", "population"),
    ("[mos.mbleed]\nw = 0.42\nl = 2.0\nnf = 1\n", "", "[mos.mbleed] gives no size"),
])
def test_lever_outside_its_bin(tmp_path, capsys, old, new, message):
    path = targets_with(tmp_path, old, new)
    refused(capsys, tmp_path, [str(path), "--optimiser", "de"], message)


def test_cli_writes_the_best_trial(tmp_path, monkeypatch, capsys):
    original = refine.refine

    def with_fake(*args, **kwargs):
        return original(*args, runner=fake_runner(), extractor=committed_wiring, **kwargs)

    monkeypatch.setattr(refine, "refine", with_fake)
    output = tmp_path / "out.toml"
    assert main(["refine", str(TARGETS), "--optimiser", "de", "--budget", "30", "--design", str(DESIGN),
                 "-f", str(tmp_path / "run"),
                 "-o", str(output)]) == 0
    printed = capsys.readouterr().out
    assert "best least margin after 30 simulations (5 trials of 6)" in printed
    record = [json.loads(line) for line in (tmp_path / "run/trials.jsonl").read_text().splitlines()]
    winner = refine.best(record)
    assert f"wrote trial {winner['trial']}" in printed
    assert output.read_text().startswith("# Written by `python -m solvesense refine")
    assert load_design(output)["mos"]["sensor"]["nf"] == winner["point"]["sensor_nf"]


# THE AC RUN OF A TRIAL
def test_ac_trial_carries_the_wiring_and_its_model(tmp_path):
    from conftest import need_tool
    from solvesense.physics import amplifier_band
    from solvesense.wiring import read_view
    need_tool("ngspice")
    view = read_view(ROOT / "design/cdet_sky130.wiring.toml")
    wired = refine._ac(DESIGN, tmp_path / "wired", view)
    bare = refine._ac(DESIGN, tmp_path / "bare", {})
    # the model is the design file's, whose [wiring] is the view's
    assert wired["bw_model_ratio"] == pytest.approx(amplifier_band(load_design(DESIGN))["bw_hz"] / wired["bw_hz"])
    # the layout's wiring narrows the band by more than a tenth
    assert wired["bw_hz"] < 0.9 * bare["bw_hz"]
    assert "Cw0 REQ VDD" in (tmp_path / "wired/cdet.spice").read_text()


def test_iq_run_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(refine, "_deck", lambda design_path, folder, name, wiring: ({}, "iq_na = \n"))
    with pytest.raises(refine.MeasureError, match="printed no iq_na"):
        refine._iq(ROOT / "design/cdet_sky130.toml", tmp_path, {})
    monkeypatch.setattr(refine, "_deck", lambda design_path, folder, name, wiring: ({}, "iq_na = 21.5\n"))
    assert refine._iq(ROOT / "design/cdet_sky130.toml", tmp_path, {}) == {"iq_na": 21.5}
