"""Layout of the comparator core from the kit's PCells; writes build/gds/core.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

sys.modules["pya"] = db
KIT_PYTHON = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

layout = db.Layout()
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def text_layer(metal):
    return layout.layer(LAYERS[metal][0], 25)


def device(parent, pcell, x, y, **params):
    """Place a kit PCell with its origin at (x, y) um."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def box(parent, name, x1, y1, x2, y2):
    parent.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(parent, x, y, bottom, top, columns=1, rows=1):
    """A via stack centred at (x, y) from the bottom to the top layer."""
    device(parent, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


def label(parent, metal, area, net):
    """The net's name on the metal's text layer, at the centre of a pad."""
    x1, y1, x2, y2 = area
    parent.shapes(text_layer(metal)).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def hbar(cell, metal, x1, x2, y, width=0.3):
    box(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vbar(cell, metal, x, y1, y2, width=0.3):
    box(cell, metal, x - width / 2, y1, x + width / 2, y2)


def gate_contact(cell, x, y, poly_width):
    """Poly landing with one contact and a Metal1 pad, centred at (x, y)."""
    half = max(poly_width, 0.3) / 2
    box(cell, "GatPoly", x - half, y - 0.15, x + half, y + 0.15)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def transistor(parent, pcell, x, y, w, l, ng=1):
    """A kit MOS PCell with its active's lower-left at (x, y); w is the width of one finger.

    Returns the x spans of the source/drain strips and of the gate fingers, left to right.
    """
    cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{w * ng:.3f}u", "l": f"{l}u", "ng": str(ng)})
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def columns(name):
        shapes = db.Region(cell.begin_shapes_rec(layer(name))).merged().each()
        return sorted((shape.bbox().left * layout.dbu + x, shape.bbox().right * layout.dbu + x) for shape in shapes)

    return columns("Metal1"), columns("GatPoly")


def gate(parent, fingers, edge, y, pad_x):
    """Tie gate fingers with a poly strap centred at y and contact it at pad_x, up to Metal2.

    edge is the active's edge on the strap's side; the pad must clear the device's strips.
    """
    for x1, x2 in fingers:
        box(parent, "GatPoly", x1, edge + (0.1 if y > edge else -0.1), x2, y)
    left = min(pad_x - 0.15, fingers[0][0])
    right = max(pad_x + 0.15, fingers[-1][1])
    box(parent, "GatPoly", left, y - 0.15, right, y + 0.15)
    box(parent, "Cont", pad_x - 0.08, y - 0.08, pad_x + 0.08, y + 0.08)
    box(parent, "Metal1", pad_x - 0.15, y - 0.15, pad_x + 0.15, y + 0.15)
    via(parent, pad_x, y, "Metal1", "Metal2")


def strip_via(parent, strip, edge, y):
    """Extend a source/drain strip on Metal1 from the active's edge to y, with a via to Metal2."""
    x1, x2 = strip
    box(parent, "Metal1", x1, edge, x2, y + (0.15 if y > edge else -0.15))
    via(parent, (x1 + x2) / 2, y, "Metal1", "Metal2")


def drop_texts(cell):
    """Remove every text below cell, the PCells' own labels included.

    The kit's PCells carry texts (device names, 'well' on NWell) that would name nets in the
    flat extraction, so the placed PCells are made static copies and their texts erased.
    """
    statics = {}
    for index in cell.called_cells():
        if layout.cell(index).is_proxy():
            statics[index] = layout.convert_cell_to_static(index)
    for parent in [cell.cell_index(), *cell.called_cells()]:
        for instance in layout.cell(parent).each_inst():
            if instance.cell_index in statics:
                instance.cell_index = statics[instance.cell_index]
    for index in [cell.cell_index(), *cell.called_cells()]:
        for index_layer in layout.layer_indexes():
            shapes = layout.cell(index).shapes(index_layer)
            for shape in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(shape)


def active_width(pcell, w, l, ng):
    cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{w * ng:.3f}u", "l": f"{l}u", "ng": str(ng)})
    return db.Region(cell.begin_shapes_rec(layer("Activ"))).bbox().width() * layout.dbu


def jump(top, x, y, bottom, upper):
    """A via stack whose inner metals get landings large enough for the minimum area rules."""
    via(top, x, y, bottom, upper)
    order = ["Metal1", "Metal2", "Metal3", "Metal4"]
    for metal in order[order.index(bottom) + 1:order.index(upper)]:
        box(top, metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def moved(pads, x, y):
    return {net: (metal, (x1 + x, y1 + y, x2 + x, y2 + y)) for net, (metal, (x1, y1, x2, y2)) in pads.items()}


def centre(area):
    x1, y1, x2, y2 = area
    return (x1 + x2) / 2, (y1 + y2) / 2


def edge_of(area, axis):
    """x of a via on a side pad, kept to the pad's outer end."""
    return area[0] + 0.15 if area[0] < axis else area[2] - 0.15


def draw_sense():
    """Both sense networks, bars interleaved R D D R, VSS terminals below, sense straps above.

    Both straps are Metal3 and span the pair, SENSE_R leaving on the left and SENSE_D on the
    right. Stubs climb on Metal2, so the SENSE_R stubs pass under the SENSE_D strap.
    """
    cell = layout.create_cell("sense_pair")
    pitch = 5.0
    owners = ["SENSE_R", "SENSE_D", "SENSE_D", "SENSE_R"]
    straps = {"SENSE_D": 4.2, "SENSE_R": 5.0}
    for index, net in enumerate(owners):
        x = index * pitch
        device(cell, "rppd", x, 0, w="4u", l="2.5u")
        via(cell, x + 2.0, 2.78, "Metal1", "Metal2", columns=4)
        box(cell, "Metal2", x + 1.85, 2.78, x + 2.15, straps[net] + 0.25)
        via(cell, x + 2.0, straps[net], "Metal2", "Metal3")

    # straps and the VSS return
    span = (0, 3 * pitch + 4.0)
    for y in straps.values():
        box(cell, "Metal3", span[0], y - 0.25, span[1], y + 0.25)
    for index in range(4):
        device(cell, "ptap1", index * pitch + 1.61, -1.9)
    box(cell, "Metal1", span[0] + 0.02, -1.8, span[1] - 0.02, -0.13)
    pads = {"SENSE_R": ("Metal3", (span[0], straps["SENSE_R"] - 0.25, span[0] + 1, straps["SENSE_R"] + 0.25)),
            "SENSE_D": ("Metal3", (span[1] - 1, straps["SENSE_D"] - 0.25, span[1], straps["SENSE_D"] + 0.25)),
            "VSS": ("Metal1", (span[0] + 0.02, -1.8, span[1] - 0.02, -0.13))}
    return cell, pads


PITCH = 3.4          # unit pitch; TopMetal1 over two neighbouring MIMs keeps its 1.64 um space
UNIT = 1.72
COLUMNS, ROWS = 9, 5  # active units, inside one ring of dummies
# Plate tracks under each row, Metal3. GDRV runs between VSS shields (this row's VSS track and
# the row below's top shield), so an edge on GDRV does not couple into a plate whose bit is off.
TRACKS = {"GDRV": -0.45, "VSS": -0.02, "p3": 0.41, "p2": 0.84, "p1": 1.27, "p0": 1.70}
SHIELD = 2.13


def unit_nets():
    """Net of every active unit's bottom plate, keyed by (column, row).

    Every group has its centroid on the centre unit, so each bit, the base and the six fixed
    units share one.
    """
    nets = {(column, row): "GDRV" for column in range(COLUMNS) for row in range(ROWS)}
    groups = {
        "p0": [(4, 2)],
        "p1": [(3, 2), (5, 2)],
        "p2": [(4, 1), (4, 3), (2, 2), (6, 2)],
        "p3": [(3, 1), (5, 3), (5, 1), (3, 3), (0, 2), (8, 2), (1, 2), (7, 2)],
        "VSS": [(4, 0), (4, 4), (0, 1), (8, 1), (0, 3), (8, 3)],
    }
    for net, places in groups.items():
        for place in places:
            nets[place] = net
    return nets


def draw_trim_cap():
    cell = layout.create_cell("trim_cap")
    array_x, array_y = 2.6, 19.0
    nets = unit_nets()
    pads = {}

    def corner(i, j):
        return array_x + i * PITCH, array_y + j * PITCH

    # unit grid, dummies on the ring
    reached = {}
    exit_place = (COLUMNS // 2 + 1, ROWS + 1)
    for i in range(COLUMNS + 2):
        for j in range(ROWS + 2):
            x, y = corner(i, j)
            device(cell, "cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
            active = 0 < i <= COLUMNS and 0 < j <= ROWS
            if active:
                net = nets[(i - 1, j - 1)]
            elif (i, j) != exit_place:
                net = "VSS"
            else:
                continue
            via(cell, x - 0.3, y + TRACKS[net], "Metal3", "Metal5")
            box(cell, "Metal4", x - 0.49, y + TRACKS[net] - 0.19, x - 0.11, y + TRACKS[net] + 0.19)
            reached.setdefault((j, net), []).append(x - 0.3)
            if active:
                continue

            # dummy: top plate tied to its own bottom plate outside the MIM
            centre_x, centre_y = x + UNIT / 2, y + UNIT / 2
            if i == 0:
                via_at, tm1 = (x - 1.41, centre_y), (x - 2.23, y, x + UNIT, y + UNIT)
            elif i == COLUMNS + 1:
                via_at, tm1 = (x + UNIT + 1.41, centre_y), (x, y, x + UNIT + 2.23, y + UNIT)
            elif j == 0:
                via_at, tm1 = (centre_x, y - 1.41), (x, y - 2.23, x + UNIT, y + UNIT)
            else:
                via_at, tm1 = (centre_x, y + UNIT + 1.41), (x, y, x + UNIT, y + UNIT + 2.23)
            via(cell, *via_at, "Metal5", "TopMetal1")
            box(cell, "Metal5", via_at[0] - 0.31, via_at[1] - 0.31, centre_x + 0.31, centre_y + 0.31)
            box(cell, "TopMetal1", *tm1)

    # DANODE: one TopMetal1 sheet over the active units, out through the exit dummy
    x1, y1 = corner(1, 1)
    x2, y2 = corner(COLUMNS, ROWS)
    box(cell, "TopMetal1", x1, y1, x2 + UNIT, y2 + UNIT)
    x, y = corner(*exit_place)
    via(cell, x + UNIT / 2, y + UNIT + 1.41, "Metal5", "TopMetal1")
    box(cell, "Metal5", x + UNIT / 2 - 0.31, y + UNIT, x + UNIT / 2 + 0.31, y + UNIT + 1.41)
    top = y + UNIT + 2.23
    box(cell, "TopMetal1", x, y2, x + UNIT, top)
    pads["DANODE"] = ("TopMetal1", (x, top - 1.0, x + UNIT, top))

    # switches: one slot a bit, each with TbB, Tb and pb risers on Metal3
    y_ptap, y_ground, y_n, y_p = 1.0, 3.0, 5.6, 10.5
    risers = {"VDD33": 0.9, "VSS": 1.7, "GDRV": 2.5}
    slots = {}
    x = 3.0
    for bit in (3, 2, 1, 0):
        slots[bit] = x
        risers[f"T{bit}B"], risers[f"T{bit}"], risers[f"p{bit}"] = x + 0.3, x + 1.1, x + 1.9
        x += 3.0 + 2 ** bit * 0.83 + 1.4
    right = x
    riser_spans = {net: [0.0, 0.0] for net in risers}

    bars = {}
    for bit, x in slots.items():
        device_x = x + 3.0
        for name, pcell, y, width, length, gate_net, outer in (
                ("p", "pmosHV", y_p, 4.8, 0.4, f"T{bit}B", "GDRV"),
                ("n", "nmosHV", y_n, 2.4, 0.45, f"T{bit}", "GDRV"),
                ("g", "nmosHV", y_ground, 0.6, 0.45, f"T{bit}B", "VSS")):
            strips, fingers = transistor(cell, pcell, device_x, y, width, length, 2 ** bit)
            top, bottom = y + width, y
            gate_pad = (device_x - 0.6, bottom - 0.85)
            gate(cell, fingers, bottom, gate_pad[1], gate_pad[0])
            for index, strip in enumerate(strips):
                if index % 2 == 0:
                    strip_via(cell, strip, top, top + 0.35)
                else:
                    strip_via(cell, strip, bottom, bottom - 0.35)
            bars[name] = (top + 0.35, outer)
            plate = risers[f"p{bit}"]
            box(cell, "Metal2", plate - 0.15, bottom - 0.45, strips[-1][1], bottom - 0.25)
            via(cell, plate, bottom - 0.35, "Metal2", "Metal3")
            riser_spans[f"p{bit}"][0] = bottom - 0.5
            box(cell, "Metal2", risers[gate_net] - 0.15, gate_pad[1] - 0.15, gate_pad[0] + 0.15, gate_pad[1] + 0.15)
            via(cell, risers[gate_net], gate_pad[1], "Metal2", "Metal3")
            riser_spans[gate_net][1] = max(riser_spans[gate_net][1], gate_pad[1] + 0.15)

    # shared drain bars
    for y, net in bars.values():
        box(cell, "Metal2", risers[net] - 0.15, y - 0.1, right, y + 0.1)
        via(cell, risers[net], y, "Metal2", "Metal3")

    # wells, thick oxide, taps; a well tie at each end keeps every pmos within 20 um of one
    well = (0.1, right + 1.9)
    box(cell, "NWell", well[0], y_p - 0.62, well[1], y_p + 4.8 + 0.62)
    box(cell, "ThickGateOx", 0.1, 0.6, well[1] + 0.2, y_p + 4.8 + 0.8)
    for x in (0.8, right + 0.2):
        device(cell, "ntap1", x, y_p + 2.0, w="1u", l="1u")
        via(cell, x + 0.5, y_p + 2.5, "Metal1", "Metal2")
    box(cell, "Metal2", 0.8 + 0.3, y_p + 2.35, right + 0.9, y_p + 2.65)
    via(cell, risers["VDD33"], y_p + 2.5, "Metal2", "Metal3")
    box(cell, "Metal2", risers["VDD33"] - 0.15, y_p + 2.35, 1.3, y_p + 2.65)
    riser_spans["VDD33"][1] = y_p + 2.65
    taps = int((right - 1.2) / 3.0)
    for index in range(taps):
        device(cell, "ptap1", 1.2 + index * 3.0, y_ptap)
    box(cell, "Metal1", 1.2, y_ptap + 0.09, 1.2 + (taps - 1) * 3.0 + 0.78, y_ptap + 0.69)
    via(cell, risers["VSS"], y_ptap + 0.39, "Metal1", "Metal3")
    box(cell, "Metal2", risers["VSS"] - 0.2, y_ptap + 0.19, risers["VSS"] + 0.2, y_ptap + 0.59)

    # risers: ports at the bottom edge, plates on up into the array on Metal2
    riser_top = array_y - 2.4
    for net, x in risers.items():
        low, high = riser_spans[net]
        if net in TRACKS:
            high = riser_top
        box(cell, "Metal3", x - 0.15, low, x + 0.15, high)
        if not net.startswith("p"):
            pads[net] = ("Metal3", (x - 0.25, 0, x + 0.25, 0.6))

    # The plate risers gather under the centre column, beside the bit units, so each row's bit
    # tracks stay short, with a VSS line between neighbours. The jogs nest: p2 and p1 turn
    # below p3 and p0.
    centre = corner(COLUMNS // 2 + 1, 0)[0] + UNIT / 2
    targets = {"VSS": (risers["VSS"], None), "GDRV": (risers["GDRV"], None),
               "p3": (centre - 1.8, array_y - 1.2), "p2": (centre - 0.6, array_y - 1.8),
               "p1": (centre + 0.6, array_y - 1.8), "p0": (centre + 1.8, array_y - 1.2)}
    track_span = (array_x - 1.2, corner(COLUMNS + 1, 0)[0] + 0.2)
    for net, (x, jog) in targets.items():
        via(cell, risers[net], riser_top - 0.2, "Metal2", "Metal3")
        if jog is not None:
            box(cell, "Metal2", risers[net] - 0.15, riser_top - 0.35, risers[net] + 0.15, jog + 0.15)
            box(cell, "Metal2", risers[net], jog - 0.15, x, jog + 0.15)
        rows = [j for j in range(ROWS + 2) if (j, net) in reached or net == "VSS"]
        offsets = [TRACKS[net], SHIELD] if net == "VSS" else [TRACKS[net]]
        bottom = riser_top - 0.35 if jog is None else jog - 0.15
        box(cell, "Metal2", x - 0.15, bottom, x + 0.15, corner(0, rows[-1])[1] + max(offsets) + 0.15)
        for j in rows:
            for offset in offsets:
                y = corner(0, j)[1] + offset
                if net == "VSS":
                    x1, x2 = track_span
                else:
                    x1, x2 = min(reached[(j, net)] + [x]) - 0.4, max(reached[(j, net)] + [x]) + 0.4
                box(cell, "Metal3", x1, y - 0.1, x2, y + 0.1)
                via(cell, x, y, "Metal2", "Metal3")

    for x in (centre - 1.2, centre, centre + 1.2):
        box(cell, "Metal2", x - 0.1, array_y + TRACKS["VSS"] - 0.15, x + 0.1, corner(0, ROWS + 1)[1] + SHIELD + 0.15)
        for j in range(ROWS + 2):
            for offset in (TRACKS["VSS"], SHIELD):
                via(cell, x, corner(0, j)[1] + offset, "Metal2", "Metal3")

    for net, (metal, shape) in pads.items():
        box(cell, metal, *shape)
    return cell, pads


CENTRE = 21.5
PAIR_PITCH = 1.13
TAIL_PITCH = 1.88
BAR_PITCH = 5.0
UNIT_PITCH = 4.9

# pair units of two fingers around one drain, mirror-symmetric with R and D swapped
PAIR_UNITS = "RDDRDRRDRDDRDRRD"

# threshold slots by group (bit, or P for the pedestal), upper row first; each slot is
# point-symmetric with its mirror in the other row, so bits 3 to 5 share the array's centre
THRESHOLD_ROWS = [[5, 5, 4, 3, 2, 0, 4, 5, 5], [5, 5, 4, 1, "P", 3, 4, 5, 5]]
UNIT_WIDTHS = {0: 0.5, 1: 1.0}  # the rest are 2 um units
TRACK_ORDER = [5, 4, 3, 2, 1, 0, "P"]  # nearest the row first

# switch slots left to right, beside the OUTD drop; the twins mirror them
SWITCH_GROUPS = [0, 1, 2, 3, 4, 5, "P"]
SWITCH_WIDTHS = {0: 0.3, 1: 0.3, 2: 0.5, 3: 1.0, 4: 2.0, 5: 4.0, "P": 0.5}
SWITCH_PITCH = 1.7


def crossover(cell, outer, inner, start, r_end, d_span, jumper, jumper_end):
    """The pair's R and D tracks, swapped at the centre so each side of the row sees both.

    R comes in from the left on the outer track and turns onto the inner one at the centre. D's
    left-hand taps on the inner track cross over on a Metal3 jumper and leave on the outer track.
    """
    hbar(cell, "Metal2", start, CENTRE + 0.15, outer)
    vbar(cell, "Metal2", CENTRE, min(outer, inner) - 0.15, max(outer, inner) + 0.15)
    hbar(cell, "Metal2", CENTRE - 0.15, r_end, inner)
    hbar(cell, "Metal2", *d_span, inner)
    via(cell, d_span[1], inner, "Metal2", "Metal3")
    hbar(cell, "Metal3", d_span[1] - 0.15, jumper_end, inner)
    vbar(cell, "Metal3", jumper, min(outer, inner) - 0.15, max(outer, inner) + 0.15)
    via(cell, jumper, outer, "Metal2", "Metal3")
    hbar(cell, "Metal2", jumper, 2 * CENTRE - start, outer)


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
    crossover(cell, track_low, track_high, 1.0, max(drains["R"]), (min(drains["D"]), left_d), CENTRE + 0.6,
              CENTRE + 0.75)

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
    crossover(cell, gate_near, gate_far, 0, max(gates["R"]), (min(gates["D"]), left_ind), right_ind, right_ind + 0.15)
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
    length = 8.0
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
    jump(cell, 1.0, top_head, "Metal1", "Metal3")
    box(cell, "Metal1", centres[7], top_head - 0.15, 2 * CENTRE - 0.7, top_head + 0.15)
    jump(cell, 2 * CENTRE - 1.0, top_head, "Metal1", "Metal3")
    return first


def draw_threshold(cell, pads, tap_top):
    """Threshold units in two rows around the NB strap, drains to per-group tracks.

    Returns each group's tracks by row, the drains on them and the lower tap's y.
    """
    columns = len(THRESHOLD_ROWS[0])
    first = CENTRE - ((columns - 1) * UNIT_PITCH + 4.68) / 2
    last = first + (columns - 1) * UNIT_PITCH + 4.68
    groups = [[group for group in TRACK_ORDER if group in slots] for slots in THRESHOLD_ROWS]
    row_y = [tap_top - 0.5 - 0.6 * (len(groups[0]) - 1) - 2.6]
    row_y.append(row_y[0] - 2.62)
    strap = row_y[0] - 0.31
    tracks = [{group: row_y[0] + 2.6 + 0.6 * index for index, group in enumerate(groups[0])},
              {group: row_y[1] - 0.6 - 0.6 * index for index, group in enumerate(groups[1])}]
    tap_bottom = min(tracks[1].values()) - 0.105 - 0.18 - 0.78
    spans = {}

    # units, each row's gates on the strap side; bits 0 and 1 are narrower
    for row, slots in enumerate(THRESHOLD_ROWS):
        tap = tap_top if row == 0 else tap_bottom + 0.78
        for column, group in enumerate(slots):
            x = first + column * UNIT_PITCH
            width = UNIT_WIDTHS.get(group, 2.0)
            y = row_y[0] if row == 0 else row_y[1] + 2.0 - width
            outer = y + width if row == 0 else y
            device(cell, "nmos", x, y, w=f"{width}u", l="4u")
            vbar(cell, "Metal1", x + 0.15, outer, tap, 0.16)
            drain = x + 4.53
            track = tracks[row][group]
            vbar(cell, "Metal1", drain, outer, track + (0.105 if row == 0 else -0.105), 0.16)
            via(cell, drain, track, "Metal1", "Metal2")
            spans.setdefault((row, group), []).append(drain)

    # NB strap between the rows, out on the left
    for column in range(columns):
        x = first + column * UNIT_PITCH
        box(cell, "GatPoly", x + 0.34, row_y[1] + 2.0, x + 4.34, row_y[0])
        for index in range(5):
            cx = x + 0.74 + 0.8 * index
            box(cell, "Cont", cx - 0.08, strap - 0.08, cx + 0.08, strap + 0.08)
    box(cell, "Metal1", -1.3, strap - 0.13, last - 0.34, strap + 0.13)
    via(cell, -1.0, strap, "Metal1", "Metal2")
    pads["NB"] = ("Metal2", (-1.5, strap - 0.25, -0.5, strap + 0.25))

    # substrate ties, joined on the right
    for y in (tap_top, tap_bottom):
        device(cell, "ptap1", first, y, w=f"{last - first:.2f}u", l="0.78u")
        box(cell, "Metal1", first, y, 2 * CENTRE + 1.5, y + 0.78)
    vbar(cell, "Metal1", 2 * CENTRE + 1.35, tap_bottom, tap_top + 0.78)
    jump(cell, CENTRE, tap_top + 0.39, "Metal1", "Metal3")
    vbar(cell, "Metal3", CENTRE, tap_top + 0.39, -2.4)
    box(cell, "Metal1", -1.5, tap_bottom, first, tap_bottom + 0.78)
    via(cell, -1.0, tap_bottom + 0.39, "Metal1", "Metal2")
    pads["VSS"] = ("Metal2", (-1.5, tap_bottom + 0.14, -0.5, tap_bottom + 0.64))
    return tracks, spans, tap_bottom


def draw_switches(cell, pads, tap_bottom, tracks, spans):
    """Switch pairs beside the OUTD drop, their off twins beside the OUTR drop, code inverters
    between, code tracks below."""
    vdd_bus = tap_bottom - 0.6
    outd_bus = tap_bottom - 1.3
    stack_y = tap_bottom - 2.0
    base = stack_y - 4.4
    bits = range(6)
    code_tracks = {}
    for bit in bits:
        code_tracks[("TB", bit)] = base - 1.2 - 1.2 * bit
        code_tracks[("TH", bit)] = base - 1.8 - 1.2 * bit
    edge = min(code_tracks.values()) - 0.7

    def gate(x, track):
        box(cell, "GatPoly", x - 0.065, base - 0.3, x + 0.065, base - 0.18)
        gate_contact(cell, x, base - 0.42, 0.3)
        vbar(cell, "Metal1", x, track - 0.105, base - 0.29, 0.26)
        via(cell, x, track, "Metal1", "Metal2")

    # switch pairs on a shared source, OUTD left, VDD right, twins mirrored about the centre
    pair_x = {group: 29.2 + SWITCH_PITCH * index for index, group in enumerate(SWITCH_GROUPS)}
    twin_x = {group: 2 * CENTRE - x - 0.81 for group, x in pair_x.items()}
    for group in SWITCH_GROUPS:
        x, width = pair_x[group], SWITCH_WIDTHS[group]
        device(cell, "nmos", x, base, w=f"{width}u", l="0.13u")
        vbar(cell, "Metal1", x + 0.15, base, outd_bus + 0.105, 0.16)
        via(cell, x + 0.15, outd_bus, "Metal1", "Metal2")
        vbar(cell, "Metal1", x + 0.66, base, stack_y, 0.16)
        jump(cell, x + 0.66, stack_y, "Metal1", "Metal3")
        if group == "P":
            # always on, its gate up to the VDD bus beside its own source column
            box(cell, "GatPoly", x + 0.34, base - 0.3, x + 0.47, base - 0.18)
            gate_contact(cell, x + 0.405, base - 0.42, 0.3)
            box(cell, "Metal1", x + 0.275, base - 0.55, x + 1.45, base - 0.29)
            jump(cell, x + 1.3, base - 0.42, "Metal1", "Metal3")
            vbar(cell, "Metal3", x + 1.3, base - 0.42, vdd_bus + 0.15)
            via(cell, x + 1.3, vdd_bus, "Metal2", "Metal3")
        else:
            device(cell, "nmos", x + 0.51, base, w=f"{width}u", l="0.13u")
            vbar(cell, "Metal1", x + 1.17, base, vdd_bus + 0.105, 0.16)
            via(cell, x + 1.17, vdd_bus, "Metal1", "Metal2")
            gate(x + 0.405, code_tracks[("TH", group)])
            gate(x + 0.915, code_tracks[("TB", group)])

        # twin, OUTR right, source left
        twin = twin_x[group]
        device(cell, "nmos", twin, base, w=f"{width}u", l="0.13u")
        vbar(cell, "Metal1", twin + 0.66, base, outd_bus + 0.105, 0.16)
        via(cell, twin + 0.66, outd_bus, "Metal1", "Metal2")
        vbar(cell, "Metal1", twin + 0.15, base, stack_y, 0.16)
        jump(cell, twin + 0.15, stack_y, "Metal1", "Metal3")
        box(cell, "GatPoly", twin + 0.34, base - 0.3, twin + 0.47, base - 0.18)
        gate_contact(cell, twin + 0.405, base - 0.42, 0.3)

        # a VDD line in the mirror place of the xd drain, which crosses the OUTD bus
        if group != "P":
            vbar(cell, "Metal1", twin - 0.36, base, vdd_bus + 0.105, 0.16)
            via(cell, twin - 0.36, vdd_bus, "Metal1", "Metal2")

        # source node up to the units, joined to the twin on the upper row's track where the
        # group has units there
        column = x + 0.66
        rows = [row for row in (0, 1) if group in tracks[row]]
        main = rows[0]
        for x_column in (column, twin + 0.15):
            vbar(cell, "Metal3", x_column, stack_y, tracks[main][group] + 0.15)
            via(cell, x_column, tracks[main][group], "Metal2", "Metal3")
        for row in rows:
            ends = spans[(row, group)] + [column] + ([twin + 0.15] if row == main else [])
            hbar(cell, "Metal2", min(ends), max(ends), tracks[row][group])
            if row != main:
                via(cell, column, tracks[row][group], "Metal2", "Metal3")

    # twin gates to the substrate tie
    tie_x = 1.7
    box(cell, "Metal1", tie_x - 0.13, base - 0.55, twin_x[SWITCH_GROUPS[0]] + 0.535, base - 0.29)
    vbar(cell, "Metal1", tie_x, base - 0.55, tap_bottom + 0.39, 0.26)

    # code inverters, nmos and pmos in rows of their own, joined on the code tracks
    inverter_n = {bit: 14.6 + 1.1 * bit for bit in bits}
    inverter_p = {bit: 21.61 + 1.1 * bit for bit in bits}
    well = (inverter_p[0] - 0.31, inverter_p[5] + 0.81 + 0.31)
    tie_y = base + 1.5
    box(cell, "NWell", well[0], base - 0.31, well[1], tie_y + 1.31)
    device(cell, "ntap1", well[0] + 0.31, tie_y, w=f"{well[1] - well[0] - 0.62:.2f}u", l="1u")
    box(cell, "Metal1", well[0] + 0.51, tie_y + 0.03, well[1] - 0.51, tie_y + 0.97)
    middle = (well[0] + well[1]) / 2
    vbar(cell, "Metal1", middle, tie_y + 0.5, vdd_bus + 0.105, 0.26)
    via(cell, middle, vdd_bus, "Metal1", "Metal2")
    for bit in bits:
        tb_track, th_track = code_tracks[("TB", bit)], code_tracks[("TH", bit)]
        x_n, x_p = inverter_n[bit], inverter_p[bit]
        device(cell, "nmos", x_n, base, w="0.3u", l="0.13u")
        device(cell, "pmos", x_p, base, w="0.5u", l="0.13u")
        vbar(cell, "Metal1", x_n + 0.15, base, tap_bottom, 0.16)
        vbar(cell, "Metal1", x_p + 0.15, base, tie_y + 0.5, 0.16)
        for x in (x_n, x_p):
            vbar(cell, "Metal1", x + 0.66, base, base + 0.96, 0.16)
            jump(cell, x + 0.66, base + 0.83, "Metal1", "Metal3")
            vbar(cell, "Metal3", x + 0.66, tb_track - 0.15, base + 0.83)
            via(cell, x + 0.66, tb_track, "Metal2", "Metal3")
            gate(x + 0.405, th_track)
        hbar(cell, "Metal2", x_n + 0.66, pair_x[bit] + 0.915, tb_track)
        hbar(cell, "Metal2", x_n + 0.405, pair_x[bit] + 0.405, th_track)
        via(cell, x_n + 0.66, th_track, "Metal2", "Metal3")
        vbar(cell, "Metal3", x_n + 0.66, edge, th_track + 0.15)
        pads[f"TH{bit}"] = ("Metal3", (x_n + 0.41, edge, x_n + 0.91, edge + 0.5))

    # OUTD branch, mirrored on OUTR by a stub of the same length
    first = pair_x[SWITCH_GROUPS[0]]
    hbar(cell, "Metal2", first + 0.15, 2 * CENTRE - 1.0, outd_bus)
    via(cell, 2 * CENTRE - 1.0, outd_bus, "Metal2", "Metal3")
    hbar(cell, "Metal2", 1.0, 2 * CENTRE - first - 0.15, outd_bus)
    via(cell, 1.0, outd_bus, "Metal2", "Metal3")
    hbar(cell, "Metal2", 1.3, 2 * CENTRE, vdd_bus)
    pads["VDD"] = ("Metal2", (2 * CENTRE - 1.0, vdd_bus - 0.25, 2 * CENTRE, vdd_bus + 0.25))
    return edge


def draw_comp_in():
    cell = layout.create_cell("comp_in")
    pads = {}
    draw_pmos(cell, pads)
    draw_loads(cell, pads, -14.0)
    tracks, spans, tap_bottom = draw_threshold(cell, pads, -16.0)
    edge = draw_switches(cell, pads, tap_bottom, tracks, spans)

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
    return cell, pads


GAP = 1.4  # between actives in a row; clears a gate pad beside the next device's strips


def draw_comp_out():
    cell = layout.create_cell("comp_out")
    pads = {}

    # rows and channel tracks, bottom to top
    y_rail_vss = (0.4, 1.18)
    y_n = 2.0
    low = {"Y": 4.3, "C": 4.8, "Z": 5.3, "DET": 5.8, "B": 6.3, "A": 6.8}
    pair_low = {"CS": 7.3, "A": 7.8, "OUTD": 8.3}
    y_pair = 9.6
    high = {"OUTR": 13.9, "B": 14.4, "CS": 14.9, "TAIL": 15.4, "PB12": 15.9, "Y": 16.4, "C": 16.9, "Z": 17.4,
            "DET": 17.9}
    y_v = 18.7
    y_rail_vdd = (23.3, 24.3)

    # device rows: name, pcell, finger width, length, fingers, strip nets, gate net, gate pad side
    # The load and mirror pairs share their gate, so each pair is one interleaved device:
    # B C C B and A Z Z A on the nmos side, C Z Z C on the pmos side.
    nmos_row = [
        ("ystage", "nmos", 1.5, 0.25, 2, ["VSS", "Y", "VSS"], "B", "left"),
        ("loadb", "nmos", 1.5, 0.25, 4, ["B", "VSS", "C", "VSS", "B"], "B", "left"),
        ("loada", "nmos", 1.5, 0.25, 4, ["A", "VSS", "Z", "VSS", "A"], "A", "right"),
        ("inv", "nmos", 1.0, 0.13, 1, ["DET", "VSS"], "Y", "right"),
    ]
    pmos_row = [
        ("pull", "pmos", 1.1, 0.15, 2, ["VDD", "Y", "VDD"], "Z", "left"),
        ("mirror", "pmos", 1.25, 0.15, 4, ["C", "VDD", "Z", "VDD", "C"], "C", "left"),
        ("tail", "pmos", 4.0, 0.5, 10, ["VDD", "TAIL"] * 5 + ["VDD"], "PB12", "left"),
        ("inv", "pmos", 2.0, 0.13, 1, ["VDD", "DET"], "Y", "left"),
    ]
    margin = 3.2
    widths = {
        "nmos": sum(active_width(p, w, l, n) for _, p, w, l, n, *rest in nmos_row) + GAP * (len(nmos_row) - 1),
        "pmos": sum(active_width(p, w, l, n) for _, p, w, l, n, *rest in pmos_row) + GAP * (len(pmos_row) - 1),
        "pair": active_width("pmos", 3.0, 0.3, 10),
    }
    inner = max(widths["nmos"], widths["pmos"], widths["pair"] + 2 * 2.6)
    right = 2 * margin + inner
    spans = {}

    def reach(channel, net, x):
        key = (channel, net)
        low_x, high_x = spans.get(key, (x, x))
        spans[key] = (min(low_x, x), max(high_x, x))

    def row(devices, y, tracks, channel, rail):
        x = margin + (inner - widths[devices[0][1]]) / 2
        for _, pcell, w, l, ng, nets, gate_net, side in devices:
            strips, fingers = transistor(cell, pcell, x, y, w, l, ng)
            top = y + w
            edge = top if tracks is low else y
            for strip, net in zip(strips, nets):
                if net in ("VSS", "VDD"):
                    x1, x2 = strip
                    box(cell, "Metal1", x1, rail if net == "VSS" else y, x2, y if net == "VSS" else rail)
                else:
                    strip_via(cell, strip, edge, tracks[net])
                    reach(channel, net, sum(strip) / 2)
            width = active_width(pcell, w, l, ng)
            pad_x = x - 0.6 if side == "left" else x + width + 0.6
            gate(cell, fingers, edge, tracks[gate_net], pad_x)
            reach(channel, gate_net, pad_x)
            x += width + GAP

    row(nmos_row, y_n, low, "low", y_rail_vss[1])
    row(pmos_row, y_v, high, "high", y_rail_vdd[0])

    # input pair, x R R D D D D R R x: each side's drains are two shared strips, sources all
    # shared. The end fingers are dummies on CS, so every active finger has a gate beside it.
    # The OUTR side's gate and drains leave upwards and the OUTD side's downwards, each drain
    # track beside its own gate track, so the two sides see the same Miller coupling.
    pair_x = margin + (inner - widths["pair"]) / 2
    strips, fingers = transistor(cell, "pmos", pair_x, y_pair, 3.0, 0.3, 10)
    pair_top = y_pair + 3.0
    for index, strip in enumerate(strips):
        if index in (2, 8):
            strip_via(cell, strip, pair_top, high["B"])
            reach("high", "B", sum(strip) / 2)
        elif index in (4, 6):
            strip_via(cell, strip, y_pair, pair_low["A"])
            reach("pair_low", "A", sum(strip) / 2)
        else:
            strip_via(cell, strip, pair_top, high["CS"])
            strip_via(cell, strip, y_pair, pair_low["CS"])
            reach("high", "CS", sum(strip) / 2)
            reach("pair_low", "CS", sum(strip) / 2)
    for finger, (outer, inner_strip) in ((0, (0, 1)), (9, (9, 10))):
        x1, x2 = fingers[finger]
        box(cell, "GatPoly", x1, pair_top + 0.1, x2, pair_top + 0.6)
        box(cell, "Cont", (x1 + x2) / 2 - 0.08, pair_top + 0.37, (x1 + x2) / 2 + 0.08, pair_top + 0.53)
        box(cell, "Metal1", strips[outer][0], pair_top + 0.3, strips[inner_strip][1], pair_top + 0.6)
    gate(cell, [fingers[k] for k in (1, 2, 7, 8)], pair_top, high["OUTR"], pair_x - 0.6)
    gate(cell, fingers[3:7], y_pair, pair_low["OUTD"], pair_x + widths["pair"] + 0.6)
    box(cell, "GatPoly", fingers[1][0], pair_low["OUTD"] - 0.15, fingers[3][0], pair_low["OUTD"] + 0.15)
    reach("high", "OUTR", pair_x - 0.6)
    reach("pair_low", "OUTD", pair_x + widths["pair"] + 0.6)

    # pair well on CS, a tie on each side
    for x in (pair_x - 2.0, pair_x + widths["pair"] + 1.0):
        device(cell, "ntap1", x, y_pair + 1.0, w="1u", l="1u")
        strip_via(cell, (x + 0.3, x + 0.7), y_pair + 1.5, high["CS"])
        strip_via(cell, (x + 0.3, x + 0.7), y_pair + 1.5, pair_low["CS"])
        reach("high", "CS", x + 0.5)
        reach("pair_low", "CS", x + 0.5)

    # the tail's drains land on their own track, clear of the pair's source vias; a jumper joins them
    jumper = pair_x + widths["pair"] + 1.5
    reach("high", "TAIL", jumper)
    box(cell, "Metal2", jumper - 0.15, high["CS"], jumper + 0.15, high["TAIL"])
    box(cell, "NWell", pair_x - 2.3, y_pair - 0.31, pair_x + widths["pair"] + 2.3, pair_top + 0.31)

    # supplies: substrate ties under a VSS rail, well ties under a VDD rail
    box(cell, "Metal1", 0.3, y_rail_vss[0], right - 0.3, y_rail_vss[1])
    box(cell, "Metal2", 0, 0, right, 0.7)
    taps = int((right - 1.0) / 2.0)
    for index in range(taps):
        x = 0.6 + index * 2.0
        device(cell, "ptap1", x, y_rail_vss[0])
        via(cell, x + 0.39, 0.55, "Metal1", "Metal2")
    box(cell, "NWell", 0.2, y_v - 0.31, right - 0.2, y_rail_vdd[1] + 0.24)
    box(cell, "Metal1", 0.3, y_rail_vdd[0], right - 0.3, y_rail_vdd[1])
    box(cell, "Metal2", 0, y_rail_vdd[1] - 0.7, right, y_rail_vdd[1])
    device(cell, "ntap1", 0.6, y_rail_vdd[0], w=f"{right - 1.2:.2f}u", l="1u")
    for index in range(taps):
        via(cell, 1.0 + index * 2.0, y_rail_vdd[1] - 0.35, "Metal1", "Metal2")
    pads["VSS"] = ("Metal2", (0, 0, right, 0.7))
    pads["VDD"] = ("Metal2", (0, y_rail_vdd[1] - 0.7, right, y_rail_vdd[1]))

    # risers: the B side on the left, the A side mirrored on the right
    risers = {"B": 1.0, "C": 1.6, "Y": 2.2, "A": right - 1.0, "Z": right - 1.6, "DET": right - 2.2}
    tracks = {"low": low, "pair_low": pair_low, "high": high}
    for net, x in risers.items():
        heights = [tracks[channel][net] for channel, name in spans if name == net]
        if net == "A":
            # as long as the B riser, which comes down from above the pair
            heights.append(high["B"])
        for channel, name in list(spans):
            if name == net:
                reach(channel, net, x)
        for channel, name in spans:
            if name == net:
                via(cell, x, tracks[channel][net], "Metal2", "Metal3")
        bottom = 0 if net == "DET" else min(heights) - 0.15
        box(cell, "Metal3", x - 0.15, bottom, x + 0.15, max(heights) + 0.15)
    pads["DET"] = ("Metal3", (risers["DET"] - 0.25, 0, risers["DET"] + 0.25, 0.6))

    # inputs and bias enter on Metal2 at the sides
    reach("high", "OUTR", 0.15)
    reach("high", "PB12", 0.15)
    reach("pair_low", "OUTD", right - 0.15)
    pads["OUTR"] = ("Metal2", (0, high["OUTR"] - 0.25, 0.5, high["OUTR"] + 0.25))
    pads["PB12"] = ("Metal2", (0, high["PB12"] - 0.25, 0.5, high["PB12"] + 0.25))
    pads["OUTD"] = ("Metal2", (right - 0.5, pair_low["OUTD"] - 0.25, right, pair_low["OUTD"] + 0.25))

    for (channel, net), (x1, x2) in spans.items():
        y = tracks[channel][net]
        box(cell, "Metal2", x1 - 0.15, y - 0.1, x2 + 0.15, y + 0.1)

    for net, (metal, shape) in pads.items():
        box(cell, metal, *shape)
    return cell, pads


WIDE = 0.5  # strap width
BOTTOM = -40.0  # core edge with the signal ports
RAILS = {"VSS": -35.0, "VDD33": -36.5, "VDD": -38.0}


def down_to_edge(top, x, y, metal):
    """From a pad centre at (x, y) to the core's lower edge on Metal4; returns the port's end."""
    if metal != "Metal4":
        jump(top, x, y, metal, "Metal4")
    vbar(top, "Metal4", x, BOTTOM, y + 0.25, WIDE)
    return "Metal4", (x - WIDE / 2, BOTTOM, x + WIDE / 2, BOTTOM + 1.0)


def down_to_rail(top, x, y, metal, net):
    """From a pad centre at (x, y) down to its supply rail on Metal4, landing on Metal3."""
    if metal != "Metal4":
        jump(top, x, y, metal, "Metal4")
    vbar(top, "Metal4", x, RAILS[net] - 0.25, y + 0.25, WIDE)
    jump(top, x, RAILS[net], "Metal3", "Metal4")


def draw_core():
    top = layout.create_cell("core")
    ports = {}

    # blocks
    comp_in, comp_in_pads = draw_comp_in()
    comp_out, comp_out_pads = draw_comp_out()
    trim, trim_pads = draw_trim_cap()
    sense, sense_pads = draw_sense()
    axis = comp_in.dbbox().center().x
    out_box = comp_out.dbbox()
    out_origin = (axis - out_box.center().x, -6.0 - out_box.top)
    sense_origin = (axis - 9.5, comp_in.dbbox().top + 3.8)
    trim_origin = (-10.0 - trim.dbbox().right, -33.0)
    place(top, comp_in, 0, 0)
    place(top, comp_out, *out_origin)
    place(top, sense, *sense_origin)
    place(top, trim, *trim_origin)
    comp_in_pads = moved(comp_in_pads, 0, 0)
    comp_out_pads = moved(comp_out_pads, *out_origin)
    sense_pads = moved(sense_pads, *sense_origin)
    trim_pads = moved(trim_pads, *trim_origin)
    left, right = trim.dbbox().left + trim_origin[0], comp_in.dbbox().right + 7.5

    # supply rails along the lower edge
    for net, y in RAILS.items():
        hbar(top, "Metal3", left, right, y, 1.0)
        ports[net] = ("Metal3", (left, y - 0.5, left + 2.0, y + 0.5))

    # sense straps to the pair's gates, mirrored about the axis
    for net, gate, x_drop in (("SENSE_R", "INR", -3.0), ("SENSE_D", "IND", 2 * axis + 3.0)):
        metal, area = sense_pads[net]
        _, y_strap = centre(area)
        _, y_gate = centre(comp_in_pads[gate][1])
        x_pad = edge_of(comp_in_pads[gate][1], axis)
        end = area[0] if x_drop < axis else area[2]
        hbar(top, "Metal3", min(end, x_drop), max(end, x_drop), y_strap, WIDE)
        jump(top, x_drop, y_strap, "Metal3", "Metal4")
        vbar(top, "Metal4", x_drop, y_gate - 0.25, y_strap + 0.25, WIDE)
        jump(top, x_drop, y_gate, "Metal3", "Metal4")
        hbar(top, "Metal3", min(x_drop, x_pad), max(x_drop, x_pad), y_gate, WIDE)
        jump(top, x_pad, y_gate, "Metal2", "Metal3")
        ports[net] = (metal, area)

    # comp_in outputs to comp_out's inputs, equal in length
    # comp_out takes OUTR higher on its side than OUTD, so the shorter route gets a U-jog
    # halfway that adds the difference.
    routes = {net: (centre(comp_in_pads[net][1]), comp_out_pads[net]) for net in ("OUTR", "OUTD")}
    lengths = {net: abs(start[1] - centre(area)[1]) + abs(start[0] - centre(area)[0])
               for net, (start, (_, area)) in routes.items()}
    for net, ((x_from, y_from), (metal, area)) in routes.items():
        x_to, y_to = centre(area)
        extra = max(lengths.values()) - lengths[net]
        x_jog, y_low = round((x_from + x_to) / 2, 2), round(y_to - extra / 2, 2)
        vbar(top, "Metal3", x_from, y_low - 0.25, y_from, WIDE)
        hbar(top, "Metal3", min(x_from, x_jog), max(x_from, x_jog), y_low, WIDE)
        vbar(top, "Metal3", x_jog, y_low - 0.25, y_to + 0.25, WIDE)
        hbar(top, "Metal3", min(x_jog, x_to), max(x_jog, x_to), y_to, WIDE)
        if metal != "Metal3":
            jump(top, x_to, y_to, metal, "Metal3")
        ports[net] = ("Metal3", (x_from - 0.25, y_to + 1.0, x_from + 0.25, y_to + 2.0))

    # static lines and outputs straight down to the lower edge
    for net in ("TH0", "TH1", "TH2", "TH3", "TH4", "TH5"):
        ports[net] = down_to_edge(top, *centre(comp_in_pads[net][1]), comp_in_pads[net][0])
    for net in ("GDRV", "T0", "T0B", "T1", "T1B", "T2", "T2B", "T3", "T3B"):
        ports[net] = down_to_edge(top, *centre(trim_pads[net][1]), trim_pads[net][0])
    ports["DET"] = down_to_edge(top, *centre(comp_out_pads["DET"][1]), comp_out_pads["DET"][0])

    # bias lines out on the left
    for net, x_drop in (("PB33", -5.0), ("NB", -6.5)):
        x_pad, y_pad = edge_of(comp_in_pads[net][1], axis), centre(comp_in_pads[net][1])[1]
        jump(top, x_pad, y_pad, "Metal2", "Metal3")
        hbar(top, "Metal3", x_drop, x_pad, y_pad, WIDE)
        ports[net] = down_to_edge(top, x_drop, y_pad, "Metal3")
    x_pad, y_pad = centre(comp_out_pads["PB12"][1])
    hbar(top, "Metal2", -1.5, x_pad, y_pad, WIDE)
    ports["PB12"] = down_to_edge(top, -1.5, y_pad, "Metal2")

    # supplies
    x_pad, y_pad = edge_of(comp_in_pads["VSS"][1], axis), centre(comp_in_pads["VSS"][1])[1]
    jump(top, x_pad, y_pad, "Metal2", "Metal3")
    hbar(top, "Metal3", -8.0, x_pad, y_pad, WIDE)
    _, y_sense = centre(sense_pads["VSS"][1])
    jump(top, sense_pads["VSS"][1][0] + 0.5, y_sense, "Metal1", "Metal3")
    hbar(top, "Metal3", -8.0, sense_pads["VSS"][1][0] + 0.5, y_sense, WIDE)
    jump(top, -8.0, y_sense, "Metal3", "Metal4")
    vbar(top, "Metal4", -8.0, RAILS["VSS"] - 0.25, y_sense + 0.25, WIDE)
    jump(top, -8.0, y_pad, "Metal3", "Metal4")
    jump(top, -8.0, RAILS["VSS"], "Metal3", "Metal4")
    vss_x = comp_out_pads["VSS"][1][0] + 0.5
    down_to_rail(top, vss_x, centre(comp_out_pads["VSS"][1])[1], comp_out_pads["VSS"][0], "VSS")
    vdd_x = comp_out_pads["VDD"][1][2] - 0.5
    down_to_rail(top, vdd_x, centre(comp_out_pads["VDD"][1])[1], comp_out_pads["VDD"][0], "VDD")
    x_pad, y_pad = edge_of(comp_in_pads["VDD"][1], axis), centre(comp_in_pads["VDD"][1])[1]
    jump(top, x_pad, y_pad, "Metal2", "Metal3")
    hbar(top, "Metal3", x_pad, right - 2.0, y_pad, WIDE)
    down_to_rail(top, right - 2.0, y_pad, "Metal3", "VDD")
    vdd33_x = comp_in_pads["VDD33"][1][2] - 0.5
    _, y_pad = centre(comp_in_pads["VDD33"][1])
    jump(top, vdd33_x, y_pad, "Metal2", "Metal3")
    hbar(top, "Metal3", vdd33_x, right - 0.5, y_pad, WIDE)
    down_to_rail(top, right - 0.5, y_pad, "Metal3", "VDD33")
    for net in ("VSS", "VDD33"):
        down_to_rail(top, *centre(trim_pads[net][1]), trim_pads[net][0], net)
    ports["DANODE"] = trim_pads["DANODE"]
    return top, ports


def main():
    top, ports = draw_core()
    drop_texts(top)
    for net, (metal, area) in ports.items():
        label(top, metal, area, net)
    Path(ROOT, "build/gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(ROOT / "build/gds/core.gds"))


if __name__ == "__main__":
    main()
