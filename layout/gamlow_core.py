"""Layout of gamlow_core, the bipolar array with its resistor rows."""

import kit

# Bipolar array, top row first: 1 Q1 (na), 2 Q2 (n2), 3 Q3 (collector n3, base b3), D dummy
ARRAY = [
    "DDDDDDDDDD",
    "D22222222D",
    "D22231222D",
    "D22311322D",
    "D22213222D",
    "D22222222D",
    "DDDDDDDDDD",
]

# Resistor rows, left to right: 1 R1, 2 R2, a Ra, b Rb, D dummy
CORE_ROW = "DD21222221222212222212DD"  # R2 keeps 16 segments; the trim string holds the rest
DIVIDER_ROW = "DbbbbabbbbbbbbabbbbbbbbabbbbbbbbabbbbD"
CORE_SEGMENT = {"w": "1u", "l": "17u", "width": 1.0, "length": 17.0, "pitch": 2.0}
DIVIDER_SEGMENT = {"w": "0.5u", "l": "50u", "width": 0.5, "length": 50.0, "pitch": 1.4}
HEAD = 0.28  # head contact centre beyond each end of the body

# npn13G2 cell; its substrate rings abut at this pitch, so neighbours share one
PITCH_X = 6.3
PITCH_Y = 6.71
RING_X = 3.15
RING_BOTTOM = -3.13
RING_TOP = 3.58
COLLECTOR_Y = 1.13
BASE_Y = -1.14

# Metal3 line of each net in a column, offset from the column centre
SLOT = {"n2": -2.4, "na": -1.5, "n3": 1.5, "b3": 2.4}

# Wiring
WIRE = 0.3
TRACK_NEAR = 0.9  # head to the jumper track of the short chain
TRACK_FAR = 1.6   # head to the jumper track of the long chain
TRUNK_PITCH = 0.8
TIE_WIDTH = 1.0
PSD_MARGIN = 0.2  # npnG2.c asks this much where a tie joins an npn ring
PIN = 2.0
VSS_PIN = 4.0

block = kit.Block("gamlow_core")
npn = block.fixed("npn13G2")
core_cell = block.pcell("rppd", "rppd_w1_l17", w=CORE_SEGMENT["w"], l=CORE_SEGMENT["l"], b=0)
divider_cell = block.pcell("rppd", "rppd_w05_l50", w=DIVIDER_SEGMENT["w"], l=DIVIDER_SEGMENT["l"], b=0)


def wire(layer, x1, y1, x2, y2, width=WIRE):
    """A horizontal or vertical wire between two centre points."""
    half = width / 2
    block.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_m1_m3(x, y):
    block.via("Metal1", "Metal3", x, y)
    block.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)  # M2.d area of the lone landing


