"""Tests of the bias's layout script (layout/bias.py)."""

import json
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "bias.py"
SCHEMATIC = ROOT / "circuits" / "bias.sp"
LEAF = ROOT / "circuits" / "bias_wells.sp"

# the layout scripts import their primitives from layout/draw.py beside them
sys.path.insert(0, str(ROOT / "layout"))
from script import load  # noqa: E402
import shapes  # noqa: E402
from shapes import boxes, layer  # noqa: E402

draw = load("layout/draw.py", "draw")
bias = load("layout/bias.py", "bias")

DIFF, POLY, POLYRES, LVTN, PSDM, CAPM = (65, 20), (66, 20), (66, 13), (125, 44), (94, 20), (89, 44)
DNWELL, NWELL, MCON, M1, M2, VIA2, M4 = (64, 18), (64, 20), (67, 44), (68, 20), (69, 20), (69, 44), (71, 20)
MIM, RES = "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"
KIND = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "lvt", "sky130_fd_pr__pfet_01v8": "p"}


def gates(cell):
    """Each gate (poly over diffusion) as (length, width, kind, x and y of its centre, its
    bottom and top), kind p under the p+ implant, lvt under lvtn, else n."""
    found = []
    pplus, lvt = layer(cell, PSDM), layer(cell, LVTN)
    for gate in gdstk.boolean(layer(cell, POLY), layer(cell, DIFF), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        kind = "p" if not gdstk.boolean([gate], pplus, "not") else \
               "lvt" if not gdstk.boolean([gate], lvt, "not") else "n"
        found.append((round(x1 - x0, 3), round(y1 - y0, 3), kind, (x0 + x1) / 2, (y0 + y1) / 2, y0, y1))
    return found


def run(tmp_path, *extra):
    return shapes.run(SCRIPT, tmp_path / "bias.gds", *extra)


def subckt_ports(path):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                return words[2:]
    raise ValueError(f"{path}: no .subckt")


def piece(polygons, point):
    """The one merged polygon of a layer that holds the point."""
    found = [p for p in gdstk.boolean(polygons, [], "or") if p.contain(point)]
    assert len(found) == 1, point
    return found[0]


def test_every_device_of_the_schematic_is_drawn():
    top, _, _ = bias.bias()
    devices = draw.schematic_devices(SCHEMATIC)
    # each MOS finger at its length and finger width, and a dummy at each end of the two rows
    expected = Counter()
    for name, (nets, model, params) in devices.items():
        if model in KIND:
            w, fingers = draw.mos_shape(params)
            expected[(params["l"], round(w, 3), KIND[model])] += fingers
    for name in (bias.PMOS_ROW[0], bias.NMOS_ROW[0]):
        w, _ = draw.mos_shape(devices[name][2])
        expected[(devices[name][2]["l"], round(w, 3), KIND[devices[name][1]])] += 2
    found = Counter(g[:3] for g in gates(top.cell))
    assert found == expected
    # 358 pmos gates 0.5 x 5 um: 96 + 96 + 164 fingers and two dummies
    assert found[(0.5, 5.0, "p")] == 358
    assert found[(0.15, 5.0, "lvt")] == 96
    # each MIM at its size, each resistor body w x l, the lying one l x w
    mims = [(p["w"], p["l"]) for nets, model, p in devices.values() if model == MIM]
    assert boxes(layer(top.cell, CAPM)) == sorted(mims)
    bodies = [(p["l"], p["w"]) if name in bias.LYING else (p["w"], p["l"])
              for name, (nets, model, p) in devices.items() if model == RES]
    assert len(bodies) == 6
    assert boxes(layer(top.cell, POLYRES)) == sorted(bodies)


def test_the_schematic_junction_areas_are_the_drawn_ones():
    # as the compensator's and the driver's schematics carry theirs; the devices drawn one by
    # one (the two rows' copies share their columns, and only Magic's extraction splits them)
    _, _, drawn = bias.bias()
    assert sorted(drawn) == sorted(bias.SINGLES)
    sizes = draw.schematic_sizes(SCHEMATIC)
    wrong = {(name, key): (sizes[name][key], round(drawn[name][key], 2))
             for name in drawn for key in ("ad", "as", "pd", "ps")
             if sizes[name][key] != pytest.approx(drawn[name][key], rel=1e-3)}
    assert not wrong


def test_ports_are_labelled_on_metal():
    top, _, _ = bias.bias()
    ports = subckt_ports(SCHEMATIC)
    assert len(ports) == 11
    texts = [label.text for label in top.cell.labels]
    assert sorted(texts) == sorted(ports)
    for inner in ("t", "p", "rep"):
        assert inner not in texts
    for label in top.cell.labels:
        assert label.layer in (68, 69, 70, 71) and label.texttype == 5, label.text
        # on a shape of its metal
        metal = layer(top.cell, (label.layer, 20))
        assert any(p.contain(label.origin) for p in metal), label.text


def rings(cell):
    """Each n-well ring of the cell with its deep n-well: (deep n-well, outline, hole)."""
    found = []
    dnw = layer(cell, DNWELL)
    for ring in gdstk.boolean(layer(cell, NWELL), [], "or"):
        outline = gdstk.rectangle(*ring.bounding_box())
        hole = gdstk.boolean([outline], [ring], "not")
        if not hole:
            # the pmos row's n-well, a plain rectangle
            continue
        assert len(hole) == 1
        inside = [d for d in dnw if not gdstk.boolean([d], [outline], "not")]
        assert len(inside) == 1
        assert not gdstk.boolean(hole, inside, "not")
        found.append((inside[0], outline, hole[0]))
    return found


def test_printed_wells_are_the_drawn_shapes(tmp_path):
    result, gds = run(tmp_path)
    assert result.returncode == 0, result.stderr
    wells = json.loads(gds.with_suffix(".wells.json").read_text())
    assert sorted(wells) == ["xnc", "xnf"]
    printed = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] in wells and "pw2dn_area=" in line:
            printed[words[0]] = {k: float(v) for k, v in (word.split("=") for word in words[1:])}
    assert sorted(printed) == ["xnc", "xnf"]
    for name in wells:
        assert sorted(printed[name]) == sorted(wells[name])
        for key, value in wells[name].items():
            assert printed[name][key] == pytest.approx(value, abs=0.006), (name, key)
    # each ring's hole and outline are one device's well areas, the two devices apart
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    drawn = rings(cell)
    assert len(drawn) == 2
    for name, figures in wells.items():
        (dnw, outline, hole), = [r for r in drawn if abs(r[2].area() - figures["pw2dn_area"]) < 1e-3]
        assert figures["pw2dn_perim"] == pytest.approx(hole.perimeter(), rel=1e-6)
        assert figures["ps2dn_area"] == pytest.approx(outline.area(), rel=1e-6)
        assert figures["ps2dn_perim"] == pytest.approx(outline.perimeter(), rel=1e-6)
        assert figures["dnwell_area"] == pytest.approx(dnw.area(), rel=1e-6)


