"""stack netlist from Magic's extraction"""

import argparse
import json
import re
import sys

# Magic's well capacitances, aF/um2 (sky130A.tech, extract section, nominal variant)
TECH = "/sky130A/libs.tech/magic/sky130A.tech"
MOS = "sky130_fd_pr__nfet_01v8"


def tech_well_caps(pdk_root):
    """The three well lines of Magic's nominal capacitance table, in aF/um2."""
    wanted = {"dnwell_sub": r"defaultareacap\s+dnwell\s+dwell\s+([0-9.]+)",
              "pwell_dnwell": r"defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+([0-9.]+)",
              "nwell_sub": r"defaultareacap\s+nwell\s+well\s+dnwell\s+dwell\s+([0-9.]+)"}
    found = {}
    in_nominal = False
    with open(pdk_root + TECH) as handle:
        for line in handle:
            text = line.strip()
            if text.startswith("variants"):
                in_nominal = text == "variants (),(orig),(si)"
                continue
            if not in_nominal:
                continue
            for key, pattern in wanted.items():
                match = re.match(pattern, text)
                if match and key not in found:
                    found[key] = float(match.group(1))
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ValueError(f"{pdk_root + TECH}: no nominal value for {', '.join(missing)}")
    return found


def read_netlist(path):
    header, devices, caps = None, [], {}
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]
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
            pair = tuple(sorted(words[1:3]))
            if pair in caps:
                raise ValueError(f"{path}: two capacitors between {pair}")
            caps[pair] = float(words[3])
        elif words[0][0] in "Xx":
            devices.append(words)
    if header is None:
        raise ValueError(f"{path}: no .subckt")
    return header, devices, caps


