import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Canvas, Transistor, new_layout, number, place, read_subcircuits, snap, tie, um, write  # noqa: E402

ROOT = Path(os.environ.get("SAMLUX_ROOT", os.getcwd()))
OUTPUT = ROOT / "build/gds/bias.gds"
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vdd"}
METALS = ["m1", "m2", "m3", "m4"]

# channel tracks from the nmos row up
TRACKS = ["ncore", "pcgm", "kick", "ncgm", "pmir"]
SPACE = {"sg13_lv_nmos": 0.6, "sg13_lv_pmos": 0.75}
PITCH = 0.8
# the vss rail runs between the nmos row and the row under it
RAIL_LOW, RAIL_HIGH = -2.2, -1.0


# netlist

def bias_devices():
    cell = read_subcircuits(ROOT / "circuits/bias.spice")["bias"]
    devices = []
    for element in cell["elements"]:
        params = element["params"]
        devices.append({"name": element["name"], "model": element["model"], "pins": element["nodes"],
                        "w": number(params["w"]) * 1e6, "l": number(params["l"]) * 1e6,
                        "ng": int(number(params.get("ng", "1")))})
    return devices


def sort_devices(devices):
    """The resistors of r_s, the three rows of transistors, and the core's dummy."""
    resistors = [d for d in devices if d["model"] in ("rppd", "rhigh")]
    transistors = [d for d in devices if d["model"] in KINDS]
    for device in devices:
        if device not in resistors and device not in transistors:
            raise SystemExit(f"bias: no layout for {device['model']} {device['name']}")
    for resistor in resistors:
        if sorted(resistor["pins"][:2]) != ["src", "vss"] or resistor["pins"][2] != "vss":
            raise SystemExit(f"bias: {resistor['name']} is not part of r_s from src to vss")
    for device in transistors:
        if device["pins"][3] != RAILS[device["model"]] or device["model"] == "sg13_lv_pmos" and device["pins"][2] != "vdd":
            raise SystemExit(f"bias: {device['name']} has its body or source off the rail")

    # constant-gm core, xm1 in the middle of the four copies
    nmos = [d for d in transistors if d["model"] == "sg13_lv_nmos"]
    core = [d for d in nmos if d["pins"][1] == "ncore" and d["pins"][0] in ("ncore", "pcgm")]
    diodes = [d for d in core if d["pins"][0] == "ncore"]
    copies = [d for d in core if d["pins"][0] == "pcgm"]
    if len(diodes) != 1 or diodes[0]["pins"][2] != "vss" or any(d["pins"][2] != "src" for d in copies) or len(copies) % 2 \
            or any((d["w"], d["l"], d["ng"]) != (diodes[0]["w"], diodes[0]["l"], diodes[0]["ng"]) for d in copies):
        raise SystemExit("bias: the core needs one diode on vss and an even number of equal copies on src")
    unit = diodes[0]
    dummy = {"name": "dummy", "model": "sg13_lv_nmos", "pins": ["vss"] * 4, "w": unit["w"] / unit["ng"], "l": unit["l"], "ng": 1}
    half = len(copies) // 2
    middle = [dummy] + copies[:half] + diodes + copies[half:] + [dummy]

    below = [d for d in nmos if d["pins"][1] == "nbias"]
    upper = [d for d in transistors if d["model"] == "sg13_lv_pmos"]
    mirror = [d for d in upper if d["pins"][1] == "pcgm"]
    rows = {"below": below, "middle": middle + [d for d in nmos if d not in core and d not in below],
            "upper": mirror + [d for d in upper if d not in mirror]}
    return resistors, rows


# rows

def draw_row(canvas, devices, x, base, flip=False):
    placed = []
    for device in devices:
        transistor = Transistor(canvas, KINDS[device["model"]], device["w"], device["l"], device["ng"])
        y = place(canvas, transistor, x, base, flip)
        placed.append({"device": device, "t": transistor, "x": x, "y": y})
        x += transistor.right + 0.07 + SPACE[device["model"]]
    return placed


