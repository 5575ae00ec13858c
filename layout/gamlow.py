"""Top cell gamlow: the six drawn blocks in one row, wired over a channel above them."""

from collections import defaultdict

import pya

from kit import GDS_DIR, LABEL_PURPOSE, LAYERS, PIN_PURPOSE, Block, um

# Left to right, so that na and nb stay short between core, mirror and amplifier
ROW = ["gamlow_core", "gamlow_mirror", "gamlow_amp", "gamlow_startup", "gamlow_enable", "gamlow_trim"]
BLOCK_GAP = 8.0

# Block port to top-level net, as in cells/gamlow.sp. The core has two pins for na
# and for nb, the feed and, to its right, the sense; the amplifier and the start-up
# take the sense lines, so no leg current flows between the core and their inputs.
NETS = {
    "gamlow_core": {"na": ("na", "na_sense"), "nb": ("nb", "nb_sense"), "r2": "r2", "vss": "VSS"},
    "gamlow_mirror": {"vdd": "VDD", "gate": "gate", "casc": "casc", "na": "na", "nb": "nb",
                      "top": "rtop"},
    "gamlow_amp": {"vdd": "VDD", "vss": "VSS", "inp": "nb_sense", "inn": "na_sense", "out": "gate",
                   "casc": "casc", "nbias": "nbias", "en": "on", "en_b": "off"},
    "gamlow_startup": {"vdd": "VDD", "vss": "VSS", "gate": "gate", "na": "na_sense", "en": "on",
                       "nbias": "nbias"},
    "gamlow_enable": {"vdd": "VDD", "vss": "VSS", "en_pin": "EN", "en": "on", "en_b": "off",
                      "gate": "gate", "vref": "VREF"},
    "gamlow_trim": {"vdd": "VDD", "vss": "VSS", "trim5": "TRIM5", "trim4": "TRIM4", "trim3": "TRIM3",
                    "trim2": "TRIM2", "trim1": "TRIM1", "trim0": "TRIM0", "top": "rtop", "bottom": "r2",
                    "vref": "VREF"},
}

# Channel tracks on Metal4, bottom up; supplies wide
TRACKS = ["VSS", "na", "na_sense", "nb", "nb_sense", "gate", "casc", "r2", "rtop", "VREF", "nbias",
          "on", "off", "EN", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VDD"]
WIDE = {"VDD": 4.0, "VSS": 4.0}
TRACK_WIDTH = 1.0
TRACK_SPACE = 2.0
CHANNEL_START = 4.0
RISER_WIDTH = 1.0
PORTS = ["VDD", "VSS", "EN", "VREF", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]


def read_block(top, name):
    """Copy a block's GDS into the top layout; returns the cell and its Metal3 pins by
    port, left to right."""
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


def main():
    top = Block("gamlow")
    taps = defaultdict(list)  # net -> x of each riser

    # Blocks, top edges on y = 0
    x = 0.0
    risers = []
    for name in ROW:
        cell, pins = read_block(top, name)
        box = cell.bbox()
        dx, dy = x - box.left / 1000, -box.top / 1000
        top.place(cell, dx, dy)
        for port, nets in NETS[name].items():
            for net, pin in zip(nets if isinstance(nets, tuple) else (nets,), pins[port]):
                centre = (pin.left + pin.right) / 2000 + dx
                risers.append((net, centre, pin.top / 1000 + dy))
                taps[net].append(centre)
        x += box.width() / 1000 + BLOCK_GAP

    # Channel tracks
    track_y = {}
    y = CHANNEL_START
    for net in TRACKS:
        width = WIDE.get(net, TRACK_WIDTH)
        track_y[net] = y + width / 2
        y += width + TRACK_SPACE
    channel_top = y

    for net, centre, pin_top in risers:
        top.rect("Metal3", centre - RISER_WIDTH / 2, pin_top - 1.0, centre + RISER_WIDTH / 2,
                 track_y[net] + 0.5)
        top.via("Metal3", "Metal4", centre, track_y[net], 2, 2)

    # Ports: a Metal3 riser from the track's left end up past the channel
    for index, net in enumerate(PORTS):
        port_x = -6.0 - 4.0 * index
        taps[net].append(port_x)
        top.rect("Metal3", port_x - RISER_WIDTH / 2, track_y[net] - 0.5, port_x + RISER_WIDTH / 2,
                 channel_top + 2.0)
        top.via("Metal3", "Metal4", port_x, track_y[net], 2, 2)
        top.pin("Metal3", net, port_x - 1.0, channel_top + 2.0, port_x + 1.0, channel_top + 4.0)

    for net in TRACKS:
        half = WIDE.get(net, TRACK_WIDTH) / 2
        top.rect("Metal4", min(taps[net]) - 1.0, track_y[net] - half, max(taps[net]) + 1.0,
                 track_y[net] + half)

    print(top.write(), "bbox", top.bbox(top.top))


if __name__ == "__main__":
    main()
