"""drawing primitives shared by the layout scripts (gdstk, SKY130)"""

import json
import math
import os

import gdstk

# GDS layers (sky130A.lyp)
DNWELL, NWELL, DIFF, TAP = (64, 18), (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
NSDM, PSDM, RPM, LVTN = (93, 44), (94, 20), (86, 20), (125, 44)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20))
CAPM = (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

# cut, spacing, enclosures below and above
CUTS = {M1: (MCON, 0.17, 0.19, 0.0, 0.06), M2: (VIA1, 0.15, 0.17, 0.085, 0.085),
        M3: (VIA2, 0.2, 0.2, 0.085, 0.065), M4: (VIA3, 0.2, 0.2, 0.09, 0.065)}
METALS = [LI, M1, M2, M3, M4]

# device pitch and rules used below
GATE_PITCH = 0.48      # gate to gate at l = 0.15, one contact column between
COLUMN = GATE_PITCH - 0.15   # contact column between two gates, at any gate length
END = 0.31             # end contact column: diffusion edge to the first gate
DNW_SPACE = 6.3        # dnwell.3

# res_high_po heads: the kit's licon slots, 0.19 x 2.0 um at a 0.71 um pitch, as many as fit
# across the width inside 0.08 um of poly (one at 0.69 um, two at 1.41, four at 2.85)
RES_SLOT_PITCH = 0.71


def snap(value):
    return round(value / 0.005) * 0.005


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        # centred array of cuts
        pitch = size + space
        nx = max(int((x1 - x0 - size) // pitch + 1e-9) + 1, 0)
        ny = max(int((y1 - y0 - size) // pitch + 1e-9) + 1, 0)
        if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
            raise ValueError(f"no room for a {layer} cut in {x0, y0, x1, y1}")
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * pitch, sy + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        # via stack, lower to upper metal
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.rect(METALS[index], x0, y0, x1, y1)
        for index in range(first + 1, last + 1):
            layer, size, space, low, high = CUTS[METALS[index]]
            enc = max(low, high)
            self.cuts(layer, size, space, x0 + enc, y0 + enc, x1 - enc, y1 - enc)

    def label(self, layer, text, x0, y0, x1, y1):
        box = self.rect(layer, x0, y0, x1, y1)
        self.rect(PIN[layer], *box)
        self.cell.add(gdstk.Label(text, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2),
                                  layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def tap_strip(self, implant, x0, y0, x1, y1, metal=True):
        # tap strip up to metal 1
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        horizontal = x1 - x0 > y1 - y0
        if horizontal:
            cy = (y0 + y1) / 2
            self.cuts(LICON, 0.17, 0.17, x0 + 0.12, cy - 0.085, x1 - 0.12, cy + 0.085)
            self.rect(LI, x0 + 0.04, cy - 0.085, x1 - 0.04, cy + 0.085)
            if metal:
                self.cuts(MCON, 0.17, 0.19, x0 + 0.12, cy - 0.085, x1 - 0.12, cy + 0.085)
                self.rect(M1, x0 + 0.06, cy - 0.145, x1 - 0.06, cy + 0.145)
        else:
            cx = (x0 + x1) / 2
            self.cuts(LICON, 0.17, 0.17, cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12)
            self.rect(LI, cx - 0.085, y0 + 0.04, cx + 0.085, y1 - 0.04)
            if metal:
                self.cuts(MCON, 0.17, 0.19, cx - 0.085, y0 + 0.12, cx + 0.085, y1 - 0.12)
                self.rect(M1, cx - 0.145, y0 + 0.06, cx + 0.145, y1 - 0.06)


def area_perim(polygons):
    area = sum(p.area() for p in polygons)
    perim = sum(p.perimeter() for p in polygons)
    return area, perim


def contact_column(c, x, y, width):
    """A contact column across a diffusion of `width` from y: licon, li and mcon."""
    c.cuts(LICON, 0.17, 0.17, x - 0.085, y + 0.215, x + 0.085, y + width - 0.215)
    c.rect(LI, x - 0.085, y + 0.135, x + 0.085, y + width - 0.135)
    c.cuts(MCON, 0.17, 0.19, x - 0.085, y + 0.3, x + 0.085, y + width - 0.3)


def gate_contact(c, x, bar):
    """A gate bar's contact up to the metal 2 gate bus over a source column at x; bar is the
    diffusion's top edge, under the bar."""
    c.rect(MCON, x - 0.085, bar + 0.29, x + 0.085, bar + 0.46)
    c.rect(M1, x - 0.175, bar + 0.2, x + 0.175, bar + 0.54)
    c.rect(VIA1, x - 0.075, bar + 0.3, x + 0.075, bar + 0.45)


def device(top, x0, y0, width, fingers, rows, body_strap=True, gate_top=None,
           length=0.15, wells=True, lvt=False, shorted=False):
    """One nfet_01v8 (lvt: _lvt) of `fingers` fingers `width` wide and `length` long, in
    `rows` equal rows; with wells, in its p-well, deep n-well and n-well ring on the drain,
    else on the plain substrate. Returns its handles.

    Local frame: the first row's diffusion starts at (0, 0). Sources are the even
    contact columns (both row ends), drains the odd ones. The source exit is at the lower
    left, the drain exit at the lower right, the gate collector leaves upward on metal 2.
    shorted (a MOS capacitor): each row's drain bus is joined on metal 1 to the next source
    bus, so that each row's current leaves by either collector.
    """
    c = Cell("_")
    per_row = fingers // rows
    if per_row * rows != fingers or per_row % 2:
        raise ValueError(f"{fingers} fingers do not split into {rows} rows of an even count")
    # one contact column between gates at any length; 0.48 at l = 0.15
    p = GATE_PITCH + (length - 0.15)
    span = per_row * p
    pitch = width + 1.95
    top_tap = rows * pitch
    for row in range(rows + 1):
        y = row * pitch
        # p-well tap and source bus
        c.tap_strip(PSDM, -0.5, y - 0.8, span + 0.5, y - 0.45, metal=body_strap)
        c.rect(M1, -1.2, y - 0.77, span + 0.44, y - 0.48)
        if row == rows:
            break
        c.rect(DIFF, -0.145, y, span + 0.145, y + width)
        c.rect(NSDM, -0.27, y - 0.325, span + 0.27, y + width + 0.125)
        if lvt:
            # lvtn.4b: 0.18 um beyond every gate
            c.rect(LVTN, -0.27, y - 0.2, span + 0.27, y + width + 0.2)
        for k in range(per_row):
            gx = (k + 0.5) * p
            c.rect(POLY, gx - length / 2, y - 0.13, gx + length / 2, y + width + 0.55)
            c.rect(LICON, gx - 0.085, y + width + 0.29, gx + 0.085, y + width + 0.46)
        # gate bar over the row
        c.rect(POLY, 0.5 * p - 0.165, y + width + 0.2, (per_row - 0.5) * p + 0.165, y + width + 0.55)
        c.rect(NPC, 0.5 * p - 0.185, y + width + 0.19, (per_row - 0.5) * p + 0.185, y + width + 0.56)
        c.rect(LI, 0.5 * p - 0.165, y + width + 0.29, (per_row - 0.5) * p + 0.165, y + width + 0.46)
        # gate bus on metal 2
        c.rect(M2, -1.2, y + width + 0.2, (per_row - 2) * p + 0.175, y + width + 0.55)
        for j in range(2, per_row - 1, 2):
            gate_contact(c, j * p, y + width)
        # drain bus to the ring (or to the drain collector)
        c.rect(M1, p - 0.115, y + width + 0.68, span + 1.3, y + width + 0.95)
        if shorted:
            # drain bus onto the next source bus
            c.rect(M1, p - 0.115, y + width + 0.95, span + 0.44, y + pitch - 0.77)
        for j in range(per_row + 1):
            x = j * p
            contact_column(c, x, y, width)
            if j % 2 == 0:
                c.rect(M1, x - 0.115, y - 0.77, x + 0.115, y + width - 0.2)
            else:
                c.rect(M1, x - 0.115, y + 0.2, x + 0.115, y + width + 0.95)
    # source collector and exit
    c.rect(M1, -1.2, -2.0, -0.7, top_tap - 0.48)
    c.via(M1, M3, -1.2, -2.0, -0.7, -1.2)
    # gate collector, leaving upward
    gate_top = top_tap + 2.2 if gate_top is None else gate_top
    c.rect(M2, -1.2, width + 0.2, -0.7, gate_top)
    handles = {
        "source": (x0 - 1.2, y0 - 2.0, x0 - 0.7, y0 - 1.2),
        "gate": (x0 - 1.2, y0 + gate_top - 0.5, x0 - 0.7, y0 + gate_top),
        "span": span,
        "top_tap": top_tap,
    }

    if wells:
        handles.update(_wells(c, x0, y0, span, pitch, width, top_tap))
    else:
        # drain collector beside the row ends, clear of the source buses
        c.rect(M1, span + 0.8, -2.0, span + 1.3, top_tap - pitch + width + 0.95)
        c.via(M1, M3, span + 0.8, -2.0, span + 1.6, -1.2)
        handles["drain"] = (x0 + span + 0.8, y0 - 2.0, x0 + span + 1.6, y0 - 1.2)
    for poly in c.cell.polygons:
        top.cell.add(poly.copy().translate(x0, y0))
    return handles


def _wells(c, x0, y0, span, pitch, width, top_tap):
    # n-well ring on the drain
    hole = (-1.55, -2.35, span + 0.8, top_tap - 0.1)
    c.rect(DNWELL, hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    ring_out = (hole[0] - 1.43, hole[1] - 1.43, hole[2] + 1.43, hole[3] + 1.43)
    hole_poly = gdstk.rectangle(hole[:2], hole[2:])
    ring = gdstk.boolean(gdstk.rectangle(ring_out[:2], ring_out[2:]), hole_poly, "not",
                         layer=NWELL[0], datatype=NWELL[1])
    for poly in ring:
        c.cell.add(poly)
    a, b = 0.18, 0.63
    sides = [(hole[0] - b, hole[1] - b, hole[0] - a, hole[3] + b),
             (hole[2] + a, hole[1] - b, hole[2] + b, hole[3] + b),
             (hole[0] - a, hole[1] - b, hole[2] + a, hole[1] - a),
             (hole[0] - a, hole[3] + a, hole[2] + a, hole[3] + b)]
    for x0s, y0s, x1s, y1s in sides:
        c.tap_strip(NSDM, x0s, y0s, x1s, y1s)
    # drain exits, bottom and top
    c.via(M1, M3, hole[2] + 0.2, -2.0, hole[2] + 1.0, -1.2)
    drain_top = (hole[2] + 0.2, top_tap - pitch + width + 0.68, hole[2] + 1.0, top_tap - pitch + width + 1.48)
    c.via(M1, M3, *drain_top)

    wells = {
        "pw2dn_area": area_perim([hole_poly])[0], "pw2dn_perim": area_perim([hole_poly])[1],
        "ps2dn_area": area_perim([gdstk.rectangle(ring_out[:2], ring_out[2:])])[0],
        "ps2dn_perim": area_perim([gdstk.rectangle(ring_out[:2], ring_out[2:])])[1],
        "dnwell_area": (hole[2] - hole[0] + 2.06) * (hole[3] - hole[1] + 2.06),
    }
    wells["nwell_outside_area"] = wells["ps2dn_area"] - wells["dnwell_area"]
    return {
        "dnwell": (x0 + hole[0] - 1.03, y0 + hole[1] - 1.03, x0 + hole[2] + 1.03, y0 + hole[3] + 1.03),
        "ring": tuple(v + (x0 if i % 2 == 0 else y0) for i, v in enumerate(ring_out)),
        "drain": (x0 + hole[2] + 0.2, y0 - 2.0, x0 + hole[2] + 1.0, y0 - 1.2),
        "drain_top": (x0 + drain_top[0], y0 + drain_top[1], x0 + drain_top[2], y0 + drain_top[3]),
        "wells": wells,
    }


def diffusion(fingers, rows, width):
    """Drain and source junction areas (um2) and perimeters (um) of a device drawn by
    device(): drains the odd contact columns, sources the even ones, the two ends of a row
    sources of END um; each column's perimeter counts both its sides and both its ends."""
    per_row = fingers // rows
    drains = rows * (per_row // 2)
    inner = rows * (per_row // 2 + 1) - 2 * rows
    return {"ad": drains * COLUMN * width, "pd": drains * 2 * (width + COLUMN),
            "as": (inner * COLUMN + 2 * rows * END) * width,
            "ps": inner * 2 * (width + COLUMN) + 2 * rows * 2 * (width + END)}


def interleave(counts):
    """A row of drain columns shared out among devices (name -> columns), mirrored about its
    middle so that each device's centroid sits at the row's centre: each half holds half of
    every device's columns, spread as evenly as they go, and the odd columns left over stand
    in the middle, the device with the fewest at the very centre."""
    half = _spread({name: count // 2 for name, count in counts.items()})
    middle = []
    odd = sorted((name for name, count in counts.items() if count % 2), key=lambda n: (counts[n], n))
    for k, name in enumerate(odd):
        middle = [name] + middle if k % 2 else middle + [name]
    return half[::-1] + middle + half


def _spread(counts):
    """At each place the device furthest behind its share at that place's middle."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for i in range(total):
        name = max(counts, key=lambda n: (counts[n] * (i + 0.5) / total - placed[n], counts[n], n))
        placed[name] += 1
        order.append(name)
    return order


def mirror_row(top, x0, y0, width, length, owners, pmos=False, line_pitch=0.9):
    """A current mirror's devices interdigitated in one row with a dummy at each end: the
    drain columns in the order `owners` gives (each column two fingers of its owner), every
    source on one net, one gate bar over the active fingers, each dummy's gate tied to its
    outer source column. pmos: p+ diffusion in an n-well tapped on the source bus.

    Local frame: diffusion from (0, 0). The source bus and its tap strip run under the row,
    the gate bar over it, and above the bar one metal 2 line per owner, which each of its
    drain columns reaches on metal 1. Exits on metal 3: the source at the lower left, the
    gate at the left of the bar, each owner's line at the right, lower lines nearer.
    Returns the exits, the span and each owner's column positions."""
    c = Cell("_")
    p = GATE_PITCH + (length - 0.15)
    drains = len(owners)
    gates = 2 * drains + 2
    span = gates * p
    names = sorted(set(owners), key=owners.index)
    line_y = {name: width + 0.95 + k * line_pitch for k, name in enumerate(names)}
    implant, tap_implant = (PSDM, NSDM) if pmos else (NSDM, PSDM)
    # source bus and the body's tap strip under it
    c.tap_strip(tap_implant, -0.5, -0.8, span + 0.5, -0.45)
    c.rect(M1, -1.2, -0.77, span + 0.44, -0.48)
    c.rect(DIFF, -0.145, 0.0, span + 0.145, width)
    c.rect(implant, -0.27, -0.325, span + 0.27, width + 0.125)
    if pmos:
        c.rect(NWELL, -1.0, -1.2, span + 1.0, width + 0.7)
    for k in range(gates):
        gx = (k + 0.5) * p
        c.rect(POLY, gx - length / 2, -0.13, gx + length / 2, width + 0.55)
        c.rect(LICON, gx - 0.085, width + 0.29, gx + 0.085, width + 0.46)
    # gate bar over the active fingers, its li and the nitride cut over every gate contact
    first, last = 1.5 * p, (gates - 1.5) * p
    c.rect(POLY, first - length / 2, width + 0.2, last + length / 2, width + 0.55)
    c.rect(LI, first - 0.165, width + 0.29, last + 0.165, width + 0.46)
    c.rect(NPC, 0.5 * p - 0.35, width + 0.19, (gates - 0.5) * p + 0.35, width + 0.56)
    # dummies: gate contact to the outer source column on metal 1
    for gx, column in ((0.5 * p, 0.0), ((gates - 0.5) * p, span)):
        c.rect(LI, gx - 0.085, width + 0.21, gx + 0.085, width + 0.54)
        c.rect(MCON, gx - 0.085, width + 0.29, gx + 0.085, width + 0.46)
        c.rect(M1, min(column - 0.115, gx - 0.145), width + 0.2, max(column + 0.115, gx + 0.145), width + 0.55)
    # gate bus on metal 2 from the bar's contacts over the source columns to the left exit
    c.rect(M2, -2.4, width + 0.2, (gates - 3) * p + 0.175, width + 0.55)
    for j in range(3, gates - 2, 2):
        gate_contact(c, j * p, width)
    gate = c.rect(M2, -2.4, width + 0.09, -1.8, width + 0.66)
    c.via(M2, M3, *gate)
    # contact columns: sources down to the bus, drains up to their owner's line
    columns = {name: [] for name in names}
    for j in range(gates + 1):
        x = j * p
        contact_column(c, x, 0.0, width)
        if j % 2 or j in (0, gates):
            c.rect(M1, x - 0.115, -0.77, x + 0.115, width + (0.55 if j in (0, gates) else -0.2))
        else:
            name = owners[j // 2 - 1]
            columns[name].append(x0 + x)
            y = line_y[name]
            c.rect(M1, x - 0.115, 0.2, x + 0.115, y + 0.38)
            c.rect(M1, x - 0.16, y + 0.12, x + 0.16, y + 0.38)
            c.rect(VIA1, x - 0.075, y + 0.175, x + 0.075, y + 0.325)
    # owners' lines, each out to its exit at the right
    lines = {}
    for k, name in enumerate(names):
        y = line_y[name]
        xe = span + 1.2 + 1.2 * k
        c.rect(M2, min(columns[name]) - x0 - 0.2, y, xe + 0.6, y + 0.5)
        box = (xe, y - 0.035, xe + 0.6, y + 0.535)
        c.via(M2, M3, *box)
        lines[name] = (x0 + box[0], y0 + box[1], x0 + box[2], y0 + box[3])
    # source collector and exit
    c.rect(M1, -1.2, -2.0, -0.7, -0.48)
    c.via(M1, M3, -1.2, -2.0, -0.7, -1.2)
    for poly in c.cell.polygons:
        top.cell.add(poly.copy().translate(x0, y0))
    centre = x0 + span / 2
    return {"source": (x0 - 1.2, y0 - 2.0, x0 - 0.7, y0 - 1.2),
            "gate": (x0 + gate[0], y0 + gate[1], x0 + gate[2], y0 + gate[3]),
            "lines": lines, "span": span, "columns": columns,
            "centroid_um": {name: sum(xs) / len(xs) - centre for name, xs in columns.items()},
            "top": y0 + max(line_y.values()) + 0.5}


def mim(top, x0, y0, w, l):
    """cap_mim_m3_1 with its capm at (x0, y0): metal 3 bottom plate, metal 4 top plate."""
    top.rect(CAPM, x0, y0, x0 + w, y0 + l)
    top.rect(M3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    top.cuts(VIA3, 0.2, 0.2, x0 + 0.4, y0 + 0.4, x0 + w - 0.4, y0 + l - 0.4)
    return top.rect(M4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)


def res_slots(w):
    """The licon slots across a res_high_po head of poly width w."""
    if w < 0.35 - 1e-9:
        raise ValueError(f"a res_high_po is at least 0.35 um wide, not {w}")
    return int((w - 0.35) / RES_SLOT_PITCH + 1e-9) + 1


def resistor(top, xc, yc, w, l, horizontal=False):
    """res_high_po standing upright at (xc, yc), or lying with its heads left and right;
    returns its lower and upper (left and right) metal 1 heads.

    Each head holds the kit's 0.19 x 2.0 um licon slots across the width, li over the whole
    width and columns of mcon 0.36 um apart."""
    if horizontal:
        # drawn upright at the origin, then turned a quarter left about it
        part = Cell("_")
        heads = resistor(part, 0.0, 0.0, w, l)
        for poly in part.cell.polygons:
            top.cell.add(poly.copy().rotate(math.pi / 2).translate(xc, yc))
        turned = [(snap(xc - y1), snap(yc + x0), snap(xc - y0), snap(yc + x1)) for x0, y0, x1, y1 in heads]
        return sorted(turned)
    slots = res_slots(w)
    half = w / 2
    h = l / 2
    top.rect(POLY, xc - half, yc - h - 2.08, xc + half, yc + h + 2.08)
    top.rect(POLYRES, xc - half, yc - h, xc + half, yc + h)
    top.rect(RPM, xc - half - 0.29, yc - h - 2.28, xc + half + 0.29, yc + h + 2.28)
    top.rect(PSDM, xc - half - 0.29, yc - h - 2.28, xc + half + 0.29, yc + h + 2.28)
    top.rect(NPC, xc - half - 0.095, yc - h - 2.175, xc + half + 0.095, yc + h + 2.175)
    metal = half - 0.05
    columns = int((2 * (metal - 0.03) + 0.19) / 0.36 + 1e-9)
    heads = []
    for sign in (-1, 1):
        def span(a, b):
            return sorted((yc + sign * a, yc + sign * b))
        for k in range(slots):
            sx = xc + (k - (slots - 1) / 2) * RES_SLOT_PITCH
            top.rect(LICON, sx - 0.095, span(h, h + 2.0)[0], sx + 0.095, span(h, h + 2.0)[1])
        top.rect(LI, xc - half, span(h - 0.08, h + 2.08)[0], xc + half, span(h - 0.08, h + 2.08)[1])
        y0, y1 = span(h + 0.01, h + 1.98)
        for k in range(columns):
            dx = (k - (columns - 1) / 2) * 0.36
            top.cuts(MCON, 0.17, 0.19, xc + dx - 0.085, y0, xc + dx + 0.085, y1)
        y0, y1 = span(h - 0.055, h + 2.05)
        heads.append(top.rect(M1, xc - metal, y0, xc + metal, y1))
    return heads


def schematic_sizes(path):
    """Device sizes as a circuits/*.sp subcircuit writes them, by instance name."""
    return {name: params for name, (nets, model, params) in schematic_devices(path).items()}


def schematic_devices(path):
    """Each instance of a circuits/*.sp subcircuit: its nets, its model and its sizes."""
    devices = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0][0].lower() != "x":
                continue
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    try:
                        params[key.lower()] = float(value)
                    except ValueError:
                        raise ValueError(f"{path}: {words[0]} has {word}, not a number") from None
            nets = [word.lower() for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = (nets[:-1], nets[-1] if nets else "", params)
    return devices


def well_ring(top, hole):
    """A p-well `hole` (x0, y0, x1, y1 in top's frame) over its deep n-well, in an n-well ring
    tapped to metal 1 on all four sides: the wells of device() drawn apart from the device,
    so that the ring can sit on a net of its own. Returns the deep n-well, the ring's outline,
    the ring's right tap strip (its metal 1) and the well areas keyed as device() keys them."""
    x0, y0, x1, y1 = hole
    dnwell = top.rect(DNWELL, x0 - 1.03, y0 - 1.03, x1 + 1.03, y1 + 1.03)
    ring_out = (x0 - 1.43, y0 - 1.43, x1 + 1.43, y1 + 1.43)
    hole_poly = gdstk.rectangle((x0, y0), (x1, y1))
    outline = gdstk.rectangle(ring_out[:2], ring_out[2:])
    for poly in gdstk.boolean(outline, hole_poly, "not", layer=NWELL[0], datatype=NWELL[1]):
        top.cell.add(poly)
    a, b = 0.18, 0.63
    sides = [(x0 - b, y0 - b, x0 - a, y1 + b), (x1 + a, y0 - b, x1 + b, y1 + b),
             (x0 - a, y0 - b, x1 + a, y0 - a), (x0 - a, y1 + a, x1 + a, y1 + b)]
    for side in sides:
        top.tap_strip(NSDM, *side)
    cx = x1 + (a + b) / 2
    wells = {"pw2dn_area": hole_poly.area(), "pw2dn_perim": hole_poly.perimeter(),
             "ps2dn_area": outline.area(), "ps2dn_perim": outline.perimeter(),
             "dnwell_area": (dnwell[2] - dnwell[0]) * (dnwell[3] - dnwell[1])}
    wells["nwell_outside_area"] = wells["ps2dn_area"] - wells["dnwell_area"]
    return {"dnwell": dnwell, "ring": ring_out, "wells": wells,
            "right_strap": (cx - 0.145, y0 - b + 0.06, cx + 0.145, y1 + b - 0.06)}


def write_block(top, gds, wells, drawn=None):
    """Write a block's GDS and its well areas beside it (NAME.wells.json, read by
    layout/extract.py), and print the well areas, the drawn junctions and the area."""
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(top.cell)
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    lib.write_gds(gds)
    with open(os.path.splitext(gds)[0] + ".wells.json", "w") as handle:
        json.dump(wells, handle, indent=1)
    for table in (wells, drawn or {}):
        for name, figures in table.items():
            print(name, " ".join(f"{key}={value:.2f}" for key, value in figures.items()))
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"area {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.1f} um2")


def checked_devices(path, drawn):
    """A block's devices from its schematic, each checked against the nets and model that its
    layout script draws it with (drawn: name -> (nets, model)); returns name -> sizes."""
    devices = schematic_devices(path)
    missing = sorted(set(drawn) - set(devices))
    extra = sorted(set(devices) - set(drawn))
    if missing or extra:
        raise ValueError(f"{path}: devices missing {missing}, not drawn here {extra}")
    for name, (nets, model) in drawn.items():
        if devices[name][:2] != (nets, model):
            raise ValueError(f"{path}: {name} is {devices[name][:2]}, drawn as {(nets, model)}")
    return {name: params for name, (nets, model, params) in devices.items()}


def mos_shape(params):
    """A MOS's finger width and finger count from its w and nf."""
    fingers = int(params["nf"])
    if fingers != params["nf"]:
        raise ValueError(f"nf={params['nf']} is not a whole count")
    return params["w"] / fingers, fingers