def test_the_well_leaf_carries_the_drawn_areas():
    _, wells, _ = bias.bias()
    devices = draw.schematic_devices(SCHEMATIC)
    leaf = draw.schematic_devices(LEAF)
    kinds = Counter(model for nets, model, p in leaf.values())
    assert kinds == {"junction_pw2dn": 2, "junction_ps2dn": 2}
    # one pair a ringed device: its p-well (its bulk) and the substrate, both to its deep
    # n-well on vdrv, at the areas the script draws
    for name, pw, ps in (("xnc", "xdpwc", "xdpsc"), ("xnf", "xdpwf", "xdpsf")):
        bulk = devices[name][0][3]
        assert leaf[pw][:2] == ([bulk, "vdrv"], "junction_pw2dn")
        assert leaf[ps][:2] == (["gnd", "vdrv"], "junction_ps2dn")
        for device, kind in ((pw, "pw2dn"), (ps, "ps2dn")):
            assert leaf[device][2]["area"] == pytest.approx(wells[name][f"{kind}_area"], rel=1e-3), device
            assert leaf[device][2]["perim"] == pytest.approx(wells[name][f"{kind}_perim"], rel=1e-3), device


# --- the interdigitated rows ------------------------------------------------------------

def drawn_rows(monkeypatch, path=SCHEMATIC):
    """The bias drawn with each call of mirror_row kept: (owners, its returned handles)."""
    calls = []
    real = bias.mirror_row

    def kept(*args, **kwargs):
        result = real(*args, **kwargs)
        calls.append((list(args[5]), kwargs.get("pmos", False), result))
        return result

    monkeypatch.setattr(bias, "mirror_row", kept)
    top, _, _ = bias.bias(path)
    return top, calls


def row_of(top, calls, group):
    """The row of a group: its copies' drain nets, the recorded call and the row's gates
    from the geometry, left to right."""
    devices = draw.schematic_devices(SCHEMATIC)
    first = devices[group[0]]
    w, _ = draw.mos_shape(first[2])
    pmos = first[1] == "sky130_fd_pr__pfet_01v8"
    (call,) = [c for c in calls if c[1] == pmos]
    row = sorted((g for g in gates(top.cell) if g[:3] == (first[2]["l"], round(w, 3), KIND[first[1]])),
                 key=lambda g: g[3])
    drains = {name: devices[name][0][0] for name in group}
    fingers = {name: int(devices[name][2]["nf"]) for name in group}
    return drains, fingers, call, row


