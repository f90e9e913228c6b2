import numpy as np
import pytest

from solvesense import vectors
from solvesense.measure import MeasureError, read_columns
from solvesense.measure import settle

VDD = 0.4
TIME = np.arange(0.0, 4000.0, 1.0)


def wave(start, *changes):
    """A waveform on TIME that starts at start and ramps over 10 ns to each (time, level)."""
    values = np.full_like(TIME, start)
    for at, level in changes:
        ramp = np.clip((TIME - at) / 10.0, 0.0, 1.0)
        values = values + (level - values[np.searchsorted(TIME, at)]) * ramp * (TIME >= at)
    return values


def request_wave(fall, rise):
    return wave(VDD, (fall, 0.0), (rise, VDD))


def test_last_crossing_of_any_output_in_both_orders():
    early, late = wave(VDD, (300, 0.0)), wave(0.0, (500, VDD))
    for loads, levels in (([early, late], [0, 1]), ([late, early], [1, 0])):
        t_comp, settled = settle.settling(TIME, loads, levels, 100.0, 2000.0, VDD)
        assert t_comp == pytest.approx(405.0)
        assert settled


def test_glitch_that_returns_counts():
    glitch = wave(VDD, (200, 0.0), (400, VDD))
    t_comp, settled = settle.settling(TIME, [glitch], [1], 100.0, 2000.0, VDD)
    assert t_comp == pytest.approx(305.0)
    assert settled


def test_output_that_never_crosses_is_unsettled():
    stuck = wave(VDD, (200, 0.3))
    t_comp, settled = settle.settling(TIME, [stuck], [0], 100.0, 2000.0, VDD)
    assert t_comp == 0.0
    assert not settled


def test_output_that_ends_on_the_wrong_value():
    wrong = wave(0.0, (300, VDD), (600, 0.0))
    t_comp, settled = settle.settling(TIME, [wrong], [1], 100.0, 2000.0, VDD)
    assert t_comp == pytest.approx(505.0)
    assert not settled


@pytest.mark.parametrize("offset, after", [(-1.0, False), (1.0, True)])
def test_request_one_ns_either_side_of_settling(offset, after):
    load = wave(VDD, (800, 0.0))
    t_comp, settled = settle.settling(TIME, [load], [0], 100.0, 3000.0, VDD)
    # REQ crosses VDD / 2 half-way up its 10 ns ramp
    req = request_wave(120, 100.0 + t_comp + offset - 5.0)
    t_req = settle.request(TIME, req, 100.0, 3000.0, VDD)
    assert t_req == pytest.approx(t_comp + offset, abs=1e-6)
    rows = [{"t_comp": t_comp, "settled": settled, "t_req": t_req, "dip": 0.0, "recovery": 0.0}] * 3
    rows.append({"t_comp": 100.0, "settled": True, "t_req": 400.0, "dip": 0.0, "recovery": 0.0})
    figures = settle.figures(rows, 1000.0, VDD)
    assert figures["after_settle_pct"] == (100.0 if after else 25.0)


def test_trigger_with_no_fall_of_its_own():
    req = request_wave(1500, 1800)
    # the next trigger's pulse lies past this window's end
    assert settle.request(TIME, req, 100.0, 1400.0, VDD) is None


def test_trigger_that_finds_req_low():
    req = request_wave(50, 900)
    assert settle.request(TIME, req, 100.0, 2000.0, VDD) is None


def test_request_follows_its_own_fall():
    # a pulse of the previous trigger ends just after this edge, then this trigger's own pulse
    req = wave(VDD, (300, 0.0), (1200, VDD))
    assert settle.request(TIME, req, 100.0, 2000.0, VDD) == pytest.approx(1105.0)


def rows_of(comps, reqs, dips=None, recoveries=None):
    dips = dips or [0.0] * len(comps)
    recoveries = recoveries or [0.0] * len(comps)
    return [{"t_comp": c, "settled": True, "t_req": r, "dip": d, "recovery": v}
            for c, r, d, v in zip(comps, reqs, dips, recoveries)]


def test_draw_without_the_full_carry_uses_the_pre_run():
    figures = settle.figures(rows_of([100, 300, 200], [400, 700, 500]), 1000.0, VDD)
    assert figures["worst_comp_ns"] == 1000.0
    assert figures["longest_draw_ns"] == 300.0
    assert figures["mean_saving_pct"] == pytest.approx(100 * (1 - 1600 / 3 / 1000))


