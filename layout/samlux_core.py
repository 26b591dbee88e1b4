import math
import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (END, GRID, WIRE, WIRE_M1, Canvas, Transistor, new_layout, number, place,  # noqa: E402
                     read_subcircuits, snap, tie, um, write)

ROOT = Path(os.environ.get("SAMLUX_ROOT", os.getcwd()))
OUTPUT = ROOT / os.environ.get("SAMLUX_GDS", "build/gds/samlux_core.gds")
MIM_AREA = 1.3
NOTES = set()
# minimum width on the long input runs, which are mostly fringe capacitance (0.5 fF less on iin in signoff extract)
INPUT_WIRE = 0.2


# netlists

def tia_devices():
    """The amplifier's devices and the feedback passives, on the TIA's own net names."""
    circuits = ROOT / "circuits"
    subcircuits = read_subcircuits(*(circuits / name for name in ["tia.spice", "tia_amplifier.spice", "tia_feedback.spice"]))
    top = subcircuits["tia"]
    amplifier, passives = [], []
    for instance in top["elements"]:
        inner = subcircuits[instance["model"]]
        nets = dict(zip(inner["ports"], instance["nodes"]))
        for element in inner["elements"]:
            pins = [nets.get(node, f"{instance['name']}.{node}") for node in element["nodes"]]
            device = {"name": element["name"], "model": element["model"], "pins": pins,
                      **{key: number(value) * 1e6 for key, value in element["params"].items() if key in ("w", "l")},
                      "ng": int(number(element["params"].get("ng", "1")))}
            inside = instance["model"] == "tia_amplifier"
            drawn = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd") if inside else ("rppd", "cap_cmim")
            if element["model"] not in drawn or element["model"] == "rppd" and pins[2] != "vss":
                raise SystemExit(f"{instance['model']}: no layout for {element['model']} {element['name']} on {pins}")
            (amplifier if inside else passives).append(device)
    return amplifier, passives


