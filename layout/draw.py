import math
import os
import sys

import pya

# The device-level drawing shared by the block scripts: the schematic reader, shapes and vias, the
# kit's MOS PCells with their pads and gate bar, taps, port labels and the picture. Placement and
# wiring are each block's own, in its script.

# SETTINGS
GRID = 0.005
NMOS_FINGER = 2.7
PMOS_FINGER = 4.0
STUB = 0.29                 # M3 stubs and M4 tracks, a via pad wide
SPACE = 0.21
PITCH = STUB + SPACE
RAIL = (0.6, 1.6)           # rail band below (NMOS) or above (PMOS) the row baseline
SUPPLIES = ("vdd", "vss")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5"}
LABEL_NUMBER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50}

state = {"name": "draw", "layout": None, "top": None, "index": {}, "pcells": {}, "drawing": True}


def fail(message):
    print(f"{state['name']}.py: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


# NETLIST
def value_um(text, scope):
    text = text.strip()
    if text.startswith("{"):
        text = scope[text.strip("{}")]
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_netlist(path):
    subckts = {}
    current = None
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            fail(f"{path}: continuation lines are not read: {line}")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = subckts[words[1]] = {"ports": ports, "defaults": defaults, "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xc":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["lines"].append((head, nets, params))
    return subckts


def flatten(subckts, name, mapping, prefix, scope, devices):
    """Every device of subcircuit name, keyed by its instance path (x1.x2.xm1), nets mapped to the top."""
    for instance, nets, params in subckts[name]["lines"]:
        if instance[0] == "c":
            continue            # wire-load estimates are not drawn
        model = nets[-1]
        params = {key: (scope[val.strip("{}")] if val.startswith("{") else val) for key, val in params.items()}
        pins = [mapping.get(net, prefix + net) for net in nets[:-1]]
        if model in subckts:
            child = subckts[model]
            inner = dict(child["defaults"])
            inner.update(params)
            flatten(subckts, model, dict(zip(child["ports"], pins)), prefix + instance + ".", inner, devices)
        else:
            sizes = {key: value_um(val, scope) for key, val in params.items() if key in ("w", "l")}
            sizes["ng"] = int(params.get("ng", "1"))
            devices[prefix + instance] = {"model": model, "nets": pins, **sizes}


def multipliers(path, cell):
    """Each device's m (its own times that of every subcircuit above it), keyed as in devices_of."""
    subckts = read_netlist(path)
    found = {}

    def walk(name, prefix, scope, outer):
        for instance, nets, params in subckts[name]["lines"]:
            if instance[0] == "c":
                continue
            params = {key: (scope[val.strip("{}")] if val.startswith("{") else val) for key, val in params.items()}
            m = outer * int(float(params.get("m", "1")))
            model = nets[-1]
            if model in subckts:
                inner = dict(subckts[model]["defaults"])
                inner.update(params)
                walk(model, prefix + instance + ".", inner, m)
            else:
                found[prefix + instance] = m

    walk(cell, "", {}, 1)
    return found


def devices_of(path, cell):
    """The schematic's devices of cell, flattened, and its ports."""
    subckts = read_netlist(path)
    if cell not in subckts:
        fail(f"{path} has no subcircuit {cell}")
    ports = subckts[cell]["ports"]
    devices = {}
    flatten(subckts, cell, {net: net for net in ports}, "", {}, devices)
    return devices, ports


# LAYOUT
def start(name):
    """A new layout with one top cell; the shapes below go into state['top'] (see into())."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    state.update(name=name, layout=layout, top=layout.create_cell(name), pcells={}, drawing=True)
    state["index"] = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
    return layout, state["top"]


def into(cell):
    """Draw into cell from here on (a subcell drawn once and placed by the script); returns the old one."""
    old, state["top"] = state["top"], cell
    return old


def rect(layer, x1, y1, x2, y2):
    if not state["drawing"]:
        return
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    state["top"].shapes(state["index"][layer]).insert(box)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via(level, x, y, pad=0.145):
    """One cut between metal level and level + 1, with pads that meet the end-cap rule."""
    square({1: "via1", 2: "via2", 3: "via3", 4: "via4"}[level], x, y, 0.095)
    square(METAL[level], x, y, pad)
    square(METAL[level + 1], x, y, pad)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y, 0.2 if level > low else 0.145)


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in state["pcells"]:
        state["pcells"][key] = state["layout"].create_cell(name, "SG13_dev", params)
        if state["pcells"][key] is None:
            fail(f"the kit has no PCell {name}")
    return state["pcells"][key]


def shapes_of(cell, layer):
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (shape.dbbox() for shape in cell.shapes(state["index"][layer]).each() if not shape.is_text())}
    return sorted(found)


class Frame:
    """Local device coordinates, y pointing away from the device's rail; a PMOS row is mirrored."""

    def __init__(self, x0, y0, flip):
        self.x0, self.y0, self.sign = x0, y0, -1 if flip else 1

    def y(self, local):
        return self.y0 + self.sign * local

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def via(self, level, x, y, pad=0.145):
        via(level, self.x0 + x, self.y(y), pad)


class Pin:
    """A device terminal on M2, reached from above by an M3 stub anywhere between x1 and x2."""

    def __init__(self, net, x1, x2, y, owner):
        self.net, self.x1, self.x2, self.y, self.owner = net, snap(x1), snap(x2), snap(y), owner


# MOS DEVICE
# The kit draws a finger under 0.3 um between 0.3 um contact heads, so such a device's pads and gate
# bar are placed as for a 0.3 um finger, clear of the heads, and a poly strap joins its gate to the bar.
NARROW = 0.3


def mos_geometry(kind, w, l, fingers):
    cell = pcell(kind, {"w": f"{snap(w):.3f}u", "l": f"{l:.3f}u", "ng": fingers})
    strips = [(x1 + x2) / 2 for x1, _, x2, _ in shapes_of(cell, "m1")]
    gates = [(x1, x2) for x1, _, x2, _ in shapes_of(cell, "poly")]
    finger = max(snap(w / fingers), NARROW)
    return cell, strips, gates, finger


def layout_fingers(device):
    widest = PMOS_FINGER if device["model"] == "sg13_lv_pmos" else NMOS_FINGER
    fingers = max(device["ng"], math.ceil(device["w"] / widest - 1e-6))
    if fingers > device["ng"] and fingers % 2:
        fingers += 1
    return fingers


def draw_mos(name, device, x0, baseline, flip):
    """A MOS with its source and drain pads and vias up to M2, its gate bar to the right, and supply
    terminals dropped to the rail band on M2. Returns its other terminals as Pins, its height from the
    baseline and its width."""
    kind = "pmos" if device["model"] == "sg13_lv_pmos" else "nmos"
    d, g, s, _ = device["nets"]
    if d in SUPPLIES:
        d, s = s, d
    fingers = layout_fingers(device)
    cell, strips, gates, wf = mos_geometry(kind, device["w"], device["l"], fingers)
    frame = Frame(x0, baseline, flip)
    trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x0, baseline))
    if state["drawing"]:
        state["top"].insert(pya.DCellInstArray(cell.cell_index(), trans))
    active_right = cell.dbbox_per_layer(state["index"]["activ"]).right

    # source and drain pads
    sources, drains = strips[0::2], strips[1::2]
    ys, yd = 0.145, snap(wf - 0.175)
    for x in sources:
        frame.rect("m1", x - 0.145, ys - 0.255, x + 0.145, ys + 0.145)
        frame.via(1, x, ys)
    for x in drains:
        frame.rect("m1", x - 0.145, yd - 0.255, x + 0.145, yd + 0.145)
        frame.via(1, x, yd)
    if fingers == 1:
        frame.rect("m2", sources[0] - 0.145, 0, sources[0] + 0.145, 0.5)
        frame.rect("m2", drains[0] - 0.145, yd + 0.145 - 0.5, drains[0] + 0.145, yd + 0.145)
    else:
        for xs, y in ((sources, ys), (drains, yd)):
            half = max(0.145, 0.25 - (xs[-1] - xs[0]) / 2)
            frame.rect("m2", xs[0] - half, y - 0.145, xs[-1] + half, y + 0.145)

    # gate bar
    yg = snap(wf + 0.325)
    centers = [snap((x1 + x2) / 2) for x1, x2 in gates]
    reach = snap(max(active_right, strips[-1] + 0.145) + 0.21 + 0.6)
    centers.append(reach - 0.145)
    frame.rect("poly", centers[0] - 0.15, wf + 0.175, centers[-1] + 0.15, wf + 0.475)
    if device["w"] / fingers < NARROW - 1e-6:
        for x1, x2 in gates:
            frame.rect("poly", x1, NARROW + 0.05, x2, NARROW + 0.2)
    for x in centers:
        frame.rect("cont", x - 0.08, yg - 0.08, x + 0.08, yg + 0.08)
    frame.rect("m1", centers[0] - 0.145, wf + 0.18, centers[-1] + 0.145, wf + 0.47)
    bar = centers[-1:] if fingers == 1 else centers
    for x in bar:
        frame.via(1, x, yg)
    left = bar[0] - 0.145 if fingers > 1 else reach - 0.6
    frame.rect("m2", left, wf + 0.18, reach, wf + 0.47)

    # terminals
    terminals = []
    for net, xs, y in ((s, sources, ys), (d, drains, yd)):
        if net in SUPPLIES:
            frame.rect("m2", xs[0] - 0.145, -RAIL[0] - 0.1, xs[-1] + 0.145, ys + 0.145)
        else:
            terminals.append(Pin(net, x0 + xs[0], x0 + xs[-1], frame.y(y), name))
    terminals.append(Pin(g, x0 + left + 0.145, x0 + bar[-1], frame.y(yg), name))
    extent = max(reach + 0.145, active_right)
    return terminals, wf + 0.475, extent


