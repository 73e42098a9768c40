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


CHAIN = ["0", "n1", "n2", "n3", "out"]


def test_stack_found_by_nets_in_renumbered_fingers():
    devices = netlist.mos_devices(CASES / "renumbered.sp")
    groups = netlist.stack_devices(devices, CHAIN)
    names = [sorted(device[0] for device in group) for group in groups]
    assert names == [["xdut.x0", "xdut.x7"], ["xdut.x1", "xdut.x3"], ["xdut.x2"],
                     ["xdut.x4", "xdut.x5", "xdut.x6"]]
    assert {device[2] for device in groups[3]} == {"g4"}


def test_stack_order_is_bottom_up():
    devices = netlist.mos_devices(CASES / "renumbered.sp")
    top_down = netlist.stack_devices(devices, CHAIN[::-1])
    assert [device[2] for device in top_down[0]] == ["g4"] * 3


def test_stack_missing_link_or_mixed_gates_raise(tmp_path):
    devices = netlist.mos_devices(CASES / "renumbered.sp")
    with pytest.raises(ValueError, match="no MOS between n3 and nosuch"):
        netlist.stack_devices(devices, ["0", "n1", "n2", "n3", "nosuch"])
    mixed = devices + [("x9", "n2", "g9", "n1", "n1")]
    with pytest.raises(ValueError, match="differ in gate or bulk"):
        netlist.stack_devices(mixed, CHAIN)


def test_probed_nets_must_exist():
    deck = CASES / "renumbered.sp"
    netlist.require_nets(deck, ["n1", "N3", "out", "vdd", "vbs", "0"])
    with pytest.raises(ValueError, match="xdut.n1"):
        netlist.require_nets(deck, ["n1", "xdut.n1"])


def test_deck_params_known_values(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\n.param freq=3.5e9 tstep=12n nstep=16\n.param pstart=-10 pstep=1.5 big=2meg\n"
                    ".param tedge={nper/freq}\nr1 a 0 1k\n")
    assert netlist.deck_params(deck, ["freq", "tstep", "pstart", "pstep", "big", "NSTEP"]) == pytest.approx(
        [3.5e9, 12e-9, -10.0, 1.5, 2e6, 16.0])


def test_deck_params_missing_or_expression_raises(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\n.param tedge={nper/freq}\n")
    with pytest.raises(ValueError, match="tedge, freq"):
        netlist.deck_params(deck, ["tedge", "freq"])
    with pytest.raises(FileNotFoundError):
        netlist.deck_params(tmp_path / "none.sp", ["freq"])


def test_mos_devices_checks_probes():
    deck = CASES / "renumbered.sp"
    assert len(netlist.mos_devices(deck, ["n1", "out", "0"])) == 8
    with pytest.raises(ValueError, match="xdut.n1"):
        netlist.mos_devices(deck, ["n1", "xdut.n1"])
