import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import PITCH, RAIL, rect, snap, via

# SETTINGS
SCHEMATIC = globals().get("schematic", "blocks/mmd.spice")
OUT = globals().get("out", "build/gds/mmd.gds")
PNG = globals().get("png", "")

COLUMN = 1.9                # an NMOS and the PMOS above it
MARGIN = 0.3
ROW_GAP = 0.25              # device row to channel
TRACK_GAP = 0.5             # between two nets on one track
TAP_STEP = 10.0
SLOTS = [1, 0, 2, 4, 3]     # place of each word bit, from the left
NEIGHBOUR = 3.0             # longest run of two fast nets on neighbouring tracks
SHORTEST = 0.45             # track span, for the M4 area rule
FAST_WEIGHT = 4
BESIDE = 2.5                # a um of track beside a fast net, counted as tracks of stub on it
WIRE = 0.2                  # stubs, tracks and risers between their via pads, for less coupling


def fail(message):
    print(f"mmd.py: {message}", file=sys.stderr)
    sys.exit(1)


def stub_x(pin):
    return snap((pin.x1 + pin.x2) / 2)


# COLUMNS
# A TSPC flop: the first stage's columns, each an NMOS under the PMOS on the same input, then the tail's.
# The tail pairs devices so that only x must clear ck in the channel: y's NMOS and PMOS share a column,
# and so do the clock's.
FIRST = {
    "nand2": ([("xmn2", "xmp2"), ("xmn1", "xmp1")], "xmp3"),
    "nand3": ([("xmn3", "xmp3"), ("xmn2", "xmp2"), ("xmn1", "xmp1")], "xmp4"),
    "nor2": ([("xmn1", "xmp1"), ("xmn2", "xmp2")], "xmp3"),
    "nor3": ([("xmn1", "xmp1"), ("xmn2", "xmp2"), ("xmn3", "xmp3")], "xmp4"),
    "inv1": ([("xmn1", "xmp1")], "xmp2"),
    "end": ([("xmn3", "xmp3"), ("xmn2", "xmp2"), ("xmn1", "xmp1")], "xmp4"),
}


def flop(prefix, kind, order=None, tail="xt."):
    first, clock = FIRST[kind]
    columns = [(prefix + n, prefix + p) for n, p in first]
    t = prefix + tail
    columns += [(t + "xmn1", t + "xmp1"), (t + "xmn2", prefix + clock), (t + "xmn3", None), (t + "xmn4", t + "xmp2")]
    return [columns[k] for k in order] if order else columns


def inverter(prefix):
    return [(prefix + "xmn1", prefix + "xmp1")]


# TRACKS
def assign(spans, below, count, fast):
    """Each net's track: above every net that it must clear in a column (an NMOS stub under a PMOS stub of
    another net). Nets are then moved one at a time while that pays: count holds a net's NMOS and PMOS
    pins, whose stubs shorten as the track nears their row, and a fast net's stubs and its length beside
    a neighbour track weigh FAST_WEIGHT times more. Two fast nets are never neighbours for long."""
    above = {net: {other for other in spans if net in below[other]} for net in spans}
    row_of = {}

    def overlap(one, two):
        return min(spans[one][1], spans[two][1]) - max(spans[one][0], spans[two][0])

    def allowed(net, row):
        if any(row_of.get(other, -1) >= row for other in below[net]):
            return False
        if any(row_of.get(other, 1 << 20) <= row for other in above[net]):
            return False
        return not any(other != net and place == row and overlap(net, other) > -TRACK_GAP
                       for other, place in row_of.items())

    def squeezed():
        used = sorted(set(row_of.values()))
        return {net: used.index(row) for net, row in row_of.items()}

    def cost(rows):
        top = max(rows.values())
        total = sum((FAST_WEIGHT if net in fast else 1) * (count[net][0] * row + count[net][1] * (top - row))
                    for net, row in rows.items())
        for one in sorted(fast & set(rows)):
            for two, row in rows.items():
                if abs(row - rows[one]) == 1 and overlap(one, two) > 0:
                    if two in fast and overlap(one, two) > NEIGHBOUR:
                        return float("inf")
                    total += FAST_WEIGHT * BESIDE * overlap(one, two) / (2 if two in fast else 1)
        return total

    # first fit from the bottom, left edge first
    left = set(spans)
    while left:
        ready = [net for net in left if below[net] <= set(row_of)]
        if not ready:
            fail(f"the channel's order has a loop among {sorted(left)}")
        net = min(ready, key=lambda net: (spans[net][0], net))
        row_of[net] = next(row for row in range(4 * len(spans)) if allowed(net, row)
                           and cost({**row_of, net: row}) < float("inf"))
        left.remove(net)

    # single moves while they pay, empty tracks dropped where that keeps fast nets apart
    best = cost(row_of)
    better = True
    while better:
        better = False
        for net in sorted(spans):
            start = row_of[net]
            for row in range(max(row_of.values()) + 2):
                if row == start or not allowed(net, row):
                    continue
                row_of[net] = row
                trial = cost(squeezed())
                if trial < best:
                    best, start, better = trial, row, True
                row_of[net] = start
            if cost(squeezed()) <= best:
                row_of = squeezed()
    return [[net for net in spans if row_of[net] == row] for row in range(max(row_of.values()) + 1)]


