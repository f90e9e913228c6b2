"""Analytic sizing of cdet from the kit's weak-inversion fit, the specification's limits and the sizing targets."""

import itertools
import math
import tomllib
from pathlib import Path

import numpy as np

from . import physics, wiring
from .design import DesignError, mim_capacitance_ff, parse_design
from .kits import KitError, load_kit
from .topology import CAPS, MOS, OPTIONAL, placed

AMPLIFIER = ("mp1", "mn1", "mp2", "mn2")
ROWS = ("amp_gain", "ccouple", "quiescent", "startup", "amp_gain_mismatch")


class SizeError(ValueError):
    pass


# INPUTS
def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{what} {path} not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None


def read_limits(path):
    """The binding limits of the rows that the sizing answers, by row name."""
    data = _read_toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    limits = {}
    for name in ROWS:
        if name not in rows:
            raise SizeError(f"{path}: no row '{name}' in the specification")
        row = rows[name]
        bound = row.get("min", row.get("max"))
        if isinstance(bound, bool) or not isinstance(bound, (int, float)):
            raise SizeError(f"{path}: row '{name}' has no numeric min or max")
        limits[name] = {"value": float(bound), "sense": "min" if "min" in row else "max",
                        "samples": row.get("samples")}
    return limits


def _number(table, section, key, positive=True):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"targets: [{section}] {key} must be a number ({value!r})")
    if positive and value <= 0:
        raise SizeError(f"targets: [{section}] {key} must be positive ({value!r})")
    return float(value)


def _section(data, name):
    table = data.get(name)
    if not isinstance(table, dict):
        raise SizeError(f"targets: no [{name}] table")
    return table


def read_targets(path):
    data = _read_toml(path, "targets file")
    if "kit" not in data:
        raise SizeError("targets: no kit named")
    try:
        kit = load_kit(data["kit"])
    except KitError as error:
        raise SizeError(str(error)) from None
    if not isinstance(data.get("limits"), str):
        raise SizeError("targets: no limits file named")
    targets = {"kit": kit, "path": Path(path), "limits": data["limits"]}

    amplifier = _section(data, "amplifier")
    targets["amplifier"] = {
        "finger_w": {kind: _number(amplifier, "amplifier", f"finger_w_{kind}") for kind in ("pmos", "nmos")},
        "l": {kind: [float(value) for value in amplifier.get(f"l_{kind}", [])] for kind in ("pmos", "nmos")},
        "fingers": {kind: [int(value) for value in amplifier.get(f"fingers_{kind}", [])]
                    for kind in ("pmos", "nmos")},
        "divider": [int(value) for value in amplifier.get("pair_divider", [])],
        "gain_margin_db": _number(amplifier, "amplifier", "gain_margin_db", positive=False),
        "sigmas": _number(amplifier, "amplifier", "offset_sigmas"),
    }
    for key in ("l", "fingers"):
        for kind, values in targets["amplifier"][key].items():
            if not values:
                raise SizeError(f"targets: [amplifier] {key}_{kind} lists no candidates")
    if not targets["amplifier"]["divider"] or min(targets["amplifier"]["divider"]) < 1:
        raise SizeError("targets: [amplifier] pair_divider must list whole numbers of at least 1")

    load = _section(data, "load")
    targets["load"] = {key: _number(load, "load", key)
                       for key in ("full_carry_ns", "vlog_creep_mv", "vlog_creep_us", "carry_sigma_pct",
                                   "ripple_current_na", "idle_current_na", "carry_efold_mv", "idle_current_ff_na",
                                   "supply_cap_ff")}
    sensor = _section(data, "sensor")
    fingers = sensor.get("fingers")
    if (not isinstance(fingers, list) or not fingers
            or any(isinstance(value, bool) or not isinstance(value, int) or value < 1 for value in fingers)):
        raise SizeError("targets: [sensor] fingers must list whole numbers of at least 1")
    targets["sensor"] = {"fingers": fingers, "hold_mv": _number(sensor, "sensor", "hold_mv"),
                         "w": _number(sensor, "sensor", "finger_w"), "l": _number(sensor, "sensor", "l")}

    ccouple = _section(data, "ccouple")
    targets["ccouple"] = {"step_um": _number(ccouple, "ccouple", "step_um")}
    # the amplifier's wiring in the sizing model comes from the wiring view of the committed layout
    view = data.get("wiring")
    if not isinstance(view, str):
        raise SizeError("targets: wiring must name the wiring view of the layout (design/cdet_<kit>.wiring.toml)")
    try:
        targets["wiring"] = wiring.model_table(wiring.read_view(view))
    except wiring.WiringError as error:
        raise SizeError(f"targets: {error}") from None
    targets["wiring_view"] = view

    monostable = _section(data, "monostable")
    targets["monostable"] = {"idle_request_ns": _number(monostable, "monostable", "idle_request_ns"),
                             "width_factor": _number(monostable, "monostable", "width_factor"),
                             "step_um": _number(monostable, "monostable", "step_um"),
                             "settle_mv": _number(monostable, "monostable", "settle_mv")}

    given = data.get("mos", {})
    sized = set(AMPLIFIER) | {"sensor"}
    for mos in MOS:
        if mos.role not in sized and mos.role not in given and mos.role not in OPTIONAL:
            raise SizeError(f"targets: {mos.role} is neither sized by the tool nor given in [mos.{mos.role}]")
    for role in given:
        if role in sized:
            raise SizeError(f"targets: {role} is sized by the tool and must not be given")
    targets["mos"] = given
    trigger = _section(data, "trigger")
    latch = trigger.get("latch_ns")
    if not isinstance(latch, dict) or not latch:
        raise SizeError("targets: [trigger] latch_ns must give the latch time at each corner")
    logic = trigger.get("logic_ns")
    if not isinstance(logic, dict) or set(logic) != set(latch):
        raise SizeError("targets: [trigger] logic_ns must give the logic's full carry at each corner of latch_ns")
    targets["trigger"] = {
        "latch_ns": {corner: _number(latch, "trigger", corner) for corner in latch},
        "latch_factor": _number(trigger, "trigger", "latch_factor"),
        "delay_ns": _number(trigger, "trigger", "delay_ns", positive=False),
        "logic_ns": {corner: _number(logic, "trigger", corner) for corner in logic},
        "launch_min_ns": _number(trigger, "trigger", "launch_min_ns"),
    }
    if "tt" not in latch:
        raise SizeError("targets: [trigger] latch_ns must give the typical corner tt")
    targets["comments"] = data.get("comments", {})
    return targets


