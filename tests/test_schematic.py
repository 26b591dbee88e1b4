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


AMPLIFIER = """* amplifier
.subckt tia_amplifier in out vdd vss
xmn1 a in vss vss sg13_lv_nmos w=1u l=0.13u
.ends tia_amplifier
"""


def test_committed_opened_tia_is_fresh():
    committed = schematic.OPEN_OUTPUT.read_text()
    assert committed == schematic.opened_tia(schematic.AMPLIFIER.read_text())


def test_opened_tia_breaks_between_amplifier_and_feedback():
    text = schematic.opened_tia(AMPLIFIER, {"in": 1, "a": 2, "b": 3, "out": 4})
    lines = text.splitlines()
    assert "xamplifier in drain vdd vss tia_amplifier_wired" in lines
    assert "vprobe drain out dc 0 ac 0" in lines
    assert "iprobe vss out dc 0 ac 0" in lines
    assert "xfeedback in out vss tia_feedback" in lines
    assert "xmn1 a in vss vss sg13_lv_nmos w=1u l=0.13u" in lines
    wiring = {line.split()[1]: line.split()[3] for line in lines if line.startswith("cw")}
    assert wiring == {"a": "2f", "b": "3f", "in": "1f", "out": "4f"}
    assert lines.index("cwa a vss 2f") < lines.index(".ends tia_amplifier_wired")


def test_opened_tia_needs_the_amplifier():
    with pytest.raises(schematic.SchematicError, match="no subcircuit tia_amplifier"):
        schematic.opened_tia(AMPLIFIER.replace("tia_amplifier", "other"))
