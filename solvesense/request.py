"""The Request in the sizing model: the idle Request at a corner, VLOG's recovery, amp_out's output pole and the
t_req line, each beside the figure of the last signoff run.

The idle Request is the trigger delay, the fall of mono_n1, the ramp of mono_n2 from its kick down by Cmono back up
to the switching point of minv through mres (whose gate amp_out rests at the inverter's trip point while the
auto-zero holds it), the fall of mono_n3 as its input crawls past that point, and the rises of mono_n1, buf_n's fall
and REQ's rise, each node with its devices and the layout's wiring from the view. Currents come from the kit's
weak-inversion fit at the corner (fit_ff at ff). Where a device's gate is driven to VDD above its fitted
threshold, the current at threshold stands in for its on-current (the exponential law does not hold past it).
"""

import math
import re
from pathlib import Path

import numpy as np

from . import physics
from .measure import MeasureError
from .measure.settle import RECOVERED
from .measure.vectors import read_rows
from .topology import MOS

VDD = physics.VDD
UT = physics.UT
RAMP_STEPS = 400


# DEVICES AND NODES

TYPES = {mos.role: mos.type for mos in MOS}


def _kind(role):
    return TYPES[role]


def _fit(design, role, corner):
    size = design["mos"][role]
    return physics.device_fit(design["kit"], _kind(role), size["w"], size["l"], corner)


def current(design, role, vgs, vds, corner):
    size = design["mos"][role]
    return physics.drain_current(_fit(design, role, corner), size["w"] * size["nf"], size["l"], vgs, vds)


def on_current(design, role, corner):
    """The current at VGS = VDD and VDS = VDD / 2, or at the fitted threshold where that lies below VDD."""
    fit = _fit(design, role, corner)
    return current(design, role, min(VDD, fit["vt0"]), VDD / 2, corner)


def gate_ff(design, role, corner):
    if role not in design["mos"]:
        return 0.0
    size = design["mos"][role]
    return _fit(design, role, corner)["cgg_ff_um2"] * size["w"] * size["l"] * size["nf"]


def drain_ff(design, role, corner):
    if role not in design["mos"]:
        return 0.0
    size = design["mos"][role]
    return _fit(design, role, corner)["cdb_ff_um"] * size["w"] * size["nf"]


def mim_ff(kit, size, rc):
    """A MIM's capacitance at the capacitor corner (nom, low or high), as the kit's model computes it."""
    mim = dict(kit["device"]["mim"])
    mim.update(mim.get("corner", {}).get(rc, {}))
    return mim["area_ff_um2"] * (size["w"] + mim["dw_um"]) * (size["l"] + mim["dw_um"])


def wiring_ff(caps, net, besides=()):
    """The view's capacitance from net to every net but those of besides."""
    return sum(value for pair, value in caps.items() if net in pair and not set(pair) & set(besides))


def _bisect(excess, low, high):
    if excess(low) * excess(high) > 0:
        raise MeasureError("the currents of the two devices do not cross within the supply")
    return physics._bisect(excess, low, high)


def trip_point(design, pmos, nmos, corner):
    """The input of an inverter closed on itself (input and output together), where its two currents agree."""
    return _bisect(lambda v: current(design, nmos, v, v, corner) - current(design, pmos, VDD - v, VDD - v, corner),
                   1e-3, VDD - 1e-3)


def switch_point(design, pmos, nmos, corner):
    """The input at which an inverter's output stands at VDD / 2."""
    return _bisect(lambda v: current(design, nmos, v, VDD / 2, corner)
                   - current(design, pmos, VDD - v, VDD / 2, corner), 1e-3, VDD - 1e-3)


# THE TERMS

def inverter_delay_ns(n, slope, current_at, cap_ff, swing_v):
    """An inverter's output moving swing_v while its input ramps past the switching point at slope (V/s):
    its current grows as current_at exp(slope t / n UT), so t = n UT / slope ln(1 + C swing slope / (I n UT))."""
    scale = n * UT / slope
    return scale * math.log(1 + cap_ff * 1e-15 * swing_v / (current_at * scale)) * 1e9


def ramp_ns(cap_ff, start_v, end_v, current_of):
    """The time for a current current_of(v) to charge cap_ff from start_v to end_v, by the trapezoid rule."""
    volts = np.linspace(start_v, end_v, RAMP_STEPS + 1)
    inverse = np.array([1 / current_of(v) for v in volts])
    return float(cap_ff * 1e-15 * np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(volts)) * 1e9)


