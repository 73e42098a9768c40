"""a drawn block's signed netlist from Magic's extraction"""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import gdstk

TECH = "/sky130A/libs.tech/magic/sky130A.tech"
MAGICRC = "/sky130A/libs.tech/magic/sky130A.magicrc"
# the kit's MOS devices that the drawn blocks use
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# GDS layers (sky130A.lyp)
DNWELL, NWELL, TAP, PSDM = (64, 18), (64, 20), (65, 44), (94, 20)
LI, LI_LABEL, MCON, M3, M4, CAPM = (67, 20), (67, 5), (67, 44), (70, 20), (71, 20), (89, 44)

# Magic's fringe share within d of an edge: 0.6366 atan(0.02 c d), c the overlap value in
# aF/um2 and d in um; matches Magic on lone MIMs with 0.395 and 1.195 um of metal 3 beyond
# the top plate (fractions 0.373 and 0.706)
FRINGE_SCALE = 0.02
FRINGE_SHARE = 0.6366

# largest disagreement allowed between the drawn p-well term and the top device's estimate
PWELL_CHECK = 1e-15

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}


def tech_caps(pdk_root):
    """Magic's nominal capacitance values used here (aF/um2, aF/um) and its side halo (um)."""
    wanted = {"dnwell_sub": r"defaultareacap\s+dnwell\s+dwell\s+([0-9.]+)",
              "pwell_dnwell": r"defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+([0-9.]+)",
              "nwell_sub": r"defaultareacap\s+nwell\s+well\s+dnwell\s+dwell\s+([0-9.]+)",
              "m4_m3": r"defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([0-9.]+)",
              "m4_m3_fringe": r"defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([0-9.]+)"}
    found = {}
    in_extract = in_nominal = False
    with open(pdk_root + TECH) as handle:
        for line in handle:
            text = line.strip()
            if text == "extract":
                in_extract = True
                continue
            if not in_extract:
                continue
            match = re.match(r"sidehalo\s+([0-9.]+)", text)
            if match and "halo" not in found:
                found["halo"] = float(match.group(1))
            if text.startswith("variants"):
                in_nominal = text == "variants (),(orig),(si)"
                continue
            if not in_nominal:
                continue
            for key, pattern in wanted.items():
                match = re.match(pattern, text)
                if match and key not in found:
                    found[key] = float(match.group(1))
    missing = [key for key in list(wanted) + ["halo"] if key not in found]
    if missing:
        raise ValueError(f"{pdk_root + TECH}: no nominal value for {', '.join(missing)}")
    return found


def spice_value(text, path):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnumkgt])?", text.lower())
    if not match:
        raise ValueError(f"{path}: {text} is not a value")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_netlist(path):
    header, devices, caps = None, [], {}
    with open(path) as handle:
        lines = [line.split("$")[0].rstrip() for line in handle]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            header = words
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"{path}: {line}")
            pair = tuple(sorted(words[1:3]))
            if pair in caps:
                raise ValueError(f"{path}: two capacitors between {pair}")
            caps[pair] = spice_value(words[3], path)
        elif words[0][0] in "Xx":
            if len(words) < 4:
                raise ValueError(f"{path}: {line}")
            devices.append(words)
    if header is None:
        raise ValueError(f"{path}: no .subckt")
    return header, devices, caps


def model(words):
    """The model name of a device line: the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names else ""


def schematic_mos(path):
    """The MOS devices of a block's schematic: name -> (drain, gate, source, bulk, model)."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 5 and words[5] in MOS:
                found[words[0].lower()] = tuple(words[1:6])
    if not found:
        raise ValueError(f"{path}: no MOS device")
    return found


def drawn_wells(wells, name):
    """The drawn well areas of one device, keyed in the layout's file by its instance name
    with or without the x."""
    for key in (name, name[1:]):
        if key in wells:
            return wells[key]
    return None


