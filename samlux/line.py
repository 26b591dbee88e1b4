import math
import sys
import warnings
from dataclasses import dataclass

import numpy as np
import skrf
from skrf.media import MLine

FREQUENCY = 2e9
WIDTH = 8.85e-6
LENGTH = 50e-6
SECTIONS = 4

# layer thicknesses in nm, SG13G2 Process Specification, section 2.16
# (Layer Thickness Values), which gives a single target for each
STACK = {
    "TILD3": 540.0,
    "TMET4": 490.0,
    "TILD4": 540.0,
    "TMET5": 490.0,
    "TILDTM1": 850.0,
    "TTM1": 2000.0,
    "TILTM2": 2800.0,
    "TTM2": 3000.0,
    # TopMetal2 sheet resistance in mohm/sq, section 2.13 (Resistances, Line
    # Width Deltas, Temperature Coefficients); the target of the 7.5 to 14.5 range
    "RSTM2": 11.0,
    # back-end oxide, section 1.1 (Main Processing Sequence and Cross-Section
    # Schematic), fig. 1.1.1; the nominal of 4.1 +- 0.1
    "EPS_R": 4.1,
}

# the metal levels between Metal3 and TopMetal2 count as oxide under the strip;
# MLine has no cover layer, so the passivation over it is left out and C is
# slightly low
DIELECTRIC_LAYERS = ("TILD3", "TMET4", "TILD4", "TMET5", "TILDTM1", "TTM1", "TILTM2")

# the process specification gives no loss tangent, so a usual figure for
# deposited oxide is assumed; it only decides whether G is written
LOSS_TANGENT = 1e-3

# a loss-tangent G grows with frequency, so a fixed resistor is right at 2 GHz
# only and leaks at DC; it is written only when it carries this share of the loss
G_WRITTEN_ABOVE = 0.01


@dataclass(frozen=True)
class LineModel:
    frequency: float
    width: float
    length: float
    height: float
    thickness: float
    eps_r: float
    z0: float
    eps_eff: float
    resistance: float
    inductance: float
    conductance: float
    capacitance: float

    @property
    def q(self):
        return 2 * math.pi * self.frequency * self.inductance / self.resistance

    @property
    def dielectric_share(self):
        return self.conductance * self.z0 ** 2 / self.resistance

    @property
    def writes_conductance(self):
        return self.dielectric_share >= G_WRITTEN_ABOVE


def check_stack(stack):
    for name in (*DIELECTRIC_LAYERS, "TTM2", "RSTM2", "EPS_R"):
        if name not in stack:
            raise ValueError(f"stack value {name} is missing")
        value = stack[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"stack value {name} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"stack value {name} = {value!r} is not a positive number")
    if stack["EPS_R"] < 1:
        raise ValueError(f"stack value EPS_R = {stack['EPS_R']!r} is below 1")


def line_model(stack=STACK, width=WIDTH, length=LENGTH, frequency=FREQUENCY,
               loss_tangent=LOSS_TANGENT):
    check_stack(stack)
    height = sum(stack[name] for name in DIELECTRIC_LAYERS) * 1e-9
    thickness = stack["TTM2"] * 1e-9
    sheet_resistance = stack["RSTM2"] * 1e-3
    band = skrf.Frequency(frequency, frequency, 1, unit="Hz")

    # the strip is only about 1.5 skin depths thick at 2 GHz, so skrf warns that
    # its surface-resistance loss may be low; R is floored at the DC value below.
    # MLine also takes the ground plane to be as good a conductor as the strip,
    # while the thin Metal3 plane is worse (section 2.13), which leaves R low too.
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="Conductor loss calculation invalid")
        media = MLine(frequency=band, w=width, h=height, t=thickness,
                      ep_r=stack["EPS_R"], rho=sheet_resistance * thickness,
                      tand=loss_tangent, rough=0, model="hammerstadjensen",
                      disp="hammerstadjensen", diel="frequencyinvariant")

    # skrf pairs a lossless Z0 with a lossy gamma; solving that pair for RLGC
    # would turn conductor loss into a false shunt G, so the conductor and
    # dielectric parts of alpha map to R and G separately
    omega = 2 * math.pi * frequency
    z0 = float(np.real(media.z0_characteristic[0]))
    beta = float(np.imag(media.gamma[0]))
    alpha_conductor = float(media.alpha_conductor[0])
    alpha_dielectric = float(media.alpha_dielectric[0])

    resistance = max(2 * z0 * alpha_conductor, sheet_resistance / width)
    inductance = z0 * beta / omega
    conductance = 2 * alpha_dielectric / z0
    capacitance = beta / (omega * z0)
    values = (z0, beta, resistance, inductance, conductance, capacitance)
    if not all(math.isfinite(value) for value in values) or min(values) < 0:
        raise ValueError(f"microstrip model gave unusable values {values}")

    return LineModel(
        frequency=frequency, width=width, length=length, height=height,
        thickness=thickness, eps_r=float(stack["EPS_R"]), z0=z0,
        eps_eff=float(np.real(media.ep_reff_f[0])), resistance=resistance,
        inductance=inductance, conductance=conductance, capacitance=capacitance)


