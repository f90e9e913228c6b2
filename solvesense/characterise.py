"""Weak-inversion fit of a kit's devices a type and finger size, and their Pelgrom coefficients, from ngspice."""

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .design import load_design
from .kits import KitError, load_kit
from .netlist import diffusion
from .topology import MOS, RCA8_GROUPS

UT = 0.02585            # kT/q at 27 C
VDD = 0.4
ROOT = Path(__file__).resolve().parents[1]
JOBS = 3

# WEAK-INVERSION POINTS
FIT_VGS = (0.050, 0.075, 0.100, 0.125, 0.150, 0.175, 0.200, 0.225, 0.250, 0.275, 0.300)
# at the other corners the short LVT PMOS reaches threshold near 0.1 V, so the gate biases start lower there
LOW_VGS = (-0.100, -0.075, -0.050, -0.025, 0.000, 0.025)


def fit_vgs(corner):
    return FIT_VGS if corner == "tt" else LOW_VGS + FIT_VGS
FIT_VDS = (0.10, 0.20, 0.30, 0.40)
CAP_BIAS = VDD / 2
WEAK_MARGIN = 0.1      # V below Vth, about 4 UT
QUANTITIES = ["vth", "gm", "gds", "cgg", "cgd", "cgdo", "capbd"]

# MISMATCH SAMPLES
MISMATCH_SIZES = ((1.0, 0.5), (4.0, 1.0))
SAMPLES = 40
MISMATCH_CORNER = "tt_mm"


def design_sizes(kit_name, folder=ROOT / "design"):
    """Every finger size (W, L) of the committed design files on a kit, of the sensor study's designs and of the
    sizing's candidates, by type."""
    types = {"cdet": {mos.role: mos.type for mos in MOS}, "rca8": dict(RCA8_GROUPS)}
    sizes = {"nmos": set(), "pmos": set()}
    paths = [(cell, Path(folder) / f"{cell}_{kit_name}.toml") for cell in types]
    paths += [("cdet", path) for path in sorted((Path(folder) / f"study_{kit_name}").glob("*.toml"))]
    for cell, path in paths:
        if not path.is_file():
            continue
        for role, size in load_design(path)["mos"].items():
            sizes[types[cell][role]].add((size["w"], size["l"]))
    targets = Path(folder) / f"targets_{kit_name}.toml"
    if targets.is_file():
        with open(targets, "rb") as handle:
            data = tomllib.load(handle)
        for role, size in data.get("mos", {}).items():
            sizes[types["cdet"][role]].add((float(size["w"]), float(size["l"])))
        amplifier = data.get("amplifier", {})
        for kind in sizes:
            for l in amplifier.get(f"l_{kind}", []):
                sizes[kind].add((float(amplifier[f"finger_w_{kind}"]), float(l)))
    if not any(sizes.values()):
        raise KitError(f"no design file in {folder} uses kit {kit_name}")
    return {kind: sorted(values) for kind, values in sizes.items()}


def device_line(kit, kind, name, drain, gate, w, l):
    model = kit["device"][kind]["model"]
    # the second of two fingers in the netlist, whose drain strip is shared
    junction = diffusion(w, 2, 1, kit["device"][kind]["sd_um"])
    size = (f"w={w:g} l={l:g} ad={junction['ad']:g} as={junction['as']:g} pd={junction['pd']:g} "
            f"ps={junction['ps']:g}")
    if kind == "nmos":
        return f"{name} {drain} {gate} 0 0 {model} {size}"
    return f"{name} {drain} {gate} vdd vdd {model} {size}"


def probe(kit, kind, name, quantity):
    return f"@m.{name}.m{kit['device'][kind]['model']}[{quantity}]"


def node_voltage(kind, value):
    """Node voltage for a gate or drain bias given from the source, for either type."""
    return value if kind == "nmos" else VDD - value


# the corners of the fit: tt from the kit's .lib, and each other from its model header as signoff writes it
CORNERS = ("tt", "ff")


def corner_models(kit, corner):
    if corner == "tt":
        return spice.model_header(kit).rstrip()
    return spice.corner_header(kit, spice.read_corner(kit, corner)).rstrip()


