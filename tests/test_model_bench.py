"""Model bench tests."""

import os
import re

import numpy as np
import pytest

from script import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 3.5e9


bench = load("benches/model.py", "model_bench")


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def stepped_block(path, amplitudes, gain, phase_deg, node_dc=0.77):
    # 40 periods a step, the first three steps long, 80 points a period; each level changes
    # two points after a step's end, as the decks' sources do
    t = np.arange(0, (len(amplitudes) + 2) * 40 * 80 + 3) / (80 * F0)
    index = np.maximum(np.floor((t * F0 - 2 / 80) / 40).astype(int) - 2, 0)
    index = np.minimum(index, len(amplitudes) - 1)
    level = np.round(20 * np.log10(np.asarray(amplitudes)[index]), 3)
    amplitude = np.asarray(amplitudes)[index]
    source = amplitude * np.sin(2 * np.pi * F0 * t)
    output = gain * amplitude * np.sin(2 * np.pi * F0 * t + np.radians(phase_deg))
    write_table(path, {"time": t, "v(lvl)": level, "v(in)": source, "v(pout)": output,
                       "v(vbs)": np.full(t.size, node_dc)})


@pytest.mark.parametrize("gain, phase", [(3.0, 40.0), (0.5, -40.0)])
def test_block_steps_read_gain_and_phase_of_each_step(tmp_path, gain, phase):
    path = tmp_path / "block.data"
    amplitudes = [0.05, 0.1, 0.2, 0.4]
    stepped_block(path, amplitudes, gain, phase)
    _, rows = bench.block_steps(str(path), "v(lvl)", "v(in)", "v(pout)", ["vbs"])
    amplitude, out = bench.relative(rows)
    assert [row["level"] for row in rows] == pytest.approx(20 * np.log10(amplitudes), abs=1e-3)
    assert amplitude == pytest.approx(amplitudes, rel=1e-3)
    assert np.abs(out) == pytest.approx(gain * np.array(amplitudes), rel=1e-3)
    assert np.degrees(np.angle(out)) == pytest.approx(np.full(4, phase), abs=0.1)
    assert rows[-1]["mean"]["vbs"] == pytest.approx(0.77)


def test_block_steps_refuse_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.block_steps(str(tmp_path / "none.data"), "v(lvl)", "v(in)", "v(pout)", [])


def test_block_steps_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "block.data"
    stepped_block(path, [0.05, 0.1, 0.2], 2.0, 0.0)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench.block_steps(str(path), "v(lvl)", "v(in)", "v(pout)", [])


def test_block_steps_refuse_a_missing_column(tmp_path):
    path = tmp_path / "block.data"
    stepped_block(path, [0.05, 0.1, 0.2], 2.0, 0.0)
    with pytest.raises(KeyError):
        bench.block_steps(str(path), "v(lvl)", "v(in)", "v(out)", [])


def test_check_start_refuses_a_transient_off_its_operating_point(tmp_path):
    path = tmp_path / "op.data"
    write_table(path, {"v(vdd)": [3.3], "v(in)": [0.774]})
    data = {"v(in)": np.array([0.774, 0.7])}
    assert bench.check_start(str(path), data, ["in"]) == {"in": pytest.approx(0.774)}
    data = {"v(in)": np.array([0.780, 0.7])}
    with pytest.raises(ValueError):
        bench.check_start(str(path), data, ["in"])


@pytest.mark.parametrize("peak, top", [(1.2, 1.1), (float("nan"), 1.1)])
def test_a_record_past_the_sweep_fails(peak, top):
    with pytest.raises(ValueError):
        bench.covered(peak, top, "input")


def test_a_record_within_the_sweep_passes():
    bench.covered(1.0, 1.1, "input")
    bench.covered(1.1, 1.1, "input")


def test_step_levels_rewrite_the_stack_deck():
    with open(os.path.join(ROOT, "benches/model_stack.sp")) as handle:
        deck = handle.read()
    levels = [-30.0, -20.0, -10.5, 0.0, 2.5]
    text = bench.step_levels(deck, levels)
    assert "nstep=7" in text
    element = text[text.index("vlvl "):text.index(")", text.index("vlvl ")) + 1]
    values = [float(word) for word in re.findall(r"(?<=\s)-?\d+\.\d+", element)]
    assert values == [-30.0, -30.0, -30.0, -20.0, -20.0, -10.5, -10.5, 0.0, 0.0, 2.5, 2.5]
    assert "{7*tstep} 2.500)" in element
    assert "-24.73" not in text


