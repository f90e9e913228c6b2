"""The handshake bench: the committed sequence, each pair launched a set delay after REQ rises, at three delays."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, print_figures, read_columns
from . import settle
from .timing import BENCH_ERRORS, corner_timing, schematic_setup, signoff_setup
from .. import spice, vectors
from ..bench import LOADS, expected, launched_deck, load_node, state_table

LATCH_PROBE = "mono_n3"
SWITCH_PROBE = "buf_n"
EVENT_MV = 1.0          # VLOG's move from its level at the edge that counts as the kick or the dip
STOP_SHARE = 3.0        # the run's bound: each launch may take this many times the longest pre-run Request


# MEASUREMENT

def launch_edges(time, tog, vdd, stop):
    """Operand edges of the launches: the crossings of the bench's tog node, which toggles at each launch."""
    return [at for at, _ in settle.crossings(time, tog, vdd / 2, time[0], stop)]


def vlog_events(time, vlog, edge, end, kick_by=None):
    """End of the operand edges' kick and start of the dip on VLOG, in ns after the edge, or None.

    The kick is VLOG above its level at the edge by EVENT_MV, rising before kick_by (the trigger's fall), and it
    ends where VLOG falls back to that level; the dip starts where VLOG first falls EVENT_MV below it. A later
    rise is VLOG's recovery, not a kick.
    """
    level = settle.value_at(time, vlog, edge)
    up = settle.crossings(time, vlog, level + EVENT_MV / 1000, edge, end)
    kick_end = None
    if up and up[0][1] and (kick_by is None or up[0][0] < kick_by):
        back = settle.crossings(time, vlog, level, up[0][0], end)
        kick_end = next((at - edge for at, rising in back if not rising), None)
    down = settle.crossings(time, vlog, level - EVENT_MV / 1000, edge, end)
    dip_start = next((at - edge for at, rising in down if not rising), None)
    return kick_end, dip_start


def launch_row(time, waves, levels, edge, end, vdd):
    """Margin, pulse count and latch time of one launch in its window [edge, end).

    The release is REQ's rise after the trigger's own fall of REQ, or the trigger's fall where REQ gave no pulse.
    At the release every load output must show its level and hold it to the window's end. The margin is the
    release less t_comp where it does; the release less the last crossing where an output changes after it
    (negative); the release less the window's end where an output is still wrong there, and minus the whole
    window where REQ never rises again (the pipeline stalls).
    """
    loads = [waves[load_node(name)] for name in LOADS]
    req, trig = waves["req"], waves["trig"]
    t_comp, settled = settle.settling(time, loads, levels, edge, end, vdd)
    high_at_edge = settle.value_at(time, req, edge) >= vdd / 2
    req_edges = settle.crossings(time, req, vdd / 2, edge, end)
    falls = [at for at, rising in req_edges if not rising]
    rises = [at for at, rising in req_edges if rising]
    trig_edges = settle.crossings(time, trig, vdd / 2, edge, end)
    trig_rise = next((at for at, rising in trig_edges if rising), None)
    trig_fall = next((at for at, rising in trig_edges if not rising), None)
    one_pulse = high_at_edge and len(falls) == 1 and len(rises) == 1 and rises[0] > falls[0]

    if falls:
        release = next((at for at in rises if at > falls[0]), None)
    else:
        release = trig_fall if trig_fall is not None else edge
    if release is None:
        margin = -(end - edge)
    elif not settled:
        margin = release - end
    else:
        margin = release - edge - t_comp

    if LATCH_PROBE not in waves:
        raise MeasureError(f"the run saved no {LATCH_PROBE}, so the latch time cannot be measured")
    latch = None
    if trig_rise is not None:
        after = [at for at, rising in settle.crossings(time, waves[LATCH_PROBE], vdd / 2, trig_rise, end) if rising]
        latch = after[0] - trig_rise if after else None
    if SWITCH_PROBE not in waves:
        raise MeasureError(f"the run saved no {SWITCH_PROBE}, so the opening of the auto-zero cannot be measured")
    rises_n = [at for at, rising in settle.crossings(time, waves[SWITCH_PROBE], vdd / 2, edge, end) if rising]
    opening = rises_n[0] - edge if rises_n else None
    kick_end, dip_start = vlog_events(time, waves["vlog"], edge, end, trig_fall)
    return {"edge": edge, "t_comp": t_comp, "settled": settled, "release": release, "t_req": None if release is None
            else release - edge, "margin": margin, "one_pulse": one_pulse, "pulses": len(falls), "latch": latch,
            "opening": opening, "kick_end": kick_end, "dip_start": dip_start}