def value(number):
    return f"{number:.6g}"


def netlist(model, sections=SECTIONS):
    total_r = model.resistance * model.length
    total_l = model.inductance * model.length
    total_c = model.capacitance * model.length
    total_g = model.conductance * model.length
    if model.writes_conductance:
        conductance_note = f"G {total_g * 1e6:.4g} uS, split over the capacitors"
    else:
        conductance_note = (f"G left out, dielectric loss is {model.dielectric_share * 100:.2g}%"
                            " of conductor loss")

    lines = [
        "* generated by samlux/line.py, do not edit by hand "
        "(python3 -m samlux.line benches/lib/line.spice)",
        f"* TopMetal2 microstrip over a Metal3 ground plane, "
        f"{model.length * 1e6:g} um long, {model.width * 1e6:g} um wide",
        f"* oxide {model.height * 1e6:.4g} um from Metal3 top to TopMetal2 bottom, "
        f"eps_r {model.eps_r:g}, TopMetal2 {model.thickness * 1e6:.4g} um thick",
        f"* at {model.frequency / 1e9:g} GHz: Z0 {model.z0:.4g} ohm, "
        f"eps_eff {model.eps_eff:.4g}, Q = wL/R {model.q:.3g}",
        f"* totals: R {total_r * 1e3:.4g} mohm, L {total_l * 1e12:.4g} pH, "
        f"C {total_c * 1e15:.4g} fF, {conductance_note}",
        f"* {sections} symmetric pi sections, shunt halves merged at the inner nodes",
        ".subckt line in out gnd",
    ]

    nodes = ["in"] + [f"n{index}" for index in range(1, sections)] + ["out"]
    for index, node in enumerate(nodes):
        if index > 0:
            lines.append(f"r{index} {nodes[index - 1]} a{index} {value(total_r / sections)}")
            lines.append(f"l{index} a{index} {node} {value(total_l / sections)}")
        share = 0.5 if index in (0, sections) else 1.0
        lines.append(f"c{index} {node} gnd {value(share * total_c / sections)}")
        if model.writes_conductance:
            lines.append(f"rg{index} {node} gnd {value(sections / (share * total_g))}")
    lines.append(".ends line")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m samlux.line OUTPUT", file=sys.stderr)
        return 2
    model = line_model()
    with open(argv[0], "w") as output:
        output.write(netlist(model))
    print(f"Z0       {model.z0:.4g} ohm")
    print(f"eps_eff  {model.eps_eff:.4g}")
    print(f"Q        {model.q:.3g} at {model.frequency / 1e9:g} GHz")
    print(f"R total  {model.resistance * model.length * 1e3:.4g} mohm")
    print(f"L total  {model.inductance * model.length * 1e12:.4g} pH")
    print(f"C total  {model.capacitance * model.length * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
