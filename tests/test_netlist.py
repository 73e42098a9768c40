"""Netlist flattening tests."""

from pathlib import Path

import pytest

from homstack import netlist

CASES = Path(__file__).parent / "cases"


def test_nested_deck():
    devices = netlist.mos_devices(CASES / "nested.sp")
    assert devices == [
        ("xtop.xl1.xm1", "a", "b", "xtop.mid", "0"),
        ("xtop.xl2.xm1", "xtop.mid", "b", "0", "0"),
        ("xtop.xp1", "a", "b", "vdd", "vdd"),
        ("m9", "a", "b", "0", "0"),
    ]


def test_missing_include_raises(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include cells.sp\nx1 a b c d leaf\n.end\n")
    with pytest.raises(FileNotFoundError):
        netlist.mos_devices(deck)


@pytest.mark.parametrize("text", [
    "* open\n.subckt leaf d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8\nx1 a b c d leaf\n.end\n",
    "* ports\n.subckt leaf d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8\n.ends\nx1 a b c leaf\n.end\n",
    "* unknown\nx1 a b c d nosuchcell\n.end\n",
    "* three nodes\nxm1 a b c sky130_fd_pr__nfet_01v8 l=0.15\n.end\n",
    "* empty\nr1 a 0 1k\n.end\n",
])
def test_garbled_deck_raises(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(ValueError):
        netlist.mos_devices(deck)


def test_terminal_nodes():
    devices = netlist.mos_devices(CASES / "nested.sp")
    assert netlist.terminal_nodes(devices) == ["a", "b", "vdd", "xtop.mid"]