@pytest.mark.parametrize("comps", [[100, 1200, 200], [1200, 100, 200]])
def test_draw_longer_than_the_pre_run(comps):
    figures = settle.figures(rows_of(comps, [1300, 1400, 1350]), 1000.0, VDD)
    assert figures["worst_comp_ns"] == 1200.0


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_dip_and_recovery_in_both_orders(order):
    figures = settle.figures(rows_of([100, 200, 300], [400, 500, 600], [0.01, 0.03][::order] + [0.02],
                                     [500.0, 900.0][::order] + [100.0]), 1000.0, VDD)
    assert figures["vlog_drop_mv"] == pytest.approx(30.0)
    assert figures["vlog_recovery_ns"] == pytest.approx(900.0)


def test_missing_pulses_are_counted_and_early():
    rows = rows_of([100, 200, 300, 400], [400, None, 600, 700])
    figures = settle.figures(rows, 1000.0, VDD)
    assert figures["missing_pulses"] == 1
    assert figures["after_settle_pct"] == 75.0
    assert figures["mean_delay_ns"] == pytest.approx(1700 / 3)


def test_correlation_against_numpy():
    comps, reqs = [100, 400, 250, 900], [700, 800, 650, 1500]
    figures = settle.figures(rows_of(comps, reqs), 1000.0, VDD)
    assert figures["correlation"] == pytest.approx(np.corrcoef(comps, reqs)[0, 1])


def test_correlation_of_a_constant_request_fails():
    with pytest.raises(MeasureError, match="does not vary"):
        settle.figures(rows_of([100, 200, 300], [500, 500, 500]), 1000.0, VDD)


def test_no_full_carry_fails():
    with pytest.raises(MeasureError, match="full-carry"):
        settle.figures(rows_of([100, 200, 300], [400, 500, 600]), 0.0, VDD)


def test_vlog_recovery_after_settling():
    vlog = wave(0.39, (200, 0.35), (1000, 0.39))
    dip, recovery = settle.vlog_dip(TIME, vlog, 100.0, 3000.0, 300.0)
    assert dip == pytest.approx(0.04)
    # back within 4 mV at 1009 ns, 909 ns after the edge and 609 ns after settling
    assert recovery == pytest.approx(609.0, abs=1.0)


def test_missing_wave_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_columns(tmp_path / "wave.txt", 13)


def test_garbled_wave_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.4 0.4\n1e-9 0.4 nan?\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_columns(path, 3)


def test_waveform_that_ends_early():
    short = TIME[:1000]
    with pytest.raises(MeasureError, match="no waveform"):
        settle.settling(short, [np.full_like(short, VDD)], [1], 100.0, 2000.0, VDD)


def test_vectors_file_round_trip(tmp_path):
    path = tmp_path / "vectors.txt"
    vectors.write(path, 7)
    seed, pairs = vectors.read(path)
    assert seed == 7 and len(pairs) == 200 and pairs[0] == (0, 0)
    assert pairs == vectors.draw(7)
    assert vectors.draw(8) != pairs


def test_committed_vectors_are_the_generator_output():
    from conftest import CASES
    text = (CASES / "vectors.txt").read_text()
    seed, _ = vectors.read(CASES / "vectors.txt")
    assert text == vectors.text(seed)


@pytest.mark.parametrize("content, message", [
    ("", "first line"),
    ("00 00\n", "first line"),
    ("# written by `python -m solvesense vectors --seed 3`, seed 3\n00 00\n1G 00\n", "hexadecimal"),
    ("# written by `python -m solvesense vectors --seed 3`, seed 3\n", "no operand pairs"),
    ("# written by `python -m solvesense vectors --seed 3`, seed 3\n01 00\n", "0 \\+ 0"),
])
def test_garbled_vectors_file(tmp_path, content, message):
    path = tmp_path / "vectors.txt"
    path.write_text(content)
    with pytest.raises(vectors.VectorError, match=message):
        vectors.read(path)


def test_missing_vectors_file(tmp_path):
    with pytest.raises(vectors.VectorError, match="cannot read"):
        vectors.read(tmp_path / "none.txt")


def test_pre_run_holds_both_ripples_in_both_orders():
    sequence, ripples = vectors.pre_run()
    pairs = {name: (sequence[index - 1], sequence[index]) for name, index in ripples.items()}
    assert pairs["rise_ab"] == ((0, 0), (0xFF, 0x01))
    assert pairs["fall_ab"] == ((0xFF, 0x01), (0xFF, 0x00))
    assert pairs["rise_ba"] == ((0, 0), (0x01, 0xFF))
    assert pairs["fall_ba"] == ((0x01, 0xFF), (0x00, 0xFF))
    assert vectors.outputs(0xFF, 0x01) == [0] * 8 + [1]


