import pytest

from solvesense import size, study
from solvesense.design import load_design
from solvesense.measure import MeasureError

from conftest import ROOT

HEADER = "\t".join(study.COLUMNS)
ROW = "design/cdet_sky130.toml\t12\t1500\t1.5\t100\t0.93\t12.5\t1.3\t40\t55.5\t900"


def table(tmp_path, *lines):
    path = tmp_path / "sweep.tsv"
    path.write_text("\n".join(("# Written by `python -m solvesense sweep x`",) + lines) + "\n")
    return path


def test_with_fingers_changes_the_sensor_alone():
    text = (ROOT / "design/cdet_sky130.toml").read_text()
    changed = study.with_fingers(text, 48)
    assert "[mos.sensor]\nw = 5\nl = 0.35\nnf = 48" in changed
    assert changed.replace("nf = 48", "nf = 12", 1) == text


def test_with_fingers_needs_a_sensor():
    with pytest.raises(MeasureError, match="no sensor finger count"):
        study.with_fingers('kit = "sky130"\n', 12)


def test_rows_read(tmp_path):
    command, rows = study.read_rows(table(tmp_path, HEADER, ROW))
    assert command == "python -m solvesense sweep x"
    assert rows == [{"design": "design/cdet_sky130.toml", "fingers": 12, "launch_ns": 1500.0, "sensor_penalty": 1.5,
                     "after_settle_pct": 100.0, "correlation": 0.93, "mean_saving_pct": 12.5, "cycle_ratio": 1.3,
                     "vlog_drop_mv": 40.0, "ff_margin_ns": 55.5, "ff_full_carry_ns": 900.0}]


@pytest.mark.parametrize("lines, message", [
    ((), "the header is not"),
    ((HEADER.replace("cycle_ratio", "cycle"), ROW), "the header is not"),
    ((HEADER,), "holds no rows"),
    ((HEADER, ROW.replace("\t1.3", "")), "has 10 columns"),
    ((HEADER, ROW.replace("1.5", "x")), "not a number"),
    ((HEADER, ROW.replace("\t12\t", "\t0\t")), "finger count below 1"),
    ((HEADER, ROW.replace("55.5", "nan")), "not finite"),
])
def test_garbled_sweep_fails(tmp_path, lines, message):
    with pytest.raises(MeasureError, match=message):
        study.read_rows(table(tmp_path, *lines))


def test_sweep_without_its_command_fails(tmp_path):
    path = tmp_path / "sweep.tsv"
    path.write_text(HEADER + "\n" + ROW + "\n")
    with pytest.raises(MeasureError, match="does not name the command"):
        study.read_rows(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        study.read_rows(tmp_path / "none.tsv")


def test_report_sets_the_model_beside_the_run(tmp_path):
    targets = size.read_targets(ROOT / "design/targets_sky130.toml")
    _, rows = study.read_rows(table(tmp_path, HEADER, ROW))
    text = study.report(targets, rows, "study", "sweep")
    design = load_design(ROOT / "design/cdet_sky130.toml")
    model = size.sensor_cost(targets["kit"], design["mos"], targets, 12)
    line = next(line for line in text.splitlines() if line.startswith("| 12 |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[1] == "1500"
    assert cells[2] == f"{model['dip_mv']:.1f}" and cells[4] == f"{model['penalty']:.3f}"
    # the simulated penalty at tt, and the ff penalty as 900 ns over logic_ns at ff
    assert cells[5] == "1.500"
    assert cells[12] == f"{900 / targets['trigger']['logic_ns']['ff']:.3f}"


def test_cli_fails_on_a_missing_sweep(tmp_path):
    import subprocess
    import sys
    output = tmp_path / "report.md"
    result = subprocess.run([sys.executable, "-m", "solvesense", "study", "design/targets_sky130.toml",
                             "--simulated", str(tmp_path / "none.tsv"), "-o", str(output)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "not found" in result.stderr
    assert not output.exists()
