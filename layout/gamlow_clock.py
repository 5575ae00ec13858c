"""Gamlow chopper clock: an NMOS row and a PMOS row, each under its own band of tracks."""

from kit import Block
from row import SIDE, STRIP, WIRE, TRACK_PITCH, TRACK_WIDTH, SUPPLY_PIN, SIGNAL_PIN, STRAP, RAIL_HEIGHT

NAME = "gamlow_clock"

# name, kind, W, L, source, gate, drain, in the order of the netlist
NMOS = [
    ("cn1", 1.0, 4.0, "vss", "chop", "chop_b"),
    ("cn2", 0.3, 0.45, "vss", "chop_b", "chop_on"),
    ("gn1", 0.3, 0.45, "gx1", "en", "g"),
    ("gn2", 0.3, 0.45, "gx2", "chop_on", "gx1"),
    ("gn3", 0.3, 0.45, "vss", "clk", "gx2"),
    ("kn1", 0.3, 0.45, "vss", "g", "ck"),
    ("kn2", 0.3, 0.45, "vss", "ck", "ckb"),
    ("mn1", 0.3, 0.45, "m1", "ckb", "d"),
    ("mn2", 0.3, 0.45, "vss", "m1", "m2"),
    ("mn3", 0.3, 0.45, "mx1", "ck", "m1"),
    ("mn4", 0.3, 0.45, "vss", "m2", "mx1"),
    ("sn1", 0.3, 0.45, "s1", "ck", "m2"),
    ("sn5", 0.3, 0.45, "sx3", "ckb", "s1"),
    ("sn6", 0.3, 0.45, "vss", "s2", "sx3"),
    ("sn2", 0.3, 0.45, "sx1", "s1", "s2"),
    ("sn3", 0.3, 0.45, "sx2", "en", "sx1"),
    ("sn4", 0.3, 0.45, "vss", "chop_on", "sx2"),
    ("dn1", 0.3, 0.45, "vss", "s2", "d"),
    ("pn1", 0.3, 0.45, "vss", "d", "ns"),
    ("pn2", 0.3, 0.45, "vss", "cd", "ns"),
    ("on1", 0.6, 0.45, "vss", "ns", "nsb"),
    ("in1", 0.6, 0.45, "vss", "nsb", "in_straight"),
    ("sn7", 0.6, 0.45, "vss", "nsb", "out_straight"),
    ("qn1", 0.3, 0.45, "vss", "in_straight", "sd_b"),
    ("qn2", 0.3, 4.0, "vss", "sd_b", "sd"),
    ("rn1", 0.3, 0.45, "vss", "chop_b", "sd"),
    ("pn3", 0.3, 0.45, "vss", "s2", "nc"),
    ("pn4", 0.3, 0.45, "vss", "sd", "nc"),
    ("on2", 0.6, 0.45, "vss", "nc", "ncb"),
    ("in2", 0.6, 0.45, "vss", "ncb", "in_cross"),
    ("cn7", 0.6, 0.45, "vss", "ncb", "out_cross"),
    ("qn3", 0.3, 0.45, "vss", "in_cross", "cd_b"),
    ("qn4", 0.3, 4.0, "vss", "cd_b", "cd"),
]
PMOS = [
    ("cp1", 4.0, 2.0, "vdd", "chop", "chop_b"),
    ("cp2", 0.3, 0.45, "vdd", "chop_b", "chop_on"),
    ("gp2", 0.3, 0.45, "vdd", "en", "g"),
    ("gp3", 0.3, 0.45, "vdd", "chop_on", "g"),
    ("gp1", 0.3, 2.0, "vdd", "clk", "g"),
    ("kp1", 0.3, 0.45, "vdd", "g", "ck"),
    ("kp2", 0.3, 0.45, "vdd", "ck", "ckb"),
    ("mp1", 0.3, 0.45, "m1", "ck", "d"),
    ("mp2", 0.3, 0.45, "vdd", "m1", "m2"),
    ("mp3", 0.3, 0.45, "mx2", "ckb", "m1"),
    ("mp4", 0.3, 0.45, "vdd", "m2", "mx2"),
    ("sp1", 0.3, 0.45, "s1", "ckb", "m2"),
    ("sp5", 0.3, 0.45, "sx4", "ck", "s1"),
    ("sp6", 0.3, 0.45, "vdd", "s2", "sx4"),
    ("sp2", 0.3, 0.45, "vdd", "s1", "s2"),
    ("sp3", 0.3, 0.45, "vdd", "en", "s2"),
    ("sp4", 0.3, 0.45, "vdd", "chop_on", "s2"),
    ("dp1", 0.3, 0.45, "vdd", "s2", "d"),
    ("pp1", 0.6, 0.45, "vdd", "cd", "px1"),
    ("pp2", 0.6, 0.45, "px1", "d", "ns"),
    ("op1", 1.2, 0.45, "vdd", "ns", "nsb"),
    ("ip1", 1.2, 0.45, "vdd", "nsb", "in_straight"),
    ("sp7", 1.2, 0.45, "vdd", "nsb", "out_straight"),
    ("qp1", 0.3, 4.0, "vdd", "in_straight", "sd_b"),
    ("rp1", 0.3, 0.45, "vdd", "chop_b", "sdp"),
    ("qp2", 0.3, 0.45, "sdp", "sd_b", "sd"),
    ("pp3", 0.6, 0.45, "vdd", "sd", "px2"),
    ("pp4", 0.6, 0.45, "px2", "s2", "nc"),
    ("op2", 1.2, 0.45, "vdd", "nc", "ncb"),
    ("ip2", 1.2, 0.45, "vdd", "ncb", "in_cross"),
    ("cp7", 1.2, 0.45, "vdd", "ncb", "out_cross"),
    ("qp3", 0.3, 4.0, "vdd", "in_cross", "cd_b"),
    ("rp2", 0.3, 0.45, "vdd", "chop_b", "cdp"),
    ("qp4", 0.3, 0.45, "cdp", "cd_b", "cd"),
]
PINS = ["chop", "en", "clk", "in_straight", "out_cross", "out_straight", "in_cross"]
RAILS = ("vss", "vdd")

