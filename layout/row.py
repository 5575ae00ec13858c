"""A single row of HV devices under a band of signal tracks, for the small blocks."""

from kit import Block

RAILS = {"nmosHV": "vss", "pmosHV": "vdd"}

RAIL_BOTTOM, RAIL_HEIGHT = 0.3, 1.0
ROW_Y = 2.6
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
WIRE = 0.16
SUPPLY_PIN = 4.0
SIGNAL_PIN = 2.0
STRAP = 2.0

# Activ beyond the gate on each side, and the contact column inside it, as the PCells draw them
SIDE = 0.34
STRIP = 0.15


def draw_row(block, devices, pins, tracks):
    """Place the devices, tie their sources to the rails and their other terminals
    to one Metal2 track per net, then bring every net up to its Metal3 pin."""
    rail_top = RAIL_BOTTOM + RAIL_HEIGHT
    tallest = max(width for _, _, width, *_ in devices)
    reach = {net: [] for net in tracks}

    # devices and gate contacts
    for name, kind, width, length, x, source, gate, drain in devices:
        cell = block.pcell(kind, name, w=f"{width}u", l=f"{length}u", ng=1)
        block.place(cell, x, ROW_Y)
        left, right = x + STRIP, x + length + 2 * SIDE - STRIP
        middle = x + SIDE + length / 2
        neck = min(length, 0.5) / 2
        poly_y = ROW_Y + width + 0.55
        block.rect("GatPoly", middle - neck, ROW_Y + width, middle + neck, poly_y + 0.15)
        block.via("GatPoly", "Metal1", middle, poly_y)

        terminals = [(left, ROW_Y + width, source), (middle, poly_y, gate), (right, ROW_Y + width, drain)]
        for terminal_x, terminal_y, net in terminals:
            if net in RAILS.values():
                block.rect("Metal1", terminal_x - WIRE / 2, rail_top - 0.1, terminal_x + WIRE / 2, ROW_Y)
            else:
                reach[net].append((terminal_x, terminal_y))

    # signal tracks
    first_track = ROW_Y + tallest + 1.2
    track_y = {net: first_track + index * TRACK_PITCH for index, net in enumerate(tracks)}
    for net, points in reach.items():
        y = track_y[net]
        xs = [x for x, _ in points]
        if net in pins:
            xs.append(pins[net] + SIGNAL_PIN / 2)
            block.via("Metal2", "Metal3", xs[-1], y)
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if right - left < 1.0:
            left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
        block.rect("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        for x, y0 in points:
            block.rect("Metal1", x - WIRE / 2, y0, x + WIRE / 2, y)
            block.via("Metal1", "Metal2", x, y)

    # pins along the top edge
    top = first_track + len(tracks) * TRACK_PITCH + 1.0 + SIGNAL_PIN
    for net, x in pins.items():
        if net in RAILS.values():
            block.pin("Metal3", net, x, top - SUPPLY_PIN, x + SUPPLY_PIN, top)
        else:
            pin_x = x + SIGNAL_PIN / 2
            block.pin("Metal3", net, x, top - SIGNAL_PIN, x + SIGNAL_PIN, top)
            block.rect("Metal3", pin_x - TRACK_WIDTH / 2, track_y[net], pin_x + TRACK_WIDTH / 2, top - SIGNAL_PIN)
    return top


def draw_supplies(block, devices, pins, top):
    """Metal1 rails under each kind of device, with taps, and a Metal3 strap to each supply pin."""
    rail_middle = RAIL_BOTTOM + RAIL_HEIGHT / 2
    for kind, net in RAILS.items():
        spans = [(x, x + length + 2 * SIDE) for _, k, _, length, x, *_ in devices if k == kind]
        strap_x = pins[net] + SUPPLY_PIN / 2
        left = min([a for a, _ in spans] + [strap_x - STRAP / 2]) - 0.5
        right = max([b for _, b in spans] + [strap_x + STRAP / 2]) + 0.5
        block.rect("Metal1", left, RAIL_BOTTOM, right, RAIL_BOTTOM + RAIL_HEIGHT)
        block.rect("Metal3", strap_x - STRAP / 2, RAIL_BOTTOM, strap_x + STRAP / 2, top - SUPPLY_PIN)
        block.via("Metal1", "Metal3", strap_x, rail_middle, 4, 2)

        # a tap under every device
        tap_kind = "ptap1" if net == "vss" else "ntap1"
        size = 0.78 if net == "vss" else 1.0
        tap = block.pcell(tap_kind, f"{net}_tap", w=f"{size}u", l=f"{size}u")
        for a, b in spans:
            block.place(tap, (a + b) / 2 - size / 2, rail_middle - size / 2)

        if net == "vdd":
            block.rect("NWell", left, RAIL_BOTTOM - 0.3, right, ROW_Y + device_top(devices, kind))


def device_top(devices, kind):
    """Height above the row that covers every gate contact of one kind of device."""
    return max(width for _, k, width, *_ in devices if k == kind) + 1.1


def draw_oxide(block, devices):
    """One ThickGateOx area over each kind of device and its gate contacts."""
    for kind, margin in (("nmosHV", (0.27, 0.52)), ("pmosHV", (0.62, 0.62))):
        group = [(x, x + length + 2 * SIDE) for _, k, _, length, x, *_ in devices if k == kind]
        left = min(a for a, _ in group) - margin[0]
        right = max(b for _, b in group) + margin[0]
        block.rect("ThickGateOx", left, ROW_Y - margin[1], right, ROW_Y + device_top(devices, kind))


def build(name, devices, pins, tracks):
    """Draw one block from its device table and write its GDS."""
    block = Block(name)
    top = draw_row(block, devices, pins, tracks)
    draw_supplies(block, devices, pins, top)
    draw_oxide(block, devices)
    print(block.write(), "bbox", block.bbox(block.top))
