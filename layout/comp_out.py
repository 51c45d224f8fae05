"""Comparator output stage: nmos row, the input pair in its own well, pmos row, channels between."""

import sys

sys.path.insert(0, "layout")
from core import layout, layer, device, box, via, pin  # noqa: E402
from trim_cap import transistor, gate, strip_via, drop_texts  # noqa: E402

import klayout.db as db  # noqa: E402

GAP = 1.4  # between actives in a row; clears a gate pad beside the next device's strips


def active_width(pcell, w, l, ng):
    cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{w * ng:.3f}u", "l": f"{l}u", "ng": str(ng)})
    return db.Region(cell.begin_shapes_rec(layer("Activ"))).bbox().width() * layout.dbu


def draw_comp_out(labels=False):
    cell = layout.create_cell("comp_out")
    pads = {}

    # rows and channel tracks, bottom to top
    y_rail_vss = (0.4, 1.18)
    y_n = 2.0
    low = {"C": 4.3, "Z": 4.8, "Y": 5.3, "DET": 5.8, "B": 6.3, "A": 6.8}
    pair_low = {"CS": 7.3, "A": 7.8, "OUTD": 8.3}
    y_pair = 9.6
    high = {"OUTR": 13.9, "B": 14.4, "CS": 14.9, "TAIL": 15.4, "PB12": 15.9, "C": 16.4, "Z": 16.9, "Y": 17.4,
            "DET": 17.9}
    y_v = 18.7
    y_rail_vdd = (23.3, 24.3)

    # device rows: name, pcell, finger width, length, fingers, strip nets, gate net, gate pad side
    # The load and mirror pairs share their gate, so each pair is one interleaved device:
    # B C C B and A Z Z A on the nmos side, C Z Z C on the pmos side.
    nmos_row = [
        ("ystage", "nmos", 1.5, 0.35, 1, ["VSS", "Y"], "B", "left"),
        ("loadb", "nmos", 1.5, 0.35, 4, ["B", "VSS", "C", "VSS", "B"], "B", "left"),
        ("loada", "nmos", 1.5, 0.35, 4, ["A", "VSS", "Z", "VSS", "A"], "A", "right"),
        ("inv", "nmos", 1.0, 0.13, 1, ["DET", "VSS"], "Y", "right"),
    ]
    pmos_row = [
        ("pull", "pmos", 1.5, 0.35, 1, ["VDD", "Y"], "Z", "left"),
        ("mirror", "pmos", 3.0, 0.35, 4, ["C", "VDD", "Z", "VDD", "C"], "C", "left"),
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

    drop_texts(cell)
    for net, (metal, shape) in pads.items():
        box(cell, metal, *shape)
        if labels:
            pin(cell, metal, *shape, net)
    return cell, pads
