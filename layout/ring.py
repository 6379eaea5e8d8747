import math
import os
import re
import sys

import pya

# SETTINGS
SCHEMATIC = globals().get("schematic", "blocks/ring.spice")
OUT = globals().get("out", "build/gds/ring.gds")
PNG = globals().get("png", "")

GRID = 0.005
NMOS_FINGER = 2.7           # widest NMOS finger, sets the NMOS row height
PMOS_FINGER = 4.0
STUB = 0.29                 # M3 stubs and M4 tracks, a via pad wide
SPACE = 0.21
PITCH = STUB + SPACE
DEVICE_GAP = 0.6
RAIL = (0.6, 1.6)           # rail band below (NMOS) or above (PMOS) the row baseline
SUPPLIES = ("vdd", "vss")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
METAL = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5"}
LABEL_NUMBER = {"m2": 10, "m4": 50}


def fail(message):
    print(f"ring.py: {message}", file=sys.stderr)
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


subckts = read_netlist(SCHEMATIC)
ports = subckts["ring"]["ports"]
devices = {}
flatten(subckts, "ring", {net: net for net in ports}, "", {}, devices)

# PMOS devices longer than a bank are drawn as two parallel halves, one in each PMOS row, at the same x.
SPLIT = 45.0
for name in list(devices):
    device = devices[name]
    if device["model"] == "sg13_lv_pmos" and device["ng"] * (device["l"] + 0.38) > SPLIT:
        finger = device["w"] / device["ng"]
        first = device["ng"] // 2
        for suffix, count in (("#a", first), ("#b", device["ng"] - first)):
            devices[name + suffix] = dict(device, w=snap(finger * count), ng=count)
        del devices[name]

# LAYOUT
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ring")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
pcells = {}


drawing = [True]


def rect(layer, x1, y1, x2, y2):
    if not drawing[0]:
        return
    top.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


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
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
        if pcells[key] is None:
            fail(f"the kit has no PCell {name}")
    return pcells[key]


def shapes_of(cell, layer):
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (shape.dbbox() for shape in cell.shapes(index[layer]).each() if not shape.is_text())}
    return sorted(found)


class Frame:
    """Local device coordinates, y pointing away from the device's rail; the lower PMOS row is mirrored."""

    def __init__(self, x0, y0, flip):
        self.x0, self.y0, self.sign = x0, y0, -1 if flip else 1

    def y(self, local):
        return self.y0 + self.sign * local

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def via(self, level, x, y, pad=0.145):
        via(level, self.x0 + x, self.y(y), pad)


# MOS DEVICE
def mos_geometry(kind, w, l, fingers):
    cell = pcell(kind, {"w": f"{snap(w):.3f}u", "l": f"{l:.3f}u", "ng": fingers})
    strips = [(x1 + x2) / 2 for x1, _, x2, _ in shapes_of(cell, "m1")]
    gates = [(x1, x2) for x1, _, x2, _ in shapes_of(cell, "poly")]
    finger = snap(w / fingers)
    return cell, strips, gates, finger


def layout_fingers(device):
    widest = PMOS_FINGER if device["model"] == "sg13_lv_pmos" else NMOS_FINGER
    fingers = max(device["ng"], math.ceil(device["w"] / widest - 1e-6))
    if fingers > device["ng"] and fingers % 2:
        fingers += 1
    return fingers


def draw_mos(name, device, x0, baseline, flip):
    kind = "pmos" if device["model"] == "sg13_lv_pmos" else "nmos"
    d, g, s, _ = device["nets"]
    if d in SUPPLIES:
        d, s = s, d
    fingers = layout_fingers(device)
    cell, strips, gates, wf = mos_geometry(kind, device["w"], device["l"], fingers)
    frame = Frame(x0, baseline, flip)
    trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x0, baseline))
    if drawing[0]:
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    active_right = cell.dbbox_per_layer(index["activ"]).right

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


class Pin:
    def __init__(self, net, x1, x2, y, owner):
        self.net, self.x1, self.x2, self.y, self.owner = net, snap(x1), snap(x2), snap(y), owner


