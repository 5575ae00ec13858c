"""Layout of gamlow_amp, the two-stage Miller error amplifier."""

from collections import defaultdict

import kit

# Common-centroid rows, left to right: A and B the two halves, D a dummy on one net
PAIR_ROW = "DABBABAABD"
PAIR_PIECE = (20.0, 7.0)  # W, L: four pieces each of XP1 and XP2
PAIR_NETS = {"A": ("tail", "g1", "d1"), "B": ("tail", "g2", "d2"), "D": ("tail", "tail", "tail")}

LOAD_ROW = "DABBAD"
LOAD_PIECE = (12.0, 40.0)  # two pieces each of XL1 and XL2
LOAD_NETS = {"A": ("vss", "n1", "d1"), "B": ("vss", "n1", "d2"), "D": ("vss", "vss", "vss")}

# name, W, L, source, gate, drain
NMOS_ROW = [
    ("XS1A", 16, 20, "vss", "o1", "out"),
    ("XS1B", 16, 20, "vss", "o1", "out"),
    ("XB3", 4, 20, "vss", "nbias", "nbias"),
    ("XCB2", 4, 20, "vss", "nbias", "casc"),
    ("XBEN", 2, 0.5, "vss", "en", "rbx"),
    ("XBCL", 1, 0.5, "vss", "en_b", "nbias"),
    ("XCL1", 1, 0.5, "vss", "en_b", "o1"),
    ("XCL2", 1, 0.5, "vss", "en_b", "n1"),
    ("XCL3", 1, 0.5, "vss", "en_b", "inn"),
    ("XCL4", 1, 0.5, "vss", "en_b", "inp"),
]
# Choppers, right of the NMOS row and below the pair. The input switches are
# mirror images about the middle, so that inn and inp see the same layout.
SWITCH_X = 132.0
SWITCH_ROW = [
    ("XSI1", 0.5, 0.5, "inn", "in_straight", "g1"),
    ("XSI3", 0.5, 0.5, "inp", "in_cross", "g1"),
    ("XSI4", 0.5, 0.5, "inn", "in_cross", "g2"),
    ("XSI2", 0.5, 0.5, "inp", "in_straight", "g2"),
    ("XSO1", 0.5, 0.5, "n1", "out_straight", "d1"),
    ("XSO3", 0.5, 0.5, "o1", "out_cross", "d1"),
    ("XSO4", 0.5, 0.5, "n1", "out_cross", "d2"),
    ("XSO2", 0.5, 0.5, "o1", "out_straight", "d2"),
]
# The phase lines swing the full supply at every edge, so their tracks lie
# above the signal tracks behind a grounded one: coupled straight into inn,
# inp or the pair's gates, each edge is a kick that the loop takes as offset.
SHIELD = "shield"
SWITCH_TRACKS = ["inn", "inp", "g1", "g2", "n1", "o1", "d1", "d2", SHIELD,
                 "in_straight", "in_cross", "out_straight", "out_cross"]
PMOS_ROW = [
    ("XB1", 4, 10, "vdd", "pbias", "pbias"),
    ("XBOFF", 1, 0.5, "vdd", "en", "pbias"),
    ("XB2", 4, 10, "vdd", "pbias", "nbias"),
    ("XCB1", 0.5, 20, "vdd", "casc", "casc"),
] + [(f"XT{index}", 4, 10, "vdd", "pbias", "tail") for index in range(6)] \
  + [(f"XS{index}", 4, 10, "vdd", "pbias", "out") for index in range(2, 10)]

# Resistors: XRB0 to XRB9, then XRF as two rppd segments of 38.375 um and XRZ as
# four of 76.75 um, so that every chain ends on top heads
BIAS_SEGMENTS = 10
BIAS_LENGTH = 80.0
ZERO_SEGMENTS = 4
ZERO_LENGTH = 76.75
FEED_SEGMENTS = 2
FEED_LENGTH = 38.375
HIGH_WIDTH, HIGH_PITCH = 0.5, 1.4
POLY_WIDTH, POLY_PITCH = 1.0, 2.0
HEAD = 0.28  # head contact centre beyond each end of a body

