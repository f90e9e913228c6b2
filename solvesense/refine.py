"""Refinement of the analytic sizing by batch ngspice on the schematics, under optuna's TPE or scipy's DE."""

import dataclasses
import json
import math
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import size, wiring
from .kits import KitError
from .layout.devices import LayoutError
from .measure import MeasureError

OPTIMISERS = ("tpe", "de")
MILESTONES = (50, 100, 200)
BENCHES = ("ac", "iq", "handshake_tt", "handshake_ff", "vectors", "startup")
SIMULATIONS_PER_TRIAL = len(BENCHES)

# LEVERS
# name: the key of the [refine] table that holds its range or choices
LEVERS = ("amplifier", "sensor_nf", "recovery", "mres_nf", "mzero_l", "idle_request_ns", "delay_tt_ns",
          "delay_ff_ns", "width_tt_ns", "width_ff_ns", "launch_min_ns", "bleed_nf", "pair_divider", "release_nf",
          "hold_nf")
# R36: the devices of the release chain (the inverter after Cmono, the NOR's pull-up and the output buffer), whose
# fingers release_nf multiplies, and the hold device mnor_nb, whose fingers hold_nf gives
RELEASE = ("minv_p", "minv_n", "mnor_pa", "mnor_pb", "mbuf1_p", "mbuf1_n", "mbuf2_p", "mbuf2_n")
RECOVERY = ("bleeder", "bypass")


class RefineError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Lever:
    name: str
    values: tuple

    def index(self, value):
        for number, own in enumerate(self.values):
            if own == value or (isinstance(own, float) and not isinstance(value, str)
                                and abs(own - value) < 1e-9):
                return number
        raise RefineError(f"refine: the starting design's {self.name} ({value!r}) is not among the lever's values")


