"""Layout of gamlow_core, the bipolar array with its resistor rows."""

import kit

# Bipolar array, top row first: 1 Q1 (na), 2 Q2 (n2), 3 Q3 (collector n3, base b3), D dummy.
# Q1 and Q3 share the centroid, with Q1 in the two middle columns and Q3 beside them.
ARRAY = [
    "DDDDDDDDDD",
    "D22222222D",
    "D22221322D",
    "D22311322D",
    "D22312222D",
    "D22222222D",
    "DDDDDDDDDD",
]
Q3_RAIL = 3  # array row, counted from the bottom, whose emitter rail takes Rb's foot

# Resistor rows, left to right: 1 R1, 2 R2, a Ra, b Rb, D dummy. R1 sits in one block at
# the centre of R2, so that its joints need no vias and carry no more resistance than R2's.
CORE_ROW = "D22222222111122222222D"
DIVIDER_ROW = "DbbbbabbbbbbbbabbbbbbbbabbbbbbbbabbbbD"
CORE_SEGMENT = {"w": "2u", "l": "34.07u", "width": 2.0, "length": 34.07, "pitch": 3.0}
DIVIDER_SEGMENT = {"w": "1u", "l": "99.1u", "width": 1.0, "length": 99.1, "pitch": 1.9}
HEAD = 0.28  # head contact centre beyond each end of the body

# npn13G2 cell; its substrate rings abut at this pitch, so neighbours share one
PITCH_X = 6.3
PITCH_Y = 6.71
RING_X = 3.15
RING_BOTTOM = -3.13
RING_TOP = 3.58
COLLECTOR_Y = 1.13
BASE_Y = -1.14

# Column lines on Metal3, offsets from the column centre. Every column carries all
# four, connected or not, so that the metal over every instance and dummy is alike.
SLOTS = [-2.4, -1.5, 1.5, 2.4]
TERMINALS = {  # kind -> (collector net, slot), (base net, slot)
    "1": (("na", -1.5), ("na_sense", 1.5)),
    "2": (("n2", -2.4), ("n2", -2.4)),
    "3": (("n3", 1.5), ("b3", 2.4)),
}
LINE = 0.4

# Channel A (array to core row) and channel B (divider row to array), Metal2 tracks
# from the array outwards. Q1's bases reach na_sense alone, so the sense line carries
# base current only and na's feed drop stays out of what the amplifier sees.
CHANNEL_A = ["n3", "na_sense", "na", "n2", "nb_sense", "feed", "jumper"]  # feed: nb and r2
CHANNEL_B = ["n3", "b3"]
TRACK = 1.0
TRACK_GAP = 0.6

# Ground return: every emitter rail runs from the left strap to the right one, and the
# right strap returns over a Metal4 bar to the left strap's top, the core's one VSS point.
RAIL = 1.0
STRAP = 3.0
BAR = 4.0
EDGE_GAP = 2.5   # array or row edge to the strap centre, less half a strap

# Risers to the pins, beyond the straps, outward in this order
LEFT_RISERS = ["na_sense", "na", "r2"]
RIGHT_RISERS = ["nb", "nb_sense"]
RISER = 1.0
WIDE_RISER = {"r2": 3.0}  # leg 3's current, in series with R2
RISER_PITCH = 2.5

# Resistor wiring
JOINT = 0.8        # Metal1 joint height beyond the head
TRACK_NEAR = 0.9   # head to the jumper track of the short chain
TRACK_FAR = 2.0    # head to the jumper track of the long chain
JUMPER = 0.5
RISE = 0.6         # Metal1 from a head to its jumper track
LEG = 2.0          # Metal1 from a head on R1's or R2's leg current path

TIE_WIDTH = 1.0
PSD_MARGIN = 0.2  # npnG2.c asks this much where a tie joins an npn ring
PIN = 2.0
VSS_PIN = 4.0

block = kit.Block("gamlow_core")
npn = block.fixed("npn13G2")
core_cell = block.pcell("rppd", "rppd_w2_l34p07", w=CORE_SEGMENT["w"], l=CORE_SEGMENT["l"], b=0)
divider_cell = block.pcell("rppd", "rppd_w1_l99p1", w=DIVIDER_SEGMENT["w"], l=DIVIDER_SEGMENT["l"], b=0)


