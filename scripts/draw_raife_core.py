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

    def edge_pad(net, y, side):
        x = outer.left if side == "w" else outer.right - PAD
        box = shape(cell, "met2", db.Box(x, y - PAD // 2, x + PAD, y + PAD // 2))
        pads[net].append(box)
        return box

    def track(row, net, low, high, left, right):
        box = shape(cell, "met2", db.Box(left, row.diff.bottom + low, right, row.diff.bottom + high))
        for name, strip in row.strips:
            if name == net:
                via_stack(cell, strip & box, "met1", "met2")
        return box

    def ring_sides(ring):
        return (db.Box(ring.left, ring.bottom, ring.left + TAP, ring.top),
                db.Box(ring.right - TAP, ring.bottom, ring.right, ring.top))

    # tail array: vdda to its ring and the west pad, tail up to the pair's ring
    vdda = track(tail, "vdda", 5000, 7000, outer.left, tail_ring.right)
    for side in ring_sides(tail_ring):
        via_stack(cell, side & vdda, "met1", "met2")
    edge_pad("vdda", vdda.center().y, "w")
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
    edge_pad(net, bar.center().y, "e")

    # substrate
    via_stack(cell, ring_sides(outer)[0] & edge_pad("vss", middle.center().y, "w"), "met1", "met2")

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
        edge_pad(net, y, side)

    # region origin at its lower-left corner
    shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
    cell.transform(shift)
    return cell, {net: [box.transformed(shift) for box in boxes] for net, boxes in pads.items()}


def main():
    parser = argparse.ArgumentParser(description="Draw the Raife core layout.")
    parser.add_argument("-o", "--output", default="build/raife_core.gds")
    parser.add_argument("--top", default="raife_core", help="name of the top cell")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(arguments.top)
    region, pads = draw_pair_tail(layout)
    top.insert(db.CellInstArray(region.cell_index(), db.Trans()))
    for net, boxes in sorted(pads.items()):
        pin(top, "met2", boxes[0], net)

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"{output}: {arguments.top}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
