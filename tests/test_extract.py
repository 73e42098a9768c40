"""Tests of the signed extraction (layout/extract.py)."""

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from script import load

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "extract.py"

extract = load("layout/extract.py", "extract")


def pdk_root():
    # the kit is needed for Magic's values: no kit, no test
    return os.environ["PDK_ROOT"]


def run(tmp_path, magic=CASES / "extract_magic.sp", cut=CASES / "extract_cut.sp", extra=()):
    out = tmp_path / "signed.sp"
    args = [sys.executable, str(SCRIPT), str(magic), str(CASES / "extract_wells.json"),
            str(CASES / "extract_schematic.sp"), str(CASES / "extract_junctions.sp"), str(out),
            "--pdk-root", pdk_root(), "--reference", "out", *extra]
    if cut is not None:
        args += ["--pwell-cut", str(cut)]
    done = subprocess.run(args, capture_output=True, text=True)
    caps = extract.read_netlist(out)[2] if done.returncode == 0 else None
    return done, caps


def with_extra(source, target, pair, extra):
    """A copy of an extraction with extra capacitance on one pair."""
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and tuple(sorted(words[1:3])) == pair:
            value = extract.spice_value(words[3], source) + extra
            line = f"{words[0]} {words[1]} {words[2]} {value:.6g}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


def test_case_terms(tmp_path):
    done, caps = run(tmp_path)
    assert done.returncode == 0, done.stderr
    # wiring left after the well terms and Magic's p-well term of -0.8 fF
    assert caps[("gnd", "n1")] == pytest.approx(3.0e-15)
    assert caps[("gnd", "n2")] == pytest.approx(0.5e-15)
    assert caps[("gnd", "n3")] == pytest.approx(0.5e-15)
    assert caps[("gnd", "out")] == pytest.approx(0.6e-15)
    assert caps[("n2", "n3")] == pytest.approx(2.0e-15)


def test_wiring_on_out_leaves_n1_to_n3(tmp_path):
    base = run(tmp_path)[1]
    magic = with_extra(CASES / "extract_magic.sp", tmp_path / "magic.sp", ("gnd", "out"), 0.5e-15)
    cut = with_extra(CASES / "extract_cut.sp", tmp_path / "cut.sp", ("gnd", "out"), 0.5e-15)
    done, caps = run(tmp_path, magic, cut)
    assert done.returncode == 0, done.stderr
    for node in ("n1", "n2", "n3"):
        assert caps[("gnd", node)] == pytest.approx(base[("gnd", node)], abs=1e-21)
    assert caps[("gnd", "out")] == pytest.approx(base[("gnd", "out")] + 0.5e-15)


def test_estimate_off_by_more_than_a_femtofarad_fails(tmp_path):
    magic = with_extra(CASES / "extract_magic.sp", tmp_path / "magic.sp", ("gnd", "out"), 1.36e-15)
    cut = with_extra(CASES / "extract_cut.sp", tmp_path / "cut.sp", ("gnd", "out"), 1.36e-15)
    done, _ = run(tmp_path, magic, cut)
    assert done.returncode == 1
    assert "differs from n3 less out" in done.stderr


@pytest.mark.parametrize("change", [
    lambda text: text.replace("C1 gnd n2 2.9f", "C1 gnd n2 2.9q"),
    lambda text: text.replace(".subckt", "* .subckt"),
    lambda text: text.replace("n1 in gnd pwell1", "n1 in gnd n1"),
    lambda text: text.replace("pwell3 sky130", "pwell2 sky130"),
    lambda text: text.replace("C1 gnd n2 2.9f\n", ""),
])
def test_garbled_cut_fails(tmp_path, change):
    cut = tmp_path / "cut.sp"
    cut.write_text(change((CASES / "extract_cut.sp").read_text()))
    done, _ = run(tmp_path, cut=cut)
    assert done.returncode == 1
    assert done.stderr.startswith("extract:")