# Capacitors: MIM side, and the tab centres along the top edge of each
CAP_SIDE = 57.7
CAP_PITCH = 60.0
TOP_TAB = 6.0
BOTTOM_TAB = 46.0
TAB_RISE = 2.55  # MIM top edge to the via stack of each tab
TAB_HALF = 1.25  # half side of the Metal5 island and tongue
STRAP_HALF = 1.05  # half width of the TopMetal1 strap to the island
CAP_NETS = [("out", "cz"), ("cft", "n1")]  # XCC, XCF: top plate, bottom plate

# Rows
RAIL = 1.0
ROW_OFFSET = 2.3  # rail bottom to Activ bottom
DEVICE_GAP = 1.0
SIDE = 0.34   # Activ beyond the gate on each side
STRIP = 0.15  # contact column centre inside the Activ edge

# Floorplan
CAP_X, CAP_Y = 4.0, 2.6
BANK_X, BANK_Y = 126.0, 2.6
ROW_X = 4.0
BAND_GAP = 0.8
LOAD_PITCH = LOAD_PIECE[1] + 2 * SIDE + DEVICE_GAP
PAIR_PITCH = PAIR_PIECE[1] + 2 * SIDE + DEVICE_GAP


def load_gap(index):
    """Centre of the gap left of load piece index."""
    return ROW_X + index * LOAD_PITCH - DEVICE_GAP / 2


# The pair sits beside the NMOS band, right of every spine, raised so that its
# channel passes over the NMOS band's to reach the input spines
TAIL_SPINE = 175.0
PAIR_X = TAIL_SPINE + 1.5
PAIR_RAISE = 3.0

# Vertical Metal3 spine of each net; no spine crosses a matched piece
SPINES = {
    "vss": 2.5, "out": CAP_X + TOP_TAB, "en": 16.0, "en_b": 22.0, "nbias": 28.0, "casc": 34.0,
    "inn": 40.0, "inp": 46.0, "cz": CAP_X + BOTTOM_TAB, "vdd": 54.0,
    "o1": load_gap(2), "pbias": load_gap(3), "n1": load_gap(4), "rbx": load_gap(1), "tail": TAIL_SPINE,
    "in_straight": 105.0, "in_cross": 108.0, "out_straight": 111.0, "out_cross": 114.0,
    "g1": 156.0, "g2": 158.0, "d1": 162.0, "d2": 164.0,
}
SUPPLIES = ["vss", "vdd"]
PORTS = ["vdd", "vss", "inp", "inn", "out", "casc", "nbias", "en", "en_b",
         "in_straight", "in_cross", "out_straight", "out_cross"]

# Wiring
WIRE = 0.16
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
SPINE_WIDTH = 0.3
SUPPLY_WIDTH = 2.0
PIN = 2.0
SUPPLY_PIN = 4.0

block = kit.Block("gamlow_amp")
cells = {}
points = defaultdict(list)  # (net, x) of a spine -> y of every landing


def size(value):
    return f"{value:g}".replace(".", "p")


def mos(kind, width, length):
    key = (kind, width, length)
    if key not in cells:
        cells[key] = block.pcell(kind, f"{kind}_w{size(width)}_l{size(length)}",
                                 w=f"{width}u", l=f"{length}u", ng=1)
    return cells[key]


def wire(layer, x1, y1, x2, y2, width=WIRE):
    """A horizontal or vertical wire between two centre points."""
    half = width / 2
    block.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def to_spine(net, x, y, columns=1, rows=1, bottom="Metal1"):
    block.via(bottom, "Metal3", x, y, columns, rows)
    if bottom == "Metal1":
        block.rect("Metal2", x - 0.35, y - 0.35, x + 0.35, y + 0.35)  # M2.d area of the landing
    points[(net, x)].append(y)


