import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).parent / "cases"
BUILD = ROOT / "build"


@pytest.fixture
def design_text():
    return (ROOT / "design" / "cdet_sky130.toml").read_text()


def built(path):
    """A file that `make` builds; its absence fails the test instead of skipping it."""
    path = BUILD / path
    assert path.is_file(), f"{path} is missing: run make first"
    return path


def need_tool(name):
    assert shutil.which(name), f"{name} is not on PATH"