@pytest.mark.parametrize("kind", ["cut", "magic", "gds", "kit"])
def test_missing_input_fails(tmp_path, kind):
    if kind == "cut":
        done, _ = run(tmp_path, cut=tmp_path / "none.sp")
    elif kind == "magic":
        done, _ = run(tmp_path, magic=tmp_path / "none.sp")
    elif kind == "gds":
        # no cut extraction given and no layout to cut
        done, _ = run(tmp_path, cut=None, extra=["--gds", str(tmp_path / "none.gds")])
    else:
        done, _ = run(tmp_path, extra=["--pdk-root", str(tmp_path)])
    assert done.returncode == 1
    assert "extract: " in done.stderr
    assert not (tmp_path / "signed.sp").exists()


def mim_cell(path, w, m3, neighbour=None):
    """A cap_mim_m3_1 as layout/stack.py draws it, capm at the origin, with metal 3 to m3."""
    cell = gdstk.Cell("mim")
    cell.add(gdstk.rectangle((0, 0), (w, w), layer=89, datatype=44))
    cell.add(gdstk.rectangle((-0.2, -0.2), (w + 0.2, w + 0.2), layer=70, datatype=20))
    cell.add(gdstk.rectangle(m3[:2], m3[2:], layer=70, datatype=20))
    cell.add(gdstk.rectangle((0.195, 0.195), (w - 0.195, w - 0.195), layer=71, datatype=20))
    if neighbour is not None:
        x = w - 0.195 + neighbour
        cell.add(gdstk.rectangle((x, 0), (x + 3, w), layer=71, datatype=20))
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell)
    lib.write_gds(path)
    return path


# Magic 8.3.629's top to bottom plate capacitance of these cells, besides the MIM device
@pytest.mark.parametrize("w, m3, neighbour, magic_ff", [
    (10, (-0.2, -0.2, 10.2, 10.2), None, 8.77167),
    (10, (-1.0, -1.0, 11.0, 11.0), None, 9.6738),
    (10, (-12.0, -12.0, 22.0, 22.0), 2.39, 10.2697),
    (36, (-0.2, -2.0, 66.0, 36.2), None, 112.91),
])
def test_mim_terms_as_magic(tmp_path, w, m3, neighbour, magic_ff):
    caps_af = extract.tech_caps(pdk_root())
    found = extract.mim_geometry(mim_cell(tmp_path / "mim.gds", w, m3, neighbour), caps_af)
    assert len(found) == 1
    assert (found[0]["overlap"] + found[0]["fringe"]) * 1e15 == pytest.approx(magic_ff, abs=0.005)


def test_mim_sizes_must_match(tmp_path):
    drawn = [{"w": 5.0, "l": 5.0, "at": (0, 0), "overlap": 1.8e-15, "fringe": 0.5e-15},
             {"w": 5.0, "l": 5.0, "at": (9, 0), "overlap": 1.8e-15, "fringe": 0.7e-15}]
    devices = [["X1", "g2", "n2", extract.MIM, "l=5", "w=5"], ["X2", "g3", "n3", extract.MIM, "l=5", "w=5"]]
    with pytest.raises(ValueError, match="cannot tell"):
        extract.mim_terms(devices, drawn)
    drawn[1]["fringe"] = 0.5e-15
    terms, rows = extract.mim_terms(devices, drawn)
    assert terms[("g2", "n2")] == pytest.approx(2.3e-15)
    with pytest.raises(ValueError, match="no drawn MIM"):
        extract.mim_terms(devices + [["X3", "g4", "gnd", extract.MIM, "l=6", "w=6"]], drawn)
    with pytest.raises(ValueError, match="no extracted device"):
        extract.mim_terms(devices[:1], drawn)


