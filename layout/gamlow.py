"""Top cell gamlow: trim, core and mirror side by side above the amplifier, wired over a channel between them."""

from collections import defaultdict

import pya

from kit import GDS_DIR, LABEL_PURPOSE, LAYERS, PIN_PURPOSE, Block

# Block port to top-level net, as in cells/gamlow.sp. The core has two pins for na
# and for nb, the feed and, to its right, the sense; the amplifier and the start-up
# take the sense lines, so no leg current flows between the core and their inputs.
NETS = {
    "gamlow_core": {"na": ("na", "na_sense"), "nb": ("nb", "nb_sense"), "r2": "r2", "vss": "VSS"},
    "gamlow_mirror": {"vdd": "VDD", "gate": "gate", "casc": "casc", "na": "na", "nb": "nb",
                      "top": "rtop"},
    "gamlow_amp": {"vdd": "VDD", "vss": "VSS", "inp": "nb_sense", "inn": "na_sense", "out": "gate",
                   "casc": "casc", "nbias": "nbias", "en": "on", "en_b": "off",
                   "in_straight": "in_straight", "in_cross": "in_cross", "out_straight": "out_straight",
                   "out_cross": "out_cross"},
    "gamlow_startup": {"vdd": "VDD", "vss": "VSS", "gate": "gate", "na": "na_sense", "en": "on",
                       "nbias": "nbias"},
    "gamlow_enable": {"vdd": "VDD", "vss": "VSS", "en_pin": "EN", "en": "on", "en_b": "off",
                      "gate": "gate", "vref": "VREF"},
    "gamlow_trim": {"vdd": "VDD", "vss": "VSS", "trim5": "TRIM5", "trim4": "TRIM4", "trim3": "TRIM3",
                    "trim2": "TRIM2", "trim1": "TRIM1", "trim0": "TRIM0", "top": "rtop", "bottom": "r2",
                    "vref": "VREF"},
    "gamlow_clock": {"vdd": "VDD", "vss": "VSS", "clk": "CLK", "chop": "CHOP", "en": "on",
                     "in_straight": "in_straight", "in_cross": "in_cross", "out_straight": "out_straight",
                     "out_cross": "out_cross"},
}

# Orientation of each block as a KLayout transformation code (rotation, mirror).
# The core and the start-up are flipped so that their pins face down into the
# channel; the mirror and the trim string stand on end with their pins on a side.
ORIENTATION = {
    "gamlow_core": (0, True),      # pins down
    "gamlow_startup": (0, True),   # pins down
    "gamlow_mirror": (1, False),   # pins to the left
    "gamlow_trim": (1, False),     # pins to the left, the string's bottom end at the bottom
    "gamlow_amp": (2, True),       # pins up, flipped left to right
    "gamlow_enable": (0, False),   # pins up
    "gamlow_clock": (0, False),    # pins up
}

# Channel tracks on Metal4, top down. The leg nets sit nearest the upper row, a
# wide VSS separates them from the sense lines, and a wide VDD keeps the
# digital nets at the bottom away from gate, casc and VREF. The clock's pins
# and phase lines take the lowest rows, below nbias, each left of its partner.
TRACKS = ["rtop", "na", ("r2", "nb"), "VSS", "na_sense", "nb_sense", "gate", "casc", "VREF", "VDD",
          "on", "off", ("EN", "nbias"), ("CHOP", "in_straight"), ("CLK", "in_cross"), "out_straight",
          "out_cross"]  # a tuple shares one row, left to right
WIDE = {"VSS": 6.0, "VDD": 4.0, "r2": 4.0}
TRACK_WIDTH = 1.0
TRACK_SPACE = 1.0
CHANNEL_MARGIN = 1.0
RISER_WIDTH = 1.0
ROUTE_WIDTH = {"r2": 2.0}  # leg 3's current, in series with R2
SUPPLY_RISER = 2.0
CORE_RETURN = 4.0  # the core's whole ground current
VIA_PITCH = 0.41

