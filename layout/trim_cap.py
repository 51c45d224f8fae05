"""Dummy anode capacitor: one grid of unit MIMs in a ring of dummies, bit switches below."""

import sys

sys.path.insert(0, "layout")
from core import layout, layer, device, box, via, pin  # noqa: E402

import klayout.db as db  # noqa: E402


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


PITCH = 3.4          # unit pitch; TopMetal1 over two neighbouring MIMs keeps its 1.64 um space
UNIT = 1.72
COLUMNS, ROWS = 9, 5  # active units, inside one ring of dummies
# Plate tracks under each row, Metal3. GDRV runs between VSS shields (this row's VSS track and
# the row below's top shield), so an edge on GDRV does not couple into a plate whose bit is off.
TRACKS = {"GDRV": -0.45, "VSS": -0.02, "p3": 0.41, "p2": 0.84, "p1": 1.27, "p0": 1.70}
SHIELD = 2.13


def unit_nets():
    """Net of every active unit's bottom plate, keyed by (column, row).

    Every group is symmetric about the centre unit, so each bit and the base share one centroid.
    """
    nets = {(column, row): "GDRV" for column in range(COLUMNS) for row in range(ROWS)}
    groups = {
        "p0": [(4, 2)],
        "p1": [(3, 2), (5, 2)],
        "p2": [(4, 1), (4, 3), (2, 2), (6, 2)],
        "p3": [(3, 1), (5, 3), (5, 1), (3, 3), (4, 0), (4, 4), (1, 2), (7, 2)],
        "VSS": [(0, 0), (8, 4), (8, 0), (0, 4)],
    }
    for net, places in groups.items():
        for place in places:
            nets[place] = net
    return nets


def draw_trim_cap(labels=False):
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

    drop_texts(cell)
    for net, (metal, shape) in pads.items():
        box(cell, metal, *shape)
        if labels:
            pin(cell, metal, *shape, net)
    return cell, pads