# STRIP
class Strip:
    """An NMOS row, a channel of M4 tracks and a PMOS row, drawn into a cell of its own. Every device's
    gate bar meets the channel's edge, and its supply terminal reaches the rail on M2. Nets in through
    run the cell's whole width, so that abutted copies join."""

    def __init__(self, name, devices, columns, fast, through=()):
        self.name, self.devices, self.through = name, devices, through
        self.fast = fast
        self.width = snap(MARGIN + len(columns) * COLUMN)
        self.extra = {}             # net: x that its track must reach, for a riser
        self.places, self.pins = [], []
        self.tallest = {"n": 0.0, "p": 0.0}
        draw.state["drawing"] = False
        for k, pair in enumerate(columns):
            x = snap(MARGIN + k * COLUMN)
            for row, device_name in zip("np", pair):
                if device_name is None:
                    continue
                found, height, _ = draw.draw_mos(device_name, devices[device_name], x, 0.0, row == "p")
                self.places.append((row, device_name, x, height))
                self.pins += [(row, pin) for pin in found]
                self.tallest[row] = max(self.tallest[row], height)
        draw.state["drawing"] = True
        placed = [device_name for _, device_name, *_ in self.places]
        if sorted(placed) != sorted(devices):
            fail(f"{name}: devices placed other than once: {sorted(set(devices) ^ set(placed))}")

    def spans(self):
        spans = {}
        for _, pin in self.pins:
            x = stub_x(pin)
            low, high = spans.get(pin.net, (x, x))
            spans[pin.net] = (min(low, x), max(high, x))
        for net, xs in self.extra.items():
            spans[net] = (min([spans[net][0]] + xs), max([spans[net][1]] + xs))
        for net in self.through:
            spans[net] = (0.145, self.width - 0.145)
        for net, (x1, x2) in spans.items():
            if x2 - x1 < SHORTEST:
                middle = (x1 + x2) / 2
                spans[net] = (snap(middle - SHORTEST / 2), snap(middle + SHORTEST / 2))
        return spans

    def build(self, layout):
        spans = self.spans()
        below = {net: set() for net in spans}
        lower = [pin for row, pin in self.pins if row == "n"]
        upper = [pin for row, pin in self.pins if row == "p"]
        for one in lower:
            for two in upper:
                offset = abs(stub_x(one) - stub_x(two))
                if offset >= PITCH - 1e-6:
                    continue
                if one.net != two.net:
                    below[two.net].add(one.net)
                elif offset > 0.1:
                    fail(f"{self.name}: stubs of {one.net} at {stub_x(one):.3f} and {stub_x(two):.3f} are too close")
        count = {net: [0, 0] for net in spans}
        for row, pin in self.pins:
            count[pin.net][row == "p"] += 1
        tracks = assign(spans, below, count, self.fast)
        bottom = self.tallest["n"] + ROW_GAP
        self.track_y = {net: snap(bottom + 0.145 + k * PITCH) for k, row in enumerate(tracks) for net in row}
        self.pbase = snap(bottom + len(tracks) * PITCH + ROW_GAP + self.tallest["p"])
        self.spans_drawn = spans

        self.cell = layout.create_cell(self.name)
        outer = draw.into(self.cell)

        # devices and stubs
        vias = []
        for row, device_name, x, height in self.places:
            device = self.devices[device_name]
            if row == "n":
                base, rail = snap(self.tallest["n"] - height), -RAIL[0] - 0.1
            else:
                base, rail = snap(self.pbase - self.tallest["p"] + height), self.pbase + RAIL[0] + 0.1
            found, _, _ = draw.draw_mos(device_name, device, x, base, row == "p")
            if set(device["nets"][0:3:2]) & set(draw.SUPPLIES):
                rect("m2", x + 0.005, rail, x + 0.295, base)
            for pin in found:
                sx, y, ty = stub_x(pin), pin.y, self.track_y[pin.net]
                rect("m3", sx - WIRE / 2, min(y, ty), sx + WIRE / 2, max(y, ty))
                via(2, sx, y)
                if not any(net == pin.net and abs(sx - other) < PITCH for net, other in vias):
                    via(3, sx, ty)
                    vias.append((pin.net, sx))
        for net, (x1, x2) in spans.items():
            y = self.track_y[net]
            rect("m4", x1 - 0.145, y - WIRE / 2, x2 + 0.145, y + WIRE / 2)

            # via pads closer than a space along a track are joined, to leave no notch
            pads = sorted([x for other, x in vias if other == net] + self.extra.get(net, []))
            for one, two in zip(pads, pads[1:]):
                if two - one < PITCH:
                    rect("m4", one, y - 0.145, two, y + 0.145)

        # rails and wells
        for y1, y2 in ((-RAIL[1], -RAIL[0]), (self.pbase + RAIL[0], self.pbase + RAIL[1])):
            rect("m1", 0, y1, self.width, y2)
            rect("m2", 0, y1, self.width, y2)
        rect("nwell", 0, self.pbase - self.tallest["p"] - 0.6, self.width, self.pbase + RAIL[1] + 0.4)
        rect("psd", MARGIN, self.pbase - self.tallest["p"] - 0.4, self.width - MARGIN, self.pbase + 0.3)
        draw.into(outer)
        return len(tracks)