def check_junctions(path, named, wells):
    """Each device drawn in wells has its two junctions in the leaf at the drawn areas and
    perimeters, within 0.1%: p-well (its bulk) to deep n-well, and substrate to that deep
    n-well. Returns each such device's deep n-well net."""
    pw, ps = [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) < 4 or words[0][0] not in "Xx":
                continue
            p = {key: float(value) for key, value in params(words).items()}
            junction = (words[0], words[1], words[2], p.get("area", 0.0), p.get("perim", 0.0))
            if words[3] == "junction_pw2dn":
                pw.append(junction)
            elif words[3] == "junction_ps2dn":
                ps.append(junction)
    drawn = {name: drawn_wells(wells, name) for name in named}
    unknown = set(wells) - {key for name in named for key in (name, name[1:])}
    if unknown:
        raise ValueError(f"well areas for {sorted(unknown)}, which the schematic does not hold")
    dnw = {}
    for name, area in drawn.items():
        if area is None:
            continue
        bulk = named[name][3]
        found = [j for j in pw if j[1] == bulk]
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} p-well junctions on {name}'s bulk {bulk}")
        pwell = found[0]
        # deep n-wells of several devices may share a net: the substrate junction of this one
        # is the one at its drawn outline
        found = [j for j in ps if j[2] == pwell[2]
                 and abs(j[3] - area["ps2dn_area"]) <= 1e-3 * area["ps2dn_area"]]
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} substrate junctions on {name}'s deep n-well {pwell[2]} "
                             f"at its drawn {area['ps2dn_area']:.1f} um2")
        for junction, kind in ((pwell, "pw2dn"), (found[0], "ps2dn")):
            for got, key in ((junction[3], f"{kind}_area"), (junction[4], f"{kind}_perim")):
                if abs(got - area[key]) > 1e-3 * area[key]:
                    raise ValueError(f"{path}: {junction[0]} has {got:g}, the layout draws {area[key]:.1f}")
        dnw[name] = pwell[2]
    if not dnw:
        raise ValueError("no device drawn in wells")
    if len(dnw) != len(pw) or len(dnw) != len(ps):
        raise ValueError(f"{path}: {len(pw)} p-well and {len(ps)} substrate junctions for "
                         f"{len(dnw)} devices drawn in wells")
    return dnw


def params(words):
    """A device line's parameters as numbers; Magic writes large ones with a suffix (2.0783k)."""
    return {key: spice_value(value, " ".join(words[:1]))
            for key, value in re.findall(r"(\w+)=(\S+)", " ".join(words))}


def fold(devices, named):
    """Fingers grouped by model, gate, bulk and the pair of source and drain nets into one
    instance each, named and oriented as in the schematic."""
    groups = {}
    for words in devices:
        if model(words) not in MOS:
            continue
        d, g, s, b = words[1:5]
        if d == g == s == b:
            # a dummy finger, every terminal on one net: it carries nothing (lvs drops it)
            continue
        p = {key: float(value) for key, value in params(words[6:]).items()}
        group = groups.setdefault((model(words), g, b, frozenset((d, s))),
                                  {"fingers": [], "w": [], "l": set()})
        group["fingers"].append((d, p))
        group["w"].append(p["w"])
        group["l"].add(p["l"])
    lines = []
    for name, (d, g, s, b, kind) in sorted(named.items()):
        group = groups.pop((kind, g, b, frozenset((d, s))), None)
        if group is None or len(group["l"]) != 1 or len(set(group["w"])) != 1:
            raise ValueError(f"{name}: the extraction has no single group of equal fingers {d} {g} {s} {b}")
        # Magic orients each finger freely: its areas follow the schematic's drain
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for drain, p in group["fingers"]:
            same = drain == d
            area["ad"] += p["ad"] if same else p["as"]
            area["as"] += p["as"] if same else p["ad"]
            area["pd"] += p["pd"] if same else p["ps"]
            area["ps"] += p["ps"] if same else p["pd"]
        lines.append(f"{name} {d} {g} {s} {b} {kind} l={group['l'].pop():g} w={sum(group['w']):g} "
                     f"nf={len(group['w'])} ad={area['ad']:.4g} as={area['as']:.4g} "
                     f"pd={area['pd']:.4g} ps={area['ps']:.4g}")
    if groups:
        raise ValueError(f"MOS fingers left over: {sorted((k[0], k[1], k[2], sorted(k[3])) for k in groups)}")
    return lines


