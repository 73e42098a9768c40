"""bias layout

Every size and every net is read from the schematic (circuits/bias.sp) and each deep n-well's
net from its well leaf (circuits/bias_wells.sp): a device's terminals reach the channel track
of the net that the schematic gives them, so that a change of a net in the schematic is drawn
by the next build."""

import argparse
import os

from draw import (M1, M2, M3, M4, Cell, device, diffusion, interleave, mim, mirror_row, mos_shape,
                  resistor, schematic_devices, snap, well_ring, write_block)

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "circuits", "bias.sp")
LEAF = os.path.join(HERE, "..", "circuits", "bias_wells.sp")

NFET, LVT, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
MIM, RES = "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"
GND = "gnd"            # the substrate's net: every body tap on the plain substrate and every resistor body

# the matched groups, each one interdigitated row: the pmos copies (xp0 the diode), and the
# nmos reference diode xn0 with its copies
PMOS_ROW = ("xp0", "xp1", "xp2")
NMOS_ROW = ("xn0", "xn1", "xns")
# the other MOS devices, left to right in the row under the pmos copies; a device named in
# RINGS sits in its own p-well, deep n-well and n-well ring (device() draws the ring on the
# drain, so the leaf must put the deep n-well on the drain's net; RING_APART draws it apart)
SINGLES = ("xnd", "xnrep", "xnr", "xnc", "xnf")
RINGS = {"xnf": 2}     # rows: 96 fingers in two rows of 48
RING_APART = {"xnc"}   # the replica's ring on its own net (vdrv), not on its drain t
RING_ROOM = 1.1        # the replica's p-well widened on the right, its drain exit clear of the ring
# the resistors standing in the same row, right of the devices, in this order; the long
# top-to-gate resistor lies under the channel
UPRIGHT = ("xr4", "xr3", "xr2", "xr1", "xrc1")
LYING = ("xrtv",)

# channel: one metal 2 track a net, top to bottom; the supplies' tracks wider
TRACKS = ("vdrv", "p", "t", "vbd", "iref", "vbs", "nr", "rep", "vg2", "vg3", "vg4", "vcas", "vdd", "gnd")
WIDE = {"vdrv": 1.2, "vdd": 1.2, "gnd": 1.2}
TRACK_W = 0.6
TRACK_SPACE = 0.6
DROP_W = 0.6           # metal 3 (and metal 4) drops from a terminal to its track
DROP_SPACE = 0.5       # between drops of two nets (m3.2: 0.3)

DEVICE_GAP = 1.5       # one device's rightmost metal 3 to the next device's gate drop
DNW_GAP = 6.3          # deep n-well to deep n-well (dnwell.3)
RES_GAP = 1.5          # implant to implant between the upright resistors (rpm.2: 0.84)
ROW_ABOVE = 5.5        # channel top to the middle row's frame: exits 2.0 um and rings 3.8 um below it
PMOS_ABOVE = 4.7       # the middle row's tallest deep n-well to the pmos row's n-well (nwell.7: 4.5)
MIM_GAP = 3.0          # capm to capm along the MIM row (capm.2a: 0.84)
LYING_BELOW = 3.0      # channel bottom to the lying resistor's centre
MIM_BELOW = 3.0        # the lying resistor's implant to the MIM row's bottom plates