def idle_request(design, caps, corner, rc="nom"):
    """The idle Request's terms in ns at a corner, and its nodes' capacitances in fF."""
    kit = design["kit"]
    amp_out = trip_point(design, "mp2", "mn2", corner)
    cmono = mim_ff(kit, design["cap"]["cmono"], rc) + caps.get(("mono_n1", "mono_n2"), 0.0)
    n2 = (gate_ff(design, "minv_p", corner) + gate_ff(design, "minv_n", corner) + drain_ff(design, "mres", corner)
          + wiring_ff(caps, "mono_n2", ("mono_n1",)))
    start = VDD * n2 / (cmono + n2)
    point = switch_point(design, "minv_p", "minv_n", corner)

    def mres(v):
        return current(design, "mres", VDD - amp_out, VDD - v, corner)

    ramp = ramp_ns(cmono + n2, start, point, mres)
    n3 = (wiring_ff(caps, "mono_n3") + gate_ff(design, "mnor_pb", corner) + gate_ff(design, "mnor_nb", corner)
          + drain_ff(design, "minv_p", corner) + drain_ff(design, "minv_n", corner))
    slope = mres(point) / ((cmono + n2) * 1e-15)
    # mono_n3 need only fall to the NOR's own switching point: from there mono_n1 rises and, through Cmono, lifts
    # mono_n2 past minv's point at once
    nor_point = switch_point(design, "mnor_pb", "mnor_nb", corner)
    falling = inverter_delay_ns(_fit(design, "minv_n", corner)["n"], slope,
                                current(design, "minv_n", point, VDD / 2, corner), n3, VDD - nor_point)
    # mono_n1 drives Cmono in series with mono_n2's own capacitance
    n1 = (wiring_ff(caps, "mono_n1", ("mono_n2",)) + gate_ff(design, "mbuf1_p", corner)
          + gate_ff(design, "mbuf1_n", corner) + drain_ff(design, "mnor_pb", corner)
          + drain_ff(design, "mnor_na", corner) + drain_ff(design, "mnor_nb", corner) + cmono * n2 / (cmono + n2))
    pull_up = min(on_current(design, "mnor_pa", corner), on_current(design, "mnor_pb", corner)) / 2
    buf_n = (wiring_ff(caps, "buf_n") + gate_ff(design, "mbuf2_p", corner) + gate_ff(design, "mbuf2_n", corner)
             + gate_ff(design, "mzero", corner) + gate_ff(design, "mbypass", corner)
             + drain_ff(design, "mbuf1_p", corner) + drain_ff(design, "mbuf1_n", corner))
    req = wiring_ff(caps, "REQ") + drain_ff(design, "mbuf2_p", corner) + drain_ff(design, "mbuf2_n", corner)

    def charge_ns(cap_ff, amps):
        return cap_ff * 1e-15 * VDD / 2 / amps * 1e9

    terms = {
        "delay_ns": design["trigger"]["delay_ns"][corner],
        "set_ns": charge_ns(n1, on_current(design, "mnor_na", corner)),
        "ramp_ns": ramp,
        "minv_ns": falling,
        "nor_ns": charge_ns(n1, pull_up),
        "buf1_ns": charge_ns(buf_n, on_current(design, "mbuf1_n", corner)),
        "buf2_ns": charge_ns(req, on_current(design, "mbuf2_p", corner)),
    }
    terms["idle_ns"] = sum(terms.values())
    terms.update({"amp_out_v": amp_out, "start_v": start, "switch_v": point, "nor_switch_v": nor_point,
                  "mres_na": mres(point) * 1e9,
                  "cmono_ff": cmono, "mono_n2_ff": n2, "mono_n3_ff": n3, "mono_n1_ff": n1, "buf_n_ff": buf_n,
                  "req_ff": req})
    return terms


