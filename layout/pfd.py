import os
import sys
from collections import Counter

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import PITCH, RAIL, rect, snap, via

# SETTINGS
SCHEMATIC = globals().get("schematic", "blocks/pfd.spice")
OUT = globals().get("out", "build/gds/pfd.gds")
PNG = globals().get("png", "")

START = 0.5                 # first device from the left edge
GAP = 0.3                   # device to device, set by the stub columns at 0.5 um
TIE = 0.6                   # room for a supply tie
TRACK_END = 0.6             # centre to centre of two segments on one track
CHANNEL = 0.3               # lowest track, over the NMOS row
WELL_CLEAR = 1.0            # NMOS row top to PMOS row bottom, for the well edge
RAIL_GAP = 0.6              # lower side's vdd rail to the reset strip's vss rail
MARGIN = 2.0                # right of the rows: supply straps under the output risers
SEGMENTS = 4                # pieces of XRD, stacked beside the sense device
SEGMENT_PITCH = 1.35        # SalBlock space 0.42
RESISTOR_GAP = 1.0          # PMOS row end to the resistor
RAIL_MIDDLE = (RAIL[0] + RAIL[1]) / 2
TAP_STEP = 9.0
LOOP = {"sense": 10.0, "senseb": 6.0, "xb": 3.0, "tapu": 2.0, "tapd": 2.0, "y": 2.0}    # ps per fF, roughly

layout, top = draw.start("pfd")
devices, ports = draw.devices_of(SCHEMATIC, "pfd")
side_devices, _ = draw.devices_of(SCHEMATIC, "pfd_side")
reset_devices = {name: device for name, device in devices.items() if not name.startswith(("xup.", "xdn."))}
if 2 * len(side_devices) + len(reset_devices) != len(devices):
    draw.fail("the sides are not two copies of pfd_side")

# The transmission gate's gates reach their rails through ties of their own. XPQ1 is drawn as two
# fingers, so the PMOS row is no taller than its 3 um devices.
side_devices["xnt"]["nets"][1] = "vdd.t"
side_devices["xpt"]["nets"][1] = "vss.t"
side_devices["xpq1"]["ng"] = 2
resistor = reset_devices.pop("xrd")


def is_tie(name):
    return name.split(".")[0] in draw.SUPPLIES