def schematic(path=SCHEMATIC, leaf=LEAF):
    """The bias's devices from its schematic, and each well device's deep n-well net from its
    leaf; the groups drawn here are checked against the schematic's nets."""
    devices = schematic_devices(path)
    kinds = {NFET: set(), LVT: set(), PFET: set(), MIM: set(), RES: set()}
    for name, (nets, model, params) in devices.items():
        if model not in kinds:
            raise ValueError(f"{path}: {name} is a {model}, which is not drawn here")
        kinds[model].add(name)
    drawn = set(PMOS_ROW) | set(NMOS_ROW) | set(SINGLES) | set(UPRIGHT) | set(LYING) | kinds[MIM]
    if set(devices) != drawn:
        raise ValueError(f"{path}: not drawn here {sorted(set(devices) - drawn)}, "
                         f"missing {sorted(drawn - set(devices))}")

    def same(group, index, what):
        values = {devices[name][0][index] for name in group}
        if len(values) != 1:
            raise ValueError(f"{path}: {', '.join(group)} do not share one {what}: {sorted(values)}")

    for group in (PMOS_ROW, NMOS_ROW):
        for index, what in ((1, "gate"), (2, "source"), (3, "bulk")):
            same(group, index, what)
        shapes = {(mos_shape(devices[n][2])[0], devices[n][2]["l"], devices[n][1]) for n in group}
        if len(shapes) != 1:
            raise ValueError(f"{path}: {', '.join(group)} differ in finger width, length or model")
        if devices[group[0]][0][2] != devices[group[0]][0][3]:
            raise ValueError(f"{path}: {group[0]}'s row ties each body to its source")
    for name in SINGLES:
        d, g, s, b = devices[name][0]
        if b != s:
            raise ValueError(f"{path}: {name}'s body is strapped to its source, not on {b}")
        if name not in RINGS and name not in RING_APART and s != GND:
            raise ValueError(f"{path}: {name} on the plain substrate has its source on {s}, not {GND}")
    for name in UPRIGHT + LYING:
        if devices[name][0][2] != GND:
            raise ValueError(f"{path}: {name}'s body is the substrate ({GND})")

    rings = well_nets(leaf)
    for name in set(RINGS) | RING_APART:
        bulk = devices[name][0][3]
        if bulk not in rings:
            raise ValueError(f"{leaf}: no p-well junction on {name}'s bulk {bulk}")
        if name in RINGS and rings[bulk] != devices[name][0][0]:
            raise ValueError(f"{leaf}: {name}'s deep n-well is on {rings[bulk]}; it is drawn on its drain")
    return devices, rings


def well_nets(leaf):
    """The leaf's p-well junctions: the anode (a p-well's net) -> the cathode (its deep n-well)."""
    found = {}
    with open(leaf) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 3 and words[0][0] in "xX" and words[3] == "junction_pw2dn":
                found[words[1]] = words[2]
    if not found:
        raise ValueError(f"{leaf}: no p-well junction")
    return found


class Channel:
    """The metal 2 tracks and the drops onto them, with a check that no two drops of different
    nets come closer than DROP_SPACE."""

    def __init__(self, top, y0):
        self.top = top
        self.track = {}
        y = y0
        for net in reversed(TRACKS):
            w = WIDE.get(net, TRACK_W)
            self.track[net] = (y, y + w)
            y += w + TRACK_SPACE
        self.y_top = y - TRACK_SPACE
        self.y_bottom = y0
        self.drops = []
        self.vias = []

    def drop(self, net, x0, x1, y, layer=M3):
        """A drop on `layer` from height y (a terminal's metal on that layer) to the net's
        track, and the via stack onto the track."""
        if net not in self.track:
            raise ValueError(f"no track for net {net}")
        t0, t1 = self.track[net]
        if x1 - x0 < DROP_W - 1e-9:
            xc = (x0 + x1) / 2
            x0, x1 = xc - DROP_W / 2, xc + DROP_W / 2
        box = (x0, min(y, t0), x1, max(y, t1))
        met = self.clash(net, box)
        if met:
            other, obox = met
            raise ValueError(f"the drop of {net} at x {x0:.2f} meets the drop of {other} at x {obox[0]:.2f}")
        self.drops.append((net, box, layer))
        self.top.rect(layer, *box)
        # a drop beside another of its net joins that one's via stack on metal 3
        for other, vx0, vx1 in self.vias:
            if other == net and vx0 < x1 + 1.0 and x0 < vx1 + 1.0:
                self.top.rect(M3, min(x0, vx0), t0, max(x1, vx1), t1)
                if layer == M4:
                    self.top.via(M3, M4, x0, t0, x1, t1)
                return
        self.vias.append((net, x0, x1))
        self.top.via(M2, layer, x0, t0, x1, t1)

    def clash(self, net, box):
        """The first drop of another net within DROP_SPACE of box, as (net, box), or None."""
        for other, obox, olayer in self.drops:
            if (other != net and obox[0] < box[2] + DROP_SPACE and box[0] < obox[2] + DROP_SPACE
                    and obox[1] < box[3] + DROP_SPACE and box[1] < obox[3] + DROP_SPACE):
                return other, obox
        return None

    def free(self, net, x, y, width=DROP_W, step=0.5, tries=200):
        """The first x from x rightward where a drop of net from y clears every other drop."""
        t0, t1 = self.track[net]
        for k in range(tries):
            x0 = x + k * step
            if not self.clash(net, (x0, min(y, t0), x0 + width, max(y, t1))):
                return x0
        raise ValueError(f"no room for a drop of {net} right of x {x:.2f}")

    def draw(self, ports):
        """Each track from its first to its last drop; ports labelled at the track's left end."""
        for net, (t0, t1) in self.track.items():
            xs = [box[0] for other, box, layer in self.drops if other == net]
            xe = [box[2] for other, box, layer in self.drops if other == net]
            if not xs:
                continue
            self.top.rect(M2, min(xs), t0, max(xe), t1)
            if net in ports:
                self.top.label(M2, net, min(xs), t0, min(xs) + DROP_W, t1)
        missing = [net for net in ports if not any(other == net for other, box, layer in self.drops)]
        if missing:
            raise ValueError(f"ports with nothing drawn on them: {missing}")