@pytest.mark.parametrize("levels", [[-10.0, -20.0], [-10.0, -10.0], [-10.0]])
def test_step_levels_refuse_levels_that_do_not_rise(levels):
    with pytest.raises(ValueError):
        bench.step_levels("vlvl lvl 0 dc 0 pwl(0 0 1 0)\n.param nstep=3\n", levels)


def noise_files(tmp_path, body=1e-9, onoise=1.18e-8):
    write_table(tmp_path / "noise.data", {"frequency": [3.5e9], "onoise_spectrum": [onoise],
                                          "inoise_spectrum": [1e-9]})
    write_table(tmp_path / "devices.data", {
        "frequency": [3.5e9], "onoise_r.xpa.xinres.xrin.rbody": [3.6e-9],
        "onoise_r.xpa.xinres.xrin.rbody_thermal": [3.6e-9],
        "onoise_r.xpa.xstack.x123.x0.rbody": [body], "onoise_rsrc": [5.5e-9]})


def test_noise_density_in_dbm_per_hz(tmp_path):
    noise_files(tmp_path)
    # (1.18e-8 V/rtHz)^2 into 50 ohm
    assert bench.noise_density(str(tmp_path / "noise.data")) == pytest.approx(-145.55, abs=0.01)
    assert len(bench.poly_noise(str(tmp_path / "devices.data"))) == 2


@pytest.mark.parametrize("onoise", [0.0, float("nan")])
def test_noise_density_refuses_no_noise(tmp_path, onoise):
    noise_files(tmp_path, onoise=onoise)
    with pytest.raises(ValueError):
        bench.noise_density(str(tmp_path / "noise.data"))


def test_noise_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.noise_density(str(tmp_path / "none.data"))
    with pytest.raises(FileNotFoundError):
        bench.poly_noise(str(tmp_path / "none.data"))
    (tmp_path / "noise.data").write_text("frequency onoise_spectrum\n3.5e9 garbled\n")
    with pytest.raises(ValueError):
        bench.noise_density(str(tmp_path / "noise.data"))


def test_silent_poly_resistor_fails(tmp_path):
    noise_files(tmp_path, body=0.0)
    with pytest.raises(ValueError):
        bench.poly_noise(str(tmp_path / "devices.data"))


def test_no_poly_resistor_among_the_sources_fails(tmp_path):
    write_table(tmp_path / "devices.data", {"frequency": [3.5e9], "onoise_rsrc": [5.5e-9]})
    with pytest.raises(ValueError):
        bench.poly_noise(str(tmp_path / "devices.data"))


def test_printed_figure_reads_one_value(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("input P1dB -5.2 dBm\nop1db_dbm = 15.4731\npae_pct = 24.8\n")
    assert bench.printed_figure(str(path), "op1db_dbm") == pytest.approx(15.4731)
    with pytest.raises(ValueError):
        bench.printed_figure(str(path), "ampm_deg")
    path.write_text("op1db_dbm = 15.4\nop1db_dbm = 13.0\n")
    with pytest.raises(ValueError):
        bench.printed_figure(str(path), "op1db_dbm")


def test_read_steps_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "steps.csv"
    path.write_text("pin_dbm,pout_dbm,gain_db,phase_deg\n-25,-3.4,21.6,-73.3\n-19,2.5,21.5,-70.6\n")
    pin, pout, phase = bench.read_steps(str(path))
    assert list(pin) == [-25.0, -19.0] and list(pout) == [-3.4, 2.5] and list(phase) == [-73.3, -70.6]
    path.write_text("pin_dbm,pout_dbm,gain_db,phase_deg\n-25,-3.4,21.6,-73.3\n-19,,21.5,-70.6\n")
    with pytest.raises(ValueError):
        bench.read_steps(str(path))
    path.write_text("pin_dbm,gain_db\n-25,21.6\n-19,21.5\n")
    with pytest.raises(ValueError):
        bench.read_steps(str(path))
    with pytest.raises(FileNotFoundError):
        bench.read_steps(str(tmp_path / "none.csv"))
