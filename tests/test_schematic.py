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
    assert committed == schematic.netlist(schematic.TOP.read_text(), schematic.CORE.read_text(), schematic.block_texts())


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


BLOCK = """* block
.subckt samlux_core_helper n b vdd vss
xinner n b vdd vss inner
.ends samlux_core_helper
.subckt inner n b vdd vss
r1 n b 1k
.ends inner
"""


def test_every_drawn_block_is_renamed_where_it_is_used():
    text = schematic.netlist(TOP, CORE, {"samlux_core_helper": BLOCK, "inner": BLOCK})
    assert "xother n b vdd vss samlux_core_helper_schematic" in text
    assert ".subckt samlux_core_helper_schematic n b vdd vss" in text
    assert "xinner n b vdd vss inner_schematic" in text
    assert ".subckt inner_schematic n b vdd vss" in text
    assert ".ends inner_schematic" in text
    assert "\n.subckt inner " not in text


def test_a_missing_block_fails():
    with pytest.raises(schematic.SchematicError, match="no subcircuit inner"):
        schematic.netlist(TOP, CORE, {"inner": BLOCK.replace("inner", "other")})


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
OPEN_CORE = """* core
.subckt samlux_core iin tia_out ref_out vdd vss
xmain iin tia_out vdd vss tia
xreplica rin ref_out vdd vss tia
xcpd rin vss cap_cmim w=10u l=10u
.ends samlux_core
"""


def flat(lines):
    return "\n".join([".subckt samlux_core iin tia_out ref_out vdd vss", *lines, ".ends samlux_core", ""])


# every net of both tias with 1 fF to ground, so the cases below add to known totals
BASE = [f"Cg{index} {net} vss 1e-15" for index, net in enumerate(
    net for nets in schematic.SIDES.values() for net in nets.values())]


def test_extracted_wiring_sorts_ground_and_couplings():
    extra = [
        "Cw1 iin tia_out 0.5f",
        "Cw2 tia_out iin 0.25f",
        "Cw3 xmain_xamplifier_a xmain_xamplifier_b 2e-15",
        "Cw4 iin rin 3e-15",
        "Cw5 rin net_7 4e-15",
        "Cw6 ref_out vdd 1.5e-15",
    ]
    wiring = schematic.extracted_wiring(flat(BASE + extra))
    main, replica = wiring["main"], wiring["replica"]
    assert main["coupling"] == {("in", "out"): pytest.approx(0.75), ("a", "b"): pytest.approx(2.0)}
    assert main["ground"]["in"] == pytest.approx(4.0)
    assert replica["ground"]["in"] == pytest.approx(8.0)
    assert replica["ground"]["out"] == pytest.approx(2.5)
    assert replica["coupling"] == {}
    assert schematic.node_total(main, "in") == pytest.approx(4.75)
    assert schematic.node_total(main, "b") == pytest.approx(3.0)


@pytest.mark.parametrize("lines, message", [
    (BASE + ["Cw1 iin vss 1.0e-1x5"], "cannot read capacitor line"),
    (BASE + ["Cw1 iin vss"], "cannot read capacitor line"),
    ([line for line in BASE if " xreplica_xamplifier_b " not in line], "no wiring on xreplica_xamplifier_b"),
    ([], "no wiring capacitance"),
])
def test_garbled_extraction_fails(lines, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.extracted_wiring(flat(lines))


def test_extraction_without_the_core_fails():
    with pytest.raises(schematic.SchematicError, match="no subcircuit samlux_core"):
        schematic.extracted_wiring(flat(BASE).replace("samlux_core", "other"))


def wiring_with(inputs):
    wiring = schematic.extracted_wiring(flat(BASE))
    for side, value in inputs.items():
        wiring[side]["ground"]["in"] = value
    return wiring


def test_opened_tia_breaks_each_tia_with_its_own_wiring():
    wiring = wiring_with({"main": 26.0, "replica": 37.0})
    wiring["main"]["coupling"][("in", "out")] = 0.5
    text = schematic.opened_tia(AMPLIFIER, OPEN_CORE, wiring)
    main = schematic.subcircuit(text, "tia_main_open", "test").splitlines()
    replica = schematic.subcircuit(text, "tia_replica_open", "test").splitlines()
    assert "xamplifier in drain vdd vss tia_amplifier_main_wired" in main
    assert "vprobe drain out dc 0 ac 0" in main
    assert "iprobe vss out dc 0 ac 0" in main
    assert "xfeedback in out vss tia_feedback" in main
    assert "cwin in vss 26f" in main
    assert "cwin in vss 37f" in replica
    wired = schematic.subcircuit(text, "tia_amplifier_main_wired", "test").splitlines()
    assert "xmn1 a in vss vss sg13_lv_nmos w=1u l=0.13u" in wired
    assert "ccin_out in out 0.5f" in wired
    assert "cwa a vss 1f" in wired
    core = schematic.subcircuit(text, "samlux_core_schematic", "test").splitlines()
    assert "xmain iin tia_out vdd vss tia_main_open" in core
    assert "xreplica rin ref_out vdd vss tia_replica_open" in core


def test_generated_wiring_reads_back():
    wiring = wiring_with({"main": 26.0, "replica": 37.0})
    wiring["replica"]["coupling"][("a", "b")] = 1.25
    text = schematic.opened_tia(AMPLIFIER, OPEN_CORE, wiring)
    read = schematic.committed_wiring(text)
    for side in schematic.SIDES:
        assert read[side]["ground"] == pytest.approx(wiring[side]["ground"])
        assert read[side]["coupling"] == pytest.approx(wiring[side]["coupling"])


def test_committed_opened_tia_is_fresh():
    committed = schematic.OPEN_OUTPUT.read_text()
    wiring = schematic.committed_wiring(committed)
    assert committed == schematic.opened_tia(
        schematic.AMPLIFIER.read_text(), schematic.CORE.read_text(), wiring)


@pytest.mark.parametrize("old, new, flagged", [
    (26.0, 27.2, False),
    (26.0, 24.8, False),
    (26.0, 27.4, True),
    (26.0, 24.6, True),
    (26.0, 37.4, True),
])
def test_drift_over_five_percent_is_flagged(old, new, flagged):
    messages = schematic.drifted(wiring_with({"main": old}), wiring_with({"main": new}))
    assert bool(messages) == flagged
    if flagged:
        assert messages[0].startswith("main in:")


@pytest.mark.parametrize("core, message", [
    (OPEN_CORE.replace("xreplica rin ref_out vdd vss tia\n", ""), "does not hold xmain and xreplica"),
    (OPEN_CORE.replace("xreplica ", "xthird "), "neither xmain nor xreplica"),
])
def test_opened_core_needs_both_tias(core, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.opened_tia(AMPLIFIER, core, wiring_with({}))


def test_opened_tia_needs_the_amplifier():
    with pytest.raises(schematic.SchematicError, match="no subcircuit tia_amplifier"):
        schematic.opened_tia(AMPLIFIER.replace("tia_amplifier", "other"), OPEN_CORE, wiring_with({}))


@pytest.mark.parametrize("text, expected", [
    ("26.1f", 26.1e-15), ("1.5p", 1.5e-12), ("2e-15", 2e-15), ("3n", 3e-9), ("1meg", 1e6), ("2m", 2e-3),
])
def test_capacitor_values_read_with_their_suffix(text, expected):
    assert schematic.farads(text) == pytest.approx(expected)


def test_capacitor_value_without_a_number_is_refused():
    with pytest.raises(ValueError):
        schematic.farads("f26")
