"""Layout of gamlow_trim: the tapped string, the tap-select tree above it and the bit buffers."""

import kit
import row

NAME = "gamlow_trim"
BITS = 6
SEGMENTS = 64

# Trim string: one row of equal segments with a dummy at each end
SEGMENT = {"w": 2.0, "l": 1.875}
PITCH = 3.0
HEAD = 0.28           # head contact centre beyond each end of the body
JOINT = {"top": 0.65, "bottom": -0.85}  # outer edge of a head-to-head joint from the head centre
STRING_X = 14.0       # left edge of the left dummy
STRING_Y = 1.5        # bottom of the segment bodies
RETURN_Y = -0.5       # bottom's line to its riser, under the first segments
RETURN_WIDTH = 2.0    # bottom's line and riser carry leg 3's current in series with R2
BOTTOM_RISER = 3.2

# Tree: one row of switches a level, its two bit lines above it
SWITCH = {"w": 1.0, "l": 0.5}
SIDE = 0.34           # Activ beyond the gate, as the PCell draws it
STRIP = 0.15          # contact column centre from the Activ edge
TIE_Y = 4.5           # substrate tie strip between string and tree
TAP_VIA_Y = 6.3
LEVEL_Y = 7.0         # bottom of the level-0 switches
LEVEL_PITCH = 4.2
GATE_Y = 1.55         # gate contact above the switch's Activ bottom
BUS_Y = (2.35, 3.05)  # complement and true bit line above the Activ bottom

# Bit buffers: one row of inverters above the tree, as the small blocks draw them
BUFFER_X = 14.0
BUFFER_PITCH = 3.0
PMOS_PITCH = 4.0      # ntap under each PMOS, kept apart for the buried-layer rules
JOG_X = 1.0           # first riser from a buffer output down to its bit line
JOG_PITCH = 0.8

WIRE = 0.3
PIN = 2.0

block = kit.Block(NAME)
resistor = block.pcell("rppd", "segment", w=f"{SEGMENT['w']}u", l=f"{SEGMENT['l']}u", b=0)
switch = block.pcell("nmosHV", "switch", w=f"{SWITCH['w']}u", l=f"{SWITCH['l']}u", ng=1)


def wire(layer, x1, y1, x2, y2, width=WIRE):
    half = width / 2
    block.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_m1_m3(x, y):
    block.via("Metal1", "Metal3", x, y)
    block.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)  # M2.d area of the lone landing


