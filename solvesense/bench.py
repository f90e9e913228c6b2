"""Transient decks of cdet with the rca8 load: operand drivers, load inverters, trigger, saved nodes."""

from .netlist import mos_line
from .topology import RCA8_BITS
from .vectors import outputs

EDGE_NS = 5.0           # rise and fall time of the ideal operand and trigger sources
LOADS = [f"S{bit}" for bit in range(RCA8_BITS)] + ["COUT"]


def load_node(name):
    return f"l{name.lower()}"


def inverter_subckt(rca8):
    """The inverter of the operand drivers and the load inverters, sized as the adder's own output inverters."""
    kit = rca8["kit"]
    lines = [".subckt bench_inv in out vdd vss"]
    for role, kind, rail in (("inv_p", "pmos", "vdd"), ("inv_n", "nmos", "vss")):
        size = rca8["mos"][role]
        device = kit["device"][kind]
        for finger in range(size["nf"]):
            lines.append(mos_line(f"{role}_{finger}", device["model"], "out", "in", rail, rail, size,
                                   device["sd_um"], finger))
    lines.append(".ends bench_inv")
    return "\n".join(lines)


def _pwl(levels, times):
    """PWL text of a source that starts at levels[0] and moves to levels[k] at times[k]."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE_NS, level)]
    return " ".join(f"{time:.6g}n {'{vdd}' if level else '0'}" for time, level in points)


def edge_times(count, lead_ns, period_ns):
    """Start of each vector's source ramp; the operand edge is half a ramp later."""
    return [lead_ns + index * period_ns for index in range(count)]


def deck(title, sequence, period_ns, trig_ns, step_ns, rca8, lead_ns=None, trig_delay_ns=0.0, probes=(),
         detector=True):
    """A transient of the operand sequence, one trigger a vector; writes the saved nodes to wave.txt.

    Without the detector, the adder runs from VDD through a 0 V source and no trigger is given.
    """
    lead_ns = period_ns if lead_ns is None else lead_ns
    starts = edge_times(len(sequence), lead_ns, period_ns)
    stop_ns = starts[-1] + period_ns
    lines = [f"* {title}", inverter_subckt(rca8), "", "vdd vdd 0 {vdd}",
             "xdut vdd 0 vlog trig req cdet" if detector else "vlog vdd vlog 0",
             "xadd " + " ".join(f"a{bit}" for bit in range(RCA8_BITS)) + " "
             + " ".join(f"b{bit}" for bit in range(RCA8_BITS)) + " "
             + " ".join(name.lower() for name in LOADS) + " vlog 0 rca8"]

    # OPERAND DRIVERS
    # each ideal source drives the inverse of its bit into an inverter on VDD
    for operand, position in (("a", 0), ("b", 1)):
        for bit in range(RCA8_BITS):
            levels = [1 - ((pair[position] >> bit) & 1) for pair in sequence]
            levels = [levels[0]] + levels
            times = [0.0] + starts
            lines.append(f"v{operand}{bit}n {operand}{bit}n 0 pwl({_pwl(levels, times)})")
            lines.append(f"xd{operand}{bit} {operand}{bit}n {operand}{bit} vdd 0 bench_inv")

    # LOAD INVERTERS
    for name in LOADS:
        lines.append(f"xl{name.lower()} {name.lower()} {load_node(name)} vdd 0 bench_inv")

    # TRIGGER
    nodes = [load_node(name) for name in LOADS]
    if not detector:
        nodes.append("vlog")
        return _end(lines, nodes, step_ns, stop_ns), nodes, [start + EDGE_NS / 2 for start in starts], stop_ns
    points = ["0 0"]
    for start in starts:
        rise = start + trig_delay_ns
        points.append(f"{rise:.6g}n 0 {rise + EDGE_NS:.6g}n {{vdd}} {rise + EDGE_NS + trig_ns:.6g}n {{vdd}} "
                      f"{rise + 2 * EDGE_NS + trig_ns:.6g}n 0")
    lines.append(f"vtrig trig 0 pwl({' '.join(points)})")

    nodes += ["req", "vlog", "trig"] + [f"xdut.{probe}" for probe in probes]
    return _end(lines, nodes, step_ns, stop_ns), nodes, [start + EDGE_NS / 2 for start in starts], stop_ns


def _end(lines, nodes, step_ns, stop_ns):
    # KLU took a quarter off the run time of the pre-run and moved no crossing by 0.1 ns
    lines = lines + [
        ".options klu",
        ".save " + " ".join(f"v({node})" for node in nodes),
        ".control",
        "set wr_singlescale",
        f"tran {step_ns / 10:.6g}n {stop_ns:.6g}n 0 {step_ns:.6g}n",
        "wrdata wave.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def expected(sequence):
    """Expected level of each load inverter output a vector: the inverse of the sum bit."""
    return [[1 - bit for bit in outputs(a, b)] for a, b in sequence]