def tie(x1, y1, x2, y2, inset=0.0, pitch=0.5):
    """A p+ substrate tie on vss with one row of contacts along it.

    inset keeps the contacts clear of the ties that cross this one at its ends."""
    block.rect("Activ", x1, y1, x2, y2)
    block.rect("pSD", x1 - PSD_MARGIN, y1 - PSD_MARGIN, x2 + PSD_MARGIN, y2 + PSD_MARGIN)
    horizontal = x2 - x1 >= y2 - y1
    start, end = (x1 + inset, x2 - inset) if horizontal else (y1 + inset, y2 - inset)
    middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    count = int((end - start - 0.3) // pitch) + 1
    first = (start + end) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        along = first + index * pitch
        x, y = (along, middle) if horizontal else (middle, along)
        block.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if horizontal:
        block.rect("Metal1", x1 + 0.1, middle - 0.25, x2 - 0.1, middle + 0.25)
    else:
        block.rect("Metal1", middle - 0.25, y1 + 0.1, middle + 0.25, y2 - 0.1)


# Placement, bottom up: divider row, channel B, array, channel A, core row, pins
rows = len(ARRAY)
columns = len(ARRAY[0])
divider_y = HEAD + TRACK_NEAR + WIRE / 2
divider_top = divider_y + DIVIDER_SEGMENT["length"] + HEAD
trunk_b = {"b3": divider_top + TRACK_FAR + TRUNK_PITCH, "n3": divider_top + TRACK_FAR + 2 * TRUNK_PITCH}
ring_bottom_y = trunk_b["n3"] + TRUNK_PITCH
array_x = RING_X + TIE_WIDTH / 2 + PSD_MARGIN
array_y = ring_bottom_y - RING_BOTTOM
ring_top_y = array_y + (rows - 1) * PITCH_Y + RING_TOP
trunk_a = {name: ring_top_y + (index + 1) * TRUNK_PITCH for index, name in enumerate(("n2", "na", "n3"))}
core_y = trunk_a["n3"] + TRUNK_PITCH + TRACK_FAR + HEAD
top_edge = core_y + CORE_SEGMENT["length"] + HEAD + TRACK_FAR + TRUNK_PITCH + PIN

left = array_x - RING_X - TIE_WIDTH / 2
right = array_x + (columns - 1) * PITCH_X + RING_X + TIE_WIDTH / 2
array_middle = array_x + (columns - 1) * PITCH_X / 2


def centre(row, column):
    return array_x + column * PITCH_X, array_y + row * PITCH_Y


# Bipolar array
lines = {}  # (column, net) -> y of every via on that column's Metal3 line
for index, text in enumerate(ARRAY):
    row = rows - 1 - index
    for column, kind in enumerate(text):
        x, y = centre(row, column)
        block.place(npn, x, y)
        if kind == "D":
            # collector and base strapped to the emitter on Metal2
            block.via("Metal1", "Metal2", x, y + COLLECTOR_Y)
            block.via("Metal1", "Metal2", x, y + BASE_Y)
            block.rect("Metal2", x - 0.3, y + BASE_Y - 0.15, x + 0.3, y + COLLECTOR_Y + 0.15)
            continue
        collector, base = {"1": ("na", "na"), "2": ("n2", "n2"), "3": ("n3", "b3")}[kind]
        for net, strip_y in ((collector, COLLECTOR_Y), (base, BASE_Y)):
            slot = x + SLOT[net]
            reach = slot + (0.2 if SLOT[net] > 0 else -0.2)
            block.rect("Metal1", min(x, reach), y + strip_y - 0.12, max(x, reach), y + strip_y + 0.12)
            via_m1_m3(slot, y + strip_y)
            lines.setdefault((column, net), []).append(y + strip_y)

# Emitter rails
for row in range(rows):
    _, y = centre(row, 0)
    block.rect("Metal2", left + 0.25, y - 0.4, right - 0.25, y + 0.4)
    for x in (left + TIE_WIDTH / 2, right - TIE_WIDTH / 2):
        block.via("Metal1", "Metal2", x, y, 1, 2)

# Substrate ties: a ring around the array and a band on every shared ring between rows
tie(left, ring_bottom_y - TIE_WIDTH / 2, right, ring_bottom_y + TIE_WIDTH / 2)
tie(left, ring_top_y - TIE_WIDTH / 2, right, ring_top_y + TIE_WIDTH / 2)
tie(left, ring_bottom_y - TIE_WIDTH / 2, left + TIE_WIDTH, ring_top_y + TIE_WIDTH / 2, inset=TIE_WIDTH)
tie(right - TIE_WIDTH, ring_bottom_y - TIE_WIDTH / 2, right, ring_top_y + TIE_WIDTH / 2, inset=TIE_WIDTH)
for row in range(rows - 1):
    _, y = centre(row, 0)
    tie(left, y + RING_TOP - TIE_WIDTH / 2, right, y + RING_TOP + TIE_WIDTH / 2, inset=TIE_WIDTH)

# Column lines: n2 and na rise to channel A, b3 falls to channel B, n3 runs to both
taps = {}  # (channel, net) -> x of every connection on that trunk
trunks = {"A": trunk_a, "B": trunk_b}
for (column, net), ys in sorted(lines.items()):
    x = array_x + column * PITCH_X + SLOT[net]
    ends = list(ys)
    for channel, levels in trunks.items():
        if net in levels:
            block.via("Metal2", "Metal3", x, levels[net])
            taps.setdefault((channel, net), []).append(x)
            ends.append(levels[net])
    wire("Metal3", x, min(ends), x, max(ends))


# Resistor rows
def draw_row(pattern, cell, size, row_x, row_y, chains, start_side, terminals):
    """Place one row, join each chain head to head and wire its free heads.

    chains maps a letter to its positions in series order and the distance of its jumper
    track from the heads. Every chain starts and ends on start_side, and terminals maps
    each free head there to the function that wires it."""
    pitch, width, length = size["pitch"], size["width"], size["length"]
    heads = {}
    for position in range(len(pattern)):
        x = row_x + position * pitch
        block.place(cell, x, row_y)
        heads[position] = {"bottom": (x + width / 2, row_y - HEAD), "top": (x + width / 2, row_y + length + HEAD)}
    outward = {"bottom": -1, "top": 1}
    other = {"bottom": "top", "top": "bottom"}

    # series joints: Metal1 between neighbours, a Metal2 jumper over anything between
    for positions, track in chains.values():
        side = other[start_side]
        for first, second in zip(positions, positions[1:]):
            (x1, y), (x2, _) = heads[first][side], heads[second][side]
            if abs(first - second) == 1:
                wire("Metal1", x1, y, x2, y)
            else:
                track_y = y + outward[side] * track
                for x in (x1, x2):
                    wire("Metal1", x, y, x, track_y)
                    block.via("Metal1", "Metal2", x, track_y)
                wire("Metal2", x1, track_y, x2, track_y)
            side = other[side]

    # dummy heads strapped together outside the row
    for position in (0, len(pattern) - 1):
        (x, y_low), (_, y_high) = heads[position]["bottom"], heads[position]["top"]
        strap = x - width / 2 - 0.55 if position == 0 else x + width / 2 + 0.55
        for y in (y_low, y_high):
            wire("Metal1", strap, y, x, y)
        wire("Metal1", strap, y_low, strap, y_high)

    # second dummies joined to the end ones head to head
    for position, neighbour in ((1, 0), (len(pattern) - 2, len(pattern) - 1)):
        if pattern[position] == "D":
            for side in ("bottom", "top"):
                (x1, y), (x2, _) = heads[position][side], heads[neighbour][side]
                wire("Metal1", x1, y, x2, y)

    for position, connect in terminals.items():
        connect(*heads[position][start_side])


def chain(pattern, letter):
    return [position for position, kind in enumerate(pattern) if kind == letter]


def to_trunk(channel, net):
    def connect(x, y):
        level = trunks[channel][net]
        wire("Metal1", x, y, x, level)
        block.via("Metal1", "Metal2", x, level)
        taps.setdefault((channel, net), []).append(x)
    return connect


def to_ring(ring_y):
    def connect(x, y):
        wire("Metal1", x, y, x, ring_y)
    return connect


pin_lines = {}  # port -> start of its Metal3 line


def to_pin(port):
    def connect(x, y):
        via_m1_m3(x, y)
        pin_lines[port] = (x, y)
    return connect


# R1 and R2 above the array, ends at the bottom heads
core_x = array_middle - ((len(CORE_ROW) - 1) * CORE_SEGMENT["pitch"] + CORE_SEGMENT["width"]) / 2
r1 = chain(CORE_ROW, "1")[::-1]  # nb on the right, n2 on the left
r2 = chain(CORE_ROW, "2")        # r2 on the left, n3 on the right
draw_row(CORE_ROW, core_cell, CORE_SEGMENT, core_x, core_y,
         {"1": (r1, TRACK_NEAR), "2": (r2, TRACK_FAR)}, "bottom",
         {r1[0]: to_pin("nb"), r1[-1]: to_trunk("A", "n2"),
          r2[0]: to_pin("r2"), r2[-1]: to_trunk("A", "n3"),
          0: to_ring(ring_top_y), len(CORE_ROW) - 1: to_ring(ring_top_y)})

# Ra and Rb below the array, ends at the top heads
divider_x = array_middle - ((len(DIVIDER_ROW) - 1) * DIVIDER_SEGMENT["pitch"] + DIVIDER_SEGMENT["width"]) / 2
ra = chain(DIVIDER_ROW, "a")[::-1]  # n3 on the right, b3 on the left
rb = chain(DIVIDER_ROW, "b")        # b3 on the left, vss on the right
draw_row(DIVIDER_ROW, divider_cell, DIVIDER_SEGMENT, divider_x, divider_y,
         {"a": (ra, TRACK_NEAR), "b": (rb, TRACK_FAR)}, "top",
         {ra[0]: to_trunk("B", "n3"), ra[-1]: to_trunk("B", "b3"),
          rb[0]: to_trunk("B", "b3"), rb[-1]: to_ring(ring_bottom_y),
          0: to_ring(ring_bottom_y), len(DIVIDER_ROW) - 1: to_ring(ring_bottom_y)})

# Trunks
for (channel, net), xs in taps.items():
    y = trunks[channel][net]
    wire("Metal2", min(xs) - 0.15, y, max(xs) + 0.15, y)

# Ports along the top edge
pin_lines["na"] = (array_x + 4 * PITCH_X + SLOT["na"], trunk_a["na"])
pin_lines["vss"] = (right - 4.5, ring_top_y)
via_m1_m3(*pin_lines["vss"])
for port, (x, y) in pin_lines.items():
    size = VSS_PIN if port == "vss" else PIN
    wire("Metal3", x, y, x, top_edge - size / 2)
    block.pin("Metal3", port, x - size / 2, top_edge - size, x + size / 2, top_edge)

if __name__ == "__main__":
    print(block.write(), "bbox", block.bbox(block.top))
