import os
import sys
from collections import Counter

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import PITCH, RAIL, rect, snap, via

# SETTINGS
SCHEMATIC = globals().get("schematic", "blocks/sdfd.spice")
OUT = globals().get("out", "build/gds/sdfd.gds")
PNG = globals().get("png", "")

GAP = 0.3                   # device to device, set by the stub columns at 0.5 um
TIE = 0.6                   # room for a supply tie between two devices
SLOT = 1.765                # an empty place the width of a single-finger device
TRACK_END = 0.6             # centre to centre of two segments on one track
CHANNEL = 0.3               # lowest track
STEP = 0.6                  # extra room between groups, for the steps in the vdd rail
PAIRS = (("d", "db"), ("sa", "sb"), ("sp", "sn"))

layout, top = draw.start("sdfd")
devices, ports = draw.devices_of(SCHEMATIC, "sdfd")

# SAMPLER
# The tail is drawn as two halves, one beside each input device (LVS merges them). N29 has sa on its
# source side and a gate tie of its own at the axis (vdd.2). The transmission gate has qb1 on its
# source side, which faces the qb1 inverter's drain.
tail = devices.pop("xmn26")
for half in ("xmn26a", "xmn26b"):
    devices[half] = dict(tail, w=snap(tail["w"] / 2))
devices["xmn29"]["nets"] = ["sb", "vdd.2", "sa", "vss"]
for name in ("xmn24", "xmp25"):
    drain, gate, source, bulk = devices[name]["nets"]
    devices[name]["nets"] = [source, gate, drain, bulk]


def mos(name, x0, baseline, flip):
    pins, _, extent = draw.mos_pins(name, devices[name], x0, baseline, flip)
    return pins, extent


def place(name, x, baseline, flip, mirrored):
    """One device with its left edge at x, mirrored if asked (gate bar on the left); returns its pins."""
    if name.split(".")[0] in draw.SUPPLIES:
        y = baseline + (RAIL[0] + RAIL[1]) / 2 * (1 if flip else -1)
        pin = draw.Pin(name, x + TIE / 2, x + TIE / 2, y, "tie")
        pin.kind, pin.column, pin.rail = "t", pin.x1, False
        return [pin]
    if not mirrored:
        return mos(name, x, baseline, flip)[0]
    cell = layout.create_cell(name + "_mirrored") if draw.state["drawing"] else top
    outer = draw.into(cell)
    pins, extent = mos(name, 0.0, baseline, flip)
    draw.into(outer)
    if draw.state["drawing"]:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(x + extent, 0))))
    for pin in pins:
        pin.x1, pin.x2, pin.column = snap(x + extent - pin.x2), snap(x + extent - pin.x1), snap(x + extent - pin.column)
    return pins


def width_of(name):
    if name == "_":
        return SLOT
    if name.split(".")[0] in draw.SUPPLIES:
        return TIE
    draw.state["drawing"] = False
    extent = mos(name, 0.0, 0.0, False)[1]
    draw.state["drawing"] = True
    return extent


# PLACEMENT
# Rows run left to right: toggle and sampler inputs at the ck entry, sense amplifier about one
# axis, set-reset latch, enable and rg, synchroniser. A name with ~ is drawn mirrored (gate bar on the
# left), and _ is an empty place. Each entry is (name, x, mirrored, group).
def tag(short):
    name = short.lstrip("~")
    return name if name == "_" or name.split(".")[0] in draw.SUPPLIES else "xm" + name


def run(names, x):
    placed = []
    for short in names:
        if short != "_":
            placed.append((tag(short), snap(x), short.startswith("~"), len(groups)))
        x += width_of(tag(short)) + GAP
    return placed, x


def span(names):
    return sum(width_of(tag(name)) + GAP for name in names)


rows = {"n": [], "p": []}
groups = []                 # x range of each group, which has its own PMOS baseline
ends = {}
cursor = 1.0


def close(start):
    global cursor
    groups.append((start, snap(max(ends.values()) - GAP)))
    cursor = snap(max(ends.values()) + STEP)


