import numpy as np
import pytest

from solvesense import vectors
from solvesense.bench import LOADS, load_node, state_table
from solvesense.measure import MeasureError
from solvesense.measure import handshake

VDD = 0.4
TIME = np.arange(0.0, 6000.0, 1.0)
# 0 + 0, then 00 + 01: only S0 changes, so only its load inverter output (ls0) falls
ONE = [(0x00, 0x00), (0x00, 0x01)]


def wave(start, *changes):
    """A waveform on TIME that starts at start and ramps over 10 ns to each (time, level)."""
    values = np.full_like(TIME, start)
    for at, level in changes:
        ramp = np.clip((TIME - at) / 10.0, 0.0, 1.0)
        values = values + (level - values[np.searchsorted(TIME, at)]) * ramp * (TIME >= at)
    return values


def waves(tog=(), req=(), trig=(), ls0=(), latch=(), fin=None, vlog=(), buf_n=()):
    """Saved waveforms of a launched run; each argument lists (time, level) changes of one node."""
    saved = {load_node(name): wave(VDD) for name in LOADS}
    saved["vlog"] = wave(0.35, *vlog)
    saved["buf_n"] = wave(0.0, *buf_n)
    saved[load_node("S0")] = wave(VDD, *ls0)
    saved["req"] = wave(VDD, *req)
    saved["trig"] = wave(0.0, *trig)
    saved["tog"] = wave(0.0, *tog)
    saved["mono_n3"] = wave(0.0, *latch)
    saved["fin"] = wave(0.0, *(() if fin is None else ((fin, VDD),)))
    return saved


def pulse(at, width, high=VDD, low=0.0):
    return ((at, high), (at + width, low))


def one_launch(req_rise, ls0=((700, 0.0),), fin=3000):
    """One launch at 100 ns (its edge at 105 ns), a trigger from 250 to 550 ns, REQ low from 300 ns."""
    return waves(tog=((100, VDD),), req=((300, 0.0), (req_rise, VDD)), trig=pulse(250, 300), ls0=ls0,
                 latch=((400, VDD), (req_rise, 0.0)), fin=fin)


@pytest.mark.parametrize("offset", [-1.0, 1.0])
def test_margin_either_side_of_zero(offset):
    # ls0 crosses VDD / 2 at 705 ns, REQ rises through VDD / 2 at req_rise + 5 ns
    rows, unlaunched = handshake.launches(TIME, one_launch(700 + offset), ONE, VDD)
    assert unlaunched == 0
    assert rows[0]["t_comp"] == pytest.approx(600.0)
    assert rows[0]["margin"] == pytest.approx(offset, abs=1e-6)
    assert rows[0]["one_pulse"]


def test_cut_off_addition_reads_negative():
    # case 1: ls0 crosses once before REQ (a glitch down) and back up, so it is still wrong at the release and
    # until the window's end; its last crossing comes before REQ
    saved = one_launch(900, ls0=((400, 0.0), (600, VDD)))
    rows, _ = handshake.launches(TIME, saved, ONE, VDD)
    assert rows[0]["t_comp"] < rows[0]["t_req"]
    assert rows[0]["margin"] == pytest.approx(905.0 - 3005.0)


def test_output_that_changes_after_the_release():
    # ls0 reaches its level at 705 ns, then glitches at 1200 ns and settles again at 1505 ns
    saved = one_launch(900, ls0=((700, 0.0), (1200, VDD), (1500, 0.0)))
    rows, _ = handshake.launches(TIME, saved, ONE, VDD)
    assert rows[0]["margin"] == pytest.approx(905.0 - 1505.0)


def test_missing_pulse_releases_at_the_trigger_fall():
    saved = waves(tog=((100, VDD),), trig=pulse(250, 300), ls0=((400, 0.0),), fin=3000)
    rows, _ = handshake.launches(TIME, saved, ONE, VDD)
    assert not rows[0]["one_pulse"]
    assert rows[0]["pulses"] == 0
    assert rows[0]["release"] == pytest.approx(555.0)
    assert rows[0]["margin"] == pytest.approx(555.0 - 405.0)
    assert handshake.summary([(rows, 0)])["pulse_errors"] == 1


def test_double_pulse_is_an_error():
    saved = waves(tog=((100, VDD),), req=((300, 0.0), (900, VDD), (1100, 0.0), (1400, VDD)),
                  trig=pulse(250, 300), ls0=((700, 0.0),), latch=((400, VDD),), fin=3000)
    rows, _ = handshake.launches(TIME, saved, ONE, VDD)
    assert rows[0]["pulses"] == 2
    assert not rows[0]["one_pulse"]
    assert rows[0]["release"] == pytest.approx(905.0)


