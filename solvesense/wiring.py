"""The layout's wiring of cdet as a view: the capacitor between each pair of nets in the extraction of its layout.

A trial of a design carries the wiring of its own layout: `solvesense layout` draws it in the run folder and
`signoff extract` extracts it, which takes a few seconds. The committed view, design/cdet_<kit>.wiring.toml, is the
same for the committed design; `solvesense size` takes the amplifier's wiring from it, and the fidelity check holds
it to the signed-off extraction.
"""

import math
import subprocess
import tomllib
from pathlib import Path

from .design import load_design
from .topology import CAPS, MOS, PORTS

ROOT = Path(__file__).resolve().parents[1]
NETS = frozenset(PORTS) | {net for mos in MOS for net in (mos.drain, mos.gate, mos.source, mos.bulk)} | {
    net for cap in CAPS for net in (cap.top, cap.bottom)}


class WiringError(ValueError):
    pass


def _pair(first, second):
    return tuple(sorted((first, second)))


def _checked(caps, where):
    for (first, second), value in caps.items():
        for net in (first, second):
            if net not in NETS:
                raise WiringError(f"{where}: net '{net}' is not a net of cdet's topology")
        if first == second:
            raise WiringError(f"{where}: a capacitor from {first} to itself")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise WiringError(f"{where}: {first} {second} must be a capacitance of at least 0 fF ({value!r})")
    if not caps:
        raise WiringError(f"{where}: no capacitors")
    return caps


# READ AND WRITE

def read_view(path):
    """The capacitors of a wiring view, in fF, by the sorted pair of net names."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise WiringError(f"cannot read the wiring view {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"{path}: {error}") from None
    table = data.get("cap_ff")
    if not isinstance(table, dict):
        raise WiringError(f"{path}: no [cap_ff] table")
    caps = {}
    for key, value in table.items():
        nets = key.split()
        if len(nets) != 2:
            raise WiringError(f"{path}: '{key}' does not name two nets")
        pair = _pair(*nets)
        if pair in caps:
            raise WiringError(f"{path}: {pair[0]} {pair[1]} is given twice")
        caps[pair] = value
    return _checked(caps, str(path))


def from_extraction(path, cell="cdet"):
    """The capacitors between nets of the cell's subcircuit in an extracted netlist, in fF.

    Magic writes one capacitor a pair of nets; a pair given twice is summed.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WiringError(f"cannot read the extracted netlist {path}: {error.strerror}") from None
    caps, inside, found = {}, False, False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c"):
            try:
                if len(fields) != 4:
                    raise ValueError
                value = float(fields[3]) * 1e15
            except ValueError:
                raise WiringError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'") from None
            pair = _pair(fields[1], fields[2])
            caps[pair] = caps.get(pair, 0.0) + value
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    return _checked(caps, str(path))


def view_text(caps, command, source):
    lines = [f"# Written by `{command}`,",
             f"# from {source}.",
             "# Do not edit: write it again after the layout or the sizes change.",
             "# Each entry is the capacitor between two nets of cdet, in fF.",
             "[cap_ff]"]
    lines += [f'"{first} {second}" = {value:.6g}' for (first, second), value in sorted(caps.items())]
    return "\n".join(lines) + "\n"


def write_view(caps, path, command, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(view_text(caps, command, source))
    partial.replace(path)


# USE

def netlist_lines(caps):
    """The view as capacitors of the cdet subcircuit."""
    lines = ["* WIRING of the layout"]
    lines += [f"Cw{index} {first} {second} {value:.6g}f" for index, ((first, second), value) in
              enumerate(sorted(caps.items()))]
    return lines


def model_table(caps):
    """The [wiring] table of the sizing model: amp_in and amp_out to the nets that stay still, amp_in to amp_out,
    amp_in to VLOG beside the MIM, and buf_n to both, in fF."""
    def total(net, besides):
        return sum(value for pair, value in caps.items() if net in pair and not set(pair) & set(besides))

    return {
        "amp_in_ff": total("amp_in", ("amp_out", "VLOG", "buf_n")),
        "amp_out_ff": total("amp_out", ("amp_in", "buf_n")),
        "amp_in_out_ff": caps.get(_pair("amp_in", "amp_out"), 0.0),
        "ccouple_ff": caps.get(_pair("amp_in", "VLOG"), 0.0),
        "buf_n_amp_in_ff": caps.get(_pair("amp_in", "buf_n"), 0.0),
        "buf_n_amp_out_ff": caps.get(_pair("amp_out", "buf_n"), 0.0),
    }


def compare(first, second, tolerance_ff=0.01, share=0.001):
    """The pairs whose capacitance differs between two views by more than tolerance_ff and share of the larger."""
    differ = []
    for pair in sorted(set(first) | set(second)):
        a, b = first.get(pair, 0.0), second.get(pair, 0.0)
        if abs(a - b) > max(tolerance_ff, share * max(a, b)):
            differ.append((pair, a, b))
    return differ


# EXTRACTION

def signoff_config(kit):
    return ROOT / "signoff" / f"cdet_{kit['name']}.toml"


def extract(design_path, folder):
    """Draw the design's layout and write its schematic in folder, extract the layout through `signoff extract`, and
    return its capacitors."""
    from .layout import cdet
    from .netlist import write_netlist
    folder = Path(folder).resolve()
    design = load_design(design_path)
    cdet.generate(design, folder)
    # signoff extract holds the layout to the schematic of the same folder
    write_netlist(design, folder / "cdet.spice")
    command = ["signoff", "extract", str(signoff_config(design["kit"])), "cdet", "-D", f"build={folder}",
               "--to", str(folder / "extracted"), "--out", str(folder / "extract")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise WiringError(f"cannot run signoff extract: {error.strerror}") from None
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    netlist = folder / "extracted" / "cdet.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise WiringError(f"signoff extract failed on the layout in {folder} (see {folder / 'extract.log'})")
    return from_extraction(netlist)


def for_trial(design_path, wiring, folder):
    """The capacitors that a trial of the design carries: a view's, its own layout's, or none."""
    if wiring == "none":
        return {}
    if wiring in (None, "extract"):
        return extract(design_path, Path(folder) / "layout")
    return read_view(wiring)