# AMPLIFIER
def _fit(kit, kind, width, length):
    try:
        return physics.device_fit(kit, kind, width, length)
    except (KitError, DesignError) as error:
        raise SizeError(str(error)) from None


def _design(kit, mos, caps, trigger, wiring):
    data = {"kit": kit["name"], "mos": mos, "cap": caps, "trigger": trigger, "wiring": wiring}
    try:
        return parse_design(data)
    except DesignError as error:
        raise SizeError(str(error)) from None


def _trip_variance(kit, mos, pmos, nmos):
    """Variance of a balanced pair's trip point, in mV squared.

    A threshold step moves the trip point by its device's share 1/n over the pair's sum of 1/n.
    """
    pelgrom = kit.get("pelgrom")
    if not isinstance(pelgrom, dict):
        raise SizeError(f"kit {kit['name']} has no [pelgrom] coefficients")
    slopes = {role: 1 / _fit(kit, kind, mos[role]["w"], mos[role]["l"])["n"]
              for role, kind in ((pmos, "pmos"), (nmos, "nmos"))}
    total = sum(slopes.values())
    variance = 0.0
    for role, kind in ((pmos, "pmos"), (nmos, "nmos")):
        size = mos[role]
        sigma = physics.pelgrom_sigma(pelgrom[kind]["a_vt_mv_um"], size["w"], size["l"], size["nf"])
        variance += (slopes[role] / total * sigma) ** 2
    return variance


def offset_sigma_mv(kit, mos):
    """Input-referred offset between the diode pair's operating point and the inverter's trip point."""
    return math.sqrt(_trip_variance(kit, mos, "mp1", "mn1") + _trip_variance(kit, mos, "mp2", "mn2"))


def trip_sigma_mv(kit, mos):
    """Sigma of the inverter's own trip point, where the closed auto-zero holds amp_in and amp_out."""
    return math.sqrt(_trip_variance(kit, mos, "mp2", "mn2"))


def _inverter_point(design, shift):
    """Output level and small-signal elements of the inverter with its input moved by shift from amp_in."""
    kit, mos = design["kit"], design["mos"]
    elements = physics.amplifier(design)
    vin = elements["amp_in_v"] + shift
    fits = {role: _fit(kit, "nmos" if role.startswith("mn") else "pmos", mos[role]["w"], mos[role]["l"])
            for role in ("mn2", "mp2")}
    wn, ln = mos["mn2"]["w"] * mos["mn2"]["nf"], mos["mn2"]["l"]
    wp, lp = mos["mp2"]["w"] * mos["mp2"]["nf"], mos["mp2"]["l"]

    def current(vout):
        down = physics.drain_current(fits["mn2"], wn, ln, vin, vout)
        up = physics.drain_current(fits["mp2"], wp, lp, physics.VDD - vin, physics.VDD - vout)
        return down - up

    low, high = 1e-4, physics.VDD - 1e-4
    if current(low) > 0 or current(high) < 0:
        return None
    for _ in range(100):
        middle = (low + high) / 2
        if current(middle) > 0:
            high = middle
        else:
            low = middle
    vout = (low + high) / 2
    step = 1e-5
    gds = (current(vout + step) - current(vout - step)) / (2 * step)
    delta = 1e-5
    dn = physics.drain_current(fits["mn2"], wn, ln, vin + delta, vout) - physics.drain_current(
        fits["mn2"], wn, ln, vin - delta, vout)
    dp = physics.drain_current(fits["mp2"], wp, lp, physics.VDD - vin + delta, physics.VDD - vout) - \
        physics.drain_current(fits["mp2"], wp, lp, physics.VDD - vin - delta, physics.VDD - vout)
    gm = (dn + dp) / (2 * delta)
    return {"vout": vout, "gain": gm / gds, "rout": 1 / gds, "elements": elements}