# STRIP
class Strip:
    """An NMOS row on baseline 0 over its vss rail, M4 tracks from just above that baseline, and a PMOS
    row under its vdd rail on the lowest baseline that clears them. NMOS pins rise or fall to their
    tracks on M3 and PMOS pins fall on M5, so the tracks pack without vertical constraints. Every PMOS
    hangs with its gate bar on one line just over the tracks, and a short one reaches the rail on M2."""

    def __init__(self, devices, nmos, pmos):
        self.devices = devices
        self.rows, self.ends, self.height = {}, {}, {}
        for row, names in (("n", nmos), ("p", pmos)):
            x, self.rows[row] = START, []
            for name in names:
                self.rows[row].append((name, snap(x)))
                x += self.width_of(name, row) + GAP
            self.ends[row] = snap(x - GAP)
        self.tallest = {row: max(self.height[name] for name, _ in self.rows[row] if not is_tie(name)) for row in "np"}
        placed = [name for row in self.rows.values() for name, _ in row if not is_tie(name)]
        if sorted(placed) != sorted(devices):
            draw.fail(f"devices placed other than once: {sorted(set(devices) ^ set(placed))}")
        self.columns = {row: [pin.column for pins in self.pins(row, 0.0, False).values() for pin in pins
                              if not pin.rail] for row in "np"}

    def mos(self, name, x0, baseline, flip):
        own = snap(baseline - self.tallest["p"] + self.height[name]) if flip else baseline
        return draw.mos_pins(name, self.devices[name], x0, baseline, flip, own)

    def place(self, name, x, baseline, row):
        if is_tie(name):
            y = baseline + RAIL_MIDDLE * (1 if row == "p" else -1)
            pin = draw.Pin(name, x + TIE / 2, x + TIE / 2, y, "tie")
            pin.kind, pin.column, pin.rail = "t", pin.x1, False
            return [pin]
        return self.mos(name, x, baseline, row == "p")[0]

    def width_of(self, name, row):
        if is_tie(name):
            return TIE
        device = self.devices[name]
        old, draw.state["drawing"] = draw.state["drawing"], False
        _, height, extent = draw.draw_mos(name, device, 0.0, 0.0, row == "p")
        draw.state["drawing"] = old
        self.height[name] = height
        return extent

    def pins(self, row, baseline, drawing):
        old, draw.state["drawing"] = draw.state["drawing"], drawing
        found = {name: self.place(name, x, baseline, row) for name, x in self.rows[row]}
        draw.state["drawing"] = old
        return found

    # Where two neighbours face each other with a drain and a source of one net, an M2 strap joins them
    # under the drain device's gate bar, and that node needs no track.
    def join(self, row, pins_of, count):
        names = [name for name, _ in self.rows[row]]
        return draw.join_neighbours(names, pins_of, self.devices, count, single_finger_source=True)

    def build(self, width, reach, extra=(), above=None, direct=(), weight=None, well_right=None):
        """Draws the strip into the current cell. reach holds x that a net's track must touch (a riser or
        an edge), extra holds more pins that rise on M3, above[net] is a net whose track must lie lower,
        the nets in direct are wired by the caller, and weight[net] scales a net's stub length in the
        choice of its track."""
        above, weight = above or {}, weight or {}
        lower = self.pins("n", 0.0, True)
        relative = self.pins("p", 0.0, False)
        count = Counter(pin.net for pins in list(lower.values()) + list(relative.values()) for pin in pins)
        count.update(pin.net for pin in extra)
        straps, lower = self.join("n", lower, count)
        lower = [pin for pin in lower + list(extra) if pin.net not in direct]
        upper = [pin for pin in self.join("p", relative, count)[1] if pin.net not in direct]

        # TRACKS
        # Left-edge packing sets the number of tracks, which are then spread over the room under the
        # PMOS row. Each net then moves to the free track that shortens its weighted stubs most.
        spans = {}
        for pin in lower + upper:
            low, high = spans.get(pin.net, (pin.column, pin.column))
            spans[pin.net] = (min(low, pin.column), max(high, pin.column))
        for net, xs in reach.items():
            spans[net] = (min([spans[net][0]] + xs), max([spans[net][1]] + xs))
        for net, (x1, x2) in spans.items():
            spans[net] = (x1, max(x2, snap(x1 + 0.25)))     # M4 area
        index, tracks = {}, []

        def fits(net, k):
            if net in above and index.get(above[net], -1) >= k:
                return False
            if any(above.get(other) == net and place <= k for other, place in index.items()):
                return False
            x1, x2 = spans[net]
            return all(x2 + TRACK_END <= spans[other][0] or spans[other][1] + TRACK_END <= x1
                       for other, place in index.items() if place == k and other != net)

        lowered = [net for net in above.values() if net in spans]
        for net in lowered + sorted((net for net in spans if net not in lowered), key=lambda net: spans[net][0]):
            index[net] = next(k for k in range(len(tracks) + 1) if k == len(tracks) or fits(net, k))
            tracks = sorted(set(index.values()))
        lowest_pin = min(pin.y for pins in relative.values() for pin in pins if pin.kind != "t")
        self.count = len(tracks)
        self.pbase = snap(max(CHANNEL + (self.count - 1) * PITCH + 0.5 - lowest_pin,
                              self.tallest["n"] + self.tallest["p"] + WELL_CLEAR))
        room = self.pbase + lowest_pin - 0.5 - CHANNEL
        pitch = max(PITCH, room / (self.count - 1)) if self.count > 1 else PITCH
        levels = [snap(CHANNEL + k * pitch) for k in range(self.count)]
        heights = {}
        for pin in lower:
            heights.setdefault(pin.net, []).append(pin.y)
        for pin in upper:
            heights.setdefault(pin.net, []).append(pin.y + self.pbase)

        def cost(net, k):
            return weight.get(net, 1.0) * sum(abs(y - levels[k]) for y in heights[net])

        moved = True
        while moved:
            moved = False
            for net in sorted(spans):
                best = min((k for k in range(self.count) if k == index[net] or fits(net, k)),
                           key=lambda k: (cost(net, k), k != index[net]))
                if best != index[net]:
                    index[net], moved = best, True
        self.track_y = {net: levels[k] for net, k in index.items()}
        self.spans = spans
        upper_pins = self.pins("p", self.pbase, True)
        more, upper = self.join("p", upper_pins, count)
        upper = [pin for pin in upper if pin.net not in direct]
        straps += more

        # STUBS AND STRAPS
        for pin in lower:
            draw.rise_lower(pin, self.track_y[pin.net])
        for pin in upper:
            draw.rise_upper(pin, self.track_y[pin.net])
        for net, (x1, x2) in spans.items():
            rect("m4", x1 - 0.145, self.track_y[net] - 0.145, x2 + 0.145, self.track_y[net] + 0.145)
        for drain, source in straps:
            rect("m2", min(drain.column, source.column) - 0.145, drain.y - 0.145,
                 max(drain.column, source.column) + 0.145, drain.y + 0.145)
            rect("m2", source.column - 0.145, min(source.y, drain.y) - 0.145, source.column + 0.145,
                 max(source.y, drain.y) + 0.145)

        # RAILS AND WELL
        for y1, y2 in ((-RAIL[1], -RAIL[0]), (self.pbase + RAIL[0], self.pbase + RAIL[1])):
            rect("m1", 0, y1, width, y2)
            rect("m2", 0, y1, width, y2)
        bottom = self.pbase - self.tallest["p"]
        rect("nwell", 0, bottom - 0.6, width if well_right is None else well_right, self.pbase + RAIL[1] + 0.4)
        rect("psd", START - 0.25, bottom - 0.4, self.ends["p"] + 0.25, self.pbase + 0.3)


