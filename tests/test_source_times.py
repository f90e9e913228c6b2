import re

import pytest

from solvesense import spice, vectors
from solvesense.bench import EDGE_NS, deck, edge_times, launched_deck
from solvesense.design import load_design
from solvesense.measure.handshake import bound

from conftest import CASES, ROOT, need_tool

# the fixed period of each corner in the clean-clone CI at commit a2759a4 (the handshake decks' lead); the vectors
# bench runs tt and ss, the handshake bench all three, startup tt and ss
PERIOD_NS = {"tt": 17800.0, "ff": 13290.0, "ss": 125090.0}
# the longest ripple Request, rounded up; at ss the full carry (62.5 us) stands in for the 16.4 us Request, for a
# longer run
LONGEST_REQ_NS = {"tt": 5800.0, "ff": 1300.0, "ss": 62600.0}


def design():
    return load_design(ROOT / "design" / "cdet_sky130.toml"), load_design(ROOT / "design" / "rca8_sky130.toml")


def pwl_times(text):
    """The time points of every PWL source of a deck, in ns, one list a source."""
    sources = []
    for body in re.findall(r"pwl\(([^)]*)\)", text):
        fields = body.split()
        sources.append([float(field.removesuffix("n")) for field in fields[0::2]])
    assert sources, "the deck holds no PWL source"
    return sources


def assert_increasing(sources):
    for times in sources:
        assert all(later > earlier for earlier, later in zip(times, times[1:])), times


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("stretch", [1, 2])
def test_vectors_draw_times_increase(corner, stretch):
    cdet, rca8 = design()
    _, pairs = vectors.read(CASES / "vectors.txt")
    period = stretch * PERIOD_NS[corner]
    trigger = cdet["trigger"]
    text, _, edges, stop = deck("draw", pairs, period, trigger["width_ns"][corner], period / 200, rca8,
                                trig_delay_ns=trigger["delay_ns"][corner])
    sources = pwl_times(text)
    assert_increasing(sources)

    # the last trigger and the last operand ramp sit exactly where the deck put them, to 0.1 ns
    start = edge_times(len(pairs), period, period)[-1]
    trig = sources[-1]
    assert trig[-4] == pytest.approx(start + trigger["delay_ns"][corner], abs=0.05)
    assert trig[-1] - trig[-4] == pytest.approx(2 * EDGE_NS + trigger["width_ns"][corner], abs=0.05)
    ramps = [times[-1] - times[-2] for times in sources[:-1] if times[-1] > start - 1]
    assert ramps and all(ramp == pytest.approx(EDGE_NS, abs=0.05) for ramp in ramps)
    assert stop == pytest.approx(start + period)
    assert f"{stop:.3f}n" in text


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_handshake_and_startup_times_increase(corner, tmp_path):
    cdet, rca8 = design()
    trigger = cdet["trigger"]
    _, sequence = vectors.read(CASES / "handshake.txt")
    setup = {"trig_delay_ns": trigger["delay_ns"][corner], "trig_ns": trigger["width_ns"][corner]}
    launch = 2 * trigger["launch_min_ns"]
    period = PERIOD_NS[corner]
    stop = period + bound(len(sequence), launch, setup, LONGEST_REQ_NS[corner])
    text, _ = launched_deck("handshake", sequence, rca8, 0.4, setup["trig_ns"], setup["trig_delay_ns"], launch,
                            period / 200, stop, period, "states")
    assert_increasing(pwl_times(text))
    assert f"rise_delay={launch:.3f}n" in text

    # the startup run: a ramp, then launches at a fixed period from the 17th on
    text, _ = launched_deck("startup", sequence, rca8, 0.4, setup["trig_ns"], setup["trig_delay_ns"], launch,
                            period / 200, 20 * stop, 1000.0, "states", ramp_ns=1000.0, period_ns=period,
                            fixed_from=17)
    assert_increasing(pwl_times(text))
    assert f"rise_delay={period:.3f}n" in text


def test_ngspice_warning_of_non_increasing_times_fails_the_run(tmp_path):
    need_tool("ngspice")
    text = "* two points at one time\nv1 a 0 pwl(0 0 1000000.0n 0 1000000.0n 0.4 2000000.0n 0.4)\nr1 a 0 1k\n"
    text += ".control\ntran 1u 3m\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="see rounded.sp.log"):
        spice.run(text, tmp_path, "rounded.sp")
    assert "non-increasing" in (tmp_path / "rounded.sp.log").read_text()