def add_term(terms, a, b, value):
    pair = tuple(sorted((a, b)))
    terms[pair] = terms.get(pair, 0.0) + value


def well_terms(named, wells, dnw, caps_af, ground):
    """Magic's well capacitances per net pair, in F, from the drawn areas."""
    terms = {}
    for name, net in dnw.items():
        area = drawn_wells(wells, name)
        # deep n-well and the n-well outside it to the substrate, on the deep n-well's net
        add_term(terms, net, ground, caps_af["dnwell_sub"] * area["dnwell_area"] * 1e-18)
        add_term(terms, net, ground, caps_af["nwell_sub"] * area["nwell_outside_area"] * 1e-18)
        # the p-well (the bulk) to the deep n-well
        add_term(terms, named[name][3], net, caps_af["pwell_dnwell"] * area["pw2dn_area"] * 1e-18)
    return terms


def read_layout(path):
    """The one top cell of a GDS, flattened, and its polygons by layer."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such layout")
    lib = gdstk.read_gds(path)
    tops = lib.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    cell = tops[0].flatten()
    layers = {}
    for poly in cell.polygons:
        layers.setdefault((poly.layer, poly.datatype), []).append(poly)
    return lib, cell, layers


# --- the p-well term -------------------------------------------------------------------

def pwell_cut(gds, out):
    """The layout with each p-well cut from its net, labelled pwell1..N; returns the labels.

    The metal 1 contacts over the p-taps inside each p-well are taken out, so the p-well,
    its taps and their li form a net of their own, named by a label on that li.
    """
    lib, cell, layers = read_layout(gds)
    wells = gdstk.boolean(layers.get(DNWELL, []), layers.get(NWELL, []), "not")
    if not wells:
        raise ValueError(f"{gds}: no p-well inside a deep n-well")
    taps = gdstk.boolean(gdstk.boolean(layers.get(TAP, []), layers.get(PSDM, []), "and"), wells, "and")
    cut = [poly for poly in layers.get(MCON, []) if gdstk.boolean(poly, taps, "and")]
    cell.remove(*cut)
    labels = []
    wells.sort(key=lambda poly: tuple(poly.bounding_box()[0]))
    for index, well in enumerate(wells, 1):
        spots = gdstk.boolean(gdstk.boolean(layers.get(LI, []), taps, "and"), well, "and")
        point = None
        for spot in spots:
            (x0, y0), (x1, y1) = spot.bounding_box()
            centre = ((x0 + x1) / 2, (y0 + y1) / 2)
            if gdstk.inside([centre], [spot])[0]:
                point = centre
                break
        if point is None:
            raise ValueError(f"{gds}: the p-well at {well.bounding_box()[0]} has no tap with li")
        name = f"pwell{index}"
        cell.add(gdstk.Label(name, point, layer=LI_LABEL[0], texttype=LI_LABEL[1]))
        labels.append(name)
    if not cut:
        raise ValueError(f"{gds}: no metal 1 contact over a p-tap in a p-well")
    cut_lib = gdstk.Library(unit=lib.unit, precision=lib.precision)
    cut_lib.add(cell)
    cut_lib.write_gds(out)
    return cell.name, labels


def magic_extract(gds, cell, workdir, pdk_root):
    """Magic's C-only extraction of one flat GDS cell into workdir/CELL.spice."""
    os.makedirs(workdir, exist_ok=True)
    spice = os.path.join(workdir, f"{cell}.spice")
    if os.path.exists(spice):
        os.remove(spice)
    script = os.path.join(workdir, "extract.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join([
            "crashbackups stop",
            "drc off",
            f'gds read "{os.path.abspath(gds)}"',
            f"load {cell}",
            "select top cell",
            "extract do local",
            "extract no resistance",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            "ext2spice subcircuit top on",
            f"ext2spice -o {cell}.spice",
            "quit -noprompt", ""]))
    log = os.path.join(workdir, "extract.log")
    with open(log, "w") as handle:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", pdk_root + MAGICRC, script],
                              cwd=workdir, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not os.path.exists(spice):
        raise ValueError(f"Magic did not extract {gds} (exit {done.returncode}, {log})")
    return spice


