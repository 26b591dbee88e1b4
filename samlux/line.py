import math
import sys
import warnings
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve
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
    # passivation over TopMetal2, section 2.16: oxide, then nitride
    "TPASS1": 1500.0,
    "TPASS2": 400.0,
    # TopMetal2 sheet resistance in mohm/sq, section 2.13 (Resistances, Line
    # Width Deltas, Temperature Coefficients); the target of the 7.5 to 14.5 range
    "RSTM2": 11.0,
    # back-end oxide, section 1.1 (Main Processing Sequence and Cross-Section
    # Schematic), fig. 1.1.1; the nominal of 4.1 +- 0.1
    "EPS_R": 4.1,
    # passivation nitride, fig. 1.1.1
    "EPS_NITRIDE": 6.6,
}

# the metal levels between Metal3 and TopMetal2 count as oxide under the strip
DIELECTRIC_LAYERS = ("TILD3", "TMET4", "TILD4", "TMET5", "TILDTM1", "TTM1", "TILTM2")
STACK_NUMBERS = (*DIELECTRIC_LAYERS, "TTM2", "TPASS1", "TPASS2", "RSTM2", "EPS_R", "EPS_NITRIDE")

EPS0 = 8.8541878128e-12
LIGHT = 299792458.0

# field solver grid: finest step at the strip and the layer edges, growing outwards
# to a grounded box 25 heights away, which moves C by well under 1%
GRID_STEP = 0.1e-6
GRID_GROWTH = 1.15
BOX_HEIGHTS = 25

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
    cover: tuple
    eps_nitride: float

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
    for name in STACK_NUMBERS:
        if name not in stack:
            raise ValueError(f"stack value {name} is missing")
        value = stack[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"stack value {name} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"stack value {name} = {value!r} is not a positive number")
    for name in ("EPS_R", "EPS_NITRIDE"):
        if stack[name] < 1:
            raise ValueError(f"stack value {name} = {stack[name]!r} is below 1")


def graded(start, stop, step):
    points = [start]
    while points[-1] + step < stop:
        points.append(points[-1] + step)
        step *= GRID_GROWTH
    points.append(stop)
    return np.array(points)


def grid_axis(edges, low, high):
    # each gap between edges is filled from both of its ends, fine at the edges
    parts = [np.array(edges), edges[0] - graded(0.0, edges[0] - low, GRID_STEP),
             graded(edges[-1], high, GRID_STEP)]
    for start, stop in zip(edges[:-1], edges[1:]):
        middle = (start + stop) / 2
        parts.append(graded(start, middle, GRID_STEP))
        parts.append(stop - graded(0.0, stop - middle, GRID_STEP))
    return np.unique(np.concatenate(parts))


def strip_capacitance(width, height, thickness, layers):
    """quasi-static capacitance per metre of a strip over a ground plane, by finite volumes

    layers are (top, eps_r) from the ground plane up, with air above the last one;
    the layers are taken as planar, so a conformal passivation is flattened
    """
    half = width / 2
    edges = sorted({0.0, height, height + thickness, *(top for top, _ in layers)})
    x = grid_axis([-half, half], -half - BOX_HEIGHTS * height, half + BOX_HEIGHTS * height)
    y = grid_axis(edges, 0.0, edges[-1] + BOX_HEIGHTS * height)
    y = y[y >= 0]
    nx, ny = len(x), len(y)
    dx, dy = np.diff(x), np.diff(y)

    centres = (y[:-1] + y[1:]) / 2
    eps = np.ones((nx - 1, ny - 1))
    bottom = 0.0
    for top, value in layers:
        eps[:, (centres > bottom) & (centres < top)] = value
        bottom = top

    # conductance of each grid edge, the permittivity of the cells on either side
    # weighted by their share of the edge's dual face
    first, second, weight = [], [], []
    node = np.arange(nx * ny).reshape(nx, ny)
    side = np.zeros((nx - 1, 1))
    below = np.hstack([side, eps * dy / 2])
    above = np.hstack([eps * dy / 2, side])
    first.append(node[:-1, :].ravel())
    second.append(node[1:, :].ravel())
    weight.append(((below + above) / dx[:, None]).ravel())
    side = np.zeros((1, ny - 1))
    left = np.vstack([side, eps * dx[:, None] / 2])
    right = np.vstack([eps * dx[:, None] / 2, side])
    first.append(node[:, :-1].ravel())
    second.append(node[:, 1:].ravel())
    weight.append(((left + right) / dy[None, :]).ravel())
    first, second, weight = map(np.concatenate, (first, second, weight))

    # strip at 1 V, ground plane and box at 0 V
    on_strip = ((np.abs(x)[:, None] <= half * (1 + 1e-9))
                & (y[None, :] >= height * (1 - 1e-9))
                & (y[None, :] <= (height + thickness) * (1 + 1e-9)))
    fixed = on_strip.copy()
    fixed[[0, -1], :] = True
    fixed[:, [0, -1]] = True
    potential = np.where(on_strip, 1.0, 0.0).ravel()
    fixed = fixed.ravel()

    free = ~fixed
    count = int(free.sum())
    number = np.full(nx * ny, -1)
    number[free] = np.arange(count)
    rows, columns, values = [number[free]], [number[free]], []
    diagonal = np.bincount(first, weight, nx * ny) + np.bincount(second, weight, nx * ny)
    values.append(diagonal[free])
    rhs = np.zeros(count)
    for a, b in ((first, second), (second, first)):
        inside = free[a] & free[b]
        rows.append(number[a[inside]])
        columns.append(number[b[inside]])
        values.append(-weight[inside])
        boundary = free[a] & fixed[b]
        np.add.at(rhs, number[a[boundary]], weight[boundary] * potential[b[boundary]])
    matrix = coo_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                        shape=(count, count)).tocsr()
    potential[free] = spsolve(matrix, rhs)

    # stored energy at 1 V gives C = 2 W
    return EPS0 * float(np.sum(weight * (potential[first] - potential[second]) ** 2))