def fit_deck(kit, kind, w, l, corner="tt"):
    """Operating points over FIT_VGS x FIT_VDS, and Vth and capacitances at VGS = VDS = CAP_BIAS."""
    bias = node_voltage(kind, CAP_BIAS)
    lines = [
        f"* {kind} at W = {w:g} um, L = {l:g} um over the weak-inversion fit points, at {corner}",
        corner_models(kit, corner),
        f"vdd vdd 0 {VDD}",
        f"vg g 0 {bias:g}",
        f"vd d 0 {bias:g}",
        device_line(kit, kind, "xm", "d", "g", w, l),
        ".control",
        "op",
    ]
    for name in QUANTITIES:
        lines += [f"let {name}_value = {probe(kit, kind, 'xm', name)}", f'echo "{name} = $&{name}_value"']

    # one operating point a fit point
    for vgs in fit_vgs(corner):
        for vds in FIT_VDS:
            lines += [
                f"alter vg dc = {node_voltage(kind, vgs):g}",
                f"alter vd dc = {node_voltage(kind, vds):g}",
                "op",
                f"let id_value = {probe(kit, kind, 'xm', 'id')}",
                f'echo "point {vgs:g} {vds:g} = $&id_value"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(output, names, label):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", output, re.M)
        if not match:
            raise spice.SpiceError(f"ngspice printed no {name} for {label}")
        values[name] = float(match.group(1))
    return values


def read_points(output, label, corner="tt"):
    points = [tuple(float(value) for value in match)
              for match in re.findall(r"^point (\S+) (\S+) = (\S+)$", output, re.M)]
    if len(points) != len(fit_vgs(corner)) * len(FIT_VDS):
        raise spice.SpiceError(f"ngspice printed {len(points)} of {len(fit_vgs(corner)) * len(FIT_VDS)} "
                               f"fit points for {label}")
    return points


def fit_weak_inversion(points, w, l, vt0):
    """n, Is per square and sigma of equation (1) by least squares on log(Id), for a given Vt0.

    In weak inversion only Is exp(-Vt0 / n UT) is observable, so Vt0 is taken from the model and
    the rest is fitted.
    """
    vgs, vds, current = (np.array(column, dtype=float) for column in zip(*points))
    current = np.abs(current)
    target = np.log(current / ((w / l) * (1 - np.exp(-vds / UT))))
    matrix = np.column_stack([np.ones_like(vgs), vgs - vt0, vds - VDD / 2])
    (log_is, slope, dibl), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    n = 1 / (slope * UT)
    sigma = dibl / slope
    error = np.exp(matrix @ [log_is, slope, dibl] - target) - 1
    return {"n": float(n), "is_na": math.exp(log_is) * 1e9, "vt0": vt0, "sigma": float(sigma),
            "fit_error_pct": 100 * float(np.max(np.abs(error)))}


def fit_device(kit, kind, w, l, folder, corner="tt"):
    label = f"{kind} L = {l:g} um at {corner}"
    output = spice.run(fit_deck(kit, kind, w, l, corner), folder, "fit.sp")
    values = read_values(output, QUANTITIES, label)
    vt0 = abs(values["vth"])

    # equation (1) holds only well below threshold, which the short PMOS reaches inside FIT_VGS
    points = [point for point in read_points(output, label, corner) if point[0] <= vt0 - WEAK_MARGIN + 1e-9]
    if len({point[0] for point in points}) < 3:
        raise KitError(f"{label}: Vth = {vt0:.3f} V leaves fewer than three gate biases of the fit "
                       "in weak inversion")
    table = fit_weak_inversion(points, w, l, vt0)
    table["vgs_max"] = max(point[0] for point in points)
    table.update({
        "gds_gm": abs(values["gds"] / values["gm"]),
        "cgg_ff_um2": abs(values["cgg"]) * 1e15 / (w * l),
        "cgd_ff_um": (abs(values["cgd"]) + abs(values["cgdo"])) * 1e15 / w,
        "cdb_ff_um": abs(values["capbd"]) * 1e15 / w,
    })
    return table


def mismatch_deck(kit, seed):
    """One draw of the kit's mismatch model: both types at every size of MISMATCH_SIZES."""
    lines = [
        f"* threshold mismatch sample, seed {seed}",
        f".option seed={seed}",
        spice.model_header(kit, MISMATCH_CORNER).rstrip(),
        f"vdd vdd 0 {VDD}",
        f"vgn gn 0 {node_voltage('nmos', CAP_BIAS):g}",
        f"vgp gp 0 {node_voltage('pmos', CAP_BIAS):g}",
    ]
    for kind in ("nmos", "pmos"):
        for index, (w, l) in enumerate(MISMATCH_SIZES):
            gate = "gn" if kind == "nmos" else "gp"
            lines.append(device_line(kit, kind, f"x{kind}{index}", gate, gate, w, l))
    lines += [".control", "op"]
    for kind in ("nmos", "pmos"):
        for index in range(len(MISMATCH_SIZES)):
            name = f"x{kind}{index}"
            lines += [f"let {name}_vth = {probe(kit, kind, name, 'vth')}", f'echo "{name} = $&{name}_vth"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_pelgrom(sizes, thresholds):
    """A_VT in mV um from the spread of Vth (in V) at each size, through sigma = A_VT / sqrt(W L)."""
    scale = np.array([1 / math.sqrt(w * l) for w, l in sizes])
    spread = np.array([np.std(values, ddof=1) * 1e3 for values in thresholds])
    return float(scale @ spread / (scale @ scale)), [float(value) for value in spread]


def mismatch(kit, folder, pool):
    seeds = range(1, SAMPLES + 1)
    names = [f"x{kind}{index}" for kind in ("nmos", "pmos") for index in range(len(MISMATCH_SIZES))]

    def draw(seed):
        return spice.run(mismatch_deck(kit, seed), Path(folder) / f"mismatch_{seed}", "mismatch.sp")

    outputs = pool.map(draw, seeds)
    samples = [read_values(output, names, f"mismatch seed {seed}") for seed, output in zip(seeds, outputs)]
    pelgrom = {}
    for kind in ("nmos", "pmos"):
        thresholds = [[sample[f"x{kind}{index}"] for sample in samples] for index in range(len(MISMATCH_SIZES))]
        a_vt, spread = fit_pelgrom(MISMATCH_SIZES, thresholds)
        pelgrom[kind] = {"a_vt_mv_um": a_vt, "samples": SAMPLES, "sigma_mv": spread}
    return pelgrom


def characterise(kit, folder, sizes=None):
    """Fit tables by corner, type and size, and Pelgrom coefficients by type."""
    sizes = sizes or design_sizes(kit["name"])
    jobs = [(corner, kind, w, l) for corner in CORNERS for kind, values in sizes.items() for w, l in values]

    def run(job):
        corner, kind, w, l = job
        return fit_device(kit, kind, w, l, Path(folder) / f"{corner}_{kind}_w{w:g}_l{l:g}", corner)

    with ThreadPoolExecutor(JOBS) as pool:
        tables = pool.map(run, jobs)
        fits = {corner: {kind: {} for kind in sizes} for corner in CORNERS}
        for (corner, kind, w, l), table in zip(jobs, tables):
            fits[corner][kind][(w, l)] = table
        pelgrom = mismatch(kit, folder, pool)
    return fits, pelgrom


def number(value):
    if isinstance(value, list):
        return "[" + ", ".join(number(item) for item in value) + "]"
    return str(value) if isinstance(value, int) else f"{value:.4g}"


def fit_toml(kit, fits, pelgrom):
    command = f"`python -m solvesense characterise {kit['name']}`"
    step = FIT_VGS[1] - FIT_VGS[0]
    vds = ", ".join(f"{value:g}" for value in FIT_VDS)
    sizes = " and ".join(f"{w:g} x {l:g}" for w, l in MISMATCH_SIZES)
    lines = [
        "# WEAK-INVERSION FIT",
        f"# Written by {command} at tt, 27 C, one table a device type and finger size",
        f"# (the key, W/L in um). Equation (1) is fitted on log(Id) over VDS = {vds} V",
        f"# and VGS = {FIT_VGS[0]:g} V to {FIT_VGS[-1]:g} V in {step:g} V steps, up to vgs_max, which stays "
        f"{WEAK_MARGIN:g} V below Vth.",
        f"# vt0 is the model's Vth at VGS = VDS = {CAP_BIAS:g} V, and gds_gm and the capacitances are taken there too,",
        "# with the drain strip shared as in an inner finger of the netlist.",
    ]
    for corner, kinds in fits.items():
        if corner != "tt":
            lines += [f"# The same fit at {corner} (fit_{corner}), under the model header that signoff writes for "
                      f"that corner, with VGS from {LOW_VGS[0]:g} V.", ""]
        section = "fit" if corner == "tt" else f"fit_{corner}"
        for kind, tables in kinds.items():
            for (w, l), table in sorted(tables.items()):
                lines.append(f'[{section}.{kind}."{w:g}/{l:g}"]')
                lines += [f"{key} = {number(value)}" for key, value in table.items()]
                lines.append("")
    lines += [
        "# PELGROM",
        f"# Written by {command}: sigma(Vth) = a_vt_mv_um / sqrt(W L), fitted on {SAMPLES} draws",
        f"# of the kit's mismatch model ({MISMATCH_CORNER}, seeds 1 to {SAMPLES}) at W x L = {sizes} um.",
        "# sigma_mv holds the spread at each of the two sizes.",
    ]
    for kind, table in pelgrom.items():
        lines.append(f"[pelgrom.{kind}]")
        lines += [f"{key} = {number(value)}" for key, value in table.items()]
        lines.append("")
    return "\n".join(lines)


def write_fit(kit_name, folder):
    kit = load_kit(kit_name)
    fits, pelgrom = characterise(kit, folder)
    text = kit["path"].read_text()
    head = text.split("# WEAK-INVERSION FIT")[0]
    kit["path"].write_text(head + fit_toml(kit, fits, pelgrom))
    summary = {f"{corner} {kind} {w:g}/{l:g}": table for corner, kinds in fits.items()
               for kind, tables in kinds.items() for (w, l), table in tables.items()}
    for kind, table in pelgrom.items():
        summary[f"{kind} pelgrom"] = {"a_vt_mv_um": table["a_vt_mv_um"], "samples": table["samples"]}
        for (w, l), value in zip(MISMATCH_SIZES, table["sigma_mv"]):
            summary[f"{kind} pelgrom"][f"sigma_mv_{w:g}x{l:g}"] = value
    return summary
