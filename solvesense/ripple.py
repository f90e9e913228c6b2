"""The adder's supply current over its full ripple and at rest, from an ideal supply."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .bench import inverter_subckt
from .design import load_design
from .measure import MeasureError
from .netlist import write_netlist
from .physics import VDD
from .topology import RCA8_BITS

SUPPLIES = (0.40, 0.38, 0.36)
REST_NS = 10000.0       # from the start to B0's edge; the rest current is read over the last microsecond of it
STOP_NS = 30000.0       # a ripple still running then fails its measurement
STEP_NS = 1.0


def _adder(title, netlist, design, corner, supply, b0):
    """The deck's head: the corner's models, the adder on the source vlog and its operand drivers on VDD.

    The drivers invert: A's inputs at 0 give A = FF, B's upper inputs at VDD give 0, and B0's driver takes b0.
    """
    lines = [
        f"* {title}",
        spice.corner_header(design["kit"], spice.read_corner(design["kit"], corner)).rstrip(),
        f".include {Path(netlist).resolve()}",
        inverter_subckt(design),
        f"vdd vdd 0 {VDD}",
        f"vlog vlog 0 {supply}",
        "xadd " + " ".join([f"a{bit}" for bit in range(RCA8_BITS)] + [f"b{bit}" for bit in range(RCA8_BITS)]
                           + [f"s{bit}" for bit in range(RCA8_BITS)]) + " cout vlog 0 rca8",
    ]
    for bit in range(RCA8_BITS):
        lines.append(f"xda{bit} 0 a{bit} vdd 0 bench_inv")
        lines.append(f"xdb{bit} {b0 if bit == 0 else 'vdd'} b{bit} vdd 0 bench_inv")
    return lines


def ripple_deck(netlist, design, corner, supply):
    """A transient of the full ripple with the adder on `supply` and its drivers on VDD; B0 rises."""
    lines = _adder(f"rca8 full ripple at {supply:g} V, {corner}", netlist, design, corner, f"{supply:g}", "b0n")
    edge = REST_NS
    lines += [
        f"vb0 b0n 0 pwl(0 {VDD} {edge:g}n {VDD} {edge + 5:g}n 0)",
        ".control",
        f"tran {STEP_NS:g}n {STOP_NS:g}n",
        f"meas tran t_cout when v(cout)={supply / 2:g} rise=1 from={edge:g}n",
        f"meas tran q_ripple integ i(vlog) from={edge:g}n to=t_cout",
        f"meas tran i_rest avg i(vlog) from={edge - 1000:g}n to={edge:g}n",
        f"let carry = (t_cout - {edge:g}e-9) * 1e9",
        f"let ripple = -q_ripple / (t_cout - {edge:g}e-9) * 1e9",
        "let rest = -i_rest * 1e9",
        'echo "carry_ns = $&carry"',
        'echo "ripple_current_na = $&ripple"',
        'echo "idle_current_na = $&rest"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CAP_HZ = 1e5       # the supply's admittance at rest is read here, where its capacitance dominates its conductance


def capacitance_deck(netlist, design, corner):
    """The adder at rest on VDD with A = FF and B = 01 settled: its supply's capacitance from a small ac signal."""
    lines = _adder(f"rca8 supply capacitance at rest, {corner}", netlist, design, corner, f"dc {VDD} ac 1", "0")
    lines += [
        ".control",
        f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
        f"let cap = abs(imag(i(vlog))) / (2 * pi * {CAP_HZ:g}) * 1e15",
        'echo "supply_cap_ff = $&cap"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_capacitance(output, label):
    match = re.search(r"^supply_cap_ff = (\S+)$", output, re.M)
    if not match:
        raise MeasureError(f"{label}: ngspice printed no supply_cap_ff")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{label}: supply_cap_ff is not a number ({match.group(1)!r})") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{label}: supply_cap_ff must be a positive number ({value!r})")
    return value


def read_figures(output, label):
    figures = {}
    for name in ("carry_ns", "ripple_current_na", "idle_current_na"):
        match = re.search(rf"^{name} = (\S+)$", output, re.M)
        if not match:
            raise MeasureError(f"{label}: ngspice printed no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError(f"{label}: {name} is not a number ({match.group(1)!r})") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{label}: {name} must be a positive number ({value!r})")
        figures[name] = value
    return figures


def efold_mv(points):
    """The drop of the supply below VDD, in mV, that makes the carry e-fold longer: least squares of ln(carry)
    against the supply over (supply in V, carry in ns) points."""
    if len({supply for supply, _ in points}) < 2:
        raise MeasureError("the carry's slope needs at least two supplies")
    if any(not carry > 0 for _, carry in points):
        raise MeasureError("a carry time must be positive")
    slope = np.polyfit([supply for supply, _ in points], [math.log(carry) for _, carry in points], 1)[0]
    if not slope < 0:
        raise MeasureError("the carry does not grow as the supply sinks")
    return -1e3 / slope


def run(rca8_toml, corner, folder, supplies=SUPPLIES, netlist=None):
    """Figures at each supply and the carry's e-fold drop; one ngspice run a supply, in its own folder.

    netlist: an extracted rca8 in place of the schematic that the design file gives.
    """
    folder = Path(folder)
    design = load_design(rca8_toml)
    if design["cell"] != "rca8":
        raise MeasureError(f"{rca8_toml} is not an rca8 design file")
    if netlist is None:
        netlist = folder / "rca8.spice"
        write_netlist(design, netlist)
    else:
        try:
            text = Path(netlist).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {netlist}: {error.strerror}") from None
        if not re.search(r"^\.subckt rca8 ", text, re.M | re.I):
            raise MeasureError(f"{netlist} holds no rca8 subcircuit")

    def one(supply):
        label = f"ripple at {supply:g} V"
        output = spice.run(ripple_deck(netlist, design, corner, supply), folder / f"v{supply:g}", "ripple.sp")
        return read_figures(output, label)

    with ThreadPoolExecutor(len(supplies)) as pool:
        rows = list(pool.map(one, supplies))
    result = {"rows": list(zip(supplies, rows))}
    result["carry_efold_mv"] = efold_mv([(supply, row["carry_ns"]) for supply, row in result["rows"]])
    output = spice.run(capacitance_deck(netlist, design, corner), folder / "cap", "cap.sp")
    result["supply_cap_ff"] = read_capacitance(output, "supply capacitance")
    return result
