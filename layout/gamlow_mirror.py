"""Gamlow cascoded PMOS mirror: a common-centroid row of 20/20 units over their source
resistors and under a row of cascodes."""

from kit import Block

NAME = "gamlow_mirror"

# Mirror row, left to right: A leg 1 (na), B leg 2 (nb), C leg 3 (top), D dummy.
# Legs 2 and 3 share the centre and leg 1 sits symmetrically about it.
ROW = "DAABCAAD"
LEGS = {"A": "na", "B": "nb", "C": "top"}

# Devices, as the pmosHV PCell draws them (W along y, L along x)
UNIT = {"w": 20.0, "l": 20.0}
RESISTOR = {"w": 1.0, "l": 12.0, "b": 14}  # rppd serpentine of 15 legs, heads at opposite ends
CASCODE = {"w": 20.0, "l": 1.0}
SIDE = 0.34    # Activ beyond the gate on each side
STRIP = 0.15   # source and drain contact column, from the Activ edge
ENDCAP = 0.18  # gate poly beyond the Activ

# Columns: an NWell tie strip on each side of every unit
TIE = 1.0
GAP = 0.8      # tie Activ to device Activ
MARGIN = 1.0   # NWell and ThickGateOx beyond the outer ties
PITCH = TIE + 2 * GAP + UNIT["l"] + 2 * SIDE

# Rows, bottom up
RAIL_BOTTOM, RAIL_HEIGHT = 1.0, 1.0
HEAD_BELOW = 0.61    # resistor PCell's extent below its body
RESISTOR_TOP = 14.92  # and its top above the body's lower end
HEAD_LOW = (-0.43, -0.13)
HEAD_HIGH = (14.44, 14.74)
RESISTOR_Y = RAIL_BOTTOM + RAIL_HEIGHT + 1.0 + HEAD_BELOW
UNIT_Y = RESISTOR_Y + RESISTOR_TOP + 1.5
JOG_Y = UNIT_Y + UNIT["w"] + 1.0
CASCODE_Y = UNIT_Y + UNIT["w"] + 2.0
CONTACT = 0.55  # gate contact centre beyond the Activ edge

# Wiring
TRACKS = ["casc", "na", "nb", "top"]
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
WIRE = 0.16
LEG_WIRE = 1.0
JOG = 0.26
NECK = 0.25    # half width of the poly neck up to a gate contact
SIGNAL_PIN = 2.0
SUPPLY_PIN = 4.0
STRAP = 2.0


def wire(block, layer, x1, y1, x2, y2, width=WIRE):
    """A horizontal or vertical wire between two centre points."""
    half = width / 2
    block.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def gate_contact(block, x, edge, direction, top):
    """A poly neck from the gate's end cap out to a contact, landing on Metal1 or Metal2."""
    y = edge + direction * CONTACT
    block.rect("GatPoly", x - NECK, edge, x + NECK, y + direction * 0.15)
    block.via("GatPoly", top, x, y)
    if top == "Metal2":
        block.rect("Metal1", x - 0.2, y - 0.15, x + 0.2, y + 0.15)  # M1.d area of the lone landing
    return y