def test_req_low_at_the_edge_is_an_error():
    saved = waves(tog=((100, VDD),), req=((50, 0.0), (900, VDD)), trig=pulse(250, 300), ls0=((700, 0.0),),
                  latch=((400, VDD),), fin=3000)
    rows, _ = handshake.launches(TIME, saved, ONE, VDD)
    assert not rows[0]["one_pulse"]


def test_stalled_pipeline_reads_the_whole_window():
    # REQ falls and never rises: the next pair is never launched and the run ends at its bound
    saved = waves(tog=((100, VDD),), req=((300, 0.0),), trig=pulse(250, 300), ls0=((700, 0.0),),
                  latch=((400, VDD),))
    rows, unlaunched = handshake.launches(TIME, saved, ONE + [(0, 0)], VDD)
    assert unlaunched == 1
    assert rows[0]["release"] is None
    assert rows[0]["margin"] == pytest.approx(-(TIME[-1] - 105.0))
    assert handshake.summary([(rows, unlaunched)])["pulse_errors"] == 2


def test_run_that_ends_short_with_req_high_fails():
    saved = one_launch(900)
    with pytest.raises(MeasureError, match="bound is too short"):
        handshake.launches(TIME, saved, ONE + [(0, 0)], VDD)


def test_latch_time_from_the_trigger_rise():
    rows, _ = handshake.launches(TIME, one_launch(900), ONE, VDD)
    # TRIG crosses at 255 ns, mono_n3 at 405 ns
    assert rows[0]["latch"] == pytest.approx(150.0)


def row(margin, latch=100.0, one_pulse=True):
    return {"margin": margin, "latch": latch, "one_pulse": one_pulse}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_across_launch_delays(order):
    runs = [([row(30.0, latch=120.0), row(12.0)], 0), ([row(-4.0), row(50.0, latch=180.0, one_pulse=False)], 0)]
    figures = handshake.summary(runs[::order])
    assert figures["min_margin_ns"] == -4.0
    assert figures["pulse_errors"] == 1
    assert figures["trig_min_ns"] == 180.0


def test_summary_without_a_latch_has_no_latch_time():
    figures = handshake.summary([([row(-10.0, latch=None), row(-20.0, latch=None)], 0)])
    assert "trig_min_ns" not in figures
    assert figures["unlatched"] == 2
    assert figures["min_margin_ns"] == -20.0


def test_run_without_the_latch_probe_fails():
    saved = one_launch(900)
    del saved["mono_n3"]
    with pytest.raises(MeasureError, match="saved no mono_n3"):
        handshake.launches(TIME, saved, ONE, VDD)


def test_more_launches_than_pairs_fails():
    saved = waves(tog=((100, VDD), (2000, 0.0)), req=((300, 0.0), (900, VDD)), trig=pulse(250, 300))
    with pytest.raises(MeasureError, match="2 launches for 1 pairs"):
        handshake.launches(TIME, saved, ONE, VDD)


def test_run_without_a_launch_fails():
    with pytest.raises(MeasureError, match="no launch"):
        handshake.launches(TIME, waves(), ONE, VDD)


def test_launch_delays_of_the_plan():
    assert handshake.launch_delays(50.0, 4000.0) == [50.0, 100.0, 4000.0]


def test_recovery_shorter_than_the_minimum_launches_at_the_minimum():
    assert handshake.launch_delays(8000.0, 2000.0) == [8000.0, 16000.0, 8000.0]


def test_state_table_holds_the_sequence():
    table = state_table([(0x00, 0x00), (0x01, 0x80), (0x01, 0x80)]).splitlines()
    states = [line for line in table[1:] if "->" in line and not line.startswith(" ")]
    assert len(states) == 4
    first = states[1].split()
    # state 1: A0 is 1 and B7 is 1, so their inverted bits are 0; tog 1, run 1, fixed 0, fin 0
    bits = first[1:21]
    assert bits[0] == "0s" and bits[15] == "0s" and bits[1] == "1s"
    assert bits[16:] == ["1s", "1s", "0s", "0s"]
    # the last state keeps tog of the last pair and sets fin
    assert states[3].split()[17:21] == ["0s", "1s", "0s", "1s"]


def test_handshake_sequence_file(tmp_path):
    path = tmp_path / "handshake.txt"
    vectors.write_handshake(path)
    seed, pairs = vectors.read(path)
    assert seed is None
    assert pairs == [(a, b) for a, b, _ in vectors.HANDSHAKE]
    assert (tmp_path / "handshake.txt").read_text() == vectors.handshake_text()


def test_committed_handshake_sequence_matches_its_generator():
    from pathlib import Path
    committed = Path(__file__).parent / "cases" / "handshake.txt"
    assert committed.read_text() == vectors.handshake_text()


