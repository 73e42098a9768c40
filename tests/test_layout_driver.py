"""Tests of the driver's layout script (layout/driver.py) and draw.py's well_ring."""

import json
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "driver.py"

# the layout scripts import their primitives from layout/draw.py beside them
sys.path.insert(0, str(ROOT / "layout"))
from script import load  # noqa: E402
import shapes  # noqa: E402
from shapes import boxes, layer  # noqa: E402

draw = load("layout/draw.py", "draw")
driver = load("layout/driver.py", "driver")

DIFF, POLY, POLYRES, CAPM = (65, 20), (66, 20), (66, 13), (89, 44)
DNWELL, NWELL = (64, 18), (64, 20)


def gates(cell):
    """Each gate (poly over diffusion) as (length, width, x of its centre)."""
    found = []
    for gate in gdstk.boolean(layer(cell, POLY), layer(cell, DIFF), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        found.append((round(x1 - x0, 3), round(y1 - y0, 3), (x0 + x1) / 2))
    return found


def run(tmp_path, *extra):
    return shapes.run(SCRIPT, tmp_path / "driver.gds", *extra)


def test_sizes_come_from_the_schematic():
    top, wells, drawn = driver.driver(CASES / "driver_resized.sp")
    found = gates(top.cell)
    # 40 + 120 gates 0.15 long and 2.5 um wide, the common source's left of the cascode's
    assert sorted({g[:2] for g in found}) == [(0.15, 2.5)]
    assert len(found) == 160
    xs = sorted(g[2] for g in found)
    assert xs[40] - xs[39] > 5.0
    # the MIM 24 x 25 um and the feed resistor's body 0.69 x 5 um
    assert boxes(layer(top.cell, CAPM)) == [(24.0, 25.0)]
    assert boxes(layer(top.cell, POLYRES)) == [(0.69, 5.0)]
    assert drawn["xm1"] == pytest.approx(draw.diffusion(40, 5, 2.5))
    assert drawn["xm2"] == pytest.approx(draw.diffusion(120, 5, 2.5))


def test_the_drawn_driver():
    top, wells, drawn = driver.driver()
    found = gates(top.cell)
    assert [g[:2] for g in found] == [(0.15, 3.0)] * 170
    # the bypass as the schematic sizes it
    sizes = draw.schematic_sizes(ROOT / "circuits" / "driver.sp")
    assert boxes(layer(top.cell, CAPM)) == [(sizes["xcvcas"]["w"], sizes["xcvcas"]["l"])]
    assert boxes(layer(top.cell, POLYRES)) == [(0.69, 10.0)]
    # the schematic's junction areas are the drawn ones
    for name in ("xm1", "xm2"):
        for key in ("ad", "as", "pd", "ps"):
            assert sizes[name][key] == pytest.approx(drawn[name][key], rel=1e-3), (name, key)
    assert list(wells) == ["xm2"]


def test_a_larger_bypass_leaves_the_devices_in_place():
    small, _, _ = driver.driver()
    large, _, _ = driver.driver(CASES / "driver_mim28.sp")
    assert boxes(layer(large.cell, CAPM)) == [(28.0, 28.0)]
    for key in (DIFF, POLY, DNWELL, NWELL, POLYRES):
        assert not gdstk.boolean(layer(small.cell, key), layer(large.cell, key), "xor"), key


def test_printed_wells_are_the_drawn_shapes(tmp_path):
    result, gds = run(tmp_path)
    assert result.returncode == 0, result.stderr
    wells = json.loads(gds.with_suffix(".wells.json").read_text())["xm2"]
    assert sorted(wells) == sorted(["pw2dn_area", "pw2dn_perim", "ps2dn_area", "ps2dn_perim",
                                    "dnwell_area", "nwell_outside_area"])
    assert result.stdout.startswith("xm2 ")
    printed = dict(word.split("=") for word in result.stdout.splitlines()[0].split()[1:])
    for key, value in wells.items():
        assert float(printed[key]) == pytest.approx(value, abs=0.006)
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    dnw, outline, hole = shapes.drawn_wells(cell, wells)
    # the cascode's 120 gates inside the p-well, the common source's 50 outside the ring
    inside = gdstk.boolean(gdstk.boolean(layer(cell, POLY), layer(cell, DIFF), "and"), hole, "and")
    assert len(inside) == 120
    assert len(gdstk.boolean(layer(cell, DIFF), hole, "and")) == 5
    assert len(gdstk.boolean(layer(cell, DIFF), [outline], "not")) == 5


def test_the_well_leaf_carries_the_drawn_areas():
    _, wells, _ = driver.driver()
    leaf = draw.schematic_devices(ROOT / "circuits" / "driver_wells.sp")
    assert leaf["xdpw"][0] == ["x", "dnw"]
    assert leaf["xdps"][0] == ["gnd", "dnw"]
    for name, kind in (("xdpw", "pw2dn"), ("xdps", "ps2dn")):
        assert leaf[name][2]["area"] == pytest.approx(wells["xm2"][f"{kind}_area"], rel=1e-3)
        assert leaf[name][2]["perim"] == pytest.approx(wells["xm2"][f"{kind}_perim"], rel=1e-3)


def test_ports_are_labelled_on_metal():
    top, _, _ = driver.driver()
    labels = {label.text: (label.layer, label.texttype) for label in top.cell.labels}
    assert sorted(labels) == ["d", "dnw", "g", "gnd", "vcas", "x"]
    assert all(layer_ in (68, 69, 70, 71) and texttype == 5 for layer_, texttype in labels.values())


@pytest.mark.parametrize("case, message", [
    ("driver_missing.sp", "devices missing \\['xrdnw'\\]"),
    ("driver_swapped.sp", "xm2 is"),
    ("driver_garbled.sp", "nf=5x0, not a number"),
    ("driver_odd_fingers.sp", "51 fingers do not split"),
])
def test_a_wrong_schematic_fails(tmp_path, case, message):
    with pytest.raises(ValueError, match=message):
        driver.driver(CASES / case)
    result, gds = run(tmp_path, "--schematic", str(CASES / case))
    assert result.returncode != 0
    assert not gds.exists()
    assert not gds.with_suffix(".wells.json").exists()


def test_a_missing_schematic_fails(tmp_path):
    result, gds = run(tmp_path, "--schematic", str(tmp_path / "none.sp"))
    assert result.returncode != 0
    assert not gds.exists()


def test_the_ring_is_tied_to_dnw():
    # lvs cannot see this one: the ring holds no device, so a ring left floating extracts
    # as a net of well capacitance alone and the netlists still match
    top, _, _ = driver.driver()
    dnw = [label for label in top.cell.labels if label.text == "dnw"][0]
    m1 = gdstk.boolean(layer(top.cell, (68, 20)), [], "or")
    piece = [p for p in m1 if p.contain(dnw.origin)]
    assert len(piece) == 1
    ring = gdstk.boolean(layer(top.cell, NWELL), [], "or")[0]
    (x0, y0), (x1, y1) = ring.bounding_box()
    # the ring's right tap strip, 1.025 um inside its outline
    assert piece[0].contain((x1 - 1.025, (y0 + y1) / 2))