def pwell_bodies(devices, cut_devices, labels, wells):
    """Each cut p-well's net in the signed extraction, from the fingers it holds.

    wells: the model and bulk of each device drawn in wells; the cut extraction must have
    as many fingers on its cut p-wells as the signed extraction has of these devices.
    """
    in_wells = sum(1 for words in devices if model(words) in MOS and (model(words), words[4]) in wells)
    on_cut = sum(1 for words in cut_devices if model(words) in MOS and words[4] in labels)
    if in_wells != on_cut:
        raise ValueError(f"{on_cut} fingers on the cut p-wells, {in_wells} of the devices drawn in wells")
    def named(net):
        # Magic's own name for a net that no label names ("a_631_9100#"): the cut extraction
        # has no schematic to match, so only labelled nets keep the signed extraction's names
        return not net.endswith("#")

    bodies = {}
    for words in cut_devices:
        if model(words) not in MOS:
            continue
        if words[4] not in labels:
            # a device on the substrate, outside every p-well that was cut
            continue
        # the signed fingers of the same model whose gate and source/drain pair agree with this
        # finger's on every net that a label names
        d, g, s = words[1:4]
        labelled = {net for net in (d, s) if named(net)}
        found = set()
        if labelled or named(g):
            found = {other[4] for other in devices if model(other) == model(words)
                     and (not named(g) or other[2] == g) and labelled <= {other[1], other[3]}}
        if len(found) != 1:
            raise ValueError(f"the cut extraction's {words[0]} ({words[1]}, {words[3]}) matches no single device")
        bodies.setdefault(words[4], set()).update(found)
    for label in labels:
        if len(bodies.get(label, ())) != 1:
            raise ValueError(f"{label}: {len(bodies.get(label, ()))} body nets in the signed extraction")
    return {label: bodies[label].pop() for label in labels}


def pwell_terms(caps, cut_caps, bodies, ground):
    """Magic's p-well term on each body net, in F.

    Each cut p-well is merged back into its net and the cut extraction's capacitance
    between the body net and ground is taken from Magic's: the shapes are the same, and
    what is left is what Magic books on a p-well that is part of a net.

    A body that is no other device's drain (the compensator's follower on shift) has its
    negative term clamped at zero by Magic, as a lone device's source is: Magic gives it no
    capacitor to ground, and nothing is taken out. Returns the terms and those bodies.
    """
    def merged(net):
        return [net] + [label for label, body in bodies.items() if body == net]

    terms, clamped = {}, []
    for body in sorted(set(bodies.values()) - {ground}):
        pair = tuple(sorted((body, ground)))
        cut = [cut_caps.get(tuple(sorted((a, b))), 0.0) for a in merged(body) for b in merged(ground)]
        if not any(tuple(sorted((body, b))) in cut_caps for b in merged(ground)):
            raise ValueError(f"{body}: no capacitor to {ground} in the cut extraction")
        if pair not in caps:
            clamped.append(body)
            continue
        terms[pair] = caps[pair] - sum(cut)
    return terms, clamped


