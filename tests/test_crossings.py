from pathlib import Path

import pytest

from samlux import crossings

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_the_table_that_signoff_writes():
    header, body = crossings.table_rows(CASES / "crossings_table.md")
    assert header[0] == "Row" and header[-1] == "Status"
    cells = dict(zip(header, body[0]))
    assert cells["Worst"] == "-19.006"
    assert cells["Where"] == "fast_hot_low"
    assert cells["Status"] == "met on the schematic"


@pytest.mark.parametrize("name, message", [
    ("crossings_short_row.md", "cells"),
    ("crossings_no_table.md", "no table"),
    ("no_such_table.md", "cannot read"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.table_rows(CASES / name)


def test_rst_table_keeps_every_cell():
    lines = crossings.rst_table([["a", "b"], ["1", "2"]])
    assert lines[-4:] == ["   * - a", "     - b", "   * - 1", "     - 2"][-4:]
