import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import PITCH, RAIL, rect, snap, via

# SETTINGS
SCHEMATIC = globals().get("schematic", "blocks/cp.spice")
OUT = globals().get("out", "build/gds/cp.gds")
PNG = globals().get("png", "")

START = 0.5                 # first device from the left edge
GAP = 0.3                   # device to device, set by the stub columns at 0.5 um
CLEAR = 0.3                 # device rows facing across a channel
LANE = 1.7                  # an empty place in a row, room for two risers
WELL_CLEAR = 1.0            # NMOS row to PMOS row across the channel at the well edge
LINE_MARGIN = 0.3           # first and last track line inside a channel's rows
TRACK_END = 0.6             # centre to centre of two segments on one track
EDGE = 0.145                # where a track reaching the left edge ends
RESISTOR_CLEAR = 0.6        # XRR to the device rows around it
RAIL_MIDDLE = (RAIL[0] + RAIL[1]) / 2
SLAB = RAIL[0] + RAIL[1]    # baseline to baseline across a shared rail
TAP_STEP = 9.0
STRAP = (1.0, 2.0)          # supply strap width, and its distance from the widest row
PLATE_MARGIN = 0.6          # the kit's Metal5 bottom plate beyond the MIM
STACK_STEP = 3.0            # via stacks from a bottom plate to a rail

layout, top = draw.start("cp")
devices, ports = draw.devices_of(SCHEMATIC, "cp")
multiplier = draw.multipliers(SCHEMATIC, "cp")


# DEVICES
# The source cells of the legs, the replica and the reference, and the sink cells of the legs and the
# replica, are drawn one cell at a time for the arrays. The servo's pairs are split into two halves
# each for their common-centroid rows. Every other device with m > 1 is one device of m times the
# width, drawn with the fingers that draw.py gives it.
def split(name, count):
    device = devices.pop(name)
    for k in range(count):
        devices[f"{name}#{k}"] = dict(device, w=snap(device["w"] * multiplier[name] / count))
    return [f"{name}#{k}" for k in range(count)]


units = {}
for group, cells in (("xg0", 4), ("xg1", 2), ("xg2", 4), ("xg3", 8), ("xg4", 16)):
    units["p" + group] = split(group + ".xmu", cells)
    units["n" + group] = split(group + ".xmd", cells)
units["pr"] = split("xmur", 10)
units["pm"] = split("xmp0", 10)
units["nr"] = split("xmdr", 10)
pairs = {name: split(name, 2) for name in ("xa2a", "xa2b", "xa2c", "xa2d")}
for name, device in devices.items():
    if "#" not in name and device["model"].startswith("sg13") and multiplier[name] > 1:
        device["w"] = snap(device["w"] * multiplier[name])

# The bias mirrors beside the source array keep its row height with two fingers each.
for name in ("xmpb", "xmpd", "xmpu"):
    devices[name]["ng"] = 2

# Dummies have every terminal on their rail, which LVS drops.
dummies = {"dp": ("sg13_lv_pmos", 2.0, 2.0, "vdd"), "dn": ("sg13_lv_nmos", 2.0, 4.0, "vss"),
           "dpa": ("sg13_lv_pmos", 2.0, 2.0, "vdd"), "dna": ("sg13_lv_nmos", 2.0, 2.0, "vss")}
dummy_count = 0


def dummy(kind):
    global dummy_count
    model, w, l, rail = dummies[kind]
    name = f"dummy{dummy_count}"
    dummy_count += 1
    devices[name] = {"model": model, "nets": [rail] * 4, "w": w, "l": l, "ng": 1, "dummy": True}
    return name


# ARRAYS
# Each array is common-centroid: the cell at (row, k) and the one at (last row - row, last - k) belong
# to the same group, so every group's centroid is the array's centre. Within a row the groups are
# spread as evenly as their counts allow.
def spread(counts, slots):
    placed = {group: 0 for group in counts}
    order = []
    for k in range(slots):
        group = max(sorted(counts), key=lambda group: counts[group] * (k + 1) / slots - placed[group])
        placed[group] += 1
        order.append(group)
    return order


