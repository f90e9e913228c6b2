"""The vectors bench: a pre-run of the full ripples at the corner, then the fixed-seed draw at its period."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, print_figures, read_columns
from . import settle
from .. import spice, vectors
from ..bench import LOADS, deck, expected, load_node
from ..design import DesignError, load_design
from ..physics import VDD

PRE_PERIOD_NS = 20000.0     # first pre-run period; doubled while a ripple has not settled
PRE_DOUBLINGS = 3
STEP_SHARE = 0.01           # maximum step as a share of the full-carry time
PERIOD_GRID_NS = 10.0


def simulate(sequence, period_ns, step_ns, setup, folder, name, probes=()):
    """One transient of a sequence; returns the time in ns, the saved waveforms and the operand edges."""
    text, nodes, edges, stop = deck(f"vectors bench, {name}", sequence, period_ns, setup["trig_ns"], step_ns,
                              setup["rca8"], trig_delay_ns=setup["trig_delay_ns"], probes=probes)
    text = setup["header"] + text
    folder = Path(folder)
    spice.run(text, folder, f"{name}.sp")
    rows = read_columns(folder / "wave.txt", len(nodes) + 1)
    (folder / "wave.txt").replace(folder / f"{name}.txt")
    table = np.array(rows)
    time = table[:, 0] * 1e9
    waves = {node: table[:, index + 1] for index, node in enumerate(nodes)}
    return time, waves, edges, stop


def measure(time, waves, edges, stop, sequence, vdd):
    loads = [waves[load_node(name)] for name in LOADS]
    return settle.vectors(time, loads, waves["req"], waves["vlog"], edges, expected(sequence), vdd, stop)


def pre_run(setup, folder):
    """Full-carry time, the longest ripple's Request plus VLOG's recovery, and the ripples' rows."""
    sequence, ripples = vectors.pre_run()

    def attempt(period, step):
        time, waves, edges, stop = simulate(sequence, period, step, setup, folder, "pre_run")
        rows = measure(time, waves, edges, stop, sequence, setup["vdd"])
        chosen = {name: rows[index] for name, index in ripples.items()}
        return chosen, all(row["settled"] and row["t_req"] is not None for row in chosen.values())

    period = PRE_PERIOD_NS
    for _ in range(PRE_DOUBLINGS + 1):
        step = period / 200
        chosen, done = attempt(period, step)
        if done:
            break
        period *= 2
    else:
        raise MeasureError(f"a full ripple did not settle with a Request within a {period / 2:g} ns period")

    # the first period is a guess, so its step may be coarser than 1 % of the full carry found
    full_carry, tail = ripple_figures(chosen)
    if step > STEP_SHARE * full_carry:
        chosen, done = attempt(period, STEP_SHARE * full_carry)
        if not done:
            raise MeasureError("a full ripple lost its sum or its Request at the finer step")
        full_carry, tail = ripple_figures(chosen)
    return full_carry, tail, chosen


def ripple_figures(ripples):
    """The full-carry time (the longest t_comp of the ripples) and the longest t_req plus VLOG's recovery."""
    if not ripples:
        raise MeasureError("the pre-run holds no ripple")
    full_carry = max(row["t_comp"] for row in ripples.values())
    tail = max(row["t_req"] + row["recovery"] for row in ripples.values())
    return full_carry, tail


def setup_from(design_path, rca8_path, corner, vdd, header):
    design = load_design(design_path)
    trigger = design["trigger"]
    if corner not in trigger["width_ns"]:
        raise MeasureError(f"{design_path} gives no trigger width at corner {corner}")
    return {
        "rca8": load_design(rca8_path),
        "trig_ns": trigger["width_ns"][corner],
        "trig_delay_ns": trigger["delay_ns"],
        "launch_min_ns": trigger["launch_min_ns"],
        "vdd": vdd,
        "header": header,
    }


def run(setup, pairs, folder, probes=()):
    """Pre-run and draw; returns the figures and the per-vector rows of the draw."""
    folder = Path(folder)
    full_carry, tail, ripples = pre_run(setup, folder)
    period = max(2 * full_carry, tail)
    period = math.ceil(period / PERIOD_GRID_NS) * PERIOD_GRID_NS
    step = STEP_SHARE * full_carry
    time, waves, edges, stop = simulate(pairs, period, step, setup, folder, "draw", probes)
    rows = measure(time, waves, edges, stop, pairs, setup["vdd"])
    figures = settle.figures(rows, full_carry, setup["vdd"])
    figures["period_ns"] = period
    figures["step_ns"] = step
    figures["vlog_idle_mv"] = 1000 * (setup["vdd"] - settle.value_at(time, waves["vlog"], edges[0]))
    for name, row in ripples.items():
        figures[f"ripple_{name}_comp_ns"] = row["t_comp"]
        figures[f"ripple_{name}_req_ns"] = row["t_req"]
    figures["ripples_early"] = sum(1 for row in ripples.values() if row["t_req"] < row["t_comp"])
    return figures, rows, (time, waves, edges)


