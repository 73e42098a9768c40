"""Command bench helper tests."""

import os

import pytest

from homstack import bench as helpers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def netlist(path, names):
    """A run's netlist that defines the named subcircuits."""
    path.write_text("".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n" for name in names))
    return str(path)


def includes(path):
    return [line.split()[1] for line in open(path).read().splitlines() if line.startswith(".include")]


MAIN = ["coil", "inres", "driver", "driver_wells", "interstage", "compensator", "compensator_wells", "stack",
        "wells", "outnet", "bias", "bias_wells", "junction_pw2dn", "junction_ps2dn"]


def test_write_deck_drops_every_cell_of_the_main_netlist_and_keeps_pa(tmp_path):
    cells = netlist(tmp_path / "cells.spice", MAIN)
    target = helpers.write_deck("benches/model_noise.sp", str(tmp_path / "noise.sp"), "/h.spice", cells)
    lines = open(target).read().splitlines()
    assert lines[:3] == ["* model noise", ".include /h.spice", f".include {cells}"]
    assert includes(target) == ["/h.spice", cells, os.path.join(ROOT, "circuits", "pa.sp")]
    target = helpers.write_deck("benches/model_driver.sp", str(tmp_path / "driver.sp"), "/h.spice", cells)
    assert includes(target) == ["/h.spice", cells]


def test_write_deck_keeps_the_blocks_that_a_block_netlist_leaves_out(tmp_path):
    # a block configuration's netlist: the drawn cells only, capitalised as an extraction may
    cells = netlist(tmp_path / "cells.spice", ["DRIVER", "compensator", "stack"])
    target = helpers.write_deck("benches/model_driver.sp", str(tmp_path / "driver.sp"), "/h.spice", cells)
    kept = [os.path.relpath(path, ROOT) for path in includes(target)[2:]]
    assert kept == ["circuits/coil.sp", "circuits/inres.sp", "circuits/driver_wells.sp", "circuits/interstage.sp",
                    "circuits/compensator_wells.sp", "circuits/wells.sp", "circuits/bias.sp",
                    "circuits/bias_wells.sp"]


def test_write_deck_keeps_every_include_that_the_netlist_does_not_define(tmp_path):
    cells = netlist(tmp_path / "cells.spice", ["outnet"])
    target = helpers.write_deck("benches/model_driver.sp", str(tmp_path / "driver.sp"), "/h.spice", cells)
    assert len(includes(target)) == 2 + 11


def test_write_deck_refuses_an_include_defined_in_part(tmp_path):
    # nested_cells.sp defines leaf and pair; a netlist with leaf alone would define it twice
    cells = netlist(tmp_path / "cells.spice", ["leaf"])
    with pytest.raises(ValueError, match="pair"):
        helpers.write_deck("tests/cases/nested.sp", str(tmp_path / "nested.sp"), "/h.spice", cells)


def test_write_deck_refuses_a_missing_or_empty_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        helpers.write_deck("benches/model_driver.sp", str(tmp_path / "driver.sp"), "/h.spice",
                           str(tmp_path / "none.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(ValueError):
        helpers.write_deck("benches/model_driver.sp", str(tmp_path / "driver.sp"), "/h.spice", str(empty))


def test_save_nodes_adds_the_missing_nodes_once():
    text = "save a b\nwrdata run.data v(a) v(b)\nwrdata op.data v(a)\n"
    out = helpers.save_nodes(text, "run.data", ["b", "x.c"])
    assert out == "save a b x.c\nwrdata run.data v(a) v(b) v(x.c)\nwrdata op.data v(a)\n"


@pytest.mark.parametrize("text", ["wrdata run.data v(a)\n", "save a\nwrdata other.data v(a)\n",
                                  "save a\nsave b\nwrdata run.data v(a)\n"])
def test_save_nodes_refuses_a_deck_without_one_save_and_wrdata(text):
    with pytest.raises(ValueError):
        helpers.save_nodes(text, "run.data", ["c"])


def test_check_log_passes_warnings_and_fails_errors(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Warning: x.d: IKR too small - model effect disabled!\nNo. of Data Rows : 1\n")
    helpers.check_log(str(path))
    path.write_text("doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n")
    with pytest.raises(ValueError):
        helpers.check_log(str(path))
    path.write_text("Error: no such vector onoise_spectrum\n")
    with pytest.raises(ValueError):
        helpers.check_log(str(path))
    with pytest.raises(FileNotFoundError):
        helpers.check_log(str(tmp_path / "none.log"))


def test_emit_prints_lines_then_figures(capsys):
    from homstack import post
    post.emit(["loop at tt"], [("pm_deg", 55.25612), ("gm_db", -9.2)])
    assert capsys.readouterr().out == "loop at tt\npm_deg = 55.2561\ngm_db = -9.2000\n"


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_emit_prints_nothing_when_a_figure_is_not_finite(capsys, bad):
    from homstack import post
    with pytest.raises(ValueError, match="gm_db"):
        post.emit(["loop at tt"], [("pm_deg", 55.2), ("gm_db", bad)])
    assert capsys.readouterr().out == ""
