import re
import subprocess
import sys
import tomllib

import pytest

from solvesense.design import DesignError, load_design, parse_design
from solvesense.kits import load_kit

from conftest import ROOT


def edited(text, role, key, value):
    """The design text with one size of one device replaced."""
    pattern = rf"(\[(?:mos|cap)\.{role}\][^\[]*?^{key} = )\S+"
    result, count = re.subn(pattern, rf"\g<1>{value}", text, flags=re.M | re.S)
    assert count == 1
    return result


def parse(text):
    return parse_design(tomllib.loads(text))


def test_committed_design_reads(design_text):
    design = parse(design_text)
    assert design["kit"]["name"] == "sky130"
    assert design["mos"]["sensor"]["nf"] == 12


def test_unknown_kit(design_text):
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        parse(design_text.replace('kit = "sky130"', 'kit = "nokit"'))


def test_missing_size(design_text):
    text = re.sub(r"(\[mos\.mp1\]\n)w = \S+\n", r"\1", design_text)
    with pytest.raises(DesignError, match="mp1: size 'w' is missing"):
        parse(text)


def test_missing_device(design_text):
    text = re.sub(r"\[mos\.mres\]\n(\w+ = \S+\n)+", "", design_text)
    with pytest.raises(DesignError, match="mres: no sizes given"):
        parse(text)


@pytest.mark.parametrize("value", ['"4u"', "true", "nan"])
def test_non_numeric_size(design_text, value):
    with pytest.raises(DesignError, match="mn1: size 'w' is not"):
        parse(edited(design_text, "mn1", "w", value))


def test_width_at_and_just_below_the_bin(design_text):
    w_min = load_kit("sky130")["device"]["nmos"]["w_min"]
    assert parse(edited(design_text, "minv_n", "w", w_min))["mos"]["minv_n"]["w"] == w_min
    with pytest.raises(DesignError, match="below the legal bin"):
        parse(edited(design_text, "minv_n", "w", round(w_min - 0.005, 3)))


def test_pmos_length_just_below_the_bin(design_text):
    with pytest.raises(DesignError, match="minv_p: l = 0.345 um is below the legal bin"):
        parse(edited(design_text, "minv_p", "l", 0.345))


def test_mim_side_just_below_the_bin(design_text):
    with pytest.raises(DesignError, match="cmono: w = 1.995 um is below"):
        parse(edited(design_text, "cmono", "w", 1.995))


def test_size_above_the_bin(design_text):
    with pytest.raises(DesignError, match="above the legal bin"):
        parse(edited(design_text, "ccouple", "l", 30.005))


def test_off_grid_size(design_text):
    with pytest.raises(DesignError, match="off the kit's"):
        parse(edited(design_text, "mres", "w", 3.0025))


@pytest.mark.parametrize("value", ["0", "1.5", '"2"'])
def test_bad_finger_count(design_text, value):
    with pytest.raises(DesignError, match="nf must be a whole number"):
        parse(edited(design_text, "sensor", "nf", value))


def test_unknown_device(design_text):
    with pytest.raises(DesignError, match="unknown device 'mextra'"):
        parse(design_text + "\n[mos.mextra]\nw = 1.0\nl = 1.0\nnf = 1\n")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('kit = "sky130"\n[mos.mp1\nw = 1\n')
    with pytest.raises(DesignError):
        load_design(path)


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load_design(tmp_path / "none.toml")


