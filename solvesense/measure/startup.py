"""The startup bench: VDD ramps up, short computations follow at the least launch delay, then ten at the full period.

valid_after_us is the operand edge of the first trigger from which every later trigger gives one pulse that ends
after the adder settles (a margin of zero or more). A fresh run whose first trigger, at that time, is the rising
full carry confirms it; where that Request comes early, the time moves to the next trigger of the first run.
"""

import argparse
import sys
from pathlib import Path

from . import MeasureError, print_figures
from .handshake import bound, launches, simulate
from .timing import BENCH_ERRORS, corner_timing, schematic_setup, signoff_setup
from .. import vectors

RAMP_NS = 1000.0
# short computations: single-bit changes of S0 and S1 and back
SHORT = [(0x01, 0x00), (0x00, 0x00), (0x00, 0x02), (0x00, 0x00)] * 4
FULL_PERIOD_COUNT = 10
FULL_CARRY = (0xFF, 0x01)


def valid(row):
    return row["one_pulse"] and row["margin"] >= 0


def first_valid(rows):
    """Index of the first row from which every later row is valid, or None."""
    found = None
    for index in range(len(rows) - 1, -1, -1):
        if not valid(rows[index]):
            break
        found = index
    return found


def confirmed_time(edges, start, confirm):
    """The first launch edge from index start on whose full-carry confirmation passes, and its index.

    confirm(edge) runs the fresh full-carry run at that time and says whether it passed. None where none passed.
    """
    if start is None:
        return None, None
    for index in range(start, len(edges)):
        if confirm(edges[index]):
            return edges[index], index
    return None, None


def sequence_of(draw):
    """The startup sequence: 0 + 0, the short computations, and ten pairs of the draw after its first."""
    if len(draw) < FULL_PERIOD_COUNT + 1:
        raise MeasureError(f"the draw holds fewer than {FULL_PERIOD_COUNT + 1} pairs")
    return [(0x00, 0x00)] + SHORT + list(draw[1:FULL_PERIOD_COUNT + 1])


def run(setup, draw, folder):
    folder = Path(folder)
    timing = corner_timing(setup, folder)
    launch = setup["launch_min_ns"]
    sequence = sequence_of(draw)
    stop = RAMP_NS + bound(len(SHORT) + 1, launch, setup, timing["longest_req_ns"])
    stop += (FULL_PERIOD_COUNT + 1) * timing["period_ns"]
    time, waves = simulate(sequence, setup, launch, timing["step_ns"], stop, RAMP_NS, folder, "startup",
                           ramp_ns=RAMP_NS, period_ns=timing["period_ns"], fixed_from=len(SHORT) + 1)
    rows, unlaunched = launches(time, waves, sequence, setup["vdd"])
    edges = [row["edge"] for row in rows]
    start = first_valid(rows) if not unlaunched else None
    attempts = []

    def confirm(edge):
        pair = [(0x00, 0x00), FULL_CARRY]
        end = edge + bound(1, launch, setup, timing["longest_req_ns"])
        name = f"confirm{len(attempts)}"
        time, waves = simulate(pair, setup, launch, timing["step_ns"], end, edge, folder, name,
                               ramp_ns=RAMP_NS)
        found, _ = launches(time, waves, pair, setup["vdd"])
        attempts.append((edge, found[0]))
        return valid(found[0])

    at, index = confirmed_time(edges, start, confirm)
    figures = {
        "valid_after_us": (at if at is not None else float(time[-1])) / 1000,
        "confirmed": int(at is not None),
    }
    if at is not None:
        # the time lies between the trigger before and this one
        figures["resolution_us"] = (edges[index] - (edges[index - 1] if index else RAMP_NS)) / 1000
    if start is not None:
        figures["first_valid_us"] = edges[start] / 1000
    figures.update({
        "confirmations": len(attempts),
        "startup_pulse_errors": sum(1 for row in rows if not row["one_pulse"]) + unlaunched,
        "launch_ns": launch,
        "period_ns": timing["period_ns"],
        "step_ns": timing["step_ns"],
    })
    return figures, rows, attempts


def write_rows(path, rows, attempts):
    lines = ["launch edge_ns t_comp_ns t_req_ns margin_ns one_pulse"]
    for index, row in enumerate(rows):
        t_req = "none" if row["t_req"] is None else f"{row['t_req']:.1f}"
        lines.append(f"{index + 1} {row['edge']:.1f} {row['t_comp']:.1f} {t_req} {row['margin']:.1f} "
                     f"{int(row['one_pulse'])}")
    lines.append("confirmation edge_ns t_comp_ns t_req_ns margin_ns one_pulse")
    for index, (edge, row) in enumerate(attempts):
        t_req = "none" if row["t_req"] is None else f"{row['t_req']:.1f}"
        lines.append(f"{index} {edge:.1f} {row['t_comp']:.1f} {t_req} {row['margin']:.1f} {int(row['one_pulse'])}")
    Path(path).write_text("\n".join(lines) + "\n")


def trial(design_path, load_path, vectors_path, corner, folder, wiring=None, load_netlist=None):
    """The startup bench at a corner on the trial netlists of schematic_setup."""
    folder = Path(folder)
    setup = schematic_setup(design_path, load_path, corner, folder, wiring, load_netlist)
    _, draw = vectors.read(vectors_path)
    figures, rows, attempts = run(setup, draw, folder)
    write_rows(folder / "startup.tsv", rows, attempts)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m solvesense.measure.startup")
    parser.add_argument("--design", required=True, help="design file of cdet, for the trigger and launch delay")
    parser.add_argument("--load", required=True, help="design file of rca8, for the bench inverters")
    parser.add_argument("--vectors", required=True, help="the fixed-seed draw; ten of its pairs end the run")
    args = parser.parse_args(argv)
    try:
        folder, setup = signoff_setup(args.design, args.load)
        _, draw = vectors.read(args.vectors)
        figures, rows, attempts = run(setup, draw, folder)
    except BENCH_ERRORS as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    write_rows(folder / "startup.tsv", rows, attempts)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
