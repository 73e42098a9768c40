"""stack layout"""

import argparse
import os

from draw import (CAPM, DNW_SPACE, M1, M2, M3, M4, PSDM, Cell, device, mim, resistor,
                  schematic_sizes as read_sizes, snap, write_block)

ROWS = 3               # fingers of a stack device in three equal rows

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "stack.sp")


def schematic_sizes(path=SCHEMATIC):
    """Device sizes as circuits/stack.sp writes them, by instance name."""
    return read_sizes(path)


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
    write_block(top, args.gds, wells)


if __name__ == "__main__":
    main()
