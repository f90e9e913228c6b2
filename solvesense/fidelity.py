"""The fidelity check: the trial of the committed design against the signed-off run of the same build.

A trial is the schematic of cdet with its layout's wiring, the extracted rca8 and signoff's corner header. The
check holds it to the run of `signoff run` whose report lies in build/signoff/<name>: the mean Request of the first
COUNT vectors at tt within REQUEST_PCT, and the handshake margin at ff within MARGIN_NS. Every figure is read from
that run; a missing or garbled one fails the check.
"""

import csv
import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice, wiring
from .design import load_design
from .measure import MeasureError
from .measure.vectors import read_rows

COUNT = 40
REQUEST_PCT = 1.0
MARGIN_NS = 5.0
VECTORS = "spec/vectors/tt/vectors.tsv"
VALUES = "spec/values.csv"
HEADERS = {"tt": "spec/vectors/tt/header.spice", "ff": "spec/handshake/ff/header.spice"}
EXTRACTED = "netlists/cdet.spice"


class FidelityError(MeasureError):
    pass


# THE SIGNED-OFF RUN

def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_run(folder, root, layouts):
    """The figures of a signoff run folder: the mean Request of the first COUNT vectors at tt, the handshake margin
    at ff, the corner headers and the extracted cdet's capacitors. The report's hashes of the layouts must be those
    of the files in root, so that the run is of this build."""
    folder, root = Path(folder), Path(root)
    try:
        report = json.loads((folder / "report.json").read_text())
    except OSError as error:
        raise FidelityError(f"no signoff report in {folder}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FidelityError(f"{folder / 'report.json'} is not JSON: {error}") from None
    inputs = report.get("inputs") if isinstance(report, dict) else None
    if not isinstance(inputs, dict):
        raise FidelityError(f"{folder / 'report.json'} lists no inputs")
    for layout in layouts:
        if layout not in inputs:
            raise FidelityError(f"the signoff report names no input {layout}")
        if not (root / layout).is_file() or inputs[layout] != _sha256(root / layout):
            raise FidelityError(f"the signoff report is of another {layout} than the one built")

    rows = read_rows(folder / VECTORS)
    if len(rows) < COUNT:
        raise FidelityError(f"{folder / VECTORS} holds {len(rows)} vectors, fewer than {COUNT}")
    requests = [t_req for _, t_req in rows[:COUNT]]
    if any(t_req is None for t_req in requests):
        raise FidelityError(f"{folder / VECTORS}: a vector of the first {COUNT} has no Request")

    margin = None
    try:
        with open(folder / VALUES, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise FidelityError(f"cannot read {folder / VALUES}: {error.strerror}") from None
    for row in table:
        if row.get("row") == "handshake_margin" and row.get("where") == "ff":
            try:
                margin = float(row["value"])
            except (TypeError, ValueError):
                raise FidelityError(f"{folder / VALUES}: handshake_margin at ff is not a number "
                                    f"({row.get('value')!r})") from None
    if margin is None:
        raise FidelityError(f"{folder / VALUES} holds no handshake_margin at ff")

    headers = {}
    for corner, path in HEADERS.items():
        try:
            headers[corner] = (folder / path).read_text()
        except OSError as error:
            raise FidelityError(f"cannot read {folder / path}: {error.strerror}") from None
    return {"mean_request_ns": sum(requests) / COUNT, "ff_margin_ns": margin, "headers": headers,
            "caps": wiring.from_extraction(folder / EXTRACTED)}


# TOLERANCES

def request_check(trial_ns, signed_ns):
    """The trial's mean Request against the run's: its deviation in % and whether it lies within REQUEST_PCT."""
    if not signed_ns > 0:
        raise FidelityError(f"the signed-off mean Request is not positive ({signed_ns!r})")
    deviation = 100 * (trial_ns - signed_ns) / signed_ns
    return deviation, abs(deviation) <= REQUEST_PCT


def margin_check(trial_ns, signed_ns):
    """The trial's ff handshake margin against the run's: the difference in ns and whether it is within MARGIN_NS."""
    difference = trial_ns - signed_ns
    return difference, abs(difference) <= MARGIN_NS


# THE CHECK

def check(design_path, load_path, view_path, run_folder, folder, sequence, vectors_path, root):
    """Lines of the check's report and the list of failures."""
    from .measure import handshake, vectors as bench
    design = load_design(design_path)
    kit = design["kit"]
    layouts = [f"build/{kit['name']}/cdet.gds", f"build/{kit['name']}/rca8.gds"]
    signed = read_run(run_folder, root, layouts)
    view = wiring.read_view(view_path)
    lines, failures = [], []

    stale = wiring.compare(view, signed["caps"])
    lines.append(f"wiring view: {len(view)} capacitors, {sum(view.values()):.2f} fF; the run's extraction "
                 f"{sum(signed['caps'].values()):.2f} fF; {len(stale)} pairs differ")
    if stale:
        (first, second), mine, theirs = stale[0]
        failures.append(f"the wiring view {view_path} is not the extraction of the signed-off layout ({len(stale)} "
                        f"pairs differ, such as {first} {second}: {mine:.4g} against {theirs:.4g} fF)")
    for corner, text in signed["headers"].items():
        own = spice.corner_header(kit, spice.read_corner(kit, corner))
        same = own == text
        lines.append(f"corner header {corner}: {'as signoff wrote it' if same else 'differs from signoff'}")
        if not same:
            failures.append(f"the trial's model header at {corner} is not the one that signoff wrote")

    folder = Path(folder)
    with ThreadPoolExecutor(2) as pool:
        tt = pool.submit(bench.trial, design_path, load_path, vectors_path, "tt", COUNT, folder / "vectors_tt",
                         view)
        # the first argument after the corner's folder is the launch delay, which stays the design's
        ff = pool.submit(handshake.trial, design_path, load_path, sequence, "ff", folder / "handshake_ff",
                         None, view)
        ff = ff.result()
        tt.result()
    requests = [t_req for _, t_req in read_rows(folder / "vectors_tt/vectors.tsv")]
    if len(requests) != COUNT or any(t_req is None for t_req in requests):
        raise FidelityError(f"the trial gave {len(requests)} vectors, or a vector without a Request")
    trial_mean = sum(requests) / COUNT
    deviation, within = request_check(trial_mean, signed["mean_request_ns"])
    lines.append(f"mean Request of the first {COUNT} vectors at tt: trial {trial_mean:.1f} ns, signoff "
                 f"{signed['mean_request_ns']:.1f} ns, {deviation:+.3f} % (within {REQUEST_PCT:g} %: "
                 f"{'yes' if within else 'no'})")
    if not within:
        failures.append(f"the trial's mean Request is {deviation:+.3f} % off signoff's")
    difference, within = margin_check(ff["min_margin_ns"], signed["ff_margin_ns"])
    lines.append(f"handshake margin at ff: trial {ff['min_margin_ns']:.1f} ns, signoff {signed['ff_margin_ns']:.1f} "
                 f"ns, {difference:+.1f} ns (within {MARGIN_NS:g} ns: {'yes' if within else 'no'})")
    if not within:
        failures.append(f"the trial's ff handshake margin is {difference:+.1f} ns off signoff's")
    return lines, failures
