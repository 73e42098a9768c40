"""Command bench helper tests."""

import os

import pytest

from homstack import bench as helpers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_write_deck_replaces_cells_and_keeps_pa(tmp_path):
    target = helpers.write_deck("benches/model_noise.sp", str(tmp_path / "noise.sp"), "/h.spice", "/c.spice")
    lines = open(target).read().splitlines()
    assert lines[:3] == ["* model noise", ".include /h.spice", ".include /c.spice"]
    assert f".include {os.path.join(ROOT, 'circuits', 'pa.sp')}" in lines
    target = helpers.write_deck("benches/model_driver.sp", str(tmp_path / "driver.sp"), "/h.spice", "/c.spice")
    includes = [line for line in open(target).read().splitlines() if line.startswith(".include")]
    assert includes == [".include /h.spice", ".include /c.spice"]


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