# --- the MIM plates --------------------------------------------------------------------

def ray_crossings(polygons, axis, line, start, sign):
    """Distances from start along a ray at a fixed coordinate where it crosses polygon edges."""
    found = []
    for poly in polygons:
        points = poly.points
        for i in range(len(points)):
            a, b = points[i], points[(i + 1) % len(points)]
            # edges across the ray run along the other axis
            if abs(a[axis] - b[axis]) < 1e-9:
                continue
            if abs(a[1 - axis] - b[1 - axis]) > 1e-9:
                raise ValueError("a polygon that is not Manhattan")
            low, high = sorted((a[axis], b[axis]))
            if low <= line < high:
                distance = (a[1 - axis] - start) * sign
                if distance > 1e-9:
                    found.append(distance)
    return sorted(found)


def edge_fringe(edge, outward, m3, m4, caps_af):
    """Magic's fringe length of one metal 4 edge onto metal 3, in um of full fringe.

    Along each stretch of the edge the fringe reaches out until the first metal 4 (which
    shields the rest) or the side halo, and counts the share over metal 3 only.
    """
    (x0, y0), (x1, y1) = edge
    axis = 0 if abs(y0 - y1) < 1e-9 else 1        # the edge runs along x (0) or y (1)
    a, b = sorted((edge[0][axis], edge[1][axis]))
    fixed = edge[0][1 - axis]
    halo = caps_af["halo"]
    mult = FRINGE_SCALE * caps_af["m4_m3"]
    stops = {a, b}
    for poly in m3 + m4:
        for point in poly.points:
            if a < point[axis] < b:
                stops.add(point[axis])
    stops = sorted(stops)
    total = 0.0
    for left, right in zip(stops, stops[1:]):
        line = (left + right) / 2
        shield = ray_crossings(m4, axis, line, fixed, outward)
        reach = min([halo] + shield[:1])
        first = [0.0, 0.0]
        first[axis], first[1 - axis] = line, fixed + outward * 1e-6
        inside = gdstk.inside([tuple(first)], m3)[0]
        near, share = 0.0, 0.0
        for distance in ray_crossings(m3, axis, line, fixed, outward) + [math.inf]:
            far = min(distance, reach)
            if inside and far > near:
                share += FRINGE_SHARE * (math.atan(mult * far) - math.atan(mult * near))
            near = far
            inside = not inside
            if near >= reach:
                break
        total += (right - left) * share
    return total