def test_pwell_cut(tmp_path):
    cell = gdstk.Cell("one")
    cell.add(gdstk.rectangle((-3, -3), (13, 13), layer=64, datatype=18))
    ring = gdstk.boolean(gdstk.rectangle((-3.4, -3.4), (13.4, 13.4)), gdstk.rectangle((-2, -2), (12, 12)),
                         "not", layer=64, datatype=20)
    cell.add(*ring)
    cell.add(gdstk.rectangle((0, 0), (8, 0.35), layer=65, datatype=44))
    cell.add(gdstk.rectangle((-0.13, -0.13), (8.13, 0.48), layer=94, datatype=20))
    cell.add(gdstk.rectangle((0.04, 0.09), (7.96, 0.26), layer=67, datatype=20))
    cell.add(gdstk.rectangle((1, 0.09), (1.17, 0.26), layer=67, datatype=44))
    cell.add(gdstk.rectangle((0, 0), (8, 0.35), layer=68, datatype=20))
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell)
    lib.write_gds(tmp_path / "one.gds")
    name, labels = extract.pwell_cut(tmp_path / "one.gds", tmp_path / "cut.gds")
    assert (name, labels) == ("one", ["pwell1"])
    cut = gdstk.read_gds(tmp_path / "cut.gds").top_level()[0]
    assert not [poly for poly in cut.polygons if (poly.layer, poly.datatype) == (67, 44)]
    assert [label.text for label in cut.labels] == ["pwell1"]
    # a p-well with no tap cannot be cut from its net
    cell.remove(*[poly for poly in cell.polygons if (poly.layer, poly.datatype) == (65, 44)])
    lib.write_gds(tmp_path / "bare.gds")
    with pytest.raises(ValueError, match="no tap"):
        extract.pwell_cut(tmp_path / "bare.gds", tmp_path / "cut2.gds")


# --- blocks other than the stack -------------------------------------------------------

FOLLOWER = {"xf": {"pw2dn_area": 30.0, "pw2dn_perim": 22.0, "ps2dn_area": 50.0, "ps2dn_perim": 28.0,
                   "dnwell_area": 45.0, "nwell_outside_area": 5.0}}


def test_fold_symmetric_and_lvt_devices():
    # a capacitor device (source and drain on one net) and a low-Vt follower, fingers
    # oriented either way by Magic
    named = {"xmc": ("tap", "in", "tap", "gnd", "sky130_fd_pr__nfet_01v8"),
             "xf": ("vdrv", "vbs", "shift", "shift", "sky130_fd_pr__nfet_01v8_lvt")}
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    devices = [["X1", "tap", "in", "tap", "gnd", "sky130_fd_pr__nfet_01v8", "l=0.5", "w=5", "ad=1", "as=2", "pd=3", "ps=4"],
               ["X2", "tap", "in", "tap", "gnd", "sky130_fd_pr__nfet_01v8", "l=0.5", "w=5", "ad=1", "as=2", "pd=3", "ps=4"],
               ["X3", "vdrv", "vbs", "shift", "shift", lvt, "l=0.15", "w=5", "ad=1", "as=2", "pd=3", "ps=4"],
               ["X4", "shift", "vbs", "vdrv", "shift", lvt, "l=0.15", "w=5", "ad=2", "as=1", "pd=4", "ps=3"],
               ["X5", "shift", "vbs", "vdrv", "shift", lvt, "l=0.15", "w=5", "ad=7", "as=1", "pd=4", "ps=3"]]
    lines = extract.fold(devices, named)
    assert lines[0] == f"xf vdrv vbs shift shift {lvt} l=0.15 w=15 nf=3 ad=3 as=11 pd=9 ps=12"
    assert lines[1] == "xmc tap in tap gnd sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=2 as=4 pd=6 ps=8"
    # a finger of the follower on another model is left over
    devices[2][5] = "sky130_fd_pr__nfet_01v8"
    with pytest.raises(ValueError):
        extract.fold(devices, named)


def leaf(tmp_path, lines):
    path = tmp_path / "leaf.sp"
    path.write_text("* leaf\n.subckt leaf shift vdrv gnd\n" + "\n".join(lines) + "\n.ends leaf\n")
    return path