def wire(layer, x1, y1, x2, y2, width):
    """A horizontal or vertical wire between two centre points."""
    half = width / 2
    block.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(bottom, top, x, y, columns=1, rows=2):
    """A via stack with at least two cuts, padded on every metal for the area rules."""
    block.via(bottom, top, x, y, columns, rows)
    first, last = kit.METALS.index(bottom), kit.METALS.index(top)
    half_x = 0.2 + (columns - 1) * 0.205
    half_y = 0.2 + (rows - 1) * 0.205
    for metal in kit.METALS[first:last + 1]:
        block.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)


def from_head(x, head_y, level, width):
    """Metal1 from a resistor head out to level, ending at the head's inner edge so
    that no metal lies over the body."""
    outward = 1 if level > head_y else -1
    block.rect("Metal1", x - width / 2, head_y - outward * 0.15, x + width / 2, level + outward * width / 2)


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


def tracks(names, start, direction):
    """Centre y of each track, from start outwards (direction +1 up, -1 down)."""
    levels, edge = {}, start
    for name in names:
        levels[name] = edge + direction * TRACK / 2
        edge += direction * (TRACK + TRACK_GAP)
    return levels, edge - direction * TRACK_GAP


# Placement, bottom up: divider row, channel B, array, channel A, core row, bar, pins
rows = len(ARRAY)
columns = len(ARRAY[0])
divider_y = HEAD + TRACK_FAR + JUMPER
divider_top = divider_y + DIVIDER_SEGMENT["length"] + HEAD
trunk_b, channel_b_top = tracks(CHANNEL_B[::-1], divider_top + TRACK_FAR + JUMPER + TRACK_GAP, 1)
ring_bottom_y = channel_b_top + TRACK_GAP + TIE_WIDTH / 2
array_x = 0.0
array_y = ring_bottom_y - RING_BOTTOM
ring_top_y = array_y + (rows - 1) * PITCH_Y + RING_TOP
trunk_a, channel_a_top = tracks(CHANNEL_A, ring_top_y + TIE_WIDTH / 2 + TRACK_GAP, 1)
core_y = channel_a_top + HEAD + 0.5
core_top = core_y + CORE_SEGMENT["length"] + HEAD
bar_y = core_top + TRACK_FAR + JUMPER + TRACK_GAP + BAR / 2
top_edge = bar_y + BAR / 2 + 1.0 + VSS_PIN

left = array_x - RING_X - TIE_WIDTH / 2 - PSD_MARGIN
right = array_x + (columns - 1) * PITCH_X + RING_X + TIE_WIDTH / 2 + PSD_MARGIN
array_middle = array_x + (columns - 1) * PITCH_X / 2


def row_left(pattern, size):
    return array_middle - ((len(pattern) - 1) * size["pitch"] + size["width"]) / 2


core_x = row_left(CORE_ROW, CORE_SEGMENT)
divider_x = row_left(DIVIDER_ROW, DIVIDER_SEGMENT)
divider_right = divider_x + (len(DIVIDER_ROW) - 1) * DIVIDER_SEGMENT["pitch"] + DIVIDER_SEGMENT["width"]
rb_line_x = right + 1.0
strap_left = min(left, core_x - 0.7) - EDGE_GAP - STRAP / 2
strap_right = max(rb_line_x + 0.5, core_x + (len(CORE_ROW) - 1) * CORE_SEGMENT["pitch"]
                  + CORE_SEGMENT["width"] + 0.7) + EDGE_GAP + STRAP / 2
riser_x = {net: strap_left - STRAP / 2 - 2.0 - index * RISER_PITCH - (WIDE_RISER.get(net, RISER) - RISER) / 2
           for index, net in enumerate(LEFT_RISERS)}
riser_x.update({net: strap_right + STRAP / 2 + 2.0 + index * RISER_PITCH
                for index, net in enumerate(RIGHT_RISERS)})
ring_line_x = left - 1.0


def centre(row, column):
    return array_x + column * PITCH_X, array_y + row * PITCH_Y