FIRST_X = 6.0        # clear of the vss strap at the left edge
ROW_GAP = 0.5        # Activ to Activ within a row
SPAN_SPACE = 0.8     # between two nets on one track
RISER_PITCH = 0.8    # Metal3 risers from the NMOS band to the PMOS band
PIN_PITCH = 3.0
GATE_REACH = 0.55    # gate contact above the Activ
BAND_MARGIN = 1.2    # from the tallest Activ of a row to its first track
TAP_PITCH = 4.0      # the buried layer under each ntap keeps 1.5 um from the next
PSD_REACH = 0.4      # pSD of the PMOS PCell beyond its Activ, top and bottom


def terminals(x, length):
    """x of the source, gate and drain risers of a device whose Activ starts at x."""
    return x + STRIP, x + SIDE + length / 2, x + length + 2 * SIDE - STRIP


def place(devices):
    """x of every device of one row, packed left to right."""
    placed, x = {}, FIRST_X
    for name, width, length, *_ in devices:
        placed[name] = x
        x += length + 2 * SIDE + ROW_GAP
    return placed


def reach(devices, xs):
    """x of every riser of a row, by net."""
    points = {}
    for name, width, length, *nets in devices:
        for riser_x, net in zip(terminals(xs[name], length), nets):
            if net not in RAILS:
                points.setdefault(net, []).append(riser_x)
    return points


def spread(wanted, pitch, taken=(), space=0.0):
    """x for every key of wanted, in the order of the wanted x, at least pitch apart
    and space clear of every x in taken."""
    result, last = {}, None
    for key in sorted(wanted, key=wanted.get):
        x = wanted[key] if last is None else max(wanted[key], last + pitch)
        while any(abs(x - other) < space for other in taken):
            x += 0.05
        result[key] = last = round(x, 2)
    return result