def peak_gain_db(elements, gain, rout):
    freq = np.logspace(2, 8, 601)
    return 20 * math.log10(float(np.max(np.abs(physics.response(elements, freq, gain, rout)))))


def output_window(design, floor_db):
    """Lowest and highest idle level of amp_out at which the predicted peak gain still reaches floor_db."""
    def gain_at(shift):
        point = _inverter_point(design, shift)
        if point is None:
            return None, -math.inf
        return point["vout"], peak_gain_db(point["elements"], point["gain"], point["rout"])

    if gain_at(0.0)[1] < floor_db:
        return None
    edges = []
    for direction in (-1, 1):
        good, bad = 0.0, None
        for step in range(1, 61):
            shift = direction * step * 0.001
            if gain_at(shift)[1] < floor_db:
                bad = shift
                break
            good = shift
        if bad is None:
            edges.append(gain_at(good)[0])
            continue
        for _ in range(20):
            middle = (good + bad) / 2
            if gain_at(middle)[1] >= floor_db:
                good = middle
            else:
                bad = middle
        edges.append(gain_at(good)[0])
    return min(edges), max(edges)


def amplifier_figures(design, limits, targets):
    band = physics.amplifier_band(design)
    nominal = _inverter_point(design, 0.0)
    sigma_in = offset_sigma_mv(design["kit"], design["mos"])
    sigma_out = band["gain"] * sigma_in
    window = output_window(design, limits["amp_gain_mismatch"]["value"])
    tau = band["rin"] * (band["cin"] + band["ccouple"])
    # the closed switch holds amp_out at the inverter's trip point; once it opens, amp_in creeps towards the
    # pair's own point with the input time constant, so over an idle width amp_out moves by the pair's offset
    # times the gain times the share of that creep (R23)
    idle = targets["monostable"]["idle_request_ns"] * 1e-9
    trip = trip_sigma_mv(design["kit"], design["mos"])
    drift = sigma_out * (1 - math.exp(-idle / tau))
    sense = math.hypot(trip, drift)
    figures = dict(band)
    figures.update({
        "amp_out_v": nominal["vout"] if nominal else float("nan"),
        "offset_sigma_mv": sigma_in,
        "out_sigma_mv": sigma_out,
        "trip_sigma_mv": trip,
        "drift_sigma_mv": drift,
        "sense_sigma_mv": sense,
        "window_low_v": window[0] if window else float("nan"),
        "window_high_v": window[1] if window else float("nan"),
    })
    if window and nominal:
        room = min(window[1] - nominal["vout"], nominal["vout"] - window[0]) * 1e3
        figures["window_middle_v"] = (window[0] + window[1]) / 2
        figures["offset_margin_mv"] = room - targets["amplifier"]["sigmas"] * sense
    else:
        figures["window_middle_v"] = float("nan")
        figures["offset_margin_mv"] = -math.inf
    # R8: VLOG creeps up after the ramp and the creep reaches amp_in through Ccouple. REQ is high then, so the
    # closed switch ties amp_in to amp_out and the inverter's own transconductance pulls both back to the trip
    # point; the switch's resistance is left out, which the extracted startup bench checks
    kick = targets["load"]["vlog_creep_mv"] * band["ccouple"] / (band["ccouple"] + band["cin"])
    tail = max(1.0, math.log(kick / targets["monostable"]["settle_mv"]))
    closed = (band["ccouple"] + band["cin"] + band["cload"]) * band["rout"] / band["gain"]
    figures["tau_in_us"] = tau * 1e6
    figures["tau_closed_us"] = closed * 1e6
    figures["settle_us"] = targets["load"]["vlog_creep_us"] + closed * 1e6 * tail
    return figures