# Bipolar array
lines = {}  # (column, slot) -> net and the y of every via on it
for index, text in enumerate(ARRAY):
    row = rows - 1 - index
    for column, kind in enumerate(text):
        x, y = centre(row, column)
        block.place(npn, x, y)
        if kind == "D":
            # Collector and base out to the first slot as on a Q2, and down to the
            # emitter rail there, so that no strap crosses the dummy's emitter.
            slot = x + SLOTS[0]
            for strip_y in (COLLECTOR_Y, BASE_Y):
                block.rect("Metal1", slot - 0.2, y + strip_y - 0.12, x, y + strip_y + 0.12)
                via("Metal1", "Metal2", slot, y + strip_y)
            wire("Metal2", slot, y + BASE_Y, slot, y + COLLECTOR_Y, 0.4)
            continue
        for (net, slot), strip_y in zip(TERMINALS[kind], (COLLECTOR_Y, BASE_Y)):
            reach = x + slot + (0.2 if slot > 0 else -0.2)
            block.rect("Metal1", min(x, reach), y + strip_y - 0.12, max(x, reach), y + strip_y + 0.12)
            via("Metal1", "Metal3", x + slot, y + strip_y)
            entry = lines.setdefault((column, slot), [net, []])
            if entry[0] != net:
                raise SystemExit(f"column {column}: slot {slot} holds {entry[0]} and {net}")
            entry[1].append(y + strip_y)

# Column lines: the same four over the whole array, each connected one on to its trunks
taps = {}  # (channel, net) -> x of every connection on that trunk
trunks = {"A": trunk_a, "B": trunk_b}
line_bottom, line_top = ring_bottom_y - TIE_WIDTH / 2, ring_top_y + TIE_WIDTH / 2
for column in range(columns):
    for slot in SLOTS:
        x = array_x + column * PITCH_X + slot
        ends = [line_bottom, line_top]
        if (column, slot) in lines:
            net = lines[(column, slot)][0]
            for channel, levels in trunks.items():
                if net in levels:
                    via("Metal2", "Metal3", x, levels[net])
                    taps.setdefault((channel, net), []).append(x)
                    ends.append(levels[net])
        wire("Metal3", x, min(ends), x, max(ends), LINE)

# Emitter rails from strap to strap, with via arrays at both ends
for row in range(rows):
    _, y = centre(row, 0)
    block.rect("Metal2", strap_left - STRAP / 2, y - RAIL / 2, strap_right + STRAP / 2, y + RAIL / 2)
    for x in (strap_left, strap_right):
        via("Metal2", "Metal3", x, y, 5, 2)
_, first_rail = centre(0, 0)
for x in (strap_left, strap_right):
    block.rect("Metal3", x - STRAP / 2, first_rail - RAIL / 2, x + STRAP / 2, bar_y)
    via("Metal3", "Metal4", x, bar_y, 5, 7)
block.rect("Metal4", strap_left - STRAP / 2, bar_y - BAR / 2, strap_right + STRAP / 2, bar_y + BAR / 2)

# Substrate ties: a ring around the array and a band on every shared ring between rows
tie(left, ring_bottom_y - TIE_WIDTH / 2, right, ring_bottom_y + TIE_WIDTH / 2)
tie(left, ring_top_y - TIE_WIDTH / 2, right, ring_top_y + TIE_WIDTH / 2)
tie(left, ring_bottom_y - TIE_WIDTH / 2, left + TIE_WIDTH, ring_top_y + TIE_WIDTH / 2, inset=TIE_WIDTH)
tie(right - TIE_WIDTH, ring_bottom_y - TIE_WIDTH / 2, right, ring_top_y + TIE_WIDTH / 2, inset=TIE_WIDTH)
for row in range(rows - 1):
    _, y = centre(row, 0)
    tie(left, y + RING_TOP - TIE_WIDTH / 2, right, y + RING_TOP + TIE_WIDTH / 2, inset=TIE_WIDTH)

# The ring's own line to the VSS point, outside every row
wire("Metal1", left, ring_top_y, ring_line_x, ring_top_y, 0.6)
wire("Metal1", ring_line_x, ring_top_y, ring_line_x, bar_y, 0.6)
wire("Metal1", ring_line_x, bar_y, strap_left, bar_y, 0.6)
via("Metal1", "Metal3", strap_left, bar_y, 2, 2)