def hook_up(canvas, placed, risers, layer):
    """Gate straps joined along a run of one gate net, diodes closed, and a riser for each net that leaves the row.

    The risers run on layer (1 for gates and 2 for drains in the middle row, 4 in the others).
    """
    runs = []
    for item in placed:
        previous = runs[-1][0] if runs else None
        if previous and previous["device"]["pins"][1] == item["device"]["pins"][1] and previous["t"].wf == item["t"].wf \
                and "dummy" not in (previous["device"]["name"], item["device"]["name"]):
            runs[-1].append(item)
        else:
            runs.append([item])
    for run in runs:
        first, last = run[0], run[-1]
        strap = [first["y"](first["t"].wf + 0.20), first["y"](first["t"].wf + 0.46)]
        canvas.box("m1", first["x"] + first["t"].left, strap[0], last["x"] + last["t"].right, strap[1])
        gate = first["device"]["pins"][1]
        for item in run:
            device, t, x, y = item["device"], item["t"], item["x"], item["y"]
            if device["name"] == "dummy":
                canvas.box("m1", x + t.left, y(-0.70), x + t.right, y(t.wf + 0.46))
                canvas.box("m2", x + t.drain_x[0] - 0.2, y(t.drain_y) - 0.2, x + t.drain_x[-1] + 0.2, y(t.drain_y) + 0.2)
                continue
            drain = device["pins"][0]
            drain_x, drain_y = x + t.drain_x[-1], y(t.drain_y)
            if drain == gate:
                canvas.vwire("m2", drain_x, drain_y, y(t.gate_y))
                canvas.via(drain_x, y(t.gate_y), 1, 2)
                canvas.box("m1", drain_x - 0.2, strap[0], drain_x + 0.2, strap[1])
            if drain not in RAILS.values():
                risers.append((drain, drain_x, drain_y, 2, max(layer, 2)))
        closed = any(item["device"]["pins"][0] == gate for item in run)
        if gate in TRACKS and not closed:
            gate_x = first["x"] + first["t"].left - 0.1
            canvas.box("m1", gate_x - 0.2, strap[0], first["x"] + first["t"].left + 0.1, strap[1])
            risers.append((gate, gate_x, first["y"](first["t"].gate_y), 1, layer))


