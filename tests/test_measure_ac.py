import math
import subprocess
import sys

import numpy as np
import pytest

from solvesense.band import BandError, band
from solvesense.measure import MeasureError, read_columns
from solvesense.measure.ac import main, model_ratios, sensing_gain

from conftest import CASES, ROOT, need_tool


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
    with pytest.raises(BandError, match="below the peak"):
        band(freq, [level, 1.0, 1.0, 0.1])
    with pytest.raises(BandError, match="above the peak"):
        band(freq, [0.1, 1.0, 1.0, level])
    just_past = 10 ** (-3.1 / 20)
    assert band(freq, [just_past, 1.0, 1.0, just_past])["f_low_hz"] < 1e4


def test_bad_sweeps():
    with pytest.raises(BandError):
        band([1e3, 1e3, 1e4], [0.1, 1.0, 0.1])
    with pytest.raises(BandError):
        band([1e3, 1e4, 1e5], [0.1, -1.0, 0.1])
    with pytest.raises(BandError):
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


@pytest.mark.parametrize("predicted_db, ratio", [(20 * math.log10(2.0), 2.0), (-20 * math.log10(2.0), 0.5)])
def test_model_ratios_in_both_senses(predicted_db, ratio):
    figures = {"gain_db": 0.0, "bw_hz": 1e5}
    ratios = model_ratios(figures, {"gain_db": predicted_db, "bw_hz": ratio * 1e5})
    assert ratios["gain_model_ratio"] == pytest.approx(ratio)
    assert ratios["bw_model_ratio"] == pytest.approx(ratio)


def test_model_without_a_figure_fails():
    with pytest.raises(MeasureError, match="no bw_hz"):
        model_ratios({"gain_db": 10.0, "bw_hz": 1e5}, {"gain_db": 10.0, "bw_hz": float("nan")})


@pytest.mark.parametrize("design", ["no_such_design.toml", "tests/cases/ac_garbled.txt"])
def test_missing_or_garbled_design_fails(design, tmp_path, capsys, monkeypatch):
    data = "\n".join(f"{f:.8e} {m:.8e}" for f, m in zip(FREQ, response(FREQ, 5.0, 1e4, 1e6)))
    (tmp_path / "ac.txt").write_text(data + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ac.txt", "--design", str(ROOT / design)]) == 1
    assert "ac:" in capsys.readouterr().err


def test_prints_the_model_ratios_of_the_committed_design(tmp_path, capsys, monkeypatch):
    data = "\n".join(f"{f:.8e} {m:.8e}" for f, m in zip(FREQ, response(FREQ, 5.0, 1e4, 1e6)))
    (tmp_path / "ac.txt").write_text(data + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ac.txt", "--design", str(ROOT / "design/cdet_sky130.toml")]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert {"gain_model_ratio", "bw_model_ratio"} <= set(names)


# SENSING GAIN FROM THE TRANSIENT
def transient(gain=8.0, frequency=50e3, kick=0.0, opening=2e-6, stop=40e-6, step=20e-9):
    """Rows of time, amp_out, VLOG and buf_n: amp_out follows the sine with a gain and a phase once buf_n rises,
    after a kick that decays in 0.5 us."""
    time = np.arange(0.0, stop, step)
    vlog = 0.4 + 1e-3 * np.sin(2 * math.pi * frequency * time)
    open_ = time >= opening
    amp_out = 0.23 + open_ * (gain * 1e-3 * np.sin(2 * math.pi * frequency * time + 2.0)
                             - kick * np.exp(-(time - opening) / 0.5e-6) + 2e3 * (time - opening) ** 2)
    buf_n = 0.4 * open_
    return np.column_stack([time, amp_out, vlog, buf_n]).tolist()


@pytest.mark.parametrize("gain", [4.0, 8.0])
def test_sensing_gain_of_a_known_sine(gain):
    figures = sensing_gain(transient(gain=gain, kick=0.009), 0.4)
    assert figures["tran_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert figures["tran_freq_hz"] == pytest.approx(50e3, rel=1e-3)
    assert figures["amp_out_closed_v"] == pytest.approx(0.23)


@pytest.mark.parametrize("rows, message", [
    ([[0.0, 0.2, 0.4]] * 50, "must hold time, amp_out, VLOG and buf_n"),
    (np.column_stack([np.arange(1000.0) * 2e-8, np.full(1000, 0.2), 0.4 + 1e-3 * np.sin(np.arange(1000.0) * 0.01),
                      np.zeros(1000)]).tolist(), "must start low and rise once"),
    (transient(frequency=200e3, stop=8e-6), "ends before the first whole period"),
    (transient(frequency=5e3, stop=60e-6), "less than one period"),
])
def test_sensing_gain_refuses_a_transient_it_cannot_read(rows, message):
    with pytest.raises(MeasureError, match=message):
        sensing_gain(rows, 0.4)


def test_sensing_gain_against_the_ac_sweep(tmp_path):
    """The ac bench's deck on the schematic at tt without mismatch: the transient's gain over its fitted period
    against the .ac at the same frequency."""
    need_tool("ngspice")
    from solvesense import spice
    from solvesense.design import load_design
    from solvesense.netlist import write_netlist
    design = load_design(ROOT / "design/cdet_sky130.toml")
    write_netlist(design, tmp_path / "cdet.spice")
    header = spice.model_header(design["kit"]) + ".param vdd=0.4\n" + f".include {tmp_path / 'cdet.spice'}\n"
    deck = (ROOT / "benches/ac.sp").read_text().split("\n", 1)
    spice.run(deck[0] + "\n" + header + deck[1], tmp_path, "ac.sp")
    rows = read_columns(tmp_path / "ac.txt", 2)
    sensing = sensing_gain(read_columns(tmp_path / "tran.txt", 4), 0.4)
    freq = np.array([row[0] for row in rows])
    swept = 20 * np.log10(np.interp(np.log(sensing["tran_freq_hz"]), np.log(freq), [row[1] for row in rows]))
    print(f"gain at {sensing['tran_freq_hz']:.0f} Hz: .ac {swept:.2f} dB, transient {sensing['tran_gain_db']:.2f} dB")
    # a factor of 2 is 6 dB; the quarter period after the opening leaves a fraction of a dB
    assert sensing["tran_gain_db"] == pytest.approx(swept, abs=1.0)


def test_transient_without_the_supply_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "ac.txt").write_text("\n".join(f"{f:g} {m:g}" for f, m in zip(FREQ, response(FREQ, 10.0, 1e4, 1e7))))
    np.savetxt(tmp_path / "tran.txt", np.array(transient()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["ac.txt", "--tran", "tran.txt"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "0.4")
    assert main(["ac.txt", "--tran", "tran.txt"]) == 0
    assert "tran_gain_db = " in capsys.readouterr().out