# SCHEMATIC
everything, ports = draw.devices_of(SCHEMATIC, "mmd")
cell_devices, _ = draw.devices_of(SCHEMATIC, "mmd_cell")
end_devices, _ = draw.devices_of(SCHEMATIC, "mmd_end")
bit_devices, _ = draw.devices_of(SCHEMATIC, "mmd_bit")
subckts = draw.read_netlist(SCHEMATIC)
calls = {}
for instance, nets, _ in subckts["mmd"]["lines"]:
    if nets[-1] in subckts:
        calls[instance] = dict(zip(subckts[nets[-1]]["ports"], nets[:-1]))
apart = ("xc1.", "xc2.", "xc3.", "xw0.", "xw1.", "xw2.", "xw3.", "xw4.")
front_devices = {name: device for name, device in everything.items() if not name.startswith(apart)}

layout, top = draw.start("mmd")

# CELL 0, RETIMING AND FB DRIVERS
# ck enters at Xb0; Xr to its left and Xa0 to its right put an equal length of ck track on each side.
# Xa0's output columns sit next to Xq10, and Xr's input column next to Xb0's, for short q1b0, q10 and m1.
front = Strip("mmd_front", front_devices,
              inverter("xfbcn.") + inverter("xfbc.") + inverter("xfb.") + flop("xr.", "inv1", [4, 3, 2, 1, 0])
              + flop("xb0.", "nand3") + inverter("xq10.") + flop("xa0.", "nand2", [0, 1, 5, 4, 2, 3]),
              fast={"ck", "q1b0", "q2b0", "q10", "m1", "fbn", "fb", "fbc", "fbcn"})

