"""stack layout"""

import argparse
import json
import os
import re

import gdstk

# GDS layers (sky130A.lyp)
DNWELL, NWELL, DIFF, TAP = (64, 18), (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
NSDM, PSDM, RPM = (93, 44), (94, 20), (86, 20)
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
GATE_PITCH = 0.48      # gate to gate, one contact column between
ROWS = 3               # fingers of a stack device in three equal rows
DNW_SPACE = 6.3        # dnwell.3

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "stack.sp")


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


def device(top, x0, y0, width, fingers, rows, body_strap=True, gate_top=None):
    """One nfet_01v8 in its p-well, deep n-well and n-well ring; returns its handles.

    Local frame: the first row's diffusion starts at (0, 0). Sources are the even
    contact columns (both row ends), drains the odd ones.
    """
    c = Cell("_")
    per_row = fingers // rows
    if per_row * rows != fingers or per_row % 2:
        raise ValueError(f"{fingers} fingers do not split into {rows} rows of an even count")
    p = GATE_PITCH
    span = per_row * p
    pitch = width + 1.95
    top_tap = rows * pitch
    licon_y = (0.215, width - 0.215)
    for row in range(rows + 1):
        y = row * pitch
        # p-well tap and source bus
        c.tap_strip(PSDM, -0.5, y - 0.8, span + 0.5, y - 0.45, metal=body_strap)
        c.rect(M1, -1.2, y - 0.77, span + 0.44, y - 0.48)
        if row == rows:
            break
        c.rect(DIFF, -0.145, y, span + 0.145, y + width)
        c.rect(NSDM, -0.27, y - 0.325, span + 0.27, y + width + 0.125)
        for k in range(per_row):
            gx = (k + 0.5) * p
            c.rect(POLY, gx - 0.075, y - 0.13, gx + 0.075, y + width + 0.55)
            c.rect(LICON, gx - 0.085, y + width + 0.29, gx + 0.085, y + width + 0.46)
        # gate bar over the row
        c.rect(POLY, 0.5 * p - 0.165, y + width + 0.2, (per_row - 0.5) * p + 0.165, y + width + 0.55)
        c.rect(NPC, 0.5 * p - 0.185, y + width + 0.19, (per_row - 0.5) * p + 0.185, y + width + 0.56)
        c.rect(LI, 0.5 * p - 0.165, y + width + 0.29, (per_row - 0.5) * p + 0.165, y + width + 0.46)
        # gate bus on metal 2
        c.rect(M2, -1.2, y + width + 0.2, (per_row - 2) * p + 0.175, y + width + 0.55)
        for j in range(2, per_row - 1, 2):
            x = j * p
            c.rect(MCON, x - 0.085, y + width + 0.29, x + 0.085, y + width + 0.46)
            c.rect(M1, x - 0.175, y + width + 0.2, x + 0.175, y + width + 0.54)
            c.rect(VIA1, x - 0.075, y + width + 0.3, x + 0.075, y + width + 0.45)
        # drain bus to the ring
        c.rect(M1, p - 0.115, y + width + 0.68, span + 1.3, y + width + 0.95)
        for j in range(per_row + 1):
            x = j * p
            c.cuts(LICON, 0.17, 0.17, x - 0.085, y + licon_y[0], x + 0.085, y + licon_y[1])
            c.rect(LI, x - 0.085, y + 0.135, x + 0.085, y + width - 0.135)
            c.cuts(MCON, 0.17, 0.19, x - 0.085, y + 0.3, x + 0.085, y + width - 0.3)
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
    for poly in c.cell.polygons:
        top.cell.add(poly.copy().translate(x0, y0))
    return {
        "dnwell": (x0 + hole[0] - 1.03, y0 + hole[1] - 1.03, x0 + hole[2] + 1.03, y0 + hole[3] + 1.03),
        "ring": tuple(v + (x0 if i % 2 == 0 else y0) for i, v in enumerate(ring_out)),
        "source": (x0 - 1.2, y0 - 2.0, x0 - 0.7, y0 - 1.2),
        "drain": (x0 + hole[2] + 0.2, y0 - 2.0, x0 + hole[2] + 1.0, y0 - 1.2),
        "drain_top": (x0 + drain_top[0], y0 + drain_top[1], x0 + drain_top[2], y0 + drain_top[3]),
        "gate": (x0 - 1.2, y0 + gate_top - 0.5, x0 - 0.7, y0 + gate_top),
        "wells": wells,
    }


