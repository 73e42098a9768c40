"""VSWR record tests."""

import os

import pytest

from script import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "vswr")

vswr = load("records/vswr.py", "vswr")


@pytest.mark.parametrize("phase, resistance, reactance", [(None, 50.0, 0.0), (0, 100.0, 0.0), (180, 25.0, 0.0),
                                                          (90, 40.0, 30.0), (270, 40.0, -30.0)])
def test_load_known_impedances(phase, resistance, reactance):
    real, imaginary, lines = vswr.load(phase)
    assert (real, imaginary) == (pytest.approx(resistance), pytest.approx(reactance, abs=1e-9))
    assert lines[0].startswith("rload pout ")


def test_read_steps_and_summary():
    rows = vswr.read_steps(os.path.join(CASE, "steps.csv"))
    assert [row[0] for row in rows] == [-4.0, -2.5, -1.0, 0.5, 2.0]
    worst, first = vswr.summary(rows)
    # the driver passes 1.98 V first; the stack's M1 is the worst over the sweep
    assert (worst[0], worst[2], worst[3], worst[4]) == (0.5, 2.21, "xpa.xstack.xm1", "dg")
    assert (first[0], first[2], first[3], first[4]) == (-1.0, 2.04, "xpa.xdriver.xm2", "dg")


def test_summary_either_order_of_values():
    rows = vswr.read_steps(os.path.join(CASE, "steps.csv"))
    swapped = [row[:2] + other[2:] for row, other in zip(rows, rows[::-1])]
    worst, first = vswr.summary(swapped)
    assert (worst[0], worst[2], worst[3]) == (-2.5, 2.21, "xpa.xstack.xm1")
    assert (first[0], first[2], first[3]) == (-4.0, 1.99, "xpa.xbias.xnf")
    below = [row[:2] + (1.5,) + row[3:] for row in rows]
    assert vswr.summary(below)[1] is None


@pytest.mark.parametrize("name", ["steps_garbled.csv", "steps_short.csv", "steps_header.csv", "missing.csv"])
def test_read_steps_garbled_or_missing_raises(name):
    with pytest.raises((OSError, ValueError)):
        vswr.read_steps(os.path.join(CASE, name))


def test_short_names():
    assert vswr.short("xpa.xdriver.xm2") == "xdriver.xm2"
    assert vswr.short("xm1") == "xm1"


def test_deck_load_and_probes():
    with open(os.path.join(ROOT, "records", "vswr.sp")) as handle:
        text = handle.read()
    written = vswr.deck(text, 90, ["xpa.n1", "xpa.xdriver.x"])
    assert "rload pout 0 50\n" not in written
    assert "rload pout lx 40\n" in written and "lload lx 0 1.36419e-09" in written
    assert "save pout xpa.n1 xpa.xdriver.x\n" in written
    assert "wrdata vswr.data pout xpa.n1 xpa.xdriver.x\n" in written
    assert ".include ../../circuits/pa.sp" in written


@pytest.mark.parametrize("old, new", [("rload pout 0 50\n", ""), ("save pout probes\n", ""),
                                      (".include ../circuits/pa.sp", ".include pa.sp")])
def test_deck_garbled_raises(old, new):
    with open(os.path.join(ROOT, "records", "vswr.sp")) as handle:
        text = handle.read()
    with pytest.raises(ValueError):
        vswr.deck(text.replace(old, new), 90, ["xpa.n1"])