def _lever(name, table):
    if not isinstance(table, dict):
        raise RefineError(f"targets: [refine] {name} must be a table with choices, or low, high and step")
    if "choices" in table:
        choices = table["choices"]
        if not isinstance(choices, list) or not choices or len(set(choices)) != len(choices):
            raise RefineError(f"targets: [refine] {name} must list distinct choices")
        return Lever(name, tuple(choices))
    numbers = []
    for key in ("low", "high", "step"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RefineError(f"targets: [refine] {name} {key} must be a number ({value!r})")
        numbers.append(value)
    low, high, step = numbers
    if step <= 0 or high < low:
        raise RefineError(f"targets: [refine] {name} needs a positive step and low <= high")
    count = round((high - low) / step)
    if abs(low + count * step - high) > 1e-6 * max(1.0, abs(high)):
        raise RefineError(f"targets: [refine] {name}: high is not low plus whole steps")
    whole = all(isinstance(value, int) for value in numbers)
    values = tuple(low + k * step if whole else round(low + k * step, 6) for k in range(count + 1))
    return Lever(name, values)


def read_levers(targets, ranked):
    """The levers of the [refine] table, each checked against the kit's bins and the sizing's candidates."""
    data = size._read_toml(targets["path"], "targets file").get("refine")
    if not isinstance(data, dict):
        raise RefineError("targets: no [refine] table")
    levers = []
    for name in LEVERS:
        if name not in data:
            raise RefineError(f"targets: [refine] gives no {name}")
        levers.append(_lever(name, data[name]))
    unknown = set(data) - set(LEVERS) - {"bypass", "population"}
    if unknown:
        raise RefineError(f"targets: [refine] has unknown keys {', '.join(sorted(unknown))}")
    kit = targets["kit"]
    by_name = {lever.name: lever for lever in levers}
    pmos = kit["device"]["pmos"]

    def within(name, low, high, unit=""):
        for value in by_name[name].values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise RefineError(f"targets: [refine] {name} value {value!r} lies outside {low:g} to {high:g}{unit}")

    within("amplifier", 0, len(ranked) - 1,
           f", the starting amplifier and {len(ranked) - 1} other candidates of the sizing")
    within("sensor_nf", 1, math.inf)
    within("mres_nf", 1, math.inf)
    within("mzero_l", pmos["l_min"], pmos["l_max"], " um, the kit's PMOS lengths")
    for name in ("bleed_nf", "pair_divider", "release_nf", "hold_nf"):
        for value in by_name[name].values:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RefineError(f"targets: [refine] {name} values must be whole numbers of at least 1 ({value!r})")
    grid = kit["grid_um"]
    for value in by_name["mzero_l"].values:
        if abs(value / grid - round(value / grid)) > 1e-6:
            raise RefineError(f"targets: [refine] mzero_l value {value:g} um is off the kit's {grid:g} um grid")
    for name in ("idle_request_ns", "delay_tt_ns", "delay_ff_ns", "width_tt_ns", "width_ff_ns", "launch_min_ns"):
        within(name, 0 if name.startswith("delay") else 1e-9, math.inf, " ns")
    for value in by_name["recovery"].values:
        if value not in RECOVERY:
            raise RefineError(f"targets: [refine] recovery choices are {' and '.join(RECOVERY)}, not {value!r}")
    if "bypass" in by_name["recovery"].values and not isinstance(data.get("bypass"), dict):
        raise RefineError("targets: [refine] recovery offers the bypass, but [refine.bypass] gives no size")
    if "bleeder" in by_name["recovery"].values and "mbleed" not in targets["mos"]:
        raise RefineError("targets: [refine] recovery offers the bleeder, but [mos.mbleed] gives no size")
    population = data.get("population", 10)
    if isinstance(population, bool) or not isinstance(population, int) or population < 5:
        raise RefineError("targets: [refine] population must be a whole number of at least 5")
    return levers, {"bypass": data.get("bypass"), "population": population}


# TRIAL DESIGNS
def base(targets, limits, design_path=None):
    """The starting design and its point on the levers: the given design (the committed one), or the analytic
    sizing where none is given. Either way the amplifier lever indexes the sizing's candidates around it, its
    own amplifier first."""
    from .design import load_design
    if design_path is None:
        result = size.size(targets, limits)
        result["ranked"] = size.around(targets, limits, result["design"])["ranked"]
    else:
        result = size.around(targets, limits, load_design(design_path))
    design = result["design"]
    mos = design["mos"]
    point = {
        "amplifier": 0,
        "sensor_nf": mos["sensor"]["nf"],
        "recovery": "bypass" if "mbypass" in mos else "bleeder",
        "mres_nf": mos["mres"]["nf"],
        "mzero_l": mos["mzero"]["l"],
        "idle_request_ns": targets["monostable"]["idle_request_ns"],
        "delay_tt_ns": design["trigger"]["delay_ns"]["tt"],
        "delay_ff_ns": design["trigger"]["delay_ns"]["ff"],
        "width_tt_ns": design["trigger"]["width_ns"]["tt"],
        "width_ff_ns": design["trigger"]["width_ns"]["ff"],
        "launch_min_ns": design["trigger"]["launch_min_ns"],
        "bleed_nf": mos["mbleed"]["nf"] if "mbleed" in mos else 1,
        "pair_divider": divider(mos),
        "release_nf": 1,
        "hold_nf": mos["mnor_nb"]["nf"],
    }
    return result, point


def divider(mos):
    """The pair divider of an amplifier: the inverter's total PMOS width over the diode pair's."""
    return round(mos["mp2"]["w"] * mos["mp2"]["nf"] / (mos["mp1"]["w"] * mos["mp1"]["nf"]))


def trial_design(targets, limits, analytic, extra, point, wiring=None):
    """The design of a point on the levers, with the figures of the sizing's arithmetic for it.

    wiring is the sizing model's [wiring] table of the point's own layout; without it, the analytic design's.
    """
    kit = targets["kit"]
    design = analytic["design"]
    mos = {role: dict(entry) for role, entry in design["mos"].items()}
    mos.update({role: dict(entry) for role, entry in analytic["ranked"][point["amplifier"]].items()})
    grid = kit["grid_um"]
    # the given amplifier at its own divider keeps its pair, whose widths may be trimmed off the plain division
    # to put the pair's point on the trip point
    given_pair = point["amplifier"] == 0 and point["pair_divider"] == divider(design["mos"])
    for pair, inverter, kind in (("mp1", "mp2", "pmos"), ("mn1", "mn2", "nmos")):
        if given_pair:
            mos[pair] = dict(design["mos"][pair])
            continue
        total = mos[inverter]["w"] * mos[inverter]["nf"] / point["pair_divider"]
        device = size._pair_device(total, mos[inverter]["w"], grid)
        if device is None or device["w"] < kit["device"][kind]["w_min"]:
            raise size.SizeError(f"{inverter} divided by {point['pair_divider']} is no legal pair device")
        mos[pair] = {"w": device["w"], "l": mos[inverter]["l"], "nf": device["nf"]}
    mos["sensor"]["nf"] = point["sensor_nf"]
    mos["mres"]["nf"] = point["mres_nf"]
    mos["mzero"]["l"] = point["mzero_l"]
    for role in RELEASE:
        mos[role]["nf"] = targets["mos"][role]["nf"] * point["release_nf"]
    mos["mnor_nb"]["nf"] = point["hold_nf"]
    if point["recovery"] == "bypass":
        mos.pop("mbleed", None)
        mos["mbypass"] = {key: extra["bypass"][key] for key in ("w", "l", "nf")}
    else:
        mos.pop("mbypass", None)
        mos["mbleed"] = dict(targets["mos"]["mbleed"], nf=point["bleed_nf"])
    own = dict(targets, monostable=dict(targets["monostable"], idle_request_ns=point["idle_request_ns"]))
    logic = targets["trigger"]["logic_ns"]
    trigger = {
        "width_ns": dict(design["trigger"]["width_ns"], tt=point["width_tt_ns"], ff=point["width_ff_ns"]),
        # ss is not refined; its delay follows the typical one as a delay line of the logic's gates would
        "delay_ns": dict(design["trigger"]["delay_ns"], tt=point["delay_tt_ns"], ff=point["delay_ff_ns"],
                         ss=round(point["delay_tt_ns"] * logic["ss"] / logic["tt"] / size.DELAY_GRID_NS)
                         * size.DELAY_GRID_NS),
        "launch_min_ns": point["launch_min_ns"],
    }
    wiring = design["wiring"] if wiring is None else wiring
    caps = {role: dict(entry) for role, entry in design["cap"].items()}
    figures = size.amplifier_figures(size._design(kit, mos, caps, trigger, wiring), limits, own)
    mono = size.monostable(kit, mos, figures["amp_out_v"], own)
    caps["cmono"] = {"w": mono["side_um"], "l": mono["side_um"]}
    built = size._design(kit, mos, caps, trigger, wiring)
    return built, figures, size.width_spread(kit, mos, figures, mono, own)


# MARGINS
def _over(value, limit, sense):
    return (value - limit) / abs(limit) if sense == "min" else (limit - value) / abs(limit)


def margins(figures, spread, amplifier, limits):
    """Each row's margin over its limit (positive where met). Rows with a zero limit take the corner's full carry
    as their scale, and the mismatch rows come from the sizing's arithmetic for the point."""
    tt, ff = figures["handshake_tt"], figures["handshake_ff"]
    vectors, ac = figures["vectors"], figures["ac"]
    rows = {
        "request_after_settle": _over(vectors["after_settle_pct"], limits["request_after_settle"], "min"),
        "width_correlation": _over(vectors["correlation"], limits["width_correlation"], "min"),
        "mean_delay_saving": _over(vectors["mean_saving_pct"], limits["mean_delay_saving"], "min"),
        "amp_gain": _over(ac["gain_db"], limits["amp_gain"], "min"),
        "quiescent": _over(figures["iq"]["iq_na"], limits["quiescent"], "max"),
        "startup": _over(figures["startup"]["valid_after_us"], limits["startup"], "max"),
        "handshake_margin_tt": tt["min_margin_ns"] / tt["full_carry_ns"],
        "handshake_margin_ff": ff["min_margin_ns"] / ff["full_carry_ns"],
    }
    # a pass or fail row: each pulse error costs a whole limit, and none leaves the row out of the least
    for corner, shake in (("tt", tt), ("ff", ff)):
        if shake["pulse_errors"]:
            rows[f"one_pulse_{corner}"] = -float(shake["pulse_errors"])
    for row, ratio in (("model_gain", ac["gain_model_ratio"]), ("model_bandwidth", ac["bw_model_ratio"])):
        low, high = limits[row]
        rows[row] = min(_over(ratio, low, "min"), _over(ratio, high, "max"))
    # the room of the closed amp_out after its 3 sigma, over half the gain window
    half = 500 * (amplifier["window_high_v"] - amplifier["window_low_v"])
    rows["amp_gain_mismatch"] = amplifier["offset_margin_mv"] / half if half > 0 else -math.inf
    rows["handshake_margin_mismatch"] = (tt["min_margin_ns"] - spread["margin_needed_ns"]) / tt["full_carry_ns"]
    for row, value in rows.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"row {row} has no margin ({value!r})")
    return rows


