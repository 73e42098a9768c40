"""Shapes of a drawn layout, for the tests of the layout scripts."""

import subprocess
import sys

import gdstk
import pytest

DNWELL, NWELL = (64, 18), (64, 20)


def layer(cell, key):
    """The cell's polygons on one (layer, datatype)."""
    return [p for p in cell.get_polygons() if (p.layer, p.datatype) == key]


def boxes(polygons):
    """Each polygon's bounding box as (width, height), sorted."""
    return sorted(tuple(round(v, 3) for v in (x1 - x0, y1 - y0))
                  for (x0, y0), (x1, y1) in (p.bounding_box() for p in polygons))


def run(script, gds, *extra):
    """A layout script run as its Makefile rule runs it; returns the run and the GDS path."""
    result = subprocess.run([sys.executable, str(script), str(gds), *extra], capture_output=True, text=True)
    return result, gds


def drawn_wells(cell, wells):
    """The well areas a script wrote against the cell's one deep n-well and n-well ring: the
    ring's hole is the p-well, its outline the ps2dn junction. Returns the deep n-well, the
    outline and the hole."""
    dnw = layer(cell, DNWELL)
    ring = gdstk.boolean(layer(cell, NWELL), [], "or")
    assert len(dnw) == 1 and len(ring) == 1
    outline = gdstk.rectangle(*ring[0].bounding_box())
    hole = gdstk.boolean([outline], ring, "not")
    assert len(hole) == 1
    assert wells["pw2dn_area"] == pytest.approx(hole[0].area(), rel=1e-6)
    assert wells["pw2dn_perim"] == pytest.approx(hole[0].perimeter(), rel=1e-6)
    assert wells["ps2dn_area"] == pytest.approx(outline.area(), rel=1e-6)
    assert wells["ps2dn_perim"] == pytest.approx(outline.perimeter(), rel=1e-6)
    assert wells["dnwell_area"] == pytest.approx(dnw[0].area(), rel=1e-6)
    assert wells["nwell_outside_area"] == pytest.approx(outline.area() - dnw[0].area(), rel=1e-6)
    # the deep n-well lies inside the ring's outline, the p-well inside the deep n-well
    assert not gdstk.boolean(dnw, [outline], "not")
    assert not gdstk.boolean(hole, dnw, "not")
    return dnw, outline, hole
