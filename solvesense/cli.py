import argparse
import sys
from pathlib import Path

from .band import BandError
from .design import DesignError, load_design
from .kits import KitError
from .layout.devices import LayoutError
from .measure import MeasureError, print_figures
from .refine import RefineError
from .size import SizeError
from .spice import SpiceError
from .vectors import VectorError
from .wiring import WiringError


def _netlist(args):
    from .netlist import write_netlist
    design = load_design(args.design)
    write_netlist(design, Path(args.output))


def _layout(args):
    from .layout import cdet, rca8
    design = load_design(args.design)
    generator = rca8 if design["cell"] == "rca8" else cdet
    generator.generate(design, Path(args.folder))


def _wiring(args):
    from .wiring import extract, from_extraction, write_view
    if args.extracted:
        caps, source = from_extraction(args.extracted), f"the extraction {args.extracted}"
        command = f"python -m solvesense wiring {args.design} --extracted {args.extracted} -o {args.output}"
    else:
        caps = extract(args.design, Path(args.folder))
        source = f"`signoff extract` of the layout that `solvesense layout` draws for {args.design}"
        command = f"python -m solvesense wiring {args.design} -o {args.output}"
    write_view(caps, Path(args.output), command, source)
    print(f"{len(caps)} capacitors, {sum(caps.values()):.2f} fF, written to {args.output}")


def _fidelity(args):
    from .fidelity import check
    lines, failures = check(args.design, args.load, args.view, Path(args.signed), Path(args.folder), args.sequence,
                            args.vectors, Path.cwd())
    print("\n".join(lines))
    for failure in failures:
        print(f"fidelity: {failure}", file=sys.stderr)
    print("fidelity: FAIL" if failures else "fidelity: PASS")
    if failures:
        raise SystemExit(1)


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
    figures = trial(args.design, args.load, args.vectors, args.corner, args.count, Path(args.folder), args.wiring,
                    args.load_netlist)
    print_figures(figures)


def _handshake(args):
    from .measure.handshake import trial
    print_figures(trial(args.design, args.load, args.sequence, args.corner, Path(args.folder), args.launch,
                        args.wiring, args.load_netlist))


def _startup(args):
    from .measure.startup import trial
    print_figures(trial(args.design, args.load, args.vectors, args.corner, Path(args.folder), args.wiring,
                        args.load_netlist))


def _ripple(args):
    from .ripple import run
    result = run(args.load, args.corner, Path(args.folder), netlist=args.netlist)
    for supply, row in result["rows"]:
        print(f"supply {supply:g} V: " + " ".join(f"{key} = {value:.4g}" for key, value in row.items()))
    print(f"carry_efold_mv = {result['carry_efold_mv']:.4g}")
    print(f"supply_cap_ff = {result['supply_cap_ff']:.4g}")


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


def _table1(args):
    from .table1 import report, run
    study = run(args.design, args.paper, Path(args.folder), args.jobs)
    command = f"python -m solvesense table1 {args.design} --paper {args.paper} -f {args.folder} -o {args.output}"
    if args.jobs != 2:
        command += f" --jobs {args.jobs}"
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(report(study, command) + "\n")


def _size(args):
    from .size import read_limits, read_targets, report, size, write
    from .size import around
    targets = read_targets(args.targets)
    limits = read_limits(args.limits or targets["limits"])
    result = around(targets, limits, load_design(args.design)) if args.design else size(targets, limits)
    print(report(result))
    if args.signed or args.design:
        from .request import predict, report_lines, signed_figures
        from .wiring import read_view
        predicted = predict(result["design"], read_view(targets["wiring_view"]), targets)
        print("\n".join(report_lines(predicted, signed_figures(args.signed) if args.signed else None)))
    command = f"python -m solvesense size {args.targets}"
    if args.design:
        command += f" --design {args.design}"
    if args.output:
        write(result, args.output, command, targets)


