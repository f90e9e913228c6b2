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


def ns(value):
    """A time in ns to 1 ps, whatever its size: six significant digits turn a 5 ns ramp past 1 ms into a step."""
    return f"{value:.3f}n"


def _pwl(levels, times):
    """PWL text of a source that starts at levels[0] and moves to levels[k] at times[k]."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE_NS, level)]
    return " ".join(f"{ns(time)} {'{vdd}' if level else '0'}" for time, level in points)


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
        points.append(f"{ns(rise)} 0 {ns(rise + EDGE_NS)} {{vdd}} {ns(rise + EDGE_NS + trig_ns)} {{vdd}} "
                      f"{ns(rise + 2 * EDGE_NS + trig_ns)} 0")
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
        f"tran {step_ns / 10:.6g}n {ns(stop_ns)} 0 {step_ns:.6g}n",
        "wrdata wave.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def expected(sequence):
    """Expected level of each load inverter output a vector: the inverse of the sum bit."""
    return [[1 - bit for bit in outputs(a, b)] for a, b in sequence]


# LAUNCHED DECKS
# The handshake and startup benches launch each operand set a set delay after REQ rises, or after the
# trigger's own fall where REQ gave no pulse, as a 4-phase pipeline does. The launches come from XSPICE
# digital models of the bench (a state machine that holds the sequence, and delays); they are stimulus,
# not part of the block. All delays are transport delays, so a short pulse passes a long delay.
DIGITAL_NS = 0.001      # delay of the bench's own gates and state machine


def state_table(sequence, fixed_from=None):
    """XSPICE d_state file of the sequence: state k holds operand pair k.

    Outputs: the sixteen inverted operand bits (A0 to A7, B0 to B7), tog (toggles at each launch, and not on entering
    the last state), run (1 once
    the first launch is made), fixed (1 from state fixed_from on, where the launches follow a fixed period) and
    fin (1 in the last state, which holds the last pair and is entered after its Request).
    """
    lines = ["* written by solvesense.bench.state_table: state k holds operand pair k of the sequence"]
    states = list(sequence) + [sequence[-1]]
    for index, (a, b) in enumerate(states):
        bits = [1 - ((a >> bit) & 1) for bit in range(RCA8_BITS)] + [1 - ((b >> bit) & 1) for bit in range(RCA8_BITS)]
        fixed = int(fixed_from is not None and fixed_from <= index < len(sequence))
        last = index == len(sequence)
        bits += [min(index, len(sequence) - 1) % 2, int(index > 0), fixed, int(last)]
        following = min(index + 1, len(states) - 1)
        lines.append(f"{index} " + " ".join(f"{bit}s" for bit in bits) + f" 0 -> {following}")
        lines.append(f"{' ' * len(str(index))} " + " ".join("  " for _ in bits) + f" 1 -> {following}")
    return "\n".join(lines) + "\n"


def launched_deck(title, sequence, rca8, vdd, trig_ns, trig_delay_ns, launch_ns, step_ns, stop_ns, lead_ns,
                  state_file, probes=(), ramp_ns=None, period_ns=None, fixed_from=None):
    """A transient whose operand sets are launched by the block's own Request.

    The first launch is at lead_ns; launch k + 1 follows launch_ns after REQ rises once the trigger of launch k
    has ended, and from state fixed_from on each launch follows the one before by period_ns. With ramp_ns, VDD
    ramps from 0 over that time. The run stops once the last pair's Request has risen and launch_ns passed, or
    at stop_ns. Saved: the load outputs, req, vlog, trig, tog (its crossings are the operand edges) and fin.
    """
    half = vdd / 2
    supply = f"vdd vdd 0 pwl(0 0 {ns(ramp_ns)} {vdd:.6g})" if ramp_ns else f"vdd vdd 0 {vdd:.6g}"
    operands = [f"a{bit}n" for bit in range(RCA8_BITS)] + [f"b{bit}n" for bit in range(RCA8_BITS)]
    lines = [f"* {title}", inverter_subckt(rca8), "", supply,
             "xdut vdd 0 vlog trig req cdet",
             "xadd " + " ".join(f"a{bit}" for bit in range(RCA8_BITS)) + " "
             + " ".join(f"b{bit}" for bit in range(RCA8_BITS)) + " "
             + " ".join(name.lower() for name in LOADS) + " vlog 0 rca8"]
    for operand in ("a", "b"):
        for bit in range(RCA8_BITS):
            lines.append(f"xd{operand}{bit} {operand}{bit}n {operand}{bit} vdd 0 bench_inv")
    for name in LOADS:
        lines.append(f"xl{name.lower()} {name.lower()} {load_node(name)} vdd 0 bench_inv")

    def delay(name, value):
        value = max(value, DIGITAL_NS)
        return (f".model {name} d_buffer(rise_delay={ns(value)} fall_delay={ns(value)} "
                "inertial_delay=false)")

    # LAUNCH CONTROL
    # done: REQ high, the trigger low and the trigger of the current launch over; go: done a launch delay later
    started = lead_ns + trig_delay_ns + trig_ns + 2 * EDGE_NS
    lines += [
        "vzero zero_a 0 0",
        f"vstart start_a 0 pwl(0 0 {ns(lead_ns)} 0 {ns(lead_ns + 1)} 1 {ns(lead_ns + EDGE_NS)} 1 "
        f"{ns(lead_ns + EDGE_NS + 1)} 0)",
        "aadc_req [req] [req_d] adc_half",
        "aadc_ctl [zero_a start_a] [zero_d start_d] adc_unit",
        f".model adc_half adc_bridge(in_low={half:.6g} in_high={half:.6g})",
        ".model adc_unit adc_bridge(in_low=0.5 in_high=0.5)",
        "astarted run_d armed_d bench_started",
        delay("bench_started", started - lead_ns),
        "adone [req_d ~trig_d armed_d] done bench_and",
        "ago done go bench_launch",
        delay("bench_launch", launch_ns),
        f".model bench_and d_and(rise_delay={DIGITAL_NS}n fall_delay={DIGITAL_NS}n)",
        f".model bench_or d_or(rise_delay={DIGITAL_NS}n fall_delay={DIGITAL_NS}n)",
        f".model bench_xor d_xor(rise_delay={DIGITAL_NS}n fall_delay={DIGITAL_NS}n)",
    ]
    if fixed_from is None:
        lines.append("aclk [start_d go] clk bench_or")
    else:
        # from state fixed_from on, each launch is the one before delayed by the period
        lines += [
            "atog10 tog_d tog10_d bench_edge",
            delay("bench_edge", 2 * EDGE_NS),
            "apulse [tog_d tog10_d] pulse_d bench_xor",
            "apulsef [pulse_d fixed_d] pulsef_d bench_and",
            "aperiod pulsef_d period_d bench_period",
            delay("bench_period", period_ns),
            "agos [go ~fixed_d] gos_d bench_and",
            "aclk [start_d gos_d period_d] clk bench_or",
        ]
    lines += [
        "astate [zero_d] clk zero_d [" + " ".join(f"{node}_d" for node in operands)
        + " tog_d run_d fixed_d fin_d] bench_state",
        f".model bench_state d_state(clk_delay={DIGITAL_NS}n reset_delay={DIGITAL_NS}n "
        f'state_file="{state_file}" reset_state=0)',
        # TRIGGER: a pulse of trig_ns, trig_delay_ns after each launch
        "atrig1 tog_d trig1_d bench_trig1",
        delay("bench_trig1", trig_delay_ns),
        "atrig2 tog_d trig2_d bench_trig2",
        delay("bench_trig2", trig_delay_ns + trig_ns),
        "atrig [trig1_d trig2_d] trig_d bench_xor",
        "adac [" + " ".join(f"{node}_d" for node in operands) + " trig_d tog_d fin_d] ["
        + " ".join(operands) + " trig tog fin] bench_dac",
        f".model bench_dac dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={EDGE_NS}n t_fall={EDGE_NS}n)",
    ]
    nodes = [load_node(name) for name in LOADS] + ["req", "vlog", "trig", "tog", "fin"]
    nodes += [f"xdut.{probe}" for probe in probes]
    lines += [
        ".options klu",
        ".save " + " ".join(f"v({node})" for node in nodes),
        ".control",
        "set wr_singlescale",
        # ngspice reports the stop as "Too many iterations without convergence"; the waveforms up to it were
        # the same as those of a run to that time without the stop (compared once, on the handshake sequence)
        f"stop when v(fin) > {half:.6g}",
        f"tran {step_ns / 10:.6g}n {ns(stop_ns)} 0 {step_ns:.6g}n",
        "wrdata wave.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", nodes