def tie(x1, y1, x2, y2):
    """A p+ substrate tie strip with a row of contacts, on vss."""
    block.rect("Activ", x1, y1, x2, y2)
    block.rect("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    middle = (y1 + y2) / 2
    count = int((x2 - x1 - 0.3) // 0.5) + 1
    first = (x1 + x2) / 2 - (count - 1) * 0.25
    for index in range(count):
        x = first + index * 0.5
        block.rect("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    block.rect("Metal1", x1 + 0.1, middle - 0.25, x2 - 0.1, middle + 0.25)


def gap_x(gap):
    """Centre of the gap between row positions gap and gap + 1 (position 0 is the left dummy)."""
    return STRING_X + gap * PITCH + SEGMENT["w"] + (PITCH - SEGMENT["w"]) / 2


# String
head_low = STRING_Y - HEAD
head_high = STRING_Y + SEGMENT["l"] + HEAD
positions = SEGMENTS + 2
for position in range(positions):
    block.place(resistor, STRING_X + position * PITCH, STRING_Y)


def head(segment, side):
    x = STRING_X + (segment + 1) * PITCH + SEGMENT["w"] / 2
    return x, head_low if side == "bottom" else head_high


# Segment s runs from tap s to tap s + 1, turning at alternate ends, so tap g
# (1 to 63) is the joint in gap g, at the top for odd g and the bottom for even g.
tap_point = {}
for gap in range(1, SEGMENTS):
    side = "top" if gap % 2 else "bottom"
    (x1, y), (x2, _) = head(gap - 1, side), head(gap, side)
    outward = JOINT[side]
    block.rect("Metal1", x1 - SEGMENT["w"] / 2 + 0.02, min(y - 0.15, y + outward),
               x2 + SEGMENT["w"] / 2 - 0.02, max(y + 0.15, y + outward))
    tap_point[gap] = (gap_x(gap), y)

# Tap 0 is the bottom port, the last segment's far end the top port
x, y = head(0, "bottom")
wire("Metal1", gap_x(0), y, x, y)
tap_point[0] = (gap_x(0), y)
top_x, top_y = head(SEGMENTS - 1, "bottom")
top_riser = gap_x(SEGMENTS)
block.rect("Metal1", top_x - SEGMENT["w"] / 2 + 0.02, top_y + JOINT["bottom"], top_riser + 0.2, top_y + 0.15)
block.via("Metal1", "Metal3", top_riser, top_y - 0.35, 1, 2)
block.rect("Metal2", top_riser - 0.25, top_y - 0.8, top_riser + 0.25, top_y + 0.1)  # M2.d area

# Substrate ties below and above the tree, joined at the left
tree_left = gap_x(0) - 4.0
tree_right = gap_x(SEGMENTS) + 3.5
last_level_y = LEVEL_Y + (BITS - 1) * LEVEL_PITCH
upper_tie_y = last_level_y + BUS_Y[1] + 1.6
tie(tree_left, TIE_Y, tree_right, TIE_Y + 0.6)
tie(tree_left, upper_tie_y, tree_right, upper_tie_y + 0.6)
link_x = tree_left + 0.4
wire("Metal1", link_x, TIE_Y + 0.3, link_x, upper_tie_y + 0.3)

# Dummies strapped outside the row and tied to the lower strip
for position, outward in ((0, -1), (positions - 1, 1)):
    x = STRING_X + position * PITCH + SEGMENT["w"] / 2
    strap = x + outward * (SEGMENT["w"] / 2 + 0.55)
    for y in (head_low, head_high):
        wire("Metal1", strap, y, x, y)
    wire("Metal1", strap, head_low, strap, TIE_Y + 0.3)

# Tap lines on Metal2 in the gaps, up to the level-0 sources
for gap in range(SEGMENTS):
    x, y = tap_point[gap]
    block.via("Metal1", "Metal2", x, y)
    wire("Metal2", x, y, x, TAP_VIA_Y)
    block.via("Metal1", "Metal2", x, TAP_VIA_Y)
    wire("Metal1", x, TAP_VIA_Y, x, LEVEL_Y + 0.5)

# Bottom leaves at the string's own end, on a short wide line to its riser left
# of the tree, joined to the first segment's head through a via array of its own
bottom_riser = gap_x(0) - 4.6
x, y = tap_point[0]
wire("Metal2", x, y, x, RETURN_Y)
x, y = head(0, "bottom")
wire("Metal2", x, RETURN_Y, bottom_riser, RETURN_Y, RETURN_WIDTH)
block.via("Metal2", "Metal3", bottom_riser, RETURN_Y, 6, 4)
block.rect("Metal1", x - SEGMENT["w"] / 2 + 0.02, RETURN_Y - 0.5, x + SEGMENT["w"] / 2 - 0.02, y + 0.15)
block.via("Metal1", "Metal2", x, RETURN_Y, 4, 4)

# Tree. Switch k of a level takes its source from input k and shares its drain
# with its pair partner; even switches sit on the complement line, odd ones on
# the true line. Each pair's drain joint rises to the next level.
sources = [gap_x(gap) for gap in range(SEGMENTS)]
bus_reach = {}  # (level, polarity) -> x of every gate on that line
for level in range(BITS):
    y = LEVEL_Y + level * LEVEL_PITCH
    outputs = []
    for pair in range(len(sources) // 2):
        joint = []
        for polarity, source in ((0, sources[2 * pair]), (1, sources[2 * pair + 1])):
            left = source - STRIP if polarity == 0 else source - (2 * SIDE + SWITCH["l"] - STRIP)
            block.place(switch, left, y)
            drain = left + 2 * SIDE + SWITCH["l"] - STRIP if polarity == 0 else left + STRIP
            gate = left + SIDE + SWITCH["l"] / 2
            block.rect("GatPoly", gate - 0.25, y + SWITCH["w"], gate + 0.25, y + GATE_Y + 0.15)
            block.via("GatPoly", "Metal1", gate, y + GATE_Y)
            bus = y + BUS_Y[polarity]
            wire("Metal1", gate, y + GATE_Y, gate, bus)
            block.via("Metal1", "Metal2", gate, bus)
            bus_reach.setdefault((level, polarity), []).append(gate)
            joint.append(drain)
        middle = (joint[0] + joint[1]) / 2
        wire("Metal1", joint[0], y + 0.5, joint[1], y + 0.5)
        rise = LEVEL_Y + (level + 1) * LEVEL_PITCH + 0.5 if level < BITS - 1 else upper_tie_y - 0.8
        wire("Metal1", middle, y + 0.5, middle, rise)
        outputs.append(middle)
    sources = outputs
vref_riser = sources[0]
via_m1_m3(vref_riser, upper_tie_y - 0.8)

block.rect("ThickGateOx", tree_left + 1.5, LEVEL_Y - 0.7, tree_right - 1.5, last_level_y + BUS_Y[1] + 0.5)

# Bit buffers: TRIM5 takes one inversion less than the other bits, so b5
# is its complement and 000000 selects tap 32
band_y = upper_tie_y + 1.4
row.RAIL_BOTTOM = band_y + 0.3
row.ROW_Y = band_y + 2.6
devices, tracks = [], [f"trim{bit}" for bit in range(BITS)]
for bit in range(BITS):
    first, second = (f"b{bit}", f"b{bit}_b") if bit == 5 else (f"b{bit}_b", f"b{bit}")
    tracks += [first, second]
    n = BUFFER_X + 2 * bit * BUFFER_PITCH
    p = BUFFER_X + (2 * BITS + 1.5) * BUFFER_PITCH + 2 * bit * PMOS_PITCH
    devices += [
        (f"n{bit}a", "nmosHV", 1.0, 0.5, n, "vss", f"trim{bit}", first),
        (f"n{bit}b", "nmosHV", 1.0, 0.5, n + BUFFER_PITCH, "vss", first, second),
        (f"p{bit}a", "pmosHV", 2.0, 0.5, p, "vdd", f"trim{bit}", first),
        (f"p{bit}b", "pmosHV", 2.0, 0.5, p + PMOS_PITCH, "vdd", first, second),
    ]
pins = {"vss": BUFFER_X}
for index, bit in enumerate(range(BITS - 1, -1, -1)):
    pins[f"trim{bit}"] = BUFFER_X + 6.0 + 3.0 * index
pins["vdd"] = devices[-1][4] + 3.0
top_edge = row.draw_row(block, devices, pins, tracks)
row.draw_supplies(block, devices, pins, top_edge)
row.draw_oxide(block, devices)

# One NWell rectangle over the PCells' own wells, so that the buried layer the
# rule deck derives from it has no narrow notch
pmos = [d[4] for d in devices if d[1] == "pmosHV"]
block.rect("NWell", min(pmos) - 1.0, band_y, max(pmos) + 2.2, row.ROW_Y + row.device_top(devices, "pmosHV"))

# Each bit line runs left to its own riser, which comes down from the buffer output's track
tallest = max(width for _, _, width, *_ in devices)
first_track = row.ROW_Y + tallest + 1.2
track_y = {net: first_track + index * row.TRACK_PITCH for index, net in enumerate(tracks)}
for level in range(BITS):
    for polarity, net in enumerate((f"b{level}_b", f"b{level}")):
        jog = JOG_X + (2 * level + polarity) * JOG_PITCH
        bus = LEVEL_Y + level * LEVEL_PITCH + BUS_Y[polarity]
        wire("Metal2", jog, bus, max(bus_reach[(level, polarity)]), bus)
        block.via("Metal2", "Metal3", jog, bus)
        terminals = [d[4] for d in devices if net in (d[5], d[6], d[7])]
        wire("Metal2", jog, track_y[net], min(terminals) + 1.5, track_y[net])
        block.via("Metal2", "Metal3", jog, track_y[net])
        wire("Metal3", jog, bus, jog, track_y[net])

# vss of the tree and the string from the buffer rail
wire("Metal1", link_x, upper_tie_y + 0.3, link_x, row.RAIL_BOTTOM + 0.5)
block.rect("Metal1", link_x - 0.15, row.RAIL_BOTTOM, BUFFER_X, row.RAIL_BOTTOM + row.RAIL_HEIGHT)

# Ports along the top edge
for port, x, y, width in (("vref", vref_riser, upper_tie_y - 0.8, WIRE), ("top", top_riser, top_y, 1.0),
                          ("bottom", bottom_riser, RETURN_Y, BOTTOM_RISER)):
    wire("Metal3", x, y, x, top_edge - PIN / 2, width)
    block.pin("Metal3", port, x - PIN / 2, top_edge - PIN, x + PIN / 2, top_edge)

if __name__ == "__main__":
    print(block.write(), "bbox", block.bbox(block.top))