# Resistor rows
def draw_row(pattern, cell, size, row_x, row_y, chains, start_side):
    """Place one row and join each chain head to head. chains maps a letter to its
    positions in series order and the distance of its jumper track from the heads;
    every chain starts and ends on start_side. Returns the head centres."""
    pitch, width, length = size["pitch"], size["width"], size["length"]
    heads = {}
    for position in range(len(pattern)):
        x = row_x + position * pitch
        block.place(cell, x, row_y)
        heads[position] = {"bottom": (x + width / 2, row_y - HEAD), "top": (x + width / 2, row_y + length + HEAD)}
    outward = {"bottom": -1, "top": 1}
    other = {"bottom": "top", "top": "bottom"}

    # series joints: wide Metal1 between neighbours, a Metal2 jumper over anything between
    for positions, track in chains.values():
        side = other[start_side]
        for first, second in zip(positions, positions[1:]):
            (x1, y), (x2, _) = heads[first][side], heads[second][side]
            if abs(first - second) == 1:
                away = y + outward[side] * JOINT
                block.rect("Metal1", min(x1, x2) - width / 2 + 0.02, min(y, away) - 0.15,
                           max(x1, x2) + width / 2 - 0.02, max(y, away) + 0.15)
            else:
                track_y = y + outward[side] * track
                for x in (x1, x2):
                    from_head(x, y, track_y, RISE)
                    via("Metal1", "Metal2", x, track_y)
                wire("Metal2", x1, track_y, x2, track_y, JUMPER)
            side = other[side]

    # dummy heads strapped together outside the row
    for position in (0, len(pattern) - 1):
        (x, y_low), (_, y_high) = heads[position]["bottom"], heads[position]["top"]
        strap = x - width / 2 - 0.55 if position == 0 else x + width / 2 + 0.55
        for y in (y_low, y_high):
            wire("Metal1", strap, y, x, y, 0.3)
        wire("Metal1", strap, y_low, strap, y_high, 0.3)
    return heads


def chain(pattern, letter):
    return [position for position, kind in enumerate(pattern) if kind == letter]


def down_to(x, y, level, width=TRACK, columns=2):
    """Metal1 from a head to a Metal2 track, with a via array on the track."""
    from_head(x, y, level, width)
    via("Metal1", "Metal2", x, level, columns, 2)