def channel(first_y, terminals, joins=(), order=None, shield_to=None):
    """One Metal2 track per net from first_y up, Metal1 from each terminal to its
    track and a Via2 onto the net's spine. joins lists further (net, x) spines
    that end in this channel. order, if given, sets the tracks from the bottom up;
    a SHIELD entry there is a grounded track over the whole channel, dropped at
    both ends to the rail whose top is at shield_to. Returns the last track's y."""
    nets = list(dict.fromkeys([net for _, _, net in terminals] + [net for net, _ in joins]))
    if order is not None:
        if sorted(order) != sorted(nets + [SHIELD] * order.count(SHIELD)):
            raise SystemExit(f"track order {order} does not list the channel's nets {nets}")
        nets = list(order)
    span = [x for x, _, _ in terminals]
    for index, net in enumerate(nets):
        y = first_y + index * TRACK_PITCH
        if net == SHIELD:
            left, right = min(span) - 0.6, max(span) + 0.6
            block.rect("Metal2", left - 0.2, y - TRACK_WIDTH / 2, right + 0.2, y + TRACK_WIDTH / 2)
            for x in (left, right):
                block.via("Metal1", "Metal2", x, y)
                block.rect("Metal1", x - WIRE / 2, shield_to - 0.1, x + WIRE / 2, y)
            continue
        xs = []
        for x, start, other in terminals:
            if other == net:
                block.rect("Metal1", x - WIRE / 2, min(start, y), x + WIRE / 2, max(start, y))
                block.via("Metal1", "Metal2", x, y)
                xs.append(x)
        spines = [SPINES[net]] if net in SPINES else []
        for x in spines + [x for other, x in joins if other == net]:
            to_spine(net, x, y, bottom="Metal2")
            xs.append(x)
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if right - left < 1.0:
            left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
        block.rect("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    return first_y + (len(nets) - 1) * TRACK_PITCH


def rail(net, y, left, right, tap_left, tap_right):
    """A Metal1 rail on a tap strip, joined to the net's spine."""
    xs = [SPINES[net], left, right]
    block.rect("Metal1", min(xs) - 0.5, y, max(xs) + 0.5, y + RAIL)
    kind = "ptap1" if net == "vss" else "ntap1"
    length = round(tap_right - tap_left, 3)
    if (kind, length) not in cells:
        cells[(kind, length)] = block.pcell(kind, f"{kind}_{size(length)}", w=f"{length}u", l=f"{RAIL}u")
    block.place(cells[(kind, length)], tap_left, y)
    columns = 4 if net in SUPPLIES else 1
    to_spine(net, SPINES[net], y + RAIL / 2, columns, 2)


def band(y0, kind, rail_net, devices, x0, top_tap=False, order=None):
    """One row of HV devices over its rail, with its channel of tracks above.
    Terminals on the rail net drop to the rail. Returns the band's top."""
    row_y = y0 + ROW_OFFSET
    tallest = max(width for _, width, *_ in devices)
    terminals = []
    x = x0
    for _, width, length, source, gate, drain in devices:
        block.place(mos(kind, width, length), x, row_y)
        right = x + length + 2 * SIDE
        middle = x + SIDE + length / 2
        neck = min(length, 0.5) / 2
        poly_y = row_y + width + 0.55
        block.rect("GatPoly", middle - neck, row_y + width, middle + neck, poly_y + 0.15)
        block.via("GatPoly", "Metal1", middle, poly_y)
        for terminal_x, terminal_y, net in ((x + STRIP, row_y + width, source),
                                            (middle, poly_y, gate),
                                            (right - STRIP, row_y + width, drain)):
            if net == rail_net:
                block.rect("Metal1", terminal_x - WIRE / 2, y0 + RAIL - 0.1, terminal_x + WIRE / 2, terminal_y)
            else:
                terminals.append((terminal_x, terminal_y, net))
        x = right + DEVICE_GAP
    left, right = x0, x - DEVICE_GAP

    rail(rail_net, y0, left, right, left - 0.3, right + 0.3)
    last = channel(row_y + tallest + 1.2, terminals, order=order, shield_to=y0 + RAIL)
    top = last + 1.0
    well_top = row_y + tallest + 1.1

    # second tie strip above the channel, for LU.a over tall devices
    if top_tap:
        rail(rail_net, last + 0.9, left, right, left - 0.3, right + 0.3)
        top = last + 0.9 + RAIL
        well_top = top + 0.5

    margin = (0.62, 0.62) if kind == "pmosHV" else (0.27, 0.52)
    block.rect("ThickGateOx", left - margin[0], row_y - margin[1], right + margin[0], row_y + tallest + 1.1)
    if kind == "pmosHV":
        block.rect("NWell", left - 1.0, y0 - 0.5, right + 1.0, well_top)
    return top


def pattern_row(pattern, piece, nets):
    width, length = piece
    return [(letter, width, length, *nets[letter]) for letter in pattern]


# Capacitors. The top plate leaves on a TopMetal1 strap to a Metal5 island beyond
# the bottom plate, and the bottom plate on a Metal5 tongue; a via stack takes each
# down to Metal3 right there, so Metal4 stays at the capacitor.
cap = block.pcell("cmim", "cmim_w57p7", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
cap_top = CAP_Y + CAP_SIDE
tab_y = cap_top + TAB_RISE
for index, (top_net, bottom_net) in enumerate(CAP_NETS):
    x = CAP_X + index * CAP_PITCH
    block.place(cap, x, CAP_Y)
    top_x, bottom_x = x + TOP_TAB, x + BOTTOM_TAB
    block.rect("TopMetal1", top_x - STRAP_HALF, cap_top - 1.2, top_x + STRAP_HALF, tab_y + STRAP_HALF)
    block.rect("Metal5", top_x - TAB_HALF, tab_y - TAB_HALF, top_x + TAB_HALF, tab_y + TAB_HALF)
    block.via("Metal3", "TopMetal1", top_x, tab_y, 2, 2)
    points[(top_net, top_x)].append(tab_y)
    block.rect("Metal5", bottom_x - TAB_HALF, cap_top + 0.3, bottom_x + TAB_HALF, tab_y + TAB_HALF)
    block.via("Metal3", "Metal5", bottom_x, tab_y, 2, 2)
    points[(bottom_net, bottom_x)].append(tab_y)

# Resistor bank on its side beside the capacitors, bodies along x from the left
# up, every chain ending on the right at one x
high = block.pcell("rhigh", "rhigh_w0p5_l80", w=f"{HIGH_WIDTH}u", l=f"{BIAS_LENGTH}u", b=0)
zero = block.pcell("rppd", "rppd_w1_l76p75", w=f"{POLY_WIDTH}u", l=f"{ZERO_LENGTH}u", b=0)
feed = block.pcell("rppd", "rppd_w1_l38p375", w=f"{POLY_WIDTH}u", l=f"{FEED_LENGTH}u", b=0)
bank_end = BANK_X + BIAS_LENGTH
head_right = bank_end + HEAD


def group(y0, cell, count, width, length, pitch):
    """A stack of segments on their sides, right ends at bank_end, joined end to end
    from the left, so that both ends of the chain are on the right. Returns the
    centre y of each segment."""
    ys = []
    for index in range(count):
        y = y0 + index * pitch
        block.place(cell, bank_end - length, y + width, rotation=3)
        ys.append(y + width / 2)
    for index, (first, second) in enumerate(zip(ys, ys[1:])):
        x = bank_end - length - HEAD if index % 2 == 0 else head_right
        wire("Metal1", x, first, x, second, 0.3)
    return ys


bias_ys = group(BANK_Y, high, BIAS_SEGMENTS, HIGH_WIDTH, BIAS_LENGTH, HIGH_PITCH)
feed_ys = group(bias_ys[-1] + 2.0, feed, FEED_SEGMENTS, POLY_WIDTH, FEED_LENGTH, POLY_PITCH)
zero_ys = group(feed_ys[-1] + 2.0, zero, ZERO_SEGMENTS, POLY_WIDTH, ZERO_LENGTH, POLY_PITCH)

# Substrate ties below the whole band
bank_right = head_right + 6.0
rail("vss", 0.3, 0.5, bank_right + 1.0, 0.5, bank_right + 1.0)

# Each chain end runs right on Metal1 and up to the bank's channel, the lowest
# farthest out, so that no riser crosses another end's run
ends = [(bias_ys[0], "pbias"), (bias_ys[-1], "rbx"), (feed_ys[0], "en"), (feed_ys[-1], "cft"),
        (zero_ys[0], "cz"), (zero_ys[-1], "o1")]
channel_y = max(CAP_Y + CAP_SIDE + TAB_RISE + TAB_HALF, zero_ys[-1] + POLY_WIDTH / 2) + 1.3
bank_terminals = []
for index, (y, net) in enumerate(ends):
    x = head_right + 1.0 + (len(ends) - 1 - index) * 0.7
    wire("Metal1", head_right, y, x, y, 0.3)
    bank_terminals.append((x, y, net))
tab_spines = [("cft", CAP_X + CAP_PITCH + TOP_TAB), ("n1", CAP_X + CAP_PITCH + BOTTOM_TAB)]
top = channel(channel_y, bank_terminals, joins=tab_spines) + 1.0

# Device bands, bottom up
load_bottom = top + BAND_GAP
top = band(load_bottom, "nmosHV", "vss", pattern_row(LOAD_ROW, LOAD_PIECE, LOAD_NETS), ROW_X, top_tap=True)
load_area = (ROW_X, load_bottom, ROW_X + len(LOAD_ROW) * LOAD_PITCH - DEVICE_GAP, top)
nmos_bottom = top + BAND_GAP
nmos_top = band(nmos_bottom, "nmosHV", "vss", NMOS_ROW, ROW_X)
switch_top = band(nmos_bottom, "nmosHV", "vss", SWITCH_ROW, SWITCH_X, order=SWITCH_TRACKS)
# The pair's tracks run left over the switch band's to the spines at g1..d2, so
# the pair's channel starts above the switch channel whatever the pair's width
pair_bottom = max(nmos_bottom + PAIR_RAISE, switch_top + BAND_GAP - (ROW_OFFSET + PAIR_PIECE[0] + 1.2))
pair_top = band(pair_bottom, "pmosHV", "tail", pattern_row(PAIR_ROW, PAIR_PIECE, PAIR_NETS), PAIR_X, top_tap=True)
pair_area = (PAIR_X, pair_bottom, PAIR_X + len(PAIR_ROW) * PAIR_PITCH - DEVICE_GAP, pair_top)
top = band(max(nmos_top, pair_top) + 4.0, "pmosHV", "vdd", PMOS_ROW, ROW_X)

# Spines and ports along the top edge
top_edge = top + 1.5 + SUPPLY_PIN
for (net, x), ys in points.items():
    width = SUPPLY_WIDTH if net in SUPPLIES else SPINE_WIDTH
    pin = SUPPLY_PIN if net in SUPPLIES else PIN
    upper = top_edge - pin if net in PORTS else max(ys) + 0.15
    block.rect("Metal3", x - width / 2, min(ys) - 0.15, x + width / 2, upper)
    if net in PORTS:
        block.pin("Metal3", net, x - pin / 2, top_edge - pin, x + pin / 2, top_edge)

# No fill over the load and the pair, once every device is drawn
for area in (load_area, pair_area):
    block.nofill(*area)

if __name__ == "__main__":
    print(block.write(), "bbox", block.bbox(block.top))
