"""Equations (1) to (4) of the completion-detection paper, and Pelgrom mismatch."""

import math

import numpy as np

from .band import band
from .kits import KitError

UT = 0.02585            # kT/q at 27 C
VDD = 0.4
FIT_KEYS = ("n", "is_na", "vt0", "sigma", "gds_gm", "cgg_ff_um2", "cgd_ff_um", "cdb_ff_um")


class MissingFitError(KitError):
    """The kit file holds no fit at a device size, as against a fit that is there and garbled."""


def drain_current(fit, w, l, vgs, vds):
    """Equation (1) with the specific current of (2) per square, and DIBL about VDS = VDD / 2."""
    exponent = (vgs - fit["vt0"] + fit["sigma"] * (vds - VDD / 2)) / (fit["n"] * UT)
    return fit["is_na"] * 1e-9 * (w / l) * math.exp(exponent) * (1 - math.exp(-vds / UT))


def device_fit(kit, kind, w, l, corner="tt"):
    """The kit's weak-inversion fit of a device type at finger width w and length l, one of the characterised sizes,
    at the typical corner or another that the kit file holds (fit_<corner>).

    The LVT PMOS's width bins change its current per um by up to 2.6x, so a fit holds at its own width only.
    """
    command = f"`python -m solvesense characterise {kit['name']}`"
    fits = kit.get("fit" if corner == "tt" else f"fit_{corner}")
    tables = fits.get(kind) if isinstance(fits, dict) else None
    if not isinstance(tables, dict) or not tables:
        raise KitError(f"kit {kit['name']} holds no weak-inversion fit of {kind}; run {command}")
    sizes = []
    for key, table in tables.items():
        try:
            width, length = (float(part) for part in key.split("/"))
        except ValueError:
            raise KitError(f"kit {kit['name']}: [fit.{kind}] holds '{key}', which is not a size W/L in um; "
                           f"run {command}") from None
        sizes.append(key)
        if abs(width - w) < 1e-6 and abs(length - l) < 1e-6:
            return _checked_fit(kit, kind, key, table)
    raise MissingFitError(f"kit {kit['name']} holds no weak-inversion fit of {kind} at W/L = {w:g}/{l:g} um "
                   f"(fitted: {', '.join(sizes)}); run {command} after changing a design's sizes")


def _checked_fit(kit, kind, key, table):
    where = f'kit {kit["name"]}: [fit.{kind}."{key}"]'
    if not isinstance(table, dict):
        raise KitError(f"{where} is not a table")
    for name in FIT_KEYS:
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{where}: {name} is missing or not a number ({value!r})")
        if value <= 0:
            raise KitError(f"{where}: {name} must be positive ({value!r})")
    return table


def specific_current(n, mobility_cox, w, l):
    """Equation (2): Is = 2 n mu Cox UT^2 W / L."""
    return 2 * n * mobility_cox * UT ** 2 * w / l