# RESISTOR
def draw_rppd(name, device, x0, baseline):
    one, two, _ = device["nets"]
    cell = pcell("rppd", {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u"})
    ends = shapes_of(cell, "m1")
    turned = pya.DCplxTrans(1, 90, False, pya.DVector(0, 0)) * cell.dbbox()
    trans = pya.DCplxTrans(1, 90, False, pya.DVector(snap(x0 - turned.left), snap(baseline - turned.top)))
    if drawing[0]:
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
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


# TAPS
def tap(x, y, well):
    rect("activ", x, y - 0.23, x + 1.0, y + 0.23)
    for k in range(3):
        cx = x + 0.16 + 0.34 * k
        rect("cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    rect("m1", x + 0.03, y - 0.2, x + 0.97, y + 0.2)
    for k in (0, 2):
        via(1, x + 0.195 + 0.305 * k, y)
    if not well:
        rect("psd", x - 0.03, y - 0.26, x + 1.03, y + 0.26)


# PLACEMENT
def group(names):
    return [name + "#a" if name + "#a" in devices else name for name in names
            if name in devices or name + "#a" in devices]


slices = []
decoder = [name for name in devices if re.match(r"xd\d|xen\.", name)]
for k in (1, 2, 3):
    taps = ["xt1", "xt2"] if k == 1 else [f"xu{k}"]
    stage = f"xst{k}."
    slices.append({
        "node": f"r{k}",
        "p": group([stage + "xip", f"xhold{k}"] + [tap + ".xp" for tap in taps] + [stage + "xh"]),
        "n": group([stage + "xin", f"xhold{k}"] + [tap + ".xn" for tap in taps] + [stage + "xf"]),
        "switches": [f"xld{k}.xe{e}.xs" for e in range(1, 8)],
        "ties": [f"xld{k}.xe{e}.xsh" for e in range(1, 8)],
        "load": f"xld{k}.",
    })
slices = [{**part, "p": [n for n in part["p"] if devices[n]["model"] == "sg13_lv_pmos"],
           "n": [n for n in part["n"] if devices[n]["model"] != "sg13_lv_pmos"]} for part in slices]
claimed = set(decoder)
for part in slices:
    claimed.update(part["p"] + part["n"] + part["switches"] + part["ties"])
    claimed.update(name for name in devices if name.startswith(part["load"]))
front = [name for name in devices if name not in claimed and not name.endswith("#b")]
front_p = [name for name in front if devices[name]["model"] == "sg13_lv_pmos"]
front_n = [name for name in front if devices[name]["model"] == "sg13_lv_nmos"]
front_r = [name for name in front if devices[name]["model"] == "rppd"]
decoder_p = [name for name in decoder if devices[name]["model"] == "sg13_lv_pmos"]
decoder_n = [name for name in decoder if devices[name]["model"] != "sg13_lv_pmos"]
for part in slices:
    missing = [name for name in part["switches"] + part["ties"] if name not in devices]
    if missing:
        fail(f"bank devices not in the schematic: {missing}")

pins = []
tallest = {"n": 0.0, "p": 0.0, "q": 0.0}
cursor = {"n": 1.0, "p": 1.0, "q": 1.0}
NBASE = 0.0
placements = {"n": [], "p": [], "q": []}    # (name, x) decided first, drawn once the rows' heights are known
narrow = []
risers = []                 # x of the resistors' M3 risers, kept clear of NMOS pads that can't move


def draw(name, x, baseline, flip):
    device = devices[name]
    if device["model"] == "rppd":
        return draw_rppd(name, device, x, baseline)
    return draw_mos(name, device, x, baseline, flip)


def crowded(found, fixed, widest=0.6):
    """A pad that can't move must keep a stub's width from every pad below that can't either."""
    for pin in found:
        if pin.x2 - pin.x1 < widest:
            for x1, x2 in fixed:
                if max(pin.x1, x1) - min(pin.x2, x2) < PITCH + 0.02:
                    return True
    return False


def queue(row, name, at=None):
    x = snap(cursor[row] if at is None else at)
    drawing[0] = False
    while True:
        found, height, extent = draw(name, x, 0.0, row == "p")
        if not (crowded(found, risers, 1e9) if row == "n" else crowded(found, narrow)):
            break
        x = snap(x + 0.1)
    drawing[0] = True
    if row == "n":
        narrow.extend((pin.x1, pin.x2) for pin in found if pin.x2 - pin.x1 < 0.6)
    tallest[row] = max(tallest[row], height)
    placements[row].append((name, x))
    cursor[row] = snap(x + extent + DEVICE_GAP)
    if name.endswith("#a"):
        queue("q", name[:-1] + "b", at=max(x, cursor["q"]))
    return x


def align():
    cursor["n"] = cursor["p"] = cursor["q"] = max(cursor.values())


# resistors under the NMOS rail, where the front end has no bank
resistors = []
x = 1.0
for name in front_r:
    drawing[0] = False
    found, _, extent = draw_rppd(name, devices[name], x, NBASE - RAIL[1] - 0.6)
    drawing[0] = True
    risers.extend((pin.x1, pin.x2) for pin in found)
    resistors.append((name, x))
    x = snap(x + extent + 1.0)
for name in front_n:
    queue("n", name)
for name in front_p:
    queue("p", name)
cursor["n"] = max(cursor["n"], x)
align()


# BANK
CAP_GAP = 1.7               # MIM to MIM, set by the TopMetal1 spacing of the top plates
PLATE = 0.6
ISLAND_Y = -(RAIL[0] + RAIL[1]) / 2
PLATE_TOP = ISLAND_Y - 0.5 - 0.3
MIM_TOP = PLATE_TOP - PLATE
LANDING = 3.7               # plate margin left of the first element for the fixed cap's top-plate via


def bank_columns(load):
    fixed = devices[load + "xcf"]
    elements = [devices[f"{load}xe{e}.xc"] for e in range(1, 8)]
    fixed_box = (PLATE, PLATE + fixed["w"])
    plate_left = snap(fixed_box[1] + PLATE + 0.3)
    x = plate_left + LANDING
    columns = []
    for cap in elements:
        columns.append((snap(x), cap))
        x += cap["w"] + CAP_GAP
    plate_right = snap(x - CAP_GAP + PLATE)
    return fixed, fixed_box, plate_left, columns, plate_right


bank_plan = []
for part in slices:
    start = cursor["n"]
    for name in part["n"]:
        queue("n", name)
    fixed, fixed_box, plate_left, columns, plate_right = bank_columns(part["load"])
    switch_d = []
    for name, (x, cap) in zip(part["switches"], columns):
        device = devices[name]
        fingers = layout_fingers(device)
        _, strips, _, _ = mos_geometry("nmos", device["w"], device["l"], fingers)
        switch_d.append(strips[1])
    offsets = [x + cap["w"] / 2 - dx for (x, cap), dx in zip(columns, switch_d)]
    origin = snap(max(start, cursor["n"] - offsets[0]))
    for number, (name, offset) in enumerate(zip(part["switches"], offsets)):
        queue("n", name, at=origin + offset)
        queue("n", part["ties"][number])
        if number + 1 < len(offsets) and cursor["n"] > origin + offsets[number + 1]:
            fail(f"{part['ties'][number]} runs into the next switch")
    for name in part["p"]:
        queue("p", name)
    bank_plan.append((part, origin, fixed, fixed_box, plate_left, columns, plate_right))
    cursor["n"] = max(cursor["n"], origin + plate_right + 1.0)
    align()

for name in decoder_n:
    queue("n", name)
for name in decoder_p:
    queue("p", name)
align()
width = cursor["n"] + 0.5
placed = {name for row in placements.values() for name, _ in row} | {name for name, _ in resistors}
placed |= {name for part in slices for name in devices if name.startswith(part["load"])}
if set(devices) - placed:
    fail(f"devices with no place in the layout: {sorted(set(devices) - placed)}")

# ROWS AND CHANNEL
channel_bottom = snap(tallest["n"] + 0.8)
for name, x in placements["n"]:
    pins.extend(draw(name, x, NBASE, False)[0])
for name, x in resistors:
    pins.extend(draw_rppd(name, devices[name], x, NBASE - RAIL[1] - 0.6)[0])

switch_pins, tie_pins = {}, {}
for pin in pins:
    if pin.owner.endswith(".xs") and pin.net == pin.owner[:-2] + "s":
        switch_pins[pin.owner] = pin
    if pin.owner.endswith(".xsh") and pin.net != devices[pin.owner]["nets"][1]:
        side = "plate" if pin.net == pin.owner[:-3] + "s" else "node"
        tie_pins.setdefault(pin.owner, {})[side] = pin
tied = [pin for pair in tie_pins.values() for pin in pair.values()]
pins = [pin for pin in pins if pin not in switch_pins.values() and pin not in tied]

drawing[0] = False
upper = []
for name, x in placements["p"]:
    upper.extend(draw(name, x, 0.0, True)[0])
for name, x in placements["q"]:
    upper.extend(draw(name, x, 0.0, False)[0])
drawing[0] = True

# RING NODES
# Each node has a short track beside its driver and bank and another under the next stage's input,
# joined high on TopMetal2. A full-length M4 track put about 80 fF on every node.
inputs = {}
for k, part in enumerate(slices):
    inputs[f"xst{k + 1}."] = slices[k - 1]["node"]


def split_inputs(found):
    for pin in found:
        stage = pin.owner[:5]
        if pin.owner[5:] in ("xip", "xin") and inputs.get(stage) == pin.net:
            pin.net += "@in"


split_inputs(pins)
split_inputs(upper)
strap_x, drop_x = {}, {}
for part, origin, fixed, fixed_box, plate_left, columns, plate_right in bank_plan:
    strap_x[part["node"]] = snap(origin + plate_left + 0.5)
for stage, node in inputs.items():
    drop_x[node + "@in"] = snap(min(pin.x1 for pin in pins + upper if pin.net == node + "@in") - 2.0)

spans = {}
for pin in pins + upper:
    low, high = spans.get(pin.net, (pin.x1, pin.x2))
    spans[pin.net] = (min(low, pin.x1), max(high, pin.x2))
for net, x in list(strap_x.items()) + list(drop_x.items()):
    spans[net] = (min(spans[net][0], x), max(spans[net][1], x))

# ring tracks between empty ones, then left-edge packing of the rest
nodes = [part["node"] for part in slices]
tracks = [[], nodes, [], [node + "@in" for node in nodes], []]
for members in tracks:
    members.sort(key=lambda net: spans[net][0])
    for one, two in zip(members, members[1:]):
        if spans[one][1] + 1.5 > spans[two][0]:
            fail(f"ring tracks of {one} and {two} overlap")
ordered = set(nodes) | {node + "@in" for node in nodes}
packed, ends = [], []
for net in sorted((net for net in spans if net not in ordered), key=lambda net: spans[net][0]):
    for number, end in enumerate(ends):
        if end + 1.5 < spans[net][0]:
            packed[number].append(net)
            ends[number] = spans[net][1]
            break
    else:
        packed.append([net])
        ends.append(spans[net][1])
tracks += packed
track_y = {}
for number, members in enumerate(tracks):
    for net in members:
        track_y[net] = snap(channel_bottom + 0.145 + number * PITCH)
channel_top = channel_bottom + len(tracks) * PITCH
PBASE = snap(channel_top + 0.8 + tallest["p"])

QBASE = snap(PBASE + RAIL[1] + RAIL[0])
for row, base in (("p", PBASE), ("q", QBASE)):
    for name, x in placements[row]:
        found = draw(name, x, base, row == "p")[0]
        split_inputs(found)
        pins.extend(found)

# BANK DRAWING
metal3 = []                 # (net, x1, y1, x2, y2) of every M3 shape, for the stub search


def clear(net, x1, y1, x2, y2):
    """Whether an M3 box fits, and whether it overlaps a box of its own net (which then carries its via)."""
    joined = False
    for other, a1, b1, a2, b2 in metal3:
        near = x1 < a2 + SPACE - 1e-4 and a1 < x2 + SPACE - 1e-4 and y1 < b2 + SPACE - 1e-4 and b1 < y2 + SPACE - 1e-4
        if not near:
            continue
        if other == net and (x1 < a2 and a1 < x2 and y1 < b2 and b1 < y2):
            joined = True
        elif other != net or (a1, a2) != (x1, x2):
            return False, False
    return True, joined


def riser(net, x, y1, y2):
    box = (net, x - 0.145, min(y1, y2) - 0.145, x + 0.145, max(y1, y2) + 0.145)
    if not clear(*box)[0]:
        fail(f"M3 riser of {net} at x = {x:.3f} meets another net")
    metal3.append(box)
    rect("m3", *box[1:])


for part, origin, fixed, fixed_box, plate_left, columns, plate_right in bank_plan:
    node = part["node"]
    bottom = MIM_TOP - max([cap["w"] for _, cap in columns] + [fixed["w"]]) - PLATE
    fixed_mim = (origin + fixed_box[0], MIM_TOP - fixed["w"])

    # fixed capacitor on its own plate, top plate to the node
    cell = pcell("cmim", {"w": f"{fixed['w']:.3f}u", "l": f"{fixed['l']:.3f}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(*fixed_mim))))
    fx = snap(origin + (fixed_box[0] + fixed_box[1]) / 2)
    rect("m5", origin, bottom, origin + fixed_box[1] + PLATE, PLATE_TOP)
    rect("m5", fx - 0.5, PLATE_TOP - 0.1, fx + 0.5, ISLAND_Y + 0.3)
    stack(fx, ISLAND_Y, 2, 5)
    metal3.append(("vss", fx - 0.2, ISLAND_Y - 0.2, fx + 0.2, ISLAND_Y + 0.2))
    landing = snap(origin + plate_left + 1.0)
    tm1_top = MIM_TOP - 0.11
    rect("tm1", fixed_mim[0] + 0.11, tm1_top - 1.64, landing + 0.82, tm1_top)
    square("topvia1", landing, tm1_top - 0.82, 0.21)

    # element plate, shared by the node's seven elements
    rect("m5", origin + plate_left, bottom, origin + plate_right, PLATE_TOP)
    for (x, cap), name, tie in zip(columns, part["switches"], part["ties"]):
        cell = pcell("cmim", {"w": f"{cap['w']:.3f}u", "l": f"{cap['l']:.3f}u"})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(origin + x, MIM_TOP - cap["w"]))))
        pin = switch_pins[name]
        cx = pin.x1
        rect("tm1", cx - 0.82, MIM_TOP - 0.11 - 1.64, cx + 0.82, ISLAND_Y + 0.82)
        square("topvia1", cx, ISLAND_Y, 0.21)
        square("m5", cx, ISLAND_Y, 0.5)
        stack(cx, ISLAND_Y, 3, 5)
        riser(pin.net, cx, ISLAND_Y, pin.y)
        via(2, cx, pin.y)

        # The tie lands on the plates below it, the top plate on the switch's island over M4 and
        # the node on the shared bottom plate. A stub to the node's track stretched that track over
        # the bank and added about 5 fF to every node (3 % of the ring's speed).
        plate, node_side = tie_pins[tie]["plate"], tie_pins[tie]["node"]
        riser(plate.net, plate.x1, ISLAND_Y, plate.y)
        via(2, plate.x1, plate.y)
        via(3, plate.x1, ISLAND_Y)
        rect("m4", min(cx, plate.x1) - 0.145, ISLAND_Y - 0.145, max(cx, plate.x1) + 0.145, ISLAND_Y + 0.145)
        node_y = snap(PLATE_TOP - 0.3)
        riser(node_side.net, node_side.x1, node_y, node_side.y)
        via(2, node_side.x1, node_side.y)
        stack(node_side.x1, node_y, 3, 5)

    # strap from the plate to the node's track
    sx = strap_x[node]
    rect("m5", sx - 0.4, PLATE_TOP - 0.1, sx + 0.4, track_y[node] + 1.1)
    via(4, sx, track_y[node])

# STUBS
order = sorted(pins, key=lambda pin: (pin.x2 - pin.x1, pin.x1))
reach = {net: [x, x] for net, (x, _) in spans.items()}
for net, x in list(strap_x.items()) + list(drop_x.items()):
    reach[net] = [min(reach[net][0], x), max(reach[net][1], x)]
for pin in order:
    ty = track_y[pin.net]
    middle = snap((pin.x1 + pin.x2) / 2)
    candidates = sorted({snap(pin.x1 + GRID * k) for k in range(int(round((pin.x2 - pin.x1) / GRID)) + 1)},
                        key=lambda x: abs(x - middle))
    for x in candidates:
        box = (pin.net, x - 0.145, min(pin.y, ty) - 0.145, x + 0.145, max(pin.y, ty) + 0.145)
        fits, joined = clear(*box)
        if fits:
            break
    else:
        fail(f"no free stub for {pin.net} of {pin.owner} between x = {pin.x1:.3f} and {pin.x2:.3f}")
    metal3.append(box)
    rect("m3", *box[1:])
    via(2, x, pin.y)
    if not joined:
        via(3, x, ty)
    reach[pin.net] = [min(reach[pin.net][0], x), max(reach[pin.net][1], x)]

for net, (x1, x2) in reach.items():
    rect("m4", x1 - 0.145, track_y[net] - 0.145, x2 + 0.145, track_y[net] + 0.145)

# links on TopMetal2
lift = 0.6
legs = {}
for node in nodes:
    start, end = strap_x[node], drop_x[node + "@in"]
    rect("m5", end - 0.5, track_y[node + "@in"] - 0.4, end + 0.5, track_y[node + "@in"] + 1.1)
    via(4, end, track_y[node + "@in"])
    legs[node] = [(start, track_y[node] + lift), (end, track_y[node + "@in"] + lift)]
xs = sorted(x for pair in legs.values() for x, _ in pair)
for one, two in zip(xs, xs[1:]):
    if two - one < 1.64 + 1.9:
        fail(f"TopMetal1 legs at x = {one:.2f} and {two:.2f} are too close")
# The last node's line overlaps the other two along x, so it runs over the NMOS row, far from theirs
# over the PMOS row. At 2 um spacing the lines' side walls coupled about 8 fF between nodes. The two
# short lines are stretched outward by the same length to bring their load near the long one's.
spans_x = {node: (min(x for x, _ in legs[node]), max(x for x, _ in legs[node])) for node in nodes}
first, second, last = nodes
stretch = min(spans_x[last][1] - spans_x[last][0] - (spans_x[first][1] - spans_x[first][0]),
              spans_x[first][0] - 2.0, width - 2.0 - spans_x[second][1])
spans_x[first] = (spans_x[first][0] - stretch, spans_x[first][1])
spans_x[second] = (spans_x[second][0], spans_x[second][1] + stretch)
line_y = {first: snap(PBASE - 1.5), second: snap(PBASE - 1.5), last: snap(NBASE + 1.5)}
for node in nodes:
    y = line_y[node]
    for x, low in legs[node]:
        square("topvia1", x, low, 0.21)
        rect("tm1", x - 0.82, min(low - 0.82, y), x + 0.82, max(low + 0.82, y))
        square("tm1", x, y, 0.95)
        square("topvia2", x, y, 0.45)
    left, right = spans_x[node]
    rect("tm2", left - 1.0, y - 1.0, right + 1.0, y + 1.0)

# RAILS AND WELLS
rect("m2", 0, NBASE - RAIL[1], width, NBASE - RAIL[0])
rect("m1", 0, NBASE - RAIL[1], width, NBASE - RAIL[0])
rect("m2", 0, PBASE + RAIL[0], width, PBASE + RAIL[1])
rect("m1", 0, PBASE + RAIL[0], width, PBASE + RAIL[1])
x = 0.5
while x + 1.5 < width:
    tap(x, NBASE - (RAIL[0] + RAIL[1]) / 2, False)
    tap(x, PBASE + (RAIL[0] + RAIL[1]) / 2, True)
    x += 10.0
well_top = QBASE + tallest["q"] + 0.6 if placements["q"] else PBASE + RAIL[1] + 0.4
rect("nwell", 0, PBASE - tallest["p"] - 0.6, width, well_top)
rect("psd", 0.3, PBASE - tallest["p"] - 0.4, width - 0.3, PBASE + 0.3)
if placements["q"]:
    rect("psd", 0.3, QBASE - 0.3, width - 0.3, QBASE + tallest["q"] + 0.4)

# PORTS
for net in ports:
    if net in SUPPLIES:
        y = NBASE - (RAIL[0] + RAIL[1]) / 2 if net == "vss" else PBASE + (RAIL[0] + RAIL[1]) / 2
        layer, x = "m2", 0.5
    else:
        y, layer, x = track_y[net], "m4", reach[net][0]
    number = LABEL_NUMBER[layer]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, x, y))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"ring: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(devices)} devices, {len(tracks)} tracks")

# PICTURE
if PNG:
    view = pya.LayoutView()
    view.load_layout(OUT, False)
    colours = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1600, 240)
