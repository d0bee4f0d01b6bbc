#!/usr/bin/env python3
"""Draw the Raife core in plain klayout.db: device and wiring primitives, then the regions built from them."""

import argparse
import collections
from pathlib import Path

import klayout.db as db

# Coordinates are integer nanometres (the database unit) on a 5 nm grid. Device W and L are in um,
# as in the schematic.
GRID = 5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
for number, metal in ((67, "li1"), (68, "met1"), (69, "met2"), (70, "met3"), (71, "met4")):
    LAYERS[metal + ".pin"] = (number, 16)
    LAYERS[metal + ".label"] = (number, 5)

# cut: size, space, least enclosure, and the larger enclosure needed on two opposite sides
CUTS = {
    "licon": (170, 170, 50, 80),
    "mcon": (170, 190, 30, 60),
    "via": (150, 170, 55, 85),
    "via2": (200, 200, 65, 85),
    "via3": (200, 200, 65, 90),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

DEVICES = {
    "nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True),
}

STRIP = 290        # source or drain strip between two gates
ENDCAP = 130
BAND = (340, 670)  # gate contact band, as distances out from the diffusion edge
BAR = 330          # least length of a contacted poly bar
TAP = 410          # width of a tap or guard ring side
WELL = 180         # n-well past p+ diffusion and n+ taps
IMPLANT = 125
FLIP = {"n": "s", "s": "n"}

Mos = collections.namedtuple("Mos", "diff strips bars box")


def nm(um):
    value = round(um * 1000)
    if value % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return value


def snap(value):
    return value // GRID * GRID


def shape(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def cuts(cell, layer, box, inset_x, inset_y):
    size, space = CUTS[layer][:2]
    pitch = size + space
    free_x, free_y = box.width() - 2 * inset_x, box.height() - 2 * inset_y
    if min(free_x, free_y) < size:
        raise ValueError(f"no {layer} fits in {box} with insets {inset_x}, {inset_y}")
    columns, rows = (free_x - size) // pitch + 1, (free_y - size) // pitch + 1
    left = box.left + inset_x + snap((free_x - columns * pitch + space) // 2)
    bottom = box.bottom + inset_y + snap((free_y - rows * pitch + space) // 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            shape(cell, layer, db.Box(x, y, x + size, y + size))
    return columns * rows


def via_stack(cell, box, bottom, top):
    """Fill box with every metal from bottom to top and the cut arrays between them."""
    if box.empty():
        raise ValueError(f"an empty via stack from {bottom} to {top}")
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        shape(cell, metal, box)
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        least, more = CUTS[cut][2:]
        inset_x, inset_y = (least, more) if box.width() < box.height() else (more, least)
        cuts(cell, cut, box, inset_x, inset_y)
    return box


def wire(cell, layer, start, end, width):
    (x1, y1), (x2, y2) = start, end
    if width % (2 * GRID):
        raise ValueError(f"a wire {width} nm wide has its edges off the grid")
    half = width // 2
    if y1 == y2:
        return shape(cell, layer, db.Box(min(x1, x2), y1 - half, max(x1, x2), y1 + half))
    if x1 == x2:
        return shape(cell, layer, db.Box(x1 - half, min(y1, y2), x1 + half, max(y1, y2)))
    raise ValueError("wires run straight along x or y")


def pin(cell, metal, box, net):
    shape(cell, metal + ".pin", box)
    centre = box.center()
    cell.shapes(cell.layout().layer(*LAYERS[metal + ".label"])).insert(db.Text(net, centre.x, centre.y))


def tap(cell, kind, box):
    """An n+ ("n", with its own n-well) or p+ ("p") tap, contacted up to met1."""
    shape(cell, "tap", box)
    shape(cell, "nsdm" if kind == "n" else "psdm", box.enlarged(IMPLANT, IMPLANT))
    if kind == "n":
        shape(cell, "nwell", box.enlarged(WELL, WELL))
    shape(cell, "li1", box)
    shape(cell, "met1", box)
    # Insets of 120 and 100 keep the cuts of two abutting taps apart.
    cuts(cell, "licon", box, 120, 120)
    cuts(cell, "mcon", box, 100, 100)
    return box


def guard_ring(cell, kind, inner, width=TAP):
    """A tap ring around inner; an n+ ring fills its whole outline with n-well. Returns the outer box."""
    outer = inner.enlarged(width, width)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        tap(cell, kind, side)
    if kind == "n":
        shape(cell, "nwell", outer.enlarged(WELL, WELL))
    return outer


def ring_side(ring, which):
    """The west ("w") or east ("e") side of a guard ring."""
    if which == "w":
        return db.Box(ring.left, ring.bottom, ring.left + TAP, ring.top)
    return db.Box(ring.right - TAP, ring.bottom, ring.right, ring.top)


def ring_sides(ring):
    return ring_side(ring, "w"), ring_side(ring, "e")


def edge_pad(cell, pads, outer, net, y, side):
    """A 1 um met2 pad at height y on the west ("w") or east ("e") edge of a region's outer ring."""
    x = outer.left if side == "w" else outer.right - PAD
    box = shape(cell, "met2", db.Box(x, y - PAD // 2, x + PAD, y + PAD // 2))
    pads[net].append(box)
    return box


def mosfet(cell, kind, x, y, w, l, gates, strips, heads=None, dummies=0):
    """Gate fingers side by side on one diffusion with its lower-left corner at (x, y).

    gates holds the gate net of each finger, and strips the net of each source or drain strip
    (one more than gates). heads puts each gate contact above ("n") or below ("s"), and the
    fingers of one net on one side share a poly bar under li1. Every strip is contacted up to a
    met1 strip. Dummies take the net of the end strip beside them on all three terminals, so
    LVS drops them. Returns the diffusion, the strips as (net, met1 box), the gate bars as
    (net, side, li1 box) and the extent.
    """
    polarity, lvt = DEVICES[kind]
    width, length = nm(w), nm(l)
    gates, strips = list(gates), list(strips)
    heads = list(heads or "n" * len(gates))
    if len(strips) != len(gates) + 1 or len(heads) != len(gates):
        raise ValueError("n fingers need n + 1 strips and n heads")
    real = [True] * len(gates)

    # dummies
    gates = [strips[0]] * dummies + gates + [strips[-1]] * dummies
    heads = [FLIP[heads[0]]] * dummies + heads + [FLIP[heads[-1]]] * dummies
    real = [False] * dummies + real + [False] * dummies
    strips = [strips[0]] * dummies + strips + [strips[-1]] * dummies
    count, pitch = len(gates), length + STRIP
    diff = db.Box(x, y, x + count * pitch + STRIP, y + width)

    def outward(side, left, right, near, far):
        if side == "n":
            return db.Box(left, diff.top + near, right, diff.top + far)
        return db.Box(left, diff.bottom - far, right, diff.bottom - near)

    def centre(strip):
        return x + strip * pitch + STRIP // 2

    # diffusion, implant, wells
    shape(cell, "diff", diff)
    shape(cell, "psdm" if polarity == "p" else "nsdm", diff.enlarged(IMPLANT, IMPLANT))
    if polarity == "p":
        shape(cell, "nwell", diff.enlarged(WELL, WELL))
    if lvt:
        shape(cell, "lvtn", diff.enlarged(WELL, WELL))

    # source and drain strips
    found = []
    for index, net in enumerate(strips):
        middle = centre(index)
        local = shape(cell, "li1", db.Box(middle - 85, diff.bottom, middle + 85, diff.top))
        cuts(cell, "licon", local, 0, 80)
        metal = shape(cell, "met1", db.Box(middle - 130, diff.bottom, middle + 130, diff.top))
        cuts(cell, "mcon", metal, 45, 60)
        found.append((net, metal))

    # gate fingers
    groups = collections.OrderedDict()
    for index, (net, side) in enumerate(zip(gates, heads)):
        left = x + STRIP + index * pitch
        reach = {s: BAND[1] if s == side else ENDCAP for s in "ns"}
        shape(cell, "poly", db.Box(left, diff.bottom - reach["s"], left + length, diff.top + reach["n"]))
        key = (net, side) if real[index] else (None, index < count // 2)
        groups.setdefault(key, []).append(index)
    for (net, side), members in groups.items():
        if net is None:
            continue
        for index in range(members[0], members[-1]):
            if real[index] and heads[index] == side and gates[index] != net:
                raise ValueError(f"the {side} bar of {net} would cross the head of finger {index} ({gates[index]})")

    # gate bars and npc
    bars, reached = [], {"n": [], "s": []}
    for key, members in groups.items():
        side = heads[members[0]]
        left = x + STRIP + members[0] * pitch
        right = x + STRIP + members[-1] * pitch + length
        if right - left < BAR:
            left -= snap((BAR - (right - left)) // 2)
            right = max(right, left + BAR)
        bar = outward(side, left, right, *BAND)
        shape(cell, "poly", bar)
        shape(cell, "li1", bar)
        cuts(cell, "licon", bar, 80, 80)
        reached[side].append(bar)
        if key[0] is None:
            first, last = members[0], members[-1] + 1
            shape(cell, "li1", outward(side, centre(first) - 85, centre(last) + 85, 0, BAND[1]))
        else:
            bars.append((key[0], side, bar))
    for side, boxes in reached.items():
        if boxes:
            left, right = min(b.left for b in boxes) - 20, max(b.right for b in boxes) + 20
            shape(cell, "npc", outward(side, left, right, BAND[0] - 20, BAND[1] + 20))

    margin = WELL if polarity == "p" or lvt else IMPLANT
    extent = diff.enlarged(margin, margin)
    for side, boxes in reached.items():
        extent += outward(side, diff.left, diff.right, 0, (BAND[1] + 20) if boxes else ENDCAP)
    return Mos(diff, found, bars, extent)


# Input pair, two rows of ten fingers with five of each side. The second row is the first
# reversed, which turns the array by 180 degrees onto itself, so both sides share its centre.
# A row starts on one side's drain and ends on the other's, so each side gets one dummy a row.
PAIR_ROW = "AAABBBBAAB"
HALVES = {"A": ("xp", "fn"), "B": ("xn", "fp")}  # gate, drain
PAIR_W, PAIR_L = 10, 2
TAIL_W, TAIL_L, TAIL_UNITS = 24, 8, 4
ROW_GAP = 1800
RISER = 400
PAD = 1000
GAP = 430          # n-well to p+ tap; two gaps and a tap make the 1.27 um well spacing


def pair_row(order):
    gates = [HALVES[side][0] for side in order]
    heads = ["n" if side == "A" else "s" for side in order]
    strips = []
    for index in range(len(order) + 1):
        if index % 2:
            strips.append("tail")
            continue
        drains = {HALVES[order[j]][1] for j in (index - 1, index) if 0 <= j < len(order)}
        if len(drains) != 1:
            raise ValueError(f"strip {index} of {order} would join two drains")
        strips.append(drains.pop())
    return gates, strips, heads


def draw_pair_tail(layout):
    """The OTA's input pair and tail: returns the cell and {net: [met2 pads]}."""
    cell = layout.create_cell("raife_pair_tail")
    pads = collections.defaultdict(list)

    # tail units, vbt contacted below
    tail = mosfet(cell, "pfet_01v8", 0, 0, TAIL_W, TAIL_L, ["vbt"] * TAIL_UNITS,
                  ["vdda", "tail"] * (TAIL_UNITS // 2) + ["vdda"], heads="s" * TAIL_UNITS, dummies=1)
    tail_ring = guard_ring(cell, "n", db.Box(tail.diff.left - 600, tail.diff.bottom - 1000,
                                             tail.diff.right + 600, tail.diff.top + 1000))
    tail_well = tail_ring.enlarged(WELL, WELL)

    # input pair above, with the fn and xp risers on its left and fp and xn on its right
    width = (len(PAIR_ROW) + 2) * (nm(PAIR_L) + STRIP) + STRIP
    left = snap(tail.diff.center().x - width // 2)
    pair_bottom = tail_well.top + 2 * GAP + TAP + WELL + TAP + 1000
    rows = [mosfet(cell, "pfet_01v8_lvt", left, pair_bottom + index * (nm(PAIR_W) + ROW_GAP), PAIR_W, PAIR_L,
                   *pair_row(order), dummies=1)
            for index, order in enumerate((PAIR_ROW, PAIR_ROW[::-1]))]
    diff = rows[0].diff + rows[1].diff
    risers = {"fn": diff.left - 300 - RISER, "xp": diff.left - 300 - 3 * RISER,
              "fp": diff.right + 300, "xn": diff.right + 300 + 2 * RISER}
    pair_ring = guard_ring(cell, "n", db.Box(risers["xp"] - RISER, diff.bottom - 1000,
                                             risers["xn"] + 2 * RISER, diff.top + 1000))
    pair_well = pair_ring.enlarged(WELL, WELL)

    # p+ ring around both wells, with a bar between them
    outer = guard_ring(cell, "p", db.Box(min(tail_well.left, pair_well.left) - GAP, tail_well.bottom - GAP,
                                         max(tail_well.right, pair_well.right) + GAP, pair_well.top + GAP))
    inner = outer.enlarged(-TAP, -TAP)
    middle = tap(cell, "p", db.Box(inner.left, tail_well.top + GAP, inner.right, tail_well.top + GAP + TAP))

    def pad(net, y, side):
        return edge_pad(cell, pads, outer, net, y, side)

    def track(row, net, low, high, left, right):
        box = shape(cell, "met2", db.Box(left, row.diff.bottom + low, right, row.diff.bottom + high))
        for name, strip in row.strips:
            if name == net:
                via_stack(cell, strip & box, "met1", "met2")
        return box

    # tail array: vdda to its ring and the west pad, tail up to the pair's ring
    vdda = track(tail, "vdda", 5000, 7000, outer.left, tail_ring.right)
    for side in ring_sides(tail_ring):
        via_stack(cell, side & vdda, "met1", "met2")
    pad("vdda", vdda.center().y, "w")
    tail_bus = track(tail, "tail", 16000, 18000, tail.strips[1][1].left, tail.strips[-2][1].right)
    # tail leaves its bus straight up on met2, over both rings, to the pair's ring
    centre = snap(diff.center().x)
    strap = wire(cell, "met2", (centre, tail_bus.bottom), (centre, pair_ring.bottom + TAP), PAD)
    via_stack(cell, strap & db.Box(pair_ring.left, pair_ring.bottom, pair_ring.right, pair_ring.bottom + TAP),
              "met1", "met2")
    pads["tail"].append(strap & db.Box(strap.left, tail_ring.top, strap.right, pair_ring.bottom))
    [(net, _, bar)] = tail.bars
    via_stack(cell, bar, "li1", "met2")
    wire(cell, "met2", (bar.left, bar.center().y), (outer.right, bar.center().y), bar.height())
    pad(net, bar.center().y, "e")

    # substrate
    via_stack(cell, ring_sides(outer)[0] & pad("vss", middle.center().y, "w"), "met1", "met2")

    # pair rows: fn, tail and fp buses, mirrored in the second row
    slots = [(1500, 2500), (4500, 5500), (7500, 8500)]
    spans = collections.defaultdict(list)
    for row, order in zip(rows, (("fn", "tail", "fp"), ("fp", "tail", "fn"))):
        for net, (low, high) in zip(order, slots):
            strips = [strip for name, strip in row.strips if name == net]
            if net == "tail":
                box = track(row, net, low, high, pair_ring.left, pair_ring.right)
                for side in ring_sides(pair_ring):
                    via_stack(cell, side & box, "met1", "met2")
            elif net == "fn":
                box = track(row, net, low, high, risers["fn"], max(s.right for s in strips))
            else:
                box = track(row, net, low, high, min(s.left for s in strips), risers["fp"] + RISER)
            spans[net].append(box)
        for net, side, bar in row.bars:
            via_stack(cell, bar, "li1", "met2")
            end = risers[net] if net == "xp" else risers[net] + RISER
            exit = wire(cell, "met2", (bar.left if net == "xp" else bar.right, bar.center().y),
                        (end, bar.center().y), bar.height())
            spans[net].append(exit)

    # risers, and one pad for each net at the region's edge
    for net, x in risers.items():
        boxes = spans[net]
        riser = shape(cell, "met1", db.Box(x, min(b.bottom for b in boxes), x + RISER, max(b.top for b in boxes)))
        for box in boxes:
            via_stack(cell, riser & box, "met1", "met2")
    for net, box, side in (("xp", spans["xp"][1], "w"), ("fn", spans["fn"][0], "w"),
                           ("xn", spans["xn"][0], "e"), ("fp", spans["fp"][1], "e")):
        y = box.center().y
        if side == "w":
            wire(cell, "met2", (outer.left, y), (box.left, y), box.height())
        else:
            wire(cell, "met2", (box.right, y), (outer.right, y), box.height())
        pad(net, y, side)

    # region origin at its lower-left corner
    shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
    cell.transform(shift)
    return cell, {net: [box.transformed(shift) for box in boxes] for net, boxes in pads.items()}


# OTA loads. The sinks are two rows of three, ABB over BAA: both sides share the centroid along x
# and sit a third of a row pitch apart along y, at half the width of a single ABBAAB row.
SINK_ROWS = ("ABB", "BAA")
SINK_DRAINS = {"A": "fn", "B": "fp"}
SINK_W, SINK_L = 4, 20
CASCODE_W, CASCODE_L = 8, 1
TOP_ROWS = ("AB", "BA")
TOP_DRAINS = {"A": "sn", "B": "sp"}
TOP_W, TOP_L = 2, 8
# Twelve vcmfb top sources and the five diode units in one row. A run of diode units that ends on
# a vcmfb strip can only sit at a row end, so one unit does. sn and sp share their centroid, and
# the diode's lies 0.6 of a finger pitch from it.
CMFB_ROW = "SSDDPPPPSSDDPPSSD"
CMFB_DRAINS = {"S": "sn", "P": "sp", "D": "vcmfb"}
CMFB_W, CMFB_L = 1, 4
FACING = 2 * (BAND[1] + 20) + 270   # two rows with their gate bands face to face, npc apart
COLUMN = 1000                        # cascodes in from the ends of the sink array
TRACK = 400


def unit_strips(order, drains, source, first):
    """Strips of a row of unit fingers that share every strip with their neighbours."""
    strips = [first]
    for unit in order:
        drain = drains[unit]
        if strips[-1] not in (source, drain):
            raise ValueError(f"{order} would join {strips[-1]} and {drain}")
        strips.append(source if strips[-1] == drain else drain)
    return strips


def strap(cell, box, strips, net):
    """A met2 box with vias down to every met1 strip of net under it."""
    shape(cell, "met2", box)
    for name, strip in strips:
        if name == net and strip.overlaps(box):
            via_stack(cell, strip & box, "met1", "met2")
    return box


def draw_ota_load(layout):
    """The OTA's sinks, cascodes, top sources and vcmfb diode: returns the cell and {net: [met2 pads]}."""
    cell = layout.create_cell("raife_ota_load")
    pads = collections.defaultdict(list)

    # sinks, gate bars face to face between the rows
    sinks = [mosfet(cell, "nfet_01v8", 0, index * (nm(SINK_W) + FACING), SINK_W, SINK_L, ["vbn"] * len(order),
                    unit_strips(order, SINK_DRAINS, "vss", SINK_DRAINS[order[0]]), heads=head * len(order),
                    dummies=1)
             for index, (order, head) in enumerate(zip(SINK_ROWS, "ns"))]
    array = sinks[0].diff + sinks[1].diff
    risers = {"fn": array.left - 300 - RISER, "fp": array.right + 300}
    inner_left, inner_right = risers["fn"] - 1000, risers["fp"] + RISER + 1000

    # NMOS cascodes at the two ends above the sinks, mirrored
    width = 3 * (nm(CASCODE_L) + STRIP) + STRIP
    columns = {"n": array.left + COLUMN, "p": array.right - COLUMN - width}
    nmos_y = array.top + FACING
    nmos = {"n": mosfet(cell, "nfet_01v8", columns["n"], nmos_y, CASCODE_W, CASCODE_L, ["vbnc"],
                        ["fn", "outn"], heads="s", dummies=1),
            "p": mosfet(cell, "nfet_01v8", columns["p"], nmos_y, CASCODE_W, CASCODE_L, ["vbnc"],
                        ["outp", "fp"], heads="s", dummies=1)}
    bar_y = nmos["n"].diff.top + 1000

    # n-well: PMOS cascodes over the NMOS ones with the top sources between them, a channel for
    # sn, sp and vdda, and the vcmfb row on top
    ring_bottom = bar_y + TAP + GAP + WELL + TAP
    pmos_y = ring_bottom + 1000
    pmos = {"n": mosfet(cell, "pfet_01v8", columns["n"], pmos_y, CASCODE_W, CASCODE_L, ["vbpc"],
                        ["sn", "outn"], dummies=1),
            "p": mosfet(cell, "pfet_01v8", columns["p"], pmos_y, CASCODE_W, CASCODE_L, ["vbpc"],
                        ["outp", "sp"], dummies=1)}
    top_width = (len(TOP_ROWS[0]) + 2) * (nm(TOP_L) + STRIP) + STRIP
    top_y = pmos_y + (nm(CASCODE_W) - 2 * nm(TOP_W) - FACING) // 2
    tops = [mosfet(cell, "pfet_01v8", snap(array.center().x - top_width // 2),
                   top_y + index * (nm(TOP_W) + FACING), TOP_W, TOP_L, ["vbp"] * len(order),
                   unit_strips(order, TOP_DRAINS, "vdda", TOP_DRAINS[order[0]]), heads=head * len(order),
                   dummies=1)
            for index, (order, head) in enumerate(zip(TOP_ROWS, "ns"))]
    # vdda on both sides of sn and sp, so the two see the same neighbours
    channel = pmos["n"].diff.top + 1200
    tracks = [(net, db.Box(inner_left, channel + index * 700, inner_right, channel + index * 700 + TRACK))
              for index, net in enumerate(("vdda", "sn", "sp", "vdda"))]
    cmfb_width = (len(CMFB_ROW) + 2) * (nm(CMFB_L) + STRIP) + STRIP
    cmfb = mosfet(cell, "pfet_01v8", snap(array.center().x - cmfb_width // 2), tracks[-1][1].top + 500,
                  CMFB_W, CMFB_L, ["vcmfb"] * len(CMFB_ROW), unit_strips(CMFB_ROW, CMFB_DRAINS, "vdda", "vdda"),
                  dummies=1)
    ring = guard_ring(cell, "n", db.Box(inner_left + GAP + WELL + TAP, ring_bottom,
                                        inner_right - GAP - WELL - TAP, cmfb.diff.top + 1000))
    well = ring.enlarged(WELL, WELL)

    # p+ ring around everything, with a bar under the n-well
    outer = guard_ring(cell, "p", db.Box(inner_left, array.bottom - 1000, inner_right, well.top + GAP))
    tap(cell, "p", db.Box(inner_left, bar_y, inner_right, bar_y + TAP))

    def pad(net, y, side):
        edge_pad(cell, pads, outer, net, y, side)

    def across(net, bar, side):
        # Bias lines run the whole width, so they cross both sides of the differential wiring alike.
        y = bar.center().y
        wire(cell, "met2", (outer.left, y), (outer.right, y), bar.height())
        pad(net, y, side)

    # sink rows: fn and fp over the whole row to their risers, each between a vss track and
    # either another or the gate bar
    spans = collections.defaultdict(list)
    for row, order in zip(sinks, (("vss", "fn", "vss", "fp"), ("fn", "vss", "fp", "vss"))):
        for net, low in zip(order, (300, 1300, 2300, 3300)):
            left, right = {"fn": (risers["fn"], array.right), "fp": (array.left, risers["fp"] + RISER),
                           "vss": (outer.left, outer.right)}[net]
            box = db.Box(left, row.diff.bottom + low, right, row.diff.bottom + low + TRACK)
            spans[net].append(strap(cell, box, row.strips, net))
    for side in ring_sides(outer):
        for box in spans["vss"]:
            via_stack(cell, side & box, "met1", "met2")
    pad("vss", spans["vss"][0].center().y, "w")
    bars = [bar for row in sinks for _, _, bar in row.bars]
    for bar in bars:
        via_stack(cell, bar, "li1", "met2")
    middle = snap(array.center().x)
    shape(cell, "met1", db.Box(middle - 500, bars[0].bottom, middle + 500, bars[1].top))
    across("vbn", bars[0], "w")

    # NMOS cascodes: fn and fp in from the risers and out to the edge, vbnc across
    for key, net, side in (("n", "fn", "w"), ("p", "fp", "e")):
        device = nmos[key]
        strips = [strip for name, strip in device.strips if name == net]
        y = device.diff.bottom + 1000
        if side == "w":
            box = db.Box(outer.left, y, max(s.right for s in strips), y + TRACK)
        else:
            box = db.Box(min(s.left for s in strips), y, outer.right, y + TRACK)
        spans[net].append(strap(cell, box, device.strips, net))
        pad(net, box.center().y, side)
    for net, x in risers.items():
        boxes = spans[net]
        riser = shape(cell, "met1", db.Box(x, min(b.bottom for b in boxes), x + RISER, max(b.top for b in boxes)))
        for box in boxes:
            via_stack(cell, riser & box, "met1", "met2")
    gates = [nmos[key].bars[0][2] for key in "np"]
    for bar in gates:
        via_stack(cell, bar, "li1", "met2")
    across("vbnc", gates[0], "w")

    # outn and outp straight up on met2, over both rings, to the PMOS cascodes
    for key, net, side in (("n", "outn", "w"), ("p", "outp", "e")):
        strips = nmos[key].strips + pmos[key].strips
        own = [strip for name, strip in strips if name == net]
        lift = strap(cell, db.Box(min(s.left for s in own), nmos[key].diff.bottom + 2500,
                                  max(s.right for s in own), pmos[key].diff.bottom + 1500), strips, net)
        y = nmos[key].diff.bottom + 4200
        if side == "w":
            wire(cell, "met2", (outer.left, y), (lift.right, y), TRACK)
        else:
            wire(cell, "met2", (lift.left, y), (outer.right, y), TRACK)
        pad(net, y, side)

    # PMOS cascodes: vbpc across, sn and sp up out of the outer strip
    gates = [pmos[key].bars[0][2] for key in "np"]
    for bar in gates:
        via_stack(cell, bar, "li1", "met2")
    across("vbpc", gates[0], "e")
    # Strips and risers from below end on the lower vdda track, those from the vcmfb row on the upper one.
    below, above = dict(tracks[:3]), dict(tracks[1:])
    feeds = []
    for key, net, index in (("n", "sn", 0), ("p", "sp", -1)):
        device = pmos[key]
        own = [strip for name, strip in device.strips if name == net]
        top = device.diff.top
        strap(cell, db.Box(min(s.left for s in own), top - 1400, max(s.right for s in own), top - 1000),
              device.strips, net)
        strip = device.strips[index][1]
        feeds.append((net, shape(cell, "met1", db.Box(strip.left, top, strip.right, below[net].top))))

    # top sources: sn and sp on every row to their risers, vdda up the middle strip
    risers = {"sn": tops[0].diff.left - 300 - RISER, "sp": tops[0].diff.right + 300}
    spans = collections.defaultdict(list)
    for row in tops:
        for net, low in (("sn", 300), ("sp", 1300)):
            left, right = (risers["sn"], row.diff.right) if net == "sn" else (row.diff.left, risers["sp"] + RISER)
            box = db.Box(left, row.diff.bottom + low, right, row.diff.bottom + low + TRACK)
            spans[net].append(strap(cell, box, row.strips, net))
    for net, x in risers.items():
        riser = shape(cell, "met1", db.Box(x, spans[net][0].bottom, x + RISER, below[net].top))
        feeds.append((net, riser))
        for box in spans[net]:
            via_stack(cell, riser & box, "met1", "met2")
    [strip] = [strip for name, strip in tops[0].strips if name == "vdda"]
    feeds.append(("vdda", shape(cell, "met1", db.Box(strip.left, strip.bottom, strip.right, below["vdda"].top))))
    # Contact the vbp bars at their ends only, because the vdda strip crosses them in the middle.
    ends = [bar & db.Box(bar.right - 2000, bar.bottom, bar.right, bar.top) for row in tops for _, _, bar in row.bars]
    for end in ends:
        via_stack(cell, end, "li1", "met2")
    shape(cell, "met1", ends[0] + ends[1])
    across("vbp", ends[0], "e")

    # vcmfb row: diode drains up to the gate bar, the other strips down to the channel
    [(_, _, bar)] = cmfb.bars
    for net, strip in cmfb.strips[1:-1]:
        centre = strip.center().x
        if net == "vcmfb":
            shape(cell, "li1", db.Box(centre - 85, cmfb.diff.top, centre + 85, cmfb.diff.top + BAND[1]))
            shape(cell, "li1", db.Box(min(bar.right, centre - 85), bar.bottom, max(bar.left, centre + 85), bar.top))
        else:
            feeds.append((net, shape(cell, "met1", db.Box(strip.left, above[net].bottom, strip.right, strip.bottom))))
    via_stack(cell, bar, "li1", "met2")
    wire(cell, "met2", (bar.right, bar.center().y), (outer.right, bar.center().y), bar.height())
    pad("vcmfb", bar.center().y, "e")

    # channel: sn and sp from one PMOS cascode to the other, vdda between the n-well's sides
    for net, box in tracks:
        if net == "vdda":
            box = strap(cell, box & db.Box(ring.left, box.bottom, ring.right, box.top), feeds, net)
            for side in ring_sides(ring):
                via_stack(cell, side & box, "met1", "met2")
        else:
            strap(cell, db.Box(pmos["n"].diff.left, box.bottom, pmos["p"].diff.right, box.top), feeds, net)
    y = tracks[-1][1].center().y
    wire(cell, "met2", (outer.left, y), (ring.left, y), TRACK)
    pad("vdda", y, "w")

    # region origin at its lower-left corner
    shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
    cell.transform(shift)
    return cell, {net: [box.transformed(shift) for box in boxes] for net, boxes in pads.items()}


# CMFB amplifier. The sense pair is one ABBA row of lvt fingers, so cms and vcm share their
# centroid, with the tail under it and the dump diode and power-down pull-up in an n-well above.
SENSE_W, SENSE_L = 8, 4
SENSE_GATES = ("cms", "vcm", "vcm", "cms")
SENSE_STRIPS = ("dump", "cmfb_tail", "vcmfb", "cmfb_tail", "dump")
SENSE_TAIL_W, SENSE_TAIL_L = 6, 8
DUMP_UNITS = 5                       # same unit as the vcmfb diode
PULLUP_W, PULLUP_L = 0.42, 0.5


def draw_cmfb(layout):
    """The CMFB amplifier's pair, tail, dump diode and pull-up: returns the cell and {net: [met2 pads]}."""
    cell = layout.create_cell("raife_cmfb")
    pads = collections.defaultdict(list)

    # sense pair, cms contacted above and vcm below
    pair = mosfet(cell, "nfet_01v8_lvt", 0, 0, SENSE_W, SENSE_L, SENSE_GATES, SENSE_STRIPS, heads="nssn",
                  dummies=1)
    middle = pair.strips[3][1].center().x
    risers = {"dump": pair.diff.left - 300 - RISER, "vcmfb": pair.diff.right + 300}

    # tail below, one finger like its vbcm diode in the bias, with its drain strip under the middle
    # of the pair
    tail = mosfet(cell, "nfet_01v8", middle - nm(SENSE_TAIL_L) - STRIP - STRIP // 2, -1800 - nm(SENSE_TAIL_W),
                  SENSE_TAIL_W, SENSE_TAIL_L, ["vbcm"], ["vss", "cmfb_tail"], heads="s")

    # n-well between the risers: dump diode on the left, pull-up on the right
    ring_left = risers["dump"] + RISER + 200
    ring_right = risers["vcmfb"] - 200
    ring_bottom = pair.diff.top + BAND[1] + 20 + 1000
    row_y = ring_bottom + TAP + 700
    diode = mosfet(cell, "pfet_01v8", ring_left + TAP + 600, row_y, CMFB_W, CMFB_L, ["dump"] * DUMP_UNITS,
                   unit_strips("D" * DUMP_UNITS, {"D": "dump"}, "vdda", "vdda"))
    pullup_width = nm(PULLUP_L) + 2 * STRIP
    pullup = mosfet(cell, "pfet_01v8", ring_right - TAP - 600 - pullup_width,
                    row_y + (nm(CMFB_W) - nm(PULLUP_W)) // 2, PULLUP_W, PULLUP_L, ["bias_en"], ["vdda", "vcmfb"])
    ring = guard_ring(cell, "n", db.Box(ring_left + TAP, ring_bottom + TAP, ring_right - TAP,
                                        diode.diff.top + 1000))
    well = ring.enlarged(WELL, WELL)

    # p+ ring around everything
    outer = guard_ring(cell, "p", db.Box(risers["dump"] - 1000, tail.diff.bottom - 1000,
                                         risers["vcmfb"] + RISER + 1000, well.top + GAP))

    def pad(net, y, side):
        edge_pad(cell, pads, outer, net, y, side)

    def lead_out(bar, side):
        y = bar.center().y
        if side == "w":
            return wire(cell, "met2", (outer.left, y), (bar.right, y), bar.height())
        return wire(cell, "met2", (bar.left, y), (outer.right, y), bar.height())

    # tail: vss to the ring and the west pad, vbcm out east
    low = tail.diff.bottom + 500
    vss = strap(cell, db.Box(outer.left, low, outer.right, low + TRACK), tail.strips, "vss")
    for side in ring_sides(outer):
        via_stack(cell, side & vss, "met1", "met2")
    pad("vss", vss.center().y, "w")
    [(_, _, bar)] = tail.bars
    via_stack(cell, bar, "li1", "met2")
    lead_out(bar, "e")
    pad("vbcm", bar.center().y, "e")

    # The pair's two tail strips drop straight onto the tail's drain track, so both sides of the
    # pair see the same source wiring.
    sources = [strip for net, strip in pair.strips if net == "cmfb_tail"]
    low = tail.diff.top - 1200
    stubs = [("cmfb_tail", shape(cell, "met1", db.Box(strip.left, low, strip.right, strip.bottom)))
             for strip in sources]
    strap(cell, db.Box(sources[0].left, low, sources[-1].right, low + TRACK), tail.strips + stubs, "cmfb_tail")

    # Contact the vcm bar between the stubs only, because they cross it on met1.
    for net, _, bar in pair.bars:
        if net == "vcm":
            bar = bar & db.Box(middle - 500, bar.bottom, middle + 500, bar.top)
        via_stack(cell, bar, "li1", "met2")
        lead_out(bar, "w")
        pad(net, bar.center().y, "w")

    # pair drains: dump west to its riser, vcmfb east to its riser and the pad
    spans = collections.defaultdict(list)
    low = pair.diff.bottom + 3300
    spans["dump"].append(strap(cell, db.Box(risers["dump"], low, pair.diff.right, low + TRACK),
                               pair.strips, "dump"))
    low = pair.diff.bottom + 4300
    spans["vcmfb"].append(strap(cell, db.Box(pair.strips[3][1].left, low, outer.right, low + TRACK),
                                pair.strips, "vcmfb"))
    pad("vcmfb", low + TRACK // 2, "e")

    # dump diode: drains up to the gate bar on li1, the bar out west to the dump riser
    [(_, _, bar)] = diode.bars
    for net, strip in diode.strips:
        centre = strip.center().x
        if net == "dump":
            shape(cell, "li1", db.Box(centre - 85, diode.diff.top, centre + 85, diode.diff.top + BAND[1]))
            shape(cell, "li1", db.Box(min(bar.right, centre - 85), bar.bottom, max(bar.left, centre + 85), bar.top))
    via_stack(cell, bar, "li1", "met2")
    spans["dump"].append(wire(cell, "met2", (risers["dump"], bar.center().y), (bar.right, bar.center().y),
                              bar.height()))

    # vdda from the diode and pull-up sources to the ring and the west pad, vcmfb from the pull-up
    # drain to its riser
    low = row_y + 300
    strips = diode.strips + pullup.strips
    [source] = [strip for net, strip in pullup.strips if net == "vdda"]
    [drain] = [strip for net, strip in pullup.strips if net == "vcmfb"]
    vdda = strap(cell, db.Box(outer.left, low, source.right, low + TRACK), strips, "vdda")
    via_stack(cell, ring_sides(ring)[0] & vdda, "met1", "met2")
    pad("vdda", vdda.center().y, "w")
    spans["vcmfb"].append(strap(cell, db.Box(drain.left, low, risers["vcmfb"] + RISER, low + TRACK),
                                strips, "vcmfb"))

    # pull-up gate out east
    [(_, _, bar)] = pullup.bars
    via_stack(cell, bar, "li1", "met2")
    lead_out(bar, "e")
    pad("bias_en", bar.center().y, "e")

    # risers
    for net, x in risers.items():
        boxes = spans[net]
        riser = shape(cell, "met1", db.Box(x, min(b.bottom for b in boxes), x + RISER, max(b.top for b in boxes)))
        for box in boxes:
            via_stack(cell, riser & box, "met1", "met2")

    # region origin at its lower-left corner
    shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
    cell.transform(shift)
    return cell, {net: [box.transformed(shift) for box in boxes] for net, boxes in pads.items()}


# Wide-swing bias generator. The NMOS replicas of the sinks and cascodes run along the south
# edge and the PMOS replicas fill the north half. Every net leaves east on met2 to a met1 riser
# of its own in a channel along the east side, where the pads are.
BIAS_DUMMY_L = 1        # end dummies of the 4/20 sinks and the 2/8 rows
BIAS_TRACK = 340        # least met2 track that takes a via on a 0.26 um met1 strip
BIAS_PITCH = 600
BIAS_NEIGHBOUR = 650    # diffusion gap between devices side by side, for 0.38 um between implants
BIAS_FACING = 1700      # between rows whose end dummies head towards each other
BIAS_CHANNEL = 500      # riser pitch; risers are 300 wide
BIAS_CHANNEL_NETS = ["vbt", "vbp", "vbn", "vbnc", "vbpc", "vbcm", "bias_en", "bias_enb", "vdda"]


def dummied(cell, kind, x, y, w, l, gates, strips, heads):
    """A row whose two end dummies are BIAS_DUMMY_L long, each sharing the row's end strip.

    Full-length dummies would double a row of 20 um fingers. A short one still gives the end
    finger the same poly neighbour and diffusion beyond it.
    """
    pitch = nm(BIAS_DUMMY_L) + STRIP
    main = mosfet(cell, kind, x + pitch, y, w, l, gates, strips, heads)
    ends = [mosfet(cell, kind, x, y, w, BIAS_DUMMY_L, strips[:1], strips[:1] * 2, FLIP[heads[0]]),
            mosfet(cell, kind, main.diff.right - STRIP, y, w, BIAS_DUMMY_L, strips[-1:], strips[-1:] * 2,
                   FLIP[heads[-1]])]
    for end in ends:
        [(_, side, bar)] = end.bars
        left, right = end.strips[0][1].center().x - 85, end.strips[1][1].center().x + 85
        if side == "n":
            shape(cell, "li1", db.Box(left, end.diff.top, right, bar.top))
        else:
            shape(cell, "li1", db.Box(left, bar.bottom, right, end.diff.bottom))
    return Mos(main.diff + ends[0].diff + ends[1].diff, ends[0].strips[:1] + main.strips + ends[1].strips[1:],
               main.bars, main.box + ends[0].box + ends[1].box)


def diode(cell, device, index):
    """Tie strip index to the gate bar of the finger beside it, on li1."""
    [(_, side, bar)] = device.bars
    middle = device.strips[index][1].center().x
    if middle < bar.left:
        left, right = middle - 85, bar.left + 200
    else:
        left, right = bar.right - 200, middle + 85
    if side == "n":
        shape(cell, "li1", db.Box(left, device.diff.top, right, bar.top))
    else:
        shape(cell, "li1", db.Box(left, bar.bottom, right, device.diff.bottom))


def landing(cell, bar):
    """A met1 landing on the middle of a gate bar."""
    width = min(bar.width(), 400)
    left = snap(bar.center().x - width // 2)
    return via_stack(cell, db.Box(left, bar.bottom, left + width, bar.top), "li1", "met1")


def drop(cell, metal, track):
    """met1 from a strip or landing straight across to a met2 track, with the via there."""
    shape(cell, "met1", db.Box(metal.left, min(metal.bottom, track.bottom), metal.right, max(metal.top, track.top)))
    via_stack(cell, db.Box(metal.left, track.bottom, metal.right, track.top), "met1", "met2")


def draw_bias(layout):
    """The wide-swing bias generator: returns the cell and {net: [met2 pads]}."""
    cell = layout.create_cell("raife_bias")
    exits = collections.defaultdict(list)
    nfet, pfet = "nfet_01v8", "pfet_01v8"

    def track(devices, net, low, left, right=None, high=None):
        """met2 over the strips of net from left; with no right end it runs on to the net's riser."""
        high = low + BIAS_TRACK if high is None else high
        box = db.Box(left, low, left if right is None else right, high)
        for device in devices:
            for name, strip in device.strips:
                if name == net and strip.left >= left and (right is None or strip.right <= right):
                    via_stack(cell, db.Box(strip.left, low, strip.right, high), "met1", "met2")
        if right is None:
            exits[net].append(box)
        else:
            shape(cell, "met2", box)
        return box

    def join(devices, net, low):
        strips = [strip for device in devices for name, strip in device.strips if name == net]
        return track(devices, net, low, min(s.left for s in strips), max(s.right for s in strips))

    def gate_exit(bar, net, devices=()):
        """Contact a gate bar up to met2 at its east end and leave east along it."""
        via_stack(cell, db.Box(bar.right - 1000, bar.bottom, bar.right, bar.top), "li1", "met2")
        return track(devices, net, bar.bottom, bar.right - 1000, high=bar.top)

    def bar_exit(devices, net):
        """Gate bars side by side at one height, contacted up to met2 and led east."""
        for device in devices:
            via_stack(cell, device.bars[0][2], "li1", "met2")
        return track((), net, devices[0].bars[0][2].bottom, devices[0].bars[0][2].left,
                     high=devices[0].bars[0][2].top)

    def small_row(kind, x, y, specs):
        """Small devices side by side with heads south. A gap of -STRIP abuts the next on the last strip."""
        devices = []
        for w, l, gates, strips, gap, *own in specs:
            device = mosfet(cell, own[0] if own else kind, x, y, w, l, gates, strips, "s" * len(gates))
            devices.append(device)
            x = device.diff.right + gap
        return devices

    def strip_tracks(devices, nets, bottom):
        lines = {}
        for index, net in enumerate(nets):
            strips = [strip for device in devices for name, strip in device.strips if name == net]
            lines[net] = track((), net, bottom + index * BIAS_PITCH, min(s.left for s in strips))
            for strip in strips:
                drop(cell, strip, lines[net])
        return lines

    def gate_tracks(devices, nets, top):
        lines = {}
        for index, net in enumerate(nets):
            bars = [bar for device in devices for name, _, bar in device.bars if name == net]
            lines[net] = track((), net, top - BIAS_TRACK - index * BIAS_PITCH, min(b.left for b in bars))
            for bar in bars:
                drop(cell, landing(cell, bar), lines[net])
        return lines

    def tie(devices, net, y):
        for device in devices:
            for name, strip in device.strips:
                if name == net:
                    shape(cell, "met1", db.Box(strip.left, min(strip.bottom, y), strip.right, max(strip.top, y)))

    # sinks, two rows on one gate bar, and the NMOS cascodes beside them
    base = 1000
    sinks = [dummied(cell, nfet, 650, base, 4, 20, ["vbn"] * 2, ["nr", "vss", "nq"], "nn"),
             dummied(cell, nfet, 650, base + 5010, 4, 20, ["vbn"] * 2, ["nb", "vss", "nt"], "ss")]
    left = sinks[0].diff.right + BIAS_NEIGHBOUR
    cascodes = [mosfet(cell, nfet, left + index * (4160 + BIAS_NEIGHBOUR), base, 8, 1, ["vbnc"], pair, "n", dummies=1)
                for index, pair in enumerate((("nr", "vbn"), ("nq", "vbp"), ("nb", "vbpc"), ("nt", "vbt")))]
    for net, low in (("nr", 300), ("nq", 1100), ("nb", 5310), ("nt", 6110)):
        join(sinks + cascodes, net, base + low)
    south = {net: track([device], net, base + low, device.strips[2][1].left)
             for device, net, low in zip(cascodes[1:], ("vbp", "vbpc", "vbt"), (1900, 2700, 300))}
    south["vbn"] = gate_exit(sinks[0].bars[0][2], "vbn", cascodes)
    south["vbnc"] = bar_exit(cascodes, "vbnc")
    tie(sinks[:1], "vss", -TAP // 2)
    tie(sinks[1:], "vss", base)

    # vbcm diode and the small NMOS: strips reach up to tracks, gates down to tracks
    xmcd = mosfet(cell, nfet, 650, sinks[1].diff.top + 1100, 6, 8, ["vbcm"], ["vbcm", "vss"], "s", dummies=1)
    diode(cell, xmcd, 1)
    fence = xmcd.diff.top + 1100
    # The gate tracks run over the sinks' east strips and must clear their met1.
    lift = sinks[1].diff.top + 2700
    xmnd, xmse, xmsu, xmen, clamps, xmk3 = small_row(nfet, xmcd.diff.right + 800, lift, [
        (0.42, 5, ["vbnc"], ["vbnc", "vss"], BIAS_NEIGHBOUR),
        (0.42, 1, ["bias_en"], ["vdda", "nsu"], -STRIP),
        (0.42, 4, ["vbp"], ["nsu", "vbnc"], BIAS_NEIGHBOUR),
        (2, 0.5, ["bias_en"], ["iref", "vbn"], BIAS_NEIGHBOUR, "nfet_01v8_lvt"),
        (0.42, 0.5, ["bias_enb"] * 2, ["vbn", "vss", "vbnc"], BIAS_NEIGHBOUR),
        (0.42, 0.5, ["bias_enb", "bias_en"], ["vbcm", "vss", "bias_enb"], 0)])
    diode(cell, xmnd, 0)
    # XMSE and XMSU share nsu, which leaves their npc 0.25 apart, so one box covers both
    shape(cell, "npc", db.Box(xmse.bars[0][2].left - 20, lift - BAND[1] - 20, xmsu.bars[0][2].right + 20,
                              lift - BAND[0] + 20))
    middle = [xmcd, xmnd, xmse, xmsu, xmen, clamps, xmk3]
    lines = strip_tracks(middle, ("iref", "vbn", "vbcm", "vdda", "vbnc", "bias_enb"), lift + 770)
    lines.update(gate_tracks(middle[2:], ("bias_en", "vbp", "bias_enb"), lift - 1000))
    tie(middle, "vss", fence + TAP // 2)

    # lvt replica in a well of its own on nv
    floor = fence + TAP
    xmtr = mosfet(cell, "pfet_01v8_lvt", 2130, floor + 2430, 10, 2, ["vbn"] * 5, ["nv", "vbt"] * 3, dummies=1)
    island = guard_ring(cell, "n", db.Box(xmtr.diff.left - 700, xmtr.diff.bottom - 1000,
                                          xmtr.diff.right + 700, xmtr.diff.top + 1000))
    moat = guard_ring(cell, "p", island.enlarged(WELL + GAP, WELL + GAP))

    # tail replica and the small PMOS, in a vdda well beside it
    left = moat.right + GAP + WELL + TAP + 700
    xmtd = mosfet(cell, pfet, left, floor + GAP + WELL + TAP + 1000, 23.75, 8, ["vbt"], ["vdda", "nv"], "s",
                  dummies=1)
    top = xmtd.diff.top - 2900
    corner = small_row(pfet, xmtd.diff.right + 800, top, [
        (0.42, 2, ["vbpc"], ["vdda", "vbpc"], BIAS_NEIGHBOUR),
        (0.42, 0.5, ["bias_en"] * 2, ["vbp", "vdda", "vbpc"], BIAS_NEIGHBOUR),
        (0.42, 0.5, ["bias_en"] * 2, ["vbt", "vdda", "bias_enb"], 0)])
    diode(cell, corner[0], 1)
    tail_ring = guard_ring(cell, "n", db.Box(xmtd.diff.left - 700, xmtd.diff.bottom - 1000,
                                             corner[-1].diff.right + 700, xmtd.diff.top + 1000))
    strip_tracks(corner, ("vbp", "vbpc", "vbt", "bias_enb"), top + 770)
    gate_tracks(corner[1:], ("bias_en",), top - 1000)
    tie(corner, "vdda", tail_ring.top - TAP // 2)

    # nv from the island to the tail replica, vbt and vbn out of the island
    nv = track([xmtr, xmtd], "nv", floor + 2830, island.left,
               max(strip.right for name, strip in xmtd.strips if name == "nv"))
    for which in "we":
        via_stack(cell, ring_side(island, which) & nv, "met1", "met2")
    track([xmtr], "vbt", floor + 3630, xmtr.strips[2][1].left)
    vdda = track([xmtd], "vdda", floor + 4430, tail_ring.left,
                 max(strip.right for name, strip in xmtd.strips if name == "vdda"))
    via_stack(cell, ring_side(tail_ring, "w") & vdda, "met1", "met2")
    gate_exit(xmtd.bars[0][2], "vbt")
    gate_exit(xmtr.bars[0][2], "vbn")

    # top-source rows and PMOS cascodes along the north edge
    row = tail_ring.top + TAP + 1000
    heights = (row, row + 3010, row + 5010 + BIAS_FACING)
    rows = [dummied(cell, pfet, GAP + WELL + TAP + 700, y, 2, 8, ["vbp"] * 5, ["vdda", drain] * 3, heads * 5)
            for y, drain, heads in zip(heights, ("na", "np", "nc"), "nsn")]
    left = rows[0].diff.right + BIAS_NEIGHBOUR
    tops = [mosfet(cell, pfet, left + index * (4160 + BIAS_NEIGHBOUR), row, 8, 1, ["vbpc"], pair, "n", dummies=1)
            for index, pair in enumerate((("na", "vbnc"), ("np", "vbp"), ("nc", "vbcm")))]
    top_ring = guard_ring(cell, "n", db.Box(rows[0].diff.left - 700, tail_ring.top + TAP,
                                            tops[-1].diff.right + 700, rows[2].diff.top + 1000))
    # Row C swaps its two tracks to keep nc within the height of the cascode's strips.
    end = max(strip.right for device in rows for name, strip in device.strips if name == "vdda")
    for y, drain, (supply, own) in zip(heights, ("na", "np", "nc"), ((300, 1300), (300, 1300), (1300, 300))):
        line = track(rows, "vdda", y + supply, top_ring.left, end)
        via_stack(cell, ring_side(top_ring, "w") & line, "met1", "met2")
        join(rows + tops, drain, y + own)
    for y, net, device in ((row + 300, "vbnc", tops[0]), (heights[1] + 300, "vbcm", tops[2])):
        track([device], net, y, device.strips[2][1].left)
    gate_exit(rows[0].bars[0][2], "vbp", tops)
    gate_exit(rows[2].bars[0][2], "vbp")
    north = {"vbpc": bar_exit(tops, "vbpc")}
    north["vdda"] = via_stack(cell, db.Box(top_ring.right - TAP, row + 5500, top_ring.right, row + 5500 + BIAS_TRACK),
                              "met1", "met2")
    exits["vdda"].append(north["vdda"])

    # risers in the east channel, the substrate ring and its bar under the wells
    channel = max(cascodes[-1].diff.right, top_ring.right + WELL) + 400
    risers = {net: channel + index * BIAS_CHANNEL for index, net in enumerate(BIAS_CHANNEL_NETS)}
    outer = guard_ring(cell, "p", db.Box(0, 0, channel + len(BIAS_CHANNEL_NETS) * BIAS_CHANNEL + 600,
                                         top_ring.top + WELL + GAP))
    tap(cell, "p", db.Box(0, fence, channel - 500, fence + TAP))

    # pads on the east edge, each on a track of its net
    pads = collections.defaultdict(list)

    def pad(net, y):
        return edge_pad(cell, pads, outer, net, y, "e")

    iref = exits.pop("iref")[0]
    shape(cell, "met2", db.Box(iref.left, iref.bottom, outer.right, iref.top))
    pad("iref", iref.center().y)
    via_stack(cell, ring_side(outer, "e") & pad("vss", base + 6500), "met1", "met2")
    for net, line in (("vbt", south["vbt"]), ("vbp", south["vbp"]), ("vbn", south["vbn"]),
                      ("vbnc", south["vbnc"]), ("bias_en", lines["bias_en"]), ("vbcm", lines["vbcm"]),
                      ("vdda", north["vdda"]), ("vbpc", north["vbpc"])):
        y = line.center().y
        exits[net].append(wire(cell, "met2", (risers[net], y), (outer.right, y), BIAS_TRACK))
        pad(net, y)

    for net, boxes in exits.items():
        x = risers[net]
        riser = shape(cell, "met1", db.Box(x, min(b.bottom for b in boxes), x + 300, max(b.top for b in boxes)))
        for box in boxes:
            shape(cell, "met2", db.Box(min(box.left, x), box.bottom, max(box.right, x + 300), box.top))
            via_stack(cell, riser & db.Box(x, box.bottom, x + 300, box.top), "met1", "met2")

    # region origin at its lower-left corner
    shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
    cell.transform(shift)
    return cell, {net: [box.transformed(shift) for box in boxes] for net, boxes in pads.items()}


# Top level
# Regions sit in two rows around a routing channel. Each pad drops to met3, runs out along its
# edge into the gap beside its region, and a met4 column takes it to its net's met3 track in the
# channel. Regions use nothing above met2, so the columns and tracks cross them freely.
PORTS = ("xp", "xn", "outp", "outn", "cms", "vcm", "iref", "bias_en", "vdda", "vss")
ROWS = (("pair_tail", "bias"), ("ota_load", "cmfb"))  # top row, then bottom row
ROUTE_PITCH = 1600
JOG = 600
COLUMN_WIDTH = 800
TRACK_WIDTH = 800
MARGIN = 2000


def region_pads(pads, width):
    """Pads on the west and east edges, as (net, box) lists; pads inside the region are not routed."""
    west = [(net, box) for net, boxes in pads.items() for box in boxes if box.left < PAD]
    east = [(net, box) for net, boxes in pads.items() for box in boxes if box.right > width - PAD]
    return sorted(west, key=lambda item: item[1].bottom), sorted(east, key=lambda item: item[1].bottom)


def draw_core(layout, top, regions):
    """Place the regions, route every net with two or more pads and every port, and label the ports."""
    drawn = {name: function(layout) for name, function in regions.items()}
    edges = {name: region_pads(pads, cell.bbox().width()) for name, (cell, pads) in drawn.items()}

    # nets to route, and the channel's tracks
    count = collections.Counter(net for _, pads in drawn.values() for net, boxes in pads.items()
                                 for _ in boxes)
    nets = sorted(net for net in count if count[net] > 1 or net in PORTS)
    track_y = {net: index * ROUTE_PITCH + TRACK_WIDTH // 2 for index, net in enumerate(nets)}
    channel = len(nets) * ROUTE_PITCH

    # placement: rows above and below the channel, with the pads' columns in the gaps
    def place(row_index, start):
        x, found = start, []
        for name in ROWS[row_index]:
            cell, _ = drawn[name]
            west, east = edges[name]
            x += len(west) * ROUTE_PITCH
            y = channel + MARGIN if row_index == 0 else -MARGIN - cell.bbox().height()
            origin = db.Vector(x, y)
            found.append((name, x, y, None, None))
            for slot, (net, box) in enumerate(reversed(west)):
                found.append((None, x - (slot + 1) * ROUTE_PITCH, y, net, box.moved(origin)))
            x += cell.bbox().width()
            for slot, (net, box) in enumerate(east):
                found.append((None, x + slot * ROUTE_PITCH + ROUTE_PITCH // 2, y, net, box.moved(origin)))
            x += len(east) * ROUTE_PITCH + MARGIN
        return found

    def reach(row_index, net):
        """The column's span inside the channel."""
        return (track_y[net], channel) if row_index == 0 else (0, track_y[net])

    upper = place(0, MARGIN)
    for shift in range(0, 40 * ROUTE_PITCH, ROUTE_PITCH // 2):
        lower = place(1, MARGIN + shift)
        clash = [(a, b) for (_, xa, _, a, _) in upper if a in track_y
                 for (_, xb, _, b, _) in lower if b in track_y
                 if abs(xa - xb) < ROUTE_PITCH and a != b
                 and max(reach(0, a)[0], reach(1, b)[0]) < min(reach(0, a)[1], reach(1, b)[1])]
        if not clash:
            break
    else:
        raise ValueError("no offset of the lower row keeps its columns clear of the upper row's")

    columns = []
    for name, x, y, net, box in upper + lower:
        if name:
            top.insert(db.CellInstArray(drawn[name][0].cell_index(), db.Trans(x, y)))
        else:
            columns.append((net, x, box))

    # pad to column to track
    spans = collections.defaultdict(list)
    for net, x, box in columns:
        if net not in track_y:
            continue
        y = box.center().y
        # Pads of one edge can stand 0.2 um apart, so their met3 is only as tall as the jog.
        via_stack(top, db.Box(box.left, y - JOG // 2, box.right, y + JOG // 2), "met2", "met3")
        jog = wire(top, "met3", (min(x, box.left), y), (max(x, box.right), y), JOG)
        landing = db.Box(x - COLUMN_WIDTH // 2, y - COLUMN_WIDTH // 2, x + COLUMN_WIDTH // 2, y + COLUMN_WIDTH // 2)
        via_stack(top, landing, "met3", "met4")
        wire(top, "met4", (x, y), (x, track_y[net]), COLUMN_WIDTH)
        end = db.Box(x - COLUMN_WIDTH // 2, track_y[net] - TRACK_WIDTH // 2,
                     x + COLUMN_WIDTH // 2, track_y[net] + TRACK_WIDTH // 2)
        via_stack(top, end, "met3", "met4")
        spans[net].append(x)

    # tracks, and ports on the west edge of the channel
    for net in nets:
        xs = spans[net]
        left = 0 if net in PORTS else min(xs) - COLUMN_WIDTH // 2
        track = wire(top, "met3", (left, track_y[net]), (max(xs) + COLUMN_WIDTH // 2, track_y[net]), TRACK_WIDTH)
        if net in PORTS:
            pin(top, "met3", db.Box(track.left, track.bottom, track.left + TRACK_WIDTH, track.top), net)
    missing = [net for net in PORTS if net not in nets]
    if missing:
        raise ValueError(f"no region has a pad for the ports {', '.join(missing)}")


def main():
    parser = argparse.ArgumentParser(description="Draw the Raife core layout.")
    parser.add_argument("-o", "--output", default="build/raife_core.gds")
    parser.add_argument("--top", default="raife_core", help="name of the top cell")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(arguments.top)
    regions = {name: globals()[f"draw_{name}"] for row in ROWS for name in row}
    draw_core(layout, top, regions)

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"{output}: {arguments.top}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