def _refine(args):
    from .refine import SIMULATIONS_PER_TRIAL, best, milestones, refine, write_design
    command = (f"python -m solvesense refine {args.targets} --optimiser {args.optimiser} --budget {args.budget} "
               f"--seed {args.seed} --workers {args.workers} --count {args.count} -o {args.output}")
    if args.design:
        command += f" --design {args.design}"
    trials = refine(args.targets, args.optimiser, args.budget, args.seed, args.workers, Path(args.folder), args.load,
                    args.vectors, args.count, args.journal, design=args.design)
    print("trial | least margin | limiting row | sensor_penalty | cycle_ratio | saving (%) | point")
    for entry in trials.record:
        if entry.get("status") == "ran":
            peers = entry["peers"]
            print(f"{entry['trial']} | {entry['least']:+.4f} | {entry['limiting']} | {peers['sensor_penalty']:.3f} | "
                  f"{peers['cycle_ratio']:.3f} | {peers['mean_saving_pct']:.2f} | {entry['point']}")
        else:
            print(f"{entry['trial']} | failed | {entry.get('error', '')} | | | | {entry['point']}")
    for mark, count, top, kept in milestones(trials.record, args.budget):
        shown = "none ran" if top is None else f"{top:+.4f}, winner {kept:+.4f}"
        print(f"best least margin after {mark} simulations ({count} trials of {SIMULATIONS_PER_TRIAL}): {shown}")
    print(f"core-minutes of ngspice: {trials.core_minutes:.1f}")
    winner = best(trials.record)
    write_design(trials, winner, args.output, command)
    print(f"wrote trial {winner['trial']} (least margin {winner['least']:+.4f}) to {args.output}")


def _margins(args):
    from .measure.vectors import margins, read_rows
    print("\n".join(margins(read_rows(args.first), read_rows(args.second))))