def test_junctions_on_a_deep_n_well_that_is_not_the_drain(tmp_path):
    # the driver's cascode: p-well on its source x, deep n-well on a net of its own
    named = {"xm1": ("x", "g", "gnd", "gnd", "sky130_fd_pr__nfet_01v8"),
             "xm2": ("d", "vcas", "x", "x", "sky130_fd_pr__nfet_01v8")}
    wells = {"xm2": FOLLOWER["xf"]}
    path = leaf(tmp_path, ["xdpw x dnw junction_pw2dn area=30 perim=22", "xdps gnd dnw junction_ps2dn area=50 perim=28"])
    assert extract.check_junctions(path, named, wells) == {"xm2": "dnw"}
    caps_af = extract.tech_caps(pdk_root())
    terms = extract.well_terms(named, wells, {"xm2": "dnw"}, caps_af, "gnd")
    assert terms[("dnw", "gnd")] == pytest.approx((45 * caps_af["dnwell_sub"] + 5 * caps_af["nwell_sub"]) * 1e-18)
    assert terms[("dnw", "x")] == pytest.approx(30 * caps_af["pwell_dnwell"] * 1e-18)
    assert ("d", "gnd") not in terms


@pytest.mark.parametrize("lines, message", [
    (["xdpw shift vdrv junction_pw2dn area=31 perim=22", "xdps gnd vdrv junction_ps2dn area=50 perim=28"], "layout draws"),
    (["xdpw shift vdrv junction_pw2dn area=30 perim=22", "xdps gnd vdrv junction_ps2dn area=50 perim=29"], "layout draws"),
    (["xdpw vdrv shift junction_pw2dn area=30 perim=22", "xdps gnd vdrv junction_ps2dn area=50 perim=28"], "p-well junctions"),
    (["xdpw shift vdrv junction_pw2dn area=30 perim=22"], "substrate junctions"),
    (["xdpw shift vdrv junction_pw2dn area=30 perim=22", "xdps gnd vdrv junction_ps2dn area=50 perim=28",
      "xdpx shift vdrv junction_pw2dn area=30 perim=22"], "p-well junctions"),
])
def test_junction_leaf_against_the_drawing(tmp_path, lines, message):
    named = {"xf": ("vdrv", "vbs", "shift", "shift", "sky130_fd_pr__nfet_01v8_lvt")}
    with pytest.raises(ValueError, match=message):
        extract.check_junctions(leaf(tmp_path, lines), named, FOLLOWER)
    good = ["xdpw shift vdrv junction_pw2dn area=30 perim=22", "xdps gnd vdrv junction_ps2dn area=50 perim=28"]
    assert extract.check_junctions(leaf(tmp_path, good), named, FOLLOWER) == {"xf": "vdrv"}
    with pytest.raises(ValueError, match="does not hold"):
        extract.check_junctions(leaf(tmp_path, good), named, {**FOLLOWER, "xg": FOLLOWER["xf"]})


def test_bypass_mim_keeps_its_plates(tmp_path):
    schematic = tmp_path / "block.sp"
    schematic.write_text("* block\n.subckt block in tap gnd\n"
                         f"xctap tap gnd {extract.MIM} w=50 l=50\n"
                         f"xcs in tap {extract.MIM} w=5 l=5\n.ends block\n")
    keep = extract.schematic_mims(schematic, ["xctap"])
    drawn = [{"w": 50.0, "l": 50.0, "at": (0, 0), "overlap": 100e-15, "fringe": 3e-15},
             {"w": 5.0, "l": 5.0, "at": (60, 0), "overlap": 1.8e-15, "fringe": 0.5e-15}]
    devices = [["X1", "gnd", "tap", extract.MIM, "l=50", "w=50"], ["X2", "in", "tap", extract.MIM, "l=5", "w=5"]]
    terms, rows = extract.mim_terms(devices, drawn, keep)
    assert terms == {("in", "tap"): pytest.approx(2.3e-15)}
    assert [row[-1] for row in rows] == [True, False]
    # without the bypass named, both are taken out
    terms, _ = extract.mim_terms(devices, drawn)
    assert terms[("gnd", "tap")] == pytest.approx(103e-15)
    with pytest.raises(ValueError, match="no MIM named xcx"):
        extract.schematic_mims(schematic, ["xcx"])


def test_magic_values_with_a_suffix():
    # Magic writes a finger that carries a large shared diffusion as ps=2.0783k
    words = ["X2", "tap", "in", "tap", "gnd", "sky130_fd_pr__nfet_01v8", "ad=0.825", "pd=5.33",
             "as=320.75", "ps=2.0783k", "w=5", "l=0.5"]
    assert extract.params(words)["ps"] == pytest.approx(2078.3)
    assert extract.params(words)["as"] == pytest.approx(320.75)
    with pytest.raises(ValueError, match="not a value"):
        extract.params(words[:-1] + ["l=0.5x"])


