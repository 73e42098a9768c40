"""driver layout"""

import argparse
import os

from draw import (M1, M2, M3, M4, PSDM, Cell, checked_devices, device, diffusion, mim, mos_shape, resistor,
                  snap, well_ring, write_block)

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "driver.sp")

# the nets each instance is drawn on, and its model
DRAWN = {
    "xm1": (["x", "g", "gnd", "gnd"], "sky130_fd_pr__nfet_01v8"),
    "xm2": (["d", "vcas", "x", "x"], "sky130_fd_pr__nfet_01v8"),
    "xrdnw": (["d", "dnw", "gnd"], "sky130_fd_pr__res_high_po"),
    "xcvcas": (["vcas", "gnd"], "sky130_fd_pr__cap_mim_m3_1"),
}

ROWS = 5               # both devices in five rows of one pitch: 50 fingers split evenly (10 a row)
                       # into no fewer rows of an even count, and 120 into five rows of 24
SUB_GAP = 2.0          # common source's tap implant to the cascode's n-well ring
RING_ROOM = 1.1        # the cascode's p-well widened on the right, so that its drain collector
                       # (on d) stays clear of the ring (on dnw): ring tap metal 0.56 um from its via
WELL_GAP = 1.5         # resistor implant to the n-well ring, as in the compensator
PLATE_GAP = 2.0        # gate tops to the MIM's capm: their metal 3 1.8 um from its bottom plate
                       # (capm.2b: 1.2)
GND_X = (-3.0, -2.0)   # ground strap on metal 3 left of the common source, up to the MIM's plate
X_Y = (-3.2, -1.2)     # x strap between the two devices' bottom exits, 2 um wide on metal 3
D_Y = (-2.4, -0.8)     # d strap from the cascode's drain exit to the resistor and the port


def schematic(path=SCHEMATIC):
    """The driver's devices from its schematic, each checked against the nets drawn here."""
    return checked_devices(path, DRAWN)


def driver(path=SCHEMATIC):
    sizes = schematic(path)
    top = Cell("driver")
    w1, f1 = mos_shape(sizes["xm1"])
    w2, f2 = mos_shape(sizes["xm2"])
    if abs(w1 - w2) > 1e-9:
        raise ValueError("the common source and the cascode share one finger width and row pitch")

    # common source on the plain substrate; its drain collector (x) doubled up to metal 3
    # above its exit (-1.1: via2 cuts 0.2 um clear of the exit's)
    m1 = device(top, 0.0, 0.0, w1, f1, ROWS, length=sizes["xm1"]["l"], wells=False)
    span1, top_tap = m1["span"], m1["top_tap"]
    pitch = w1 + 1.95
    collector_top = top_tap - pitch + w1 + 0.95
    top.via(M1, M3, span1 + 0.8, -1.1, span1 + 1.6, collector_top)
    for layer in (M1, M2, M3):
        top.rect(layer, span1 + 0.8, -2.0, span1 + 1.6, -1.1)
    # its gate collector (g) doubled on metal 3
    gate = m1["gate"]
    top.via(M2, M3, gate[0], w1 + 0.2, gate[2], gate[3])

    # cascode, one orientation with the common source, in its own p-well over its own deep
    # n-well; the ring on dnw, not on the drain
    x2 = snap(span1 + 0.625 + SUB_GAP + 2.98)
    m2 = device(top, x2, 0.0, w2, f2, ROWS, length=sizes["xm2"]["l"], wells=False)
    span2 = m2["span"]
    top.via(M1, M3, x2 + span2 + 0.8, -1.1, x2 + span2 + 1.6, collector_top)
    for layer in (M1, M2, M3):
        top.rect(layer, x2 + span2 + 0.8, -2.0, x2 + span2 + 1.6, -1.1)
    wells = well_ring(top, (x2 - 1.55, -2.35, x2 + span2 + 0.8 + RING_ROOM, top_tap - 0.1))
    ring = wells["ring"]

    # x: the common source's drain exit to the cascode's source exit
    top.rect(M3, m1["drain"][0], X_Y[0], m2["source"][2], X_Y[1])
    top.label(M3, "x", m1["drain"][2], X_Y[0], m2["source"][0], X_Y[1])

    # xrdnw beside the ring: lower head on d, upper head on the ring's right tap strip (dnw)
    res = sizes["xrdnw"]
    xr = snap(ring[2] + WELL_GAP + res["w"] / 2 + 0.29)
    yc = snap(D_Y[1] + 0.1 + res["l"] / 2)
    low, high = resistor(top, xr, yc, res["w"], res["l"])
    top.via(M1, M3, low[0], D_Y[0], low[2], D_Y[1])
    top.rect(M3, m2["drain"][0], D_Y[0], low[2], D_Y[1])
    top.label(M3, "d", low[0], D_Y[0], low[2], D_Y[1])
    strap = wells["right_strap"]
    top.rect(M1, strap[0], high[1] + 0.3, high[2], high[3] - 0.3)
    top.label(M1, "dnw", strap[2] + 0.3, high[1] + 0.3, high[0], high[3] - 0.3)

    # ground: tap row under both devices, the common source's exit and the strap up the left
    gnd_y = (ring[1] - 2.6, ring[1] - 2.2)
    top.tap_strip(PSDM, GND_X[0], gnd_y[0], ring[2], gnd_y[1])
    top.via(M1, M3, GND_X[0], gnd_y[0], m1["source"][2], gnd_y[1])
    top.rect(M3, GND_X[0], gnd_y[0], m1["source"][2], m1["source"][3])
    top.label(M3, "gnd", GND_X[0], gnd_y[0], GND_X[1], gnd_y[1])

    # vcas bypass above the devices, its bottom plate (gnd) on the left strap, its top plate
    # (vcas) on the cascode's gate collector through a via stack and a metal 4 strap; the
    # plate grows up and to the right, clear of the devices, at any size
    cap = sizes["xcvcas"]
    gate_top = m2["gate"][3]
    ym = snap(gate_top + PLATE_GAP)
    xm = GND_X[0] + 0.2
    mim(top, xm, ym, cap["w"], cap["l"])
    top.rect(M3, GND_X[0], gnd_y[0], GND_X[1], ym)
    vg = m2["gate"]
    top.via(M2, M4, vg[0], gate_top - 1.0, vg[0] + 1.0, gate_top)
    top.rect(M4, vg[0], gate_top - 1.0, vg[0] + 1.0, ym + 1.0)
    top.label(M2, "vcas", vg[0], gate_top - 1.0, vg[0] + 1.0, gate_top)
    top.label(M3, "g", *m1["gate"])

    drawn = {"xm1": diffusion(f1, ROWS, w1), "xm2": diffusion(f2, ROWS, w2)}
    return top, {"xm2": wells["wells"]}, drawn


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--schematic", default=SCHEMATIC)
    args = parser.parse_args()
    top, wells, drawn = driver(args.schematic)
    write_block(top, args.gds, wells, drawn)


if __name__ == "__main__":
    main()