def test_window_end_a_rounding_past_the_last_point():
    load = wave(VDD, (800, 0.0))
    stop = TIME[-1] * (1 + 1e-12)
    assert settle.settling(TIME, [load], [0], 100.0, stop, VDD)[1]


def test_margins_of_two_runs(tmp_path):
    from solvesense.measure.vectors import margins, read_rows, write_rows
    pairs = [(0, 0), (1, 2), (3, 4)]
    first = rows_of([0.0, 300.0, 900.0], [500.0, 800.0, 1000.0])
    second = rows_of([0.0, 300.0, 900.0], [250.0, None, 700.0])
    for name, rows in (("first", first), ("second", second)):
        write_rows(tmp_path / f"{name}.tsv", pairs, rows)
    lines = margins(read_rows(tmp_path / "first.tsv"), read_rows(tmp_path / "second.tsv"), per_line=3)
    assert lines[2] == "| 0+ first | 500 | 500 | 100 |"
    assert lines[3] == "| 0+ second | 250 | none | -200 |"


def test_margins_of_runs_of_different_length(tmp_path):
    from solvesense.measure.vectors import margins
    with pytest.raises(MeasureError, match="different numbers"):
        margins([(0.0, 1.0)], [(0.0, 1.0), (1.0, 2.0)])


@pytest.mark.parametrize("content", ["", "vector a b t_comp_ns t_req_ns settled vlog_dip_mv\n0 00 00 x 5 1 0\n",
                                     "vector a b t_comp_ns t_req_ns settled vlog_dip_mv\n1 00 00 0 5 1 0\n"])
def test_garbled_rows_file(tmp_path, content):
    from solvesense.measure.vectors import read_rows
    path = tmp_path / "vectors.tsv"
    path.write_text(content)
    with pytest.raises(MeasureError):
        read_rows(path)


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_figures_take_the_longest_in_both_orders(order):
    from solvesense.measure.timing import ripple_figures
    rows = [{"t_comp": 4000.0, "t_req": 5000.0, "recovery": 1500.0},
            {"t_comp": 4800.0, "t_req": 4500.0, "recovery": 300.0}][::order]
    assert ripple_figures(dict(zip(["rise_ab", "fall_ab"], rows))) == (4800.0, 5000.0, 1500.0)


def test_pre_run_without_ripples_fails():
    from solvesense.measure.timing import ripple_figures
    with pytest.raises(MeasureError, match="no ripple"):
        ripple_figures({})


def test_bench_command_without_its_environment_fails(monkeypatch, capsys):
    from solvesense.measure.vectors import main
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["--design", "design/cdet_sky130.toml", "--load", "design/rca8_sky130.toml",
                 "--vectors", "tests/cases/vectors.txt"]) == 1
    assert "is not set" in capsys.readouterr().err


def test_bench_command_with_a_garbled_vectors_file_fails(tmp_path, monkeypatch, capsys):
    from solvesense.measure.vectors import main
    from conftest import ROOT
    bad = tmp_path / "vectors.txt"
    bad.write_text("00 00\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.4")):
        monkeypatch.setenv(name, value)
    assert main(["--design", str(ROOT / "design/cdet_sky130.toml"), "--load", str(ROOT / "design/rca8_sky130.toml"),
                 "--vectors", str(bad)]) == 1
    assert "first line" in capsys.readouterr().err


# PEER FIGURES

def test_peer_figures_of_a_hand_table():
    rows = rows_of([0.0, 1000.0, 2000.0, 3000.0], [1500.0, 2000.0, 2500.0, 3500.0])
    figures = settle.figures(rows, 4000.0, VDD)
    peers = settle.peer_figures(rows, figures, 1600.0, 12000.0)
    # mean t_req 2375 ns and mean t_comp 1500 ns against a worst case of 4000 ns
    assert figures["mean_saving_pct"] == pytest.approx(40.625)
    assert peers["ideal_supply_carry_ns"] == 1600.0
    assert peers["sensor_penalty"] == pytest.approx(2.5)
    assert peers["ideal_saving_pct"] == pytest.approx(62.5)
    assert peers["saving_ratio"] == pytest.approx(0.65)
    assert peers["cycle_ratio"] == pytest.approx((2375.0 + 12000.0) / 1600.0)