def exit_drop(channel, net, box):
    """A device's metal 3 exit box taken down (or up) to its track."""
    channel.drop(net, box[0], box[2], box[3] if box[1] > channel.y_top else box[1])


def gate_drop(top, channel, net, gate, x_left):
    """A device's metal 2 gate collector top taken up to metal 3, left to x_left and down."""
    top.via(M2, M3, *gate)
    top.rect(M3, x_left, gate[1], gate[2], gate[3])
    channel.drop(net, x_left, x_left + DROP_W, gate[3])


def bias(path=SCHEMATIC, leaf=LEAF):
    devices, rings = schematic(path, leaf)
    top = Cell("bias")
    channel = Channel(top, 0.0)

    def nets(name):
        return devices[name][0]

    def sizes(name):
        return devices[name][2]

    # the middle row: the nmos reference and its copies, then the single devices
    y_mid = snap(channel.y_top + ROW_ABOVE)
    wells, drawn, centres = {}, {}, {}
    def matched_row(group, x0, y0, pmos):
        """A group of copies interdigitated in one row, each exit taken to its track."""
        width, _ = mos_shape(sizes(group[0]))
        counts = {name: mos_shape(sizes(name))[1] // 2 for name in group}
        owners = [nets(name)[0] for name in interleave(counts)]
        row = mirror_row(top, x0, y0, width, sizes(group[0])["l"], owners, pmos=pmos)
        d, g, s, b = nets(group[0])
        exit_drop(channel, s, row["source"])
        exit_drop(channel, g, row["gate"])
        for net, box in row["lines"].items():
            exit_drop(channel, net, box)
        return row

    row = matched_row(NMOS_ROW, 3.0, y_mid, pmos=False)
    nmos_centroids = row["centroid_um"]
    heights = [row["top"]]
    x_right = max(box[2] for box in row["lines"].values())
    dnw_right = None
    for name in SINGLES:
        d, g, s, b = nets(name)
        w, fingers = mos_shape(sizes(name))
        rows = RINGS.get(name, 1)
        ringed = name in RINGS or name in RING_APART
        x0 = snap(x_right + DEVICE_GAP + 2.6 + (2.98 if ringed else 0.0))
        if ringed and dnw_right is not None:
            x0 = max(x0, snap(dnw_right + DNW_GAP + 2.58))
        dev = device(top, x0, y_mid, w, fingers, rows, length=sizes(name)["l"],
                     wells=name in RINGS, lvt=devices[name][1] == LVT)
        span, top_tap = dev["span"], dev["top_tap"]
        gate_drop(top, channel, g, dev["gate"], x0 - 2.6)
        exit_drop(channel, s, dev["source"])
        exit_drop(channel, d, dev["drain"])
        x_right = dev["drain"][2]
        if name in RINGS:
            wells[name] = dev["wells"]
            dnw_right = dev["dnwell"][2]
            x_right = max(x_right, dev["ring"][2])
        elif name in RING_APART:
            ring = well_ring(top, (x0 - 1.55, y_mid - 2.35, x0 + span + 0.8 + RING_ROOM, y_mid + top_tap - 0.1))
            wells[name] = ring["wells"]
            dnw_right = ring["dnwell"][2]
            # the ring's right tap strip out to a via stack beside it, and down
            strap = ring["right_strap"]
            box = (strap[0], y_mid - 1.2, strap[0] + 0.8, y_mid - 0.4)
            top.rect(M1, *box)
            top.via(M1, M3, *box)
            exit_drop(channel, rings[b], box)
            x_right = max(ring["ring"][2], box[2])
        drawn[name] = diffusion(fingers, rows, w)
        centres[name] = (x0 + span / 2, y_mid + (rows * (w + 1.95) - 1.95) / 2)
        heights.append(dev["gate"][3])
        if ringed:
            heights.append(dev["dnwell"][3] if "dnwell" in dev else ring["dnwell"][3])

    # the upright resistors: lower head straight down, upper head beside the body and down
    x = x_right + DEVICE_GAP
    for name in UPRIGHT:
        a, b_, _ = nets(name)
        w, l = sizes(name)["w"], sizes(name)["l"]
        xc = snap(x + w / 2 + 0.29)
        yc = snap(y_mid + l / 2 + 2.28)
        low, high = resistor(top, xc, yc, w, l)
        # the schematic's first terminal on the upper head
        top.via(M1, M3, low[0], low[1], min(low[2], low[0] + 1.0), low[3])
        channel.drop(b_, low[0], min(low[2], low[0] + 1.0), low[3])
        xd = snap(xc + w / 2 + 0.29 + 0.6)
        top.via(M1, M3, high[0], high[1], min(high[2], high[0] + 1.0), high[3])
        top.rect(M3, high[0], high[1], xd + DROP_W, high[3])
        channel.drop(a, xd, xd + DROP_W, high[3])
        heights.append(high[3])
        x = xd + DROP_W + RES_GAP

    # the pmos copies over the whole row, interdigitated
    y_pmos = snap(max(heights) + PMOS_ABOVE + 1.2)
    row = matched_row(PMOS_ROW, 0.0, y_pmos, pmos=True)
    pmos_centroids = row["centroid_um"]
    if x > row["span"]:
        raise ValueError(f"the middle row ({x:.1f} um) is wider than the pmos row ({row['span']:.1f} um)")

    # under the channel: the lying resistor, then the MIM row
    y_res = snap(channel.y_bottom - LYING_BELOW)
    x = 6.0
    for name in LYING:
        a, b_, _ = nets(name)
        w, l = sizes(name)["w"], sizes(name)["l"]
        xc = snap(x + l / 2 + 2.28)
        left, right = resistor(top, xc, y_res, w, l, horizontal=True)
        for net, head in ((a, left), (b_, right)):
            box = (head[0] + 0.1, head[1], head[0] + 1.1, head[3]) if head is left else \
                  (head[2] - 1.1, head[1], head[2] - 0.1, head[3])
            top.via(M1, M3, *box)
            channel.drop(net, box[0], box[2], box[3])
        x = xc + l / 2 + 2.28 + RES_GAP
    y_mim = snap(y_res - max(sizes(n)["w"] for n in LYING) / 2 - 0.29 - MIM_BELOW)
    x = 3.0
    for name in (n for n in devices if devices[n][1] == MIM):
        top_net, bottom_net = nets(name)
        w, l = sizes(name)["w"], sizes(name)["l"]
        plate = mim(top, x, y_mim - l, w, l)
        xb = channel.free(bottom_net, x - 0.2, y_mim + 0.2)
        if xb + DROP_W > x + w + 0.2:
            raise ValueError(f"{name}: no room on its bottom plate for a drop")
        channel.drop(bottom_net, xb, xb + DROP_W, y_mim - 0.5)
        xt = channel.free(top_net, max(xb + DROP_W + DROP_SPACE, x + w / 2 - DROP_W / 2), plate[3], width=DROP_W)
        if xt + DROP_W > plate[2]:
            raise ValueError(f"{name}: no room on its top plate for a drop")
        channel.drop(top_net, xt, xt + DROP_W, plate[3] - 1.0, layer=M4)
        x = snap(x + w + MIM_GAP)

    ports = [net for net in TRACKS if net not in ("p", "t", "rep")]
    channel.draw(ports)
    print("centroid of each copy's drain columns from its row's centre, um: " +
          ", ".join(f"{n} {pmos_centroids.get(nets(n)[0], 0):+.2f}" for n in PMOS_ROW) + "; " +
          ", ".join(f"{n} {nmos_centroids.get(nets(n)[0], 0):+.2f}" for n in NMOS_ROW))
    print("device centres, um: " + ", ".join(f"{n} ({x:.1f}, {y:.1f})" for n, (x, y) in centres.items()))
    return top, wells, drawn


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--leaf", default=LEAF)
    args = parser.parse_args()
    top, wells, drawn = bias(args.schematic, args.leaf)
    write_block(top, args.gds, wells, drawn)


if __name__ == "__main__":
    main()
