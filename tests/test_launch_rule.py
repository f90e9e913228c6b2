import pytest

from solvesense.measure import MeasureError
from solvesense.measure.timing import launch_rule, least_gap, period_of, refined
from solvesense.measure.vectors import LaunchRuleError, keep_launch_rule


# PERIOD

@pytest.mark.parametrize("carry, period", [(8001.0, 16010.0), (7999.0, 16000.0)])
def test_twice_the_full_carry_either_side_of_the_request_term(carry, period):
    # the Request term is 4000 + 12000 = 16000 ns
    assert period_of(carry, 4000.0, 1000.0, 12000.0) == period


@pytest.mark.parametrize("recovery, period", [(12001.0, 16010.0), (11999.0, 16000.0)])
def test_recovery_either_side_of_the_launch_delay(recovery, period):
    assert period_of(1000.0, 4000.0, recovery, 12000.0) == period


@pytest.mark.parametrize("longest, period", [(4001.0, 16010.0), (3999.0, 16000.0)])
def test_longest_request_just_past_its_term(longest, period):
    # twice the full carry is 16000 ns, so only a longer Request moves the period
    assert period_of(8000.0, longest, 1000.0, 12000.0) == period


def test_launch_rule_takes_the_greater_in_both_orders():
    assert launch_rule(12000.0, 3000.0) == launch_rule(3000.0, 12000.0) == 12000.0
    assert period_of(1000.0, 4000.0, 3000.0, 12000.0) == period_of(1000.0, 4000.0, 12000.0, 3000.0) == 16000.0


# LEAST GAP

def rows_of(requests):
    return [{"t_req": request} for request in requests]


@pytest.mark.parametrize("requests, gap", [([5000.0, 7000.0, 100.0], 3000.0), ([7000.0, 5000.0, 100.0], 3000.0)])
def test_least_gap_in_both_orders(requests, gap):
    assert least_gap(rows_of(requests), [0.0, 10000.0, 20000.0]) == gap


def test_least_gap_skips_missing_pulses_and_the_last_vector():
    # the last Request has no edge after it, and a vector with no pulse has no REQ rise of its own
    assert least_gap(rows_of([None, 6000.0, 9900.0]), [0.0, 10000.0, 20000.0]) == 4000.0


def test_request_past_the_next_edge_gives_a_negative_gap():
    assert least_gap(rows_of([10500.0, 100.0]), [0.0, 10000.0]) == -500.0


def test_no_request_before_an_edge_fails():
    with pytest.raises(MeasureError, match="cannot be checked"):
        least_gap(rows_of([None, 5000.0]), [0.0, 10000.0])


# REPEAT AND FAILURE

def fake_draw(request_of_period):
    """A draw of three vectors whose middle Request depends on the period; records every period run."""
    periods = []

    def run_draw(period):
        periods.append(period)
        rows = rows_of([1000.0, request_of_period(period), 500.0])
        return rows, [0.0, period, 2 * period], "waves"

    return run_draw, periods


def test_draw_that_keeps_the_rule_runs_once():
    run_draw, periods = fake_draw(lambda period: 4000.0)
    period, gap, repeats, result = keep_launch_rule(run_draw, 16000.0, 12000.0)
    assert (period, gap, repeats, periods) == (16000.0, 12000.0, 0, [16000.0])
    assert result[2] == "waves"


def test_gap_just_short_repeats_at_a_longer_period():
    # a Request 0.5 ns longer than the pre-run's leaves the gap 0.5 ns short; the period grows by one grid step
    run_draw, periods = fake_draw(lambda period: 4000.5)
    period, gap, repeats, _ = keep_launch_rule(run_draw, 16000.0, 12000.0)
    assert periods == [16000.0, 16010.0]
    assert repeats == 1
    assert gap == pytest.approx(12009.5)


def test_request_that_grows_with_the_period_is_caught_up_by_the_repeat():
    # 500 ns short at first; the Request then grows by 0.3 ns a ns of period, so once the shortfall would leave the
    # repeat 150 ns short, and twice it leaves 200 ns to spare
    run_draw, periods = fake_draw(lambda period: 4500.0 + 0.3 * (period - 16000.0))
    period, gap, repeats, _ = keep_launch_rule(run_draw, 16000.0, 12000.0)
    assert periods == [16000.0, 17000.0]
    assert gap == pytest.approx(12200.0)


