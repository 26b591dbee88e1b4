import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (END, Canvas, Transistor, new_layout, number, place,  # noqa: E402
                     read_subcircuits, snap, tie, um, write)

ROOT = Path(os.environ.get("SAMLUX_ROOT", os.getcwd()))
OUTPUT = ROOT / os.environ.get("SAMLUX_GDS", "build/gds/samlux_output.gds")

# wiring that the layout draws, on each subcircuit's own net names
LEAF_PINS = {
    "xgain": ["inp", "inn", "gp", "gn", "ncgm", "vdd", "vss"],
    "xbufp": ["gp", "outp", "ncgm", "vdd", "vss"],
    "xbufn": ["gn", "outn", "ncgm", "vdd", "vss"],
}
GAIN_PINS = {
    "xmp": ["outn", "inp", "tail", "vss"],
    "xmn": ["outp", "inn", "tail", "vss"],
    "xmt": ["tail", "ncgm", "vss", "vss"],
    "xrlp": ["vdd", "outp", "vss"],
    "xrln": ["vdd", "outn", "vss"],
}
BUFFER_PINS = {"xmf": ["vdd", "in", "src", "vss"], "xms": ["src", "ncgm", "vss", "vss"], "xrs": ["src", "out", "vss"]}


# netlists

def devices():
    """Sizes of every device in um, keyed by the element's name in its subcircuit."""
    circuits = ROOT / "circuits"
    found = read_subcircuits(*(circuits / f"{name}.spice" for name in ("samlux_output", "gain_stage", "buffer")))
    for cell, pins in (("samlux_output", LEAF_PINS), ("gain_stage", GAIN_PINS), ("buffer", BUFFER_PINS)):
        if {e["name"]: e["nodes"] for e in found[cell]["elements"]} != pins:
            raise SystemExit(f"{cell} is not wired as the layout draws it")
    sizes = {}
    for cell in ("gain_stage", "buffer"):
        for element in found[cell]["elements"]:
            params = element["params"]
            sizes[element["name"]] = {"w": number(params["w"]) * 1e6, "l": number(params["l"]) * 1e6,
                                      "ng": int(number(params.get("ng", "1")))}
    # each pair device's drain, as a net of the leaf
    leaf = dict(zip(found["gain_stage"]["ports"], LEAF_PINS["xgain"]))
    drains = {name: leaf[GAIN_PINS[name][0]] for name in ("xmp", "xmn")}
    return sizes, drains


# pair

PAIR_ROLES = ("xmp", "xmn")


def interleave(fingers):
    """Units of the shared diffusion as (drain column, gates, owner), owner 0 for xmp and 1 for xmn.

    Two gates share each drain column, so an odd finger count leaves one lone gate per device,
    which takes a drain column at an end of the diffusion.
    """
    gates = 2 * fingers
    if fingers % 2:
        ends = [(0, [0], 1), (gates, [gates - 1], 0)]
        full = [(2 * j + 2, [2 * j + 1, 2 * j + 2]) for j in range(fingers - 1)]
    else:
        ends = []
        full = [(2 * j + 1, [2 * j, 2 * j + 1]) for j in range(fingers)]

    # abba, then the one swap that brings both centroids closest together
    owner = [0 if k % 4 in (0, 3) else 1 for k in range(len(full))]

    def offset(owners):
        units = ends + [(c, g, o) for (c, g), o in zip(full, owners)]
        return abs(sum(sum(g) for _, g, o in units if o == 0) - sum(sum(g) for _, g, o in units if o == 1))

    best = (offset(owner), 0, owner)
    for a in range(len(full)):
        for b in range(len(full)):
            if owner[a] == 0 and owner[b] == 1:
                swapped = list(owner)
                swapped[a], swapped[b] = 1, 0
                best = min(best, (offset(swapped), abs(a + b - len(full) + 1), swapped), key=lambda t: t[:2])
    return ends + [(c, g, o) for (c, g), o in zip(full, best[2])]