def array(first_half, prefix, kind):
    """Rows of the array from the bottom; first_half holds the lower rows' group orders."""
    rows = first_half + [list(reversed(order)) for order in reversed(first_half)]
    taken = {group: 0 for group in units if group.startswith(prefix)}
    names = []
    for order in rows:
        row = [dummy(kind)]
        for group in order:
            if group == "_":
                row.append(dummy(kind))
                continue
            row.append(units[prefix + group][taken[prefix + group]])
            taken[prefix + group] += 1
        names.append(row + [dummy(kind)])
    for group, count in taken.items():
        if count != len(units[group]):
            draw.fail(f"array {prefix}: {group} placed {count} of {len(units[group])} cells")
    return names


P_ARRAY = array([spread({"xg0": 1, "xg1": 1, "xg2": 1, "xg3": 2, "xg4": 4, "r": 2, "m": 3}, 14),
                 spread({"xg0": 1, "xg2": 1, "xg3": 2, "xg4": 4, "r": 3, "m": 2}, 13) + ["_"]],
                "p", "dp")
N_ARRAY = array([spread({"xg0": 1, "xg1": 1, "xg2": 1, "xg3": 2, "xg4": 4, "r": 2}, 11),
                 spread({"xg0": 1, "xg2": 1, "xg3": 2, "xg4": 4, "r": 3}, 11)],
                "n", "dn")


# ROWS
# From the bottom: the sink array, the pump's switches, cascodes and code bits on either side of the
# first well edge, the source array, and the followers and servo about the second well edge, with
# their tails and bias diodes. Rows alternate down (devices below the baseline, rail above) and up, so
# each pair shares a rail and each channel has a row on either side. XRR lies over the top row. An
# empty place (_) between the code bits leaves columns for the risers that cross the first well edge.
# A code bit's NMOS and PMOS face each other in pairs whose pins share a net or keep one order (y, a
# and cn under x, x and cb), so no two nets must each pass under the other.
def bit(k, kind):
    names = ("xnb", "xna", "xni", "xtpn", "xno", "xtnn") if kind == "n" else ("xpb", "xpa", "xpi", "xpo", "xtpp", "xtnp")
    return [f"xb{k}.{name}" for name in names]


SERVO_N = [dummy("dna"), pairs["xa2a"][0], pairs["xa2b"][0], pairs["xa2b"][1], pairs["xa2a"][1], dummy("dna")]
SERVO_P = [dummy("dpa"), pairs["xa2c"][0], pairs["xa2d"][0], pairs["xa2d"][1], pairs["xa2c"][1], dummy("dpa")]
ROWS = [
    ("d1", N_ARRAY[0]),
    ("u2", N_ARRAY[1]),
    ("d3", N_ARRAY[2]),
    ("u4", N_ARRAY[3]),
    ("d5", ["xmnd", "xmne0", "xmnc", "xmnn", "xni0"]),
    ("u6", ["xsd1", "xsd2"] + [f"xg{k}.xkd" for k in (4, 3, 2, 1, 0)] + ["xkdr", "xsdr"]
     + sum((["_"] + bit(k, "n") for k in (3, 2, 1, 0)), []) + ["_"]),
    ("d7", ["xsu1", "xsu2"] + [f"xg{k}.xku" for k in (4, 3, 2, 1, 0)] + ["xkur", "xsur"]
     + sum((["_"] + bit(k, "p") for k in (3, 2, 1, 0)), []) + ["_"]),
    ("u8", ["xmp2", "xkp2", "xmpc", "xmpn", "xpi0", "xmpe0", "xmpe1"]),
    ("d9", P_ARRAY[0] + ["xmpb", "xmpd"]),
    ("u10", P_ARRAY[1] + ["xmpu"]),
    ("d11", P_ARRAY[2]),
    ("u12", P_ARRAY[3] + ["xa3.xtp"]),
    ("d13", ["xa1.xtp"]),
    ("u14", ["xa1.xp1", "xa1.xp2", "xa1.xl1", "xa1.xl2"] + SERVO_P + ["xa3.xp1", "xa3.xp2", "xa3.xl1", "xa3.xl2"]),
    ("d15", ["xa1.xn1", "xa1.xn2", "xa1.xl3", "xa1.xl4"] + SERVO_N + ["xa3.xn1", "xa3.xn2", "xa3.xl3", "xa3.xl4",
                                                                     "xmnb", "xmne1", "xmnd2", "xmne2", "xmnu"]),
    ("u16", ["xa1.xtn", "xa3.xtn", "xa2t"]),
]
CHANNEL_DEVICES = {8: "xrr"}
EDGE_PORTS = {"up": 3, "upb": 3, "dn": 3, "dnb": 3, "vctrl": 3}

