"""The vectors figures of one signoff run, computed again by hand from the same run's vectors.tsv."""

import re

import numpy as np
import pytest

from conftest import CASES

RUN = "vectors_tt_run"


def printed():
    lines = (CASES / f"{RUN}.txt").read_text().splitlines()
    assert lines[0].startswith("#"), "the figures file must name the run that printed it"
    figures = {}
    for line in lines[1:]:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"cannot read '{line}'"
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_figures_of_a_run_against_its_own_table():
    figures = printed()
    table = np.loadtxt(CASES / f"{RUN}.tsv", comments="#", skiprows=2, usecols=(3, 4, 5))
    comp, req, settled = table[:, 0], table[:, 1], table[:, 2]
    assert len(comp) == 200

    # the tsv holds 0.1 ns, the figures six significant digits
    worst = max(figures["full_carry_ns"], comp.max())
    assert figures["worst_comp_ns"] == pytest.approx(worst, rel=1e-5)
    assert figures["after_settle_pct"] == pytest.approx(100 * np.mean((req >= comp) & (settled == 1)), abs=1e-9)
    assert figures["correlation"] == pytest.approx(np.corrcoef(comp, req)[0, 1], abs=1e-4)
    assert figures["mean_delay_ns"] == pytest.approx(req.mean(), abs=0.1)
    assert figures["mean_saving_pct"] == pytest.approx(100 * (1 - req.mean() / worst), abs=0.01)
    ideal_saving = 100 * (1 - comp.mean() / worst)
    assert figures["ideal_saving_pct"] == pytest.approx(ideal_saving, abs=0.01)
    assert figures["saving_ratio"] == pytest.approx(figures["mean_saving_pct"] / ideal_saving, rel=1e-3)
    ideal = figures["ideal_supply_carry_ns"]
    assert figures["sensor_penalty"] == pytest.approx(figures["full_carry_ns"] / ideal, rel=1e-5)
    assert figures["cycle_ratio"] == pytest.approx((req.mean() + figures["launch_min_ns"]) / ideal, rel=1e-4)

    # every edge after a REQ rise keeps the launch rule
    gaps = figures["period_ns"] - req[:-1]
    assert figures["least_gap_ns"] == pytest.approx(gaps.min(), abs=0.1)
    assert figures["least_gap_ns"] >= figures["launch_rule_ns"]
