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