def _pair_device(total, finger, grid):
    """A diode-pair device of total width: whole fingers of the inverter's width, or one narrower finger."""
    if total >= finger - 1e-9:
        count = total / finger
        return {"w": finger, "nf": int(round(count))} if abs(count - round(count)) < 1e-9 else None
    width = round(total / grid) * grid
    return {"w": round(width, 6), "nf": 1} if abs(width - total) < 1e-9 else None


def candidates(targets):
    """The inverter mp2/mn2 of each finger count and length, and the diode pair mp1/mn1 as its replica scaled down
    by each divider, so that both share one trip point while the pair draws less and settles slower (R23)."""
    amplifier = targets["amplifier"]
    grid = targets["kit"]["grid_um"]
    for lp, ln, fp, fn, divider in itertools.product(amplifier["l"]["pmos"], amplifier["l"]["nmos"],
                                                     amplifier["fingers"]["pmos"], amplifier["fingers"]["nmos"],
                                                     amplifier["divider"]):
        wp, wn = amplifier["finger_w"]["pmos"], amplifier["finger_w"]["nmos"]
        pair_p = _pair_device(fp * wp / divider, wp, grid)
        pair_n = _pair_device(fn * wn / divider, wn, grid)
        device = targets["kit"]["device"]
        if (pair_p is None or pair_n is None or pair_p["w"] < device["pmos"]["w_min"]
                or pair_n["w"] < device["nmos"]["w_min"]):
            continue
        yield {
            "mp1": {"w": pair_p["w"], "l": lp, "nf": pair_p["nf"]}, "mn1": {"w": pair_n["w"], "l": ln, "nf": pair_n["nf"]},
            "mp2": {"w": wp, "l": lp, "nf": fp}, "mn2": {"w": wn, "l": ln, "nf": fn},
        }


# BOUNDS
def bounds(figures, limits, targets, quiescent_na):
    """Each bound of the sizing with its value, limit and margin (positive when met)."""
    full_carry = targets["load"]["full_carry_ns"] * 1e-9
    idle = targets["monostable"]["idle_request_ns"] * 1e-9
    gain_floor = limits["amp_gain"]["value"] + targets["amplifier"]["gain_margin_db"]
    rows = [
        ("amp_gain", "predicted peak gain (dB)", figures["gain_db"], gain_floor, "min"),
        # the high pass must hold amp_out up over a full ripple, and the low pass follow within half the idle width
        ("band", "low corner (kHz)", figures["f_low_hz"] / 1e3, 1 / (2 * math.pi * full_carry) / 1e3, "max"),
        ("band", "high corner (kHz)", figures["f_high_hz"] / 1e3, 1 / (math.pi * idle) / 1e3, "min"),
        ("ccouple", "Ccouple with extraction (fF)", figures["ccouple_ff"], limits["ccouple"]["value"], "max"),
        ("quiescent", "amplifier and bleeder (nA)", quiescent_na, limits["quiescent"]["value"], "max"),
        ("startup", "settling of the closed loop after VLOG's creep (us)", figures["settle_us"],
         limits["startup"]["value"], "max"),
        ("amp_gain_mismatch", f"room of the closed amp_out less {targets['amplifier']['sigmas']:g} sigma of the "
         f"trip point and the drift (mV)", figures["offset_margin_mv"], 0.0, "min"),
    ]
    result = []
    for row, name, value, limit, sense in rows:
        margin = (value - limit) if sense == "min" else (limit - value)
        result.append({"row": row, "bound": name, "value": value, "limit": limit, "sense": sense,
                       "margin": margin})
    return result


# TRIGGER
SERIES = (1.0, 1.5, 2.0, 3.0, 5.0)


def round_up_series(value):
    """The least number of the series 1, 1.5, 2, 3, 5 times a power of ten that is not below value."""
    decade = 10 ** math.floor(math.log10(value))
    for factor in SERIES + (10.0,):
        if factor * decade >= value * (1 - 1e-12):
            return factor * decade
    raise AssertionError("unreachable")


DELAY_GRID_NS = 10.0


def trigger(targets):
    """Trigger widths that outlast the loop's latch time at each corner by the latch factor, and the trigger delay
    at each corner, scaled from the typical corner's by the logic's own full carry as a delay line of its gates
    would scale (R25)."""
    given = targets["trigger"]
    widths = {corner: round_up_series(given["latch_factor"] * latch) for corner, latch in given["latch_ns"].items()}
    logic = given["logic_ns"]
    delays = {corner: round(given["delay_ns"] * logic[corner] / logic["tt"] / DELAY_GRID_NS) * DELAY_GRID_NS
              for corner in widths}
    return {"width_ns": widths, "delay_ns": delays, "launch_min_ns": given["launch_min_ns"]}


