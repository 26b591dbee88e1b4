import re

import pya

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["v1", "v2", "v3", "v4"]

# routing widths; every wire stays under the wide-metal thresholds
WIRE = 0.3
WIRE_M1 = 0.28
END = 0.15
CUT = 0.19


# netlists

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def read_subcircuits(*paths):
    found = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": [w.lower() for w in words[2:] if "=" not in w], "elements": []}
                found[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                current["elements"].append({"name": head, "nodes": nodes[:-1], "model": nodes[-1], "params": params})
    return found


# geometry

def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell, trans=None):
        self.layout, self.cell = layout, cell
        self.trans = trans or pya.DTrans()
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text = {name: layout.layer(*spec) for name, spec in TEXT.items()}

    def view(self, trans):
        """The same cell, drawn through one more placement."""
        return Canvas(self.layout, self.cell, self.trans * trans)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if cell is None:
            self.cell.shapes(self.index[layer]).insert(box.transformed(self.trans))
        else:
            cell.shapes(self.index[layer]).insert(box)

    def hwire(self, layer, x1, x2, y, width=None):
        width = width or (WIRE_M1 if layer == "m1" else WIRE)
        self.box(layer, min(x1, x2) - END, y - width / 2, max(x1, x2) + END, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=None):
        width = width or (WIRE_M1 if layer == "m1" else WIRE)
        self.box(layer, x - width / 2, min(y1, y2) - END, x + width / 2, max(y1, y2) + END)

    def via(self, x, y, lower, upper, pad=0.4):
        """Cuts from metal lower to metal upper (1 = Metal1), with pads on the metals between."""
        x, y = snap(x), snap(y)
        for level in range(lower, upper):
            self.box(VIAS[level - 1], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        for level in range(lower + 1, upper):
            self.box(METALS[level - 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def place(self, child, trans):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), self.trans * trans))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"SG13_dev has no PCell {name}; run under klayout with KLAYOUT_PATH set to the kit's klayout folder")
        return cell

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def um(value):
    return f"{value:.4g}u"


class Transistor:
    """A kit MOS with a poly gate strap on top, a Metal1 source bar below and a Metal2 drain strap across."""

    def __init__(self, canvas, kind, w, l, ng, drain_y=None):
        key = f"{kind}_w{w:g}_l{l:g}_ng{ng}_d{drain_y}".replace(".", "p")
        layout = canvas.layout
        existing = layout.cell(key)
        device = canvas.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
        columns = canvas.boxes(device, "m1")
        fingers = canvas.boxes(device, "poly")
        active = max(canvas.boxes(device, "activ"), key=lambda b: b.area())
        self.wf = wf = active.height()
        # the kit widens a finger under 0.3 um to 0.3 um at its contacts, which leaves room for the drain via
        if wf < 0.3:
            raise SystemExit(f"{kind} w={w:g}u ng={ng}: fingers under 0.3 um leave no room for the drain via")
        self.left, self.right = columns[0].left, columns[-1].right
        self.finger_x = [f.center().x for f in fingers]
        if existing is not None:
            self.cell = existing
        else:
            self.cell = cell = layout.create_cell(key)
            cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
            box = lambda layer, *xy: canvas.box(layer, *xy, cell=cell)

            # gate strap
            poly_left = min(fingers[0].left, self.finger_x[0] - 0.15)
            poly_right = max(fingers[-1].right, self.finger_x[-1] + 0.15)
            box("poly", poly_left, wf + 0.10, poly_right, wf + 0.48)
            for x in self.finger_x:
                box("cont", x - 0.08, wf + 0.25, x + 0.08, wf + 0.41)
            box("m1", min(self.left, self.finger_x[0] - 0.13), wf + 0.20, max(self.right, self.finger_x[-1] + 0.13), wf + 0.46)

            # source bar
            for column in columns[0::2]:
                box("m1", column.left, -0.40, column.right, 0.05)
            box("m1", self.left, -0.70, self.right, -0.40)

            # drain strap
            dy = wf / 2 if drain_y is None else drain_y
            drains = [c.center().x for c in columns[1::2]]
            for x in drains:
                # tall enough to meet M1.d on the narrowest fingers, yet 0.18 um clear of the gate strap
                box("m1", x - 0.135, max(dy - 0.185, -0.1), x + 0.135, min(dy + 0.185, wf + 0.02))
                box("v1", x - CUT / 2, dy - CUT / 2, x + CUT / 2, dy + CUT / 2)
            # a lone drain keeps a bare pad, because every caller runs a wire out of it
            box("m2", drains[0] - 0.15, dy - 0.15, drains[-1] + 0.15, dy + 0.15)
        self.drain_y = wf / 2 if drain_y is None else drain_y
        self.drain_x = [c.center().x for c in columns[1::2]]
        self.gate_y = wf + 0.33


def place(canvas, transistor, x, y, flip=False):
    """Places a transistor; flip mirrors it about its own base line, so its gate strap faces down."""
    canvas.place(transistor.cell, pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(snap(x), snap(y))))
    sign = -1 if flip else 1
    return lambda local_y: y + sign * local_y


def tie(canvas, kind, x, y, width, length):
    """A ptap1 or ntap1 strip with its lower left corner at (x, y)."""
    strip = canvas.pcell(kind, {"w": um(width), "l": um(length)})
    canvas.place(strip, pya.DTrans(pya.DVector(snap(x), snap(y))))


def write(layout, top, output, notes=()):
    output.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(output), options)
    for note in sorted(notes):
        print(note)
    print(f"wrote {output} ({top.dbbox().width():.1f} x {top.dbbox().height():.1f} um)")


def new_layout(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)
