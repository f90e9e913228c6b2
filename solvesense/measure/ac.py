"""Gain and -3 dB band of the amplifier from an ac sweep."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasureError, print_figures, read_columns


def _crossing(f0, m0, f1, m1, level):
    """Frequency where the magnitude passes level, interpolated in log frequency and dB."""
    d0, d1, dl = (20 * math.log10(value) for value in (m0, m1, level))
    share = (dl - d0) / (d1 - d0)
    return 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))


def band(freq, mag):
    """Peak gain in dB and the -3 dB points on each side of the peak."""
    if len(freq) < 3 or len(freq) != len(mag):
        raise MeasureError("the sweep needs at least three points")
    if any(f1 <= f0 for f0, f1 in zip(freq, freq[1:])) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if any(value <= 0 or not math.isfinite(value) for value in mag):
        raise MeasureError("magnitudes must be positive and finite")
    peak = max(range(len(mag)), key=lambda index: mag[index])
    level = mag[peak] / math.sqrt(2)
    low = next((index for index in range(peak, 0, -1) if mag[index - 1] < level), None)
    high = next((index for index in range(peak, len(mag) - 1) if mag[index + 1] < level), None)
    if low is None:
        raise MeasureError("the gain does not fall by 3 dB below the peak within the sweep")
    if high is None:
        raise MeasureError("the gain does not fall by 3 dB above the peak within the sweep")
    f_low = _crossing(freq[low - 1], mag[low - 1], freq[low], mag[low], level)
    f_high = _crossing(freq[high], mag[high], freq[high + 1], mag[high + 1], level)
    return {
        "gain_db": 20 * math.log10(mag[peak]),
        "f_low_hz": f_low,
        "f_high_hz": f_high,
        "bw_hz": f_high - f_low,
        "f_peak_hz": freq[peak],
    }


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m solvesense.measure.ac")
    parser.add_argument("wrdata", help="the sweep that the deck wrote, in the run folder")
    parser.add_argument("--design", help="design file of cdet, whose equation (3) prediction is set beside the sweep")
    args = parser.parse_args(argv)
    # signoff starts a post in the project's root, and the deck wrote its file in the run folder
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.wrdata
    try:
        rows = read_columns(path, 2)
        figures = band([row[0] for row in rows], [row[1] for row in rows])
        if args.design:
            from ..design import DesignError, load_design
            from ..kits import KitError
            from ..physics import amplifier_band
            try:
                predicted = amplifier_band(load_design(args.design))
            except (DesignError, KitError) as error:
                raise MeasureError(str(error)) from None
            figures.update(model_ratios(figures, predicted))
    except MeasureError as error:
        print(f"ac: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