# MONOSTABLE
def monostable(kit, mos, amp_out_v, targets):
    """Cmono from equation (4), mres taken as R = VDD / I at its idle gate voltage, on the step grid.

    The width factor is the idle Request of a simulated design over this law's width for it.
    """
    size = mos["mres"]
    current = physics.drain_current(_fit(kit, "pmos", size["w"], size["l"]), size["w"] * size["nf"], size["l"],
                                    physics.VDD - amp_out_v, physics.VDD / 2)
    resistance = physics.VDD / current
    factor = targets["monostable"]["width_factor"]
    capacitance = targets["monostable"]["idle_request_ns"] * 1e-9 / (factor * math.log(2) * resistance) * 1e15
    step = targets["monostable"]["step_um"]
    mim = kit["device"]["mim"]
    side = math.sqrt(capacitance / mim["area_ff_um2"]) - mim["dw_um"]
    side = max(mim["w_min"], min(mim["w_max"], round(side / step) * step))
    return {"side_um": side, "cmono_ff": capacitance, "mres_na": current * 1e9,
            "idle_ns": factor * math.log(2) * resistance * mim_capacitance_ff(kit, side, side) * 1e-15 * 1e9}


def width_spread(kit, mos, figures, mono, targets):
    """Sigma of the idle width from mres's threshold, the trip point and the drift, and the margin that it and
    the adder's own spread ask of the handshake under mismatch.

    The width follows exp(V / n UT) of mres's gate; the drift grows over the pulse, so half of it counts.
    """
    size = mos["mres"]
    fit = _fit(kit, "pmos", size["w"], size["l"])
    mres = physics.pelgrom_sigma(kit["pelgrom"]["pmos"]["a_vt_mv_um"], size["w"], size["l"], size["nf"])
    gate = math.sqrt(mres ** 2 + figures["trip_sigma_mv"] ** 2 + (figures["drift_sigma_mv"] / 2) ** 2)
    width_pct = 100 * (math.exp(gate * 1e-3 / (fit["n"] * physics.UT)) - 1)
    full_carry = targets["load"]["full_carry_ns"]
    idle = mono["idle_ns"]
    spread = math.hypot(width_pct / 100 * idle, targets["load"]["carry_sigma_pct"] / 100 * full_carry)
    needed = targets["amplifier"]["sigmas"] * spread
    return {
        "mres_sigma_mv": mres,
        "gate_sigma_mv": gate,
        "width_sigma_pct": width_pct,
        "margin_needed_ns": needed,
        # the Request that keeps that margin on the full carry from the tool's idle width
        "slope_aim": (full_carry + needed - idle) / full_carry,
        "intercept_aim_ns": idle,
    }


def ccouple_side(kit, limits, targets):
    """The largest square MIM on the step grid whose extracted value stays within the ccouple row."""
    mim = kit["device"]["mim"]
    step = targets["ccouple"]["step_um"]
    extra = targets["wiring"]["ccouple_ff"]
    side = math.floor((mim["w_max"] + 1e-9) / step) * step
    while side >= mim["w_min"] and mim_capacitance_ff(kit, side, side) + extra > limits["ccouple"]["value"]:
        side -= step
    if side < mim["w_min"]:
        raise SizeError(f"ccouple: no MIM of at least {mim['w_min']} um fits within "
                        f"{limits['ccouple']['value']:g} fF")
    return round(side, 6)


# SENSOR
def bleeder_na(kit, mos):
    """The bleeder's constant sink on VLOG, or 0 where the design has none."""
    if "mbleed" not in mos:
        return 0.0
    bleed = mos["mbleed"]
    return physics.drain_current(_fit(kit, "nmos", bleed["w"], bleed["l"]), bleed["w"] * bleed["nf"], bleed["l"],
                                 physics.VDD, physics.VDD) * 1e9


def _sensor_na(kit, sensor, fingers, drop):
    """The diode-connected sensor's current at a drop, which is both its VSG and its VSD."""
    fit = _fit(kit, "pmos", sensor["w"], sensor["l"])
    return physics.drain_current(fit, sensor["w"] * fingers, sensor["l"], drop, drop) * 1e9


def sensor_drop_mv(kit, sensor, fingers, current_na):
    """The drop of the sensor that carries current_na."""
    def excess(drop):
        return _sensor_na(kit, sensor, fingers, drop) - current_na

    if current_na < 0:
        raise SizeError(f"sensor: a current of {current_na:g} nA is negative")
    if excess(physics.VDD) < 0:
        raise SizeError(f"sensor: {fingers} fingers cannot carry {current_na:g} nA within the supply")
    return physics._bisect(excess, 0.0, physics.VDD) * 1e3


