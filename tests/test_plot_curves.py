import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plot_curves.py"
CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FREQ = np.logspace(0, 9, 361)
PNGS = ["bruma_loop_gain.png", "bruma_psrr.png", "bruma_noise.png", "bruma_load_step.png", "bruma_release.png",
        "bruma_wake.png", "bruma_brownout.png"]


def load_script():
    spec = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SYNTHETIC RUN FOLDER

def write_wrdata(path, x, columns, complex_data):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for k, value in enumerate(x):
        words = []
        for column in columns:
            words.append(value)
            if complex_data:
                words += [column[k].real, column[k].imag]
            else:
                words.append(column[k])
        rows.append(" ".join(f"{word: .10e}" for word in words))
    path.write_text("\n".join(rows) + "\n")


def point(run, bench, name, view="extracted by Magic"):
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* bruma_core, {view}\n")
    return folder


def two_pole(a0, p1, p2, freq=FREQ):
    s = 1j * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def write_loop(folder, gain):
    # equal voltage and current return ratios X give T = (X - 1) / 2
    ratio = 2 * gain + 1
    write_wrdata(folder / "tian_voltage.dat", FREQ, [-ratio, np.ones_like(ratio)], True)
    write_wrdata(folder / "tian_current.dat", FREQ, [1 / (1 + ratio)], True)


def make_run(run, psrr_10k=None):
    psrr_10k = psrr_10k or {"tt": 45.0, "ss_cold": 43.0, "ss_hot": 44.0, "ff_hot": 47.0}
    for corner in ["tt", "ss_hot", "ff_hot"]:
        for iload in ["5m", "100u"]:
            write_loop(point(run, "loop", f"{corner}_cload_100p_iload_{iload}"), two_pole(1e4, 100.0, 5e6))
    for corner in CORNERS:
        # one pole at 1 kHz, so the PSRR at 10 kHz is the given figure
        ratio = 10 ** (-psrr_10k[corner] / 20) * np.sqrt(101) / (1 + 1j * FREQ / 1e3)
        for cload in ["0", "100p"]:
            write_wrdata(point(run, "psrr", f"{corner}_cload_{cload}_iload_5m") / "supply_gain.dat", FREQ, [ratio],
                         True)
        noise_freq = np.logspace(1, 5, 81)
        density = 1e-7 * np.sqrt(1 + 1e3 / noise_freq)
        write_wrdata(point(run, "noise", f"{corner}_iload_5m") / "output_noise.dat", noise_freq, [density], False)
    time = np.linspace(0, 40e-6, 4001)
    vout = 1.4 - 0.05 * ((time > 20e-6) & (time < 21e-6))
    for corner in ["tt", "ss_cold", "ss_hot", "ff_hot"]:
        for cload in ["0", "100p"]:
            write_wrdata(point(run, "step", f"{corner}_cload_{cload}") / "step_response.dat", time, [vout], False)
    time = np.linspace(0, 25e-6, 2501)
    enable = np.where(time > 1e-6, 1.8, 0.0)
    ready = np.where(time > 8.7e-6, 1.8, 0.0)
    vout = np.clip((time - 2e-6) / 2e-6, 0, 1) * 1.4
    write_wrdata(point(run, "wake", "tt_cload_100p_iload_5m") / "wake.dat", time, [vout, enable, ready], False)
    time = np.linspace(0, 58e-6, 5801)
    vin = np.where((time > 12e-6) & (time < 32e-6), 1.45, 1.8)
    ready = np.where((time > 8.7e-6) & ((time < 12e-6) | (time > 34e-6)), 1.8, 0.0)
    write_wrdata(point(run, "brownout", "tt_cload_100p_iload_5m") / "brownout.dat", time,
                 [vin, np.full_like(time, 1.4), ready], False)
    return run


def draw(run, out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(out), *extra],
                          capture_output=True, text=True)


# CURVES

def test_curves_are_drawn(tmp_path):
    run = make_run(tmp_path / "run")
    result = draw(run, tmp_path / "png")
    assert result.returncode == 0, result.stderr
    assert f"reading {run}" in result.stdout
    assert "no model run" in result.stdout
    for name in PNGS:
        path = tmp_path / "png" / name
        assert path.stat().st_size < 100_000
        assert Image.open(path).size[0] == 800