def mos_pins(name, device, x0, baseline, flip, own=None):
    """draw_mos on its own baseline own (the row's baseline if None), with each Pin's kind (s, d or g),
    the column its stub takes, and a Pin kept for each strip on a rail, so that no strap is drawn
    across it. A source on a supply whose device sits off the row's baseline reaches the rail on M2.
    Returns the Pins, the height from own and the width."""
    own = baseline if own is None else own
    pins, height, extent = draw_mos(name, device, x0, own, flip)
    kind = "pmos" if device["model"] == "sg13_lv_pmos" else "nmos"
    _, strips, _, _ = mos_geometry(kind, device["w"], device["l"], layout_fingers(device))
    drain, _, source, _ = device["nets"]
    if drain in SUPPLIES:
        drain, source = source, drain
    kinds = ["s"] * (source not in SUPPLIES) + ["d"] * (drain not in SUPPLIES) + ["g"]
    for pin, kind in zip(pins, kinds):
        pin.kind, pin.column, pin.rail = kind, pin.x2 if kind == "g" else pin.x1, False
    if source in SUPPLIES and own != baseline:
        rect("m2", x0 + strips[0] - 0.145, own + RAIL[0], x0 + strips[0::2][-1] + 0.145, baseline + RAIL[0] + 0.1)
    for net, kind, x in ((source, "s", strips[0]), (drain, "d", strips[-1])):
        if net in SUPPLIES:
            pin = Pin(net, x0 + x, x0 + x, baseline, name)
            pin.kind, pin.column, pin.rail = kind, pin.x1, True
            pins.append(pin)
    return pins, height, extent