def _trial_options(command):
    command.add_argument("--wiring", help="a wiring view, or none for the bare schematic; by default the trial "
                                          "draws and extracts the design's own layout in its run folder")
    command.add_argument("--load-netlist", help="the extracted rca8 (default build/<kit>/extracted/rca8.spice, "
                                                "which make writes), or schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="solvesense")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the SPICE netlist of cdet")
    netlist.add_argument("design")
    netlist.add_argument("-o", "--output", required=True)
    netlist.set_defaults(run=_netlist)
    layout = commands.add_parser("layout", help="generate the layout of cdet or rca8 through laygo2 and Magic")
    layout.add_argument("design")
    layout.add_argument("-f", "--folder", required=True, help="build folder; cdet.gds or rca8.gds is written there")
    layout.set_defaults(run=_layout)
    view = commands.add_parser("wiring", help="write the wiring view of a cdet design: the capacitors between its "
                                              "nets in the extraction of its layout")
    view.add_argument("design")
    view.add_argument("--extracted", help="an extracted netlist to read, in place of drawing and extracting")
    view.add_argument("-f", "--folder", default="build/wiring", help="where the layout is drawn and extracted")
    view.add_argument("-o", "--output", required=True)
    view.set_defaults(run=_wiring)
    faithful = commands.add_parser("fidelity", help="hold the trial of the committed design to the signed-off run "
                                                    "of the same build: mean Request at tt and ff handshake margin")
    faithful.add_argument("design")
    faithful.add_argument("--view", required=True, help="the committed wiring view of the design")
    faithful.add_argument("--run", dest="signed", required=True, help="the folder of `signoff run`, "
                                                                      "build/signoff/<name>")
    faithful.add_argument("--load", default="design/rca8_sky130.toml")
    faithful.add_argument("--vectors", default="tests/cases/vectors.txt")
    faithful.add_argument("--sequence", default="tests/cases/handshake.txt")
    faithful.add_argument("-f", "--folder", required=True, help="run folder of the two trials")
    faithful.set_defaults(run=_fidelity)
    sizing = commands.add_parser("size", help="size cdet from the kit's fit, the limits and the sizing targets")
    sizing.add_argument("targets", help="sizing targets, such as design/targets_sky130.toml")
    sizing.add_argument("--limits", help="limits file, in place of the one that the targets name")
    sizing.add_argument("--run", dest="signed", help="a signoff run folder, build/signoff/<name>, whose figures "
                                                     "the Request model is printed beside")
    sizing.add_argument("--design", help="a design to keep: its figures and bounds are printed, and -o writes it "
                                         "again with the wiring of the targets' view")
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
    trial = commands.add_parser("trial", help="run the vectors bench on the trial netlists (cdet's schematic with "
                                          "its layout's wiring, the extracted rca8, signoff's corner header)")
    trial.add_argument("design")
    trial.add_argument("--load", default="design/rca8_sky130.toml")
    trial.add_argument("--vectors", default="tests/cases/vectors.txt")
    trial.add_argument("--corner", default="tt")
    trial.add_argument("--count", type=int, default=200)
    trial.add_argument("-f", "--folder", required=True, help="run folder; vectors.tsv is written there")
    _trial_options(trial)
    trial.set_defaults(run=_trial)
    shake = commands.add_parser("handshake", help="run the handshake bench on the trial netlists")
    shake.add_argument("design")
    shake.add_argument("--load", default="design/rca8_sky130.toml")
    shake.add_argument("--sequence", default="tests/cases/handshake.txt")
    shake.add_argument("--corner", default="tt")
    shake.add_argument("--launch", type=float, help="least launch delay in ns, in place of the design's")
    shake.add_argument("-f", "--folder", required=True, help="run folder; handshake.tsv is written there")
    _trial_options(shake)
    shake.set_defaults(run=_handshake)
    start = commands.add_parser("startup", help="run the startup bench on the trial netlists")
    start.add_argument("design")
    start.add_argument("--load", default="design/rca8_sky130.toml")
    start.add_argument("--vectors", default="tests/cases/vectors.txt")
    start.add_argument("--corner", default="tt")
    start.add_argument("-f", "--folder", required=True, help="run folder; startup.tsv is written there")
    _trial_options(start)
    start.set_defaults(run=_startup)
    ripple = commands.add_parser("ripple", help="the adder's current over its full ripple and at rest, and the "
                                                "drop of its supply that e-folds its carry, for the sensor study")
    ripple.add_argument("load", help="the rca8 design file")
    ripple.add_argument("--corner", default="tt")
    ripple.add_argument("--netlist", help="an extracted rca8, such as `signoff extract` writes, in place of the "
                                          "schematic")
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
    tune = commands.add_parser("refine", help="refine the analytic sizing by schematic trials under optuna's TPE or "
                                              "scipy's differential evolution, against every row")
    tune.add_argument("targets")
    tune.add_argument("--optimiser", required=True, choices=("tpe", "de"))
    tune.add_argument("--budget", type=int, default=200, help="ngspice bench runs; each trial runs six")
    tune.add_argument("--seed", type=int, default=1)
    tune.add_argument("--workers", type=int, default=2, help="bench runs at once, one ngspice thread each")
    tune.add_argument("--load", default="design/rca8_sky130.toml")
    tune.add_argument("--vectors", default="tests/cases/vectors.txt")
    tune.add_argument("--count", type=int, default=40, help="vectors of the draw in each trial's vectors run")
    tune.add_argument("--journal", help="optuna's journal file; default journal.log in the run folder")
    tune.add_argument("--design", help="the design to start from, its first trial (such as the committed one); "
                                       "by default the analytic sizing of the targets")
    tune.add_argument("-f", "--folder", default="build/refine")
    tune.add_argument("-o", "--output", required=True, help="the design file of the winning trial")
    tune.set_defaults(run=_refine)
    paper = commands.add_parser("table1", help="Table I of the paper beside the model and the schematic, "
                                               "over Ccouple and Cload")
    paper.add_argument("design")
    paper.add_argument("--paper", required=True, help="the paper's table, tests/fixtures/table1_paper.tsv")
    paper.add_argument("--jobs", type=int, default=2)
    paper.add_argument("-f", "--folder", required=True, help="build folder; one run folder a point")
    paper.add_argument("-o", "--output", required=True, help="the report to write")
    paper.set_defaults(run=_table1)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (BandError, DesignError, KitError, LayoutError, SizeError, SpiceError, MeasureError, RefineError,
            VectorError, WiringError) as error:
        print(f"solvesense: {error}", file=sys.stderr)
        return 2
    return 0
