"""The pipeline bench: the draw of the vectors bench, each pair launched the least launch delay after REQ rises."""

from pathlib import Path

from . import handshake, settle
from .timing import corner_timing
from .vectors import draw_command, draw_trial

START = (0x00, 0x00)    # the state before the first launch, so that every pair of the draw is launched


def draw_rows(time, waves, launched, unlaunched, vdd):
    """The vectors bench's rows of a launched run: t_comp, settled, t_req, VLOG's dip and recovery.

    launched: handshake.launch_row rows. As in the vectors bench, a launch whose REQ is low at its edge or gives no
    fall of its own has no t_req, and so does a pair that was never launched because the pipeline stalled; all
    count as early.
    """
    rows = []
    for index, row in enumerate(launched):
        end = launched[index + 1]["edge"] if index + 1 < len(launched) else float(time[-1])
        dip, recovery = settle.vlog_dip(time, waves["vlog"], row["edge"], end, row["t_comp"])
        low_at_edge = settle.value_at(time, waves["req"], row["edge"]) < vdd / 2
        t_req = row["t_req"] if row["pulses"] > 0 and row["release"] is not None and not low_at_edge else None
        rows.append({"t_comp": row["t_comp"], "settled": row["settled"], "t_req": t_req, "dip": dip,
                     "recovery": recovery})
    rows += [{"t_comp": 0.0, "settled": False, "t_req": None, "dip": 0.0, "recovery": 0.0}] * unlaunched
    return rows


def run(setup, pairs, folder, probes=()):
    """Pre-run, then the draw launched at the least launch delay; returns the figures and the draw's rows."""
    folder = Path(folder)
    timing = corner_timing(setup, folder)
    launch = setup["launch_min_ns"]
    sequence = [START] + list(pairs)
    stop = timing["period_ns"] + handshake.bound(len(sequence), launch, setup, timing["longest_req_ns"])
    time, waves = handshake.simulate(sequence, setup, launch, timing["step_ns"], stop, timing["period_ns"], folder,
                                     "pipeline", probes)
    launched, unlaunched = handshake.launches(time, waves, sequence, setup["vdd"])
    rows = draw_rows(time, waves, launched, unlaunched, setup["vdd"])
    figures = settle.figures(rows, timing["full_carry_ns"], setup["vdd"])
    edges = [row["edge"] for row in launched]
    figures.update({
        "launch_ns": launch,
        "mean_cycle_ns": (edges[-1] - edges[0]) / (len(edges) - 1) if len(edges) > 1 else 0.0,
        "pulse_errors": sum(1 for row in launched if not row["one_pulse"]) + unlaunched,
        "step_ns": timing["step_ns"],
    })
    return figures, rows, (time, waves)


def trial(design_path, load_path, vectors_path, corner, count, folder, wiring=None, load_netlist=None):
    """The pipeline bench at a corner on the trial netlists of schematic_setup, over the first count vectors."""
    return draw_trial(run, "pipeline.tsv", ("amp_out", "amp_in", "mono_n2"), design_path, load_path, vectors_path,
                      corner, count, folder, wiring, load_netlist)


def main(argv=None):
    return draw_command(argv, "pipeline", run)


if __name__ == "__main__":
    raise SystemExit(main())
