import argparse
import sys
from pathlib import Path

from .design import DesignError, load_design
from .kits import KitError
from .layout.devices import LayoutError
from .spice import SpiceError


def _netlist(args):
    from .netlist import write_netlist
    design = load_design(args.design)
    write_netlist(design, Path(args.output))


def _layout(args):
    from .layout.cdet import generate
    design = load_design(args.design)
    generate(design, Path(args.folder))


def _characterise(args):
    from .characterise import write_fit
    for kind, values in write_fit(args.kit, Path(args.folder)).items():
        print(kind, " ".join(f"{key}={value:.4g}" for key, value in values.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="solvesense")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the SPICE netlist of cdet")
    netlist.add_argument("design")
    netlist.add_argument("-o", "--output", required=True)
    netlist.set_defaults(run=_netlist)
    layout = commands.add_parser("layout", help="generate the layout of cdet through laygo2 and Magic")
    layout.add_argument("design")
    layout.add_argument("-f", "--folder", required=True, help="build folder; cdet.gds is written there")
    layout.set_defaults(run=_layout)
    characterise = commands.add_parser("characterise", help="fit the weak-inversion parameters of a kit file")
    characterise.add_argument("kit")
    characterise.add_argument("-f", "--folder", default="build/characterise")
    characterise.set_defaults(run=_characterise)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError, LayoutError, SpiceError) as error:
        print(f"solvesense: {error}", file=sys.stderr)
        return 2
    return 0