def assign_tracks(spans):
    """Track index of every net, packing nets whose spans keep SPAN_SPACE apart."""
    ends, track = [], {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        left, right = spans[net]
        for index, end in enumerate(ends):
            if left - end >= SPAN_SPACE:
                ends[index], track[net] = right, index
                break
        else:
            track[net] = len(ends)
            ends.append(right)
    return track, len(ends)


def span(points):
    return min(points) - 0.2, max(points) + 0.2


def draw_row(block, devices, kind, xs, row_y, track_y, rail_y):
    """Devices on one row, gate contacts above them and a Metal1 riser from every
    terminal to its rail or its track."""
    for name, width, length, *nets in devices:
        cell = block.pcell(kind, name, w=f"{width}u", l=f"{length}u", ng=1)
        block.place(cell, xs[name], row_y)
        source_x, gate_x, drain_x = terminals(xs[name], length)
        neck = min(length, 0.5) / 2
        poly_y = row_y + width + GATE_REACH
        block.rect("GatPoly", gate_x - neck, row_y + width, gate_x + neck, poly_y + 0.15)
        block.via("GatPoly", "Metal1", gate_x, poly_y)
        for riser_x, start, net in zip((source_x, gate_x, drain_x), (row_y + width, poly_y, row_y + width), nets):
            if net in RAILS:
                block.rect("Metal1", riser_x - WIRE / 2, rail_y + RAIL_HEIGHT - 0.1, riser_x + WIRE / 2, row_y)
            else:
                block.rect("Metal1", riser_x - WIRE / 2, start, riser_x + WIRE / 2, track_y[net])
                block.via("Metal1", "Metal2", riser_x, track_y[net])


def draw_rail(block, net, rail_y, strap_x, strap_top, left, right):
    """A Metal1 rail with taps along it and a Metal3 strap up to the pin."""
    block.rect("Metal1", left, rail_y, right, rail_y + RAIL_HEIGHT)
    block.rect("Metal3", strap_x - STRAP / 2, rail_y, strap_x + STRAP / 2, strap_top)
    block.via("Metal1", "Metal3", strap_x, rail_y + RAIL_HEIGHT / 2, 4, 2)
    tap_kind, size = ("ptap1", 0.78) if net == "vss" else ("ntap1", 1.0)
    tap = block.pcell(tap_kind, f"{net}_tap", w=f"{size}u", l=f"{size}u")
    count = int((right - left - 2.0) // TAP_PITCH) + 1
    for index in range(count):
        block.place(tap, left + 1.0 + index * TAP_PITCH, rail_y + RAIL_HEIGHT / 2 - size / 2)


def build():
    block = Block(NAME)
    nmos_x, pmos_x = place(NMOS), place(PMOS)
    nmos_reach, pmos_reach = reach(NMOS, nmos_x), reach(PMOS, pmos_x)

    # pins over their nets where they can; a net on both rows rises on Metal3
    # from its NMOS track to its PMOS track, clear of the pin risers
    centre = {net: sum(pmos_reach[net]) / len(pmos_reach[net]) for net in PINS}
    pin_x = spread(centre, PIN_PITCH)
    shared = {net: (sum(points) / len(points) + sum(pmos_reach[net]) / len(pmos_reach[net])) / 2
              for net, points in nmos_reach.items() if net in pmos_reach}
    riser_x = spread(shared, RISER_PITCH, pin_x.values(), SIGNAL_PIN / 2 + 0.5)

    nmos_spans = {net: span(points + ([riser_x[net]] if net in riser_x else []))
                  for net, points in nmos_reach.items()}
    pmos_spans = {net: span(points + [x for x in (riser_x.get(net), pin_x.get(net)) if x is not None])
                  for net, points in pmos_reach.items()}
    nmos_track, nmos_count = assign_tracks(nmos_spans)
    pmos_track, pmos_count = assign_tracks(pmos_spans)

    # heights, from the vss rail at the bottom to the pins at the top
    vss_rail = 0.3
    nmos_y = vss_rail + RAIL_HEIGHT + 1.3
    nmos_band = nmos_y + max(width for _, width, *_ in NMOS) + BAND_MARGIN
    vdd_rail = nmos_band + (nmos_count - 1) * TRACK_PITCH + 1.2
    pmos_y = vdd_rail + RAIL_HEIGHT + 1.3
    pmos_band = pmos_y + max(width for _, width, *_ in PMOS) + BAND_MARGIN
    top = pmos_band + (pmos_count - 1) * TRACK_PITCH + 1.0 + SIGNAL_PIN
    nmos_y_of = {net: nmos_band + index * TRACK_PITCH for net, index in nmos_track.items()}
    pmos_y_of = {net: pmos_band + index * TRACK_PITCH for net, index in pmos_track.items()}

    # rows and tracks
    draw_row(block, NMOS, "nmosHV", nmos_x, nmos_y, nmos_y_of, vss_rail)
    draw_row(block, PMOS, "pmosHV", pmos_x, pmos_y, pmos_y_of, vdd_rail)
    for spans, y_of in ((nmos_spans, nmos_y_of), (pmos_spans, pmos_y_of)):
        for net, (left, right) in spans.items():
            block.rect("Metal2", left, y_of[net] - TRACK_WIDTH / 2, right, y_of[net] + TRACK_WIDTH / 2)

    # Metal3: risers between the bands, and pins along the top edge
    for net, x in riser_x.items():
        block.via("Metal2", "Metal3", x, nmos_y_of[net])
        block.via("Metal2", "Metal3", x, pmos_y_of[net])
        block.rect("Metal3", x - TRACK_WIDTH / 2, nmos_y_of[net], x + TRACK_WIDTH / 2, pmos_y_of[net])
    for net, x in pin_x.items():
        block.via("Metal2", "Metal3", x, pmos_y_of[net])
        block.rect("Metal3", x - TRACK_WIDTH / 2, pmos_y_of[net], x + TRACK_WIDTH / 2, top - SIGNAL_PIN)
        block.pin("Metal3", net, x - SIGNAL_PIN / 2, top - SIGNAL_PIN, x + SIGNAL_PIN / 2, top)

    # supplies: vss on the left edge from the bottom rail, vdd on the right from the middle one
    row_end = max(xs[name] + length + 2 * SIDE for devices, xs in ((NMOS, nmos_x), (PMOS, pmos_x))
                  for name, width, length, *_ in devices)
    vdd_pin = max(row_end, max(pin_x.values()) + SIGNAL_PIN / 2, max(riser_x.values())) + 1.5
    vss_pin = 0.0
    draw_rail(block, "vss", vss_rail, vss_pin + SUPPLY_PIN / 2, top - SUPPLY_PIN,
              vss_pin + SUPPLY_PIN / 2 - STRAP / 2 - 0.5, row_end + 0.5)
    draw_rail(block, "vdd", vdd_rail, vdd_pin + SUPPLY_PIN / 2, top - SUPPLY_PIN,
              FIRST_X - 0.5, vdd_pin + SUPPLY_PIN / 2 + STRAP / 2 + 0.5)
    block.pin("Metal3", "vss", vss_pin, top - SUPPLY_PIN, vss_pin + SUPPLY_PIN, top)
    block.pin("Metal3", "vdd", vdd_pin, top - SUPPLY_PIN, vdd_pin + SUPPLY_PIN, top)

    # wells and thick oxide, each over one row and its gate contacts
    for devices, xs, row_y, margin in ((NMOS, nmos_x, nmos_y, (0.27, 0.52)), (PMOS, pmos_x, pmos_y, (0.62, 0.62))):
        right = max(xs[name] + length + 2 * SIDE for name, width, length, *_ in devices)
        height = max(width for _, width, *_ in devices) + 1.1
        block.rect("ThickGateOx", FIRST_X - margin[0], row_y - margin[1], right + margin[0], row_y + height)
    # one pSD over the PMOS row, as high as its devices up to 1.2 um wide, so that
    # the PCells' own pSD leaves no narrow gaps between neighbours
    pmos_right = max(pmos_x[name] + length + 2 * SIDE for name, width, length, *_ in PMOS)
    low_top = max(width for _, width, *_ in PMOS if width <= 1.2)
    block.rect("pSD", FIRST_X - 0.18, pmos_y - PSD_REACH, pmos_right + 0.18, pmos_y + low_top + PSD_REACH)
    block.rect("NWell", FIRST_X - 1.0, vdd_rail - 0.3, vdd_pin + SUPPLY_PIN / 2 + STRAP / 2 + 0.8,
               pmos_y + max(width for _, width, *_ in PMOS) + 1.1)

    print(block.write(), "bbox", block.bbox(block.top), "tracks", nmos_count, pmos_count)


if __name__ == "__main__":
    build()