@pytest.mark.parametrize("text, message", [
    ("# written by `python -m solvesense vectors --handshake`, the handshake sequence\n00 00\nFF\n",
     "two hexadecimal bytes"),
    ("00 00\nFF 01\n", "does not name the generator"),
    ("# written by `python -m solvesense vectors --handshake`, the handshake sequence\nFF 01\n", "start from 0 \\+ 0"),
])
def test_garbled_sequence_fails(tmp_path, text, message):
    path = tmp_path / "handshake.txt"
    path.write_text(text)
    with pytest.raises(vectors.VectorError, match=message):
        vectors.read(path)


def test_missing_sequence_fails(tmp_path):
    with pytest.raises(vectors.VectorError, match="cannot read"):
        vectors.read(tmp_path / "absent.txt")


def test_sequence_holds_both_ripples_in_both_orders():
    pairs = [(a, b) for a, b, _ in vectors.HANDSHAKE]
    for first, second in vectors.RIPPLES.values():
        found = [index for index in range(1, len(pairs)) if pairs[index] == second]
        assert found, f"no {second}"
    # each full ripple comes after at least two different predecessors in one of its operand orders
    rising = [pairs[index - 1] for index in range(1, len(pairs)) if pairs[index] in ((0xFF, 0x01), (0x01, 0xFF))]
    falling = [pairs[index - 1] for index in range(1, len(pairs)) if pairs[index] in ((0xFF, 0x00), (0x00, 0xFF))]
    assert len(set(rising)) >= 3 and len(set(falling)) >= 3


@pytest.mark.parametrize("content, message", [(None, "cannot read"), ("00 00\nFF 01\n", "does not name")])
def test_bench_command_with_a_missing_or_garbled_sequence_fails(tmp_path, monkeypatch, capsys, content, message):
    from solvesense.measure.handshake import main
    from conftest import ROOT
    path = tmp_path / "handshake.txt"
    if content is not None:
        path.write_text(content)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.4")):
        monkeypatch.setenv(name, value)
    assert main(["--design", str(ROOT / "design/cdet_sky130.toml"), "--load", str(ROOT / "design/rca8_sky130.toml"),
                 "--sequence", str(path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "handshake.tsv").exists()


# OPENING OF THE AUTO-ZERO
def test_kick_end_and_dip_start_by_hand():
    # the edge at 105 ns; VLOG rises 20 mV at 120 ns, falls back through its level at 250 ns and 1 mV below it at
    # 255 ns on its way 30 mV down
    vlog = wave(0.35, (120, 0.37), (240, 0.32))
    kick_end, dip_start = handshake.vlog_events(TIME, vlog, 105.0, 3000.0)
    assert kick_end == pytest.approx(240 + 10 * 20 / 50 - 105, abs=0.01)
    assert dip_start == pytest.approx(240 + 10 * 21 / 50 - 105, abs=0.01)


def test_a_rise_after_the_trigger_is_no_kick():
    vlog = wave(0.35, (600, 0.37), (900, 0.32))
    assert handshake.vlog_events(TIME, vlog, 105.0, 3000.0, kick_by=560.0)[0] is None
    assert handshake.vlog_events(TIME, vlog, 105.0, 3000.0, kick_by=620.0)[0] == pytest.approx(900 + 4 - 105,
                                                                                               abs=0.01)


def test_no_kick_and_no_dip():
    assert handshake.vlog_events(TIME, wave(0.35), 105.0, 3000.0) == (None, None)
    # a move of less than the threshold is neither
    assert handshake.vlog_events(TIME, wave(0.35, (120, 0.3509), (500, 0.3491)), 105.0, 3000.0) == (None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_opening_figures_take_the_latest_kick_and_the_earliest_dip(order):
    def launch(kick, dip, opening):
        return {"margin": 10.0, "one_pulse": True, "latch": 50.0, "opening": opening, "kick_end": kick,
                "dip_start": dip}

    rows = [launch(70.0, 200.0, 150.0), launch(120.0, 90.0, 160.0)][::order]
    figures = handshake.summary([(rows, 0)])
    assert figures["kick_end_ns"] == 120.0
    assert figures["dip_start_ns"] == 90.0
    assert figures["opening_max_ns"] == 160.0
    assert figures["opening_min_ns"] == 150.0


def test_a_run_without_buf_n_fails():
    saved = one_launch(900)
    del saved["buf_n"]
    with pytest.raises(MeasureError, match="saved no buf_n"):
        handshake.launches(TIME, saved, ONE, VDD)


def test_opening_from_buf_n():
    saved = one_launch(900)
    saved["buf_n"] = wave(0.0, (320, VDD), (900, 0.0))
    rows, _ = handshake.launches(TIME, saved, ONE, VDD)
    assert rows[0]["opening"] == pytest.approx(320 + 5 - 105, abs=0.01)