def sensor_cost(kit, mos, targets, fingers):
    """Idle drop, dip and predicted sensor_penalty of a sensor of `fingers` fingers, with the gain that the dip asks.

    During a ripple the adder draws its ideal-supply mean current, less as its supply sinks: its charge falls with
    the supply and its carry grows e-fold each carry_efold_mv of drop, both from simulations of rca8. The drop
    settles where the sensor carries that current and the bleeder's; the sensor's own time constant on VLOG is
    tens of ns against a carry of microseconds, so the drop is taken as settled through the ripple. With the
    bypass VLOG rests on VDD, so the whole drop is the dip; without it the idle drop comes off.
    """
    load, sensor = targets["load"], mos["sensor"]
    efold = load["carry_efold_mv"]
    bleed = bleeder_na(kit, mos)
    idle = 0.0 if "mbypass" in mos else sensor_drop_mv(kit, sensor, fingers, load["idle_current_na"] + bleed)
    def excess(drop):
        carried = _sensor_na(kit, sensor, fingers, drop)
        drawn = load["ripple_current_na"] * (1 - drop / physics.VDD) * math.exp(-drop * 1e3 / efold)
        return carried - drawn - bleed

    active = physics._bisect(excess, 0.0, physics.VDD) * 1e3
    dip = active - idle
    return {
        "fingers": fingers,
        "idle_mv": idle,
        "active_mv": active,
        "dip_mv": dip,
        "penalty": math.exp(active / efold),
        "gain_asked_db": 20 * math.log10(targets["sensor"]["hold_mv"] / dip) if dip > 0 else math.inf,
    }


def sensor_study(kit, mos, targets):
    """sensor_cost over the targets' finger counts, narrowest first."""
    return [sensor_cost(kit, mos, targets, count) for count in sorted(set(targets["sensor"]["fingers"]))]


def choose_sensor(rows, held_db):
    """The sensor of least predicted penalty whose dip the amplifier's gain, after its margin, still lifts to
    hold_mv; a SizeError where none does."""
    usable = [row for row in rows if row["gain_asked_db"] <= held_db]
    if not usable:
        least = min(rows, key=lambda row: row["gain_asked_db"])
        raise SizeError(f"infeasible: no sensor width's dip is lifted to hold_mv; the best, {least['fingers']} "
                        f"fingers, asks {least['gain_asked_db']:.2f} dB against {held_db:.2f} dB held")
    return min(usable, key=lambda row: (row["penalty"], row["fingers"]))


# SIZING
def _hard(checked):
    return [bound for bound in checked if bound["row"] != "amp_gain_mismatch"]


def feasible(tried):
    return [entry for entry in tried if all(bound["margin"] >= 0 for bound in _hard(entry[2]))]


def _rank(entry):
    return round(entry[1]["offset_margin_mv"], 3), round(entry[1]["gain_db"], 3), -entry[1]["bias_a"]


def _share(bound):
    """A bound's margin over its limit, so that misses in dB, kHz, fF, nA and us compare."""
    return bound["margin"] / (abs(bound["limit"]) or 1.0)


def ranked(tried):
    """The candidates that meet every other bound, best first: the most offset room, then the most gain, then the
    least current; a SizeError names the bound that the least failing candidate misses, by share of its limit."""
    candidates = feasible(tried)
    if not candidates:
        amplifier, figures, checked = max(tried, key=lambda entry: min(_share(b) for b in _hard(entry[2])))
        worst = min(_hard(checked), key=_share)
        raise SizeError(f"infeasible: row {worst['row']}, {worst['bound']} = {worst['value']:.4g} against "
                        f"{worst['sense']} {worst['limit']:.4g}, in the best of {len(tried)} amplifier candidates")
    # sorted is stable, so equal candidates keep the order in which they were tried
    return sorted(candidates, key=_rank, reverse=True)


def choose(tried):
    return ranked(tried)[0]


def _tried(targets, limits, base, caps, widths):
    """Each amplifier candidate with its figures and bounds, on the other devices of base; and the unfitted count."""
    kit = targets["kit"]
    bleeder = bleeder_na(kit, base)
    tried = []
    unfitted = 0
    for amplifier in candidates(targets):
        mos = dict(base)
        mos.update(amplifier)
        design = _design(kit, mos, caps, widths, targets["wiring"])
        try:
            figures = amplifier_figures(design, limits, targets)
        except physics.MissingFitError:
            # a pair size that the kit file has not characterised; the report counts these
            unfitted += 1
            continue
        figures["ccouple_ff"] = figures["ccouple"] * 1e15
        quiescent = figures["bias_a"] * 1e9 + bleeder
        checked = bounds(figures, limits, targets, quiescent)
        tried.append((amplifier, figures, checked))
    return tried, unfitted


