import pytest

from samlux import schematic

TOP = """* top
.subckt samlux a b vdd vss
xcore a n vdd vss samlux_core
xother n b vdd vss samlux_core_helper
.ends samlux
"""
CORE = """* core
.subckt samlux_core a n vdd vss
xmain a n vdd vss tia
.ends samlux_core
"""


def test_committed_netlist_is_fresh():
    committed = schematic.OUTPUT.read_text()
    assert committed == schematic.netlist(schematic.TOP.read_text(), schematic.CORE.read_text())


def test_only_the_core_is_renamed():
    text = schematic.netlist(TOP, CORE)
    assert "xcore a n vdd vss samlux_core_schematic" in text
    assert "xother n b vdd vss samlux_core_helper" in text
    assert ".subckt samlux_core_schematic a n vdd vss" in text
    assert ".ends samlux_core_schematic" in text
    assert "xmain a n vdd vss tia" in text
    assert ".subckt samlux a b vdd vss" in text
    assert "\n.subckt samlux_core " not in text


def test_every_other_line_is_kept():
    text = schematic.netlist(TOP, CORE)
    body = [line for line in text.splitlines() if not line.startswith("*")]
    expected = (TOP + CORE).replace("samlux_core\n", "samlux_core_schematic\n")
    expected = expected.replace(".subckt samlux_core ", ".subckt samlux_core_schematic ")
    assert [line for line in body if line] == [
        line for line in expected.splitlines() if line and not line.startswith("*")]


@pytest.mark.parametrize("top, core, message", [
    (TOP.replace("samlux a b", "other a b").replace(".ends samlux", ".ends other"), CORE, "no subcircuit samlux"),
    (TOP, CORE.replace("samlux_core", "core"), "no subcircuit samlux_core"),
    (TOP.replace(" samlux_core\n", " something\n"), CORE, "holds no samlux_core"),
])
def test_missing_pieces_fail(top, core, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.netlist(top, core)
