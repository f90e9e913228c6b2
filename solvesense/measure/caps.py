"""Coupling and timing capacitors of an extracted cdet, simulated with the kit's MIM model."""

import math
import os
import re
import sys
from pathlib import Path

from . import MeasureError
from .. import spice
from ..topology import CAPS

FREQUENCY = 1e6
# wiring between the switch's gate and the amplifier's nets, which kicks amp_out as the switch opens (R24)
COUPLINGS = (("buf_n", "amp_in"), ("buf_n", "amp_out"))
VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SUFFIX = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def _number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise MeasureError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def find_capacitors(netlist_text, cell, mim_model):
    """MIM devices and plain capacitors of a subcircuit: (kind, nodes, parameters or value)."""
    inside, found = False, []
    for line in _logical_lines(netlist_text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x") and mim_model in fields:
            at = fields.index(mim_model)
            params = dict(field.split("=", 1) for field in fields[at + 1:] if "=" in field)
            if at != 3 or not {"w", "l"} <= {key.lower() for key in params}:
                raise MeasureError(f"cannot read the MIM instance '{line}'")
            params = {key.lower(): _number(value) for key, value in params.items()}
            # the deck passes only w and l, so a multiplier would be dropped without a word
            if any(params.get(key, 1) != 1 for key in ("m", "mult", "nf")):
                raise MeasureError(f"a multiplied MIM instance is not measured: '{line}'")
            found.append(("mim", (fields[1], fields[2]), params))
        elif keyword.startswith("c"):
            if len(fields) < 4:
                raise MeasureError(f"cannot read the capacitor '{line}'")
            found.append(("c", (fields[1], fields[2]), _number(fields[3].split("=")[-1])))
    return found


def between(capacitors, net_a, net_b):
    pair = {net_a, net_b}
    return [cap for cap in capacitors if set(cap[1]) == pair]


def deck(header, groups, mim_model):
    """One AC source a capacitor group; the current at FREQUENCY gives the capacitance."""
    lines = ["* capacitors of cdet", header.rstrip()]
    for index, (name, members) in enumerate(groups.items()):
        lines.append(f"v{name} n{index} 0 dc 0 ac 1")
        for number, (kind, _, value) in enumerate(members):
            if kind == "mim":
                lines.append(f"x{name}_{number} n{index} 0 {mim_model} w={value['w']:g} l={value['l']:g}")
            else:
                lines.append(f"c{name}_{number} n{index} 0 {value:g}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name in groups:
        lines.append(f"let {name}_ff = -imag(i(v{name})) / (2 * pi * {FREQUENCY:g}) * 1e15")
        lines.append(f'echo "{name}_ff = $&{name}_ff"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def couplings(capacitors):
    """The extracted wiring capacitance of each pair of COUPLINGS, in fF; a pair with none drawn has zero."""
    figures = {}
    for net_a, net_b in COUPLINGS:
        members = between(capacitors, net_a, net_b)
        if any(kind != "c" for kind, _, _ in members):
            raise MeasureError(f"a device between {net_a} and {net_b} where wiring was expected")
        figures[f"{net_a}_{net_b}_ff"] = sum(value for _, _, value in members) * 1e15
    return figures


def measure(netlist_text, header, mim_model, folder, cell="cdet"):
    capacitors = find_capacitors(netlist_text, cell, mim_model)
    for net in dict.fromkeys(net for pair in COUPLINGS for net in pair):
        if not re.search(rf"(?<![\w.]){net}(?![\w.])", netlist_text):
            raise MeasureError(f"the netlist holds no net {net}, so its couplings cannot be read")
    groups = {}
    for cap in CAPS:
        members = between(capacitors, cap.top, cap.bottom)
        if not any(kind == "mim" for kind, _, _ in members):
            raise MeasureError(f"no MIM capacitor between {cap.top} and {cap.bottom}")
        groups[cap.role] = members
    output = spice.run(deck(header, groups, mim_model), folder, "caps.sp")
    figures = {}
    for cap in CAPS:
        match = re.search(rf"^{cap.role}_ff = (\S+)", output, re.M)
        if not match:
            raise MeasureError(f"ngspice printed no {cap.role}_ff")
        figures[f"{cap.role}_ff"] = float(match.group(1))
        if not math.isfinite(figures[f"{cap.role}_ff"]) or figures[f"{cap.role}_ff"] <= 0:
            raise MeasureError(f"{cap.role}_ff is not a positive capacitance")
    figures.update(couplings(capacitors))
    return figures


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m solvesense.measure.caps")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        print(f"caps: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"caps: cannot read the netlist: {error.strerror}", file=sys.stderr)
        return 1
    from ..kits import KitError, load_kit
    try:
        mim_model = load_kit(args.kit)["device"]["mim"]["model"]
        figures = measure(netlist, header, mim_model, folder)
    except (MeasureError, KitError, spice.SpiceError) as error:
        print(f"caps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