def least(rows):
    """The row of least margin and that margin; the first of equal rows."""
    row = min(rows, key=lambda name: rows[name])
    return row, rows[row]


def read_limits(path):
    """The limits that the refinement weighs, by row; a range for the model rows."""
    data = size._read_toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    limits = {}
    for name in ("request_after_settle", "width_correlation", "mean_delay_saving", "amp_gain", "quiescent",
                 "startup", "model_gain", "model_bandwidth"):
        row = rows.get(name)
        if row is None:
            raise RefineError(f"{path}: no row '{name}' in the specification")
        bounds = [row.get(key) for key in ("min", "max") if key in row]
        if not bounds or any(isinstance(value, bool) or not isinstance(value, (int, float)) or value == 0
                             for value in bounds):
            raise RefineError(f"{path}: row '{name}' has no non-zero numeric limit")
        limits[name] = tuple(bounds) if name.startswith("model_") else bounds[0]
    if len(limits["model_gain"]) != 2 or len(limits["model_bandwidth"]) != 2:
        raise RefineError(f"{path}: the model rows need both a min and a max")
    return limits


# BENCHES
def _deck(design_path, folder, name, wiring):
    """A bench deck of benches/ run at tt on cdet's schematic with the wiring's capacitors; returns the design and
    ngspice's output."""
    from .design import load_design
    from .netlist import write_netlist
    from . import spice
    design = load_design(design_path)
    folder.mkdir(parents=True, exist_ok=True)
    write_netlist(design, folder / "cdet.spice", wiring)
    header = spice.trial_header(design["kit"], [folder / "cdet.spice"], "tt")
    deck = (Path(__file__).resolve().parents[1] / "benches" / name).read_text().split("\n", 1)
    return design, spice.run(deck[0] + "\n" + header + deck[1], folder, name)