def schematic_mos(path):
    """The stack devices of circuits/stack.sp: name -> (drain, gate, source, bulk)."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 5 and words[5] == MOS:
                found[words[0].lower()] = tuple(words[1:5])
    return found


def check_junctions(path, wells):
    """The junction leaf must carry the drawn areas and perimeters, within 0.1%."""
    drawn = {}
    for name, area in wells.items():
        drawn[f"xdpw{name[1:]}"] = (area["pw2dn_area"], area["pw2dn_perim"])
        drawn[f"xdps{name[1:]}"] = (area["ps2dn_area"], area["ps2dn_perim"])
    seen = set()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].lower() not in drawn:
                continue
            p = {key: float(value) for key, value in params(words).items()}
            want = drawn[words[0].lower()]
            for got, value in ((p.get("area", 0.0), want[0]), (p.get("perim", 0.0), want[1])):
                if abs(got - value) > 1e-3 * value:
                    raise ValueError(f"{path}: {words[0]} has {got:g}, the layout draws {value:.1f}")
            seen.add(words[0].lower())
    if seen != set(drawn):
        raise ValueError(f"{path}: no {', '.join(sorted(set(drawn) - seen))}")


def params(words):
    return dict(re.findall(r"(\w+)=([-+0-9.eE]+)", " ".join(words)))


def fold(devices, named):
    """Fingers grouped by gate and bulk into one instance each, named as in the schematic."""
    groups = {}
    for words in devices:
        if words[5] != MOS:
            continue
        d, g, s, b = words[1:5]
        p = {key: float(value) for key, value in params(words[6:]).items()}
        # Magic orients each finger freely: the source is the terminal on the bulk
        if d == b:
            d, s = s, d
            p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
        if s != b:
            raise ValueError(f"{words[0]}: bulk {b} on neither source nor drain")
        group = groups.setdefault((g, b), {"d": set(), "w": [], "l": set(), "ad": 0, "as": 0, "pd": 0, "ps": 0})
        group["d"].add(d)
        group["w"].append(p["w"])
        group["l"].add(p["l"])
        for key in ("ad", "as", "pd", "ps"):
            group[key] += p[key]
    lines = []
    for name, (d, g, s, b) in sorted(named.items()):
        group = groups.pop((g, b), None)
        if group is None or group["d"] != {d} or len(group["l"]) != 1 or len(set(group["w"])) != 1:
            raise ValueError(f"{name}: the extraction has no single group of equal fingers {d} {g} {s} {b}")
        lines.append(f"{name} {d} {g} {s} {b} {MOS} l={group['l'].pop():g} w={sum(group['w']):g} "
                     f"nf={len(group['w'])} ad={group['ad']:.4g} as={group['as']:.4g} "
                     f"pd={group['pd']:.4g} ps={group['ps']:.4g}")
    if groups:
        raise ValueError(f"MOS fingers left over: {sorted(groups)}")
    return lines


def well_terms(named, wells, caps_af, ground):
    """Magic's well capacitances per net pair, in F, from the drawn areas."""
    terms = {}

    def add(a, b, value):
        pair = tuple(sorted((a, b)))
        terms[pair] = terms.get(pair, 0.0) + value * 1e-18

    for name, (d, g, s, b) in named.items():
        area = wells[name[1:]]
        # deep n-well and the n-well outside it to the substrate, on the drain
        add(d, ground, caps_af["dnwell_sub"] * area["dnwell_area"])
        add(d, ground, caps_af["nwell_sub"] * area["nwell_outside_area"])
        # the p-well (body, on the source) to the deep n-well (drain)
        add(b, d, caps_af["pwell_dnwell"] * area["pw2dn_area"])
    return terms


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("magic", help="Magic's C-only extraction with schematic net names")
    parser.add_argument("wells", help="the well areas that layout/stack.py wrote")
    parser.add_argument("schematic")
    parser.add_argument("junctions", help="the schematic-only leaf of the well junctions")
    parser.add_argument("out")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--ground", default="gnd")
    parser.add_argument("--reference", default="out",
                        help="a drain with no p-well of the stack on it, for the p-well term")
    parser.add_argument("--per-finger", action="store_true", help="keep Magic's fingers")
    args = parser.parse_args()

    caps_af = tech_well_caps(args.pdk_root)
    with open(args.wells) as handle:
        wells = json.load(handle)
    check_junctions(args.junctions, wells)
    header, devices, caps = read_netlist(args.magic)
    named = schematic_mos(args.schematic)
    if len(named) != len(wells):
        raise ValueError(f"{len(named)} devices in the schematic, {len(wells)} drawn")
    terms = well_terms(named, wells, caps_af, args.ground)

    # Magic books an isolated p-well as substrate: the p-well's net carries minus the
    # capacitance of the shapes over it to that p-well, clamped to zero on a net of its
    # own. Each source of M2-M4 is the drain of the device below, so the term shows on
    # n1-n3. The devices are equal, so it is the top device's body net less its drain.
    drains = {d for d, g, s, b in named.values()}
    stacked = {b for d, g, s, b in named.values() if b in drains and b != args.ground}
    pwell = {}
    if stacked:
        top = [(d, b) for d, g, s, b in named.values() if d == args.reference]
        if len(top) != 1 or top[0][1] not in stacked:
            raise ValueError(f"{args.reference}: not the drain of a device whose p-well is a drain below")
        ref = tuple(sorted((args.reference, args.ground)))
        body = tuple(sorted((top[0][1], args.ground)))
        term = (caps[body] - terms[body]) - (caps[ref] - terms[ref])
        if term > 0:
            raise ValueError(f"Magic's p-well term comes out positive, {term:.3g} F")
        pwell = {tuple(sorted((b, args.ground))): term for b in stacked}

    rows, result = [], {}
    for pair, value in sorted(caps.items()):
        left = value - terms.get(pair, 0.0) - pwell.get(pair, 0.0)
        rows.append((pair, value, terms.get(pair, 0.0), pwell.get(pair, 0.0), left))
        if left < 0:
            raise ValueError(f"{pair}: {left:.4g} F left after the well terms")
        result[pair] = left
    missing = [pair for pair in terms if pair not in caps]
    if missing:
        raise ValueError(f"well terms on pairs that Magic has no capacitor for: {missing}")

    print(f"{'net pair':<16} {'Magic fF':>9} {'wells fF':>9} {'p-well fF':>10} {'kept fF':>9}")
    for pair, value, well, p, left in rows:
        print(f"{pair[0] + ' ' + pair[1]:<16} {value * 1e15:9.2f} {well * 1e15:9.2f} {p * 1e15:10.2f} {left * 1e15:9.2f}")
    total = sum(caps.values())
    kept = sum(result.values())
    print(f"{'all':<16} {total * 1e15:9.2f} {sum(terms.values()) * 1e15:9.2f} "
          f"{sum(pwell.values()) * 1e15:10.2f} {kept * 1e15:9.2f}")

    lines = ["* stack, from Magic's C-only extraction with its well terms taken out (layout/extract.py)",
             " ".join(header)]
    if args.per_finger:
        lines += [" ".join(words) for words in devices if words[5] == MOS]
    else:
        lines += fold(devices, named)
    lines += [" ".join(words) for words in devices if words[5] != MOS]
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