# A switch drive on the track next to sp or sn kicks it on every edge, and the kick reaches vctrl
# at the turn-on edge alone: 0.9 fF from dnb to sn gave DN pulses 1.1 fC too much. The drives keep
# a free track from the steering nodes and from vctrl.
LOUD = ("up", "upb", "dn", "dnb")
QUIET = ("sp", "sn", "vctrl")

# CAPACITORS
# Each MIM lies over the rows with its Metal5 plate (the kit's, 0.6 um beyond the MIM) on rails of its
# own supply. Its top plate reaches a Metal5 island outside every plate on TopMetal1, in the alley
# between the two columns of capacitors or beyond the right edge, and the island drops onto the
# net's track in one channel. Plates facing each other keep the kit's 0.6 um Metal5 space beside a
# line wider than 10 um (M5.f). Entries: plate's lower left x, its bottom (a function of the finished
# floorplan), the island's channel and x.
ALLEY = (46.2, 49.0)
LEFT_ISLAND = snap(ALLEY[0] + 1.1)
RIGHT_ISLAND = snap(ALLEY[1] - 1.1)
PLATES = {
    "xcc": (0.0, lambda: 6.5, 5, LEFT_ISLAND),
    "xcdu": (19.0, lambda: top_edge - 27.7, 7, LEFT_ISLAND),
    "xcvr": (0.0, lambda: track[(7, "vr")] - 4.6, 7, 10.3),
    "xci": (ALLEY[1], lambda: 41.65, 6, RIGHT_ISLAND),
    "xcbu": (ALLEY[1], lambda: 21.85, 4, RIGHT_ISLAND),
    "xcbd": (ALLEY[1], lambda: top_edge - 19.7, 8, RIGHT_ISLAND),
    "xccn": (ALLEY[1], lambda: 9.5, 2, RIGHT_ISLAND),
    "xccp": (68.8, lambda: 27.0, 3, 81.0),
}

# The array halves that face each other across a channel are offset by part of a cell, so no drain
# column of one faces a drain column of the other; both halves keep the array's centre.
OFFSETS = {"d3": 2.0, "u4": 2.0, "d9": 1.5, "u10": 1.5}


class Row:
    def __init__(self, index, name, names):
        self.index, self.name, self.names = index, name, names
        self.down = name.startswith("d")
        self.kind = "p" if devices[names[0]]["model"] == "sg13_lv_pmos" else "n"
        self.channel = index // 2 if self.down else (index + 1) // 2
        self.place(OFFSETS.get(name, 0.0))

    def place(self, offset):
        self.offset, self.places, self.pins, self.tallest = offset, [], [], 0.0
        x = START + offset
        for name in self.names:
            if name == "_":
                x += LANE
                continue
            pins, height, extent = terminals(name, x, 0.0, self.down)
            self.places.append((name, snap(x)))
            self.pins += pins
            self.tallest = max(self.tallest, height)
            x += extent + GAP
        self.end = snap(x - GAP)


def terminals(name, x, baseline, flip, drawing=False):
    """A device's pins, each with the column its stub takes: the first strip of a source or drain, the
    far end of a gate bar. A dummy's terminals are all on its rail and need none."""
    device = devices[name]
    draw.state["drawing"] = drawing
    found, height, extent = draw.draw_mos(name, device, x, baseline, flip)
    draw.state["drawing"] = True
    if device.get("dummy"):
        return [], height, extent
    for pin in found:
        pin.column = pin.x1
    found[-1].column = found[-1].x2
    return found, height, extent


rows = [Row(k, name, names) for k, name, names in ((k, *row) for k, row in enumerate(ROWS))]


# Where a pin of the lower row and one of the upper row share a column, the lower one's net must take
# the lower track. The row that may move is offset until these orders have no loop.
def ordered(below, above):
    after = {}
    for one in below:
        for two in above:
            if one.net != two.net and abs(one.column - two.column) < PITCH - 1e-6:
                after.setdefault(one.net, set()).add(two.net)
    state = {}

    def loop(net):
        state[net] = 1
        for other in after.get(net, ()):
            if state.get(other) == 1 or (state.get(other) is None and loop(other)):
                return True
        state[net] = 2
        return False

    return not any(state.get(net) is None and loop(net) for net in list(after))


