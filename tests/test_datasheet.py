"""Datasheet generator tests."""

import os
import re
import shutil
import types

import pytest

from script import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
COMMIT = "0123456789abcdef0123456789abcdef01234567"

datasheet = load("records/datasheet.py", "datasheet")


def runs(case=CASE):
    return [datasheet.Run(name, config, os.path.join(case, "runs"), case, os.path.join(case, "logs"))
            for name, config in datasheet.configs(case)]


def table_rows(text):
    # the simple table's body lines, split into cells
    lines = text.splitlines()
    rules = [number for number, line in enumerate(lines) if re.fullmatch(r"[= ]+", line)]
    header = re.split(r"\s{2,}", lines[rules[0] + 1].strip())
    body = [re.split(r"\s{2,}", line.strip()) for line in lines[rules[1] + 1:rules[2]]]
    for cells in body:
        assert len(cells) == len(header), cells
    return {(cells[0], cells[1]): dict(zip(header, cells)) for cells in body}


@pytest.fixture(scope="module")
def rows():
    print("reading the case runs")
    return table_rows(datasheet.rows_rst(runs(), (COMMIT, True)))


def test_unequal_values_at_each_corner(rows):
    s21 = rows[("homstack", "s21")]
    assert [s21[corner] for corner in datasheet.CORNERS] == ["21.7", "20.1", "not measured", "24.2", "27.4"]
    assert s21["limit"] == ">= 15" and s21["unit"] == "dB" and s21["stretch"] == "no"
    assert s21["source"] == "schematic (stack extracted)"


def test_figure_not_given_is_not_measured(rows):
    for name in ("main_tt", "pq_mismatch"):
        assert all(rows[("homstack", name)][corner] == "not measured" for corner in datasheet.CORNERS[1:])
    agreement = rows[("homstack", "model_agreement")]
    assert all(agreement[corner] == "not measured" for corner in datasheet.CORNERS)
    assert agreement["source"] == "model (stack extracted)"


def test_mismatch_range_stretch_and_extracted(rows):
    assert rows[("homstack", "pq_mismatch")]["tt"] == "50.463 to 54.547 (3 samples)"
    ampm = rows[("homstack", "ampm")]
    assert ampm["stretch"] == "stretch" and ampm["status"] == "missed on the schematic"
    assert ampm["limit"] == "<= 8"
    stack = rows[("stack", "stack_vmax")]
    assert stack["source"] == "extracted" and stack["ff_cold_hicap"] == "1.80"


def test_run_line_names_verdict_version_and_commit():
    text = datasheet.rows_rst(runs(), (COMMIT, True))
    assert (f"``signoff run signoff/homstack.toml`` with signoff 9.9z at commit {COMMIT} with uncommitted "
            "changes: SIGNOFF OPEN homstack (not signed off): 1 passed; open: spec.") in text
    assert "Open in the homstack run: ``model_agreement``, the model bench is not built yet." in text
    assert "with uncommitted changes" not in datasheet.rows_rst(runs(), (COMMIT, False))


def test_spread_not_given_with_a_corner_missing():
    text = datasheet.spread_rst(runs()[0], (COMMIT, False))
    assert "ss_cold        not measured" in text
    assert "not measured at ss_cold" in text


@pytest.mark.parametrize("values, expected", [((20.17, 27.47), "7.30 dB"), ((27.47, 20.17), "7.30 dB")])
def test_spread_over_five_corners(values, expected):
    figures = dict(zip(datasheet.CORNERS, (22.0, values[0], 23.0, 24.0, values[1])))
    run = types.SimpleNamespace(
        config="signoff/homstack.toml", line="SIGNOFF PASS homstack", report={"version": "9.9z"},
        entries=lambda row: [{"where": corner, "value": f"{value}", "number": value}
                             for corner, value in figures.items()])
    text = datasheet.spread_rst(run, (COMMIT, False))
    low, high = ("ss_hot", "ff_cold_hicap") if values[0] < values[1] else ("ff_cold_hicap", "ss_hot")
    assert f"by {expected} over the five corners, from 20.17 dB at {low} to 27.47 dB at {high}" in text