def bandpass(freq, ccouple, rin, cin, gain, rout, cload):
    """Equation (3): the coupling high pass times the inverter's low pass, as a complex array."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    high_pass = s * ccouple * rin / (1 + s * rin * (cin + ccouple))
    low_pass = -gain / (1 + s * cload * rout)
    return high_pass * low_pass


def monostable_width(c, r, ron, vdd, vth):
    """Equation (4)."""
    return c * (r + ron) * math.log(r / (r + ron) * vdd / (vdd - vth))


def monostable_width_simple(c, r):
    """Equation (4) with Ron << R and Vth = VDD / 2."""
    return math.log(2) * c * r


def pelgrom_sigma(a_vt_mv_um, w, l, count=1):
    """Threshold mismatch of count equal fingers in parallel, in mV."""
    return a_vt_mv_um / math.sqrt(w * l * count)


def _bisect(function, low, high, steps=200):
    for _ in range(steps):
        middle = (low + high) / 2
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def amplifier(design):
    """Small-signal elements of equation (3) for a design, from the kit's weak-inversion fit."""
    kit = design["kit"]
    size = design["mos"]

    def total(role):
        return size[role]["w"] * size[role]["nf"], size[role]["l"]

    wn1, ln1 = total("mn1")
    wp1, lp1 = total("mp1")
    wn2, ln2 = total("mn2")
    wp2, lp2 = total("mp2")
    wr, lr = total("mres")
    kinds = {"mn1": "nmos", "mp1": "pmos", "mn2": "nmos", "mp2": "pmos", "mres": "pmos"}
    fit = {role: device_fit(kit, kind, size[role]["w"], size[role]["l"]) for role, kind in kinds.items()}

    # the diode pair sets amp_in where the two currents agree
    def balance(vx):
        return drain_current(fit["mn1"], wn1, ln1, vx, vx) - drain_current(fit["mp1"], wp1, lp1, VDD - vx, VDD - vx)

    vx = _bisect(balance, 0.0, VDD)
    in1 = drain_current(fit["mn1"], wn1, ln1, vx, vx)
    ip1 = drain_current(fit["mp1"], wp1, lp1, VDD - vx, VDD - vx)
    in2 = drain_current(fit["mn2"], wn2, ln2, vx, vx)
    ip2 = drain_current(fit["mp2"], wp2, lp2, VDD - vx, VDD - vx)

    def gm(current, role):
        return current / (fit[role]["n"] * UT)

    # the output conductance at the amplifier's bias; the fitted DIBL slope spans the whole VDS range
    def gds(current, role):
        return fit[role]["gds_gm"] * gm(current, role)

    rin = 1 / (gm(in1, "mn1") + gds(in1, "mn1") + gm(ip1, "mp1") + gds(ip1, "mp1"))
    gm2 = gm(in2, "mn2") + gm(ip2, "mp2")
    gds2 = gds(in2, "mn2") + gds(ip2, "mp2")
    gain = gm2 / gds2

    def cgg(role, w, l):
        return fit[role]["cgg_ff_um2"] * w * l * 1e-15

    def cgd(role, w):
        return fit[role]["cgd_ff_um"] * w * 1e-15

    def cdb(role, w):
        return fit[role]["cdb_ff_um"] * w * 1e-15

    # wiring of the layout, where the design file gives an estimate
    wiring = {key: value * 1e-15 for key, value in design.get("wiring", {}).items()}
    miller = cgd("mn2", wn2) + cgd("mp2", wp2) + wiring.get("amp_in_out_ff", 0.0)
    cin = (cgg("mn1", wn1, ln1) + cgg("mp1", wp1, lp1) + cgg("mn2", wn2, ln2) + cgg("mp2", wp2, lp2)
           + cdb("mn1", wn1) + cdb("mp1", wp1) + gain * miller + wiring.get("amp_in_ff", 0.0))
    cload = (cdb("mn2", wn2) + cdb("mp2", wp2) + miller * (1 + 1 / gain) + cgg("mres", wr, lr)
             + wiring.get("amp_out_ff", 0.0))
    mim = kit["device"]["mim"]
    cc = design["cap"]["ccouple"]
    ccouple = (mim["area_ff_um2"] * (cc["w"] + mim["dw_um"]) * (cc["l"] + mim["dw_um"]) * 1e-15
               + wiring.get("ccouple_ff", 0.0))
    return {
        "amp_in_v": vx, "bias_a": in1 + in2, "rin": rin, "cin": cin, "gain": gain,
        "rout": 1 / gds2, "cload": cload, "ccouple": ccouple, "miller": miller,
    }


def response(elements, freq, gain=None, rout=None):
    """VLOG to amp_out from the two nodes amp_in and amp_out, with the Miller capacitance between them.

    Equation (3) puts gain times that capacitance on amp_in, which holds only well below the output pole;
    here its own current through the output's impedance is kept, which moves the upper corner.
    """
    gain = elements["gain"] if gain is None else gain
    rout = elements["rout"] if rout is None else rout
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    miller = elements["miller"]
    gate = elements["cin"] - elements["gain"] * miller
    output = elements["cload"] - miller * (1 + 1 / elements["gain"])
    transconductance = gain / rout
    stage = -(transconductance - s * miller) / (s * (output + miller) + 1 / rout)
    amp_in = s * elements["ccouple"] / (s * (elements["ccouple"] + gate + miller) + 1 / elements["rin"]
                                        - s * miller * stage)
    return stage * amp_in


def amplifier_band(design, points_per_decade=200):
    """Peak gain and -3 dB band that the two-node response predicts for a design."""
    elements = amplifier(design)
    freq = np.logspace(1, 10, 9 * points_per_decade + 1)
    figures = band(list(freq), list(np.abs(response(elements, freq))))
    figures.update(elements)
    return figures