for k in range(1, len(rows) - 1, 2):
    below, above = rows[k], rows[k + 1]
    movable = next((row for row in (above, below) if row.name not in OFFSETS), None)
    for step in range(61):
        if ordered(below.pins, above.pins):
            break
        if movable is None:
            draw.fail(f"rows {below.name} and {above.name} need each other's nets under their own")
        movable.place(snap(0.05 * (step + 1)))
    else:
        draw.fail(f"no offset of {movable.name} orders its channel")
capacitors = {name: device for name, device in devices.items() if device["model"] == "cap_cmim"}
placed = [name for row in rows for name, _ in row.places] + list(CHANNEL_DEVICES.values())
missing = sorted(set(devices) - set(placed) - set(capacitors))
if missing or len(placed) != len(set(placed)):
    draw.fail(f"devices placed other than once: {missing or sorted(name for name in placed if placed.count(name) > 1)}")
width = snap(max(row.end for row in rows) + START)
CHANNELS = len(rows) // 2 + 1


def lower(c):
    return rows[2 * c - 1] if c > 0 else None


def upper(c):
    return rows[2 * c] if 2 * c < len(rows) else None


# RESISTOR
# XRR lies along x in the top channel, clear of u16 below it.
resistor = devices["xrr"]
draw.state["drawing"] = False
resistor_pins, resistor_height, _ = draw.draw_rppd("xrr", resistor, 0.0, 0.0)
draw.state["drawing"] = True
RESISTOR_X = START
RESISTOR_TOP = snap(rows[-1].tallest + RESISTOR_CLEAR + resistor_height)


# CHANNELS
# Every pin rises or falls on its own Metal3 stub to its net's Metal4 track in the channel that its row
# faces. A track line may lie over either row, where Metal4 is free, as long as no stub meets another
# net's stub within a pitch; the nets are placed longest first, each on the free line that gives it the
# least stub length, and a channel grows by a pitch until every net fits.
class Pin:
    def __init__(self, net, column, y, side):
        self.net, self.column, self.y, self.side = net, snap(column), snap(y), side
        self.real = True

    def at(self, gap):
        return snap(self.y + gap) if self.side == "upper" else self.y


def clash(one, two):
    """Two Metal3 boxes (net, x1, y1, x2, y2) of different nets closer than the spacing."""
    net1, a1, b1, a2, b2 = one
    net2, c1, d1, c2, d2 = two
    return net1 != net2 and not (a1 >= c2 + draw.SPACE - 1e-6 or c1 >= a2 + draw.SPACE - 1e-6
                                 or b1 >= d2 + draw.SPACE - 1e-6 or d1 >= b2 + draw.SPACE - 1e-6)


def tie(net, c):
    return f"{net}@{c}" if net in draw.SUPPLIES else net


channel_pins = {c: [] for c in range(CHANNELS)}
for row in rows:
    side = "upper" if row.down else "lower"
    for pin in row.pins:
        channel_pins[row.channel].append(Pin(tie(pin.net, row.channel), pin.column, pin.y, side))
for pin in resistor_pins:
    channel_pins[8].append(Pin(pin.net, pin.x1 + RESISTOR_X, pin.y + RESISTOR_TOP, "inner"))


def route(c, gap):
    """Tracks of channel c with its rows gap apart: {net: line}, spans and stub boxes, or None."""
    pins = channel_pins[c]
    lines = [snap(LINE_MARGIN + k * PITCH) for k in range(int((gap - 2 * LINE_MARGIN) / PITCH + 1e-6) + 1)]
    spans = dict(spans_of[c])
    for net, (low, high) in spans.items():
        if high - low < 0.45:
            middle = (low + high) / 2
            spans[net] = (snap(middle - 0.225), snap(middle + 0.225))
    taken = {y: [] for y in lines}
    boxes = [(pin.net, pin.column - 0.145, pin.at(gap) - 0.145, pin.column + 0.145, pin.at(gap) + 0.145) for pin in pins]
    chosen = {}
    for net in sorted(spans, key=lambda net: (-(spans[net][1] - spans[net][0]), net)):
        own = [pin for pin in pins if pin.net == net]
        low, high = spans[net]
        apart = QUIET if net in LOUD else LOUD if net in QUIET else ()
        order = sorted(lines, key=lambda y: (sum(abs(pin.at(gap) - y) for pin in own), y))
        for y in order:
            if any(low < b + TRACK_END and a < high + TRACK_END for a, b, _ in taken[y]):
                continue
            if any(other in apart and low < b and a < high for near in (y - PITCH, y + PITCH)
                   for a, b, other in taken.get(snap(near), [])):
                continue
            mine = [(net, *draw.stub_box(pin.column, pin.at(gap), y)) for pin in own]
            if any(clash(box, other) for box in mine for other in boxes):
                continue
            break
        else:
            return None
        taken[y].append((low, high, net))
        boxes += mine
        chosen[net] = y
    return chosen, spans, boxes


