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
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def text_layer(metal):
    return layout.layer(LAYERS[metal][0], 25)


def um(value):
    return int(round(value * 1000))


def device(parent, pcell, x, y, rotation=0, mirror=False, **params):
    """Place a kit PCell with its origin at (x, y) um; returns the placed cell's bbox in um."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    trans = db.DCplxTrans(1, rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell.dbbox().transformed(trans)


def box(parent, name, x1, y1, x2, y2):
    parent.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(parent, x, y, bottom, top, columns=1, rows=1):
    """A via stack centred at (x, y) from the bottom to the top layer."""
    device(parent, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


def pin(parent, metal, x1, y1, x2, y2, net):
    """A metal pad with the net's name on the metal's text layer."""
    box(parent, metal, x1, y1, x2, y2)
    parent.shapes(text_layer(metal)).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def draw_sense(labels=False):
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
    if labels:
        for net, (metal, area) in pads.items():
            pin(cell, metal, *area, net)
    return cell, pads