def test_draw_that_breaks_the_rule_twice_fails():
    # the Request stretches with the period, as a drifting sample might
    run_draw, periods = fake_draw(lambda period: period - 11000.0)
    with pytest.raises(LaunchRuleError, match="launch rule broken"):
        keep_launch_rule(run_draw, 16000.0, 12000.0)
    assert periods == [16000.0, 18000.0]


# IDEAL-SUPPLY STEP

def fake_attempt(carries):
    steps = []

    def attempt(step):
        steps.append(step)
        return carries[len(steps) - 1]

    return attempt, steps


def test_step_already_fine_runs_once():
    attempt, steps = fake_attempt([2000.0])
    assert refined(attempt, 20.0) == 2000.0 and steps == [20.0]


def test_coarse_step_follows_the_carry_until_it_settles():
    # as at ss: 7405 ns at the sensor's step, 6660 ns at 74 ns, 6640 ns at 66.6 ns
    attempt, steps = fake_attempt([7405.0, 6660.0, 6640.0])
    assert refined(attempt, 625.0) == 6640.0
    assert steps == pytest.approx([625.0, 74.05, 66.6])


@pytest.mark.parametrize("finer, calls", [(1981.0, 2), (1979.0, 3)])
def test_carry_moving_either_side_of_one_percent(finer, calls):
    # 19 ns is within 1 % of 1981 ns and 21 ns is not within 1 % of 1979 ns, which needs one more run
    attempt, steps = fake_attempt([2000.0, finer, finer])
    assert refined(attempt, 49.0) == finer
    assert len(steps) == calls


def test_carry_that_never_settles_fails():
    attempt, _ = fake_attempt([8000.0, 6000.0, 4500.0, 3300.0])
    with pytest.raises(MeasureError, match="did not settle"):
        refined(attempt, 625.0)


def test_no_ideal_carry_fails():
    attempt, _ = fake_attempt([0.0])
    with pytest.raises(MeasureError, match="no full-carry time"):
        refined(attempt, 49.0)


# PRE-RUN UNDER THE RULE

def test_pre_run_doubles_its_period_while_an_edge_breaks_the_rule(monkeypatch):
    from solvesense import vectors
    from solvesense.measure import timing
    sequence, ripples = vectors.pre_run()
    periods = []

    def fake_simulate(sequence, period, step, setup, folder, name):
        periods.append((period, step))
        return None, None, [period * (index + 1) for index in range(len(sequence))], None

    def fake_measure(time, waves, edges, stop, sequence, vdd):
        # every Request 5000 ns: at a 16000 ns period an edge follows 11000 ns after a REQ rise
        return [{"t_comp": 4000.0, "settled": True, "t_req": 5000.0, "recovery": 1000.0} for _ in sequence]

    monkeypatch.setattr(timing, "PRE_PERIOD_NS", 16000.0)
    monkeypatch.setattr(timing, "simulate", fake_simulate)
    monkeypatch.setattr(timing, "measure", fake_measure)
    setup = {"launch_min_ns": 12000.0, "vdd": 0.4}
    full_carry, longest_req, recovery, chosen = timing.pre_run(setup, "unused")
    assert [period for period, _ in periods] == [16000.0, 32000.0, 32000.0]
    assert periods[-1][1] == pytest.approx(40.0)
    assert (full_carry, longest_req, recovery) == (4000.0, 5000.0, 1000.0)
    assert set(chosen) == set(ripples)


def test_pre_run_that_never_keeps_the_rule_fails(monkeypatch):
    from solvesense.measure import timing

    def fake_simulate(sequence, period, step, setup, folder, name):
        return None, None, [period * (index + 1) for index in range(len(sequence))], None

    def fake_measure(time, waves, edges, stop, sequence, vdd):
        # the Request keeps pace with the period, so no doubling leaves the launch delay after it
        period = edges[1] - edges[0]
        return [{"t_comp": 4000.0, "settled": True, "t_req": period - 1000.0, "recovery": 1000.0} for _ in sequence]

    monkeypatch.setattr(timing, "simulate", fake_simulate)
    monkeypatch.setattr(timing, "measure", fake_measure)
    with pytest.raises(MeasureError, match="at the launch delay"):
        timing.pre_run({"launch_min_ns": 12000.0, "vdd": 0.4}, "unused")