def smallest_gap(c):
    below, above = lower(c), upper(c)
    heights = [row.tallest for row in (below, above) if row]
    gap = sum(heights) + (CLEAR if below and above else 0.0)
    if below and above and below.kind != above.kind:
        gap = sum(heights) + WELL_CLEAR
    if c in CHANNEL_DEVICES:
        gap = RESISTOR_TOP + RESISTOR_CLEAR + (above.tallest if above else 0.0)
    return snap(max(gap, 2 * LINE_MARGIN))


# RISERS
# A net in several channels joins each channel to the next on a Metal3 riser across the rows between,
# and has a track in every channel on its way. The riser must miss every pin of the rows it crosses and
# every riser of another net in the same rows or entering the same side of a channel. In the channels
# where it lands it stands for a pin at the channel's edge, so the track order keeps it clear of the
# stubs there; it avoids their columns where it can. Each takes the column that stretches its tracks
# least. A gate tied to the other supply drops to the nearest rail of that supply in the same way.
spans_of = {c: {} for c in range(CHANNELS)}
for c, pins in channel_pins.items():
    for pin in pins:
        low, high = spans_of[c].get(pin.net, (pin.column, pin.column))
        spans_of[c][pin.net] = (min(low, pin.column), max(high, pin.column))
for net, c in EDGE_PORTS.items():
    low, high = spans_of[c][net]
    spans_of[c][net] = (EDGE, high)


def rail_net(s):
    return "vss" if rows[2 * s].kind == "n" else "vdd"


risers = []                 # (net, x, lowest channel or None, highest channel or None, rail slab or None, zones)


def plan(net, below, above, rail=None, prefer=None):
    """A column for a riser of net from the top of channel below to the bottom of channel above; either
    may be None for a riser that ends on the rail of slab rail instead."""
    crossed = [rows[2 * below]] if below is not None else []
    crossed += [rows[2 * above - 1]] if above is not None else []
    zones = {("s", rail if rail is not None else below)}
    if below is not None:
        zones.add(("top", below))
    if above is not None:
        zones.add(("bottom", above))
    landings = [c for c in (below, above) if c is not None]
    hard = [(pin.column - PITCH, pin.column + PITCH) for row in crossed for pin in row.pins]
    for other, x, _, _, _, taken in risers:
        if zones & taken:
            if other != net:
                hard.append((x - PITCH, x + PITCH))
            else:
                hard += [(x - PITCH, x - 1e-3), (x + 1e-3, x + PITCH)]
    soft = [pin.column for c in landings for pin in channel_pins[c]]
    candidates = []
    for k in range(int((width - 2 * START) / 0.05 + 1e-6) + 1):
        x = snap(START + 0.05 * k)
        if any(a + 1e-6 < x < b - 1e-6 for a, b in hard):
            continue
        cost = sum(20.0 for column in soft if abs(column - x) < PITCH - 1e-6)
        for c in landings:
            low, high = spans_of[c].get(net, (x, x))
            cost += max(low - x, x - high, 0.0)
        if prefer is not None:
            cost += abs(x - prefer) * 1e-3
        candidates.append((cost, x))
    for cost, x in sorted(candidates):
        if all(ordered([pin for pin in pins if pin.side == "lower"], [pin for pin in pins if pin.side == "upper"])
               for pins in (channel_pins[c] + [Pin(net, x, 0.0, "upper" if c == below else "lower")]
                            for c in landings)):
            break
    else:
        draw.fail(f"no column for a riser of {net} from channel {below} to {above}")
    for c in landings:
        low, high = spans_of[c].get(net, (x, x))
        spans_of[c][net] = (min(low, x), max(high, x))
    for c, side in ((below, "upper"), (above, "lower")):
        if c is not None:
            channel_pins[c].append(Pin(net, x, 0.0, side))
            channel_pins[c][-1].real = False
    risers.append((net, x, below, above, rail, zones))
    return x


