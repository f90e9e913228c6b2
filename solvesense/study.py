"""The sensor's width against the amplifier's gain: schematic trials and the model beside them."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import physics, size
from .design import load_design
from .measure import MeasureError

COLUMNS = ["design", "fingers", "launch_ns", "sensor_penalty", "after_settle_pct", "correlation", "mean_saving_pct",
           "cycle_ratio", "vlog_drop_mv", "ff_margin_ns", "ff_full_carry_ns"]
ROOT = Path(__file__).resolve().parents[1]


def with_fingers(text, fingers):
    """A design file's text with its sensor at another finger count."""
    result, count = re.subn(r"(\[mos\.sensor\][^\[]*?^nf = )\d+", rf"\g<1>{fingers}", text, flags=re.M | re.S)
    if count != 1:
        raise MeasureError("the design file gives no sensor finger count")
    return result


def sweep(designs, fingers, load, vectors, count, folder, jobs):
    """Rows of COLUMNS, one a design file and finger count, in the order given."""
    from .measure import handshake, vectors as bench
    folder = Path(folder)
    cases = []
    for design in designs:
        text = Path(design).read_text()
        for count_f in fingers:
            case = folder / f"{Path(design).stem}_f{count_f}"
            case.mkdir(parents=True, exist_ok=True)
            (case / "cdet.toml").write_text(with_fingers(text, count_f))
            cases.append((str(design), count_f, case))

    def vectors_run(case):
        return bench.trial(case / "cdet.toml", load, vectors, "tt", count, case / "tt")

    def handshake_run(case):
        return handshake.trial(case / "cdet.toml", load, "tests/cases/handshake.txt", "ff", case / "ff")

    with ThreadPoolExecutor(jobs) as pool:
        tt = [pool.submit(vectors_run, case) for _, _, case in cases]
        ff = [pool.submit(handshake_run, case) for _, _, case in cases]
        rows = []
        for (design, count_f, _), at_tt, at_ff in zip(cases, tt, ff):
            figures, shake = at_tt.result(), at_ff.result()
            rows.append({"design": design, "fingers": count_f, "launch_ns": figures["launch_min_ns"],
                         **{key: figures[key] for key in COLUMNS[3:9]},
                         "ff_margin_ns": shake["min_margin_ns"], "ff_full_carry_ns": shake["full_carry_ns"]})
    return rows


def write_rows(path, rows, command):
    lines = [f"# Written by `{command}`", "\t".join(COLUMNS)]
    for row in rows:
        lines.append("\t".join(str(row[key]) if key in ("design", "fingers") else f"{row[key]:.6g}"
                               for key in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_rows(path):
    """The command that wrote a sweep table, and its rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"sensor sweep {path} not found")
    text = path.read_text()
    written = re.match(r"# Written by `([^`]+)`\n", text)
    if not written:
        raise MeasureError(f"{path}: the first line does not name the command that wrote it")
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split("\t") != COLUMNS:
        raise MeasureError(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split("\t")
        if len(cells) != len(COLUMNS):
            raise MeasureError(f"{path}: row {number} has {len(cells)} columns, not {len(COLUMNS)}")
        row = {"design": cells[0]}
        try:
            row["fingers"] = int(cells[1])
            for key, cell in zip(COLUMNS[2:], cells[2:]):
                row[key] = float(cell)
        except ValueError:
            raise MeasureError(f"{path}: row {number} holds a value that is not a number") from None
        if row["fingers"] < 1 or not all(math.isfinite(row[key]) for key in COLUMNS[2:]):
            raise MeasureError(f"{path}: row {number} holds a finger count below 1 or a value that is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return written.group(1), rows


def report(targets, rows, command, sweep_command):
    """Markdown: the model's sensor figures at tt beside the simulated ones, a row a design and finger count."""
    kit = targets["kit"]
    logic_ff = targets["trigger"]["logic_ns"].get("ff")
    if not logic_ff:
        raise MeasureError("the targets give no logic_ns at ff for the ff penalty")
    margin = targets["amplifier"]["gain_margin_db"]
    lines = [
        "# The sensor's cost on SKY130",
        "",
        f"Written by `{command}`; edit the sweep or the targets, not this file. The simulated columns are the runs of "
        f"`{sweep_command}` on the schematics of cdet and rca8: the vectors trial at tt over the first vectors of the "
        "draw with the four full ripples, and the handshake sequence at ff at the design's least launch delay. The "
        "predicted columns are the model of `solvesense size` at tt, from the kit's fit and the adder's current "
        "([load] of the targets); the kit's fit is at tt only, so ff has no prediction. The ff penalty is the "
        "handshake's full carry over logic_ns at ff, the adder's ideal-supply carry. The report gates nothing.",
        "",
    ]
    by_design = {}
    for row in rows:
        by_design.setdefault(row["design"], []).append(row)
    for name, group in by_design.items():
        path = Path(name) if Path(name).is_absolute() else ROOT / name
        design = load_design(path)
        mos = design["mos"]
        gain = physics.amplifier_band(design)["gain_db"]
        amp = ", ".join(f"{role} {mos[role]['nf']} x {mos[role]['w']:g}/{mos[role]['l']:g}"
                        for role in ("mp1", "mn1", "mp2", "mn2"))
        lines += [
            f"## {name}",
            "",
            f"Amplifier {amp}, {gain:.2f} dB predicted ({gain - margin:.2f} dB after the {margin:g} dB margin); "
            f"{'bypass' if 'mbypass' in mos else 'no bypass'}, {'bleeder' if 'mbleed' in mos else 'no bleeder'}; "
            f"Cmono {design['cap']['cmono']['w']:g} um.",
            "",
            "| fingers | launch delay (ns) | dip predicted (mV) | gain asked (dB) | penalty predicted | penalty at tt | "
            "after settle (%) | correlation | saving (%) | cycle_ratio | VLOG drop at tt (mV) | ff margin (ns) | "
            "ff penalty |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in sorted(group, key=lambda item: item["fingers"]):
            model = size.sensor_cost(kit, mos, targets, row["fingers"])
            lines.append(
                f"| {row['fingers']} | {row['launch_ns']:g} | {model['dip_mv']:.1f} | {model['gain_asked_db']:.2f} | "
                f"{model['penalty']:.3f} | {row['sensor_penalty']:.3f} | {row['after_settle_pct']:.1f} | {row['correlation']:.3f} | "
                f"{row['mean_saving_pct']:.2f} | {row['cycle_ratio']:.3f} | {row['vlog_drop_mv']:.1f} | "
                f"{row['ff_margin_ns']:.1f} | {row['ff_full_carry_ns'] / logic_ff:.3f} |")
        lines.append("")
    return "\n".join(lines)
