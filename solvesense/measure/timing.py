"""Setup and pre-run of the timing benches (vectors, handshake, startup), and the launch rule that they share."""

import math
import os
from pathlib import Path

import numpy as np

from . import MeasureError, read_columns
from . import settle
from .. import spice, vectors
from ..bench import LOADS, deck, expected, load_node
from ..design import DesignError, load_design
from ..kits import KitError
from ..wiring import ROOT, WiringError, for_trial

PRE_PERIOD_NS = 20000.0     # first pre-run period; doubled while a ripple has not settled
PRE_DOUBLINGS = 3
STEP_SHARE = 0.01           # maximum step as a share of the full-carry time
PERIOD_GRID_NS = 10.0

BENCH_ERRORS = (MeasureError, DesignError, KitError, WiringError, vectors.VectorError, spice.SpiceError)


# SETUP

def setup_from(design_path, rca8_path, corner, vdd, header):
    design = load_design(design_path)
    trigger = design["trigger"]
    if corner not in trigger["width_ns"]:
        raise MeasureError(f"{design_path} gives no trigger width or delay at corner {corner}")
    return {
        "rca8": load_design(rca8_path),
        "trig_ns": trigger["width_ns"][corner],
        "trig_delay_ns": trigger["delay_ns"][corner],
        "launch_min_ns": trigger["launch_min_ns"],
        "vdd": vdd,
        "header": header,
    }


def default_load_netlist(kit):
    """The extracted rca8 that trials run as the load: `make build/<kit>/extracted/rca8.spice` writes it."""
    return ROOT / "build" / kit["name"] / "extracted" / "rca8.spice"


def schematic_setup(design_path, load_path, corner, folder, wiring=None, load_netlist=None):
    """The setup of a sizing trial written into folder: the schematic of cdet with the wiring of its layout, the
    extracted rca8, and the corner's model header as signoff writes it, so that a trial sees what signoff sees.

    wiring is a wiring view's path, a table of capacitors, "none" for the bare schematic, or None (or "extract")
    to draw and extract the design's own layout in the run folder. load_netlist is the extracted rca8 (by
    default that of default_load_netlist), or "schematic" for the schematic of the load's design file.
    """
    from ..netlist import write_netlist
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design, load = load_design(design_path), load_design(load_path)
    caps = wiring if isinstance(wiring, dict) else for_trial(design_path, wiring, folder)
    write_netlist(design, folder / "cdet.spice", caps)
    if load_netlist == "schematic":
        write_netlist(load, folder / "rca8.spice")
        rca8 = folder / "rca8.spice"
    else:
        rca8 = Path(load_netlist or default_load_netlist(design["kit"]))
        if not rca8.is_file():
            raise MeasureError(f"no extracted rca8 at {rca8}; `make {rca8.relative_to(ROOT)}` writes it"
                               if rca8.is_relative_to(ROOT) else f"no extracted rca8 at {rca8}")
    try:
        header = spice.trial_header(design["kit"], (folder / "cdet.spice", rca8), corner)
    except KitError as error:
        raise MeasureError(str(error)) from None
    setup = setup_from(design_path, load_path, corner, spice.read_corner(design["kit"], corner)["vdd"], header)
    setup["wiring_ff"] = sum(caps.values())
    return setup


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


# FIXED-PERIOD RUNS

def simulate(sequence, period_ns, step_ns, setup, folder, name, probes=(), detector=True):
    """One transient of a sequence; returns the time in ns, the saved waveforms and the operand edges."""
    text, nodes, edges, stop = deck(f"{name}, period {period_ns:g} ns", sequence, period_ns, setup["trig_ns"],
                                    step_ns, setup["rca8"], trig_delay_ns=setup["trig_delay_ns"], probes=probes,
                                    detector=detector)
    folder = Path(folder)
    spice.run(setup["header"] + text, folder, f"{name}.sp")
    rows = read_columns(folder / "wave.txt", len(nodes) + 1)
    (folder / "wave.txt").replace(folder / f"{name}.txt")
    table = np.array(rows)
    time = table[:, 0] * 1e9
    waves = {node: table[:, index + 1] for index, node in enumerate(nodes)}
    return time, waves, edges, stop


def measure(time, waves, edges, stop, sequence, vdd):
    loads = [waves[load_node(name)] for name in LOADS]
    return settle.vectors(time, loads, waves["req"], waves["vlog"], edges, expected(sequence), vdd, stop)


# LAUNCH RULE

def launch_rule(launch_min_ns, recovery_ns):
    """Least time from a REQ rise to the next operand edge: the design's launch delay, or VLOG's recovery."""
    return max(launch_min_ns, recovery_ns)


def period_of(full_carry_ns, longest_req_ns, recovery_ns, launch_min_ns):
    """The fixed period: twice the full carry, or the longest Request followed by the launch rule (R21)."""
    period = max(2 * full_carry_ns, longest_req_ns + launch_rule(launch_min_ns, recovery_ns))
    return math.ceil(period / PERIOD_GRID_NS) * PERIOD_GRID_NS


