"""Gain and -3 dB band of the amplifier from an ac sweep."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasureError, print_figures, read_columns
from ..band import BandError, band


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
    except (MeasureError, BandError) as error:
        print(f"ac: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
