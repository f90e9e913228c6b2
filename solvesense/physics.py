"""Equations (1) to (4) of the completion-detection paper, and Pelgrom mismatch."""

import math

import numpy as np

UT = 0.02585            # kT/q at 27 C
VDD = 0.4


def drain_current(fit, w, l, vgs, vds):
    """Equation (1) with the specific current of (2) per square, and DIBL about VDS = VDD / 2."""
    exponent = (vgs - fit["vt0"] + fit["sigma"] * (vds - VDD / 2)) / (fit["n"] * UT)
    return fit["is_na"] * 1e-9 * (w / l) * math.exp(exponent) * (1 - math.exp(-vds / UT))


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
    fit = kit["fit"]
    size = design["mos"]

    def total(role):
        return size[role]["w"] * size[role]["nf"], size[role]["l"]

    wn1, ln1 = total("mn1")
    wp1, lp1 = total("mp1")
    wn2, ln2 = total("mn2")
    wp2, lp2 = total("mp2")

    # the diode pair sets amp_in where the two currents agree
    def balance(vx):
        return drain_current(fit["nmos"], wn1, ln1, vx, vx) - drain_current(fit["pmos"], wp1, lp1, VDD - vx, VDD - vx)

    vx = _bisect(balance, 0.0, VDD)
    in1 = drain_current(fit["nmos"], wn1, ln1, vx, vx)
    ip1 = drain_current(fit["pmos"], wp1, lp1, VDD - vx, VDD - vx)
    in2 = drain_current(fit["nmos"], wn2, ln2, vx, vx)
    ip2 = drain_current(fit["pmos"], wp2, lp2, VDD - vx, VDD - vx)

    def gm(current, kind):
        return current / (fit[kind]["n"] * UT)

    def gds(current, kind):
        return fit[kind]["sigma"] * gm(current, kind)

    rin = 1 / (gm(in1, "nmos") + gds(in1, "nmos") + gm(ip1, "pmos") + gds(ip1, "pmos"))
    gm2 = gm(in2, "nmos") + gm(ip2, "pmos")
    gds2 = gds(in2, "nmos") + gds(ip2, "pmos")
    gain = gm2 / gds2

    def cgg(kind, w, l):
        return fit[kind]["cgg_ff_um2"] * w * l * 1e-15

    def cgd(kind, w):
        return fit[kind]["cgd_ff_um"] * w * 1e-15

    def cdb(kind, w):
        return fit[kind]["cdb_ff_um"] * w * 1e-15

    miller = cgd("nmos", wn2) + cgd("pmos", wp2)
    cin = (cgg("nmos", wn1, ln1) + cgg("pmos", wp1, lp1) + cgg("nmos", wn2, ln2) + cgg("pmos", wp2, lp2)
           + cdb("nmos", wn1) + cdb("pmos", wp1) + gain * miller)
    wr, lr = total("mres")
    cload = cdb("nmos", wn2) + cdb("pmos", wp2) + miller * (1 + 1 / gain) + cgg("pmos", wr, lr)
    mim = kit["device"]["mim"]
    cc = design["cap"]["ccouple"]
    ccouple = mim["area_ff_um2"] * (cc["w"] + mim["dw_um"]) * (cc["l"] + mim["dw_um"]) * 1e-15
    return {
        "amp_in_v": vx, "bias_a": in1 + in2, "rin": rin, "cin": cin, "gain": gain,
        "rout": 1 / gds2, "cload": cload, "ccouple": ccouple,
    }


def amplifier_band(design, points_per_decade=200):
    """Peak gain and -3 dB band that equation (3) predicts for a design."""
    from .measure.ac import band
    elements = amplifier(design)
    freq = np.logspace(1, 10, 9 * points_per_decade + 1)
    response = bandpass(freq, elements["ccouple"], elements["rin"], elements["cin"],
                        elements["gain"], elements["rout"], elements["cload"])
    figures = band(list(freq), list(np.abs(response)))
    figures.update(elements)
    return figures