def least_gap(rows, edges):
    """The least time from a REQ rise to the next operand edge, over the vectors with a Request."""
    gaps = [edges[index + 1] - edges[index] - row["t_req"]
            for index, row in enumerate(rows[:len(edges) - 1]) if row["t_req"] is not None]
    if not gaps:
        raise MeasureError("no Request is followed by an operand edge, so the launch rule cannot be checked")
    return min(gaps)


# PRE-RUN

def pre_run(setup, folder):
    """Full-carry time, the longest ripple Request, VLOG's recovery and the ripples' rows.

    The period doubles while a ripple has not settled with a Request of its own, or while an edge comes sooner
    after a REQ rise than the launch rule.
    """
    sequence, ripples = vectors.pre_run()

    def attempt(period, step):
        time, waves, edges, stop = simulate(sequence, period, step, setup, folder, "pre_run")
        rows = measure(time, waves, edges, stop, sequence, setup["vdd"])
        chosen = {name: rows[index] for name, index in ripples.items()}
        if not all(row["settled"] and row["t_req"] is not None for row in chosen.values()):
            return chosen, False
        rule = launch_rule(setup["launch_min_ns"], ripple_figures(chosen)[2])
        return chosen, least_gap(rows, edges) >= rule

    period = PRE_PERIOD_NS
    for _ in range(PRE_DOUBLINGS + 1):
        step = period / 200
        chosen, done = attempt(period, step)
        if done:
            break
        period *= 2
    else:
        raise MeasureError(f"a full ripple did not settle with a Request, at the launch delay, within a "
                           f"{period / 2:g} ns period")

    # the first period is a guess, so its step may be coarser than 1 % of the full carry found
    full_carry, _, _ = ripple_figures(chosen)
    if step > STEP_SHARE * full_carry:
        chosen, done = attempt(period, STEP_SHARE * full_carry)
        if not done:
            raise MeasureError("a full ripple lost its sum, its Request or the launch delay at the finer step")
    return (*ripple_figures(chosen), chosen)


def ripple_figures(ripples):
    """The full-carry time (the longest t_comp of the ripples), the longest t_req and VLOG's longest recovery."""
    if not ripples:
        raise MeasureError("the pre-run holds no ripple")
    full_carry = max(row["t_comp"] for row in ripples.values())
    longest_req = max(row["t_req"] for row in ripples.values())
    recovery = max(row["recovery"] for row in ripples.values())
    return full_carry, longest_req, recovery


def corner_timing(setup, folder):
    """The pre-run's figures at the corner, with the fixed period and the maximum step that follow from them."""
    full_carry, longest_req, recovery, ripples = pre_run(setup, folder)
    return {
        "full_carry_ns": full_carry,
        "step_ns": STEP_SHARE * full_carry,
        "period_ns": period_of(full_carry, longest_req, recovery, setup["launch_min_ns"]),
        "longest_req_ns": longest_req,
        "recovery_ns": recovery,
        "ripples": ripples,
    }


def ideal_supply_carry(setup, timing, folder):
    """The pre-run again with VLOG tied to VDD and no cdet: the longest t_comp of the four ripples.

    Its period is twice the full carry through the sensor, which the ideal supply can only shorten.
    """
    sequence, ripples = vectors.pre_run()
    levels = expected(sequence)
    period = math.ceil(2 * timing["full_carry_ns"] / PERIOD_GRID_NS) * PERIOD_GRID_NS

    def attempt(step):
        time, waves, edges, stop = simulate(sequence, period, step, setup, folder, "ideal_supply",
                                            detector=False)
        loads = [waves[load_node(name)] for name in LOADS]
        times = []
        for index in ripples.values():
            end = edges[index + 1] if index + 1 < len(edges) else stop
            t_comp, settled = settle.settling(time, loads, levels[index], edges[index], end, setup["vdd"])
            if not settled:
                raise MeasureError("a full ripple did not settle on the ideal supply")
            times.append(t_comp)
        return max(times)

    return refined(attempt, timing["step_ns"])


def refined(attempt, step):
    """attempt(step) at the sensor's step, then at 1 % of the carry found until it moves by at most 1 % of itself.

    The sensor's step can be several times too coarse for the faster carry (9 times at ss).
    """
    carry = attempt(step)
    for _ in range(PRE_DOUBLINGS):
        if not carry > 0:
            raise MeasureError("the ideal-supply pre-run gave no full-carry time")
        if step <= STEP_SHARE * carry:
            return carry
        step = STEP_SHARE * carry
        finer = attempt(step)
        if abs(finer - carry) <= STEP_SHARE * finer:
            return finer
        carry = finer
    raise MeasureError(f"the ideal-supply carry did not settle with its step ({carry:g} ns at a {step:g} ns step)")
