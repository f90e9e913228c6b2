"""Table I of the completion-detection paper beside the model and the schematic, over Ccouple and Cload."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import physics, spice
from .band import BandError, band
from .design import load_design, mim_capacitance_ff
from .measure import MeasureError, read_columns
from .netlist import write_netlist

COLUMNS = ("ccouple_ff", "cload_ff", "gain_db", "bw_hz")
FIGURES = ("gain_db", "bw_hz")
SOURCES = ("paper", "model", "ngspice")
ABSENT = "absent"

DECK = """* table1: VLOG to amp_out of cdet with TRIG high, Ccouple {ccouple:g} fF, Cload {cload:g} fF
{header}vdd vdd 0 {{vdd}}
vlog vlog 0 dc {{vdd}} ac 1
vtrig trig 0 dc {{vdd}}
xdut vdd 0 vlog trig req cdet

.control
op
let amp_out_v = v(xdut.amp_out)
echo "amp_out_v = $&amp_out_v"
ac dec 100 100 1g
wrdata ac.txt vm(xdut.amp_out)
.endc
.end
"""


# PAPER
def _cell(path, number, key, text):
    if text == ABSENT and key in FIGURES:
        return None
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: line {number}: {key} '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and key != "gain_db"):
        raise MeasureError(f"{path}: line {number}: {key} = {text} is out of range")
    return value


def read_paper(path):
    """Points of Table I as {(ccouple_ff, cload_ff): {"gain_db", "bw_hz"}}; an absent figure is None."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"paper table {path} not found")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path} holds no table")
    header = lines[0][1].split("\t")
    for key in COLUMNS:
        if key not in header:
            raise MeasureError(f"{path}: the header has no column {key}")
    points = {}
    for number, line in lines[1:]:
        cells = line.split("\t")
        if len(cells) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(cells)} columns, not {len(header)}")
        row = {key: _cell(path, number, key, cells[header.index(key)].strip()) for key in COLUMNS}
        pair = (row["ccouple_ff"], row["cload_ff"])
        if pair in points:
            raise MeasureError(f"{path}: line {number} repeats Ccouple {pair[0]:g} fF, Cload {pair[1]:g} fF")
        points[pair] = {key: row[key] for key in FIGURES}
    if not points:
        raise MeasureError(f"{path} holds no rows")
    return points


# STUDY POINTS
def mim_side(kit, capacitance_ff):
    """Side on the kit's grid of the square MIM nearest to a capacitance, and that MIM's capacitance."""
    mim = kit["device"]["mim"]
    grid = kit["grid_um"]
    exact = math.sqrt(capacitance_ff / mim["area_ff_um2"]) - mim["dw_um"]
    below = math.floor(exact / grid + 1e-9)
    sides = [round(steps * grid, 6) for steps in (below, below + 1)]
    sides = [side for side in sides if max(mim["w_min"], mim["l_min"]) - 1e-9 <= side
             <= min(mim["w_max"], mim["l_max"]) + 1e-9]
    if not sides:
        raise MeasureError(f"Ccouple {capacitance_ff:g} fF: no square MIM between {mim['w_min']:g} and "
                           f"{mim['w_max']:g} um comes near it")
    side = min(sides, key=lambda value: abs(mim_capacitance_ff(kit, value, value) - capacitance_ff))
    # the netlist prints sizes to four digits, which must not move the side off what the model sees
    if float(f"{side:.4g}") != side:
        raise MeasureError(f"Ccouple {capacitance_ff:g} fF: the MIM side {side} um needs more than four digits")
    return side, mim_capacitance_ff(kit, side, side)


def point_design(design, side, cload_ff):
    """A copy of a design with a square MIM Ccouple and Cload added to the wiring of amp_out."""
    point = dict(design)
    point["cap"] = {**design["cap"], "ccouple": {"w": side, "l": side}}
    # the wiring beside the MIM (ccouple_ff) stays, because it belongs to the block and not to the MIM's size
    wiring = dict(design.get("wiring", {}))
    wiring["amp_out_ff"] = wiring.get("amp_out_ff", 0.0) + cload_ff
    point["wiring"] = wiring
    return point


def _band(freq, mag, pair):
    try:
        return band(freq, mag)
    except BandError as error:
        raise MeasureError(f"Ccouple {pair[0]:g} fF, Cload {pair[1]:g} fF, ngspice: {error}") from None


def model_point(design, side, pair):
    try:
        figures = physics.amplifier_band(point_design(design, side, pair[1]))
    except BandError as error:
        raise MeasureError(f"Ccouple {pair[0]:g} fF, Cload {pair[1]:g} fF, model: {error}") from None
    return {key: figures[key] for key in FIGURES}


