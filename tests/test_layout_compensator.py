"""Tests of the compensator's layout script (layout/compensator.py) and its primitives."""

import json
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "compensator.py"

# the layout scripts import their primitives from layout/draw.py beside them
sys.path.insert(0, str(ROOT / "layout"))
from script import load  # noqa: E402
import shapes  # noqa: E402
from shapes import boxes, layer  # noqa: E402

draw = load("layout/draw.py", "draw")
compensator = load("layout/compensator.py", "compensator")

DIFF, POLY, POLYRES, LVTN, CAPM = (65, 20), (66, 20), (66, 13), (125, 44), (89, 44)


def gates(cell):
    """Each gate (poly over diffusion) as (length, width, under lvtn)."""
    found = []
    lvt = layer(cell, LVTN)
    for gate in gdstk.boolean(layer(cell, POLY), layer(cell, DIFF), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        inside = bool(gdstk.boolean([gate], lvt, "not")) is False
        found.append((round(x1 - x0, 3), round(y1 - y0, 3), inside))
    return found


def run(tmp_path, *extra):
    return shapes.run(SCRIPT, tmp_path / "compensator.gds", *extra)


def test_diffusion_of_a_stack_device():
    # 150 fingers of 4 um in three rows: the stack's drawn and written junctions
    got = draw.diffusion(150, 3, 4.0)
    assert got == pytest.approx({"ad": 99.0, "as": 102.48, "pd": 649.5, "ps": 675.24}, rel=1e-6)
    stack = draw.schematic_sizes(ROOT / "circuits" / "stack.sp")["xm1"]
    for key in ("ad", "as", "pd", "ps"):
        assert stack[key] == pytest.approx(got[key], rel=1e-3)


def test_diffusion_of_one_row():
    # 4 fingers in one row: columns S D S D S, the two ends 0.31 um, the inner 0.33 um
    got = draw.diffusion(4, 1, 2.0)
    assert got["ad"] == pytest.approx(2 * 0.33 * 2.0)
    assert got["as"] == pytest.approx((0.33 + 2 * 0.31) * 2.0)
    assert got["pd"] == pytest.approx(2 * 2 * (2.0 + 0.33))
    assert got["ps"] == pytest.approx(2 * (2.0 + 0.33) + 2 * 2 * (2.0 + 0.31))


def test_sizes_come_from_the_schematic():
    top, _, _ = compensator.compensator(CASES / "compensator_resized.sp")
    found = gates(top.cell)
    # xmc: 190 gates 0.6 long and 4 um wide, none low-Vt; xf: 200 gates 0.15 long, all low-Vt
    assert sorted(set(found)) == [(0.15, 4.0, True), (0.6, 4.0, False)]
    assert found.count((0.6, 4.0, False)) == 190
    assert found.count((0.15, 4.0, True)) == 200
    # the MIM 30 x 40 um and the three resistor bodies (w x l)
    assert boxes(layer(top.cell, CAPM)) == [(30.0, 40.0)]
    assert boxes(layer(top.cell, POLYRES)) == [(0.69, 5.0), (1.41, 0.7), (1.41, 2.63)]


def test_the_drawn_compensator():
    top, wells, drawn = compensator.compensator()
    found = gates(top.cell)
    assert found.count((0.5, 5.0, False)) == 190
    assert found.count((0.15, 5.0, True)) == 200
    assert len(found) == 390
    assert boxes(layer(top.cell, CAPM)) == [(50.0, 50.0)]
    assert boxes(layer(top.cell, POLYRES)) == [(0.69, 10.07), (1.41, 0.7), (1.41, 2.63)]
    # the schematic's junction areas are the drawn ones
    sizes = draw.schematic_sizes(ROOT / "circuits" / "compensator.sp")
    for name in ("xmc", "xf"):
        for key in ("ad", "as", "pd", "ps"):
            assert sizes[name][key] == pytest.approx(drawn[name][key], rel=1e-3), (name, key)
    assert list(wells) == ["xf"]


def test_printed_wells_are_the_drawn_shapes(tmp_path):
    result, gds = run(tmp_path)
    assert result.returncode == 0, result.stderr
    wells = json.loads(gds.with_suffix(".wells.json").read_text())["xf"]
    printed = dict(word.split("=") for word in result.stdout.splitlines()[0].split()[1:])
    assert result.stdout.startswith("xf ")
    for key, value in wells.items():
        assert float(printed[key]) == pytest.approx(value, abs=0.006)
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    shapes.drawn_wells(cell, wells)


def test_the_well_leaf_carries_the_drawn_areas():
    _, wells, _ = compensator.compensator()
    leaf = draw.schematic_devices(ROOT / "circuits" / "compensator_wells.sp")
    assert leaf["xdpwf"][0] == ["shift", "vdrv"]
    assert leaf["xdps"][0] == ["gnd", "vdrv"]
    for name, kind in (("xdpwf", "pw2dn"), ("xdps", "ps2dn")):
        assert leaf[name][2]["area"] == pytest.approx(wells["xf"][f"{kind}_area"], rel=1e-3)
        assert leaf[name][2]["perim"] == pytest.approx(wells["xf"][f"{kind}_perim"], rel=1e-3)


def test_ports_are_labelled_on_metal():
    top, _, _ = compensator.compensator()
    labels = {label.text: (label.layer, label.texttype) for label in top.cell.labels}
    assert sorted(labels) == ["gnd", "in", "shift", "vbs", "vdrv"]
    assert all(layer_ in (68, 69, 70, 71) and texttype == 5 for layer_, texttype in labels.values())


@pytest.mark.parametrize("case, message", [
    ("compensator_missing.sp", "devices missing \\['xrb'\\]"),
    ("compensator_swapped.sp", "xf is"),
    ("compensator_res_width.sp", "at least 0.35 um wide"),
    ("compensator_garbled.sp", "nf=2x00, not a number"),
])
def test_a_wrong_schematic_fails(tmp_path, case, message):
    with pytest.raises(ValueError, match=message):
        compensator.compensator(CASES / case)
    result, gds = run(tmp_path, "--schematic", str(CASES / case))
    assert result.returncode != 0
    assert not gds.exists()


def test_a_missing_schematic_fails(tmp_path):
    result, gds = run(tmp_path, "--schematic", str(tmp_path / "none.sp"))
    assert result.returncode != 0
    assert not gds.exists()