for net in sorted({net for c in spans_of for net in spans_of[c]},
                  key=lambda net: (-len([c for c in spans_of if net in spans_of[c]]), net)):
    found = sorted(c for c in spans_of if net in spans_of[c])
    if "@" in net:
        supply, c = net.split("@")[0], int(net.split("@")[1])
        if c > 0 and rail_net(c - 1) == supply:
            plan(net, None, c, rail=c - 1)
        else:
            plan(net, c, None, rail=c)
        continue
    x = None
    for c in range(found[0], found[-1]):
        x = plan(net, c, c + 1, prefer=x)

for name, (_, _, c, x) in PLATES.items():
    net = capacitors[name]["nets"][0]
    low, high = spans_of[c][net]
    spans_of[c][net] = (min(low, x), max(high, x))

channels = {}
for c in range(CHANNELS):
    gap = smallest_gap(c)
    while True:
        found = route(c, gap)
        if found:
            break
        gap = snap(gap + PITCH)
        if gap > 40:
            draw.fail(f"channel {c} does not route")
    channels[c] = (gap, *found)

# FLOORPLAN
bases = []
y = channels[0][0]
for k, row in enumerate(rows):
    bases.append(snap(y))
    y += SLAB if row.down else channels[row.channel][0]
top_edge = snap(y)


def channel_base(c):
    return bases[2 * c - 1] if c > 0 else 0.0


def rail_y(s):
    return snap(bases[2 * s] + RAIL_MIDDLE)


track = {}                  # (channel, net): absolute y
for c, (gap, chosen, spans, boxes) in channels.items():
    for net, line in chosen.items():
        track[(c, net)] = snap(channel_base(c) + line)


# DEVICES
# A dummy's source, drain and gate bar are joined to its rail by one Metal2 plate.
for row, base in zip(rows, bases):
    for name, x in row.places:
        _, tallest, extent = terminals(name, x, base, row.down, drawing=True)
        device = devices[name]
        if device.get("dummy"):
            model = "pmos" if device["model"] == "sg13_lv_pmos" else "nmos"
            strips = draw.mos_geometry(model, device["w"], device["l"], 1)[1]
            frame = draw.Frame(x, base, row.down)
            frame.rect("m2", strips[0] - 0.145, -RAIL[0] - 0.1, extent - 0.145, tallest - 0.005)
resistor_top = snap(channel_base(8) + RESISTOR_TOP)
draw.draw_rppd("xrr", resistor, RESISTOR_X, resistor_top)


# STUBS, RISERS AND TRACKS
metal3 = []                 # (net, x1, y1, x2, y2)
cuts = {}                   # (net, track y): [x] of its Via3 cuts
for c, (gap, chosen, spans, boxes) in channels.items():
    base = channel_base(c)
    for pin in channel_pins[c]:
        if not pin.real:
            continue
        y, line = snap(base + pin.at(gap)), track[(c, pin.net)]
        metal3.append((pin.net, *draw.stub_box(pin.column, y, line)))
        via(2, pin.column, y)
        cuts.setdefault((pin.net, line), []).append(pin.column)
    for net, (low, high) in spans.items():
        y = track[(c, net)]
        rect("m4", low - 0.145, y - 0.145, high + 0.145, y + 0.145)

for net, x, below, above, slab, _ in risers:
    ends = [track[(c, net)] for c in (below, above) if c is not None]
    for y in ends:
        cuts.setdefault((net, y), []).append(x)
    if slab is not None and "@" in net:
        ends.append(rail_y(slab))
        via(2, x, rail_y(slab))
    metal3.append((net, x - 0.145, min(ends) - 0.145, x + 0.145, max(ends) + 0.145))

# Two cuts of one net closer than a pitch on one track share the first one, and Metal3 of one net
# closer than the spacing is filled in between.
for (net, y), xs in cuts.items():
    kept = []
    for x in sorted(set(xs)):
        if kept and x - kept[-1] < PITCH - 1e-6:
            metal3.append((net, kept[-1] - 0.145, y - 0.145, x + 0.145, y + 0.145))
            continue
        kept.append(x)
        via(3, x, y)
for k, (net, x1, y1, x2, y2) in enumerate(metal3):
    for other, a1, b1, a2, b2 in metal3[k + 1:]:
        if other != net:
            continue
        if 0 < max(a1 - x2, x1 - a2) < draw.SPACE and min(y2, b2) > max(y1, b1):
            metal3.append((net, min(x2, a2), max(y1, b1), max(x1, a1), min(y2, b2)))
        elif 0 < max(b1 - y2, y1 - b2) < draw.SPACE and min(x2, a2) > max(x1, a1):
            metal3.append((net, max(x1, a1), min(y2, b2), min(x2, a2), max(y1, b1)))