def _ac(design_path, folder, wiring):
    from .band import band
    from .measure import read_columns
    from .measure.ac import model_ratios
    from .physics import amplifier_band
    design, _ = _deck(design_path, folder, "ac.sp", wiring)
    rows = read_columns(folder / "ac.txt", 2)
    figures = band([row[0] for row in rows], [row[1] for row in rows])
    # the trial carries its layout's wiring, and the design file its model table, as the signed-off ac bench
    figures.update(model_ratios(figures, amplifier_band(design)))
    return figures


def _iq(design_path, folder, wiring):
    import re
    _, output = _deck(design_path, folder, "iq.sp", wiring)
    found = re.search(r"^iq_na = (\S+)", output, re.M)
    if not found:
        raise MeasureError(f"{folder / 'iq.sp'} printed no iq_na")
    return {"iq_na": float(found.group(1))}


def bench_runs(design_path, load, vectors, count, folder, wiring):
    """The six bench runs of a trial, each a callable with its own run folder; all carry the trial's wiring."""
    from .measure import handshake, startup, vectors as draw
    sequence = Path(__file__).resolve().parents[1] / "tests/cases/handshake.txt"
    return {
        "ac": lambda: _ac(design_path, folder / "ac", wiring),
        "iq": lambda: _iq(design_path, folder / "iq", wiring),
        "handshake_tt": lambda: handshake.trial(design_path, load, sequence, "tt", folder / "handshake_tt",
                                                wiring=wiring),
        "handshake_ff": lambda: handshake.trial(design_path, load, sequence, "ff", folder / "handshake_ff",
                                                wiring=wiring),
        "vectors": lambda: draw.trial(design_path, load, vectors, "tt", count, folder / "vectors", wiring=wiring),
        "startup": lambda: startup.trial(design_path, load, vectors, "tt", folder / "startup", wiring=wiring),
    }