def draw_risers(canvas, risers, track):
    for net, x, y, start, layer in risers:
        if layer > start:
            canvas.via(x, y, start, layer)
            # M2.d: the lone drain's pad is too small on its own
            canvas.box(METALS[start - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        canvas.vwire(METALS[layer - 1], x, y, track[net])
        canvas.via(x, track[net], *((layer, 3) if layer < 3 else (3, layer)))


# resistors

def draw_resistors(canvas, resistors, x, line_y):
    """Upright beside the core, src at the foot on the Metal2 line and vss at the head down a Metal1 wire."""
    rail_x = x + 0.14
    x += 0.9
    foot, heads, feet = 0.3, [], []
    for resistor in resistors:
        cell = canvas.pcell(resistor["model"], {"w": um(resistor["w"]), "l": um(resistor["l"]), "b": "0"})
        canvas.place(cell, pya.DTrans(pya.DVector(snap(x), snap(foot))))
        middle = x + resistor["w"] / 2
        canvas.via(middle, foot - 0.28, 1, 2)
        canvas.vwire("m2", middle, line_y, foot - 0.28)
        feet.append(middle)
        heads.append((x + resistor["w"], foot + resistor["l"] + 0.28))
        x += resistor["w"] + 1.0
    for right, y in heads:
        canvas.box("m1", rail_x - 0.14, y - 0.14, right - 0.1, y + 0.14)
    canvas.box("m1", rail_x - 0.14, RAIL_LOW, rail_x + 0.14, max(y for _, y in heads) + 0.14)
    return feet, x + 0.2


def build():
    layout, top = new_layout("bias")
    canvas = Canvas(layout, top)
    resistors, rows = sort_devices(bias_devices())
    line_y = -0.55
    risers = []

    # middle row: r_s, the core between its dummies, then the start-up and the low-vdsat diode
    feet, x = draw_resistors(canvas, sorted(resistors, key=lambda r: r["l"]), 0.0, line_y)
    middle = draw_row(canvas, rows["middle"], x, 0.0)
    hook_up(canvas, middle, risers, 1)
    sources = []
    for item in middle:
        t, x0, source = item["t"], item["x"], item["device"]["pins"][2]
        if source == "vss":
            canvas.box("m1", x0 + t.left, RAIL_HIGH - 0.1, x0 + t.right, -0.40)
        elif source == "src":
            for via_x in (x0 + t.left + 0.2, x0 + (t.left + t.right) / 2, x0 + t.right - 0.2):
                canvas.via(via_x, line_y, 1, 2)
                sources.append(via_x)
        else:
            raise SystemExit(f"bias: {item['device']['name']} has its source on {source}")
    canvas.hwire("m2", min(feet), max(sources), line_y)

    # channel
    pins = {pin for row in rows.values() for device in row for pin in device["pins"][:2]}
    nets = [net for net in TRACKS if net in pins]
    low = max(item["t"].wf for item in middle) + 0.46 + 0.9
    track = {net: low + k * PITCH for k, net in enumerate(nets)}

    # upper row, the mirror centred over the core
    dummies = [item for item in middle if item["device"]["name"] == "dummy"]
    centre = (dummies[0]["x"] + dummies[-1]["x"] + dummies[-1]["t"].right + 0.07) / 2
    upper = rows["upper"]
    sized = [Transistor(canvas, "pmos", d["w"], d["l"], d["ng"]) for d in upper]
    space = SPACE["sg13_lv_pmos"]
    mirror = sum(t.right + 0.07 + space for t, d in zip(sized, upper) if d["pins"][1] == "pcgm") - space
    height = max(t.wf for t in sized)
    well_top = max(track.values()) + 0.75 + 0.46 + height
    upper_row = draw_row(canvas, upper, centre - mirror / 2, well_top, flip=True)
    upper_risers = []
    hook_up(canvas, upper_row, upper_risers, 4)
    risers += upper_risers

    # lower row, each drain under the upper row's riser on its net
    below = rows["below"]
    lower_row = []
    if below:
        first = Transistor(canvas, "nmos", below[0]["w"], below[0]["l"], below[0]["ng"])
        landing = [x for net, x, _, _, _ in upper_risers if net == below[0]["pins"][0]]
        x = landing[0] - first.drain_x[-1] if landing else middle[0]["x"]
        lower_row = draw_row(canvas, below, x, RAIL_LOW - 0.4, flip=True)
        hook_up(canvas, lower_row, risers, 4)
    draw_risers(canvas, risers, track)
    for item in lower_row + upper_row:
        if item["device"]["pins"][2] != RAILS[item["device"]["model"]]:
            raise SystemExit(f"bias: {item['device']['name']} has its source off the rail")

    # rails, ties and the well
    rows_placed = middle + upper_row + lower_row
    right = max(item["x"] + item["t"].right for item in rows_placed) + 1.0
    canvas.box("m1", 0.0, RAIL_LOW, right, RAIL_HIGH)
    tie(canvas, "ptap1", 0.5, RAIL_LOW + 0.35, right - 1.0, 0.8)
    canvas.box("m1", 0.0, well_top + 0.4, right, well_top + 2.2)
    well_left = upper_row[0]["x"] - 0.8
    well_right = upper_row[-1]["x"] + upper_row[-1]["t"].right + 0.8
    tie(canvas, "ntap1", well_left + 0.3, well_top + 0.95, well_right - well_left - 0.6, 1.0)
    canvas.box("nwell", well_left, well_top - height - 0.31, well_right, well_top + 2.25)

    # channel tracks; ncgm runs out to the right edge for the tail and the sinks
    for net, y in track.items():
        ends = [x for name, x, _, _, _ in risers if name == net] + ([right] if net == "ncgm" else [])
        canvas.hwire("m3", min(ends), max(max(ends), min(ends) + 0.5), y)

    # nbias at the lower row's gate, or on a bare pad when nothing takes it
    gated = [item for item in lower_row if item["device"]["pins"][1] == "nbias"]
    if gated:
        item = gated[0]
        nbias_x, nbias_y = item["x"] + item["t"].left - 0.1, item["y"](item["t"].gate_y)
        canvas.box("m1", nbias_x - 0.2, nbias_y - 0.13, item["x"] + item["t"].left + 0.1, nbias_y + 0.13)
    else:
        nbias_x, nbias_y = 1.0, RAIL_LOW - 1.5
        canvas.box("m1", nbias_x - 0.2, nbias_y - 0.2, nbias_x + 0.2, nbias_y + 0.2)
    canvas.via(nbias_x, nbias_y, 1, 2)
    canvas.box("m2", nbias_x - 0.2, nbias_y - 0.2, nbias_x + 0.2, nbias_y + 0.2)

    # port labels
    canvas.label("m2", "nbias", nbias_x, nbias_y)
    canvas.label("m3", "ncgm", right, track["ncgm"])
    canvas.label("m1", "vss", right - 0.5, (RAIL_LOW + RAIL_HIGH) / 2)
    canvas.label("m1", "vdd", right - 0.5, well_top + 1.3)

    # lower left corner to the origin
    corner = top.dbbox().p1
    top.transform(pya.DTrans(pya.DVector(-corner.x, -corner.y)))
    write(layout, top, OUTPUT)


build()