def draw_pair(canvas, pair, drains, y):
    """Both pair devices in one diffusion centred on the axis, from y up; returns the drain straps' heights and ends."""
    fingers, l, wf = pair["ng"], pair["l"], pair["w"] / pair["ng"]
    device = canvas.pcell("nmos", {"w": um(2 * pair["w"]), "l": um(l), "ng": str(2 * fingers)})
    columns = canvas.boxes(device, "m1")
    poly = canvas.boxes(device, "poly")
    width = max(canvas.boxes(device, "activ"), key=lambda b: b.area()).width()
    x0 = snap(-width / 2)
    canvas.place(device, pya.DTrans(pya.DVector(x0, snap(y))))
    column_x = [x0 + c.center().x for c in columns]
    units = interleave(fingers)

    # source columns down to the tail bar
    drain_columns = {c for c, _, _ in units}
    for k, c in enumerate(columns):
        if k not in drain_columns:
            canvas.box("m1", x0 + c.left, y - 0.40, x0 + c.right, y + 0.05)

    # drain straps by net on Metal3, clear of the columns and the gate lines, gp high so it leaves level with the follower gates
    height = {"gp": 1.85, "gn": 0.65}
    if wf < 2.4:
        raise SystemExit(f"pair fingers of {wf:g} um leave no room for two drain straps")
    straps = {net: [] for net in height}
    for column, _, owner in units:
        net = drains[PAIR_ROLES[owner]]
        x, h = column_x[column], y + height[net]
        canvas.box("m1", x - 0.135, h - 0.185, x + 0.135, h + 0.185)
        canvas.via(x, h, 1, 3)
        straps[net].append(x)
    for net, xs in straps.items():
        canvas.hwire("m3", min(xs), max(xs), y + height[net])

    # gate lines, xmp's low and xmn's above it
    line_y = [y + wf + 0.33, y + wf + 1.0]
    pads = {0: [], 1: []}
    for column, gates, owner in units:
        left = min(x0 + poly[g].left for g in gates)
        right = max(x0 + poly[g].right for g in gates)
        pad_x = column_x[column] if len(gates) == 2 else (left + right) / 2
        canvas.box("poly", min(left, pad_x - 0.15), y + wf + 0.10, max(right, pad_x + 0.15), y + wf + 0.48)
        canvas.box("cont", pad_x - 0.08, y + wf + 0.25, pad_x + 0.08, y + wf + 0.41)
        canvas.box("m1", pad_x - 0.15, y + wf + 0.20, pad_x + 0.15, line_y[owner] + 0.15 if owner else y + wf + 0.52)
        canvas.via(pad_x, line_y[owner], 1, 2)
        pads[owner].append(pad_x)
    for owner, xs in pads.items():
        canvas.hwire("m2", min(xs), max(xs), line_y[owner])
    return {"height": height, "straps": straps, "line_y": line_y, "left": x0, "right": -x0, "wf": wf}


def draw_dummy(canvas, pair, x_right, y):
    """Two dummy fingers ending at x_right, every terminal on the tail."""
    device = canvas.pcell("nmos", {"w": um(2 * pair["w"] / pair["ng"]), "l": um(pair["l"]), "ng": "2"})
    width = max(canvas.boxes(device, "activ"), key=lambda b: b.area()).width()
    wf = pair["w"] / pair["ng"]
    x0 = x_right - width
    canvas.place(device, pya.DTrans(pya.DVector(snap(x0), snap(y))))
    columns = canvas.boxes(device, "m1")
    poly = canvas.boxes(device, "poly")
    for c in columns:
        canvas.box("m1", x0 + c.left, y - 0.40, x0 + c.right, y + 0.05)
    canvas.box("poly", x0 + min(poly[0].left, poly[0].center().x - 0.15), y + wf + 0.10,
               x0 + max(poly[-1].right, poly[-1].center().x + 0.15), y + wf + 0.48)
    for p in poly:
        canvas.box("cont", x0 + p.center().x - 0.08, y + wf + 0.25, x0 + p.center().x + 0.08, y + wf + 0.41)
    canvas.box("m1", x0 + columns[0].left, y + wf + 0.20, x0 + columns[-1].right, y + wf + 0.46)
    canvas.box("m1", x0 + columns[0].left, y + wf - 0.1, x0 + columns[0].right, y + wf + 0.46)
    return x0


