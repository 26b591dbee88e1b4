import math
from pathlib import Path

import pytest

from samlux import devices, line

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "benches" / "lib" / "line.spice"


def element_sum(text, prefix):
    total = 0.0
    for row in text.splitlines():
        fields = row.split()
        if fields and fields[0][0] == prefix and not fields[0].startswith("rg"):
            total += float(fields[3])
    return total


def test_thin_strip_matches_closed_form():
    # hand figure from the closed-form microstrip equations for W/h >= 1 in
    # Pozar, Microwave Engineering, section 3.8, with a strip of no thickness:
    # W/h = 8.85/7.71 = 1.148, eps_eff = 3.01, Z0 = 68.4 ohm
    model = line.line_model(stack={**line.STACK, "TTM2": 1e-3})
    assert model.z0 == pytest.approx(68.4, rel=0.02)
    assert model.eps_eff == pytest.approx(3.01, rel=0.02)


def test_ladder_keeps_z0():
    model = line.line_model()
    text = line.netlist(model)
    inductance = element_sum(text, "l")
    capacitance = element_sum(text, "c")
    assert inductance > 0 and capacitance > 0
    assert capacitance * model.z0 ** 2 == pytest.approx(inductance, rel=0.01)


def test_committed_netlist_is_fresh():
    assert COMMITTED.read_text() == line.netlist(line.line_model())


@pytest.mark.parametrize("change", [
    {"TILTM2": None},
    {"TTM2": "3000"},
    {"RSTM2": math.nan},
    {"TILD3": -540.0},
    {"EPS_R": 0.5},
    {"EPS_R": True},
])
def test_bad_stack_raises(change):
    stack = dict(line.STACK)
    for name, value in change.items():
        if value is None:
            del stack[name]
        else:
            stack[name] = value
    with pytest.raises(ValueError):
        line.line_model(stack=stack)


def test_sweep_parser_rejects_garbled_line():
    names = ["nmos_130"]
    good = ["v-sweep nmos_130", "0.0 1.0e-9", "0.6 2.0e-6", "1.2 3.0e-4"]
    gate, currents = devices.parse_sweep("\n".join(good), names, points=3)
    assert currents["nmos_130"][2] == pytest.approx(3.0e-4)

    garbled = good[:2] + ["0.6 2.0e-6x"] + good[3:]
    with pytest.raises(devices.SweepError):
        devices.parse_sweep("\n".join(garbled), names, points=3)
