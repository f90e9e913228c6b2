"""Gain and -3 dB band of the amplifier from an ac sweep, and its gain from the auto-zero's opening."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, print_figures, read_columns
from ..band import BandError, band

SETTLE_PERIODS = 0.25   # from the switch's opening to the start of the fitted period, in periods of the sine


def model_ratios(figures, predicted):
    """Predicted over simulated gain (linear) and -3 dB bandwidth."""
    for name in ("gain_db", "bw_hz"):
        if not math.isfinite(predicted.get(name, math.nan)):
            raise MeasureError(f"the model gave no {name}")
    if figures["bw_hz"] <= 0:
        raise MeasureError("the simulated bandwidth is not positive")
    return {
        "gain_model_db": predicted["gain_db"],
        "bw_model_hz": predicted["bw_hz"],
        "gain_model_ratio": 10 ** ((predicted["gain_db"] - figures["gain_db"]) / 20),
        "bw_model_ratio": predicted["bw_hz"] / figures["bw_hz"],
    }


def sine_frequency(time, signal):
    """Frequency of a sine from its crossings of the mid level, half a period apart; three are needed."""
    level = 0.5 * (signal.max() + signal.min())
    above = signal >= level
    starts = np.nonzero(above[:-1] != above[1:])[0]
    if len(starts) < 3:
        raise MeasureError("the transient holds less than one period of the sine on VLOG")
    crossings = [time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
                 for k in starts]
    return (len(crossings) - 1) / (2 * (crossings[-1] - crossings[0]))


def amplitude(time, signal, frequency):
    """Amplitude of the sine at frequency in a signal, with a quadratic trend fitted beside it."""
    phase = 2 * math.pi * frequency * (time - time[0])
    span = time - time[0]
    basis = np.column_stack([np.ones_like(span), span, span ** 2, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(coefficients[3], coefficients[4])


def sensing_gain(rows, vdd):
    """Gain from VLOG to amp_out over the first whole period of the sine after the switch opens.

    rows: time, amp_out, VLOG and buf_n. The switch opens where buf_n rises through half the supply; the
    amplifier then senses from its closed point. The opening kicks amp_out by several millivolts, and its
    recovery is no quadratic, so the fitted period starts a quarter period later.
    """
    table = np.array(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise MeasureError("the transient must hold time, amp_out, VLOG and buf_n")
    time, amp_out, vlog, buf_n = table.T
    rises = np.nonzero((buf_n[:-1] < vdd / 2) & (buf_n[1:] >= vdd / 2))[0]
    if len(rises) != 1 or buf_n[0] >= vdd / 2:
        raise MeasureError("buf_n must start low and rise once, as the switch opens")
    opening = time[rises[0] + 1]
    frequency = sine_frequency(time, vlog)
    start = opening + SETTLE_PERIODS / frequency
    end = start + 1 / frequency
    if end > time[-1]:
        raise MeasureError("the transient ends before the first whole period after the opening")
    window = (time >= start) & (time <= end)
    if window.sum() < 20:
        raise MeasureError("fewer than 20 points in the fitted period")
    source = amplitude(time[window], vlog[window], frequency)
    if not source > 0:
        raise MeasureError("no sine on VLOG")
    gain = amplitude(time[window], amp_out[window], frequency) / source
    closed = amp_out[time < opening]
    return {
        "tran_gain_db": 20 * math.log10(gain),
        "tran_freq_hz": frequency,
        "amp_out_closed_v": float(closed[-1]),
        "amp_out_drift_mv": 1000 * (float(np.mean(amp_out[window])) - float(closed[-1])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m solvesense.measure.ac")
    parser.add_argument("wrdata", help="the sweep that the deck wrote, in the run folder")
    parser.add_argument("--design", help="design file of cdet, whose equation (3) prediction is set beside the sweep")
    parser.add_argument("--tran", help="the transient through the switch's opening, for the sensing gain")
    args = parser.parse_args(argv)
    # signoff starts a post in the project's root, and the deck wrote its files in the run folder
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = read_columns(folder / args.wrdata, 2)
        figures = band([row[0] for row in rows], [row[1] for row in rows])
        figures["ac_gain_db"] = figures["gain_db"]
        if args.tran:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasureError("SIGNOFF_VDD is not set, so the opening of the switch cannot be found")
            figures.update(sensing_gain(read_columns(folder / args.tran, 4), float(os.environ["SIGNOFF_VDD"])))
            # a mismatch sample senses from the auto-zero's closed point, which the .ac never sees (R27)
            if os.environ.get("SIGNOFF_SEED"):
                figures["gain_db"] = figures["tran_gain_db"]
        if args.design:
            from ..design import DesignError, load_design
            from ..kits import KitError
            from ..physics import amplifier_band
            try:
                predicted = amplifier_band(load_design(args.design))
            except (DesignError, KitError) as error:
                raise MeasureError(str(error)) from None
            figures.update(model_ratios(figures, predicted))
    except (MeasureError, BandError) as error:
        print(f"ac: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
