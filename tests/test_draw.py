"""Tests of the drawing primitives that the bias brought into layout/draw.py: interleave,
res_slots and the lying resistor."""

import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

# the layout scripts import their primitives from layout/draw.py beside them
sys.path.insert(0, str(ROOT / "layout"))
from script import load  # noqa: E402
from shapes import boxes, layer  # noqa: E402

draw = load("layout/draw.py", "draw")

POLY, POLYRES, LICON, M1 = (66, 20), (66, 13), (66, 44), (68, 20)


# --- interleave -------------------------------------------------------------------------

COUNTS = {"a": 1, "b": 11, "c": 5}


def test_interleave_places_each_its_count():
    order = draw.interleave(COUNTS)
    assert len(order) == 17
    assert {name: order.count(name) for name in COUNTS} == COUNTS


def test_interleave_puts_the_single_one_near_the_middle():
    # the nmos row's reference (one column) between its copies (11 and 5): within one column
    # of the middle of 17
    order = draw.interleave(COUNTS)
    assert abs(order.index("a") - 8) <= 1
    assert order.index("a") not in (0, 16)


def test_interleave_keeps_each_within_one_column_of_its_share():
    # at every place, each name has been placed its share of the places so far within one
    for counts in (COUNTS, {"xp0": 48, "xp1": 48, "xp2": 82}, {"x": 1, "y": 2}):
        order = draw.interleave(counts)
        total = len(order)
        for i in range(1, total + 1):
            for name, count in counts.items():
                assert abs(order[:i].count(name) - count * i / total) < 1, (counts, name, i)
    # c's five columns never side by side, b's never more than two in a row
    order = "".join(draw.interleave(COUNTS))
    assert "cc" not in order and "bbb" not in order


def test_interleave_does_not_depend_on_the_order_of_its_counts():
    first = draw.interleave(COUNTS)
    for names in itertools.permutations(COUNTS):
        assert draw.interleave({name: COUNTS[name] for name in names}) == first, names
    # two unequal counts, in both orders
    assert draw.interleave({"x": 1, "y": 2}) == draw.interleave({"y": 2, "x": 1}) == ["y", "x", "y"]
    # the pmos row's counts, two of them equal, in both orders
    pmos = {"xp0": 48, "xp1": 48, "xp2": 82}
    assert draw.interleave(pmos) == draw.interleave(dict(reversed(pmos.items())))


# --- res_slots --------------------------------------------------------------------------

@pytest.mark.parametrize("w, slots", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_res_slots(w, slots):
    assert draw.res_slots(w) == slots
    # one more slot at the same 0.71 um pitch would not fit inside 0.08 um of poly
    assert (slots - 1) * draw.RES_SLOT_PITCH + 0.19 + 2 * 0.08 <= w + 1e-9
    assert slots * draw.RES_SLOT_PITCH + 0.19 + 2 * 0.08 > w


def test_res_slots_refuses_a_width_under_the_kits():
    with pytest.raises(ValueError, match="at least 0.35 um wide, not 0.3"):
        draw.res_slots(0.3)


def test_a_resistor_holds_its_slots_in_each_head():
    top = draw.Cell("r")
    draw.resistor(top, 0.0, 0.0, 2.85, 5.0)
    # four 0.19 x 2.0 um slots a head
    assert boxes(layer(top.cell, LICON)) == [(0.19, 2.0)] * 8


# --- the lying resistor -----------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(0.69, 10.0), (2.82, 20.0)])
def test_a_lying_resistor_has_its_heads_left_and_right(w, l):
    xc, yc = 10.0, 5.0
    top = draw.Cell("r")
    left, right = draw.resistor(top, xc, yc, w, l, horizontal=True)
    # its body l long along x and w tall, centred where it is put
    (body,) = layer(top.cell, POLYRES)
    (bx0, by0), (bx1, by1) = body.bounding_box()
    assert (bx1 - bx0, by1 - by0) == pytest.approx((l, w), abs=1e-6)
    assert ((bx0 + bx1) / 2, (by0 + by1) / 2) == pytest.approx((xc, yc), abs=1e-6)
    # its poly w tall, running 2.08 um past the body at each end
    (poly,) = layer(top.cell, POLY)
    (px0, py0), (px1, py1) = poly.bounding_box()
    assert (px1 - px0, py1 - py0) == pytest.approx((l + 4.16, w), abs=1e-6)
    # the heads left and right of the centre, each on its end of the body, l apart less
    # their 0.055 um over the body
    assert left[2] < xc < right[0]
    assert left[2] == pytest.approx(xc - l / 2 + 0.055, abs=1e-6)
    assert right[0] == pytest.approx(xc + l / 2 - 0.055, abs=1e-6)
    assert right[0] - left[2] == pytest.approx(l - 0.11, abs=1e-6)
    for head in (left, right):
        assert head[2] - head[0] == pytest.approx(2.105, abs=1e-6)
        assert (head[1] + head[3]) / 2 == pytest.approx(yc, abs=1e-6)
        assert head[3] - head[1] == pytest.approx(w - 0.1, abs=1e-6)
    # the heads returned are the drawn metal 1, and the slots lie along x
    drawn = sorted(tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                   for p in layer(top.cell, M1))
    assert drawn == [tuple(round(v, 3) for v in left), tuple(round(v, 3) for v in right)]
    assert boxes(layer(top.cell, LICON)) == [(2.0, 0.19)] * (2 * draw.res_slots(w))


def test_an_upright_resistor_has_its_heads_below_and_above():
    top = draw.Cell("r")
    low, high = draw.resistor(top, 10.0, 5.0, 0.69, 10.0)
    assert low[3] < 5.0 < high[1]
    assert high[1] - low[3] == pytest.approx(10.0 - 0.11, abs=1e-6)
    assert boxes(layer(top.cell, POLYRES)) == [(0.69, 10.0)]