def schematic_setup(design_path, load_path, corner, folder):
    """The setup of a bench on the schematics of cdet and rca8 written into folder, for sizing trials."""
    from ..netlist import write_netlist
    folder = Path(folder)
    design, load = load_design(design_path), load_design(load_path)
    write_netlist(design, folder / "cdet.spice")
    write_netlist(load, folder / "rca8.spice")
    header = spice.model_header(design["kit"], corner) + f".param vdd={VDD}\n"
    header += f".include {(folder / 'cdet.spice').resolve()}\n.include {(folder / 'rca8.spice').resolve()}\n"
    return setup_from(design_path, load_path, corner, VDD, header)


def trial(design_path, load_path, vectors_path, corner, count, folder):
    """The vectors bench on the schematics at a corner, over the first count vectors of a draw."""
    folder = Path(folder)
    setup = schematic_setup(design_path, load_path, corner, folder)
    _, pairs = vectors.read(vectors_path)
    pairs = pairs[:count]
    figures, rows, _ = run(setup, pairs, folder, probes=("amp_out", "mono_n1", "mono_n2"))
    write_rows(folder / "vectors.tsv", pairs, rows)
    return figures


def write_rows(path, pairs, rows):
    lines = ["vector a b t_comp_ns t_req_ns settled vlog_dip_mv"]
    for index, ((a, b), row) in enumerate(zip(pairs, rows)):
        t_req = "none" if row["t_req"] is None else f"{row['t_req']:.1f}"
        lines.append(f"{index} {a:02X} {b:02X} {row['t_comp']:.1f} {t_req} {int(row['settled'])} "
                     f"{1000 * row['dip']:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_rows(path):
    """t_comp and t_req (None for a missing pulse) of each vector of a vectors.tsv file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split()[:5] != ["vector", "a", "b", "t_comp_ns", "t_req_ns"]:
        raise MeasureError(f"{path}: not a vectors.tsv file")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != 7 or int(fields[0]) != len(rows):
                raise ValueError
            rows.append((float(fields[3]), None if fields[4] == "none" else float(fields[4])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if not rows:
        raise MeasureError(f"{path}: no vectors")
    return rows


def margins(first, second, per_line=10):
    """Markdown lines of t_req - t_comp a vector for two runs of the same draw, per_line vectors a row."""
    if len(first) != len(second):
        raise MeasureError("the two runs hold different numbers of vectors")

    def margin(row):
        return "none" if row[1] is None else f"{row[1] - row[0]:.0f}"

    lines = ["| vectors | " + " | ".join(str(index) for index in range(per_line)) + " |",
             "|---|" + "---|" * per_line]
    for start in range(0, len(first), per_line):
        for label, rows in (("first", first), ("second", second)):
            cells = [margin(row) for row in rows[start:start + per_line]]
            cells += [""] * (per_line - len(cells))
            lines.append(f"| {start}+ {label} | " + " | ".join(cells) + " |")
    return lines


BENCH_ERRORS = (MeasureError, DesignError, vectors.VectorError, spice.SpiceError)


def signoff_setup(design_path, load_path):
    """The run folder and the bench setup from the environment that `signoff` sets for a bench command."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    return folder, setup_from(design_path, load_path, corner, vdd, header)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m solvesense.measure.vectors")
    parser.add_argument("--design", required=True, help="design file of cdet, for the trigger")
    parser.add_argument("--load", required=True, help="design file of rca8, for the bench inverters")
    parser.add_argument("--vectors", required=True)
    args = parser.parse_args(argv)
    try:
        folder, setup = signoff_setup(args.design, args.load)
        _, pairs = vectors.read(args.vectors)
        figures, rows, _ = run(setup, pairs, folder)
    except BENCH_ERRORS as error:
        print(f"vectors: {error}", file=sys.stderr)
        return 1
    write_rows(folder / "vectors.tsv", pairs, rows)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