# NEIGHBOURS
def join_neighbours(names, pins_of, devices, count, single_finger_source=False):
    """Where two neighbours in a row (names, left to right) face each other with a drain and a source
    of one net, an M2 strap can join them, and the source then needs no track, nor the drain if the
    net has no other pin (count[net] == 2). With single_finger_source, a source with several fingers
    is left alone, since its widened drain pad would meet the strap. Returns the (drain, source)
    pairs and the pins left for tracks."""
    straps, joined = [], set()
    for one, two in zip(names, names[1:]):
        left = [pin for pin in pins_of[one] if pin.kind in "sd"]
        right = [pin for pin in pins_of[two] if pin.kind in "sd"]
        if not left or not right:
            continue
        a, b = max(left, key=lambda pin: pin.column), min(right, key=lambda pin: pin.column)
        if a.net != b.net or a.kind == b.kind or a.rail:
            continue
        drain, source = (a, b) if a.kind == "d" else (b, a)
        if single_finger_source and layout_fingers(devices[source.owner]) > 1:
            continue
        straps.append((drain, source))
        joined.add(id(source))
        if count[drain.net] == 2:
            joined.add(id(drain))
    return straps, [pin for pins in pins_of.values() for pin in pins if id(pin) not in joined and not pin.rail]


# STUBS
def stub_box(x, y1, y2):
    """The box of a 0.29 um wide stub from y1 to y2 at x, at least 0.5 um long."""
    low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if high - low < 0.5:
        high = low + 0.5
    return (x - 0.145, low, x + 0.145, high)


def stub(layer, x, y1, y2):
    rect(layer, *stub_box(x, y1, y2))


def rise_lower(pin, y):
    """A lower row's pin up on a Metal3 stub at its column to its Metal4 track at y."""
    x = pin.column
    stub("m3", x, pin.y, y)
    via(2, x, pin.y)
    via(3, x, y)