# rows

def drain_band(canvas, transistor, x, base, flip, low, high, left=None, right=None):
    """Wide Metal2 across the drain columns between local heights low and high, with a via every 0.5 um."""
    to = (lambda v: base - v) if flip else (lambda v: base + v)
    # in step with the helper's own via at drain_y
    cuts = [transistor.drain_y + 0.5 * k for k in range(-40, 41) if low + 0.25 <= transistor.drain_y + 0.5 * k <= high - 0.25]
    for dx in transistor.drain_x:
        canvas.box("m1", x + dx - 0.135, to(low + 0.05), x + dx + 0.135, to(high - 0.05))
        for v in cuts:
            canvas.box("v1", x + dx - 0.095, to(v) - 0.095, x + dx + 0.095, to(v) + 0.095)
    canvas.box("m2", x + transistor.left if left is None else left, to(low),
               x + transistor.right if right is None else right, to(high))


def bar_vias(canvas, x, y1, y2):
    """Vias up a vertical contact bar of a resistor."""
    v = y1 + 0.3
    while v < y2 - 0.25:
        canvas.box("v1", x - 0.095, v - 0.095, x + 0.095, v + 0.095)
        canvas.box("v2", x - 0.095, v - 0.095, x + 0.095, v + 0.095)
        v += 0.5


def draw_loads(canvas, load, nets, y, rail_y, collector_y):
    """The left half of the load array (dummy, gn, gp), each load in two halves; the right half is its mirror."""
    width = load["w"] / 2
    x = -3 * width - 2.5
    bar_y = y - 0.28
    for net in nets:
        resistor = canvas.pcell("rppd", {"w": um(width), "l": um(load["l"]), "b": "0"})
        canvas.place(resistor, pya.DTrans(pya.DVector(snap(x), snap(y))))
        middle = x + width / 2
        reach = min(1.0, width / 2 - 0.1)
        canvas.box("m1", middle - reach, y + load["l"] + 0.13, middle + reach, rail_y + 0.1)
        if net is None:
            canvas.box("m1", x - 0.7, bar_y - 0.15, x + 0.1, bar_y + 0.15)
            canvas.box("m1", x - 0.7, bar_y - 0.15, x - 0.4, rail_y + 0.1)
        else:
            cuts = [middle + k * 0.8 for k in (-1, 0, 1) if abs(k * 0.8) <= width / 2 - 0.3]
            for cx in cuts:
                canvas.box("v1", cx - 0.095, bar_y - 0.095, cx + 0.095, bar_y + 0.095)
            canvas.box("m2", min(cuts) - 0.2, bar_y - 0.2, max(cuts) + 0.2, bar_y + 0.2)
            if net == "gn":
                for cx in cuts:
                    canvas.box("v2", cx - 0.095, bar_y - 0.095, cx + 0.095, bar_y + 0.095)
                canvas.hwire("m3", min(cuts) - 0.05, 0, bar_y, 0.38)
            else:
                canvas.vwire("m2", middle, collector_y, bar_y)
                canvas.hwire("m2", middle, 0, collector_y)
        x += width + 1.0
    return bar_y