# --- the bias: two deep n-wells on one net, dummy fingers, cut nets without a label -------

NFET, LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
BIAS = {"xnc": ("t", "vg2", "nr", "nr", NFET), "xnf": ("vdrv", "t", "vbs", "vbs", LVT),
        "xnr": ("nr", "vbs", "gnd", "gnd", NFET)}
TWO_RINGS = {"xnc": {"pw2dn_area": 30.0, "pw2dn_perim": 22.0, "ps2dn_area": 50.0, "ps2dn_perim": 28.0,
                     "dnwell_area": 45.0, "nwell_outside_area": 5.0},
             "xnf": {"pw2dn_area": 120.0, "pw2dn_perim": 44.0, "ps2dn_area": 160.0, "ps2dn_perim": 52.0,
                     "dnwell_area": 150.0, "nwell_outside_area": 10.0}}


def two_rings(tmp_path, change=lambda line: line, reverse=False):
    """tests/cases/extract_two_rings.sp with each device line changed, in reverse order or not."""
    text = (CASES / "extract_two_rings.sp").read_text().splitlines()
    devices = [change(line) for line in text if line.startswith("x")]
    rest = [line for line in text if not line.startswith("x")]
    path = tmp_path / "two_rings.sp"
    path.write_text("\n".join(rest[:-1] + (devices[::-1] if reverse else devices) + rest[-1:]) + "\n")
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_two_deep_n_wells_on_one_net(tmp_path, reverse):
    # each substrate junction is its device's by the drawn outline's area, in either order
    assert extract.check_junctions(two_rings(tmp_path, reverse=reverse), BIAS, TWO_RINGS) == \
        {"xnc": "vdrv", "xnf": "vdrv"}
    caps_af = extract.tech_caps(pdk_root())
    terms = extract.well_terms(BIAS, TWO_RINGS, {"xnc": "vdrv", "xnf": "vdrv"}, caps_af, "gnd")
    # both deep n-wells' terms to the substrate on vdrv, each p-well's on its own bulk
    assert terms[("gnd", "vdrv")] == pytest.approx(
        ((45 + 150) * caps_af["dnwell_sub"] + (5 + 10) * caps_af["nwell_sub"]) * 1e-18)
    assert terms[("nr", "vdrv")] == pytest.approx(30 * caps_af["pwell_dnwell"] * 1e-18)
    assert terms[("vbs", "vdrv")] == pytest.approx(120 * caps_af["pwell_dnwell"] * 1e-18)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("old, new, message", [
    # one outline off by 2%: that device has no substrate junction of its own
    ("xdpsc gnd vdrv junction_ps2dn area=50 ", "xdpsc gnd vdrv junction_ps2dn area=51 ",
     "0 substrate junctions on xnc's deep n-well vdrv at its drawn 50.0 um2"),
    ("xdpsf gnd vdrv junction_ps2dn area=160 ", "xdpsf gnd vdrv junction_ps2dn area=156.8 ",
     "0 substrate junctions on xnf's deep n-well vdrv at its drawn 160.0 um2"),
    # the follower's outline at the replica's area: two junctions the replica's could be
    ("xdpsf gnd vdrv junction_ps2dn area=160 ", "xdpsf gnd vdrv junction_ps2dn area=50 ",
     "2 substrate junctions on xnc's deep n-well vdrv"),
    # its area right, its perimeter not
    ("xdpsf gnd vdrv junction_ps2dn area=160 perim=52", "xdpsf gnd vdrv junction_ps2dn area=160 perim=26",
     "xdpsf has 26, the layout draws 52.0"),
    # the replica's substrate junction on a deep n-well of another net
    ("xdpsc gnd vdrv ", "xdpsc gnd vdd ", "0 substrate junctions on xnc's deep n-well vdrv"),
])
def test_two_deep_n_wells_one_junction_off(tmp_path, reverse, old, new, message):
    leaf_ = two_rings(tmp_path, lambda line: line.replace(old, new), reverse)
    assert old not in leaf_.read_text()
    with pytest.raises(ValueError, match=message):
        extract.check_junctions(leaf_, BIAS, TWO_RINGS)