def input_stage(amplifier):
    """The cascoded nmos input stage with its rppd load, and the transistors of the cells after it."""
    transistors = [d for d in amplifier if d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    inputs = [t for t in transistors if t["model"] == "sg13_lv_nmos" and t["pins"][1] == "in" and t["pins"][2:] == ["vss", "vss"]]
    if len(inputs) != 1:
        raise SystemExit("the amplifier has no single nmos input device on in")
    first = inputs[0]
    cascodes = [t for t in transistors if t["model"] == "sg13_lv_nmos" and t["pins"][1:] == ["vdd", first["pins"][0], "vss"]]
    if len(cascodes) != 1:
        raise SystemExit(f"{first['name']} has no single nmos cascode gated by vdd")
    cascode = cascodes[0]
    loads = [d for d in amplifier if d["model"] == "rppd" and sorted(d["pins"][:2]) == sorted(["vdd", cascode["pins"][0]])]
    others = [d for d in amplifier if d not in transistors and d not in loads]
    if len(loads) != 1 or others:
        raise SystemExit(f"the input stage needs one rppd from vdd to {cascode['pins'][0]} and nothing else beside the transistors")
    stage = {"gate": "in", "drain": cascode["pins"][0], "input": first, "cascode": cascode, "load": loads[0]}
    return stage, [t for t in transistors if t is not first and t is not cascode]


def tia_stages(transistors, start):
    """Common-source cells in signal order from start, each with one diode-connected load of the other type."""
    drivers, diodes = [], []
    for device in transistors:
        rail = "vss" if device["model"] == "sg13_lv_nmos" else "vdd"
        if device["pins"][2:] != [rail, rail]:
            raise SystemExit(f"{device['name']} has its source or body off its rail")
        (diodes if device["pins"][0] == device["pins"][1] else drivers).append(device)
    stages, net = [], start
    while True:
        driven = [d for d in drivers if d["pins"][1] == net]
        if not driven:
            break
        if len(driven) != 1:
            raise SystemExit(f"more than one device is driven by {net}")
        driver = driven[0]
        drain = driver["pins"][0]
        loads = [d for d in diodes if d["pins"][0] == drain]
        if len(loads) != 1 or loads[0]["model"] == driver["model"]:
            raise SystemExit(f"{driver['name']} needs one diode load of the other type on {drain}")
        stages.append({"gate": net, "drain": drain, "columns": [{"driver": driver, "load": loads[0]}]})
        net = drain
    if net != "out" or 2 * len(stages) != len(transistors):
        raise SystemExit(f"the amplifier is not a chain of common-source cells from {start} to out")
    return stages


def column_devices(column):
    """The column's nmos and pmos, whichever of them drives."""
    pair = (column["driver"], column["load"])
    return sorted(pair, key=lambda device: device["model"] != "sg13_lv_nmos")


UNIT_PINS = {
    "xmcell": ["tail", "nbias", "vss", "vss"], "xmon": ["main", "bit", "tail", "vss"],
    "xmoff": ["replica", "bitb", "tail", "vss"], "xmin": ["bitb", "bit", "vss", "vss"],
    "xmip": ["bitb", "bit", "vdd", "vdd"],
}


def trim_units():
    """Sizes of the unit's devices, and the bit of every unit."""
    subcircuits = read_subcircuits(ROOT / "circuits/trim_dac.spice", ROOT / "circuits/trim_unit.spice")
    unit = subcircuits["trim_unit"]
    if {e["name"]: e["nodes"] for e in unit["elements"]} != UNIT_PINS:
        raise SystemExit("trim_unit is not wired as the layout draws it")
    sizes = {e["name"]: (number(e["params"]["w"]) * 1e6, number(e["params"]["l"]) * 1e6, int(number(e["params"].get("ng", "1"))))
             for e in unit["elements"]}
    bits = [int(i["nodes"][2][-1]) for i in subcircuits["trim_dac"]["elements"] if i["model"] == "trim_unit"]
    return sizes, bits


def trim_reference(sizes, fingers):
    """Checks that the reference is a diode of the given count of the unit's own current fingers."""
    subcircuits = read_subcircuits(ROOT / "circuits/samlux_core.spice", ROOT / "circuits/trim_reference.spice")
    instances = [e for e in subcircuits["samlux_core"]["elements"] if e["model"] == "trim_reference"]
    if len(instances) != 1 or instances[0]["nodes"] != ["nbias", "vss"]:
        raise SystemExit("samlux_core needs one trim_reference from nbias to vss")
    reference = subcircuits["trim_reference"]
    wiring = [(e["nodes"], e["model"]) for e in reference["elements"]]
    if reference["ports"] != ["nbias", "vss"] or wiring != [(["nbias", "nbias", "vss", "vss"], "sg13_lv_nmos")]:
        raise SystemExit("trim_reference is not one sg13_lv_nmos diode from nbias to vss, as the layout draws it")
    params = reference["elements"][0]["params"]
    w, l = number(params["w"]) * 1e6, number(params["l"]) * 1e6
    ng = int(number(params.get("ng", "1")))
    unit_w, unit_l, unit_ng = sizes["xmcell"]
    if ng != fingers or not math.isclose(w / ng, unit_w / unit_ng) or not math.isclose(l, unit_l):
        raise SystemExit(f"trim_reference holds w={w:g}u l={l:g}u ng={ng}, but the layout draws {fingers} fingers "
                         f"of {unit_w / unit_ng:g} x {unit_l:g} um, the unit's own current device")


# tia

GAP = 3.0
RAIL_IN, RAIL_OUT = 0.40, 2.20
PITCH = 1.0


def cell_column(canvas, column, x0, y0, top, gate_y, drain_y):
    """Nmos from y0 up, pmos mirrored down from top so the gates face; gate pad left, drain link right.

    The driver's gate drops to the gate track and the load's gate to the drain track, so each
    row puts its gate track on the driver's side of the gap.
    """
    n_device, p_device = column_devices(column)
    n = Transistor(canvas, "nmos", n_device["w"], n_device["l"], n_device["ng"])
    p = Transistor(canvas, "pmos", p_device["w"], p_device["l"], p_device["ng"])
    ny = place(canvas, n, x0, y0)
    py = place(canvas, p, x0, top, flip=True)
    gate_x = x0 + 0.45
    drain_x = x0 + max(n.right, p.right) + 0.45

    # gate straps, the nmos's up and the pmos's down
    n_y = gate_y if column["driver"] is n_device else drain_y
    p_y = drain_y if n_y == gate_y else gate_y
    canvas.box("m1", gate_x - WIRE_M1 / 2, ny(n.wf + 0.20), gate_x + WIRE_M1 / 2, n_y + 0.2)
    canvas.box("m1", gate_x - WIRE_M1 / 2, p_y - 0.2, gate_x + WIRE_M1 / 2, py(p.wf + 0.20))
    canvas.via(gate_x, gate_y, 1, 2)
    canvas.box("m2", gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    canvas.via(gate_x, gate_y, 2, 3)
    canvas.via(gate_x, drain_y, 1, 2)
    canvas.hwire("m2", gate_x, drain_x, drain_y)

    # drain link
    canvas.hwire("m2", x0 + n.drain_x[0], drain_x, ny(n.drain_y))
    canvas.hwire("m2", x0 + p.drain_x[0], drain_x, py(p.drain_y))
    canvas.vwire("m2", drain_x, ny(n.drain_y), py(p.drain_y))
    canvas.via(drain_x, drain_y, 2, 3)
    return {"gate": gate_x, "drain": drain_x, "left": x0 + min(n.left, p.left), "right": drain_x + END,
            "pmos": (x0 + p.left - 0.31, x0 + p.right + 0.31)}


def cascode_row(canvas, stage, right):
    """Input device at the left next to the channel, cascode at the right, and the load turned a quarter above it.

    Node a is the cascode's drain link, which runs up into the load's near end.
    """
    n = Transistor(canvas, "nmos", stage["input"]["w"], stage["input"]["l"], stage["input"]["ng"])
    c = Transistor(canvas, "nmos", stage["cascode"]["w"], stage["cascode"]["l"], stage["cascode"]["ng"])
    load = stage["load"]

    # the cascode sits 0.55 um up, so its source bar (node ca) keeps M1.e clear of the vss rail
    lift = 0.55
    c_x = right - (c.right + 0.45 + END)
    drain_x = c_x + c.right + 0.45
    link_x = c_x - 0.6
    n_x = link_x - 0.6 - n.right
    place(canvas, n, n_x, 0.0)
    place(canvas, c, c_x, lift)
    n_wf = max(n.wf, lift + c.wf)
    gate_y, drain_y = n_wf + GAP / 2 - 0.4, n_wf + GAP / 2 + 0.4

    # input gate pad
    gate_x = n_x + 0.45
    canvas.box("m1", gate_x - WIRE_M1 / 2, n.wf + 0.20, gate_x + WIRE_M1 / 2, gate_y + 0.2)
    canvas.via(gate_x, gate_y, 1, 2)
    canvas.box("m2", gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    canvas.via(gate_x, gate_y, 2, 3)

    # node ca
    canvas.hwire("m2", n_x + n.drain_x[-1], link_x, n.drain_y)
    canvas.vwire("m2", link_x, lift - 0.55, n.drain_y)
    canvas.via(link_x, lift - 0.55, 1, 2)
    canvas.box("m1", link_x - 0.2, lift - 0.70, c_x + c.left + 0.1, lift - 0.40)

    # load
    resistor = canvas.pcell("rppd", {"w": um(load["w"]), "l": um(load["l"]), "b": "0"})
    r_x, r_y = drain_x - 0.28, lift + c.wf + 0.48 + 0.7
    canvas.place(resistor, pya.DTrans(pya.DTrans.R90, pya.DVector(snap(r_x), snap(r_y))))
    top = r_y + load["w"] + 0.3
    far_x = r_x - load["l"] - 0.28
    canvas.box("m1", far_x - 0.15, r_y + load["w"] - 0.5, far_x + 0.15, top + RAIL_IN + 0.2)

    # node a
    canvas.hwire("m2", c_x + c.drain_x[0], drain_x, lift + c.drain_y)
    canvas.vwire("m2", drain_x, lift + c.drain_y, drain_y)
    canvas.via(drain_x, drain_y, 1, 3)

    # cascode gate to vdd beside the axis
    vdd_x = right + 0.45
    strap_y = lift + c.wf + 0.20
    canvas.box("m1", c_x + c.right - 0.1, strap_y, vdd_x + WIRE_M1 / 2, strap_y + 0.26)
    canvas.box("m1", vdd_x - WIRE_M1 / 2, strap_y, vdd_x + WIRE_M1 / 2, top + RAIL_IN + 0.2)

    column = {"gate": gate_x, "drain": drain_x, "left": n_x + n.left, "right": drain_x + END}
    return {"stage": stage, "columns": [column], "bottom": 0.0, "top": top, "gate_y": gate_y, "drain_y": drain_y,
            "left": column["left"], "right": right, "p_wf": 0.0}


def draw_rows(canvas, first, stages, right):
    """One row per stage, stacked upwards from the input stage, each cell in one column at the right."""
    rows = [cascode_row(canvas, first, right)]
    y0 = rows[0]["top"] + RAIL_OUT + 0.05 + 1.0 + RAIL_OUT
    for stage in stages:
        sized = [(c, *(Transistor(canvas, kind, d["w"], d["l"], d["ng"]) for kind, d in zip(("nmos", "pmos"), column_devices(c))))
                 for c in stage["columns"]]
        n_wf = max(n.wf for _, n, _ in sized)
        p_wf = max(p.wf for _, _, p in sized)
        top = y0 + n_wf + GAP + p_wf
        low, high = y0 + n_wf + GAP / 2 - 0.9, y0 + n_wf + GAP / 2 + 0.9
        nmos_drives = stage["columns"][0]["driver"]["model"] == "sg13_lv_nmos"
        gate_y, drain_y = (low, high) if nmos_drives else (high, low)
        placed, x_right = [], right
        for column, n, p in sized:
            width = max(n.right, p.right) + 0.45 + END
            placed.append(cell_column(canvas, column, x_right - width, y0, top, gate_y, drain_y))
            x_right -= width + 1.2
        rows.append({"stage": stage, "columns": placed, "bottom": y0, "top": top, "gate_y": gate_y, "drain_y": drain_y,
                     "left": min(c["left"] for c in placed), "right": right, "p_wf": p_wf})
        y0 = top + RAIL_OUT + 0.05 + 1.0 + RAIL_OUT
    return rows


def draw_rails(canvas, rows, left, right):
    """Vss rail with a substrate tie under every row, vdd rail over it with an n-well tie where the row holds pmos."""
    for row in rows:
        bottom, top = row["bottom"], row["top"]
        canvas.box("m1", left, bottom - RAIL_OUT, right, bottom - RAIL_IN)
        canvas.box("m1", left, top + RAIL_IN, right, top + RAIL_OUT)
        # ties stop 1 um short of the axis, so the mirrored ties' buried layers keep NBL.b apart
        tie_left, tie_right = row["left"] - 0.5, right - 1.0
        tie(canvas, "ptap1", tie_left, bottom - 1.85, tie_right - tie_left, 0.8)
        wells = [c["pmos"][0] for c in row["columns"] if "pmos" in c]
        if not wells:
            continue
        tie(canvas, "ntap1", tie_left, top + 0.95, tie_right - tie_left, 1.0)
        well_left = min([tie_left - 0.24] + wells)
        canvas.box("nwell", well_left, top - row["p_wf"] - 0.31, right, top + RAIL_OUT + 0.05)


def draw_tia(canvas, amplifier, passives, extra=()):
    """One TIA left of the core axis at x = 0; the other is its mirror image."""
    first, transistors = input_stage(amplifier)
    rows = draw_rows(canvas, first, tia_stages(transistors, first["drain"]), -1.0)

    # channel of spines; the input sits next to the rows and far from the output, to keep coupling across R_F low
    nets = ["in", "vss", "vdd", "out"]
    channel_right = min(r["left"] for r in rows) - 1.5
    spine = {net: channel_right - k * PITCH for k, net in enumerate(nets)}
    channel_left = min(spine.values())
    reach = {net: [] for net in spine}
    draw_rails(canvas, rows, spine["vdd"] - 0.3, 0.0)
    for row in rows:
        canvas.via(spine["vss"], row["bottom"] - 1.3, 1, 2)
        canvas.via(spine["vdd"], row["top"] + 1.3, 1, 2)
        reach["vss"].append(row["bottom"] - 1.3)
        reach["vdd"].append(row["top"] + 1.3)

    # row tracks; an inner node climbs straight up on Metal4 from one stage's output to the next stage's input
    for k, row in enumerate(rows):
        stage, first, last = row["stage"], row["columns"][0], row["columns"][-1]
        if stage["gate"] in spine:
            canvas.hwire("m3", spine[stage["gate"]], first["gate"], row["gate_y"], INPUT_WIRE if stage["gate"] == "in" else None)
            canvas.via(spine[stage["gate"]], row["gate_y"], 2, 3)
            reach[stage["gate"]].append(row["gate_y"])
        else:
            below = rows[k - 1]
            riser = below["columns"][0]["drain"]
            canvas.hwire("m3", first["gate"], riser, row["gate_y"])
            canvas.via(riser, row["gate_y"], 3, 4)
            canvas.vwire("m4", riser, below["drain_y"], row["gate_y"])
            canvas.via(riser, below["drain_y"], 3, 4)
        if stage["drain"] in spine:
            canvas.hwire("m3", spine[stage["drain"]], first["drain"], row["drain_y"])
            canvas.via(spine[stage["drain"]], row["drain_y"], 2, 3)
            reach[stage["drain"]].append(row["drain_y"])
        else:
            canvas.hwire("m3", last["drain"] - 0.3, first["drain"], row["drain_y"])

    # passives left of the channel, beside the input stage
    # resistors go first, so the input track ends at C_F's top plate and the replica load is one hop further
    devices = sorted(passives, key=lambda device: device["model"] == "cap_cmim") + list(extra)

    # one track a net below the passives, the input's level with the input gate, the output's above them
    order = [net for net in spine if net not in ("out", "vss", "in")] + ["vss", "in"]
    used = {pin for device in devices for pin in device["pins"][:2]}
    below = [n for n in order if n in used]
    field = rows[0]["gate_y"] - (len(below) - 1) * 1.0
    track = {net: field + k * 1.0 for k, net in enumerate(below)}
    base = max(track.values()) + 1.5
    x = channel_left - 1.5
    terminals = []
    for device in devices:
        if device["model"] == "rppd":
            resistor = canvas.pcell("rppd", {"w": um(device["w"]), "l": um(device["l"]), "b": "0"})
            x -= device["w"] + 1.2
            origin_y = base + 0.61
            canvas.place(resistor, pya.DTrans(pya.DVector(snap(x), snap(origin_y))))
            middle = x + device["w"] / 2
            low_y, high_y = origin_y - 0.28, origin_y + device["l"] + 0.28
            canvas.via(middle, low_y, 1, 2)
            canvas.box("m2", middle - 0.15, low_y - 0.2, middle + 0.15, low_y + 0.15)
            terminals.append((device["pins"][0], middle, low_y))
            side = x + device["w"] + 0.45
            canvas.via(middle, high_y, 1, 2)
            canvas.hwire("m2", middle, side, high_y)
            terminals.append((device["pins"][1], side, high_y))
            x -= 0.6
        else:
            x -= device["w"] + 0.6 + 3.0
            origin = (x, base + 1.6)
            length = device["l"]
            if device["w"] * length < MIM_AREA:
                # MIM.f: grow the length to the next grid step, a change that stays inside the lvs size tolerance
                length = math.ceil(MIM_AREA / device["w"] / GRID) * GRID
                NOTES.add(f"note: {device['name']} is drawn {device['w']:g} x {length:g} um to meet MIM.f")
            capacitor = canvas.pcell("cmim", {"w": um(device["w"]), "l": um(length)})
            canvas.place(capacitor, pya.DTrans(pya.DVector(snap(origin[0]), snap(origin[1]))))
            middle_x, middle_y = snap(origin[0] + device["w"] / 2), snap(origin[1] + length / 2)

            # bottom plate by a Metal5 tab, above the plate when it goes to the output
            if device["pins"][1] == "out":
                tab_y = origin[1] + length + 0.6 + 0.55
                canvas.box("m5", middle_x - 0.3, origin[1] + length + 0.5, middle_x + 0.3, tab_y + 0.3)
            else:
                tab_y = origin[1] - 0.6 - 0.55
                canvas.box("m5", middle_x - 0.3, tab_y - 0.3, middle_x + 0.3, origin[1] - 0.5)
            canvas.via(middle_x, tab_y, 2, 5)
            canvas.box("m2", middle_x - 0.15, tab_y - 0.2, middle_x + 0.15, tab_y + 0.2)
            terminals.append((device["pins"][1], middle_x, tab_y))

            # top plate by a TopMetal1 strap out to the right, down through a Metal5 island
            via_x = snap(origin[0] + device["w"] + 0.6 + 0.3 + 0.31)
            canvas.box("tm1", min(middle_x - 0.82, origin[0]), middle_y - 0.82, via_x + 0.82, middle_y + 0.82)
            canvas.box("tv1", via_x - 0.21, middle_y - 0.21, via_x + 0.21, middle_y + 0.21)
            canvas.box("m5", via_x - 0.31, middle_y - 0.31, via_x + 0.31, middle_y + 0.31)
            canvas.via(via_x, middle_y, 2, 5)
            canvas.box("m2", via_x - 0.15, middle_y - 0.2, via_x + 0.15, middle_y + 0.2)
            terminals.append((device["pins"][0], via_x, middle_y))
            x -= 0.6
    if "out" in used:
        track["out"] = max(ty for pin, _, ty in terminals if pin == "out") + 1.0
    for net, y in track.items():
        ends = [tx for pin, tx, _ in terminals if pin == net]
        canvas.hwire("m3", min(ends), spine[net], y, INPUT_WIRE if net == "in" else None)
        canvas.via(spine[net], y, 2, 3)
        reach[net].append(y)
    for net, tx, ty in terminals:
        canvas.vwire("m2", tx, track[net], ty)
        canvas.via(tx, track[net], 2, 3)
    return {"spine": spine, "reach": reach, "bottom": rows[0]["bottom"] - RAIL_OUT}


# trim dac

BITS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
CORE_ROWS, CORE_COLUMNS = 2, 16
REFERENCE_TIERS = 2


def centroid_plan(bits, rows, columns):
    """Slots of the core, filled in point-symmetric pairs so every bit's centroid is the array's centre."""
    mirror = lambda rc: (rows - 1 - rc[0], columns - 1 - rc[1])
    pairs = sorted(((r, c) for r in range(rows) for c in range(columns) if (r, c) < mirror((r, c))),
                   key=lambda rc: ((rc[0] - (rows - 1) / 2) ** 2 + (rc[1] - (columns - 1) / 2) ** 2, rc))
    counts = {bit: bits.count(bit) for bit in set(bits)}
    if rows * columns != len(bits) + 1 or any(counts[bit] != 2 ** bit for bit in counts) or 0 not in counts:
        raise SystemExit("the trim dac is not 31 binary-weighted units")

    # the unpaired unit of bit 0 takes the centre pair, with a dummy as its twin
    first = pairs.pop(0)
    plan = {first: 0, mirror(first): None}
    wanted = {bit: counts[bit] // 2 for bit in counts if bit > 0}
    given = {bit: 0 for bit in wanted}
    for k, pair in enumerate(pairs, 1):
        open_bits = [b for b in wanted if given[b] < wanted[b]]
        bit = max(open_bits, key=lambda b: (wanted[b] * k / len(pairs) - given[b], b))
        given[bit] += 1
        plan[pair] = plan[mirror(pair)] = bit
    return plan


class Unit:
    """A trim unit upright: the current cell with its drain up, the bit inverter, then the steering pair.

    Two rows face each other about main_y, where the shared main input line runs.
    """

    def __init__(self, canvas, sizes):
        self.current = c = Transistor(canvas, "nmos", *sizes["xmcell"])
        self.on = Transistor(canvas, "nmos", *sizes["xmon"])
        self.off = Transistor(canvas, "nmos", *sizes["xmoff"])
        self.inverter_n = n = Transistor(canvas, "nmos", *sizes["xmin"])
        self.inverter_p = p = Transistor(canvas, "pmos", *sizes["xmip"])

        # the current cell is turned a quarter: its (x, y) lands on (X - y, Y0 + x)
        self.X, self.Y0 = 0.34 + c.wf + 0.46, RAIL_OUT + 0.6
        self.gate_x = self.X - c.gate_y
        self.tail_x = self.X - c.drain_y
        self.tail_y = self.Y0 + c.drain_x[-1]
        cell_top = self.Y0 + max(c.right, c.drain_x[-1] + 0.3)
        self.nbias_y = self.Y0 + 1.5
        self.bit_y = {net: self.Y0 + 3.0 + 0.8 * k for k, net in enumerate(BITS)}
        if max(self.bit_y.values()) > cell_top - 2.0:
            raise SystemExit("the current cell is too short for the bit lines beside it")

        self.inverter_x = self.X + 0.5
        self.bit_x = 0.2
        self.inverter_y = cell_top + 2.5
        self.well_top = self.inverter_y + n.wf + 2.0 + p.wf
        self.link_x = self.inverter_x + max(n.right, p.right) + 0.45
        self.switch_y = self.well_top + 3.3
        self.on_x = 0.3
        self.off_x = self.on_x + self.on.right + 0.9
        # main line just above the pair and replica line just below, on drain stubs of equal length
        self.main_y = self.switch_y + max(self.on.wf, self.off.wf) + 0.75
        self.replica_y = self.switch_y + self.off.drain_y - (self.main_y - self.switch_y - self.on.drain_y)
        self.width = max(self.link_x + 0.44, self.X + 0.7 + 1.0)

    def draw(self, canvas, bit):
        c = self.current
        canvas.place(c.cell, pya.DTrans(pya.DTrans.R90, pya.DVector(snap(self.X), snap(self.Y0))))
        canvas.box("m1", self.X + 0.4, RAIL_OUT - 0.3, self.X + 0.7, self.Y0 + 0.2)
        if bit is None:
            canvas.box("m1", self.gate_x - 0.13, RAIL_OUT - 0.3, self.gate_x + 0.13, self.Y0 + 0.3)
            canvas.vwire("m2", self.tail_x, 1.0, self.tail_y)
            canvas.via(self.tail_x, 1.0, 1, 2)
            return
        canvas.via(self.gate_x, self.nbias_y, 1, 3)

        # bit inverter, nmos up and pmos mirrored down so the gates face
        n, p = self.inverter_n, self.inverter_p
        x, y = self.inverter_x, self.inverter_y
        place(canvas, n, x, y)
        place(canvas, p, x, self.well_top, flip=True)
        gate_x, gate_y = x + 0.45, y + n.wf + 1.0
        canvas.box("m1", gate_x - WIRE_M1 / 2, y + n.wf + 0.2, gate_x + WIRE_M1 / 2, self.well_top - p.wf - 0.2)
        canvas.via(gate_x, gate_y, 1, 3)
        canvas.hwire("m3", self.bit_x, gate_x, gate_y)
        canvas.via(self.bit_x, gate_y, 2, 3)
        canvas.hwire("m2", x + n.drain_x[0], self.link_x, y + n.drain_y)
        canvas.hwire("m2", x + p.drain_x[0], self.link_x, self.well_top - p.drain_y)

        # steering pair on a shared tail
        on, off, switch_y = self.on, self.off, self.switch_y
        place(canvas, on, self.on_x, switch_y)
        place(canvas, off, self.off_x, switch_y)
        canvas.box("m1", self.on_x + on.left, switch_y - 0.70, self.off_x + off.right, switch_y - 0.40)
        canvas.via(self.tail_x, switch_y - 0.55, 1, 2)
        canvas.vwire("m2", self.tail_x, self.tail_y, switch_y - 0.55)

        # bit to the line and the main switch, bitb to the replica switch
        on_gate, off_gate = switch_y + on.gate_y, switch_y + off.gate_y
        canvas.box("m1", self.bit_x - 0.15, on_gate - 0.13, self.on_x + on.left, on_gate + 0.13)
        canvas.via(self.bit_x, on_gate, 1, 2)
        canvas.vwire("m2", self.bit_x, self.bit_y[f"trim{bit}"], on_gate)
        canvas.via(self.bit_x, self.bit_y[f"trim{bit}"], 2, 3)
        canvas.box("m1", self.off_x + off.right, off_gate - 0.13, self.link_x + 0.15, off_gate + 0.13)
        canvas.via(self.link_x, off_gate, 1, 2)
        canvas.vwire("m2", self.link_x, y + n.drain_y, off_gate)

        # drains to the input lines
        for device, origin, line in ((on, self.on_x, self.main_y), (off, self.off_x, self.replica_y)):
            stub = origin + device.drain_x[-1]
            canvas.vwire("m2", stub, switch_y + device.drain_y, line)
            canvas.via(stub, line, 2, 3)


class ReferencePair:
    """Two reference fingers turned like the unit's current cell, mirrored about one gate strap mid-slot.

    Each finger ties its drain to the strap past the poly's end, and the sources keep to the slot's sides.
    """

    def __init__(self, canvas, sizes, unit):
        w, l, ng = sizes["xmcell"]
        self.finger = f = Transistor(canvas, "nmos", w / ng, l, 1)
        self.cell = canvas.layout.cell("trim_reference_finger")
        if self.cell is None:
            self.cell = canvas.layout.create_cell("trim_reference_finger")
            inner = Canvas(canvas.layout, self.cell)
            inner.place(f.cell, pya.DTrans())
            drain = f.drain_x[-1]
            inner.box("m1", drain - 0.135, f.drain_y - 0.2, drain + 0.135, f.gate_y + 0.13)
            # nothing leaves the drain via here, so its pad grows to M2.d's least area
            inner.box("m2", drain - 0.15, f.drain_y - 0.25, drain + 0.15, f.drain_y + 0.25)
        self.Y0, self.nbias_y = unit.Y0, unit.nbias_y
        self.gate_x = unit.width / 2
        self.left_x, self.right_x = self.gate_x - f.gate_y, self.gate_x + f.gate_y

    def draw(self, canvas, real):
        canvas.place(self.cell, pya.DTrans(pya.DTrans.M45, pya.DVector(snap(self.left_x), snap(self.Y0))))
        canvas.place(self.cell, pya.DTrans(pya.DTrans.R90, pya.DVector(snap(self.right_x), snap(self.Y0))))
        for x in (self.left_x - 0.7, self.right_x + 0.4):
            canvas.box("m1", x, RAIL_OUT - 0.3, x + 0.3, self.Y0 + 0.2)
        if real:
            canvas.via(self.gate_x, self.nbias_y, 1, 3)
        else:
            canvas.box("m1", self.gate_x - 0.13, RAIL_OUT - 0.3, self.gate_x + 0.13, self.Y0 + 0.3)


def draw_dac(canvas, sizes, bits, x_left, risers):
    """Two facing rows of upright units with a dummy column at each end, and the reference's tiers outside them.

    Every slot of the plan, the twin dummy too, has a pair of reference fingers in each tier under its current cell,
    so the reference's centroid is the array's. The input lines run on Metal3 over the real units only and leave on
    Metal5 at the x that risers gives. The bottom tier's rail is at y = 0.
    """
    unit = Unit(canvas, sizes)
    pair = ReferencePair(canvas, sizes, unit)
    plan = centroid_plan(bits, CORE_ROWS, CORE_COLUMNS)
    trim_reference(sizes, 2 * REFERENCE_TIERS * len(plan))
    columns = CORE_COLUMNS + 2
    x_right = x_left + columns * unit.width
    strap = {net: x_left - 1.5 - k * PITCH for k, net in enumerate(["nbias", *BITS, "vss", "vdd"])}
    top = 2 * unit.main_y
    tier = snap(unit.inverter_y - RAIL_OUT)
    low = REFERENCE_TIERS * tier
    base = canvas.view(pya.DTrans(pya.DVector(0, snap(low))))

    def span(side, stub):
        first, last = x_left + unit.width + stub, x_left + CORE_COLUMNS * unit.width + stub
        return min(first, risers[side]), max(last, risers[side])

    p = unit.inverter_p
    for r in range(CORE_ROWS):
        row = base.view(pya.DTrans(pya.DTrans.M0, pya.DVector(0, snap(top))) if r else pya.DTrans())
        for c in range(columns):
            slot = (r, c - 1)
            unit.draw(row.view(pya.DTrans(pya.DVector(snap(x_left + c * unit.width), 0))), plan.get(slot))

        # reference tiers, each as tall as the current cells with its own rail
        for k in range(1, REFERENCE_TIERS + 1):
            level = row.view(pya.DTrans(pya.DVector(0, -k * tier)))
            for c in range(columns):
                pair.draw(level.view(pya.DTrans(pya.DVector(snap(x_left + c * unit.width), 0))), (r, c - 1) in plan)
            level.box("m1", strap["vss"] - 0.3, 0.0, x_right, RAIL_OUT)
            level.via(strap["vss"], RAIL_OUT / 2, 1, 2)
            tie(level, "ptap1", x_left + 0.5, 0.5, x_right - x_left - 1.0, 0.8)
            level.hwire("m3", strap["nbias"], x_right - 0.3, unit.nbias_y)
            level.via(strap["nbias"], unit.nbias_y, 2, 3)

        # rails and their ties
        rails = [("vss", 0.0, RAIL_OUT, "ptap1", 0.5, 0.8),
                 ("vss", unit.inverter_y - RAIL_OUT, unit.inverter_y - RAIL_IN, "ptap1", unit.inverter_y - 1.85, 0.8),
                 ("vdd", unit.well_top + RAIL_IN, unit.well_top + RAIL_OUT, "ntap1", unit.well_top + 0.95, 1.0)]
        for net, bottom, upper, tie_name, tie_y, tie_l in rails:
            row.box("m1", strap[net] - 0.3, bottom, x_right, upper)
            row.via(strap[net], (bottom + upper) / 2, 1, 2)
            tie(row, tie_name, x_left + 0.5, tie_y, x_right - x_left - 1.0, tie_l)
        row.box("nwell", x_left + 0.2, unit.well_top - p.wf - 0.31, x_right - 0.2, unit.well_top + RAIL_OUT + 0.05)

        # bias and bit lines over the current cells, replica line under the switches
        for net, y in [("nbias", unit.nbias_y), *unit.bit_y.items()]:
            row.hwire("m3", strap[net], x_right - 0.3, y)
            row.via(strap[net], y, 2, 3)
        row.hwire("m3", *span("replica", unit.off_x + unit.off.drain_x[-1]), unit.replica_y, INPUT_WIRE)
        row.via(risers["replica"], unit.replica_y, 3, 5)
    base.hwire("m3", *span("main", unit.on_x + unit.on.drain_x[-1]), unit.main_y, INPUT_WIRE)
    base.via(risers["main"], unit.main_y, 3, 5)
    for net, x in strap.items():
        base.vwire("m2", x, 0.5 - low, top + low - 0.5)
    return {"strap": strap, "top": top + 2 * low, "start": {"main": low + unit.main_y, "replica": low + unit.replica_y}}

# core

def replica_load():
    core = read_subcircuits(ROOT / "circuits/samlux_core.spice")["samlux_core"]
    loads = [e for e in core["elements"] if e["model"] == "cap_cmim"]
    if len(loads) != 1:
        raise SystemExit("samlux_core should hold exactly one cap_cmim, the replica input load")
    load = loads[0]
    return {"name": load["name"], "model": "cap_cmim", "pins": ["in", "vss"],
            "w": number(load["params"]["w"]) * 1e6, "l": number(load["params"]["l"]) * 1e6}


def dac_leads():
    """The rppd between each tia input and its dac line, keyed by side."""
    core = read_subcircuits(ROOT / "circuits/samlux_core.spice")["samlux_core"]
    leads = {}
    for element in core["elements"]:
        if element["model"] != "rppd":
            continue
        side = {"iin": "main", "rin": "replica"}.get(element["nodes"][0])
        if side is None or element["nodes"][2] != "vss":
            raise SystemExit(f"{element['name']} is no dac lead from iin or rin")
        leads[side] = {"w": number(element["params"]["w"]) * 1e6, "l": number(element["params"]["l"]) * 1e6}
    if sorted(leads) != ["main", "replica"]:
        raise SystemExit("samlux_core needs one rppd lead from each tia input to the dac")
    return leads


def build():
    layout, top = new_layout("samlux_core")
    canvas = Canvas(layout, top)

    amplifier, passives = tia_devices()
    main_cell, replica_cell = layout.create_cell("tia_main"), layout.create_cell("tia_replica")
    main = draw_tia(Canvas(layout, main_cell), amplifier, passives)
    replica = draw_tia(Canvas(layout, replica_cell), amplifier, passives, extra=[replica_load()])

    # each dac lead runs outwards from under its tia's input spine, the replica's mirrored
    sizes, bits = trim_units()
    width = Unit(canvas, sizes).width
    leads = dac_leads()
    near = {"main": snap(main["spine"]["in"] - 0.28), "replica": snap(replica["spine"]["in"] - 0.28)}
    far = {side: near[side] - leads[side]["l"] - 0.28 for side in near}
    risers = {"main": far["main"], "replica": -far["replica"]}
    dac = draw_dac(canvas, sizes, bits, -(CORE_COLUMNS + 2) * width / 2, risers)

    # supply links from the dac straps, the leads above them, then the tias
    links = {net: dac["top"] + 1.5 + k * 0.8 for k, net in enumerate(["vss", "vdd"])}
    lead_y = max(links.values()) + 1.2
    tia_y = lead_y + max(lead["w"] for lead in leads.values()) + 1.7 - main["bottom"]
    canvas.place(main_cell, pya.DTrans(pya.DVector(0, snap(tia_y))))
    canvas.place(replica_cell, pya.DTrans(pya.DTrans.M90, pya.DVector(0, snap(tia_y))))

    # dac line up to the lead's far end, the near end straight up to the input gate track
    for side, tia in (("main", main), ("replica", replica)):
        view = canvas if side == "main" else canvas.view(pya.DTrans.M90)
        lead = leads[side]
        resistor = view.pcell("rppd", {"w": um(lead["w"]), "l": um(lead["l"]), "b": "0"})
        view.place(resistor, pya.DTrans(pya.DTrans.R90, pya.DVector(near[side], snap(lead_y))))
        head_y = lead_y + lead["w"] / 2
        view.via(far[side], head_y, 1, 5)
        view.vwire("m5", far[side], dac["start"][side], head_y, INPUT_WIRE)
        landing = tia_y + min(tia["reach"]["in"])
        view.via(near[side] + 0.28, head_y, 1, 5)
        view.vwire("m5", near[side] + 0.28, head_y, landing, INPUT_WIRE)
        view.via(near[side] + 0.28, landing, 3, 5)
    ends = {("main", "vss"): links["vss"], ("main", "vdd"): links["vdd"]}
    # each spine runs only between its own connections, to keep the inner nodes light
    spine_x, spine_low = {}, {}
    for side, tia in (("main", main), ("replica", replica)):
        for net, x in tia["spine"].items():
            x = x if side == "main" else -x
            spine_x[side, net] = x
            points = [tia_y + y for y in tia["reach"][net]] + ([ends[side, net]] if (side, net) in ends else [])
            spine_low[side, net] = min(points)
            canvas.vwire("m2", x, min(points), max(max(points), min(points) + 0.5))
    for net in ("vss", "vdd"):
        strap, y = dac["strap"][net], links[net]
        canvas.vwire("m2", strap, dac["top"] - 0.5, y)
        canvas.hwire("m3", strap, spine_x["main", net], y)
        canvas.via(strap, y, 2, 3)
        canvas.via(spine_x["main", net], y, 2, 3)

    # port labels
    for name, key in (("iin", ("main", "in")), ("tia_out", ("main", "out")), ("ref_out", ("replica", "out")),
                      ("vdd", ("main", "vdd")), ("vss", ("main", "vss"))):
        canvas.label("m2", name, spine_x[key], spine_low[key])
    for net in ["trim4", "trim3", "trim2", "trim1", "trim0", "nbias"]:
        canvas.label("m2", net, dac["strap"][net], dac["top"] - 0.5)

    write(layout, top, OUTPUT, NOTES)


build()