# PLACEMENT
# Each side runs from its input stage at the left edge, where ref or fb enters under the reset
# strip's AND and y driver, through the set-delay chain to the output drivers at the right edge.
chain = [f"xd{k}" for k in range(1, 6)]
side = Strip(side_devices,
             ["xna1", "xnq2", "xnq1", "xtap.xn"] + [name + ".xn" for name in chain]
             + ["xns2", "xns1", "xq.xn", "xnb1", "xnb2", "vss.t", "xnt", "xno"],
             ["xpa1", "xpa2", "xpq1", "xtap.xp"] + [name + ".xp" for name in chain]
             + ["xps1", "xps2", "xq.xp", "xpb1", "xpb2", "xpt", "vdd.t", "xpo"])

# The sense device is last in its row, so that yb runs on M2 from its gate to the resistor beside it.
reset = Strip(reset_devices,
              ["xnx3", "xnx2", "xnx1", "xy.xn", "xsb.xn", "xns"],
              ["xpx3", "xpx1", "xpx2", "xy.xp", "xsb.xp", "xps"])
resistor_x = snap(max(reset.ends.values()) + RESISTOR_GAP)
piece = dict(resistor, l=resistor["l"] / SEGMENTS)
draw.state["drawing"] = False
resistor_width = draw.draw_rppd("xrd", dict(piece, nets=["a", "b", "vss"]), resistor_x, 1.0)[2]
draw.state["drawing"] = True
end = max(side.ends["n"], side.ends["p"], resistor_x + resistor_width)
width = snap(end + MARGIN)


# RISERS
# tap and y rise on M5 between the PMOS pins of every strip that they cross; the outputs rise in the
# right margin, clear of every row.
def free(target, taken):
    candidates = sorted((snap(START + 0.05 * k) for k in range(int((end - START) / 0.05))),
                        key=lambda x: abs(x - target))
    return next(x for x in candidates if all(abs(x - other) >= PITCH for other in taken))


def middle(strip, nets):
    columns = [pin.column for row in "np" for pins in strip.pins(row, 0.0, False).values()
               for pin in pins if pin.net in nets]
    return (min(columns) + max(columns)) / 2


blocked = side.columns["p"] + reset.columns["p"]
tap_x = free((middle(side, {"tap"}) + middle(reset, {"tapu", "tapd"})) / 2, blocked)
y_x = free((middle(side, {"y"}) + middle(reset, {"y"})) / 2, blocked + [tap_x])
out_x, outb_x = snap(end + 0.55), snap(end + 1.35)

# SIDE
side_cell = layout.create_cell("pfd_side")
draw.into(side_cell)
side.build(width, {"clk": [0.145], "tap": [tap_x], "y": [y_x], "out": [out_x], "outb": [outb_x]},
           weight={"qb": 1.5, "a": 2.5, "tap": 2.0, "y": 2.0})

# RESET STRIP AND RESISTOR
# XRD is drawn as pieces in series, each a quarter of its length, stacked so that both of its ends
# face the sense device. yb, whose capacitance adds to the reset delay, is only that M2 run long.
reset_cell = layout.create_cell("pfd_reset")
draw.into(reset_cell)
sense = next(pin for pin in reset.pins("n", 0.0, False)["xns"] if pin.kind == "g")
floor = snap(sense.y - 0.45)       # the lowest piece's head level with the sense gate
nodes = ["yb"] + [f"xrd.{k}" for k in range(1, SEGMENTS)] + ["xb"]
draw.state["drawing"] = False
probe = draw.draw_rppd("xrd", dict(piece, nets=["first", "second", "vss"]), resistor_x, 1.0)[0]
draw.state["drawing"] = True
first_left = min(probe, key=lambda pin: pin.x1).net == "first"
heads = []
for k in range(SEGMENTS):
    left, right = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
    nets = [left, right] if first_left else [right, left]
    top_edge = snap(floor + k * SEGMENT_PITCH + 0.9)
    found = draw.draw_rppd(f"xrd.{k}", dict(piece, nets=nets + ["vss"]), resistor_x, top_edge)[0]
    heads.append(sorted(found, key=lambda pin: pin.x1))
