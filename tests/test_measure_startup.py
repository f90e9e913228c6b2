import pytest

from solvesense import vectors
from solvesense.measure import MeasureError
from solvesense.measure import startup


def row(margin, one_pulse=True):
    return {"margin": margin, "one_pulse": one_pulse}


def test_first_valid_after_the_last_bad_trigger():
    rows = [row(10), row(-5), row(3), row(0), row(40)]
    assert startup.first_valid(rows) == 2


def test_double_pulse_late_in_the_run_moves_the_time():
    rows = [row(10), row(20), row(30, one_pulse=False), row(40)]
    assert startup.first_valid(rows) == 3


def test_margin_just_below_zero_is_not_valid():
    assert startup.first_valid([row(5), row(-0.01)]) is None
    assert startup.first_valid([row(-0.01), row(0.0)]) == 1


def test_confirmation_moves_the_time_one_spacing_later():
    edges = [1000.0, 4000.0, 7000.0, 10000.0]
    tried = []

    def confirm(edge):
        tried.append(edge)
        # the full carry at 4000 ns gives an early Request; at 7000 ns it passes
        return edge >= 7000.0

    assert startup.confirmed_time(edges, 1, confirm) == (7000.0, 2)
    assert tried == [4000.0, 7000.0]


def test_confirmation_that_passes_at_once():
    assert startup.confirmed_time([1000.0, 4000.0], 0, lambda edge: True) == (1000.0, 0)


def test_no_confirmation_passes():
    assert startup.confirmed_time([1000.0, 4000.0], 0, lambda edge: False) == (None, None)
    assert startup.confirmed_time([1000.0], None, lambda edge: True) == (None, None)


def test_sequence_holds_short_computations_then_ten_of_the_draw():
    draw = vectors.draw(1)
    sequence = startup.sequence_of(draw)
    assert sequence[0] == (0, 0)
    assert sequence[1:1 + len(startup.SHORT)] == startup.SHORT
    assert sequence[-10:] == draw[1:11]


def test_short_draw_fails():
    with pytest.raises(MeasureError, match="fewer than 11 pairs"):
        startup.sequence_of(vectors.draw(1, count=5))


def _bench_environment(monkeypatch, folder):
    for name, value in (("SIGNOFF_DIR", str(folder)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.4")):
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("content, message", [(None, "cannot read"), ("00 00\n", "first line")])
def test_bench_command_with_a_missing_or_garbled_vectors_file_fails(tmp_path, monkeypatch, capsys, content,
                                                                    message):
    from solvesense.measure.startup import main
    from conftest import ROOT
    path = tmp_path / "vectors.txt"
    if content is not None:
        path.write_text(content)
    _bench_environment(monkeypatch, tmp_path)
    assert main(["--design", str(ROOT / "design/cdet_sky130.toml"), "--load", str(ROOT / "design/rca8_sky130.toml"),
                 "--vectors", str(path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "startup.tsv").exists()


def test_bench_command_without_its_environment_fails(monkeypatch, capsys):
    from solvesense.measure.startup import main
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--design", "design/cdet_sky130.toml", "--load", "design/rca8_sky130.toml",
                 "--vectors", "tests/cases/vectors.txt"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