def mim_geometry(gds, caps_af):
    """Magic's metal 4 to metal 3 capacitance inside each drawn MIM, in F, by its capm size.

    The top plate (metal 4) lies over the bottom plate (metal 3) with the capm between them,
    but Magic orders the MIM planes after every metal and books the two metals' overlap, and
    the fringe of the plate's edges onto the bottom plate, besides the MIM device.
    """
    _, _, layers = read_layout(gds)
    m3 = gdstk.boolean(layers.get(M3, []), [], "or")
    m4 = gdstk.boolean(layers.get(M4, []), [], "or")
    found = []
    for capm in layers.get(CAPM, []):
        (cx0, cy0), (cx1, cy1) = capm.bounding_box()
        if abs(capm.area() - (cx1 - cx0) * (cy1 - cy0)) > 1e-6:
            raise ValueError(f"{gds}: a capm that is not a rectangle at {cx0:.3f}, {cy0:.3f}")
        box = gdstk.rectangle((cx0, cy0), (cx1, cy1))
        centre = ((cx0 + cx1) / 2, (cy0 + cy1) / 2)
        bottom = [poly for poly in m3 if gdstk.inside([centre], [poly])[0]]
        if len(bottom) != 1:
            raise ValueError(f"{gds}: the capm at {cx0:.3f}, {cy0:.3f} has no metal 3 plate")
        overlap = sum(poly.area() for poly in gdstk.boolean(gdstk.boolean(m4, box, "and"), bottom, "and"))
        if overlap <= 0:
            raise ValueError(f"{gds}: the capm at {cx0:.3f}, {cy0:.3f} has no metal 4 plate")
        fringe = 0.0
        for poly in m4:
            (px0, py0), (px1, py1) = poly.bounding_box()
            if px1 <= cx0 or px0 >= cx1 or py1 <= cy0 or py0 >= cy1:
                continue
            points = poly.points
            signed = sum(points[i - 1][0] * points[i][1] - points[i][0] * points[i - 1][1]
                         for i in range(len(points)))
            for i in range(len(points)):
                (ax, ay), (bx, by) = points[i], points[(i + 1) % len(points)]
                # the outward side of a counter-clockwise outline is on the right
                if abs(ay - by) < 1e-9:
                    outward = -1 if (bx > ax) == (signed > 0) else 1
                    lo, hi = max(min(ax, bx), cx0), min(max(ax, bx), cx1)
                    if cy0 < ay < cy1 and hi > lo:
                        fringe += edge_fringe(((lo, ay), (hi, ay)), outward, bottom, m4, caps_af)
                else:
                    outward = 1 if (by > ay) == (signed > 0) else -1
                    lo, hi = max(min(ay, by), cy0), min(max(ay, by), cy1)
                    if cx0 < ax < cx1 and hi > lo:
                        fringe += edge_fringe(((ax, lo), (ax, hi)), outward, bottom, m4, caps_af)
        found.append({"w": cx1 - cx0, "l": cy1 - cy0, "at": (cx0, cy0),
                      "overlap": caps_af["m4_m3"] * overlap * 1e-18,
                      "fringe": caps_af["m4_m3_fringe"] * fringe * 1e-18})
    return found


def schematic_mims(path, names):
    """The named MIMs of a block's schematic: (frozenset of its nets, sorted w and l) each."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 3 and words[0].lower() in names and words[3] == MIM:
                p = {key: float(value) for key, value in params(words).items()}
                found[words[0].lower()] = (frozenset(words[1:3]), tuple(sorted((p["w"], p["l"]))))
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"{path}: no MIM named {', '.join(missing)}")
    return list(found.values())


def mim_terms(devices, drawn, keep=()):
    """The drawn MIM terms placed on each extracted MIM's net pair, matched by size.

    MIMs of one size must carry the same term within 0.05 fF, since the extraction does not
    say which drawn plate is which. A MIM in keep (its nets and size) keeps Magic's plate
    terms: a bypass capacitor counted a little high moves no figure. Each row says whether
    its terms were taken out.
    """
    rows, terms = [], {}
    pool = list(drawn)
    for words in devices:
        if model(words) != MIM:
            continue
        p = {key: float(value) for key, value in params(words).items()}
        size = sorted((p["w"], p["l"]))
        same = [mim for mim in pool if abs(sorted((mim["w"], mim["l"]))[0] - size[0]) < 1e-3
                and abs(sorted((mim["w"], mim["l"]))[1] - size[1]) < 1e-3]
        if not same:
            raise ValueError(f"{words[0]}: no drawn MIM of {p['w']:g} x {p['l']:g} um")
        values = [mim["overlap"] + mim["fringe"] for mim in same]
        if max(values) - min(values) > 0.05e-15:
            raise ValueError(f"{words[0]}: MIMs of {p['w']:g} x {p['l']:g} um differ by "
                             f"{(max(values) - min(values)) * 1e15:.2f} fF; cannot tell which is which")
        mim = same[0]
        pool.remove(mim)
        kept = (frozenset(words[1:3]), tuple(size)) in keep
        if not kept:
            add_term(terms, words[1], words[2], mim["overlap"] + mim["fringe"])
        rows.append((words[0], words[1], words[2], p["w"], p["l"], mim["overlap"], mim["fringe"], kept))
    if pool:
        raise ValueError(f"drawn MIMs with no extracted device: {[(m['w'], m['l'], m['at']) for m in pool]}")
    return terms, rows


# --- the signed netlist ----------------------------------------------------------------

def subtract(caps, columns):
    """Each capacitor less every column's term on its pair; fails on a term with no capacitor."""
    for name, terms in columns:
        missing = [pair for pair in terms if pair not in caps]
        if missing:
            raise ValueError(f"{name} terms on pairs that Magic has no capacitor for: {missing}")
    result = {}
    for pair, value in sorted(caps.items()):
        left = value - sum(terms.get(pair, 0.0) for _, terms in columns)
        if left < 0:
            raise ValueError(f"{pair}: {left:.4g} F left after the {', '.join(n for n, _ in columns)} terms")
        result[pair] = left
    return result