# CELLS 1 AND 2, END CELL
# The 2/3 cell keeps its channel at eight tracks with its flops in a row. With their clock columns
# gathered around Xc it took eleven, and the longer stubs cost what the shorter fi track saved. Xmb
# sits beside Xc's output, so mo and mi meet for the mod risers.
divider = Strip("mmd_cell", cell_devices,
                flop("xc.", "nor2") + inverter("xmb.") + flop("xb.", "nor3") + inverter("xfb.") + flop("xa.", "nor2"),
                fast={"fi", "fo", "mi", "mo"})
end = Strip("mmd_end", end_devices,
            flop("xc.", "inv1") + flop("", "end", tail="xta.") + inverter("xq1.") + flop("xb.", "nand3"),
            fast={"fi", "mo"})

# WORD BITS
bit = Strip("mmd_bit", bit_devices,
            [("xmn1", "xmp1")] + inverter("xcb.") + [("xmn2", "xmp2")] + inverter("xpl.") + inverter("xplb."),
            fast={"fb", "fbn", "fbcn"}, through=("fb", "fbn", "fbcn"))

placed = len(front.places) + 2 * len(divider.places) + len(end.places) + 5 * len(bit.places)
if placed != len(everything):
    fail(f"{placed} devices drawn for the schematic's {len(everything)}")

# FLOORPLAN
# Strips from the bottom, every second one mirrored so that neighbours share a rail: (strip, x, mirrored,
# its nets at the top).
identity = {net: net for net in front.spans()}
floor = [[(bit, SLOTS[k] * bit.width, False, calls[f"xw{k}"]) for k in range(5)],
         [(front, 0.0, True, identity)],
         [(divider, 0.0, False, calls["xc1"])],
         [(divider, 0.0, True, calls["xc2"])],
         [(end, 0.0, False, calls["xc3"])]]

# RISERS
# A net that joins strips rises on M5 at an x that its tracks share, or that they are stretched to. The
# fast nets are placed first, nearest the middle of what their tracks share.
def landings_of(net):
    """{level: ([(strip, x, its net)], low x, high x)} of the net's tracks, before any stretch."""
    found = {}
    for level, strips in enumerate(floor):
        for strip, dx, _, nets in strips:
            for local, outer in nets.items():
                if outer == net and local in spans[id(strip)]:
                    x1, x2 = spans[id(strip)][local]
                    members, low, high = found.get(level, ([], x1 + dx, x2 + dx))
                    found[level] = (members + [(strip, dx, local)], min(low, x1 + dx), max(high, x2 + dx))
    return found


order = ["q10", "m1", "q11", "m2", "q12", "m3", "fbn", "fb", "fbcn", "pl0", "plb1", "plb2", "pl3", "pl4", "plb4"]
spans = {id(strip): strip.spans() for strip in (front, divider, end, bit)}
reach = max(dx + strip.width for strips in floor for strip, dx, *_ in strips) - 0.5
risers = {}
for net in order:
    found = landings_of(net)
    if len(found) < 2:
        fail(f"{net} does not join two strips")

    # A cell placed at several x (the bits) would carry a stretched track into every copy, so the riser
    # lands inside its span there wherever it can.
    shared = [level for level in found
              if len({dx for strips in floor for strip, dx, *_ in strips if strip is found[level][0][0][0]}) > 1]
    keep = shared or list(found)
    low = max(found[level][1] for level in keep)
    high = min(found[level][2] for level in keep)
    middle = (low + high) / 2
    stretch = {x: {level: max(found[level][1] - x, x - found[level][2], 0.0) for level in found}
               for x in (snap(0.5 + 0.05 * k) for k in range(int((reach - 0.5) / 0.05)))}
    levels = (min(found), max(found))
    for x in sorted(stretch, key=lambda x: (sum(stretch[x][level] for level in shared), sum(stretch[x].values()),
                                            abs(x - middle))):
        if all(abs(x - other) >= PITCH or levels[0] > far[1] or levels[1] < far[0] for other, far, _ in risers.values()):
            break
    else:
        fail(f"no place for the riser of {net}")

    # a net through abutted copies lands on the copy under the riser
    landings = []
    for level, (members, _, _) in found.items():
        strip, dx, local = next((item for item in members if item[1] <= x < item[1] + item[0].width), members[0])
        landings.append((level, strip, dx, local))
        strip.extra.setdefault(local, []).append(snap(x - dx))
    risers[net] = (x, levels, landings)