for net, x1, y1, x2, y2 in metal3:
    rect("m3", x1, y1, x2, y2)


# CAPACITORS
# Each plate also drops onto every rail of its own supply beneath it, through via stacks clear of the
# risers that cross that rail.
for name, (x0, bottom, c, island_x) in PLATES.items():
    device = capacitors[name]
    top_net, plate_net = device["nets"]
    y0 = snap(bottom())
    mim = draw.draw_cmim(device, snap(x0 + PLATE_MARGIN), snap(y0 + PLATE_MARGIN))
    island_y = track[(c, top_net)]
    if not (mim[1] + 1.0 <= island_y <= mim[3] - 1.0 or mim[0] + 1.0 <= island_x <= mim[2] - 1.0):
        draw.fail(f"{name}: its island at ({island_x}, {island_y}) is not beside it")
    draw.top_plate_island(mim, island_x, island_y)
    stacks = 0
    for s in range(len(rows) // 2):
        y = rail_y(s)
        if rail_net(s) != plate_net or not (mim[1] - 0.3 <= y <= mim[3] + 0.3):
            continue
        crossing = [x for net, x, below, above, slab, zones in risers if ("s", s) in zones]
        x, last = snap(mim[0] + 0.5), None
        while x <= mim[2] - 0.5:
            if all(abs(x - other) >= 0.6 for other in crossing) and (last is None or x - last >= STACK_STEP):
                draw.stack(x, y, 2, 5)
                last, stacks = x, stacks + 1
            x = snap(x + 0.05)
    if not stacks:
        draw.fail(f"{name}: no {plate_net} rail under its plate")


# RAILS, TAPS AND WELLS
# The vdd rails reach a Metal3 strap beyond the right edge and the vss rails one further out, which
# passes the vdd strap's ends.
strap_x = {"vdd": snap(width + STRAP[0]), "vss": snap(width + STRAP[0] + STRAP[1])}
slabs = {"vdd": [], "vss": []}
for s in range(len(rows) // 2):
    net, y = rail_net(s), rail_y(s)
    slabs[net].append(y)
    right = strap_x[net] + STRAP[0]
    rect("m1", 0, y - 0.5, width, y + 0.5)
    rect("m2", 0, y - 0.5, right, y + 0.5)
    for k in (0, 1):
        via(2, strap_x[net] + 0.25 + 0.5 * k, y)
    draw.tap_row(0.5, y, width, net == "vdd", TAP_STEP)
for net, ys in slabs.items():
    rect("m3", strap_x[net], min(ys) - 0.5, strap_x[net] + STRAP[0], max(ys) + 0.5)

p_rows = [(row, base) for row, base in zip(rows, bases) if row.kind == "p"]
well_low = min(base - row.tallest - 0.6 if row.down else base - RAIL[1] - 0.4 for row, base in p_rows)
well_high = max(base + row.tallest + 0.6 if not row.down else base + RAIL[1] + 0.4 for row, base in p_rows)
rect("nwell", 0, well_low, width, well_high)
for row, base in p_rows:
    left = row.places[0][1] - 0.25
    if row.down:
        rect("psd", left, base - row.tallest - 0.4, row.end + 0.25, base + 0.3)
    else:
        rect("psd", left, base - 0.3, row.end + 0.25, base + row.tallest + 0.4)


# PORTS
first = {}
for (c, net), y in sorted(track.items()):
    first.setdefault(net, (c, y))
for net in ports:
    if net in draw.SUPPLIES:
        draw.label(net, "m2", 0.3, slabs[net][0])
        continue
    c, y = first[net]
    if net in EDGE_PORTS:
        c, y = EDGE_PORTS[net], track[(EDGE_PORTS[net], net)]
    draw.label(net, "m4", channels[c][2][net][0], y)

draw.write(OUT)
box = top.dbbox()
print(f"cp: {box.width():.2f} x {box.height():.2f} um, {len(devices) - dummy_count} devices and {dummy_count} dummies "
      f"drawn, {len(risers)} risers")

# PICTURE
if PNG:
    draw.picture(OUT, PNG, 700, int(700 * box.height() / box.width()))