def vlog_recovery(design, caps, load, corner, rc="nom", dip_mv=0.0):
    """VLOG's time constant C n UT / I at the sensor's standing current (the adder at rest and the bleeder), and
    the time from a dip of dip_mv until VLOG is back within RECOVERED of it, in ns, with C in fF and I in nA.

    The recovery follows the sensor's exponential law: the excess drop x = d / n UT decays as
    dx/dt = -(e^x - 1) / tau, so from x0 to RECOVERED x0 it takes tau ln((1 - e^-x0) / (1 - e^-x1)), which is
    tau ln(1 / RECOVERED) for a small dip. Ccouple counts in series with amp_in's own capacitance, since the
    auto-zero is open during the Request in which VLOG recovers.
    """
    kit = design["kit"]
    elements = physics.amplifier(design)
    ccouple = mim_ff(kit, design["cap"]["ccouple"], rc) + caps.get(("VLOG", "amp_in"), 0.0)
    cin = elements["cin"] * 1e15
    cap = (gate_ff(design, "sensor", corner) + drain_ff(design, "sensor", corner) + drain_ff(design, "mbleed", corner)
           + drain_ff(design, "mbypass", corner) + ccouple * cin / (ccouple + cin)
           + wiring_ff(caps, "VLOG", ("amp_in",)) + load["supply_cap_ff"])
    rest = load["idle_current_na"] if corner == "tt" else load[f"idle_current_{corner}_na"]
    bleed = current(design, "mbleed", VDD, VDD, corner) * 1e9 if "mbleed" in design["mos"] else 0.0
    standing = rest + bleed
    n = _fit(design, "sensor", corner)["n"]
    tau = cap * 1e-15 * n * UT / (standing * 1e-9) * 1e9
    start = dip_mv * 1e-3 / (n * UT)
    if start > 1e-6:
        share = math.log((1 - math.exp(-start)) / (1 - math.exp(-RECOVERED * start)))
    else:
        share = math.log(1 / RECOVERED)
    return {"vlog_ff": cap, "ccouple_series_ff": ccouple * cin / (ccouple + cin), "standing_na": standing,
            "bleed_na": bleed, "tau_ns": tau, "recovery_ns": tau * share}


def output_pole(design):
    """The inverter's output pole 1 / (2 pi rout cload) and the upper -3 dB corner of the band, at tt."""
    band = physics.amplifier_band(design)
    return {"pole_hz": 1 / (2 * math.pi * band["rout"] * band["cload"]), "f_high_hz": band["f_high_hz"],
            "gain": band["gain"], "tau_out_ns": band["rout"] * band["cload"] * 1e9}


def request_of(t_comp, terms, throttle, back_ns):
    """A computation's Request: mres charges at throttle times its idle current while the adder draws and for
    back_ns after (VLOG and amp_out coming back), then at its idle current; a Request that finishes its charge
    before that ends early."""
    if t_comp <= 0:
        return terms["idle_ns"]
    fixed = terms["idle_ns"] - terms["ramp_ns"]
    held = t_comp + back_ns
    if throttle * held >= terms["ramp_ns"]:
        return fixed + terms["ramp_ns"] / throttle
    return fixed + held + terms["ramp_ns"] - throttle * held


def request_line(t_comps, terms, throttle, back_ns):
    """Slope and intercept of the least-squares line of request_of over the computation times."""
    if len(set(t_comps)) < 2:
        raise MeasureError("a t_req line needs at least two distinct computation times")
    slope, intercept = np.polyfit(t_comps, [request_of(t, terms, throttle, back_ns) for t in t_comps], 1)
    return float(slope), float(intercept)


def throttle(design, lift_mv):
    """mres's current during a computation over its idle current, with amp_out lifted by lift_mv."""
    return math.exp(-lift_mv * 1e-3 / (_fit(design, "mres", "tt")["n"] * UT))


# THE SIGNED-OFF RUN