def print_table(caps, columns, result):
    names = [name for name, _ in columns]
    print(f"{'net pair':<16} {'Magic fF':>9} " + " ".join(f"{name + ' fF':>10}" for name in names) + f" {'kept fF':>9}")
    for pair, value in sorted(caps.items()):
        cells = " ".join(f"{terms.get(pair, 0.0) * 1e15:10.2f}" for _, terms in columns)
        print(f"{pair[0] + ' ' + pair[1]:<16} {value * 1e15:9.2f} {cells} {result[pair] * 1e15:9.2f}")
    cells = " ".join(f"{sum(terms.values()) * 1e15:10.2f}" for _, terms in columns)
    print(f"{'all':<16} {sum(caps.values()) * 1e15:9.2f} {cells} {sum(result.values()) * 1e15:9.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("magic", help="Magic's C-only extraction with schematic net names")
    parser.add_argument("wells", help="the well areas that layout/stack.py wrote beside the GDS")
    parser.add_argument("schematic")
    parser.add_argument("junctions", help="the schematic-only leaf of the well junctions")
    parser.add_argument("out")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--gds", help="the drawn layout (default: beside the well areas)")
    parser.add_argument("--pwell-cut", help="Magic's extraction of the layout with its p-wells cut "
                        "(default: made from the GDS beside the output)")
    parser.add_argument("--ground", default="gnd")
    parser.add_argument("--reference",
                        help="a drain with no p-well on it, above a device whose p-well is a drain "
                        "below, for the check of the p-well term (the stack's out)")
    parser.add_argument("--keep-plates", nargs="*", default=[], metavar="MIM",
                        help="the schematic's bypass MIMs whose plate terms stay in the netlist")
    parser.add_argument("--per-finger", action="store_true", help="keep Magic's fingers")
    args = parser.parse_args()
    if os.path.exists(args.out):
        os.remove(args.out)

    caps_af = tech_caps(args.pdk_root)
    with open(args.wells) as handle:
        wells = json.load(handle)
    gds = args.gds or re.sub(r"\.wells\.json$", ".gds", args.wells)
    header, devices, caps = read_netlist(args.magic)
    named = schematic_mos(args.schematic)
    dnw = check_junctions(args.junctions, named, wells)
    wterms = well_terms(named, wells, dnw, caps_af, args.ground)

    # Magic leaves a negative term to ground on a net that holds a p-well; it is measured
    # by extracting the layout again with every p-well cut from its net
    stacked = {named[name][3] for name in dnw} - {args.ground}
    pterms = {}
    if stacked:
        cut = args.pwell_cut
        labels = None
        if cut is None:
            workdir = os.path.join(os.path.dirname(os.path.abspath(args.out)), "pwell_cut")
            os.makedirs(workdir, exist_ok=True)
            cell, labels = pwell_cut(gds, os.path.join(workdir, "cut.gds"))
            cut = magic_extract(os.path.join(workdir, "cut.gds"), cell, workdir, args.pdk_root)
        _, cut_devices, cut_caps = read_netlist(cut)
        if labels is None:
            labels = sorted({words[4] for words in cut_devices if model(words) in MOS and words[4].startswith("pwell")})
        bodies = pwell_bodies(devices, cut_devices, labels, {(named[name][4], named[name][3]) for name in dnw})
        pterms, clamped = pwell_terms(caps, cut_caps, bodies, args.ground)
        if set(p for pair in pterms for p in pair if p != args.ground) | set(clamped) != stacked:
            raise ValueError(f"cut p-wells on {sorted(pterms)} and {clamped}, bodies {sorted(stacked)}")
        drains = {d for d, g, s, b, kind in named.values()}
        if set(clamped) & drains:
            raise ValueError(f"Magic gives {sorted(set(clamped) & drains)} no capacitor to {args.ground}, "
                             "though a drain is on it")
        print(f"p-well term: " + ", ".join(
            f"{b} clamped at zero by Magic, none taken out" if b in clamped
            else f"{b} {pterms[tuple(sorted((b, args.ground)))] * 1e15:.2f} fF" for b in sorted(stacked)))
    if stacked and args.reference:
        # top body less reference drain
        top = [(d, b) for d, g, s, b, kind in named.values() if d == args.reference]
        if len(top) != 1 or top[0][1] not in stacked:
            raise ValueError(f"{args.reference}: not the drain of a device whose p-well is a drain below")
        ref = tuple(sorted((args.reference, args.ground)))
        body = tuple(sorted((top[0][1], args.ground)))
        estimate = (caps[body] - wterms.get(body, 0.0)) - (caps[ref] - wterms.get(ref, 0.0))
        print(f"p-well check: {top[0][1]} less {args.reference}: {estimate * 1e15:.2f} fF")
        if abs(estimate - pterms[body]) > PWELL_CHECK:
            raise ValueError(f"the p-well term on {top[0][1]}, {pterms[body] * 1e15:.2f} fF, differs from "
                             f"{top[0][1]} less {args.reference}, {estimate * 1e15:.2f} fF, by more than "
                             f"{PWELL_CHECK * 1e15:.0f} fF")

    # MIM plates, counted twice by Magic
    mterms = {}
    if any(model(words) == MIM for words in devices):
        keep = schematic_mims(args.schematic, [name.lower() for name in args.keep_plates])
        mterms, mim_rows = mim_terms(devices, mim_geometry(gds, caps_af), keep)
        print(f"{'MIM':<8} {'nets':<12} {'w x l um':>10} {'overlap fF':>11} {'fringe fF':>10} {'of Magic fF':>12}  terms")
        for name, a, b, w, l, overlap, fringe, kept in mim_rows:
            pair = tuple(sorted((a, b)))
            print(f"{name:<8} {a + ' ' + b:<12} {f'{w:g} x {l:g}':>10} {overlap * 1e15:11.2f} "
                  f"{fringe * 1e15:10.2f} {caps.get(pair, 0.0) * 1e15:12.2f}  {'kept (bypass)' if kept else 'taken out'}")
    elif args.keep_plates:
        raise ValueError(f"the extraction has no MIM, and {', '.join(args.keep_plates)} should keep their plates")

    columns = [("wells", wterms), ("p-well", pterms), ("MIM", mterms)]
    result = subtract(caps, columns)
    print_table(caps, columns, result)

    if args.per_finger:
        device_lines = [" ".join(words) for words in devices if model(words) in MOS]
    else:
        device_lines = fold(devices, named)
    device_lines += [" ".join(words) for words in devices if model(words) not in MOS]
    lines = [f"* {header[1]}, from Magic's C-only extraction less its well, p-well and MIM plate terms (layout/extract.py)",
             " ".join(header)] + device_lines
    lines += [f"Cw{index} {a} {b} {value:.6g}" for index, ((a, b), value) in enumerate(sorted(result.items()))]
    lines.append(f".ends {header[1]}")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"extract: {error}", file=sys.stderr)
        sys.exit(1)