@pytest.mark.parametrize("limit, expected", [("max", "ss_cold"), ("min", "ff_cold")])
def test_worst_corner_either_way(limit, expected):
    figures = {"tt": 0.2, "ss_hot": 0.3, "ss_cold": 0.45, "ff_cold": 0.1, "ff_cold_hicap": 0.25}
    run = types.SimpleNamespace(
        config="signoff/homstack.toml", specs={"model_agreement": {limit: 0.5}},
        entries=lambda row: [{"where": corner, "number": value} for corner, value in figures.items()])
    assert datasheet.worst_corner(run, "model_agreement") == expected


def test_ampm_wraps_both_ways():
    assert list(datasheet.ampm([170.0, -175.0])) == pytest.approx([0.0, 15.0])
    assert list(datasheet.ampm([-170.0, 175.0])) == pytest.approx([0.0, -15.0])


@pytest.mark.parametrize("path", ["runs/homstack/spec/values.csv", "runs/stack/spec/table.md",
                                  "runs/homstack/report.json", "logs/stack.log"])
def test_missing_file_fails(tmp_path, path):
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    os.remove(case / path)
    print(f"without {path}")
    with pytest.raises(datasheet.Missing, match=re.escape(path.split("/")[-1]) + ": missing"):
        runs(str(case))