# Floorplan
EDGE = 2.0           # port pads along the left edge
DROP_PITCH = 2.5
DROP_GAP = 3.5       # block edge to its first drop
ROW_GAP = 1.5        # channel to the blocks on either side
BLOCK_GAP = 5.0
STARTUP_GAP = 3.0    # start-up below the mirror
ENABLE_INSET = (2.0, 0.0)  # enable in the amplifier's free upper-left corner, from that corner
CLOCK_GAP = 4.0      # enable to the clock cell, which sits in a row of its own above the amplifier

# Side pins drop to the channel in this order, outward from the block
DROPS = {
    "gamlow_trim": ["r2", "rtop", "VREF", "VDD", "VSS"],
    "gamlow_mirror": ["na", "nb", "rtop", "casc", "gate", "VDD"],
}
RISER_SPACE = 0.3
SLIDE = 2.0  # how far the start-up and the amplifier may move right to clear a clash

PORTS = ["VDD", "VSS", "EN", "VREF", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "CHOP", "CLK"]
STUB_PORTS = {"VREF", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"}
PAD = 2.0


def read_block(top, name):
    """Copy a block's GDS into the top layout; returns the cell and its Metal3 pins by
    port, left to right in the block's own frame."""
    source = pya.Layout()
    source.read(str(GDS_DIR / f"{name}.gds"))
    cell = source.cell(name)
    if cell is None:
        raise SystemExit(f"{name}.gds has no cell {name}")

    label = source.layer(LAYERS["Metal3"][0], LABEL_PURPOSE)
    pin = source.layer(LAYERS["Metal3"][0], PIN_PURPOSE)
    pins = {}
    for text in cell.shapes(label).each():
        if not text.is_text():
            continue
        point = pya.Point(text.text_trans.disp.x, text.text_trans.disp.y)
        boxes = [shape.bbox() for shape in cell.shapes(pin).each() if shape.bbox().contains(point)]
        if not boxes:
            raise SystemExit(f"{name}: label {text.text_string} lies on no Metal3 pin")
        pins.setdefault(text.text_string, []).append(boxes[0])
    for port, net in NETS[name].items():
        count = len(net) if isinstance(net, tuple) else 1
        if len(pins.get(port, [])) != count:
            raise SystemExit(f"{name}: {len(pins.get(port, []))} pins for {port}, expected {count}")
        pins[port].sort(key=lambda box: box.left)

    # Only the top's own ports are labelled in the flat reference. Other pin
    # shapes stay, because the DRC deck finds the npn13G2 by its emitter pin.
    for index in source.layer_indexes():
        if source.get_info(index).datatype == LABEL_PURPOSE:
            source.clear_layer(index)
    source.clear_layer(pin)

    copy = top.layout.create_cell(name)
    copy.copy_tree(cell)
    return copy, pins


class Placed:
    """A block in its orientation, with its pins in the top's coordinates (um)."""

    def __init__(self, top, name):
        self.name = name
        self.cell, self.block_pins = read_block(top, name)
        rotation, mirror = ORIENTATION[name]
        self.orient = pya.Trans(rotation, mirror, 0, 0)
        box = self.cell.bbox().transformed(self.orient)
        self.width, self.height = box.width() / 1000, box.height() / 1000
        self._corner = box.left, box.bottom
        self.outward = self.orient * pya.Vector(0, 1000)  # the side that every pin faces
        self.left = self.bottom = None

    def place(self, left, bottom):
        self.left, self.bottom = left, bottom
        dx = round(left * 1000) - self._corner[0]
        dy = round(bottom * 1000) - self._corner[1]
        trans = self.trans = pya.Trans(self.orient.rot, self.orient.is_mirror(), dx, dy)
        self.pins = []  # (net, centre x, centre y, width across the facing side)
        for port, nets in NETS[self.name].items():
            nets = nets if isinstance(nets, tuple) else (nets,)
            for net, box in zip(nets, self.block_pins[port]):
                placed = box.transformed(trans)
                across = placed.width() if self.outward.x == 0 else placed.height()
                self.pins.append((net, placed.center().x / 1000, placed.center().y / 1000, across / 1000))

    def insert(self, top):
        top.top.insert(pya.CellInstArray(self.cell.cell_index(), self.trans))

    @property
    def right(self):
        return self.left + self.width

    @property
    def top(self):
        return self.bottom + self.height


def via_array(top, bottom_metal, top_metal, x, y, width, height):
    """A via stack with as many cuts as fit in width x height, at least two by two."""
    columns = max(2, int((width - 0.39) / VIA_PITCH) + 1)
    rows = max(2, int((height - 0.39) / VIA_PITCH) + 1)
    top.via(bottom_metal, top_metal, x, y, columns, rows)


def wire(top, layer, x1, y1, x2, y2, width):
    half = width / 2
    top.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def riser_width(block, net):
    if block.name == "gamlow_core" and net == "VSS":
        return CORE_RETURN
    return SUPPLY_RISER if net in ("VDD", "VSS") else ROUTE_WIDTH.get(net, RISER_WIDTH)


def side_drops(block):
    """Direction and edge of a block whose pins face a side, and the x of each net's drop."""
    direction = 1 if block.outward.x > 0 else -1
    edge = block.right if direction > 0 else block.left
    drops = {net: edge + direction * (DROP_GAP + index * DROP_PITCH)
             for index, net in enumerate(DROPS[block.name])}
    return direction, edge, drops


def first_clash(blocks, track_y):
    """The first two nets whose Metal3 risers would meet, or None."""
    spans = []
    for block in blocks.values():
        if block.name in DROPS:
            _, _, drops = side_drops(block)
            for net, _, y, _ in block.pins:
                if net in drops:
                    spans.append((net, drops[net], ROUTE_WIDTH.get(net, 1.0), y))
        else:
            for net, x, y, _ in block.pins:
                spans.append((net, x, riser_width(block, net), y))
    for index, (net, x, width, y) in enumerate(spans):
        low, high = sorted((y, track_y[net]))
        for other, x2, width2, y2 in spans[index + 1:]:
            low2, high2 = sorted((y2, track_y[other]))
            apart = abs(x - x2) - (width + width2) / 2
            if other != net and apart < RISER_SPACE and low < high2 + 1.0 and low2 < high + 1.0:
                return net, other, x, x2
    return None


def main():
    top = Block("gamlow")
    blocks = {name: Placed(top, name) for name in NETS}
    core, mirror, trim = blocks["gamlow_core"], blocks["gamlow_mirror"], blocks["gamlow_trim"]
    amp, startup, enable = blocks["gamlow_amp"], blocks["gamlow_startup"], blocks["gamlow_enable"]
    clock = blocks["gamlow_clock"]

    # Channel tracks from y = 0 down
    track_y, width_of = {}, {}
    y = -CHANNEL_MARGIN
    for row in TRACKS:
        nets = row if isinstance(row, tuple) else (row,)
        height = max(WIDE.get(net, TRACK_WIDTH) for net in nets)
        for net in nets:
            track_y[net], width_of[net] = y - height / 2, WIDE.get(net, TRACK_WIDTH)
        y -= height + TRACK_SPACE
    channel_bottom = y + TRACK_SPACE - CHANNEL_MARGIN
    row_bottom = ROW_GAP

    # Upper row, left to right: drops and trim, core, drops and mirror over the start-up
    trim_left = EDGE + DROP_GAP + len(DROPS["gamlow_trim"]) * DROP_PITCH + DROP_GAP
    trim.place(trim_left, row_bottom)
    core.place(trim.right + BLOCK_GAP, row_bottom)
    mirror_left = core.right + DROP_GAP + len(DROPS["gamlow_mirror"]) * DROP_PITCH + DROP_GAP
    mirror.place(mirror_left, row_bottom + startup.height + STARTUP_GAP)

    # The start-up slides under the mirror, and if need be the amplifier to the
    # right, until none of the start-up's risers meets one of the amplifier's,
    # which come up the same stretch of channel
    def arrange():
        clock_bottom = channel_bottom - ROW_GAP - clock.height
        for amp_step in range(int(SLIDE / 0.25) + 1):
            amp.place(amp_step * 0.25, clock_bottom - ROW_GAP - amp.height)
            enable.place(amp.left + ENABLE_INSET[0], amp.top - ENABLE_INSET[1] - enable.height)
            clock.place(enable.right + CLOCK_GAP, clock_bottom)
            for step in range(int((mirror.width - startup.width + SLIDE) / 0.1) + 1):
                startup.place(mirror_left + step * 0.1, row_bottom)
                clash = first_clash(blocks, track_y)
                if clash is None:
                    return
        raise SystemExit(f"no arrangement of start-up and amplifier without a clash: {clash}")

    arrange()
    for block in blocks.values():
        block.insert(top)

    taps = defaultdict(list)
    drawn = defaultdict(list)  # net -> Metal3 riser boxes, checked again once drawn

    def riser(net, x, pin_y, width):
        box = top.rect("Metal3", x - width / 2, min(pin_y, track_y[net]), x + width / 2, max(pin_y, track_y[net]))
        drawn[net].append(box)
        via_array(top, "Metal3", "Metal4", x, track_y[net], width, width_of[net])
        taps[net].append(x)

    # Pins that face the channel rise or drop straight onto their tracks
    for block in (core, startup, amp, enable, clock):
        for net, x, y, across in block.pins:
            riser(net, x, y, riser_width(block, net))

    # Side pins: Metal3 out of the block, a Metal2 stub to the drop, Metal3 down the drop
    def side(block):
        direction, edge, drops = side_drops(block)
        for net, x, y, across in block.pins:
            width = ROUTE_WIDTH.get(net, 1.0)
            out = edge + direction * (0.5 + width / 2)
            if DROPS[block.name][0] == net:
                out = drops[net]  # nothing to cross: Metal3 all the way
            wire(top, "Metal3", x, y, out, y, width)
            if out != drops.get(net):
                via_array(top, "Metal2", "Metal3", out, y, width, width)
            ends = [out]
            if net in STUB_PORTS:
                ends.append(EDGE / 2)
            if net in drops:
                ends.append(drops[net])
                if out != drops[net]:
                    via_array(top, "Metal2", "Metal3", drops[net], y, width, width)
                riser(net, drops[net], y, width)
            if max(ends) > min(ends):
                wire(top, "Metal2", min(ends), y, max(ends), y, width)
            if net in STUB_PORTS:
                via_array(top, "Metal2", "Metal3", EDGE / 2, y, 1.0, 1.0)
                top.pin("Metal3", net, 0.0, y - PAD / 2, EDGE, y + PAD / 2)

    side(trim)
    side(mirror)

    # Ports on the left edge for the channel's supplies and EN
    for net in ("VSS", "VDD", "EN", "CHOP", "CLK"):
        width = width_of[net]
        via_array(top, "Metal3", "Metal4", EDGE / 2, track_y[net], EDGE, width)
        # the digital pads sit on neighbouring rows, so they are only as tall as their tracks
        height = width if net in ("EN", "CHOP", "CLK") else max(width, PAD)
        top.pin("Metal3", net, 0.0, track_y[net] - height / 2, EDGE, track_y[net] + height / 2)
        taps[net].append(EDGE / 2)

    for row in TRACKS:
        nets = row if isinstance(row, tuple) else (row,)
        end = None
        for net in nets:
            half = width_of[net] / 2
            left, right = min(taps[net]) - half, max(taps[net]) + half
            if end is not None and left < end + TRACK_SPACE:
                raise SystemExit(f"track {net} starts at {left:.2f}, before the row's last one ends at {end:.2f}")
            top.rect("Metal4", left, track_y[net] - half, right, track_y[net] + half)
            end = right

    # No two nets' risers may touch
    nets = list(drawn)
    for index, first in enumerate(nets):
        mine = pya.Region(drawn[first])
        for second in nets[index + 1:]:
            meet = mine & pya.Region(drawn[second]).sized(round(RISER_SPACE * 1000))
            if not meet.is_empty():
                raise SystemExit(f"Metal3 of {first} and {second} meet at {meet.bbox().to_dtype(0.001)}")

    print(top.write(), "bbox", top.bbox(top.top))


if __name__ == "__main__":
    main()