def launches(time, waves, sequence, vdd):
    """One row a launch of the sequence; the first pair is the starting state and is not launched.

    A pair that was never launched (the run ended first) counts as a pulse error with no margin.
    """
    if len(sequence) < 2:
        raise MeasureError("a launched sequence needs a starting pair and at least one more")
    stop = float(time[-1])
    edges = launch_edges(time, waves["tog"], vdd, stop + 1.0)
    if len(edges) > len(sequence) - 1:
        raise MeasureError(f"{len(edges)} launches for {len(sequence) - 1} pairs")
    finished = [at for at, rising in settle.crossings(time, waves["fin"], vdd / 2, time[0], stop + 1.0) if rising]
    end_of_run = finished[0] if finished else stop
    levels = expected(sequence)
    rows = []
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else end_of_run
        rows.append(launch_row(time, waves, levels[index + 1], edge, end, vdd))
    unlaunched = len(sequence) - 1 - len(edges)
    if unlaunched and rows and rows[-1]["release"] is not None:
        raise MeasureError(f"the run ended {unlaunched} launches short with REQ high; its bound is too short")
    if not rows:
        raise MeasureError("no launch in the run")
    return rows, unlaunched


def summary(runs):
    """min_margin_ns, pulse_errors and trig_min_ns over the runs, each a (rows, unlaunched) pair."""
    if not runs:
        raise MeasureError("no runs")
    margins = [row["margin"] for rows, _ in runs for row in rows]
    errors = sum(sum(1 for row in rows if not row["one_pulse"]) + unlaunched for rows, unlaunched in runs)
    latches = [row["latch"] for rows, _ in runs for row in rows if row["latch"] is not None]
    figures = {"min_margin_ns": min(margins), "pulse_errors": errors}
    # where no trigger latched the monostable, every pulse was the trigger alone and there is no latch time
    if latches:
        figures["trig_min_ns"] = max(latches)
    figures["unlatched"] = sum(1 for rows, _ in runs for row in rows if row["latch"] is None)
    # R25: the switch must open after the kick has ended and before the dip has started
    rows = [row for rows, _ in runs for row in rows]
    openings = [row["opening"] for row in rows if row.get("opening") is not None]
    if openings:
        figures["opening_max_ns"] = max(openings)
        figures["opening_min_ns"] = min(openings)
    kicks = [row["kick_end"] for row in rows if row.get("kick_end") is not None]
    dips = [row["dip_start"] for row in rows if row.get("dip_start") is not None]
    if kicks:
        figures["kick_end_ns"] = max(kicks)
    if dips:
        figures["dip_start_ns"] = min(dips)
    return figures


# SIMULATION