class Trials:
    """Runs trials in numbered folders, W bench runs at once, and keeps their record in trials.jsonl."""

    def __init__(self, targets, analytic, extra, levers, folder, load, vectors, count, workers, runner=None,
                 resume=False, extractor=None):
        self.targets, self.analytic, self.extra, self.levers = targets, analytic, extra, levers
        self.sizing = size.read_limits(targets["limits"])
        self.limits = read_limits(targets["limits"])
        self.folder = Path(folder)
        self.load, self.vectors, self.count = load, vectors, count
        self.workers = workers
        self.runner = runner or bench_runs
        self.wiring = extractor or wiring.extract
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = self.folder / "trials.jsonl"
        self.record = []
        if resume and self.log.is_file():
            self.record = [json.loads(line) for line in self.log.read_text().splitlines() if line]
        else:
            self.log.write_text("")

    def point(self, indices):
        return {lever.name: lever.values[int(index)] for lever, index in zip(self.levers, indices)}

    def run(self, batch):
        """Results of a batch of index vectors, in order; each result holds the least margin or the failure."""
        prepared = []
        for indices in batch:
            number = len(self.record) + len(prepared)
            point = self.point(indices)
            folder = self.folder / f"trial{number:04d}"
            entry = {"trial": number, "point": point, "indices": [int(index) for index in indices]}
            try:
                design, amplifier, spread = trial_design(self.targets, self.sizing, self.analytic, self.extra,
                                                         point)
                folder.mkdir(parents=True, exist_ok=True)
                text = size.design_text({"design": design}, "solvesense refine", self.targets)
                (folder / "cdet.toml").write_text(text)
                # the trial's own layout gives its wiring, for the benches and for the sizing's arithmetic
                caps = self.wiring(folder / "cdet.toml", folder / "layout")
                entry["wiring"] = wiring.model_table(caps) if caps else None
                design, amplifier, spread = trial_design(self.targets, self.sizing, self.analytic, self.extra,
                                                         point, entry["wiring"])
                text = size.design_text({"design": design}, "solvesense refine", self.targets)
                (folder / "cdet.toml").write_text(text)
                prepared.append((entry, folder, amplifier, spread,
                                 self.runner(folder / "cdet.toml", self.load, self.vectors, self.count, folder,
                                             caps)))
            except (size.SizeError, KitError, MeasureError, LayoutError, wiring.WiringError) as error:
                entry.update(status="failed", error=str(error))
                prepared.append((entry, folder, None, None, {}))
        with ThreadPoolExecutor(self.workers) as pool:
            futures = [{name: pool.submit(self._timed, call) for name, call in runs.items()}
                       for *_, runs in prepared]
            for (entry, folder, amplifier, spread, runs), submitted in zip(prepared, futures):
                if "status" not in entry:
                    self._finish(entry, amplifier, spread, {name: future.result() for name, future in
                                                            submitted.items()})
                self.record.append(entry)
                with open(self.log, "a") as handle:
                    handle.write(json.dumps(entry) + "\n")
        return [entry for entry, *_ in prepared]

    @staticmethod
    def _timed(call):
        start = time.monotonic()
        try:
            return call(), None, time.monotonic() - start
        except Exception as error:    # a run that fails scores its trial as failed, whatever the cause
            return None, f"{type(error).__name__}: {error}", time.monotonic() - start

    def _finish(self, entry, amplifier, spread, results):
        entry["run_s"] = round(sum(seconds for *_, seconds in results.values()), 1)
        failed = [f"{name}: {error}" for name, (_, error, _) in results.items() if error]
        if failed:
            entry.update(status="failed", error="; ".join(failed))
            return
        figures = {name: value for name, (value, _, _) in results.items()}
        try:
            rows = margins(figures, spread, amplifier, self.limits)
        except (KeyError, MeasureError) as error:
            entry.update(status="failed", error=f"no margin: {error}")
            return
        row, value = least(rows)
        vectors, tt = figures["vectors"], figures["handshake_tt"]
        entry.update(status="ran", least=value, limiting=row, margins=rows, peers={
            key: vectors[key] for key in ("sensor_penalty", "cycle_ratio", "saving_ratio", "req_slope",
                                          "req_intercept_ns", "after_settle_pct", "correlation", "mean_saving_pct")
        }, figures={"gain_db": figures["ac"]["gain_db"], "iq_na": figures["iq"]["iq_na"],
                    "startup_us": figures["startup"]["valid_after_us"], "tt_margin_ns": tt["min_margin_ns"],
                    "ff_margin_ns": figures["handshake_ff"]["min_margin_ns"],
                    "needed_ns": spread["margin_needed_ns"], "trip_v": amplifier["amp_out_v"]})


