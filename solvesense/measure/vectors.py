"""The vectors bench: a pre-run of the full ripples at the corner, then the fixed-seed draw at its period."""

import argparse
import math
import sys
from pathlib import Path

from . import MeasureError, print_figures
from . import settle
from .timing import (BENCH_ERRORS, PERIOD_GRID_NS, corner_timing, ideal_supply_carry, launch_rule, least_gap,
                     measure, schematic_setup, signoff_setup, simulate)
from .. import vectors


class LaunchRuleError(MeasureError):
    pass


def keep_launch_rule(run_draw, period_ns, rule_ns):
    """Run the draw at period_ns and hold every edge at least rule_ns after the REQ rise before it.

    run_draw(period) returns the rows, the operand edges and whatever else the caller keeps. Where a Request ends
    later than the pre-run's and the least gap falls short, the draw repeats once at a longer period.
    Returns the period, the least gap, the number of repeats, and run_draw's result.
    """
    for repeats in range(2):
        result = run_draw(period_ns)
        gap = least_gap(result[0], result[1])
        if gap >= rule_ns:
            return period_ns, gap, repeats, result
        tried = period_ns
        # the shortfall is added twice, because a Request grows with the quiet time before it (R17): at tt on the
        # extracted cdet the longest one grew by 16 ns when the period grew by its 460 ns shortfall
        period_ns = math.ceil((period_ns + 2 * (rule_ns - gap)) / PERIOD_GRID_NS) * PERIOD_GRID_NS
    raise LaunchRuleError(f"launch rule broken: an edge came {gap:.1f} ns after a REQ rise against {rule_ns:g} ns, "
                          f"at a period of {tried:g} ns after one repeat")


def run(setup, pairs, folder, probes=()):
    """Pre-run, draw and ideal-supply pre-run; returns the figures, the draw's rows and its waveforms."""
    folder = Path(folder)
    timing = corner_timing(setup, folder)
    step = timing["step_ns"]
    rule = launch_rule(setup["launch_min_ns"], timing["recovery_ns"])

    def run_draw(period):
        time, waves, edges, stop = simulate(pairs, period, step, setup, folder, "draw", probes)
        return measure(time, waves, edges, stop, pairs, setup["vdd"]), edges, time, waves

    period, gap, repeats, (rows, edges, time, waves) = keep_launch_rule(run_draw, timing["period_ns"], rule)
    figures = settle.figures(rows, timing["full_carry_ns"], setup["vdd"])
    ideal = ideal_supply_carry(setup, timing, folder)
    figures.update(settle.peer_figures(rows, figures, ideal, setup["launch_min_ns"]))
    figures.update({
        "period_ns": period,
        "step_ns": step,
        "least_gap_ns": gap,
        "launch_rule_ns": rule,
        "launch_min_ns": setup["launch_min_ns"],
        "draw_repeats": repeats,
        "vlog_idle_mv": 1000 * (setup["vdd"] - settle.value_at(time, waves["vlog"], edges[0])),
    })
    for name, row in timing["ripples"].items():
        figures[f"ripple_{name}_comp_ns"] = row["t_comp"]
        figures[f"ripple_{name}_req_ns"] = row["t_req"]
    figures["ripples_early"] = sum(1 for row in timing["ripples"].values() if row["t_req"] < row["t_comp"])
    return figures, rows, (time, waves, edges)


def trial(design_path, load_path, vectors_path, corner, count, folder, wiring=None, load_netlist=None):
    """The vectors bench at a corner on the trial netlists of schematic_setup, over the first count vectors of a
    draw."""
    return draw_trial(run, "vectors.tsv", ("amp_out", "mono_n1", "mono_n2"), design_path, load_path, vectors_path,
                      corner, count, folder, wiring, load_netlist)


def draw_trial(run_draw, table, probes, design_path, load_path, vectors_path, corner, count, folder, wiring=None,
               load_netlist=None):
    """A bench of the draw, run_draw(setup, pairs, folder, probes), over its first count vectors on the trial
    netlists; writes the rows to table in folder and returns the figures."""
    folder = Path(folder)
    _, pairs = vectors.read(vectors_path)
    if not 1 <= count <= len(pairs):
        raise MeasureError(f"a trial runs 1 to {len(pairs)} vectors of {vectors_path}, not {count}")
    setup = schematic_setup(design_path, load_path, corner, folder, wiring, load_netlist)
    pairs = pairs[:count]
    figures, rows, _ = run_draw(setup, pairs, folder, probes=probes)
    write_rows(folder / table, pairs, rows)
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


def draw_command(argv, bench, run_draw):
    """The command that signoff runs for a bench of the whole draw: run_draw(setup, pairs, folder) at the corner
    and sample that signoff sets; writes BENCH.tsv and prints the figures."""
    parser = argparse.ArgumentParser(prog=f"python -m solvesense.measure.{bench}")
    parser.add_argument("--design", required=True, help="design file of cdet, for the trigger and launch delay")
    parser.add_argument("--load", required=True, help="design file of rca8, for the bench inverters")
    parser.add_argument("--vectors", required=True)
    args = parser.parse_args(argv)
    try:
        folder, setup = signoff_setup(args.design, args.load)
        _, pairs = vectors.read(args.vectors)
        if len(pairs) < vectors.COUNT:
            raise MeasureError(f"{args.vectors} holds {len(pairs)} pairs; the vectors rows are judged on "
                               f"{vectors.COUNT}")
        figures, rows, _ = run_draw(setup, pairs, folder)
    except BENCH_ERRORS as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    write_rows(folder / f"{bench}.tsv", pairs, rows)
    print_figures(figures)
    return 0


def main(argv=None):
    return draw_command(argv, "vectors", run)


if __name__ == "__main__":
    raise SystemExit(main())