@pytest.mark.parametrize("group", [bias.PMOS_ROW, bias.NMOS_ROW])
def test_copies_share_the_row_in_the_ratio_of_their_fingers(monkeypatch, group):
    top, calls = drawn_rows(monkeypatch)
    drains, fingers, (owners, _, handles), row = row_of(top, calls, group)
    # each drain column is two fingers of its copy
    for name in group:
        assert owners.count(drains[name]) == fingers[name] // 2, name
        assert len(handles["columns"][drains[name]]) == fingers[name] // 2, name
    assert len(owners) == sum(fingers.values()) // 2
    # the gates: every finger and the two dummies; the drain columns sit between gates 1 and 2,
    # 3 and 4, ... (gate 0 the left dummy)
    assert len(row) == 2 * len(owners) + 2
    xs = [g[3] for g in row]
    between = [(xs[2 * k + 1] + xs[2 * k + 2]) / 2 for k in range(len(owners))]
    columns = sorted(x for net in handles["columns"].values() for x in net)
    assert columns == pytest.approx(between, abs=1e-6)
    for k, net in enumerate(owners):
        assert between[k] == pytest.approx(sorted(handles["columns"][net])[owners[:k].count(net)], abs=1e-6)


@pytest.mark.parametrize("group", [bias.PMOS_ROW, bias.NMOS_ROW])
def test_the_outer_gates_are_dummies(monkeypatch, group):
    top, calls = drawn_rows(monkeypatch)
    _, _, _, row = row_of(top, calls, group)
    poly = gdstk.boolean(layer(top.cell, POLY), [], "or")
    m1 = layer(top.cell, M1)

    def holder(g):
        (found,) = [p for p in poly if p.contain((g[3], g[4]))]
        return found

    bar = holder(row[1])
    # every active gate on the one gate bar, the two outer ones each on a poly of its own
    assert all(bar.contain((g[3], g[4])) for g in row[1:-1])
    for dummy in (row[0], row[-1]):
        own = holder(dummy)
        assert not own.contain((row[1][3], row[1][4])) and not own.contain((row[-2][3], row[-2][4]))
        # its gate contact is on the metal 1 of the source bus under the row
        contact = (dummy[3], dummy[6] + 0.375)
        assert any(p.contain(contact) for p in layer(top.cell, MCON))
        source_bus = (dummy[3], dummy[5] - 0.625)
        assert piece(m1, contact).contain(source_bus)


def centroids(handles, row, drains):
    """Each copy's drain-column centroid from the row's centre, the centre halfway between
    the outer gates of the geometry."""
    centre = (row[0][3] + row[-1][3]) / 2
    return {name: sum(handles["columns"][net]) / len(handles["columns"][net]) - centre
            for name, net in drains.items()}


@pytest.mark.parametrize("group", [bias.PMOS_ROW, bias.NMOS_ROW])
def test_centroids_within_one_column_of_the_centre(monkeypatch, group):
    # The figures the rows reach now (xp0 +1.04, xp1 -1.04, xn0 -1.66 um, from layout/bias.py
    # on circuits/bias.sp): a copy drawn as a block of its columns would sit tens of um off,
    # a doubled column pitch doubles xn0's offset to 3.3 um.
    top, calls = drawn_rows(monkeypatch)
    drains, _, (owners, _, handles), row = row_of(top, calls, group)
    got = centroids(handles, row, drains)
    # the printed figure is the geometry's
    for name, net in drains.items():
        assert handles["centroid_um"][net] == pytest.approx(got[name], abs=1e-6)
    column_pitch = row[2][3] - row[0][3]
    assert all(abs(value) <= column_pitch + 1e-6 for value in got.values()), got


@pytest.mark.parametrize("group", [bias.PMOS_ROW, bias.NMOS_ROW])
def test_centroids_within_one_gate_pitch_of_the_centre(monkeypatch, group):
    # The bound: an even spread puts a copy of n columns at n places symmetric about the
    # row's centre; taking each to the nearest whole column moves it at most half a column
    # pitch, so the copy's centroid at most half a column pitch, one gate pitch, from the
    # centre. Both rows can reach it: the pmos copies (48, 48, 82 columns) in a mirrored
    # order at 0, xn0's one column on the middle one of 17.
    top, calls = drawn_rows(monkeypatch)
    drains, _, (owners, _, handles), row = row_of(top, calls, group)
    got = centroids(handles, row, drains)
    gate_pitch = row[1][3] - row[0][3]
    assert all(abs(value) <= gate_pitch + 1e-6 for value in got.values()), got