def mim(top, x0, y0, w, l):
    """cap_mim_m3_1 with its capm at (x0, y0): metal 3 bottom plate, metal 4 top plate."""
    top.rect(CAPM, x0, y0, x0 + w, y0 + l)
    top.rect(M3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    top.cuts(VIA3, 0.2, 0.2, x0 + 0.4, y0 + 0.4, x0 + w - 0.4, y0 + l - 0.4)
    return top.rect(M4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)


def resistor(top, xc, yc, w, l):
    """res_high_po standing upright at (xc, yc); returns its lower and upper metal 1 heads."""
    if abs(w - 0.69) > 1e-9:
        raise ValueError("the heads are drawn for the 0.69 um width")
    h = l / 2
    top.rect(POLY, xc - w / 2, yc - h - 2.08, xc + w / 2, yc + h + 2.08)
    top.rect(POLYRES, xc - w / 2, yc - h, xc + w / 2, yc + h)
    top.rect(RPM, xc - 0.635, yc - h - 2.28, xc + 0.635, yc + h + 2.28)
    top.rect(PSDM, xc - 0.635, yc - h - 2.28, xc + 0.635, yc + h + 2.28)
    top.rect(NPC, xc - 0.44, yc - h - 2.175, xc + 0.44, yc + h + 2.175)
    heads = []
    for sign in (-1, 1):
        def span(a, b):
            return sorted((yc + sign * a, yc + sign * b))
        top.rect(LICON, xc - 0.095, *span(h, h + 2.0)[:1], xc + 0.095, span(h, h + 2.0)[1])
        top.rect(LI, xc - 0.345, span(h - 0.08, h + 2.08)[0], xc + 0.345, span(h - 0.08, h + 2.08)[1])
        y0, y1 = span(h + 0.01, h + 1.98)
        for dx in (-0.18, 0.18):
            top.cuts(MCON, 0.17, 0.19, xc + dx - 0.085, y0, xc + dx + 0.085, y1)
        y0, y1 = span(h - 0.055, h + 2.05)
        heads.append(top.rect(M1, xc - 0.295, y0, xc + 0.295, y1))
    return heads


def schematic_sizes(path=SCHEMATIC):
    """Device sizes as circuits/stack.sp writes them, by instance name."""
    sizes = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0][0].lower() != "x":
                continue
            params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
            sizes[words[0].lower()] = {key: float(value) for key, value in params.items()}
    return sizes


