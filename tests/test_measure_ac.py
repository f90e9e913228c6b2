import math
import subprocess
import sys

import numpy as np
import pytest

from solvesense.measure import MeasureError
from solvesense.measure.ac import band, main

from conftest import CASES, ROOT


def response(freq, gain, f_low, f_high):
    s = 1j * np.asarray(freq) / f_low
    return np.abs(gain * s / (1 + s) / (1 + 1j * np.asarray(freq) / f_high))


FREQ = list(np.logspace(2, 9, 701))


def test_separated_poles_give_their_corners():
    figures = band(FREQ, list(response(FREQ, 10.0, 1e4, 1e7)))
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["f_low_hz"] == pytest.approx(1e4, rel=0.01)
    assert figures["f_high_hz"] == pytest.approx(1e7, rel=0.01)
    assert figures["bw_hz"] == pytest.approx(1e7 - 1e4, rel=0.01)
    assert figures["f_low_hz"] < figures["f_high_hz"]


@pytest.mark.parametrize("first,second", [(4.0, 6.0), (6.0, 4.0)])
def test_the_greater_of_two_peaks(first, second):
    mag = list(response(FREQ, first, 1e3, 1e5) + response(FREQ, second, 1e6, 1e8))
    figures = band(FREQ, mag)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(max(first, second)), abs=0.3)
    assert (figures["f_peak_hz"] < 3e5) == (first > second)


def test_a_fall_just_short_of_3_db_is_no_corner():
    freq = [1e3, 1e4, 1e5, 1e6]
    level = 10 ** (-2.9 / 20)
    with pytest.raises(MeasureError, match="below the peak"):
        band(freq, [level, 1.0, 1.0, 0.1])
    with pytest.raises(MeasureError, match="above the peak"):
        band(freq, [0.1, 1.0, 1.0, level])
    just_past = 10 ** (-3.1 / 20)
    assert band(freq, [just_past, 1.0, 1.0, just_past])["f_low_hz"] < 1e4


def test_bad_sweeps():
    with pytest.raises(MeasureError):
        band([1e3, 1e3, 1e4], [0.1, 1.0, 0.1])
    with pytest.raises(MeasureError):
        band([1e3, 1e4, 1e5], [0.1, -1.0, 0.1])
    with pytest.raises(MeasureError):
        band([1e3, 1e4], [0.1, 1.0])


@pytest.mark.parametrize("name", ["ac_garbled.txt", "no_such_file.txt"])
def test_garbled_or_missing_file_fails(name, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main([name]) == 1
    assert "ac:" in capsys.readouterr().err


def test_prints_figures_as_name_equals_value(tmp_path, monkeypatch):
    data = "\n".join(f"{f:.8e} {m:.8e}" for f, m in zip(FREQ, response(FREQ, 5.0, 1e4, 1e6)))
    (tmp_path / "ac.txt").write_text(data + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "solvesense.measure.ac", "ac.txt"], cwd=ROOT,
                            capture_output=True, text=True, env={**__import__("os").environ})
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert {"gain_db", "bw_hz", "f_low_hz", "f_high_hz"} <= set(names)
