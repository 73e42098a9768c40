"""compensator layout"""

import argparse
import os

from draw import (M1, M2, M3, M4, PSDM, Cell, checked_devices, device, diffusion, mim, mos_shape, resistor,
                  snap, write_block)

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "compensator.sp")

# the nets each instance is drawn on, and its model
DRAWN = {
    "xmc": (["tap", "in", "tap", "gnd"], "sky130_fd_pr__nfet_01v8"),
    "xf": (["vdrv", "vbs", "shift", "shift"], "sky130_fd_pr__nfet_01v8_lvt"),
    "xrs": (["shift", "gnd", "gnd"], "sky130_fd_pr__res_high_po"),
    "xra": (["vdrv", "tap", "gnd"], "sky130_fd_pr__res_high_po"),
    "xrb": (["tap", "shift", "gnd"], "sky130_fd_pr__res_high_po"),
    "xctap": (["tap", "gnd"], "sky130_fd_pr__cap_mim_m3_1"),
}

ROWS = 5               # both devices in five rows of one pitch: 190 fingers split evenly no other way
MIM_GAP = 4.0          # capm to the capacitor device's frame: its tap via's metal 3 1.46 um from the
                       # MIM's bottom plate (capm.2b_a: 1.2)
TAP_GAP = 2.4          # capacitor device's drain exit to the resistor column's centre, less its half width
WELL_GAP = 1.5         # resistor implant to the follower's n-well ring
RES_GAP = 1.0          # implant to implant in the resistor column (rpm.2: 0.84)
GND_Y = (-6.38, -5.98)  # substrate tap strip under both devices: 2.2 um below the ring, as in the stack


def schematic(path=SCHEMATIC):
    """The compensator's devices from its schematic, each checked against the nets drawn here."""
    return checked_devices(path, DRAWN)


def compensator(path=SCHEMATIC):
    sizes = schematic(path)
    top = Cell("compensator")
    mc_width, mc_fingers = mos_shape(sizes["xmc"])
    f_width, f_fingers = mos_shape(sizes["xf"])
    if abs(mc_width - f_width) > 1e-9:
        raise ValueError("the follower and the capacitor device share one finger width and row pitch")

    # bypass MIM at the left, its metal 3 plate down to the substrate tap's level
    cap = sizes["xctap"]
    ym = GND_Y[0] + 0.2
    plate = mim(top, 0.0, ym, cap["w"], cap["l"])

    # capacitor device on the plain substrate, source and drain tied on every row
    xmc0 = snap(cap["w"] + MIM_GAP)
    mc = device(top, xmc0, 0.0, mc_width, mc_fingers, ROWS, body_strap=False,
                length=sizes["xmc"]["l"], wells=False, shorted=True)
    span = mc["span"]
    # its source collector widened beside the gate collector and taken up to the MIM's top
    # plate; no metal 3 over the gates: a tap plate there gave 143.5 fF from in to tap
    # against 108.2 fF without (signoff extract, Magic's C-only extraction of the drawn cell)
    top.rect(M1, xmc0 - 2.4, -0.85, xmc0 - 0.7, mc["top_tap"] - 0.48)
    top.via(M1, M4, xmc0 - 2.4, -0.85, xmc0 - 0.7, 3.0)
    top.rect(M4, plate[2] - 0.8, -0.85, xmc0 - 0.7, 3.0)

    # resistor column between the two devices, bottom to top: xrs (shift, gnd), xrb (tap,
    # shift), xra (vdrv, tap)
    xr = snap(xmc0 + span + 1.6 + TAP_GAP + max(sizes[n]["w"] for n in ("xrs", "xrb", "xra")) / 2)
    heads, y = {}, GND_Y[1] + 1.0
    for name in ("xrs", "xrb", "xra"):
        res = sizes[name]
        yc = snap(y + res["l"] / 2 + 2.28)
        heads[name] = resistor(top, xr, yc, res["w"], res["l"])
        y = yc + res["l"] / 2 + 2.28 + RES_GAP

    def join(low, high):
        half = min(low[2] - low[0], high[2] - high[0]) / 2
        return top.rect(M1, xr - half, low[1], xr + half, high[3])

    shift = join(heads["xrs"][1], heads["xrb"][0])
    tap = join(heads["xrb"][1], heads["xra"][0])
    # xrs to the substrate tap strip
    gnd_head = heads["xrs"][0]
    top.rect(M1, gnd_head[0], GND_Y[0] + 0.06, gnd_head[2], gnd_head[3])
    # tap: the resistors to the capacitor device's drain collector
    mid = (tap[1] + tap[3]) / 2
    top.rect(M1, xmc0 + span + 0.8, mid - 0.4, xr, mid + 0.4)

    # follower in its p-well over its deep n-well, the ring on vdrv, low-Vt implant
    half_rpm = max(sizes[n]["w"] for n in ("xrs", "xrb", "xra")) / 2 + 0.29
    xf0 = snap(xr + half_rpm + WELL_GAP + 2.98)
    xf = device(top, xf0, 0.0, f_width, f_fingers, ROWS, length=sizes["xf"]["l"], lvt=True)
    ring = xf["ring"]
    # vdrv: xra's upper head to the ring's left tap strip
    vdrv_head = heads["xra"][1]
    top.rect(M1, xr, vdrv_head[1] + 0.2, xf0 - 1.81, vdrv_head[1] + 1.0)
    # shift: the follower's source exit over the ring on metal 3 to the column
    sy = (shift[1] + shift[3]) / 2
    top.via(M1, M3, xr - 0.5, sy - 0.4, xr + 0.5, sy + 0.4)
    src = xf["source"]
    top.rect(M3, src[0], src[1], src[2], sy + 0.4)
    top.label(M3, "shift", xr - 0.5, sy - 0.4, src[2], sy + 0.4)

    # substrate tap under both devices, and the MIM's bottom plate onto it
    x_gnd = plate[2] + 1.0
    top.tap_strip(PSDM, x_gnd, GND_Y[0], ring[2], GND_Y[1])
    top.rect(M3, plate[2], GND_Y[0], x_gnd + 0.8, GND_Y[1])
    top.via(M1, M3, x_gnd, GND_Y[0], x_gnd + 0.8, GND_Y[1])
    top.label(M3, "gnd", x_gnd, GND_Y[0], x_gnd + 0.8, GND_Y[1])

    # ports
    top.label(M2, "in", *mc["gate"])
    top.label(M2, "vbs", *xf["gate"])
    top.label(M3, "vdrv", *xf["drain"])

    drawn = {"xmc": diffusion(mc_fingers, ROWS, mc_width), "xf": diffusion(f_fingers, ROWS, f_width)}
    return top, {"xf": xf["wells"]}, drawn


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--schematic", default=SCHEMATIC)
    args = parser.parse_args()
    top, wells, drawn = compensator(args.schematic)
    write_block(top, args.gds, wells, drawn)


if __name__ == "__main__":
    main()
