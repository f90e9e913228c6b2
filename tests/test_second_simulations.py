"""Bench figures against decks of their own: fixed-time sources, numpy crossings, none of the benches' measurement."""

import numpy as np
import pytest

from solvesense import spice, vectors
from solvesense.bench import inverter_subckt
from solvesense.design import load_design
from solvesense.measure import handshake, pipeline, startup, timing

from conftest import CASES, ROOT, built, need_tool

VDD = 0.4
HALF = VDD / 2
RAMP_NS = 5.0
STEP_NS = 45.0
LEAD_NS = 10000.0
BITS = 8


@pytest.fixture(scope="module")
def design():
    need_tool("ngspice")
    cdet = load_design(ROOT / "design" / "cdet_sky130.toml")
    rca8 = load_design(ROOT / "design" / "rca8_sky130.toml")
    return cdet, rca8


def header(cdet):
    return (spice.model_header(cdet["kit"]) + f".param vdd={VDD}\n" + built("sky130/cdet.spice").read_text()
            + built("sky130/rca8.spice").read_text())


def own_deck(rca8, events, stop_ns, trigger=None, ramp_ns=None, detector=True):
    """Operands at fixed times: events are (start of the 5 ns ramp, (a, b)), the first one the state from 0 on.

    trigger is (delay, width) of TRIG after each ramp start but the first. Saves the nine outputs at inverters on
    VDD, REQ and TRIG.
    """
    supply = f"vdd vdd 0 pwl(0 0 {ramp_ns}n {VDD})" if ramp_ns else f"vdd vdd 0 {VDD}"
    lines = ["* second simulation", inverter_subckt(rca8), supply]
    lines.append("xdut vdd 0 vlog trig req cdet" if detector else "vtie vdd vlog 0")
    lines.append("xadd " + " ".join(f"a{bit}" for bit in range(BITS)) + " " + " ".join(f"b{bit}" for bit in range(BITS))
                 + " " + " ".join(f"o{index}" for index in range(9)) + " vlog 0 rca8")
    for name, position in (("a", 0), ("b", 1)):
        for bit in range(BITS):
            level = [VDD * (1 - ((pair[position] >> bit) & 1)) for _, pair in events]
            points = [f"0 {level[0]}"]
            for index in range(1, len(events)):
                if level[index] != level[index - 1]:
                    start = events[index][0]
                    points.append(f"{start:.3f}n {level[index - 1]} {start + RAMP_NS:.3f}n {level[index]}")
            lines.append(f"v{name}{bit} {name}{bit}n 0 pwl({' '.join(points)})")
            lines.append(f"xi{name}{bit} {name}{bit}n {name}{bit} vdd 0 bench_inv")
    for index in range(9):
        lines.append(f"xo{index} o{index} l{index} vdd 0 bench_inv")
    saved = [f"v(l{index})" for index in range(9)]
    if detector:
        delay, width = trigger
        points = ["0 0"]
        for start, _ in events[1:]:
            rise = start + delay
            points.append(f"{rise:.3f}n 0 {rise + RAMP_NS:.3f}n {VDD} {rise + width:.3f}n {VDD} "
                          f"{rise + width + RAMP_NS:.3f}n 0")
        lines.append(f"vtrig trig 0 pwl({' '.join(points)})")
        saved += ["v(req)", "v(trig)"]
    lines += [".options klu", ".control", "set wr_singlescale",
              f"tran {STEP_NS / 10}n {stop_ns:.3f}n 0 {STEP_NS}n", "wrdata wave.txt " + " ".join(saved), ".endc",
              ".end", ""]
    return "\n".join(lines), len(saved)


def run_own(cdet, rca8, folder, events, stop_ns, **options):
    text, count = own_deck(rca8, events, stop_ns, **options)
    spice.run(header(cdet) + text, folder, "own.sp")
    table = np.loadtxt(folder / "wave.txt")
    assert table.shape[1] == count + 1
    return table[:, 0] * 1e9, table[:, 1:]


def crossing_times(time, values, after):
    """Times of every crossing of half VDD after a given time."""
    mask = time >= after
    t, v = time[mask], values[mask] - HALF
    index = np.flatnonzero(np.sign(v[1:]) != np.sign(v[:-1]))
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def own_margin(time, table, edge, pair, until):
    """REQ's rise after its fall less the last output crossing, both after the edge; None where a sum is wrong."""
    outputs = table[:, :9]
    last = max((crossing_times(time, outputs[:, index], edge) for index in range(9)),
               key=lambda found: found[-1] if len(found) else -1.0)
    settle_at = last[-1] if len(last) else edge
    at_end = outputs[np.searchsorted(time, until) - 1]
    total = pair[0] + pair[1]
    wanted = [VDD * (1 - ((total >> bit) & 1)) for bit in range(9)]
    if any(abs(value - level) > HALF for value, level in zip(at_end, wanted)):
        return None, None
    req = table[:, 9]
    req_edges = crossing_times(time, req, edge)
    rise = req_edges[1] if len(req_edges) >= 2 else None
    return (None if rise is None else rise - settle_at), rise


# HANDSHAKE

