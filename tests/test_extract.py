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
            "--pdk-root", pdk_root(), *extra]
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