def group(nmos, pmos):
    start = cursor
    for row, names in (("n", nmos), ("p", pmos)):
        placed, ends[row] = run(names, cursor)
        rows[row] += placed
    close(start)


def symmetric(nmos, pmos):
    """Each row as (left, centre, right) about one axis, the centre parts centred on it."""
    start = cursor
    axis = snap(cursor + max(span(left) + span(centre) / 2 for left, centre, _ in (nmos, pmos)))
    for row, (left, centre, right) in (("n", nmos), ("p", pmos)):
        x = axis - span(centre) / 2 + GAP / 2
        rows[row] += run(left, x - span(left))[0]
        placed, x = run(centre, x)
        rows[row] += placed
        placed, ends[row] = run(right, x)
        rows[row] += placed
    close(start)


# The toggle's NMOS row starts one place in, so tgy has its NMOS and PMOS pins in two shared columns
# and q1b runs from the toggle's right end. The sampler inputs follow, with qb1 strapped from its
# inverter to the transmission gate: the load on q1b, qb1, d and db sets how far apart the sampling
# instants of the two count edges fall.
group(["_", "n16", "n15", "n19", "n18", "n10", "n09", "n23", "n21", "n24", "vss"],
      ["p12", "p13", "p14", "p17", "p11", "p22", "p20", "p25", "vdd"])

# The input pair meets at the axis, each input beside its tail half, so d and db arrive together.
symmetric((["n30", "n26a", "n27"], ["n29"], ["~n28", "~n26b", "~n31"]),
          (["p32", "p34", "p36"], ["vdd.2"], ["~p37", "~p35", "~p33"]))
group(["n41", "n40", "~n45", "~n46", "~n47"], ["p39", "p38", "~p42", "~p43", "~p44"])
group(["n06", "n05", "n08"], ["p03", "p04", "p07"])
group(["n51", "n50", "n53", "n57", "n56", "n61", "n60", "n63", "n67", "n66"],
      ["p48", "p49", "p52", "p54", "p55", "p58", "p59", "p62", "p64", "p65"])
width = snap(groups[-1][1] + 0.5)
placed = {entry[0] for row in rows.values() for entry in row}
if set(devices) - placed:
    draw.fail(f"devices with no place in the layout: {sorted(set(devices) - placed)}")


# STRAPS
# Where two neighbours face each other with a drain and a source of one net, an M2 strap joins them
# under the drain device's gate bar. A series node then needs no track.
def draw_row(row, bases):
    return {name: place(name, x, bases[k], row == "p", mirrored) for name, x, mirrored, k in rows[row]}


def join(row, pins_of):
    names = [entry[0] for entry in sorted(rows[row], key=lambda entry: entry[1])]
    return draw.join_neighbours(names, pins_of, devices, count)


lower = draw_row("n", [0.0] * len(groups))
draw.state["drawing"] = False
upper = draw_row("p", [0.0] * len(groups))
draw.state["drawing"] = True
count = Counter(pin.net for pins in list(lower.values()) + list(upper.values()) for pin in pins)
straps, lower = join("n", lower)
upper = join("p", upper)[1]


# TRACKS
# NMOS pins rise or fall on M3 and PMOS pins fall on M5 to M4 tracks, so a stub never meets one from
# the other row and the tracks pack without vertical constraints. The tracks start over the NMOS
# row, where M4 is free, and each group's PMOS row sits just above the tracks that pass it.
spans = {}
for pin in lower + upper:
    low, high = spans.get(pin.net, (pin.column, pin.column))
    spans[pin.net] = (min(low, pin.column), max(high, pin.column))

# Each pair's tracks are stretched outward to one length, so both sides carry the same wire.
for left, right in PAIRS:
    length = max(spans[net][1] - spans[net][0] for net in (left, right))
    spans[left] = (snap(spans[left][1] - length), spans[left][1])
    spans[right] = (spans[right][0], snap(spans[right][0] + length))