def around(targets, limits, design):
    """A given design with the sizing's figures and bounds for it, and the amplifier candidates around it: its own
    amplifier first, then those that meet every hard bound, best first, then the rest by their least failing share.
    """
    kit = targets["kit"]
    mos = {role: dict(entry) for role, entry in design["mos"].items()}
    own = {role: mos[role] for role in AMPLIFIER}
    caps = {role: dict(entry) for role, entry in design["cap"].items()}
    design = _design(kit, mos, caps, design["trigger"], targets["wiring"])
    figures = amplifier_figures(design, limits, targets)
    figures["ccouple_ff"] = figures["ccouple"] * 1e15
    checked = bounds(figures, limits, targets, figures["bias_a"] * 1e9 + bleeder_na(kit, mos))
    tried, unfitted = _tried(targets, limits, mos, caps, design["trigger"])
    met = feasible(tried)
    rest = sorted((entry for entry in tried if entry not in met),
                  key=lambda entry: min(_share(bound) for bound in _hard(entry[2])), reverse=True)
    order = [own] + [entry[0] for entry in sorted(met, key=_rank, reverse=True) + rest if entry[0] != own]
    mono = monostable(kit, mos, figures["amp_out_v"], targets)
    return {"design": design, "figures": figures, "bounds": checked, "monostable": mono,
            "spread": width_spread(kit, mos, figures, mono, targets),
            "sensor": sensor_study(kit, mos, targets), "candidates": len(tried), "unfitted": unfitted,
            "feasible": len(met), "ranked": order, "gain_margin_db": targets["amplifier"]["gain_margin_db"],
            "given": True}


def size(targets, limits):
    kit = targets["kit"]
    side = ccouple_side(kit, limits, targets)
    caps = {"ccouple": {"w": side, "l": side}, "cmono": {"w": 10.0, "l": 10.0}}
    base = {role: dict(table) for role, table in targets["mos"].items()}
    # the amplifier's figures do not depend on the sensor, which is chosen after it
    sensor = targets["sensor"]
    base["sensor"] = {"w": sensor["w"], "l": sensor["l"], "nf": min(sensor["fingers"])}
    widths = trigger(targets)
    tried, unfitted = _tried(targets, limits, base, caps, widths)
    if not tried:
        raise SizeError(f"targets: no amplifier candidate has a kit fit of every device ({unfitted} have none)")

    order = ranked(tried)
    amplifier, figures, checked = order[0]

    mos = dict(base)
    mos.update(amplifier)
    study = sensor_study(kit, mos, targets)
    chosen = choose_sensor(study, figures["gain_db"] - targets["amplifier"]["gain_margin_db"])
    mos["sensor"] = dict(base["sensor"], nf=chosen["fingers"])
    mono = monostable(kit, mos, figures["amp_out_v"], targets)
    caps["cmono"] = {"w": mono["side_um"], "l": mono["side_um"]}
    design = _design(kit, mos, caps, widths, targets["wiring"])
    return {"design": design, "figures": figures, "bounds": checked, "monostable": mono,
            "spread": width_spread(kit, mos, figures, mono, targets), "sensor": study,
            "candidates": len(tried), "unfitted": unfitted, "feasible": len(order),
            "ranked": [entry[0] for entry in order],
            "gain_margin_db": targets["amplifier"]["gain_margin_db"]}


# OUTPUT
def design_text(result, command, targets):
    design = result["design"]
    comments = targets["comments"]
    first = (f"# Written by `{command}`:\n# the given design's sizes, kept, with [wiring] from the targets' view."
             if result.get("given") else f"# Written by `{command}`; edit the targets, not this file.")
    lines = [first,
             "# Widths are finger widths in um; each finger is its own device in the netlist.",
             f'kit = "{design["kit"]["name"]}"', ""]
    for mos in placed(design["mos"]):
        size = design["mos"][mos.role]
        if mos.role in comments:
            lines.append(f"# {comments[mos.role]}")
        lines += [f"[mos.{mos.role}]", f"w = {size['w']:g}", f"l = {size['l']:g}", f"nf = {size['nf']}", ""]
    for cap in CAPS:
        size = design["cap"][cap.role]
        if cap.role in comments:
            lines.append(f"# {comments[cap.role]}")
        lines += [f"[cap.{cap.role}]", f"w = {size['w']:g}", f"l = {size['l']:g}", ""]
    view = targets.get("wiring_view")
    lines.append(f"# wiring of the amplifier's nets in fF, for the sizing model, from {view}" if view else
                 "# wiring of the amplifier's nets in fF, for the sizing model")
    lines.append("[wiring]")
    lines += [f"{key} = {value:.6g}" for key, value in design["wiring"].items()]
    lines.append("")
    trigger = design["trigger"]
    widths = ", ".join(f"{corner} = {value:g}" for corner, value in trigger["width_ns"].items())
    delays = ", ".join(f"{corner} = {value:g}" for corner, value in trigger["delay_ns"].items())
    if "trigger" in comments:
        lines.append(f"# {comments['trigger']}")
    lines += ["[trigger]", f"width_ns = {{{widths}}}", f"delay_ns = {{{delays}}}",
              f"launch_min_ns = {trigger['launch_min_ns']:g}"]
    return "\n".join(lines) + "\n"


