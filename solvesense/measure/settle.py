"""Settling time, Request delay and the vectors figures, from the saved waveforms of a transient."""

import math

import numpy as np

from . import MeasureError

RECOVERED = 0.1         # VLOG is back once its dip has shrunk to this share
RECOVERED_V = 1e-3      # or to this, where that is larger


def crossings(time, values, level, start, stop):
    """(time, rising) of each crossing of level in [start, stop), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 1, len(time))
    t, v = time[first:last], values[first:last]
    above = v >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        at = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if start <= at < stop:
            found.append((float(at), bool(v1 > v0)))
    return found


def value_at(time, values, at):
    """Linear interpolation of a waveform at one instant; ngspice's last point may fall a rounding short."""
    slack = 1e-9 * max(1.0, abs(at))
    if not time[0] - slack <= at <= time[-1] + slack:
        raise MeasureError(f"no waveform at {at:.6g} ns (saved from {time[0]:.6g} to {time[-1]:.6g} ns)")
    return float(np.interp(at, time, values))


def settling(time, loads, expected, edge, stop, vdd):
    """t_comp of one vector and whether every load output shows its expected level by the window's end.

    loads: waveforms of the load inverter outputs; expected: their levels (0 or 1) for this vector.
    t_comp is the last 50 % VDD crossing of any output in [edge, stop), or 0 where none crosses.
    """
    last = edge
    settled = True
    for values, level in zip(loads, expected):
        found = crossings(time, values, vdd / 2, edge, stop)
        if found:
            last = max(last, found[-1][0])
        end = value_at(time, values, stop)
        if (end > vdd / 2) != bool(level):
            settled = False
    return last - edge, settled


def request(time, req, edge, stop, vdd):
    """t_req of one trigger: from its edge to the rise of REQ that follows the trigger's own fall.

    None where REQ is already low at the edge or does not fall before the next edge.
    """
    if value_at(time, req, edge) < vdd / 2:
        return None
    falls = [at for at, rising in crossings(time, req, vdd / 2, edge, stop) if not rising]
    if not falls:
        return None
    rises = [at for at, rising in crossings(time, req, vdd / 2, falls[0], math.inf) if rising]
    if not rises:
        return None
    return rises[0] - edge


def vlog_dip(time, vlog, edge, stop, t_comp):
    """Dip of VLOG below its level at the edge, and the time from settling until it is back within 10 % (or 1 mV)."""
    before = value_at(time, vlog, edge)
    time, vlog = np.asarray(time, dtype=float), np.asarray(vlog, dtype=float)
    inside = (time >= edge) & (time < stop)
    if not inside.any():
        raise MeasureError(f"no VLOG samples between {edge:.6g} and {stop:.6g} ns")
    dip = max(0.0, before - float(vlog[inside].min()))
    below = time[inside & (vlog < before - max(RECOVERED * dip, RECOVERED_V))]
    back = float(below[-1]) if len(below) else edge
    return dip, max(0.0, back - edge - t_comp)


def vectors(time, loads, req, vlog, edges, expected, vdd, stop):
    """Per-vector t_comp, settled, t_req, VLOG dip and recovery.

    loads: the load inverter outputs' waveforms; edges: operand edge times; stop: end of the run.
    """
    if len(edges) != len(expected):
        raise MeasureError("one expected sum is needed for each edge")
    if any(len(levels) != len(loads) for levels in expected):
        raise MeasureError(f"each vector needs the level of all {len(loads)} load outputs")
    rows = []
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else stop
        t_comp, settled = settling(time, loads, expected[index], edge, end, vdd)
        t_req = request(time, req, edge, end, vdd)
        dip, recovery = vlog_dip(time, vlog, edge, end, t_comp)
        rows.append({"t_comp": t_comp, "settled": settled, "t_req": t_req, "dip": dip, "recovery": recovery})
    return rows


def pearson(xs, ys):
    if len(xs) != len(ys) or len(xs) < 3:
        raise MeasureError("the correlation needs at least three vectors with a Request")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    sxx = sum((x - mean_x) ** 2 for x in xs)
    syy = sum((y - mean_y) ** 2 for y in ys)
    if sxx == 0 or syy == 0:
        raise MeasureError("the correlation is undefined: t_comp or t_req does not vary")
    return sxy / math.sqrt(sxx * syy)


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line through the points (xs, ys)."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise MeasureError("the line of t_req against t_comp needs at least three vectors with a Request")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("the line of t_req against t_comp is undefined: t_comp does not vary")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


def figures(rows, full_carry_ns, vdd):
    """The vectors figures of the draw, against the worst case of the draw and the pre-run's full carry."""
    if not rows:
        raise MeasureError("no vectors")
    if not full_carry_ns > 0:
        raise MeasureError("the pre-run gave no full-carry time")
    timed = [row for row in rows if row["t_req"] is not None]
    if not timed:
        raise MeasureError("no trigger gave a Request")
    after = [row for row in timed if row["settled"] and row["t_req"] >= row["t_comp"]]
    longest = max(row["t_comp"] for row in rows)
    worst = max(full_carry_ns, longest)
    mean_delay = sum(row["t_req"] for row in timed) / len(timed)
    slope, intercept = line_fit([row["t_comp"] for row in timed], [row["t_req"] for row in timed])
    return {
        "after_settle_pct": 100.0 * len(after) / len(rows),
        "correlation": pearson([row["t_comp"] for row in timed], [row["t_req"] for row in timed]),
        "req_slope": slope,
        "req_intercept_ns": intercept,
        "mean_saving_pct": 100.0 * (1 - mean_delay / worst),
        "worst_comp_ns": worst,
        "full_carry_ns": full_carry_ns,
        "longest_draw_ns": longest,
        "mean_delay_ns": mean_delay,
        "missing_pulses": len(rows) - len(timed),
        "unsettled": sum(1 for row in rows if not row["settled"]),
        "vlog_drop_mv": 1000 * max(row["dip"] for row in rows),
        "vlog_recovery_ns": max(row["recovery"] for row in rows),
    }


def peer_figures(rows, figures, ideal_carry_ns, launch_min_ns):
    """The figures that set the block beside an ideal detector and a pipeline with no sensor; they gate nothing.

    figures: the vectors figures of the same rows; ideal_carry_ns: the pre-run's full carry with VLOG tied to VDD.
    """
    if not ideal_carry_ns > 0:
        raise MeasureError("the ideal-supply pre-run gave no full-carry time")
    ideal_saving = 100.0 * (1 - sum(row["t_comp"] for row in rows) / len(rows) / figures["worst_comp_ns"])
    if not ideal_saving > 0:
        raise MeasureError("every vector of the draw takes the worst case, so the saving ratio is undefined")
    return {
        "ideal_supply_carry_ns": ideal_carry_ns,
        "sensor_penalty": figures["full_carry_ns"] / ideal_carry_ns,
        "ideal_saving_pct": ideal_saving,
        "saving_ratio": figures["mean_saving_pct"] / ideal_saving,
        "cycle_ratio": (figures["mean_delay_ns"] + launch_min_ns) / ideal_carry_ns,
    }
