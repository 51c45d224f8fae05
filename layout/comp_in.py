"""Layout of comp_in, the comparator's input stage."""

import sys

sys.path.insert(0, "layout")
import klayout.db as db  # noqa: E402
from core import box, device, layout, pin, via  # noqa: E402

CENTRE = 21.5
PAIR_PITCH = 1.13
TAIL_PITCH = 1.88
BAR_PITCH = 5.0
UNIT_PITCH = 5.0

# pair units of two fingers around one drain, mirror-symmetric with R and D swapped
PAIR_UNITS = "RDDRDRRDRDDRDRRD"

# threshold slots (bit, or None for the dummy), upper row first
THRESHOLD_ROWS = [[3, 2, 3, 0, 1, 3, 2, 3], [3, 2, 3, 1, None, 3, 2, 3]]

SWITCH_WIDTHS = [0.5, 1.0, 2.0, 4.0]


def hbar(cell, metal, x1, x2, y, width=0.3):
    box(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vbar(cell, metal, x, y1, y2, width=0.3):
    box(cell, metal, x - width / 2, y1, x + width / 2, y2)


def stack(cell, x, y):
    """Metal1 to Metal3 with a Metal2 landing large enough for M2.d."""
    via(cell, x, y, "Metal1", "Metal3")
    box(cell, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def gate_contact(cell, x, y, poly_width):
    """Poly landing with one contact and a Metal1 pad, centred at (x, y)."""
    half = max(poly_width, 0.3) / 2
    box(cell, "GatPoly", x - half, y - 0.15, x + half, y + 0.15)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def draw_pmos(cell, pads):
    """Input pair with end dummies, tail row above, VDD33 tie on top."""
    pair_x = CENTRE - (32 * PAIR_PITCH + 0.3) / 2
    pair_end = pair_x + 32 * PAIR_PITCH + 0.3
    track_low, track_high, track_cs = 5.7, 6.3, 6.9
    gate_near, gate_far = -1.0, -1.6

    for finger in range(32):
        device(cell, "pmosHV", pair_x + finger * PAIR_PITCH, 0, w="5u", l="0.75u", ng="1")
    dummies = [pair_x - 0.3 - 1.43, pair_end + 0.3]
    for x in dummies:
        device(cell, "pmosHV", x, 0, w="5u", l="0.75u", ng="1")

    # drains and sources, with the R and D tracks swapped at the centre
    for column in range(33):
        x = pair_x + column * PAIR_PITCH + 0.15
        if column % 2 == 0:
            vbar(cell, "Metal1", x, 5.0, track_cs + 0.105, 0.16)
            via(cell, x, track_cs, "Metal1", "Metal2")
            continue
        net = PAIR_UNITS[column // 2]
        left = x < CENTRE
        y = track_low if (net == "R") == left else track_high
        vbar(cell, "Metal1", x, 5.0, track_high + 0.105, 0.16)
        via(cell, x, y, "Metal1", "Metal2")
    drains = {net: [pair_x + (2 * unit + 1) * PAIR_PITCH + 0.15 for unit, owner in enumerate(PAIR_UNITS)
                    if owner == net] for net in "RD"}
    hbar(cell, "Metal2", pair_x + 0.15, pair_end - 0.15, track_cs)
    left_d = max(x for x in drains["D"] if x < CENTRE)
    hbar(cell, "Metal2", 1.0, CENTRE + 0.15, track_low)
    vbar(cell, "Metal2", CENTRE, track_low - 0.15, track_high + 0.15)
    hbar(cell, "Metal2", CENTRE - 0.15, max(drains["R"]), track_high)
    hbar(cell, "Metal2", min(drains["D"]), left_d, track_high)
    via(cell, left_d, track_high, "Metal2", "Metal3")
    hbar(cell, "Metal3", left_d - 0.15, CENTRE + 0.75, track_high)
    vbar(cell, "Metal3", CENTRE + 0.6, track_low - 0.15, track_high + 0.15)
    via(cell, CENTRE + 0.6, track_low, "Metal2", "Metal3")
    hbar(cell, "Metal2", CENTRE + 0.6, 2 * CENTRE - 1.0, track_low)

    # gates, INR and IND swapped at the centre like the drains
    gates = {"R": [], "D": []}
    for finger in range(32):
        x = pair_x + finger * PAIR_PITCH + 0.715
        net = PAIR_UNITS[finger // 2]
        gates[net].append(x)
        left = x < CENTRE
        y = gate_near if (net == "R") == left else gate_far
        box(cell, "GatPoly", x - 0.375, -0.4, x + 0.375, -0.18)
        box(cell, "Cont", x - 0.08, -0.32, x + 0.08, -0.16)
        box(cell, "Metal1", x - 0.13, -0.37, x + 0.13, -0.11)
        vbar(cell, "Metal1", x, gate_far - 0.15, -0.11, 0.26)
        via(cell, x, y, "Metal1", "Metal2")
    left_ind = max(x for x in gates["D"] if x < CENTRE)
    right_ind = min(x for x in gates["R"] if x > CENTRE)
    hbar(cell, "Metal2", 0, CENTRE + 0.15, gate_near)
    vbar(cell, "Metal2", CENTRE, gate_far - 0.15, gate_near + 0.15)
    hbar(cell, "Metal2", CENTRE - 0.15, max(gates["R"]), gate_far)
    hbar(cell, "Metal2", min(gates["D"]), left_ind, gate_far)
    via(cell, left_ind, gate_far, "Metal2", "Metal3")
    hbar(cell, "Metal3", left_ind - 0.15, right_ind + 0.15, gate_far)
    vbar(cell, "Metal3", right_ind, gate_far - 0.15, gate_near + 0.15)
    via(cell, right_ind, gate_near, "Metal2", "Metal3")
    hbar(cell, "Metal2", right_ind, 2 * CENTRE, gate_near)
    pads["INR"] = ("Metal2", (0, gate_near - 0.25, 1.0, gate_near + 0.25))
    pads["IND"] = ("Metal2", (2 * CENTRE - 1.0, gate_near - 0.25, 2 * CENTRE, gate_near + 0.25))

    # tail, drains down to the CS track, sources up to the tie
    tail_x = CENTRE - (18 * TAIL_PITCH + 0.3) / 2
    tail_y = 7.7
    bias_track = 12.6
    tie_y = 13.1
    for unit in range(18):
        device(cell, "pmosHV", tail_x + unit * TAIL_PITCH, tail_y, w="4u", l="1.5u", ng="1")
        x = tail_x + unit * TAIL_PITCH + 1.09
        box(cell, "GatPoly", x - 0.75, tail_y + 4.0, x + 0.75, tail_y + 4.4)
        box(cell, "Cont", x - 0.08, tail_y + 4.16, x + 0.08, tail_y + 4.32)
        box(cell, "Metal1", x - 0.13, tail_y + 4.11, x + 0.13, tail_y + 4.37)
        vbar(cell, "Metal1", x, tail_y + 4.11, bias_track + 0.105, 0.26)
        via(cell, x, bias_track, "Metal1", "Metal2")
    sources = [pair_x + column * PAIR_PITCH + 0.15 for column in range(0, 33, 2)]
    for column in range(19):
        x = tail_x + column * TAIL_PITCH + 0.15
        if column % 2:
            # a drain that lands on a pair source shares its via
            nearest = min(sources, key=lambda source: abs(source - x))
            if abs(nearest - x) < 0.6:
                box(cell, "Metal1", min(x, nearest) - 0.08, track_cs - 0.105, max(x, nearest) + 0.08, tail_y)
                continue
            vbar(cell, "Metal1", x, track_cs - 0.105, tail_y, 0.16)
            via(cell, x, track_cs, "Metal1", "Metal2")
        else:
            vbar(cell, "Metal1", x, tail_y + 4.0, tie_y + 0.5, 0.16)
    hbar(cell, "Metal2", 0, tail_x + 17 * TAIL_PITCH + 1.09, bias_track)
    pads["PB33"] = ("Metal2", (0, bias_track - 0.25, 1.0, bias_track + 0.25))

    # dummies tied to VDD33
    for x in dummies:
        box(cell, "GatPoly", x + 0.34, -0.4, x + 1.09, -0.18)
        box(cell, "Cont", x + 0.635, -0.32, x + 0.795, -0.16)
        box(cell, "Metal1", x + 0.585, -0.9, x + 0.845, -0.11)
        box(cell, "Metal1", x + 0.07, -0.9, x + 1.36, -0.6)
        for offset in (0.15, 1.28):
            vbar(cell, "Metal1", x + offset, -0.9, tie_y + 0.5, 0.16)

    # well tie and VDD33 strap
    span = (dummies[0], dummies[1] + 1.43)
    device(cell, "ntap1", span[0], tie_y, w=f"{span[1] - span[0]:.2f}u", l="1u")
    box(cell, "Metal1", span[0], tie_y + 0.03, span[1], tie_y + 0.97)
    box(cell, "Metal2", span[0], tie_y + 0.1, span[1], tie_y + 0.9)
    for index in range(20):
        x = round(span[0] + 1.0 + index * (span[1] - span[0] - 2.0) / 19, 2)
        via(cell, x, tie_y + 0.5, "Metal1", "Metal2", rows=2)
    pads["VDD33"] = ("Metal2", (span[0], tie_y + 0.1, span[1], tie_y + 0.9))
    box(cell, "NWell", span[0] - 0.62, -0.62, span[1] + 0.62, tie_y + 1.24)
    box(cell, "ThickGateOx", span[0] - 0.62, -0.62, span[1] + 0.62, tail_y + 4.62)


def draw_loads(cell, pads, bottom):
    """Both loads as four series bars each, R D D R D R R D."""
    owners = "RDDRDRRD"
    length = 9.25
    top_head = bottom + length + 0.28
    low_head = bottom - 0.28
    first = CENTRE - (7 * BAR_PITCH + 4.0) / 2
    centres = [first + index * BAR_PITCH + 2.0 for index in range(8)]
    for index in range(8):
        device(cell, "rppd", first + index * BAR_PITCH, bottom, w="4u", l=f"{length}u")

    # upper links: R 3-5, D 2-4, VSS 1 and 6
    links = [(3, 5, -3.6), (2, 4, -3.0), (1, 6, -2.4)]
    for start, end, y in links:
        for index in (start, end):
            vbar(cell, "Metal1", centres[index], top_head, y + 0.105)
            via(cell, centres[index], y, "Metal1", "Metal2")
        hbar(cell, "Metal2", centres[start], centres[end], y)
    via(cell, CENTRE, -2.4, "Metal2", "Metal3")

    # lower links: R 0-3, D 4-7 on Metal2, R 5-6 and D 1-2 on the heads
    low_track = bottom - 0.9
    for start, end in ((0, 3), (4, 7)):
        for index in (start, end):
            vbar(cell, "Metal1", centres[index], low_track - 0.105, low_head)
            via(cell, centres[index], low_track, "Metal1", "Metal2")
        hbar(cell, "Metal2", centres[start], centres[end], low_track)
    for start in (1, 5):
        box(cell, "Metal1", centres[start] + 1.9, low_head - 0.15, centres[start + 1] - 1.9, low_head + 0.15)

    # outputs on the outer bars
    box(cell, "Metal1", 0.7, top_head - 0.15, centres[0], top_head + 0.15)
    stack(cell, 1.0, top_head)
    box(cell, "Metal1", centres[7], top_head - 0.15, 2 * CENTRE - 0.7, top_head + 0.15)
    stack(cell, 2 * CENTRE - 1.0, top_head)
    return first


def draw_threshold(cell, pads, tap_top):
    """Threshold units in two rows around the NB strap, drains to per-bit tracks."""
    first = CENTRE - (7 * UNIT_PITCH + 4.68) / 2
    row_y = [tap_top - 4.9, tap_top - 4.9 - 2.62]
    strap = row_y[0] - 0.31
    tap_bottom = row_y[1] - 1.8 - 0.105 - 0.18 - 0.78
    upper_tracks = {3: row_y[0] + 2.6, 2: row_y[0] + 3.2, 1: row_y[0] + 3.8, 0: row_y[0] + 4.4}
    lower_tracks = {3: row_y[1] - 0.6, 2: row_y[1] - 1.2, 1: row_y[1] - 1.8}
    spans = {}

    for row, slots in enumerate(THRESHOLD_ROWS):
        y = row_y[row]
        outer = y + 2.0 if row == 0 else y
        tap = tap_top if row == 0 else tap_bottom + 0.78
        for column, bit in enumerate(slots):
            x = first + column * UNIT_PITCH
            device(cell, "nmos", x, y, w="2u", l="4u")
            vbar(cell, "Metal1", x + 0.15, outer, tap, 0.16)
            drain = x + 4.53
            if bit is None:
                vbar(cell, "Metal1", drain, outer, tap, 0.16)
                gate = x + 2.34
                box(cell, "GatPoly", x + 0.34, y - 0.4, x + 4.34, y - 0.18)
                box(cell, "Cont", gate - 0.08, y - 0.32, gate + 0.08, y - 0.16)
                box(cell, "Metal1", gate - 0.13, tap, gate + 0.13, y - 0.11)
                continue
            track = (upper_tracks if row == 0 else lower_tracks)[bit]
            vbar(cell, "Metal1", drain, outer, track + (0.105 if row == 0 else -0.105), 0.16)
            via(cell, drain, track, "Metal1", "Metal2")
            spans.setdefault((row, bit), []).append(drain)

    # NB strap between the rows; the dummy's column is bridged around
    for column in range(8):
        x = first + column * UNIT_PITCH
        if THRESHOLD_ROWS[1][column] is None:
            continue
        box(cell, "GatPoly", x + 0.34, row_y[1] + 2.0, x + 4.34, row_y[0])
        for index in range(5):
            cx = x + 0.74 + 0.8 * index
            box(cell, "Cont", cx - 0.08, strap - 0.08, cx + 0.08, strap + 0.08)
    dummy = THRESHOLD_ROWS[1].index(None)
    box(cell, "GatPoly", first + (dummy - 1) * UNIT_PITCH + 4.0, strap + 0.07,
        first + (dummy + 1) * UNIT_PITCH + 0.5, row_y[0] - 0.07)
    box(cell, "Metal1", 0.3, strap - 0.13, first + 7 * UNIT_PITCH + 4.34, strap + 0.13)
    via(cell, 0.5, strap, "Metal1", "Metal2")
    pads["NB"] = ("Metal2", (0, strap - 0.25, 1.0, strap + 0.25))

    # substrate ties, joined on the right
    width = 7 * UNIT_PITCH + 4.68
    for y in (tap_top, tap_bottom):
        device(cell, "ptap1", first, y, w=f"{width:.2f}u", l="0.78u")
        box(cell, "Metal1", first, y, first + width, y + 0.78)
    for y in (tap_top, tap_bottom):
        box(cell, "Metal1", first + width, y, 2 * CENTRE - 1.0, y + 0.78)
    vbar(cell, "Metal1", 2 * CENTRE - 1.15, tap_bottom, tap_top + 0.78)
    stack(cell, CENTRE, tap_top + 0.39)
    vbar(cell, "Metal3", CENTRE, tap_top + 0.39, -2.4)
    box(cell, "Metal1", 0.3, tap_bottom, first, tap_bottom + 0.78)
    via(cell, 0.5, tap_bottom + 0.39, "Metal1", "Metal2")
    pads["VSS"] = ("Metal2", (0, tap_bottom + 0.14, 1.0, tap_bottom + 0.64))
    return upper_tracks, lower_tracks, spans, tap_bottom


def draw_switches(cell, pads, tap_bottom, tracks):
    """Switch pairs beside the OUTD drop, their off twins beside the OUTR drop, code inverters
    between, code tracks below."""
    upper_tracks, lower_tracks, spans = tracks
    vdd_bus = tap_bottom - 0.6
    outd_bus = tap_bottom - 1.3
    stack_y = tap_bottom - 2.0
    base = stack_y - 4.4
    order = [3, 2, 1, 0]
    code_tracks = {}
    for index, bit in enumerate(order):
        code_tracks[("TB", bit)] = base - 1.2 - 1.2 * index
        code_tracks[("TH", bit)] = base - 1.8 - 1.2 * index
    edge = min(code_tracks.values()) - 0.7

    def gate(x, track):
        box(cell, "GatPoly", x - 0.065, base - 0.3, x + 0.065, base - 0.18)
        gate_contact(cell, x, base - 0.42, 0.3)
        vbar(cell, "Metal1", x, track - 0.105, base - 0.29, 0.26)
        via(cell, x, track, "Metal1", "Metal2")

    # switch pairs on a shared source, OUTD left, VDD right, twins mirrored about the centre
    pair_x = {bit: 33.4 + 2.0 * bit for bit in range(4)}
    twin_x = {bit: 2 * CENTRE - pair_x[bit] - 0.81 for bit in range(4)}
    for bit, width in enumerate(SWITCH_WIDTHS):
        x = pair_x[bit]
        device(cell, "nmos", x, base, w=f"{width}u", l="0.13u")
        device(cell, "nmos", x + 0.51, base, w=f"{width}u", l="0.13u")
        vbar(cell, "Metal1", x + 0.15, base, outd_bus + 0.105, 0.16)
        via(cell, x + 0.15, outd_bus, "Metal1", "Metal2")
        vbar(cell, "Metal1", x + 0.66, base, stack_y, 0.16)
        stack(cell, x + 0.66, stack_y)
        vbar(cell, "Metal1", x + 1.17, base, vdd_bus + 0.105, 0.16)
        via(cell, x + 1.17, vdd_bus, "Metal1", "Metal2")
        gate(x + 0.405, code_tracks[("TH", bit)])
        gate(x + 0.915, code_tracks[("TB", bit)])

        # twin, OUTR right, source left
        twin = twin_x[bit]
        device(cell, "nmos", twin, base, w=f"{width}u", l="0.13u")
        vbar(cell, "Metal1", twin + 0.66, base, outd_bus + 0.105, 0.16)
        via(cell, twin + 0.66, outd_bus, "Metal1", "Metal2")
        vbar(cell, "Metal1", twin + 0.15, base, stack_y, 0.16)
        stack(cell, twin + 0.15, stack_y)
        box(cell, "GatPoly", twin + 0.34, base - 0.3, twin + 0.47, base - 0.18)
        gate_contact(cell, twin + 0.405, base - 0.42, 0.3)

        # source node up to both rows of units, and over to the twin
        column = x + 0.66
        top = upper_tracks[bit]
        for x_column in (column, twin + 0.15):
            vbar(cell, "Metal3", x_column, stack_y, top + 0.15)
            via(cell, x_column, top, "Metal2", "Metal3")
        upper = spans[(0, bit)] + [column, twin + 0.15]
        hbar(cell, "Metal2", min(upper), max(upper), top)
        if bit in lower_tracks:
            via(cell, column, lower_tracks[bit], "Metal2", "Metal3")
            lower = spans[(1, bit)] + [column]
            hbar(cell, "Metal2", min(lower), max(lower), lower_tracks[bit])

    # twin gates to the substrate tie
    tie_x = 2.2
    box(cell, "Metal1", tie_x - 0.13, base - 0.55, twin_x[0] + 0.535, base - 0.29)
    vbar(cell, "Metal1", tie_x, base - 0.55, tap_bottom + 0.39, 0.26)

    # code inverters
    for bit in range(4):
        x = 10.3 + 5.9 * bit
        pad_x = 11.2 + 6.0 * bit
        device(cell, "nmos", x, base, w="0.3u", l="0.13u")
        device(cell, "pmos", x + 2.0, base, w="0.5u", l="0.13u")
        device(cell, "ntap1", x + 3.6, base, w="1u", l="1u")
        box(cell, "NWell", x + 1.69, base - 0.31, x + 4.84, base + 1.24)
        vbar(cell, "Metal1", x + 0.15, base, tap_bottom, 0.16)
        vbar(cell, "Metal1", x + 2.66, base, vdd_bus + 0.105, 0.16)
        via(cell, x + 2.66, vdd_bus, "Metal1", "Metal2")
        vbar(cell, "Metal1", x + 4.1, base + 0.5, vdd_bus + 0.105)
        via(cell, x + 4.1, vdd_bus, "Metal1", "Metal2")
        vbar(cell, "Metal1", x + 0.66, base, base + 0.96, 0.16)
        vbar(cell, "Metal1", x + 2.15, base, base + 0.96, 0.16)
        box(cell, "Metal1", x + 0.58, base + 0.7, x + 2.23, base + 0.96)
        stack(cell, x + 1.4, base + 0.83)
        tb_track = code_tracks[("TB", bit)]
        th_track = code_tracks[("TH", bit)]
        vbar(cell, "Metal3", x + 1.4, tb_track - 0.15, base + 0.83)
        via(cell, x + 1.4, tb_track, "Metal2", "Metal3")
        gate(x + 0.405, th_track)
        gate(x + 2.405, th_track)
        hbar(cell, "Metal2", x + 1.4, pair_x[bit] + 0.915, tb_track)
        hbar(cell, "Metal2", x + 0.405, pair_x[bit] + 0.405, th_track)
        via(cell, pad_x, th_track, "Metal2", "Metal3")
        vbar(cell, "Metal3", pad_x, edge, th_track + 0.15)
        pads[f"TH{bit}"] = ("Metal3", (pad_x - 0.25, edge, pad_x + 0.25, edge + 0.5))

    # OUTD branch, mirrored on OUTR by a stub of the same length
    hbar(cell, "Metal2", pair_x[0] + 0.15, 2 * CENTRE - 1.0, outd_bus)
    via(cell, 2 * CENTRE - 1.0, outd_bus, "Metal2", "Metal3")
    hbar(cell, "Metal2", 1.0, 2 * CENTRE - pair_x[0] - 0.15, outd_bus)
    via(cell, 1.0, outd_bus, "Metal2", "Metal3")
    hbar(cell, "Metal2", 1.3, 2 * CENTRE, vdd_bus)
    pads["VDD"] = ("Metal2", (2 * CENTRE - 1.0, vdd_bus - 0.25, 2 * CENTRE, vdd_bus + 0.25))
    return edge


def draw_comp_in(labels=False):
    cell = layout.create_cell("comp_in")
    pads = {}
    draw_pmos(cell, pads)
    draw_loads(cell, pads, -14.0)
    upper, lower, spans, tap_bottom = draw_threshold(cell, pads, -16.0)
    edge = draw_switches(cell, pads, tap_bottom, (upper, lower, spans))

    # output drops to the lower edge
    for x in (1.0, 2 * CENTRE - 1.0):
        vbar(cell, "Metal3", x, edge, 5.85)
        via(cell, x, 5.7, "Metal2", "Metal3")
    pads["OUTR"] = ("Metal3", (0.75, edge, 1.25, edge + 0.5))
    pads["OUTD"] = ("Metal3", (2 * CENTRE - 1.25, edge, 2 * CENTRE - 0.75, edge + 0.5))
    box(cell, "Metal3", 0.75, edge, 1.25, edge + 0.5)
    box(cell, "Metal3", 2 * CENTRE - 1.25, edge, 2 * CENTRE - 0.75, edge + 0.5)

    # lower left corner to the origin
    shift = -edge
    cell.transform(db.DTrans(0, shift))
    pads = {net: (metal, tuple(round(value, 3) for value in (x1, y1 + shift, x2, y2 + shift)))
            for net, (metal, (x1, y1, x2, y2)) in pads.items()}
    for net, (metal, corners) in pads.items():
        box(cell, metal, *corners)
        if labels:
            pin(cell, metal, *corners, net)
    return cell, pads