def spice_point(design, side, pair, folder):
    """.op and .ac of the cdet schematic with the MIM at side and an ideal Cload from amp_out to VSS."""
    folder = Path(folder).resolve()
    netlist = folder / "cdet.spice"
    write_netlist(point_design(design, side, pair[1]), netlist)
    text = netlist.read_text()
    if text.count(".ends cdet\n") != 1:
        raise MeasureError(f"{netlist}: no single end of the cdet subcircuit to put Cload before")
    netlist.write_text(text.replace(".ends cdet\n", f"Cload amp_out VSS {pair[1]:g}f\n.ends cdet\n"))

    header = spice.schematic_header(design["kit"], [netlist])
    spice.run(DECK.format(ccouple=pair[0], cload=pair[1], header=header), folder, "ac.sp")
    rows = read_columns(folder / "ac.txt", 2)
    figures = _band([row[0] for row in rows], [row[1] for row in rows], pair)
    return {key: figures[key] for key in FIGURES}


def run(design_path, paper_path, folder, jobs=2):
    """The paper's points, the model's and the schematic's at each, and the MIM sides that stand for Ccouple."""
    if jobs < 1:
        raise MeasureError(f"--jobs must be at least 1 ({jobs})")
    design = load_design(design_path)
    paper = read_paper(paper_path)
    kit = design["kit"]
    sides = {ccouple: mim_side(kit, ccouple) for ccouple in sorted({pair[0] for pair in paper})}

    model = {pair: model_point(design, sides[pair[0]][0], pair) for pair in paper}

    folder = Path(folder)
    with ThreadPoolExecutor(jobs) as pool:
        runs = {pair: pool.submit(spice_point, design, sides[pair[0]][0], pair,
                                  folder / f"c{pair[0]:g}_l{pair[1]:g}") for pair in paper}
        simulated = {pair: future.result() for pair, future in runs.items()}

    mim = design["cap"]["ccouple"]
    elements = physics.amplifier(design)
    return {
        "paper": paper, "model": model, "ngspice": simulated, "sides": sides,
        "mim_ff": mim_capacitance_ff(kit, mim["w"], mim["l"]),
        "ccouple_wiring_ff": design["wiring"].get("ccouple_ff", 0.0),
        "amp_out_ff": elements["cload"] * 1e15,
    }


# TREND
def falls(values):
    """True where the present values fall strictly in order, None with fewer than two of them."""
    present = [value for value in values if value is not None]
    if len(present) < 2:
        return None
    return all(later < earlier for earlier, later in zip(present, present[1:]))


def trend(points, ccouple, loads):
    """Gain drop in dB and bandwidth ratio from the first load to each later one, at one Ccouple."""
    first = points[(ccouple, loads[0])]
    result = {"drop": {}, "ratio": {}}
    for load in loads[1:]:
        point = points[(ccouple, load)]
        gains = (first["gain_db"], point["gain_db"])
        widths = (first["bw_hz"], point["bw_hz"])
        result["drop"][load] = None if None in gains else gains[0] - gains[1]
        result["ratio"][load] = None if None in widths else widths[1] / widths[0]
    result["gain_falls"] = falls([points[(ccouple, load)]["gain_db"] for load in loads])
    result["bw_falls"] = falls([points[(ccouple, load)]["bw_hz"] for load in loads])
    return result


def _mean(values):
    return sum(values) / len(values)


def _text(value, form):
    return ABSENT if value is None else format(value, form)


def _yes(value):
    return "n/a" if value is None else ("yes" if value else "no")