def test_fold_drops_dummy_fingers_and_keeps_a_capacitor():
    _, devices, _ = extract.read_netlist(CASES / "extract_fingers.sp")
    named = {"xn0": ("iref", "iref", "gnd", "gnd", NFET), "xn1": ("p", "iref", "gnd", "gnd", NFET),
             "xmc": ("tap", "in", "tap", "gnd", NFET)}
    lines = extract.fold(devices, named)
    # the diode (drain on its gate) and the capacitor (drain on its source) are folded, the two
    # dummies (drain, gate and source on gnd) left out with the source area booked on them, a
    # junction from gnd to their body gnd
    assert lines == [
        f"xmc tap in tap gnd {NFET} l=0.5 w=10 nf=2 ad=1.65 as=2.375 pd=10.66 ps=15.95",
        f"xn0 iref iref gnd gnd {NFET} l=0.5 w=2 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33",
        f"xn1 p iref gnd gnd {NFET} l=0.5 w=4 nf=2 ad=0.66 as=0.66 pd=4.66 ps=4.66",
    ]
    # a finger with its gate on its source alone (an off finger, drain on p) is no dummy: no
    # device of the schematic takes it, and it is left over
    off = devices + [["X7", "p", "gnd", "gnd", "gnd", NFET, "ad=0.33", "pd=2.33", "as=0.33", "ps=2.33", "w=2", "l=0.5"]]
    with pytest.raises(ValueError, match="left over"):
        extract.fold(off, named)


def bias_fingers():
    signed = extract.read_netlist(CASES / "extract_bias_signed.sp")[1]
    cut = extract.read_netlist(CASES / "extract_bias_cut.sp")[1]
    return signed, cut, {(NFET, "nr"), (LVT, "vbs")}


def test_cut_fingers_match_their_devices_by_labelled_nets():
    # the replica's cut fingers by their gate vg2 and source nr (t is a_631_9100#), the
    # follower's by its drain and source, whatever its gate is called; xnr on the substrate
    # (nr on its drain too, gate vbs) is neither
    signed, cut, wells = bias_fingers()
    assert extract.pwell_bodies(signed, cut, ["pwell1", "pwell2"], wells) == {"pwell1": "nr", "pwell2": "vbs"}


@pytest.mark.parametrize("first", [False, True])
def test_a_cut_finger_that_two_devices_could_be_fails(first):
    # a low-Vt finger on the substrate between vdrv and vbs with a gate of its own: the cut
    # follower, its gate unnamed, could be either, before or after it in the extraction
    signed, cut, wells = bias_fingers()
    twin = ["X5", "vdrv", "vg3", "vbs", "gnd", LVT, "ad=0.825", "pd=5.33", "as=0.825", "ps=5.33", "w=5", "l=0.15"]
    devices = [twin] + signed if first else signed + [twin]
    with pytest.raises(ValueError, match="the cut extraction's X2 \\(vdrv, vbs\\) matches no single device"):
        extract.pwell_bodies(devices, cut, ["pwell1", "pwell2"], wells)
    # with the follower's gate labelled (t), its cut fingers are told from the twin
    labelled = [words if words[0] not in ("X2", "X3") else [*words[:2], "t", *words[3:]] for words in cut]
    assert extract.pwell_bodies(devices, labelled, ["pwell1", "pwell2"], wells) == {"pwell1": "nr", "pwell2": "vbs"}


def test_a_cut_finger_with_no_labelled_net_fails():
    signed, cut, wells = bias_fingers()
    unnamed = [words if words[0] != "X3" else [words[0], "a_1_2#", "a_631_9100#", "a_3_4#", *words[4:]]
               for words in cut]
    with pytest.raises(ValueError, match="X3 .* matches no single device"):
        extract.pwell_bodies(signed, unnamed, ["pwell1", "pwell2"], wells)