def stack():
    sizes = schematic_sizes()
    mos = [sizes[f"xm{k}"] for k in range(1, 5)]
    if any(m != mos[0] for m in mos):
        raise ValueError("the four stack devices must be equal")
    fingers = int(mos[0]["nf"])
    width = mos[0]["w"] / fingers
    top = Cell("stack")

    # four equal devices, one orientation
    devices, x0 = [], 0.0
    for k in range(4):
        devices.append(device(top, x0, 0.0, width, fingers, ROWS, gate_top=22.0))
        dnw = devices[-1]["dnwell"]
        x0 = snap(x0 + dnw[2] - dnw[0] + DNW_SPACE + 0.2)

    # drain to next source
    chain = ["n1", "n2", "n3"]
    for k in range(3):
        d, s = devices[k]["drain"], devices[k + 1]["source"]
        top.label(M3, chain[k], d[0], d[1], s[2], d[3])
    top.label(M3, "out", *devices[3]["drain"])

    # ground and substrate tap
    s1 = devices[0]["source"]
    ring = devices[0]["ring"]
    xg = ring[0] - 3.0
    top.label(M3, "gnd", xg, s1[1], s1[2], s1[3])
    top.rect(M3, xg, ring[1] - 2.6, xg + 0.8, 21.0)
    last = devices[3]["ring"]
    top.tap_strip(PSDM, xg, ring[1] - 2.6, last[2], ring[1] - 2.2)
    top.via(M1, M3, xg, ring[1] - 2.6, xg + 0.8, ring[1] - 2.2)

    # gate feeds and gate routes
    cf_top = 21.5 + max(sizes[f"xcf{k}"]["l"] for k in (2, 3, 4))
    plate_y = max(28.0, cf_top + 1.5)
    cap_y = plate_y + 2.0
    risers = [dev["gate"][0] + 3.0 for dev in devices]
    for k, dev in enumerate(devices):
        gx = dev["gate"][0]
        feed = sizes[f"xrg{k + 1}"]
        low, high = resistor(top, gx + 2.2, 24.5, feed["w"], feed["l"])
        top.via(M1, M4, gx, 21.45, gx + 0.5, 22.0)
        top.rect(M1, gx, 21.45, low[2], 22.0)
        port = "vbs" if k == 0 else f"vg{k + 1}"
        top.via(M1, M3, high[0], high[1] + 0.4, high[2], high[3])
        top.label(M3, port, high[0], high[1] + 0.4, high[2], high[3])
        if k == 0:
            top.label(M4, "in", gx, 21.45, gx + 0.5, 22.0)
            continue
        # gate to drain capacitor
        cf = sizes[f"xcf{k + 1}"]
        dt = dev["drain_top"]
        cx = dt[2] - 0.2 - cf["w"]
        plate = mim(top, cx, 21.5, cf["w"], cf["l"])
        top.rect(M3, dt[0], dt[1], dt[2], 21.5)
        top.rect(M4, gx, 21.45, gx + 3.6, 22.0)
        top.rect(M4, gx + 3.0, 21.45, gx + 3.6, plate_y + 0.6)
        top.rect(M4, gx + 3.0, 23.5, plate[0] + 0.5, 24.1)

    # gate capacitors on one plate
    xs, ys = [risers[1] - 4.0], [cap_y]
    for k in (2, 3, 4):
        c = sizes[f"xc{k}"]
        riser = risers[k - 1]
        x = max(xs[-1], riser + 1.6 - c["w"])
        mim(top, x, cap_y, c["w"], c["l"])
        # riser over to the middle of its capacitor
        xc = x + c["w"] / 2
        left, right = sorted((riser, xc - 0.3))
        if any(left < other < right + 0.6 for other in risers if other != riser):
            raise ValueError(f"C{k}'s gate route crosses another gate's riser")
        top.rect(M4, left, plate_y, right + 0.6, plate_y + 0.6)
        top.rect(M4, xc - 0.3, plate_y, xc + 0.3, cap_y + 0.5)
        xs.append(x + c["w"] + 2.0)
        ys.append(cap_y + c["l"])
    top.rect(M3, xs[0] - 0.2, plate_y, xs[-1] - 1.8, max(ys) + 0.2)
    top.rect(M3, xg, plate_y, xs[0], plate_y + 1.8)
    top.rect(M3, xg, 21.0, xg + 0.8, plate_y + 1.8)

    # well areas for wells.sp and extract.py
    wells = {f"m{k + 1}": dev["wells"] for k, dev in enumerate(devices)}
    return top, wells


def one_device():
    # four-finger device in its wells
    top = Cell("one")
    dev = device(top, 0, 0, 1.0, 4, 1)
    top.label(M3, "s", *dev["source"])
    top.label(M3, "d", *dev["drain"])
    top.label(M2, "g", *dev["gate"])
    ring = dev["ring"]
    top.tap_strip(PSDM, ring[0], ring[1] - 2.0, ring[2], ring[1] - 1.6)
    top.label(M1, "sub", ring[0] + 0.5, ring[1] - 1.945, ring[0] + 1.0, ring[1] - 1.655)
    return top, {"m1": dev["wells"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--one", action="store_true", help="the one-device cell")
    args = parser.parse_args()
    top, wells = one_device() if args.one else stack()
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(top.cell)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    lib.write_gds(args.gds)
    with open(os.path.splitext(args.gds)[0] + ".wells.json", "w") as handle:
        json.dump(wells, handle, indent=1)
    for name, figures in wells.items():
        print(name, " ".join(f"{key}={value:.2f}" for key, value in figures.items()))


if __name__ == "__main__":
    main()