def report(result):
    figures, mono = result["figures"], result["monostable"]
    chosen = ", ".join(f"{role} {size['nf']} x {size['w']:g}/{size['l']:g}" for role, size in
                       ((role, result["design"]["mos"][role]) for role in AMPLIFIER))
    lines = [f"amplifier: {result['feasible']} of {result['candidates']} candidates meet the hard bounds "
             f"({result['unfitted']} more have no kit fit); {'given' if result.get('given') else 'chosen'} "
             f"{chosen}",
             "row | bound | value | limit | margin"]
    for bound in result["bounds"]:
        word = "at least" if bound["sense"] == "min" else "at most"
        lines.append(f"{bound['row']} | {bound['bound']} | {bound['value']:.4g} | {word} {bound['limit']:.4g} | "
                     f"{bound['margin']:+.4g}")
    lines.append(f"predicted: {figures['gain_db']:.2f} dB, {figures['f_low_hz'] / 1e3:.1f} to "
                 f"{figures['f_high_hz'] / 1e3:.1f} kHz, amp_out {figures['amp_out_v']:.3f} V, "
                 f"bias {figures['bias_a'] * 1e9:.2f} nA, tau_in {figures['tau_in_us']:.2f} us open and "
                 f"{figures['tau_closed_us']:.2f} us closed")
    lines.append(f"offset: {figures['offset_sigma_mv']:.2f} mV at the input, {figures['out_sigma_mv']:.1f} mV at "
                 f"amp_out open, window {figures['window_low_v']:.3f} to {figures['window_high_v']:.3f} V "
                 f"(middle {figures['window_middle_v']:.3f} V)")
    lines.append(f"auto-zero: trip point {figures['amp_out_v']:.3f} V with {figures['trip_sigma_mv']:.2f} mV sigma, "
                 f"drift {figures['drift_sigma_mv']:.1f} mV sigma over the idle width")
    wiring = result["design"]["wiring"]
    # buf_n swings the supply as the switch opens; the charge through the wiring stays on the open nodes
    kick_in = physics.VDD * wiring.get("buf_n_amp_in_ff", 0.0) * 1e-15 / (figures["cin"] + figures["ccouple"])
    kick_out = physics.VDD * wiring.get("buf_n_amp_out_ff", 0.0) * 1e-15 / figures["cload"]
    lines.append(f"opening kick from buf_n's wiring: {kick_in * 1e3:.3f} mV at amp_in, "
                 f"{(kick_in * figures['gain'] + kick_out) * 1e3:.2f} mV at amp_out")
    lines.append(f"monostable: mres {mono['mres_na']:.2f} nA at idle, Cmono {mono['cmono_ff']:.1f} fF, side "
                 f"{mono['side_um']:g} um, idle width {mono['idle_ns']:.0f} ns")
    spread = result["spread"]
    lines.append(f"width spread: mres {spread['mres_sigma_mv']:.2f} mV, gate {spread['gate_sigma_mv']:.2f} mV sigma, "
                 f"width {spread['width_sigma_pct']:.1f} % sigma; with the adder's spread the handshake under "
                 f"mismatch needs {spread['margin_needed_ns']:.0f} ns on the full carry")
    lines.append(f"aim: t_req = {spread['intercept_aim_ns']:.0f} ns + {spread['slope_aim']:.3f} t_comp")
    delays = ", ".join(f"{corner} {value:g}" for corner, value in result["design"]["trigger"]["delay_ns"].items())
    lines.append(f"trigger delay (ns): {delays}")
    held = figures["gain_db"] - result["gain_margin_db"]
    own = result["design"]["mos"]["sensor"]["nf"]
    lines.append(f"sensor at tt ({'bypass' if 'mbypass' in result['design']['mos'] else 'no bypass'}, "
                 f"{'bleeder' if 'mbleed' in result['design']['mos'] else 'no bleeder'}; the amplifier holds "
                 f"{held:.2f} dB after the margin):")
    lines.append("fingers | idle drop (mV) | dip (mV) | sensor_penalty | gain asked (dB) | room (dB)")
    for row in result["sensor"]:
        mark = " (design)" if row["fingers"] == own else ""
        lines.append(f"{row['fingers']}{mark} | {row['idle_mv']:.1f} | {row['dip_mv']:.1f} | {row['penalty']:.3f} | "
                     f"{row['gain_asked_db']:.2f} | {held - row['gain_asked_db']:+.2f}")
    return "\n".join(lines)


def write(result, path, command, targets):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(design_text(result, command, targets))
    partial.replace(path)