@pytest.mark.parametrize("fault", ["kit", "size"])
def test_cli_writes_nothing_on_a_bad_design(tmp_path, design_text, fault):
    text = design_text.replace('kit = "sky130"', 'kit = "nokit"') if fault == "kit" else \
        edited(design_text, "mn2", "l", 0.1)
    design = tmp_path / "cdet_bad.toml"
    design.write_text(text)
    output = tmp_path / "out" / "cdet.spice"
    result = subprocess.run([sys.executable, "-m", "solvesense", "netlist", str(design), "-o", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "solvesense:" in result.stderr
    assert not output.parent.exists()


def test_trigger_table_missing(design_text):
    text = re.sub(r"\[trigger\]\n(\w+ = .*\n)+", "", design_text)
    with pytest.raises(DesignError, match="no \\[trigger\\] table"):
        parse(text)


@pytest.mark.parametrize("value, message", [("0", "must be positive"), ('"300"', "is not a number")])
def test_trigger_width_not_usable(design_text, value, message):
    text = re.sub(r"width_ns = \{tt = \S+?,", f"width_ns = {{tt = {value},", design_text)
    with pytest.raises(DesignError, match=message):
        parse(text)


def test_trigger_delay_just_below_zero_and_at_zero(design_text):
    with pytest.raises(DesignError, match="the delay at ff must not be negative"):
        parse(re.sub(r"(delay_ns = \{.*)ff = [^,}]+", r"\1ff = -0.001", design_text))
    parse(re.sub(r"(delay_ns = \{.*)ff = [^,}]+", r"\1ff = 0", design_text))


@pytest.mark.parametrize("line, message", [("delay_ns = 150", "delay_ns must give a value for each corner"),
                                           ("delay_ns = {tt = 150, ff = 60}", "must name the same corners"),
                                           ('delay_ns = {tt = 150, ss = 540, ff = "60ns"}', "is not a number")])
def test_trigger_delay_not_per_corner_fails(design_text, line, message):
    with pytest.raises(DesignError, match=message):
        parse(re.sub(r"delay_ns = .*", line, design_text))


def test_launch_delay_just_below_zero_and_at_zero(design_text):
    with pytest.raises(DesignError, match="launch_min_ns must not be negative"):
        parse(re.sub(r"launch_min_ns = \S+", "launch_min_ns = -0.001", design_text))
    parse(re.sub(r"launch_min_ns = \S+", "launch_min_ns = 0", design_text))


@pytest.mark.parametrize("line, message", [("", "'launch_min_ns' is missing"),
                                           ('launch_min_ns = "12us"', "is not a number")])
def test_launch_delay_missing_or_garbled(design_text, line, message):
    text = re.sub(r"launch_min_ns = \S+", line, design_text)
    with pytest.raises(DesignError, match=message):
        parse(text)


def test_unknown_cell(design_text):
    with pytest.raises(DesignError, match="unknown cell 'nocell'"):
        parse('cell = "nocell"\n' + design_text)


@pytest.mark.parametrize("table, message", [("[wiring]\nnoise_ff = 1.0\n", "unknown capacitance 'noise_ff'"),
                                            ("[wiring]\namp_in_ff = -0.1\n", "must not be negative"),
                                            ('[wiring]\namp_in_ff = "20"\n', "is not a number"),
                                            ("wiring = 3\n", "must be a table")])
def test_bad_wiring_fails(design_text, table, message):
    text = re.sub(r"\[wiring\]\n(\w+ = .*\n)+", "", design_text)
    if table.startswith("wiring"):
        text = table + text
    else:
        text += "\n" + table
    with pytest.raises(DesignError, match=message):
        parse(text)


def test_wiring_at_zero_is_accepted(design_text):
    text = re.sub(r"amp_in_ff = \S+", "amp_in_ff = 0", design_text)
    assert parse(text)["wiring"]["amp_in_ff"] == 0


# OPTIONAL DEVICES
def test_bleeder_and_bypass_may_each_be_left_out(design_text):
    without = re.sub(r"\[mos\.mbleed\]\n(\w+ = \S+\n)+", "", design_text)
    assert "mbleed" not in parse(without)["mos"]
    with_bypass = without + "\n[mos.mbypass]\nw = 1\nl = 0.35\nnf = 2\n"
    design = parse(with_bypass)
    assert design["mos"]["mbypass"] == {"w": 1.0, "l": 0.35, "nf": 2}


def test_a_bypass_below_the_bin_fails(design_text):
    with pytest.raises(DesignError, match="mbypass: l = 0.3 um is below the legal bin"):
        parse(design_text + "\n[mos.mbypass]\nw = 1\nl = 0.3\nnf = 2\n")


def test_sensor_may_not_be_left_out(design_text):
    text = re.sub(r"\[mos\.sensor\]\n(\w+ = \S+\n)+", "", design_text)
    with pytest.raises(DesignError, match="sensor: no sizes given"):
        parse(text)