def build():
    layout, top = new_layout("samlux_output")
    canvas = Canvas(layout, top)
    sizes, drains = devices()
    pair, tail, follower, sink, series, load = (sizes[name] for name in ("xmp", "xmt", "xmf", "xms", "xrs", "xrlp"))
    if sizes["xmn"] != pair or sizes["xrln"] != load or sink["ng"] % 2:
        raise SystemExit("the pair devices, the two loads and the sink's halves must be alike")

    sink_half = Transistor(canvas, "nmos", sink["w"] / 2, sink["l"], sink["ng"] // 2)
    tail_device = Transistor(canvas, "nmos", tail["w"], tail["l"], tail["ng"])
    buffer = Transistor(canvas, "nmos", follower["w"], follower["l"], follower["ng"])

    # heights: two sink rows about one gate strap, the tail row, the pair, its loads and the vdd rail
    base1 = 2.2
    top1 = base1 + sink_half.wf
    top2 = top1 + 0.66 + sink_half.wf
    base3 = top2 + 2.6
    top3 = base3 + tail_device.wf
    base4 = snap(top3 + 2.04)
    ncgm_y = top1 + 0.33
    gate_y = base4 + 1.85
    follower_top = gate_y + buffer.wf + 0.33

    pair_geometry = draw_pair(canvas, pair, drains, base4)
    wf = pair_geometry["wf"]
    collector_y = base4 + wf + 2.4
    load_y = collector_y + 1.48
    rail_low = load_y + load["l"] + 0.83
    rail_high = rail_low + 1.5

    # x: sinks from the axis gap out, the series resistor at the edge
    sink_x = -2.0 - (sink_half.right + 0.07)
    tail_x = -(tail_device.right + 0.07) / 2
    resistor_x = sink_x - 1.3
    edge = resistor_x - 1.6
    resistor_y = 2.8
    if resistor_y + series["w"] > rail_low - 0.5:
        raise SystemExit(f"the series resistor, {series['w']:g} um wide, is taller than the leaf")

    for view in (canvas, canvas.view(pya.DTrans.M90)):
        # sink rows facing each other, drains out to the resistor's inner bar
        place(view, sink_half, sink_x, base1)
        place(view, sink_half, sink_x, top2, flip=True)
        drain_band(view, sink_half, sink_x, base1, False, 3.0, 7.0, left=resistor_x + 0.9)
        drain_band(view, sink_half, sink_x, top2, True, 3.0, 7.0, left=resistor_x + 0.9)
        view.box("m1", -2.2, ncgm_y - 0.13, 0, ncgm_y + 0.13)

        # tail gate down to the sink gate strap
        riser_x = tail_x - 1.4
        strap_y = top3 + 0.33
        view.box("m1", riser_x - 0.25, strap_y - 0.13, tail_x + 0.2, strap_y + 0.13)
        view.via(riser_x, strap_y, 1, 3)
        view.via(riser_x, ncgm_y, 1, 3)
        view.vwire("m3", riser_x, ncgm_y, strap_y)

        # vss from the bottom rail to the middle one
        view.box("m2", -1.3, 0.6, -0.7, top2 + 1.6)
        for y in (0.9, top2 + 1.3):
            view.box("v1", -1.095, y - 0.095, -0.905, y + 0.095)

        # pair dummy, then the follower with its gate strap facing down, level with the gp strap
        dummy_x = draw_dummy(view, pair, pair_geometry["left"] - 0.6, base4)
        follower_x = dummy_x - 1.5 - (buffer.right + 0.07)
        place(view, buffer, follower_x, follower_top, flip=True)
        drain_band(view, buffer, follower_x, follower_top, True, 1.5, 3.5, left=resistor_x + 0.9)
        view.box("m1", follower_x + buffer.left, follower_top + 0.4, follower_x + buffer.right, follower_top + 1.2)
        span = buffer.right - buffer.left - 1.0
        for k in range(4):
            x = follower_x + buffer.left + 0.5 + k * span / 3
            view.box("m1", x - 0.5, follower_top + 1.0, x + 0.5, rail_low + 0.1)
        landing_x = follower_x + buffer.right - 0.2
        view.via(landing_x, gate_y, 1, 3)

        # substrate tie under the follower, strapped down to the middle rail
        tie(view, "ptap1", follower_x, base4 - 0.5, buffer.right + 0.07, 0.8)
        view.box("m1", follower_x - 1.8, base4 - 0.4, follower_x + 0.4, base4 + 0.2)
        view.box("m1", follower_x - 1.8, top2 + 1.0, follower_x - 1.0, base4 + 0.2)

        # series resistor upright at the edge, src on its inner bar and the output on its outer one
        resistor = view.pcell("rppd", {"w": um(series["w"]), "l": um(series["l"]), "b": "0"})
        view.place(resistor, pya.DTrans(pya.DTrans.R90, pya.DVector(snap(resistor_x), snap(resistor_y))))
        inner = resistor_x + 0.28
        outer = resistor_x - series["l"] - 0.28
        low, high = resistor_y + 0.02, resistor_y + series["w"] - 0.02
        bar_vias(view, inner, low, high)
        bar_vias(view, outer, low, high)
        for metal in ("m2", "m3"):
            view.box(metal, inner - 0.28, low, resistor_x + 1.1, high)
            view.box(metal, edge, low, outer + 0.33, high)

        bar_y = draw_loads(view, load, [None, "gn", "gp"], load_y, rail_low, collector_y)

    # tail under the pair, its drains up to the pair's source bar
    place(canvas, tail_device, tail_x, base3)
    drain_band(canvas, tail_device, tail_x, base3, False, 3.0, 7.0)
    canvas.box("m1", dummy_x, base4 - 1.0, -dummy_x, base4 - 0.4)
    for x in (-15, -9, -3, 3, 9, 15):
        canvas.box("m2", x - 0.5, base3 + 6.8, x + 0.5, base4 - 0.45)
        for cx in (x - 0.25, x + 0.25):
            canvas.box("v1", cx - 0.095, base4 - 0.795, cx + 0.095, base4 - 0.605)

    # gp straight out to the left follower, gn round the right dummy to the right one
    height = pair_geometry["height"]
    straps = pair_geometry["straps"]
    canvas.hwire("m3", landing_x, min(straps["gp"]), base4 + height["gp"])
    jog_x = -dummy_x + 0.75
    canvas.hwire("m3", max(straps["gn"]), jog_x, base4 + height["gn"])
    canvas.vwire("m3", jog_x, base4 + height["gn"], base4 + height["gp"])
    canvas.hwire("m3", jog_x, -landing_x, base4 + height["gp"])

    # drain straps up to the loads, gn on Metal4 across the gp strap
    canvas.via(-0.9, collector_y, 2, 3)
    canvas.vwire("m3", -0.9, base4 + height["gp"], collector_y)
    canvas.vwire("m4", 0.9, base4 + height["gn"], bar_y)
    canvas.via(0.9, base4 + height["gn"], 3, 4)
    canvas.via(0.9, bar_y, 3, 4)
    canvas.box("m3", 0.6, bar_y - 0.19, 1.2, bar_y + 0.19)

    # rails and their ties
    canvas.box("m1", edge, 0, -edge, base1 - 0.4)
    tie(canvas, "ptap1", sink_x, 0.35, -2 * sink_x, 0.8)
    canvas.box("m1", resistor_x + 0.9, top2 + 0.4, -resistor_x - 0.9, top2 + 2.2)
    tie(canvas, "ptap1", sink_x, top2 + 0.9, -2 * sink_x, 0.8)
    canvas.box("m1", edge, rail_low, -edge, rail_high)

    # inputs up to the top edge, ncgm down to the bottom edge
    line_y = pair_geometry["line_y"]
    gates = {GAIN_PINS[name][1]: line_y[owner] for owner, name in enumerate(PAIR_ROLES)}
    for net, x in (("inn", -12.0), ("inp", 12.0)):
        canvas.via(x, gates[net], 2, 3)
        canvas.vwire("m3", x, gates[net], rail_high - END)
        canvas.label("m3", net, x, rail_high - 0.2)
    canvas.vwire("m2", 0, END, ncgm_y)
    canvas.via(0, ncgm_y, 1, 2)

    # port labels
    middle = resistor_y + series["w"] / 2
    canvas.label("m2", "outp", edge + 0.3, middle)
    canvas.label("m2", "outn", -edge - 0.3, middle)
    canvas.label("m2", "ncgm", 0, 0.3)
    canvas.label("m1", "vdd", -30, (rail_low + rail_high) / 2)
    canvas.label("m1", "vss", -30, 0.9)

    write(layout, top, OUTPUT)


build()