# R1 and R2 above the array, ends at the bottom heads; a jumper joins R2's halves
r1 = chain(CORE_ROW, "1")        # nb on the left, n2 on the right
r2 = chain(CORE_ROW, "2")        # r2 on the left, n3 on the right
r2_left, r2_right = r2[:len(r2) // 2], r2[len(r2) // 2:]
core = draw_row(CORE_ROW, core_cell, CORE_SEGMENT, core_x, core_y,
                {"1": (r1, TRACK_NEAR), "L": (r2_left, TRACK_FAR), "R": (r2_right, TRACK_FAR)}, "bottom")
(x1, y), (x2, _) = core[r2_left[-1]]["bottom"], core[r2_right[0]]["bottom"]
for x in (x1, x2):
    down_to(x, y, trunk_a["jumper"], width=LEG, columns=4)
wire("Metal2", x1, trunk_a["jumper"], x2, trunk_a["jumper"], TRACK)

# R1's head: the feed on the head's left part, the sense on its own line from the right
head_x, head_y = core[r1[0]]["bottom"]
feed_x = head_x - CORE_SEGMENT["width"] / 2 + 0.52
sense_x = head_x + CORE_SEGMENT["width"] / 2 - 0.27
down_to(feed_x, head_y, trunk_a["feed"])
down_to(sense_x, head_y, trunk_a["nb_sense"], width=0.5, columns=1)
wire("Metal2", feed_x, trunk_a["feed"], riser_x["nb"], trunk_a["feed"], TRACK)
wire("Metal2", sense_x, trunk_a["nb_sense"], riser_x["nb_sense"], trunk_a["nb_sense"], TRACK)

x, y = core[r1[-1]]["bottom"]
down_to(x, y, trunk_a["n2"], width=LEG, columns=4)
taps.setdefault(("A", "n2"), []).append(x)
x, y = core[r2[0]]["bottom"]
down_to(x, y, trunk_a["feed"], width=LEG, columns=4)
wire("Metal2", x, trunk_a["feed"], riser_x["r2"], trunk_a["feed"], TRACK)
x, y = core[r2[-1]]["bottom"]
down_to(x, y, trunk_a["n3"], width=LEG, columns=4)
taps.setdefault(("A", "n3"), []).append(x)
for position in (0, len(CORE_ROW) - 1):
    x, y = core[position]["bottom"]
    wire("Metal1", x, y, x, ring_top_y, 0.3)

# Ra and Rb below the array, ends at the top heads
ra = chain(DIVIDER_ROW, "a")[::-1]  # n3 on the right, b3 on the left
rb = chain(DIVIDER_ROW, "b")        # b3 on the left, the foot on the right
divider = draw_row(DIVIDER_ROW, divider_cell, DIVIDER_SEGMENT, divider_x, divider_y,
                   {"a": (ra, TRACK_NEAR), "b": (rb, TRACK_FAR)}, "top")
for position, net in ((ra[0], "n3"), (ra[-1], "b3"), (rb[0], "b3")):
    x, y = divider[position]["top"]
    down_to(x, y, trunk_b[net], width=RISE, columns=1)
    taps.setdefault(("B", net), []).append(x)

# Rb's foot on Q3's emitter rail, beside the array; the right dummy shares it
x, y = divider[rb[-1]]["top"]
dummy_x, _ = divider[len(DIVIDER_ROW) - 1]["top"]
wire("Metal1", x, y, dummy_x, y, 0.3)
foot_y = y + TRACK_NEAR
from_head(x, y, foot_y, RISE)
via("Metal1", "Metal3", x, foot_y)
wire("Metal3", x, foot_y, rb_line_x, foot_y, 0.5)
_, rail_y = centre(Q3_RAIL, 0)
wire("Metal3", rb_line_x, foot_y, rb_line_x, rail_y, 0.5)
via("Metal2", "Metal3", rb_line_x, rail_y)

# The left dummy on the ring
x, y = divider[0]["top"]
wire("Metal1", x, y, x, ring_bottom_y, 0.3)
wire("Metal1", x, ring_bottom_y, left + TIE_WIDTH / 2, ring_bottom_y, 0.3)

# Trunks
for (channel, net), xs in taps.items():
    y = trunks[channel][net]
    wire("Metal2", min(xs), y, max(xs), y, TRACK)

# na: the feed trunk and the sense trunk run out to their risers; the sense riser
# joins the feed trunk on its way up, so the two meet outside the array.
for net in ("na", "na_sense"):
    wire("Metal2", riser_x[net], trunk_a[net], min(taps[("A", net)]), trunk_a[net], TRACK)
via("Metal2", "Metal3", riser_x["na_sense"], trunk_a["na"])

# Risers and pins along the top edge; na and nb have a feed pin and a sense pin each
starts = {"na": trunk_a["na"], "na_sense": trunk_a["na_sense"], "r2": trunk_a["feed"],
          "nb": trunk_a["feed"], "nb_sense": trunk_a["nb_sense"]}
for net, x in riser_x.items():
    y = starts[net]
    width = WIDE_RISER.get(net, RISER)
    via("Metal2", "Metal3", x, y, 2 * int(width), 2)
    wire("Metal3", x, y, x, top_edge - PIN / 2, width)
    block.pin("Metal3", net.replace("_sense", ""), x - PIN / 2, top_edge - PIN, x + PIN / 2, top_edge)
block.pin("Metal3", "vss", strap_left - VSS_PIN / 2, top_edge - VSS_PIN, strap_left + VSS_PIN / 2, top_edge)
block.rect("Metal3", strap_left - STRAP / 2, bar_y, strap_left + STRAP / 2, top_edge - VSS_PIN)

# No fill over the whole core
x1, y1, x2, y2 = block.bbox(block.top)
block.nofill(x1, y1, x2, y2)

if __name__ == "__main__":
    print(block.write(), "bbox", block.bbox(block.top))