def simulate(sequence, setup, launch_ns, step_ns, stop_ns, lead_ns, folder, name, probes=(), **options):
    """One launched transient; returns the time in ns and the saved waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    state_file = f"{name}.states"
    (folder / state_file).write_text(state_table(sequence, options.get("fixed_from")))
    text, nodes = launched_deck(f"{name}, launch delay {launch_ns:g} ns", sequence, setup["rca8"], setup["vdd"],
                                setup["trig_ns"], setup["trig_delay_ns"], launch_ns, step_ns, stop_ns, lead_ns,
                                state_file, probes=(LATCH_PROBE, SWITCH_PROBE) + tuple(probes), **options)
    spice.run(setup["header"] + text, folder, f"{name}.sp")
    rows = read_columns(folder / "wave.txt", len(nodes) + 1)
    (folder / "wave.txt").replace(folder / f"{name}.txt")
    table = np.array(rows)
    waves = {node.removeprefix("xdut."): table[:, index + 1] for index, node in enumerate(nodes)}
    return table[:, 0] * 1e9, waves


def bound(count, launch_ns, setup, longest_req_ns):
    """A generous end of a launched run, by count: each launch with its delay, trigger and Request."""
    per_launch = launch_ns + setup["trig_delay_ns"] + setup["trig_ns"] + STOP_SHARE * longest_req_ns
    return count * per_launch


def launch_delays(launch_min_ns, recovery_ns):
    """The three launch delays of the plan: the minimum, twice it, and VLOG's recovery time at the corner.

    A pipeline that keeps to the datasheet never launches sooner than the minimum, so where VLOG recovers
    faster than that, the third delay is the minimum itself.
    """
    return [launch_min_ns, 2 * launch_min_ns, max(recovery_ns, launch_min_ns)]


def run(setup, sequence, folder, probes=()):
    """The sequence at the three launch delays; returns the figures and each run's rows."""
    folder = Path(folder)
    timing = corner_timing(setup, folder)
    delays = launch_delays(setup["launch_min_ns"], timing["recovery_ns"])
    runs = []
    figures = {}
    done = {}
    for index, launch in enumerate(delays):
        # a delay equal to an earlier one repeats the same simulation, so its run is taken over
        if launch not in done:
            stop = timing["period_ns"] + bound(len(sequence), launch, setup, timing["longest_req_ns"])
            time, waves = simulate(sequence, setup, launch, timing["step_ns"], stop, timing["period_ns"], folder,
                                   f"launch{index}", probes)
            done[launch] = launches(time, waves, sequence, setup["vdd"])
        rows, unlaunched = done[launch]
        runs.append((rows, unlaunched))
        figures[f"launch{index}_ns"] = launch
        figures[f"launch{index}_margin_ns"] = min(row["margin"] for row in rows)
        figures[f"launch{index}_pulse_errors"] = sum(1 for row in rows if not row["one_pulse"]) + unlaunched
    figures = {**summary(runs), **figures}
    figures["trig_ns"] = setup["trig_ns"]
    figures["launch_min_ns"] = setup["launch_min_ns"]
    figures["full_carry_ns"] = timing["full_carry_ns"]
    figures["vlog_recovery_ns"] = timing["recovery_ns"]
    figures["step_ns"] = timing["step_ns"]
    return figures, runs


def trial(design_path, load_path, sequence_path, corner, folder, launch_ns=None, wiring=None, load_netlist=None):
    """The handshake bench at a corner on the trial netlists of schematic_setup; launch_ns replaces the design's
    minimum launch delay."""
    folder = Path(folder)
    setup = schematic_setup(design_path, load_path, corner, folder, wiring, load_netlist)
    if launch_ns is not None:
        setup["launch_min_ns"] = launch_ns
    _, sequence = vectors.read(sequence_path)
    figures, runs = run(setup, sequence, folder, probes=("amp_out", "mono_n1", "mono_n2"))
    write_rows(folder / "handshake.tsv", sequence, runs)
    return figures


def write_rows(path, sequence, runs):
    lines = ["run launch a b t_comp_ns t_req_ns margin_ns pulses one_pulse latch_ns opening_ns kick_end_ns dip_start_ns"]

    def text(value):
        return "none" if value is None else f"{value:.1f}"

    for number, (rows, _) in enumerate(runs):
        for index, row in enumerate(rows):
            a, b = sequence[index + 1]
            lines.append(f"{number} {index + 1} {a:02X} {b:02X} {row['t_comp']:.1f} {text(row['t_req'])} "
                         f"{row['margin']:.1f} {row['pulses']} {int(row['one_pulse'])} {text(row['latch'])} "
                         f"{text(row.get('opening'))} {text(row.get('kick_end'))} {text(row.get('dip_start'))}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m solvesense.measure.handshake")
    parser.add_argument("--design", required=True, help="design file of cdet, for the trigger and launch delay")
    parser.add_argument("--load", required=True, help="design file of rca8, for the bench inverters")
    parser.add_argument("--sequence", required=True, help="the committed handshake sequence")
    args = parser.parse_args(argv)
    try:
        folder, setup = signoff_setup(args.design, args.load)
        _, sequence = vectors.read(args.sequence)
        figures, runs = run(setup, sequence, folder)
    except BENCH_ERRORS as error:
        print(f"handshake: {error}", file=sys.stderr)
        return 1
    write_rows(folder / "handshake.tsv", sequence, runs)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