for k in range(SEGMENTS - 1):
    side_of = 1 if k % 2 == 0 else 0         # the pieces alternate their turn between the right and left heads
    one, two = heads[k][side_of], heads[k + 1][side_of]
    if one.net != two.net:
        draw.fail(f"resistor pieces {k} and {k + 1} do not meet on {one.net}")
    rect("m2", one.x1 - 0.145, one.y, one.x1 + 0.145, two.y)
xb_head = heads[-1][0]
xb_head.kind, xb_head.column, xb_head.rail = "x", xb_head.x1, False
if heads[0][0].net != "yb" or xb_head.net != "xb":
    draw.fail("the resistor's ends are not yb and xb on its left")

reset.build(width, {"tapu": [tap_x], "tapd": [tap_x], "y": [y_x], "rst": [0.145]}, extra=[xb_head],
            above={"tapd": "tapu"}, direct=("yb",), weight=LOOP, well_right=snap(reset.ends["p"] + 0.5))
rect("m2", sense.x2, sense.y - 0.145, heads[0][0].x1, sense.y + 0.145)
draw.into(top)

# FLOORPLAN
# The sides are one cell, the upper one its mirror image about the reset strip's middle. The reset
# strip shares its vdd rail with the upper side and keeps its vss rail RAIL_GAP above the lower
# side's vdd rail.
lower_y = RAIL[1]
reset_y = snap(lower_y + side.pbase + RAIL[1] + RAIL_GAP + RAIL[1])
upper_y = snap(reset_y + reset.pbase + side.pbase + RAIL[0] + RAIL[1])
axis = snap((upper_y + RAIL[1]) / 2)
top.insert(pya.DCellInstArray(side_cell.cell_index(), pya.DTrans(pya.DVector(0, lower_y))))
top.insert(pya.DCellInstArray(reset_cell.cell_index(), pya.DTrans(pya.DVector(0, reset_y))))
top.insert(pya.DCellInstArray(side_cell.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(0, upper_y))))


def lower_track(net):
    return snap(lower_y + side.track_y[net])


def upper_track(net):
    return snap(upper_y - side.track_y[net])


def reset_track(net):
    return snap(reset_y + reset.track_y[net])


def riser(x, ys):
    rect("m5", x - 0.145, min(ys) - 0.145, x + 0.145, max(ys) + 0.145)
    for y in ys:
        via(4, x, y)


riser(tap_x, [lower_track("tap"), reset_track("tapu")])
riser(tap_x, [reset_track("tapd"), upper_track("tap")])
riser(y_x, [lower_track("y"), reset_track("y"), upper_track("y")])

# OUTPUTS
# up, upb, dn and dnb leave the right edge side by side about the axis, each pair the other's mirror.
outputs = {}
for net, x, y_of, offset in (("up", out_x, lower_track, -0.9), ("upb", outb_x, lower_track, -0.3),
                             ("dn", out_x, upper_track, 0.9), ("dnb", outb_x, upper_track, 0.3)):
    local = "out" if x == out_x else "outb"
    y = snap(axis + offset)
    riser(x, [y_of(local), y])
    rect("m4", x - 0.145, y - 0.145, width, y + 0.145)
    outputs[net] = y

# RAILS, TAPS AND SUPPLY STRAPS
# Both supplies rise on M3 straps in the right margin, under the output risers.
rails = [(snap(lower_y - RAIL_MIDDLE), "vss"), (snap(lower_y + side.pbase + RAIL_MIDDLE), "vdd"),
         (snap(reset_y - RAIL_MIDDLE), "vss"), (snap(reset_y + reset.pbase + RAIL_MIDDLE), "vdd"),
         (snap(upper_y + RAIL_MIDDLE), "vss")]
straps = {"vss": snap(end + 0.55), "vdd": snap(end + 1.35)}
for net, x in straps.items():
    ys = [y for y, name in rails if name == net]
    rect("m3", x - 0.25, min(ys) - 0.4, x + 0.25, max(ys) + 0.4)
    for y in ys:
        for dy in (-0.25, 0.25):
            via(2, x, y + dy)
for y, net in rails:
    draw.tap_row(0.5, y, end, net == "vdd", TAP_STEP, room=1.0)

# PORTS
for net in ports:
    if net in draw.SUPPLIES:
        draw.label(net, "m2", 0.3, next(y for y, name in rails if name == net))
    elif net in outputs:
        draw.label(net, "m4", snap(width - 0.15), outputs[net])
    else:
        y = {"ref": lower_track("clk"), "fb": upper_track("clk"), "rst": reset_track("rst")}[net]
        draw.label(net, "m4", 0.15, y)

draw.write(OUT)
box = top.dbbox()
print(f"pfd: {box.width():.2f} x {box.height():.2f} um, {len(devices)} devices, "
      f"tracks {side.count} per side and {reset.count} in the reset strip")

# PICTURE
if PNG:
    draw.picture(OUT, PNG, 1000, int(1000 * box.height() / box.width()) + 40)
