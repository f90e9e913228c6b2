import io
from pathlib import Path

import docutils.core
import docutils.nodes
import pytest

REVIEW = Path(__file__).resolve().parents[1] / "doc" / "design_review.rst"
FINDINGS = [f"R{number}" for number in range(1, 12)] + [f"Case {number}" for number in range(1, 5)] + \
    [f"R{number}" for number in range(12, 43)]
SEVERITIES = {"high", "medium", "low"}


def rows(text):
    """The review table's body rows as lists of cell texts; a docutils warning fails."""
    messages = io.StringIO()
    tree = docutils.core.publish_doctree(text, settings_overrides={"warning_stream": messages, "report_level": 2,
                                                                    "halt_level": 5})
    if messages.getvalue():
        raise ValueError(messages.getvalue().strip())
    tables = list(tree.findall(docutils.nodes.table))
    if len(tables) != 1:
        raise ValueError(f"{len(tables)} tables, not one")
    body = next(tables[0].findall(docutils.nodes.tbody))
    return [[entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]
            for row in body.findall(docutils.nodes.row)]


def check(table):
    names = []
    for cells in table:
        if len(cells) != 5 or not all(cells):
            raise ValueError(f"row {cells[0] if cells else '?'} lacks a cell")
        if cells[2] not in SEVERITIES:
            raise ValueError(f"row {cells[0]}: severity {cells[2]!r}")
        names.append(" ".join(cells[0].split()[:2]) if cells[0].startswith("Case") else cells[0].split()[0])
    if names != FINDINGS:
        raise ValueError(f"findings {names}")


def test_every_finding_has_its_row_in_order():
    check(rows(REVIEW.read_text()))


def _edited(old, new):
    text = REVIEW.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("   * - R42 ", "   * - R43 ", "findings"),
    ("     - low\n", "     - severe\n", "severity"),
    ("     - A single long delay after REQ hides the short-pulse hazard of a fast 4-phase pipeline.\n", "     -\n",
     "lacks a cell"),
    ("   :widths: 8 28 7 27 30", "   :widths: 8 28", "widths"),
])
def test_a_missing_or_wrong_cell_fails(old, new, message):
    with pytest.raises(ValueError, match=message):
        check(rows(_edited(old, new)))


def test_rows_out_of_order_fail():
    text = REVIEW.read_text()
    first = text.index("   * - R1 ")
    second = text.index("   * - R2 ")
    third = text.index("   * - R3 ")
    swapped = text[:first] + text[second:third] + text[first:second] + text[third:]
    with pytest.raises(ValueError, match="findings"):
        check(rows(swapped))