def line_model(stack=STACK, width=WIDTH, length=LENGTH, frequency=FREQUENCY,
               loss_tangent=LOSS_TANGENT):
    check_stack(stack)
    height = sum(stack[name] for name in DIELECTRIC_LAYERS) * 1e-9
    thickness = stack["TTM2"] * 1e-9
    sheet_resistance = stack["RSTM2"] * 1e-3
    strip_top = height + thickness

    # oxide under the strip and in the passivation oxide over it, nitride on top, air above
    cover = [(strip_top + stack["TPASS1"] * 1e-9, stack["EPS_R"]),
             (strip_top + (stack["TPASS1"] + stack["TPASS2"]) * 1e-9, stack["EPS_NITRIDE"])]
    capacitance = strip_capacitance(width, height, thickness, cover)
    capacitance_air = strip_capacitance(width, height, thickness, [])
    eps_eff = capacitance / capacitance_air
    z0 = 1 / (LIGHT * math.sqrt(capacitance * capacitance_air))
    inductance = z0 ** 2 * capacitance

    # conductor loss from skrf's uncovered microstrip, whose alpha_c z0 does not depend on
    # the dielectric. the strip is only about 1.5 skin depths thick at 2 GHz, so skrf
    # warns that its surface-resistance loss may be low; R is floored at the DC value.
    # MLine also takes the ground plane to be as good a conductor as the strip, while the
    # thin Metal3 plane is worse (section 2.13), which leaves R low too.
    band = skrf.Frequency(frequency, frequency, 1, unit="Hz")
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="Conductor loss calculation invalid")
        media = MLine(frequency=band, w=width, h=height, t=thickness,
                      ep_r=stack["EPS_R"], rho=sheet_resistance * thickness,
                      tand=loss_tangent, rough=0, model="hammerstadjensen",
                      disp="hammerstadjensen", diel="frequencyinvariant")
    z0_uncovered = float(np.real(media.z0_characteristic[0]))
    resistance = max(2 * z0_uncovered * float(media.alpha_conductor[0]), sheet_resistance / width)

    # every dielectric taken as lossy, an upper bound on G
    conductance = 2 * math.pi * frequency * loss_tangent * capacitance
    values = (z0, eps_eff, resistance, inductance, conductance, capacitance)
    if not all(math.isfinite(value) for value in values) or min(values) <= 0:
        raise ValueError(f"microstrip model gave unusable values {values}")

    return LineModel(
        frequency=frequency, width=width, length=length, height=height,
        thickness=thickness, eps_r=float(stack["EPS_R"]), z0=z0, eps_eff=eps_eff,
        resistance=resistance, inductance=inductance, conductance=conductance,
        capacitance=capacitance, cover=(stack["TPASS1"] * 1e-9, stack["TPASS2"] * 1e-9),
        eps_nitride=float(stack["EPS_NITRIDE"]))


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
        f"* cover of {model.cover[0] * 1e6:.4g} um oxide and {model.cover[1] * 1e6:.4g} um nitride "
        f"(eps_r {model.eps_nitride:g}), then air, by a 2-d field solution",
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
