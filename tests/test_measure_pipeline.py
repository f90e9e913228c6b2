import pytest

from solvesense.measure import MeasureError, handshake, pipeline, settle
from test_measure_handshake import ONE, TIME, VDD, one_launch, pulse, waves


# three more vectors that settle well before their Requests, since the correlation needs three with a Request
OTHERS = [{"t_comp": t_comp, "settled": True, "t_req": t_req, "dip": 0.0, "recovery": 0.0}
          for t_comp, t_req in ((100.0, 300.0), (200.0, 500.0), (150.0, 400.0))]


def figures(saved, sequence, full_carry=600.0):
    launched, unlaunched = handshake.launches(TIME, saved, sequence, VDD)
    rows = pipeline.draw_rows(TIME, saved, launched, unlaunched, VDD)
    return rows, settle.figures(rows + OTHERS, full_carry, VDD)


@pytest.mark.parametrize("offset, share", [(-1.0, 75.0), (1.0, 100.0)])
def test_request_either_side_of_settling(offset, share):
    # ls0 crosses VDD / 2 at 705 ns, REQ rises through it at req_rise + 5 ns; the edge is at 105 ns
    rows, found = figures(one_launch(700 + offset), ONE)
    assert rows[0]["t_comp"] == pytest.approx(600.0)
    assert rows[0]["t_req"] == pytest.approx(600.0 + offset)
    assert found["after_settle_pct"] == pytest.approx(share)


def test_launch_without_a_pulse_has_no_request():
    # the handshake bench releases such a launch at the trigger's fall; the vectors rows count it as early
    saved = waves(tog=((100, VDD),), trig=pulse(250, 300), ls0=((400, 0.0),), fin=3000)
    rows, found = figures(saved, ONE, full_carry=300.0)
    assert rows[0]["t_req"] is None
    assert found["after_settle_pct"] == pytest.approx(75.0)
    assert found["missing_pulses"] == 1


def test_req_low_at_the_edge_has_no_request():
    # REQ is low at the edge (105 ns), then gives a pulse of its own from 300 to 900 ns, after the sum at 705 ns
    saved = waves(tog=((100, VDD),), req=((50, 0.0), (150, VDD), (300, 0.0), (900, VDD)), trig=pulse(250, 300),
                  ls0=((700, 0.0),), latch=((400, VDD),), fin=3000)
    rows, found = figures(saved, ONE)
    assert rows[0]["t_req"] is None
    assert found["after_settle_pct"] == pytest.approx(75.0)


def test_stalled_pipeline_counts_the_pairs_never_launched_as_early():
    saved = waves(tog=((100, VDD),), req=((300, 0.0),), trig=pulse(250, 300), ls0=((700, 0.0),),
                  latch=((400, VDD),))
    launched, unlaunched = handshake.launches(TIME, saved, ONE + [(0, 0)], VDD)
    rows = pipeline.draw_rows(TIME, saved, launched, unlaunched, VDD)
    assert len(rows) == 2
    assert [row["t_req"] for row in rows] == [None, None]
    assert not rows[1]["settled"]


def test_saving_is_taken_against_the_pre_run_where_it_is_longer():
    # one vector of 600 ns with its Request at 800 ns beside 300, 500 and 400 ns; the pre-run's worst is 1000 ns
    _, found = figures(one_launch(900), ONE, full_carry=1000.0)
    assert found["worst_comp_ns"] == 1000.0
    assert found["mean_saving_pct"] == pytest.approx(100 * (1 - 2000 / 4 / 1000))
    # and against the draw where the pre-run is shorter
    _, found = figures(one_launch(900), ONE, full_carry=500.0)
    assert found["worst_comp_ns"] == pytest.approx(600.0)


def test_vlog_dip_of_each_launch():
    saved = one_launch(900)
    saved["vlog"] = waves(vlog=((400, 0.33), (1000, 0.35)))["vlog"]
    rows, found = figures(saved, ONE)
    assert rows[0]["dip"] == pytest.approx(0.02)
    assert found["vlog_drop_mv"] == pytest.approx(20.0)


def test_command_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pipeline.main(["--design", "design/cdet_sky130.toml", "--load", "design/rca8_sky130.toml",
                          "--vectors", "tests/cases/vectors.txt"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_with_a_short_draw_fails(monkeypatch, capsys, tmp_path):
    short = tmp_path / "short.txt"
    lines = (pipeline.Path(__file__).parent / "cases" / "vectors.txt").read_text().splitlines()
    short.write_text("\n".join(lines[:50]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.4")
    assert pipeline.main(["--design", "design/cdet_sky130.toml", "--load", "design/rca8_sky130.toml",
                          "--vectors", str(short)]) == 1
    assert "the vectors rows are judged on 200" in capsys.readouterr().err


def test_trial_of_no_vectors_fails(tmp_path):
    with pytest.raises(MeasureError, match="a trial runs 1 to 200 vectors"):
        pipeline.trial("design/cdet_sky130.toml", "design/rca8_sky130.toml", "tests/cases/vectors.txt", "tt", 0,
                       tmp_path)