# OPTIMISERS
def best(record):
    """The trial of greatest least margin among those that meet every row that the analytic design (trial 0)
    meets, the earlier of equal ones; failed trials never win. A trial that loses a met row cannot replace the
    analytic design, however much it raises its least row."""
    ran = [entry for entry in record if entry.get("status") == "ran"]
    if not ran:
        raise RefineError("refine: no trial ran to its margins")
    first = next((entry for entry in ran if entry["trial"] == 0), None)
    if first is not None:
        met = [row for row, value in first["margins"].items() if value >= 0]
        ran = [entry for entry in ran if all(entry["margins"].get(row, -math.inf) >= 0 for row in met)]
    return max(ran, key=lambda entry: (entry["least"], -entry["trial"]))


class _BudgetSpent(Exception):
    pass


def run_tpe(evaluate, levers, start, trials, seed, journal, batch):
    """Optuna's TPE in batches of ask and tell, so that a seed gives the same trials whatever the run times.

    The study lives in a journal file: a stopped run resumes from it, and runs on other machines can share it.
    """
    import optuna
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = JournalStorage(JournalFileBackend(str(journal)))
    study = optuna.create_study(study_name="refine", storage=storage, direction="maximize", load_if_exists=True,
                                sampler=optuna.samplers.TPESampler(seed=seed))
    finished = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL)
    done = len(study.get_trials(deepcopy=False, states=finished))
    if not study.trials:
        study.enqueue_trial({lever.name: index for lever, index in zip(levers, start)})
    while done < trials:
        asked = [study.ask() for _ in range(min(batch, trials - done))]
        points = [[trial.suggest_int(lever.name, 0, len(lever.values) - 1) for lever in levers] for trial in asked]
        for trial, result in zip(asked, evaluate(points)):
            if result.get("status") == "ran":
                study.tell(trial, result["least"])
            else:
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
        done += len(asked)
    return study