# --- nets read from the schematic -------------------------------------------------------

def drawn_channel(monkeypatch, path):
    """The bias drawn with its Channel kept: the cell and the channel's record."""
    kept = []

    class Kept(bias.Channel):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            kept.append(self)

    monkeypatch.setattr(bias, "Channel", Kept)
    top, _, _ = bias.bias(path)
    assert len(kept) == 1
    return top, kept[0]


def top_plate_drop(top, channel, size):
    """The net of the one metal 4 drop from the top plate of the MIM of capm size x size,
    and the merged metal 4 of that plate."""
    (capm,) = [p for p in layer(top.cell, CAPM) if boxes([p]) == [(size, size)]]
    (x0, y0), (x1, y1) = capm.bounding_box()
    drops = [(net, box) for net, box, metal in channel.drops
             if metal == M4 and x0 < box[0] and box[2] < x1 and box[1] < y1]
    assert len(drops) == 1
    plate = piece(layer(top.cell, M4), ((x0 + x1) / 2, (y0 + y1) / 2))
    return drops[0][0], plate


@pytest.mark.parametrize("path, net", [(SCHEMATIC, "t"), (CASES / "bias_cap_on_nr.sp", "nr")])
def test_the_top_plate_lands_on_its_net(monkeypatch, path, net):
    # xcc (30 x 30 um, the one MIM of its size) from t in circuits/bias.sp, from nr in the case
    top, channel = drawn_channel(monkeypatch, path)
    found, plate = top_plate_drop(top, channel, 30.0)
    assert found == net
    other = "nr" if net == "t" else "t"
    # the plate's metal 4 rises to its net's track and ends there, through the via stack
    # onto the track's metal 2
    (_, _), (_, top_y) = plate.bounding_box()
    t0, t1 = channel.track[net]
    assert top_y == pytest.approx(t1, abs=1e-6)
    assert top_y != pytest.approx(channel.track[other][1], abs=1e-6)
    (px0, _), (px1, _) = plate.bounding_box()
    cuts = [p for p in layer(top.cell, VIA2)
            if px0 <= p.bounding_box()[0][0] and p.bounding_box()[1][0] <= px1
            and t0 <= p.bounding_box()[0][1] and p.bounding_box()[1][1] <= t1]
    assert cuts
    track = piece(layer(top.cell, M2), tuple(cuts[0].bounding_box()[0]))
    (_, ty0), (_, ty1) = track.bounding_box()
    assert (ty0, ty1) == pytest.approx((t0, t1), abs=1e-6)
    if net == "nr":
        # nr's track is the labelled port's
        (label,) = [label for label in top.cell.labels if label.text == "nr"]
        assert track.contain(label.origin)


# --- wrong schematics -------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("bias_kind.sp", "xp2 is a sky130_fd_pr__pfet_01v8_hvt, which is not drawn here"),
    ("bias_missing.sp", "missing \\['xnd'\\]"),
    ("bias_gate_split.sp", "xp0, xp1, xp2 do not share one gate: \\['p', 'vbd'\\]"),
    ("bias_source_off_gnd.sp", "xnd on the plain substrate has its source on nr, not gnd"),
    ("bias_res_body.sp", "xr4's body is the substrate"),
    ("bias_garbled.sp", "xn1 has nf=2x2, not a number"),
])
def test_a_wrong_schematic_fails(tmp_path, case, message):
    with pytest.raises(ValueError, match=message):
        bias.bias(CASES / case)
    result, gds = run(tmp_path, "--schematic", str(CASES / case))
    assert result.returncode != 0
    assert "ValueError" in result.stderr
    assert not gds.exists()
    assert not gds.with_suffix(".wells.json").exists()


def test_a_leaf_with_no_pwell_junction_on_the_replica_fails(tmp_path):
    leaf = CASES / "bias_wells_no_pwell.sp"
    with pytest.raises(ValueError, match="no p-well junction on xnc's bulk nr"):
        bias.bias(leaf=leaf)
    result, gds = run(tmp_path, "--leaf", str(leaf))
    assert result.returncode != 0
    assert not gds.exists()


@pytest.mark.parametrize("option", ["--schematic", "--leaf"])
def test_a_missing_schematic_fails(tmp_path, option):
    result, gds = run(tmp_path, option, str(tmp_path / "none.sp"))
    assert result.returncode != 0
    assert "none.sp" in result.stderr
    assert not gds.exists()