for net, (x1, x2) in spans.items():
    spans[net] = (x1, max(x2, snap(x1 + 0.25)))     # M4 area

tracks = []                 # (x1, x2) spans on each track, from the bottom
track_y = {}
for net in sorted(spans, key=lambda net: spans[net][0]):
    x1, x2 = spans[net]
    k = next((k for k, taken in enumerate(tracks)
              if all(x2 + TRACK_END <= a or b + TRACK_END <= x1 for a, b in taken)), len(tracks))
    if k == len(tracks):
        tracks.append([])
    tracks[k].append((x1, x2))
    track_y[net] = snap(CHANNEL + k * PITCH)

bases = []
for x1, x2 in groups:
    top_track = max(y for net, y in track_y.items() if spans[net][0] < x2 + 0.5 and spans[net][1] > x1 - 0.5)
    lowest = min(pin.y for pin in upper if pin.kind != "t" and x1 <= pin.column <= x2)
    bases.append(snap(top_track + 0.5 - lowest))
upper_pins = draw_row("p", bases)
more, upper = join("p", upper_pins)
straps += more


# STUBS AND STRAPS
for pin in lower:
    draw.rise_lower(pin, track_y[pin.net])

for pin in upper:
    draw.rise_upper(pin, track_y[pin.net])

for net, (x1, x2) in spans.items():
    rect("m4", x1 - 0.145, track_y[net] - 0.145, x2 + 0.145, track_y[net] + 0.145)

for drain, source in straps:
    rect("m2", min(drain.column, source.column) - 0.145, drain.y - 0.145,
         max(drain.column, source.column) + 0.145, drain.y + 0.145)
    rect("m2", source.column - 0.145, min(source.y, drain.y) - 0.145, source.column + 0.145, max(source.y, drain.y) + 0.145)


# RAILS, TAPS AND WELL
# Each group's vdd rail runs from its own baseline up to the highest one, so the steps between
# groups join on both metals. The well steps with it. The PMOS implant stops 0.4 um short of the
# next group's, because two pieces at different heights that touch leave a neck under the 0.31 um
# pSD width.
RAIL_MIDDLE = (RAIL[0] + RAIL[1]) / 2
rect("m1", 0, -RAIL[1], width, -RAIL[0])
rect("m2", 0, -RAIL[1], width, -RAIL[0])
draw.tap_row(0.5, -RAIL_MIDDLE, width, False, 9.0)
highest = max(bases)
for k, (x1, x2) in enumerate(groups):
    left = 0.0 if k == 0 else x1 - (x1 - groups[k - 1][1]) / 2
    right = width if k == len(groups) - 1 else x2 + (groups[k + 1][0] - x2) / 2
    tallest = bases[k] - min(pin.y for pins in upper_pins.values() for pin in pins
                             if pin.kind == "g" and x1 <= pin.column <= x2) + 0.15
    rect("m1", left, bases[k] + RAIL[0], right, highest + RAIL[1])
    rect("m2", left, bases[k] + RAIL[0], right, highest + RAIL[1])
    rect("nwell", left, bases[k] - tallest - 0.6, right, highest + RAIL[1] + 0.4)
    rect("psd", x1 - 0.25, bases[k] - tallest - 0.4, x2 + 0.25, bases[k] + 0.3)
    draw.tap_row(left + 0.5, bases[k] + RAIL_MIDDLE, right, True, 9.0)


# PORTS
for net in ports:
    if net in draw.SUPPLIES:
        y = -RAIL_MIDDLE if net == "vss" else bases[0] + RAIL_MIDDLE
        draw.label(net, "m2", 0.3, y)
    else:
        draw.label(net, "m4", spans[net][0], track_y[net])

draw.write(OUT)
box = top.dbbox()
print(f"sdfd: {box.width():.2f} x {box.height():.2f} um, {len(devices)} devices, {len(tracks)} tracks")

# PICTURE
if PNG:
    draw.picture(OUT, PNG, 1200, int(1200 * box.height() / box.width()) + 40)