# DRAWING
counts = {strip.name: strip.build(layout) for strip in (front, divider, end, bit)}

# strip origins: every pair of neighbours meets on its shared rail's centre line
rail_middle = (RAIL[0] + RAIL[1]) / 2
origins, y = [], 0.0
for level, strips in enumerate(floor):
    strip, _, mirrored, _ = strips[0]
    if level:
        y = snap(y + (strip.pbase + rail_middle if mirrored else rail_middle))
    origins.append(y)
    y = snap(y + (rail_middle if mirrored else strip.pbase + rail_middle))

rails = []                  # (y, net, right end)
for level, strips in enumerate(floor):
    for strip, dx, mirrored, _ in strips:
        sign = -1 if mirrored else 1
        trans = pya.DTrans(pya.DTrans.M0 if mirrored else pya.DTrans.R0, pya.DVector(dx, origins[level]))
        top.insert(pya.DCellInstArray(strip.cell.cell_index(), trans))
        rails.append((snap(origins[level] - sign * rail_middle), "vss", dx + strip.width))
        rails.append((snap(origins[level] + sign * (strip.pbase + rail_middle)), "vdd", dx + strip.width))


def track_at(level, strip, dx, local):
    mirrored = next(item[2] for item in floor[level] if item[0] is strip and item[1] == dx)
    y = strip.track_y[local]
    return snap(origins[level] - y if mirrored else origins[level] + y)


for net, (x, _, landings) in risers.items():
    ys = [track_at(level, strip, dx, local) for level, strip, dx, local in landings]
    rect("m5", x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))
    for y in ys:
        via(4, x, y)

# RAILS, TAPS AND SUPPLY STRAPS
# Both supplies rise on M3 straps at the left edge; the vss rails pass under the vdd strap.
lines = {}
for y, net, right in rails:
    lines[(y, net)] = max(lines.get((y, net), 0.0), right)
straps = {"vss": -2.5, "vdd": -1.1}
low = min(y for y, _ in lines) - 0.5
high = max(y for y, _ in lines) + 0.5
for net, left in straps.items():
    rect("m3", left, low, left + 1.0, high)
for (y, net), right in lines.items():
    rect("m2", straps[net], y - 0.5, 0.0, y + 0.5)
    for k in (0, 1):
        via(2, straps[net] + 0.25 + 0.5 * k, y)
    draw.tap_row(0.5, y, right, net == "vdd", TAP_STEP)

# PORTS
for net in ports:
    if net in draw.SUPPLIES:
        y = min(y for y, name in lines if name == net)
        draw.label(net, "m2", 0.5, y)
        continue
    for level, strips in enumerate(floor):
        for strip, dx, _, nets in strips:
            local = next((inner for inner, outer in nets.items() if outer == net and inner in strip.track_y), None)
            if local is not None:
                x1, x2 = strip.spans_drawn[local]
                break
        else:
            continue
        break
    else:
        fail(f"port {net} has no track")
    draw.label(net, "m4", snap(dx + (x1 + x2) / 2), track_at(level, strip, dx, local))

draw.write(OUT)
box = top.dbbox()
print(f"mmd: {box.width():.1f} x {box.height():.1f} um, {len(everything)} devices, tracks {counts}")

# PICTURE
if PNG:
    draw.picture(OUT, PNG, 800, int(800 * box.height() / box.width()))
