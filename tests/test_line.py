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


HEIGHT = 7.71e-6


def eps_eff_and_z0(thickness, layers):
    covered = line.strip_capacitance(line.WIDTH, HEIGHT, thickness, layers)
    air = line.strip_capacitance(line.WIDTH, HEIGHT, thickness, [])
    return covered / air, 1 / (line.LIGHT * math.sqrt(covered * air))


def test_thin_uncovered_strip_matches_closed_form():
    # hand figure from the closed-form microstrip equations for W/h >= 1 in
    # Pozar, Microwave Engineering, section 3.8, with a strip of no thickness:
    # W/h = 8.85/7.71 = 1.148, eps_eff = 3.01, Z0 = 68.4 ohm
    eps_eff, z0 = eps_eff_and_z0(1e-9, [(HEIGHT, 4.1)])
    assert z0 == pytest.approx(68.4, rel=0.02)
    assert eps_eff == pytest.approx(3.01, rel=0.02)


def test_uncovered_strip_matches_hammerstad_jensen():
    # skrf's MLine gives 61.1 ohm and 2.777 for the 3 um strip with air above
    eps_eff, z0 = eps_eff_and_z0(3e-6, [(HEIGHT, 4.1)])
    assert z0 == pytest.approx(61.1, rel=0.01)
    assert eps_eff == pytest.approx(2.777, rel=0.01)


def test_strip_buried_in_one_dielectric_sees_its_permittivity():
    eps_eff, _ = eps_eff_and_z0(3e-6, [(1e-3, 4.1)])
    assert eps_eff == pytest.approx(4.1, rel=0.005)


def test_cover_lies_between_air_and_buried():
    model = line.line_model()
    open_eps, open_z0 = eps_eff_and_z0(3e-6, [(HEIGHT, 4.1)])
    assert open_eps * 1.1 < model.eps_eff < 4.1
    assert model.z0 < open_z0 * 0.95
    assert model.inductance == pytest.approx(model.z0 ** 2 * model.capacitance, rel=1e-9)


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
    {"TPASS1": None},
    {"EPS_NITRIDE": 0.0},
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
