import argparse
import sys
from pathlib import Path

from .band import BandError
from .design import DesignError, load_design
from .kits import KitError
from .layout.devices import LayoutError
from .measure import MeasureError, print_figures
from .size import SizeError
from .spice import SpiceError
from .vectors import VectorError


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


def _vectors(args):
    from .vectors import write, write_handshake
    if args.handshake:
        write_handshake(Path(args.output or "tests/cases/handshake.txt"))
    elif args.seed is None:
        raise VectorError("give --seed N for a draw, or --handshake")
    else:
        write(Path(args.output or "tests/cases/vectors.txt"), args.seed, args.count)


def _trial(args):
    from .measure.vectors import trial
    figures = trial(args.design, args.load, args.vectors, args.corner, args.count, Path(args.folder))
    print_figures(figures)


def _handshake(args):
    from .measure.handshake import trial
    print_figures(trial(args.design, args.load, args.sequence, args.corner, Path(args.folder), args.launch))


def _startup(args):
    from .measure.startup import trial
    print_figures(trial(args.design, args.load, args.vectors, args.corner, Path(args.folder)))


def _ripple(args):
    from .ripple import run
    result = run(args.load, args.corner, Path(args.folder))
    for supply, row in result["rows"]:
        print(f"supply {supply:g} V: " + " ".join(f"{key} = {value:.4g}" for key, value in row.items()))
    print(f"carry_efold_mv = {result['carry_efold_mv']:.4g}")


def _sweep(args):
    from .study import sweep, write_rows
    rows = sweep(args.designs, args.fingers, args.load, args.vectors, args.count, Path(args.folder), args.jobs)
    command = (f"python -m solvesense sweep {' '.join(args.designs)} --fingers {' '.join(map(str, args.fingers))} "
               f"--count {args.count} -o {args.output}")
    write_rows(args.output, rows, command)


def _study(args):
    from .size import read_targets
    from .study import read_rows, report
    targets = read_targets(args.targets)
    sweep_command, rows = read_rows(args.simulated)
    text = report(targets, rows, f"python -m solvesense study {args.targets} --simulated {args.simulated}",
                  sweep_command)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text + "\n")


def _size(args):
    from .size import read_limits, read_targets, report, size, write
    targets = read_targets(args.targets)
    limits = read_limits(args.limits or targets["limits"])
    result = size(targets, limits)
    print(report(result))
    command = f"python -m solvesense size {args.targets}"
    if args.output:
        write(result, args.output, command, targets)


def _margins(args):
    from .measure.vectors import margins, read_rows
    print("\n".join(margins(read_rows(args.first), read_rows(args.second))))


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
    sizing = commands.add_parser("size", help="size cdet from the kit's fit, the limits and the sizing targets")
    sizing.add_argument("targets", help="sizing targets, such as design/targets_sky130.toml")
    sizing.add_argument("--limits", help="limits file, in place of the one that the targets name")
    sizing.add_argument("-o", "--output", help="design file to write; without it the bounds are only printed")
    sizing.set_defaults(run=_size)
    characterise = commands.add_parser("characterise", help="fit the weak-inversion parameters of a kit file")
    characterise.add_argument("kit")
    characterise.add_argument("-f", "--folder", default="build/characterise")
    characterise.set_defaults(run=_characterise)
    draw = commands.add_parser("vectors", help="write a fixed-seed draw of operand pairs for the vectors bench, "
                                               "or the handshake sequence")
    draw.add_argument("--seed", type=int)
    draw.add_argument("--count", type=int, default=200)
    draw.add_argument("--handshake", action="store_true", help="write the committed handshake sequence")
    draw.add_argument("-o", "--output", help="default tests/cases/vectors.txt, or tests/cases/handshake.txt")
    draw.set_defaults(run=_vectors)
    trial = commands.add_parser("trial", help="run the vectors bench on the schematics, for sizing trials")
    trial.add_argument("design")
    trial.add_argument("--load", default="design/rca8_sky130.toml")
    trial.add_argument("--vectors", default="tests/cases/vectors.txt")
    trial.add_argument("--corner", default="tt")
    trial.add_argument("--count", type=int, default=200)
    trial.add_argument("-f", "--folder", required=True, help="run folder; vectors.tsv is written there")
    trial.set_defaults(run=_trial)
    shake = commands.add_parser("handshake", help="run the handshake bench on the schematics, for sizing trials")
    shake.add_argument("design")
    shake.add_argument("--load", default="design/rca8_sky130.toml")
    shake.add_argument("--sequence", default="tests/cases/handshake.txt")
    shake.add_argument("--corner", default="tt")
    shake.add_argument("--launch", type=float, help="least launch delay in ns, in place of the design's")
    shake.add_argument("-f", "--folder", required=True, help="run folder; handshake.tsv is written there")
    shake.set_defaults(run=_handshake)
    start = commands.add_parser("startup", help="run the startup bench on the schematics, for sizing trials")
    start.add_argument("design")
    start.add_argument("--load", default="design/rca8_sky130.toml")
    start.add_argument("--vectors", default="tests/cases/vectors.txt")
    start.add_argument("--corner", default="tt")
    start.add_argument("-f", "--folder", required=True, help="run folder; startup.tsv is written there")
    start.set_defaults(run=_startup)
    ripple = commands.add_parser("ripple", help="the adder's current over its full ripple and at rest, and the "
                                                "drop of its supply that e-folds its carry, for the sensor study")
    ripple.add_argument("load", help="the rca8 design file")
    ripple.add_argument("--corner", default="tt")
    ripple.add_argument("-f", "--folder", default="build/ripple")
    ripple.set_defaults(run=_ripple)
    sweep = commands.add_parser("sweep", help="the sensor study's trials: each design at each sensor finger count, "
                                              "the vectors trial at tt and the handshake at ff")
    sweep.add_argument("designs", nargs="+")
    sweep.add_argument("--fingers", type=int, nargs="+", required=True)
    sweep.add_argument("--load", default="design/rca8_sky130.toml")
    sweep.add_argument("--vectors", default="tests/cases/vectors.txt")
    sweep.add_argument("--count", type=int, default=40)
    sweep.add_argument("--jobs", type=int, default=2)
    sweep.add_argument("-f", "--folder", default="build/sweep")
    sweep.add_argument("-o", "--output", required=True, help="the table of simulated figures to write")
    sweep.set_defaults(run=_sweep)
    study = commands.add_parser("study", help="the sensor study's report: the model's prediction beside the sweep")
    study.add_argument("targets")
    study.add_argument("--simulated", required=True, help="the table that `solvesense sweep` wrote")
    study.add_argument("-o", "--output", required=True)
    study.set_defaults(run=_study)
    table = commands.add_parser("margins", help="print t_req - t_comp a vector of two trial runs as a table")
    table.add_argument("first", help="vectors.tsv of the first run")
    table.add_argument("second", help="vectors.tsv of the second run")
    table.set_defaults(run=_margins)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (BandError, DesignError, KitError, LayoutError, SizeError, SpiceError, MeasureError,
            VectorError) as error:
        print(f"solvesense: {error}", file=sys.stderr)
        return 2
    return 0
