"""Weak-inversion parameters of a kit's devices, fitted from one ngspice operating point each."""

import math
import re
from pathlib import Path

from . import spice
from .kits import load_kit

UT = 0.02585            # kT/q at 27 C
VDD = 0.4
QUANTITIES = ["id", "gm", "gds", "vth", "cgg", "cgd", "cgdo", "capbd"]
FIT_SIZE = {"nmos": (4.0, 0.5), "pmos": (4.0, 1.0)}


def deck(kit, kind, w, l):
    model = kit["device"][kind]["model"]
    sd = kit["device"][kind]["sd_um"]
    area, perimeter = w * sd, 2 * (w + sd)
    size = f"w={w:g} l={l:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    if kind == "nmos":
        device = f"xm d g 0 0 {model} {size}"
    else:
        device = f"xm d g vdd vdd {model} {size}"
    path = f"@m.xm.m{model}"
    lines = [
        f"* {kind} operating point at VGS = VDS = VDD / 2",
        spice.model_header(kit).rstrip(),
        f"vdd vdd 0 {VDD}",
        f"vg g 0 {VDD / 2}",
        f"vd d 0 {VDD / 2}",
        device,
        ".control",
        "op",
    ]
    for name in QUANTITIES:
        lines += [f"let {name}_value = {path}[{name}]", f'echo "{name} = $&{name}_value"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(values, w, l):
    """n, Is per square, Vt0 and the DIBL coefficient sigma from one point in weak inversion."""
    current = abs(values["id"])
    slope = values["gm"] / current                    # 1 / (n UT)
    n = 1 / (slope * UT)
    vgs = VDD / 2
    vt0 = abs(values["vth"])
    saturation = 1 - math.exp(-(VDD / 2) / UT)
    is_na = current / ((w / l) * math.exp((vgs - vt0) * slope) * saturation) * 1e9
    return {
        "n": n,
        "is_na": is_na,
        "vt0": vt0,
        "sigma": values["gds"] / values["gm"],
        "cgg_ff_um2": abs(values["cgg"]) * 1e15 / (w * l),
        "cgd_ff_um": (abs(values["cgd"]) + abs(values["cgdo"])) * 1e15 / w,
        "cdb_ff_um": abs(values["capbd"]) * 1e15 / w,
        "fit_w": w,
        "fit_l": l,
    }


def characterise(kit, folder):
    fits = {}
    for kind, (w, l) in FIT_SIZE.items():
        output = spice.run(deck(kit, kind, w, l), Path(folder) / kind, "op.sp")
        values = {}
        for name in QUANTITIES:
            match = re.search(rf"^{name} = (\S+)", output, re.M)
            if not match:
                raise spice.SpiceError(f"ngspice printed no {name} for {kind}")
            values[name] = float(match.group(1))
        fits[kind] = fit(values, w, l)
    return fits


def fit_toml(kit, fits):
    lines = [
        "# WEAK-INVERSION FIT",
        f"# Written by `python -m solvesense characterise {kit['name']}` at tt, 27 C, VGS = VDS = VDD / 2 = {VDD / 2} V,",
        "# from one ngspice operating point of each device at the size fit_w, fit_l.",
    ]
    for kind, values in fits.items():
        lines.append(f"[fit.{kind}]")
        lines += [f"{key} = {value:.4g}" for key, value in values.items()]
        lines.append("")
    return "\n".join(lines)


def write_fit(kit_name, folder):
    kit = load_kit(kit_name)
    fits = characterise(kit, folder)
    text = kit["path"].read_text()
    head = text.split("# WEAK-INVERSION FIT")[0]
    kit["path"].write_text(head + fit_toml(kit, fits))
    return fits