def rise_upper(pin, y):
    """An upper row's pin through Metal3 and Metal4 pads at its column to a Metal5 stub, and down to
    its Metal4 track at y."""
    x = pin.column
    for level in (2, 3, 4):
        via(level, x, pin.y)
    rect("m3", x - 0.145, pin.y - 0.145, x + 0.145, pin.y + 0.355)
    rect("m4", x - 0.145, pin.y - 0.145, x + 0.145, pin.y + 0.355)
    stub("m5", x, pin.y, y)
    via(4, x, y)


# RESISTOR
def draw_rppd(name, device, x0, baseline):
    """An rppd turned to lie along x, its left end at x0 and its top at baseline, with a via and an M2 pad
    on each head; a supply end drops on M2 to the rail band above. Returns its other ends as Pins, its
    height from the baseline and its width."""
    one, two, _ = device["nets"]
    cell = pcell("rppd", {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u"})
    ends = shapes_of(cell, "m1")
    turned = pya.DCplxTrans(1, 90, False, pya.DVector(0, 0)) * cell.dbbox()
    trans = pya.DCplxTrans(1, 90, False, pya.DVector(snap(x0 - turned.left), snap(baseline - turned.top)))
    if state["drawing"]:
        state["top"].insert(pya.DCellInstArray(cell.cell_index(), trans))
    pins = []
    for net, (x1, y1, x2, y2) in zip((one, two), ends):
        box = trans * pya.DBox(x1, y1, x2, y2)
        x, y = snap(box.center().x), snap(box.center().y)
        via(1, x, y)
        rect("m2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        if net in SUPPLIES:
            rect("m2", x - 0.145, y, x + 0.145, baseline + 0.6)
        else:
            pins.append(Pin(net, x, x, y, name))
    body = trans * cell.dbbox()
    return pins, body.height() + 0.3, body.right - x0


# CAPACITOR
def draw_cmim(device, x0, y0):
    """A cap_cmim with its MIM's lower left corner at (x0, y0); returns the MIM box. The kit's cell
    draws the Metal5 bottom plate 0.6 um beyond the MIM and the TopMetal1 top plate 0.18 um inside."""
    cell = pcell("cmim", {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u"})
    if state["drawing"]:
        state["top"].insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x0, y0))))
    return (x0, y0, x0 + device["w"], y0 + device["l"])


def top_plate_island(mim, x, y):
    """A TopMetal1 strap from the MIM's top plate straight out to (x, y), which must lie beside the MIM
    and clear of every Metal5 plate, and there a TopVia1, a Metal5 island and a Via4 down to Metal4."""
    x1, y1, x2, y2 = mim
    inner = 1.18               # into the top plate, which starts 0.18 um inside the MIM
    if x >= x2:
        rect("tm1", x2 - inner, y - 0.82, x + 0.82, y + 0.82)
    elif x <= x1:
        rect("tm1", x - 0.82, y - 0.82, x1 + inner, y + 0.82)
    elif y >= y2:
        rect("tm1", x - 0.82, y2 - inner, x + 0.82, y + 0.82)
    else:
        rect("tm1", x - 0.82, y - 0.82, x + 0.82, y1 + inner)
    square("topvia1", x, y, 0.21)
    square("m5", x, y, 0.5)
    via(4, x, y)


# TAPS
def tap(x, y, well):
    """A substrate (well = False) or well tap, 1 um long, centred on y, with vias to the M2 rail."""
    rect("activ", x, y - 0.23, x + 1.0, y + 0.23)
    for k in range(3):
        cx = x + 0.16 + 0.34 * k
        rect("cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    rect("m1", x + 0.03, y - 0.2, x + 0.97, y + 0.2)
    for k in (0, 2):
        via(1, x + 0.195 + 0.305 * k, y)
    if not well:
        rect("psd", x - 0.03, y - 0.26, x + 1.03, y + 0.26)


def tap_row(x, y, end, well, step, room=1.5):
    """Taps along the rail at y from x every step, each with room before end."""
    while x + room < end:
        tap(x, y, well)
        x += step


# PORTS AND OUTPUT
def label(net, layer, x, y):
    """A port: its name on the metal's text layer and a pin box, in the top cell."""
    layout, number = state["layout"], LABEL_NUMBER[layer]
    state["top"].shapes(layout.layer(number, 25)).insert(pya.DText(net, x, y))
    state["top"].shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def write(out):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    state["layout"].write(out)


def picture(gds, png, width, height):
    """A PNG of the GDS in the kit's colours, for the datasheet."""
    view = pya.LayoutView()
    view.load_layout(gds, False)
    colours = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
