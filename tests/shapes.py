"""Shapes of a drawn layout, for the tests of the layout scripts."""

import subprocess
import sys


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