def report(study, command):
    """Markdown: Table I beside the model and ngspice, and the fall of gain and bandwidth with Cload."""
    paper = study["paper"]
    couples = sorted({pair[0] for pair in paper})
    loads = sorted({pair[1] for pair in paper})
    absent = [pair for pair in paper if None in paper[pair].values()]
    absent_text = ", ".join(f"Ccouple {pair[0]:g} fF at Cload {pair[1]:g} fF" for pair in absent)
    first = loads[0]
    lines = [
        "# Table I of the paper against the cdet amplifier on SKY130",
        "",
        f"Written by `{command}`; edit the paper's table or the design, not this file. The report gates nothing.",
        "",
        "Table I of \"Design of Completion Detection Circuits for Self-timed Systems Operating in Subthreshold "
        "Regime\" (Section III) gives the peak gain and the bandwidth of its AC-coupled amplifier for several "
        "coupling and load capacitances. We put the same Ccouple and Cload on our amplifier. Ccouple is the "
        "design's MIM made square on the kit's grid at the side of nearest capacitance, and Cload is added on "
        "amp_out. The model columns are the two-node response of `solvesense size` with Cload added to the "
        f"wiring of amp_out, and they keep the {study['ccouple_wiring_ff']:g} fF of wiring beside the MIM. The "
        "ngspice columns are an .op and an .ac of the cdet schematic at tt from VLOG to amp_out with TRIG high "
        "(the auto-zero open), with Cload as an ideal capacitor from amp_out to VSS. The schematic carries none "
        "of the design's wiring estimates. Bandwidth is the distance between the two -3 dB points.",
        "",
        "The paper's amplifier, process and load differ from ours. In the model our amp_out already carries "
        f"{study['amp_out_ff']:.1f} fF of its own, and the design's Ccouple is about "
        f"{study['mim_ff'] + study['ccouple_wiring_ff']:.0f} fF ({study['mim_ff']:.1f} fF of MIM and "
        f"{study['ccouple_wiring_ff']:g} fF of wiring beside it). "
        "Absolute values are not expected to agree, so we compare the trend with Cload.",
        "",
    ]
    if absent:
        lines += [f"The paper gives no figure for {absent_text}. That point is skipped in every comparison that "
                  "needs it and is shown as absent.", ""]

    lines += ["## Ccouple", "", "| Ccouple (fF) | MIM side (um) | MIM (fF) |", "|---|---|---|"]
    for ccouple in couples:
        side, capacitance = study["sides"][ccouple]
        lines.append(f"| {ccouple:g} | {side:g} | {capacitance:.2f} |")

    lines += ["", "## Gain and bandwidth", "",
              "| Ccouple (fF) | Cload (fF) | " + " | ".join(f"{source} gain (dB) | {source} BW (kHz)"
                                                          for source in SOURCES) + " |",
              "|---" * (2 + 2 * len(SOURCES)) + "|"]
    for ccouple in couples:
        for load in loads:
            cells = []
            for source in SOURCES:
                point = study[source][(ccouple, load)]
                bw = None if point["bw_hz"] is None else point["bw_hz"] / 1e3
                cells += [_text(point["gain_db"], ".2f"), _text(bw, ".1f")]
            lines.append(f"| {ccouple:g} | {load:g} | " + " | ".join(cells) + " |")

    # TREND
    trends = {source: {ccouple: trend(study[source], ccouple, loads) for ccouple in couples} for source in SOURCES}
    later = loads[1:]
    lines += [
        "", "## Trend with Cload", "",
        f"The gain drop is the peak gain at Cload {first:g} fF less the gain at each larger load, and the "
        f"bandwidth ratio is the bandwidth at that load over the one at {first:g} fF. A figure falls where it "
        "drops strictly from each load to the next one that the source gives.",
        "",
        "| Ccouple (fF) | source | " + " | ".join(f"gain drop {first:g} to {load:g} fF (dB)" for load in later)
        + " | " + " | ".join(f"BW ratio {load:g} / {first:g} fF" for load in later) + " | gain falls | BW falls |",
        "|---" * (4 + 2 * len(later)) + "|",
    ]
    for ccouple in couples:
        for source in SOURCES:
            figures = trends[source][ccouple]
            cells = ([_text(figures["drop"][load], ".2f") for load in later]
                     + [_text(figures["ratio"][load], ".3f") for load in later]
                     + [_yes(figures["gain_falls"]), _yes(figures["bw_falls"])])
            lines.append(f"| {ccouple:g} | {source} | " + " | ".join(cells) + " |")

    # MEANS OVER CCOUPLE
    lines += ["", "## Means over Ccouple", "",
              "Each mean is taken over the Ccouple values at which every source gives the figure, so that the "
              "sources are compared over the same points.", "",
              "| source | " + " | ".join(f"gain drop {first:g} to {load:g} fF (dB)" for load in later)
              + " | " + " | ".join(f"BW ratio {load:g} / {first:g} fF" for load in later) + " |",
              "|---" * (1 + 2 * len(later)) + "|"]
    common = {}
    for kind in ("drop", "ratio"):
        for load in later:
            common[(kind, load)] = [ccouple for ccouple in couples
                                    if all(trends[source][ccouple][kind][load] is not None for source in SOURCES)]
    for source in SOURCES:
        cells = []
        for kind, form in (("drop", ".2f"), ("ratio", ".3f")):
            for load in later:
                values = [trends[source][ccouple][kind][load] for ccouple in common[(kind, load)]]
                cells.append(_text(_mean(values) if values else None, form))
        lines.append(f"| {source} | " + " | ".join(cells) + " |")
    left_out = {}
    for (kind, load), used in common.items():
        missing = tuple(ccouple for ccouple in couples if ccouple not in used)
        if missing:
            left_out.setdefault((kind, missing), []).append(load)
    notes = [f"The mean {'gain drops' if kind == 'drop' else 'BW ratios'} to "
             f"{' and '.join(f'{load:g}' for load in missing_loads)} fF leave out Ccouple "
             f"{', '.join(f'{ccouple:g}' for ccouple in missing)} fF." for (kind, missing), missing_loads
             in left_out.items()]
    if notes:
        lines += ["", " ".join(notes)]

    lines += ["", "## Monotonic fall", ""]
    for source in SOURCES:
        parts = []
        for key, name in (("gain_falls", "gain"), ("bw_falls", "bandwidth")):
            rising = [ccouple for ccouple in couples if trends[source][ccouple][key] is False]
            if rising:
                parts.append(f"{name} does not fall at Ccouple {', '.join(f'{value:g}' for value in rising)} fF")
            else:
                parts.append(f"{name} falls at every Ccouple")
        lines.append(f"- {source}: {parts[0]}, and {parts[1]}.")
    return "\n".join(lines)
