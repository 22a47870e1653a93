import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from fultune import measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write_wrdata(path, names, *columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, corner="tt", vdd=1.8, temp=27):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(
        f"* run at {corner}, {vdd} V, {temp} C, res typical, cap typical\n"
        f".include /kit/continuous/parameters_fet_{corner}.spice\n"
        f".temp {temp}\n.param vdd={vdd}\n.param vddd={vdd}\n")
    (folder / "cells.spice").write_text("* The cells of bench ac\n* cap_array, extracted by Magic\n")
    return folder


def write_butterworth(path, cutoff):
    frequency = np.geomspace(100.0, 200e3, 150)
    gain_db = -39.4 - 10.0 * np.log10(1.0 + (frequency / cutoff) ** 6)
    write_wrdata(path, ["frequency", "vod"], frequency, gain_db)


def plot(*arguments):
    return subprocess.run([sys.executable, "-m", "fultune.plots", *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def assert_fails(result, *phrases, output=None):
    assert result.returncode != 0
    for phrase in phrases:
        assert phrase in result.stderr
    if output is not None:
        assert not output.exists()


def assert_picture(path):
    height, width = matplotlib.image.imread(path).shape[:2]
    assert (width, height) == (600, 400)


# PLOTS FROM CASE FILES

def test_cutoff_sweep_from_the_case_file(tmp_path):
    run = make_run(tmp_path / "ac" / "tt")
    write_butterworth(run / "ac.dat", 19.6e3)
    output = tmp_path / "doc" / "cutoff_sweep.png"

    result = plot("cutoff", str(CASES / "cutoff_sweep.csv"), str(run), "-o", str(output))
    assert result.returncode == 0, result.stderr
    assert_picture(output)


def test_response_of_three_corners(tmp_path):
    runs = []
    for corner, vdd, temp, cutoff in (("tt", 1.8, 27, 19.6e3), ("ss", 1.62, 0, 19.4e3), ("ff", 1.98, 70, 20.4e3)):
        runs.append(make_run(tmp_path / corner, corner, vdd, temp))
        write_butterworth(runs[-1] / "ac.dat", cutoff)
    output = tmp_path / "response.png"

    result = plot("response", *map(str, runs), "-o", str(output))
    assert result.returncode == 0, result.stderr
    assert_picture(output)


def test_startup_with_the_code_bits(tmp_path):
    # Butterworth steps at the deck's levels, code 27 found by 98 us
    run = make_run(tmp_path / "startup")
    time = np.linspace(0.0, 600e-6, 60001)
    levels = ((0.0, 50e-6), (220e-6, 25e-6), (340e-6, 20e-6), (470e-6, 5e-6))
    output = np.full_like(time, 25e-6 * 10e3)
    for (start, level), (_, previous) in zip(levels[1:], levels[:-1]):
        output += np.where(time >= start, (level - previous) * 10e3
                           * measure.butterworth_step(2.0 * np.pi * 19.6e3 * (time - start)), 0.0)
    done = np.where(time >= 98e-6, 1.8, 0.0)
    code = np.where(time >= 98e-6, 27, np.where(time >= 40e-6, 32, 0))
    bits = [np.where((code >> bit) & 1, 1.8, 0.0) for bit in (5, 4, 3, 2, 1, 0)]
    names = ["time", "vod", "v(done)"] + [f"v(code{bit})" for bit in (5, 4, 3, 2, 1, 0)]
    write_wrdata(run / "startup.dat", names, time, output, done, *bits)
    picture = tmp_path / "startup.png"

    result = plot("startup", str(run), "-o", str(picture))
    assert result.returncode == 0, result.stderr
    assert_picture(picture)


# BAD INPUTS

def test_garbled_ac_file_fails(tmp_path):
    run = make_run(tmp_path / "tt")
    shutil.copy(CASES / "ac_garbled.dat", run / "ac.dat")
    output = tmp_path / "response.png"

    result = plot("response", str(run), "-o", str(output))
    assert_fails(result, "not a number", "ac.dat", output=output)


def test_missing_noise_file_fails(tmp_path):
    run = make_run(tmp_path / "tt")
    frequency = np.geomspace(100.0, 100e3, 61)
    write_wrdata(run / "noise_half.dat", ["frequency", "onoise_spectrum"], frequency, np.full_like(frequency, 1e-6))
    output = tmp_path / "noise.png"

    result = plot("noise", str(run), "-o", str(output))
    assert_fails(result, "cannot read", "noise_full.dat", output=output)


def test_startup_record_without_code_bits_fails(tmp_path):
    run = make_run(tmp_path / "tt")
    time = np.linspace(0.0, 600e-6, 101)
    write_wrdata(run / "startup.dat", ["time", "vod", "v(done)"], time, np.zeros_like(time), np.zeros_like(time))

    result = plot("startup", str(run), "-o", str(tmp_path / "startup.png"))
    assert_fails(result, "missing columns v(code0)")


def test_run_folder_without_its_deck_fails(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    write_butterworth(run / "ac.dat", 19.6e3)

    result = plot("response", str(run), "-o", str(tmp_path / "response.png"))
    assert_fails(result, "run.sp")


@pytest.mark.parametrize("text, message", [
    ("process,temp,vdd_v,code,cutoff_hz\ntt,27,1.8,27,19900\n", "header must be exactly"),
    ("process,temp_c,vdd_v,code,cutoff_hz\nnokit,27,1.8,27,19900\n", "unknown process 'nokit'"),
    ("process,temp_c,vdd_v,code,cutoff_hz\ntt,27,1.8,27,garbled\n", "not a number"),
    ("process,temp_c,vdd_v,code,cutoff_hz\ntt,27,1.8,27\n", "4 fields"),
    ("process,temp_c,vdd_v,code,cutoff_hz\ntt,27,1.8,27,19900\ntt,27,1.8,28,19950\n", "appears twice"),
    ("process,temp_c,vdd_v,code,cutoff_hz\n", "no data lines"),
])
def test_garbled_cutoff_sweep_fails(tmp_path, text, message):
    sweep = tmp_path / "cutoff_sweep.csv"
    sweep.write_text(text)
    run = make_run(tmp_path / "tt")
    write_butterworth(run / "ac.dat", 19.6e3)

    result = plot("cutoff", str(sweep), str(run), "-o", str(tmp_path / "cutoff_sweep.png"))
    assert_fails(result, message)


def test_missing_cutoff_sweep_fails(tmp_path):
    run = make_run(tmp_path / "tt")
    write_butterworth(run / "ac.dat", 19.6e3)

    result = plot("cutoff", str(tmp_path / "cutoff_sweep.csv"), str(run), "-o", str(tmp_path / "out.png"))
    assert_fails(result, "cannot read")