def run_de(evaluate, levers, start, trials, seed, population):
    """scipy's differential evolution on the levers' indices; the first member is the analytic design and each
    generation runs as one batch. It stops when the budget is spent."""
    from scipy.optimize import differential_evolution
    from scipy.stats import qmc
    size_ = min(population, trials)
    bounds = [(0, len(lever.values) - 1) for lever in levers]
    sampler = qmc.LatinHypercube(d=len(levers), rng=np.random.default_rng(seed))
    init = sampler.random(max(size_, 5)) * np.array([high for _, high in bounds])
    init = np.rint(init)
    init[0] = start
    spent = [0]

    def batch_map(function, members):
        members = list(members)
        room = trials - spent[0]
        if room <= 0:
            raise _BudgetSpent
        results = evaluate([np.rint(member).astype(int) for member in members[:room]])
        spent[0] += len(results)
        if len(results) < len(members):
            raise _BudgetSpent
        return [-result["least"] if result.get("status") == "ran" else math.inf for result in results]

    try:
        differential_evolution(lambda x: 0.0, bounds, rng=seed, init=init, maxiter=1000, tol=0, atol=0,
                               polish=False, updating="deferred", workers=batch_map,
                               integrality=[True] * len(levers))
    except _BudgetSpent:
        pass
    return spent[0]


def milestones(record, budget):
    """After each milestone of simulations that the budget reaches: the trials run, the greatest least margin of
    any trial, and the winner's (None where no trial ran)."""
    rows = []
    for mark in [mark for mark in MILESTONES if mark <= budget] or [budget]:
        within = [entry for entry in record if (entry["trial"] + 1) * SIMULATIONS_PER_TRIAL <= mark]
        ran = [entry for entry in within if entry.get("status") == "ran"]
        top = max(entry["least"] for entry in ran) if ran else None
        rows.append((mark, len(within), top, best(within)["least"] if ran else None))
    return rows


def refine(targets_path, optimiser, budget, seed, workers, folder, load, vectors, count=40, journal=None,
           runner=None, extractor=None, design=None):
    """Run a refinement; returns the Trials with their record and the best trial's design."""
    if optimiser not in OPTIMISERS:
        raise RefineError(f"refine: unknown optimiser '{optimiser}' (give {' or '.join(OPTIMISERS)})")
    if isinstance(budget, bool) or not isinstance(budget, int) or budget < SIMULATIONS_PER_TRIAL:
        raise RefineError(f"refine: a budget of {budget!r} simulations holds no trial; each trial runs "
                          f"{SIMULATIONS_PER_TRIAL} ({', '.join(BENCHES)})")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise RefineError(f"refine: workers must be at least 1 ({workers!r})")
    targets = size.read_targets(targets_path)
    read_limits(targets["limits"])
    analytic, point = base(targets, size.read_limits(targets["limits"]), design)
    levers, extra = read_levers(targets, analytic["ranked"])
    start = [lever.index(point[lever.name]) for lever in levers]
    journal = Path(journal or Path(folder) / "journal.log")
    trials = Trials(targets, analytic, extra, levers, folder, load, vectors, count, workers, runner,
                    resume=optimiser == "tpe" and journal.is_file(), extractor=extractor)
    count_trials = budget // SIMULATIONS_PER_TRIAL
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    if optimiser == "tpe":
        batch = max(1, workers // SIMULATIONS_PER_TRIAL)
        run_tpe(trials.run, levers, start, count_trials, seed, journal, batch)
    else:
        run_de(trials.run, levers, start, count_trials, seed, extra["population"])
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    trials.core_minutes = (ended.ru_utime + ended.ru_stime - began.ru_utime - began.ru_stime) / 60
    return trials


def write_design(trials, entry, path, command):
    """The design file of a trial, written whole or not at all."""
    design, _, _ = trial_design(trials.targets, trials.sizing, trials.analytic, trials.extra, entry["point"],
                                entry.get("wiring"))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(size.design_text({"design": design}, command, trials.targets))
    partial.replace(path)