def test_verdict_of_another_run_fails(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    (case / "logs" / "stack.log").write_text("SIGNOFF FAIL stack (not signed off)\n")
    with pytest.raises(datasheet.Missing, match="is not the run of its report.json"):
        runs(str(case))


def test_input_changed_since_the_run_fails(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(CASE, case)
    report = case / "runs" / "stack" / "report.json"
    report.write_text(report.read_text().replace('"inputs": {}', '"inputs": {"signoff/stack.toml": "%s"}' % ("0" * 64)))
    with pytest.raises(datasheet.Missing, match="signoff/stack.toml changed since the run"):
        runs(str(case))


def test_missing_run_folder_fails_before_writing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(datasheet.Missing, match="pcomp_steps.csv: missing"):
        datasheet.main(["--runs", os.path.join(CASE, "runs"), "--logs", os.path.join(CASE, "logs"),
                        "--root", CASE, "--out", str(out)])
    assert not out.exists()


def test_missing_column_fails(tmp_path):
    path = tmp_path / "model_cascade.csv"
    path.write_text("pin_dbm,pout_dbm,gain_db\n-25,-3.3,21.7\n-20,1.7,21.7\n")
    with pytest.raises(datasheet.Missing, match="no column phase_deg"):
        datasheet.read_columns(str(path), datasheet.CURVE)


def test_model_plot_size_and_metadata(tmp_path):
    from PIL import Image

    folder = os.path.join(CASE, "model")
    curves = {name: datasheet.read_columns(os.path.join(folder, f"model_{name}.csv"), datasheet.CURVE)
              for name in ("transistors", "cascade")}
    run = runs()[0]
    path = tmp_path / "model_tt.png"
    print("drawing the model plot")
    datasheet.plot_model({"model": {"tt": curves}, "worst": "tt"}, "tt", str(path), run, (COMMIT, False))
    with Image.open(path) as image:
        width, height = image.size
        text = dict(image.text)
    assert abs(width - 640) <= 10 and abs(height - 420) <= 10
    assert COMMIT in text["Comment"]
    assert "SIGNOFF OPEN homstack" in text["Source"]


MODEL_LOG = """at the stack gate: the stack's P1dB drive 5.29 dBm
p1db_err_db = 0.1818
op1db_dbm = 15.2913
aclr_dbc = -29.2607
noise_dbm_hz = -145.5381
ampm_deg = 19.0322
transistors_op1db_dbm = 15.4731
papr_db = 11.6958
driver_p1db_dbm = 7.7623
stack_p1db_dbm = 15.5800
"""


def test_model_figures_read_as_printed(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(MODEL_LOG)
    found = datasheet.bench_figures(str(path), datasheet.MODEL_FIGURES)
    assert found["op1db_dbm"] == "15.2913" and found["transistors_op1db_dbm"] == "15.4731"
    assert found["aclr_dbc"] == "-29.2607" and found["noise_dbm_hz"] == "-145.5381"


@pytest.mark.parametrize("text", [MODEL_LOG.replace("papr_db = 11.6958\n", ""),
                                  MODEL_LOG.replace("ampm_deg = 19.0322", "ampm_deg = nan")])
def test_model_figures_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(datasheet.Missing):
        datasheet.bench_figures(str(path), datasheet.MODEL_FIGURES)
    with pytest.raises(datasheet.Missing):
        datasheet.bench_figures(str(tmp_path / "none.log"), datasheet.MODEL_FIGURES)


LOOP_LOG = """local loop, cut at xnf (the follower's gate):
main_t0_db = 36.2570
main_pm_deg = 66.2500
main_ugf_mhz = 1162.2000
main_gm_db = 38.8670
local_t0_db = 34.3480
local_pm_deg = 55.2560
local_ugf_mhz = 451.0100
local_gm_db = 9.1799
stack_t0_db = -132.3200
stack_peak_db = -49.5420
pm_deg = 55.2560
"""


def test_loop_figures_read_as_printed(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOOP_LOG)
    found = datasheet.bench_figures(str(path), datasheet.LOOP_FIGURES)
    assert found["pm_deg"] == "55.2560" and found["main_pm_deg"] == "66.2500"
    assert found["stack_peak_db"] == "-49.5420"


def test_loop_figures_without_a_margin_fail(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOOP_LOG.replace("local_pm_deg = 55.2560\n", ""))
    with pytest.raises(datasheet.Missing):
        datasheet.bench_figures(str(path), datasheet.LOOP_FIGURES)


def test_configs_main_first(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    for name in ("bias", "stack", "homstack", "driver"):
        (folder / f"{name}.toml").write_text("")
        (folder / f"{name}.limits.toml").write_text("")
    (folder / "homstack.rows.toml").write_text("")
    assert [name for name, _ in datasheet.configs(tmp_path)] == ["homstack", "bias", "driver", "stack"]
    (folder / "homstack.toml").unlink()
    with pytest.raises(ValueError, match="no homstack.toml"):
        datasheet.configs(tmp_path)


MAIN_NO_MARGIN = """main loop, cut at xnr (xnr's gate):
  T at 1 kHz +36.26 dB at +0.0 deg
  |T| = 1 at 800.7 MHz, phase -118.1 deg, margin 61.9 deg
  no phase crossing above the last unity crossing: no gain margin within the sweep
local loop, cut at xnf (the follower's gate):
  |T| = 1 at 396.5 MHz, phase -127.0 deg, margin 53.0 deg
  phase at an odd multiple of 180 deg at 1210 MHz, |T| -9.96 dB
"""


def test_loop_gain_margin_absent_where_the_bench_says_why(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(MAIN_NO_MARGIN + LOOP_LOG.replace("main_gm_db = 38.8670\n", ""))
    found = datasheet.bench_figures(str(path), datasheet.LOOP_FIGURES, datasheet.ABSENT)
    assert found["main_gm_db"] == datasheet.ABSENT_TEXT
    assert found["local_gm_db"] == "9.1799"


def test_loop_gain_margin_absent_without_its_reason_fails(tmp_path):
    # the reason stands under the local loop, not the main one whose margin is missing
    path = tmp_path / "command.log"
    text = MAIN_NO_MARGIN.replace("  no phase crossing above the last unity crossing: no gain margin within the sweep\n", "")
    text += "  no phase crossing above the last unity crossing: no gain margin within the sweep\n"
    path.write_text(text + LOOP_LOG.replace("main_gm_db = 38.8670\n", ""))
    with pytest.raises(datasheet.Missing, match="main_gm_db"):
        datasheet.bench_figures(str(path), datasheet.LOOP_FIGURES, datasheet.ABSENT)
    # and with no absent figures allowed, a missing margin fails as before
    path.write_text(MAIN_NO_MARGIN + LOOP_LOG.replace("main_gm_db = 38.8670\n", ""))
    with pytest.raises(datasheet.Missing, match="main_gm_db"):
        datasheet.bench_figures(str(path), datasheet.LOOP_FIGURES)