def test_handshake_margin_against_a_fixed_time_deck(design, tmp_path):
    """The falling full ripple right after the rising one, launched at the design's least launch delay."""
    cdet, rca8 = design
    trigger = cdet["trigger"]
    setup = timing.setup_from(ROOT / "design/cdet_sky130.toml", ROOT / "design/rca8_sky130.toml", "tt", VDD,
                              header(cdet))
    sequence = [(0x00, 0x00), (0xFF, 0x01), (0xFF, 0x00)]
    launch = trigger["launch_min_ns"]
    stop = LEAD_NS + handshake.bound(len(sequence), launch, setup, 6000.0)
    time, waves = handshake.simulate(sequence, setup, launch, STEP_NS, stop, LEAD_NS, tmp_path / "bench", "pair")
    launched = handshake.launches(time, waves, sequence, VDD)
    bench = handshake.summary([launched])
    # the pipeline bench's rows of the same launched run, whose t_req less t_comp the own deck gives too
    rows = pipeline.draw_rows(time, waves, *launched, VDD)

    # SECOND SIMULATION
    # first the rising ripple alone, for its REQ rise; then both, the second launched that delay after it
    delay, width = trigger["delay_ns"]["tt"], trigger["width_ns"]["tt"]
    first = [(0.0, sequence[0]), (LEAD_NS, sequence[1])]
    edge = LEAD_NS + RAMP_NS / 2
    time, table = run_own(cdet, rca8, tmp_path / "own1", first, LEAD_NS + 15000.0, trigger=(delay, width))
    margin_first, rise = own_margin(time, table, edge, sequence[1], time[-1])
    second_start = rise + launch
    both = first + [(second_start, sequence[2])]
    time, table = run_own(cdet, rca8, tmp_path / "own2", both, second_start + 15000.0, trigger=(delay, width))
    margin_second, _ = own_margin(time, table, second_start + RAMP_NS / 2, sequence[2], time[-1])
    own = min(margin_first, margin_second)
    print(f"min_margin_ns: bench {bench['min_margin_ns']:.1f}, own deck {own:.1f} "
          f"(launches {margin_first:.1f} and {margin_second:.1f})")
    assert bench["pulse_errors"] == 0
    # a factor of 2, or REQ's fall taken for its rise, moves the margin by hundreds of ns
    assert bench["min_margin_ns"] == pytest.approx(own, abs=60.0)
    print(f"pipeline rows, t_req - t_comp: {[round(row['t_req'] - row['t_comp'], 1) for row in rows]}")
    assert [row["t_req"] - row["t_comp"] for row in rows] == pytest.approx([margin_first, margin_second], abs=60.0)


# STARTUP

def test_startup_time_against_fixed_time_full_carries(design, tmp_path):
    """Each confirmation of the bench, repeated as a full carry at a fixed time after the ramp."""
    cdet, rca8 = design
    trigger = cdet["trigger"]
    # the bare schematics, as the own deck runs
    setup = timing.schematic_setup(ROOT / "design/cdet_sky130.toml", ROOT / "design/rca8_sky130.toml", "tt",
                                   tmp_path / "bench", wiring="none", load_netlist="schematic")
    _, draw = vectors.read(CASES / "vectors.txt")
    figures, _, attempts = startup.run(setup, draw, tmp_path / "bench")
    assert figures["confirmed"] == 1 and attempts

    delay, width = trigger["delay_ns"]["tt"], trigger["width_ns"]["tt"]
    for number, (edge, row) in enumerate(attempts):
        start = edge - RAMP_NS / 2
        events = [(0.0, (0x00, 0x00)), (start, startup.FULL_CARRY)]
        time, table = run_own(cdet, rca8, tmp_path / f"own{number}", events, start + 15000.0,
                              trigger=(delay, width), ramp_ns=startup.RAMP_NS)
        margin, _ = own_margin(time, table, edge, startup.FULL_CARRY, time[-1])
        passed = margin is not None and margin >= 0
        print(f"full carry at {edge / 1000:.2f} us: bench margin {row['margin']:.1f}, own deck "
              f"{'none' if margin is None else f'{margin:.1f}'}")
        assert passed == startup.valid(row)
        if row["settled"]:
            assert row["margin"] == pytest.approx(margin, abs=60.0)
        else:
            # the bench's run ends the launch delay after an early REQ, before the sum settles, and its margin
            # is the release less that end; the own deck runs on until the sum settles, so it reads lower
            assert margin is not None and margin < row["margin"] < 0
    assert figures["valid_after_us"] == pytest.approx(attempts[-1][0] / 1000)


# IDEAL SUPPLY

def test_ideal_supply_carry_against_the_ripples_without_cdet(design, tmp_path):
    cdet, rca8 = design
    setup = timing.setup_from(ROOT / "design/cdet_sky130.toml", ROOT / "design/rca8_sky130.toml", "tt", VDD,
                              header(cdet))
    carry = timing.ideal_supply_carry(setup, {"full_carry_ns": 2500.0, "step_ns": 20.0}, tmp_path / "bench")

    # SECOND SIMULATION
    # the four ripples, each from its own first pair after 0 + 0 settled, 5 us apart
    worst = 0.0
    for name, (before, after) in vectors.RIPPLES.items():
        events = [(0.0, (0x00, 0x00)), (2000.0, before), (7000.0, after)]
        time, table = run_own(cdet, rca8, tmp_path / name, events, 12000.0, detector=False)
        crossings = [crossing_times(time, table[:, index], 7000.0 + RAMP_NS / 2) for index in range(9)]
        last = max(found[-1] for found in crossings if len(found))
        worst = max(worst, last - 7000.0 - RAMP_NS / 2)
    print(f"ideal_supply_carry_ns: bench {carry:.1f}, own deck {worst:.1f}")
    assert carry == pytest.approx(worst, rel=0.03)