def test_peer_figures_with_a_missing_pulse_and_a_longer_draw():
    # the draw's 5000 ns is the worst case; the missing pulse counts in the ideal saving, not in the mean Request
    rows = rows_of([5000.0, 1000.0, 2000.0, 0.0], [5200.0, None, 2600.0, 1000.0])
    figures = settle.figures(rows, 4000.0, VDD)
    peers = settle.peer_figures(rows, figures, 2000.0, 3000.0)
    assert figures["worst_comp_ns"] == 5000.0
    assert peers["sensor_penalty"] == pytest.approx(2.0)
    assert peers["ideal_saving_pct"] == pytest.approx(60.0)
    assert peers["saving_ratio"] == pytest.approx(100 * (1 - 2933.3333 / 5000.0) / 60.0, rel=1e-6)
    assert peers["cycle_ratio"] == pytest.approx((8800.0 / 3 + 3000.0) / 2000.0)


def test_peer_figures_without_an_ideal_carry_fail():
    rows = rows_of([0.0, 1000.0, 2000.0], [1500.0, 2000.0, 2500.0])
    with pytest.raises(MeasureError, match="ideal-supply"):
        settle.peer_figures(rows, settle.figures(rows, 4000.0, VDD), 0.0, 12000.0)


def test_peer_figures_of_a_draw_of_worst_cases_fail():
    rows = rows_of([4000.0, 4000.0, 4000.0], [4100.0, 4200.0, 4300.0])
    with pytest.raises(MeasureError, match="undefined"):
        settle.peer_figures(rows, settle.figures(rows, 4000.0, VDD), 1600.0, 12000.0)


# BAD COUNTS

@pytest.mark.parametrize("count", [-4, 0])
def test_vectors_command_refuses_a_count_below_one(tmp_path, capsys, count):
    from solvesense.cli import main
    path = tmp_path / "draw" / "vectors.txt"
    assert main(["vectors", "--seed", "3", "--count", str(count), "-o", str(path)]) == 2
    assert "at least one pair" in capsys.readouterr().err
    assert not (tmp_path / "draw").exists()


def test_vectors_command_writes_a_single_pair(tmp_path):
    from solvesense.cli import main
    path = tmp_path / "vectors.txt"
    assert main(["vectors", "--seed", "3", "--count", "1", "-o", str(path)]) == 0
    assert vectors.read(path) == (3, [(0, 0)])


@pytest.mark.parametrize("count", [199, 1])
def test_bench_command_refuses_a_short_draw(tmp_path, monkeypatch, capsys, count):
    from solvesense.measure.vectors import main
    from conftest import ROOT
    path = tmp_path / "vectors.txt"
    vectors.write(path, 3, count)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.4")):
        monkeypatch.setenv(name, value)
    assert main(["--design", str(ROOT / "design/cdet_sky130.toml"), "--load", str(ROOT / "design/rca8_sky130.toml"),
                 "--vectors", str(path)]) == 1
    assert f"holds {count} pairs" in capsys.readouterr().err
    assert not (tmp_path / "vectors.tsv").exists()


@pytest.mark.parametrize("count", [0, -4, 201])
def test_trial_refuses_a_count_outside_the_draw(tmp_path, count):
    from solvesense.measure.vectors import trial
    from conftest import ROOT
    with pytest.raises(MeasureError, match="1 to 200 vectors"):
        trial(ROOT / "design/cdet_sky130.toml", ROOT / "design/rca8_sky130.toml", ROOT / "tests/cases/vectors.txt",
              "tt", count, tmp_path)
    assert not (tmp_path / "cdet.spice").exists()


# LINE OF T_REQ AGAINST T_COMP
def test_line_fit_by_hand():
    # t_req = 3000 + 0.5 t_comp exactly, then one point moved so that the fit is worked by hand
    assert settle.line_fit([0.0, 1000.0, 2000.0], [3000.0, 3500.0, 4000.0]) == pytest.approx((0.5, 3000.0))
    # points (0, 0), (1, 1), (2, 3): slope 1.5, intercept -1/6
    slope, intercept = settle.line_fit([0.0, 1.0, 2.0], [0.0, 1.0, 3.0])
    assert slope == pytest.approx(1.5)
    assert intercept == pytest.approx(-1 / 6)


def test_line_fit_needs_three_points_and_a_spread():
    with pytest.raises(MeasureError, match="at least three"):
        settle.line_fit([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasureError, match="t_comp does not vary"):
        settle.line_fit([5.0, 5.0, 5.0], [1.0, 2.0, 3.0])


def test_figures_print_the_line():
    rows = [{"t_comp": t, "settled": True, "t_req": 3000.0 + 0.5 * t, "dip": 0.01, "recovery": 100.0}
            for t in (0.0, 1000.0, 2000.0, 4000.0)]
    figures = settle.figures(rows, 4000.0, 0.4)
    assert figures["req_slope"] == pytest.approx(0.5)
    assert figures["req_intercept_ns"] == pytest.approx(3000.0)