def _printed(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        raise MeasureError(f"{path} prints no {name}")
    return float(found.group(1))


def idle_of_run(path):
    """The mean Request of the handshake launches with nothing to compute (t_comp of 0)."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle.read().splitlines()[1:]]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    idle = [float(row[5]) for row in rows if len(row) > 5 and row[4] == "0.0" and row[5] != "none"]
    if not idle:
        raise MeasureError(f"{path} holds no launch without a computation")
    return sum(idle) / len(idle)


def signed_figures(folder):
    """The last signoff run's figures that the Request model predicts."""
    folder = Path(folder)
    spec = folder / "spec"
    rows = [t_comp for t_comp, _ in read_rows(spec / "vectors/tt/vectors.tsv")]
    return {
        "idle_tt_ns": idle_of_run(spec / "handshake/tt/handshake.tsv"),
        "idle_ff_ns": idle_of_run(spec / "handshake/ff/handshake.tsv"),
        "recovery_tt_ns": _printed(spec / "vectors/tt/command.log", "vlog_recovery_ns"),
        "recovery_ff_ns": _printed(spec / "handshake/ff/command.log", "vlog_recovery_ns"),
        "f_high_hz": _printed(spec / "ac/tt/post.log", "f_high_hz"),
        "req_slope": _printed(spec / "vectors/tt/command.log", "req_slope"),
        "req_intercept_ns": _printed(spec / "vectors/tt/command.log", "req_intercept_ns"),
        "t_comps": rows,
    }



# THE REPORT

def predict(design, caps, targets):
    """Every figure of the Request model for a design: the idle Request at tt and ff, VLOG's recovery at both,
    amp_out's output pole, and the throttle and line of t_req over a computation (with the sensor's dip at tt)."""
    from . import size
    mos = design["mos"]
    dip = size.sensor_cost(design["kit"], mos, targets, mos["sensor"]["nf"])["dip_mv"]
    band = physics.amplifier_band(design)
    lift = 10 ** (band["gain_db"] / 20) * dip
    result = {"dip_mv": dip, "lift_mv": lift, "throttle": throttle(design, lift), "pole": output_pole(design)}
    for corner, rc in (("tt", "nom"), ("ff", "low")):
        result[f"idle_{corner}"] = idle_request(design, caps, corner, rc)
        result[f"recovery_{corner}"] = vlog_recovery(design, caps, targets["load"], corner, rc, dip)
    return result


def _beside(predicted, measured):
    if measured is None:
        return f"{predicted:.4g}"
    return f"{predicted:.4g} against {measured:.4g} ({100 * (predicted - measured) / measured:+.1f} %)"


def report_lines(predicted, signed=None):
    """The model's figures, each beside the signed-off run's where one is given."""
    def run(key):
        return signed[key] if signed else None

    lines = ["Request model" + (" against the last signoff run" if signed else "") + ":"]
    for corner in ("tt", "ff"):
        terms = predicted[f"idle_{corner}"]
        parts = ", ".join(f"{key[:-3]} {terms[key]:.0f}" for key in
                          ("delay_ns", "set_ns", "ramp_ns", "minv_ns", "nor_ns", "buf1_ns", "buf2_ns"))
        lines.append(f"idle Request at {corner} (ns): {_beside(terms['idle_ns'], run(f'idle_{corner}_ns'))}; "
                     f"{parts}; mres {terms['mres_na']:.2f} nA on {terms['cmono_ff'] + terms['mono_n2_ff']:.1f} fF "
                     f"from {terms['start_v']:.3f} to {terms['switch_v']:.3f} V")
    for corner in ("tt", "ff"):
        vlog = predicted[f"recovery_{corner}"]
        lines.append(f"VLOG recovery at {corner} (ns): {_beside(vlog['recovery_ns'], run(f'recovery_{corner}_ns'))}; "
                     f"tau {vlog['tau_ns']:.0f} ns from {vlog['vlog_ff']:.0f} fF at {vlog['standing_na']:.2f} nA "
                     f"(bleeder {vlog['bleed_na']:.2f} nA)")
    pole = predicted["pole"]
    measured = run("f_high_hz") / 1e3 if signed else None
    lines.append(f"amp_out: output pole {pole['pole_hz'] / 1e3:.1f} kHz (tau {pole['tau_out_ns']:.0f} ns); upper "
                 f"corner of the band (kHz) {_beside(pole['f_high_hz'] / 1e3, measured)}")
    lines.append(f"throttle: a dip of {predicted['dip_mv']:.1f} mV lifts amp_out {predicted['lift_mv']:.0f} mV, so "
                 f"mres carries {predicted['throttle']:.3f} of its idle current while the adder draws")
    if signed:
        terms = predicted["idle_tt"]
        back = predicted["recovery_tt"]["tau_ns"]
        slope, intercept = request_line(signed["t_comps"], terms, predicted["throttle"], back)
        lines.append(f"t_req line at tt over the run's computation times: intercept (ns) "
                     f"{_beside(intercept, signed['req_intercept_ns'])}, slope {_beside(slope, signed['req_slope'])}")
    return lines