def test_wake_from_another_run(tmp_path):
    run = make_run(tmp_path / "run")
    wake = tmp_path / "wake"
    for bench in ("wake", "brownout"):
        shutil.copytree(run / "spec" / bench, wake / "spec" / bench)
        shutil.rmtree(run / "spec" / bench)
    result = draw(run, tmp_path / "png", "--wake", str(wake))
    assert result.returncode == 0, result.stderr
    assert f"wake-up from {wake}" in result.stdout


def test_loop_gain_known_answer(tmp_path):
    gain = two_pole(1e4, 100.0, 5e6)
    write_loop(tmp_path, gain)
    freq, measured = load_script().loop_gain(tmp_path)
    assert np.allclose(freq, FREQ)
    assert np.allclose(measured, gain, rtol=1e-6)


def test_point_names_sort_their_parameters(tmp_path):
    make_run(tmp_path)
    run = load_script().Run(tmp_path)
    assert run.point("loop", "tt", iload="5m", cload="100p").name == "tt_cload_100p_iload_5m"


# MODEL CURVES

@pytest.mark.parametrize("worst, passes", [("ss_cold", True), ("ss_hot", False)])
def test_model_is_drawn_at_the_worst_corner(tmp_path, worst, passes):
    figures = {"tt": 45.0, "ss_cold": 43.0, "ss_hot": 44.0, "ff_hot": 47.0}
    figures[worst] = 42.0
    run = make_run(tmp_path / "run", figures)
    # model curves only at tt and ss_cold, so a run whose worst corner is ss_hot lacks one
    for corner in ["tt", "ss_cold"]:
        source = run / "spec" / "psrr" / f"{corner}_cload_0_iload_5m" / "supply_gain.dat"
        for name in ["psrr_model.dat", "psrr_transistors.dat"]:
            (run / "spec" / "model" / corner).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, run / "spec" / "model" / corner / name)
    result = draw(run, tmp_path / "png")
    if passes:
        assert result.returncode == 0, result.stderr
        assert "no model run" not in result.stdout
    else:
        assert result.returncode == 1
        assert "model/ss_hot/psrr_model.dat: no such file" in result.stderr


# BROKEN INPUTS

def test_missing_file_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "psrr" / "ss_hot_cload_100p_iload_5m" / "supply_gain.dat").unlink()
    result = draw(run, tmp_path / "png")
    assert result.returncode == 1
    assert "ss_hot_cload_100p_iload_5m/supply_gain.dat: no such file" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_point_fails(tmp_path):
    run = make_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "step" / "tt_cload_0")
    result = draw(run, tmp_path / "png")
    assert result.returncode == 1
    assert "tt_cload_0: no such run" in result.stderr


def test_garbled_file_fails(tmp_path):
    run = make_run(tmp_path / "run")
    shutil.copy(CASES / "garbled_loop.dat", run / "spec" / "loop" / "ff_hot_cload_100p_iload_100u" / "tian_voltage.dat")
    result = draw(run, tmp_path / "png")
    assert result.returncode == 1
    assert "not a row of numbers" in result.stderr


def test_schematic_run_fails(tmp_path):
    run = make_run(tmp_path / "run")
    point(run, "noise", "ss_cold_iload_5m", view="schematic")
    result = draw(run, tmp_path / "png")
    assert result.returncode == 1
    assert "not the extracted layout" in result.stderr


def test_folder_that_is_not_a_run_fails(tmp_path):
    result = draw(tmp_path, tmp_path / "png")
    assert result.returncode == 1
    assert "not a signoff run folder" in result.stderr


def test_schematic_leaf_fails(tmp_path):
    run = make_run(tmp_path / "run")
    folder = point(run, "noise", "ss_cold_iload_5m")
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text() + ".subckt bruma_pass VIN VSS PG VOUT IBL\n.ends\n")
    result = draw(run, tmp_path / "png")
    assert result.returncode == 1
    assert "bruma_pass is not an extracted layout" in result.stderr