def track(block, y, xs):
    """A Metal2 track under a set of via columns, at least 1 um long for M2.d."""
    left, right = min(xs) - 0.2, max(xs) + 0.2
    if right - left < 1.0:
        left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
    block.rect("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)


def main():
    block = Block(NAME)
    unit = block.pcell("pmosHV", "unit", w=f"{UNIT['w']}u", l=f"{UNIT['l']}u", ng=1)
    cascode = block.pcell("pmosHV", "cascode", w=f"{CASCODE['w']}u", l=f"{CASCODE['l']}u", ng=1)
    resistor = block.pcell("rppd", "resistor", w=f"{RESISTOR['w']}u", l=f"{RESISTOR['l']}u",
                           b=RESISTOR["b"])
    resistor_width = resistor.dbbox_per_layer(block.layer("GatPoly")).width()
    unit_width = UNIT["l"] + 2 * SIDE
    cascode_width = CASCODE["l"] + 2 * SIDE
    cascode_top = CASCODE_Y + CASCODE["w"]
    tie_length = cascode_top - RAIL_BOTTOM
    tie = block.pcell("ntap1", "tie", w=f"{TIE}u", l=f"{tie_length:.2f}u")

    right_edge = 2 * MARGIN + TIE + len(ROW) * PITCH
    middle = right_edge / 2
    gate_y = UNIT_Y - CONTACT
    track_y = {net: cascode_top + CONTACT + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    top = track_y[TRACKS[-1]] + TRACK_WIDTH / 2 + 1.0 + SIGNAL_PIN
    pin_x = {"gate": middle, "casc": middle - 6.0, "na": middle - 12.0, "nb": middle + 6.0, "top": middle + 12.0}
    reach = {net: [] for net in ["gate"] + TRACKS}

    # NWell ties, one strip between every pair of units and at both ends
    for column in range(len(ROW) + 1):
        block.place(tie, MARGIN + column * PITCH, RAIL_BOTTOM)

    # mirror units over their source resistors, and the cascodes
    for column, leg in enumerate(ROW):
        x = MARGIN + TIE + GAP + column * PITCH
        block.place(unit, x, UNIT_Y)
        source, drain = x + STRIP, x + unit_width - STRIP
        gate = x + unit_width / 2

        # resistor flipped left to right, its upper head under the unit's source
        block.place(resistor, x + resistor_width, RESISTOR_Y, 2, True)
        upper = x + 0.5
        lower = x + resistor_width - 0.5
        wire(block, "Metal1", lower, RAIL_BOTTOM + 0.5, lower, RESISTOR_Y + HEAD_LOW[1], LEG_WIRE)

        if leg == "D":
            # dummy unit on vdd through the tie strips either side
            left_tie = x - GAP - TIE / 2
            right_tie = x + unit_width + GAP + TIE / 2
            gate_contact(block, gate, UNIT_Y - ENDCAP, -1, "Metal1")
            wire(block, "Metal1", left_tie, gate_y, right_tie, gate_y, JOG)
            wire(block, "Metal1", source, gate_y, source, UNIT_Y)
            wire(block, "Metal1", drain, gate_y, drain, UNIT_Y)
            continue

        wire(block, "Metal1", upper, RESISTOR_Y + HEAD_HIGH[0], upper, UNIT_Y, LEG_WIRE)

        gate_contact(block, gate, UNIT_Y - ENDCAP, -1, "Metal2")
        reach["gate"].append(gate)

        # cascode centred over its unit, its source jogged over to the unit's drain
        cascode_x = x + (unit_width - cascode_width) / 2
        block.place(cascode, cascode_x, CASCODE_Y)
        cascode_source = cascode_x + STRIP
        cascode_drain = cascode_x + cascode_width - STRIP
        wire(block, "Metal1", drain, UNIT_Y + UNIT["w"], drain, JOG_Y)
        wire(block, "Metal1", cascode_source, JOG_Y, cascode_source, CASCODE_Y)
        wire(block, "Metal1", cascode_source, JOG_Y, drain, JOG_Y, JOG)

        casc_x = cascode_x + cascode_width / 2
        gate_contact(block, casc_x, cascode_top + ENDCAP, 1, "Metal2")
        reach["casc"].append(casc_x)

        output = LEGS[leg]
        wire(block, "Metal1", cascode_drain, cascode_top, cascode_drain, track_y[output])
        block.via("Metal1", "Metal2", cascode_drain, track_y[output])
        reach[output].append(cascode_drain)

    # gate track under the units, the others over the cascodes
    track(block, gate_y, reach["gate"] + [pin_x["gate"]])
    block.via("Metal2", "Metal3", pin_x["gate"], gate_y)
    for net in TRACKS:
        track(block, track_y[net], reach[net] + [pin_x[net]])
        block.via("Metal2", "Metal3", pin_x[net], track_y[net])

    # pins along the top edge
    for net, x in pin_x.items():
        block.pin("Metal3", net, x - SIGNAL_PIN / 2, top - SIGNAL_PIN, x + SIGNAL_PIN / 2, top)
        low = gate_y if net == "gate" else track_y[net]
        wire(block, "Metal3", x, low, x, top - SIGNAL_PIN, TRACK_WIDTH)

    # vdd rail, strap and pin
    strap_x = MARGIN + SUPPLY_PIN / 2
    block.rect("Metal1", MARGIN, RAIL_BOTTOM, right_edge - MARGIN, RAIL_BOTTOM + RAIL_HEIGHT)
    block.via("Metal1", "Metal3", strap_x, RAIL_BOTTOM + RAIL_HEIGHT / 2, 4, 2)
    block.rect("Metal3", strap_x - STRAP / 2, RAIL_BOTTOM, strap_x + STRAP / 2, top - SUPPLY_PIN)
    block.pin("Metal3", "vdd", MARGIN, top - SUPPLY_PIN, MARGIN + SUPPLY_PIN, top)

    # one NWell and one ThickGateOx over both rows and the gate contacts
    well_top = cascode_top + CONTACT + 0.15 + MARGIN
    block.rect("NWell", 0, 0, right_edge, well_top)
    block.rect("ThickGateOx", 0, 0, right_edge, well_top)
    block.nofill(0, 0, right_edge, well_top)

    print(block.write(), "bbox", block.bbox(block.top))


if __name__ == "__main__":
    main()
