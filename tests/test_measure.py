import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fultune import measure

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(measure.__file__)


def write_wrdata(path, names, *columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# AC

def test_rc_cutoff(tmp_path):
    frequency = np.geomspace(100.0, 1e6, 161)
    gain_db = 6.0 - 10.0 * np.log10(1.0 + (frequency / 15e3) ** 2)
    write_wrdata(tmp_path / "ac.dat", ["frequency", "vdb_out"], frequency, gain_db)

    result = run("ac", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cutoff_khz"] == pytest.approx(15.0, rel=2e-3)
    assert values["cutoff_error_pct"] == pytest.approx(25.0, abs=0.1)
    # A first-order roll-off is 1.2 dB below a third-order Butterworth near 0.7 fc
    assert 1.1 < values["passband_error_db"] < 1.3


def test_butterworth_cutoff():
    frequency = np.geomspace(100.0, 1e6, 161)
    gain_db = -20.0 - 10.0 * np.log10(1.0 + (frequency / 21e3) ** 6)
    found = measure.cutoff(frequency, gain_db)
    assert found == pytest.approx(21e3, rel=1e-3)
    assert measure.passband_error_db(frequency, gain_db, found) < 0.01


# THD

def test_thd_of_one_percent_third_harmonic(tmp_path):
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 5.3e-3], rng.uniform(0.0, 5.3e-3, 20000))))
    phase = 2.0 * math.pi * 1e3 * time
    value = 1.05 + 0.2 * np.sin(phase) + 0.002 * np.sin(3.0 * phase + 0.4)
    write_wrdata(tmp_path / "thd.dat", ["time", "vout"], time, value)

    result = run("thd", str(tmp_path), "--f0", "1000", "--periods", "5")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["thd_db"] == pytest.approx(-40.0, abs=0.05)
    assert values["amplitude_mv"] == pytest.approx(200.0, rel=1e-3)


# NOISE

def test_noise_of_a_flat_spectrum(tmp_path):
    frequency = np.geomspace(10.0, 1e6, 101)
    density = np.full_like(frequency, 10e-9)
    write_wrdata(tmp_path / "noise_half.dat", ["frequency", "onoise_spectrum"], frequency, density)
    write_wrdata(tmp_path / "noise_full.dat", ["frequency", "onoise_spectrum"], frequency, 2.0 * density)

    result = run("noise", "half", "full", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    expected = 10e-9 * math.sqrt(100e3 - 100.0) * 1e6
    lines = result.stdout.splitlines()
    assert [line.split("=")[0].strip() for line in lines] == ["noise_uv", "noise_uv"]
    assert float(lines[0].split("=")[1]) == pytest.approx(expected, rel=1e-4)
    assert float(lines[1].split("=")[1]) == pytest.approx(2.0 * expected, rel=1e-4)


# SETTLING

NOISE_SUMMARY = """inoise_total = 1.0e-12
onoise_total = 5.0e-06
onoise_total.m.xdut.xmir.xout.xm.msky130_fd_pr__nfet_01v8 = {mirror}
onoise_total.m.xdut.xmir.xout.xm.msky130_fd_pr__nfet_01v8.1overf = 2.0e-06
onoise_total.m.xdut.xmir.xout.xm.msky130_fd_pr__nfet_01v8.id = 1.0e-06
onoise_total_r.xdut.xlad.x1.xcm_res_p.x0.rbody = {cells}
onoise_total_r.xdut.xlad.x1.xcm_res_p.x0.rbody_thermal = 4.0e-06
"""


@pytest.mark.parametrize("mirror, cells, expected", [("3.0e-06", "4.0e-06", (36.0, 64.0)),
                                                     ("4.0e-06", "3.0e-06", (64.0, 36.0))])
def test_noise_shares(tmp_path, mirror, cells, expected):
    (tmp_path / "noise_devices.txt").write_text(NOISE_SUMMARY.format(mirror=mirror, cells=cells))
    result = run("noiseshare", str(tmp_path), "--group", "mirror=xdut.xmir", "--group", "cells=xdut.xlad")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["share_mirror_pct"] == pytest.approx(expected[0])
    assert values["share_cells_pct"] == pytest.approx(expected[1])


def test_noise_share_longest_prefix_wins(tmp_path):
    summary = NOISE_SUMMARY.format(mirror="3.0e-06", cells="4.0e-06")
    summary += "onoise_total.m.xdut.xmir.xref.xm.msky130_fd_pr__nfet_01v8 = 1.0e-06\n"
    (tmp_path / "noise_devices.txt").write_text(summary)
    result = run("noiseshare", str(tmp_path), "--group", "mirror=xdut.xmir",
                 "--group", "output=xdut.xmir.xout", "--group", "cells=xdut.xlad")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["share_output_pct"] == pytest.approx(36.0)
    assert values["share_mirror_pct"] == pytest.approx(4.0)


def test_noise_share_empty_group_fails(tmp_path):
    (tmp_path / "noise_devices.txt").write_text(NOISE_SUMMARY.format(mirror="3.0e-06", cells="4.0e-06"))
    result = run("noiseshare", str(tmp_path), "--group", "cells=xdut.xlad", "--group", "tune=xdut.xbias")
    assert result.returncode != 0
    assert "xdut.xbias" in result.stderr


@pytest.mark.parametrize("text", ["onoise_total = 5.0e-06\nonoise_total_r.xdut.xlad.x1 = 4e-6 volts\n",
                                  "onoise_total.m.xdut.xlad.x1 = 3e-6\n",
                                  "garbled\n"])
def test_noise_share_bad_summary_fails(tmp_path, text):
    (tmp_path / "noise_devices.txt").write_text(text)
    result = run("noiseshare", str(tmp_path), "--group", "cells=xdut.xlad")
    assert result.returncode != 0
    assert "error" in result.stderr


OFFSET_LOG = """base_rep_mv = -0.64
offset rep xload_p 0.2 3.0
offset rep xload_n 0.2 4.0
offset rep xcm_diode 0.5 2.0
Note: a line that is not an offset line is skipped
offset n1 xpsp.xm 0.1 3.0
"""


def test_offset_shares_add_as_squares(tmp_path):
    (tmp_path / "run.log").write_text(OFFSET_LOG)
    result = run("offsetshare", str(tmp_path), "--group", "loads=xload_", "--group", "mirror=xcm_diode",
                 "--group", "feed=xps")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cm_rep_loads_mv"] == pytest.approx(1.0)
    assert values["cm_rep_mirror_mv"] == pytest.approx(1.0)
    assert values["cm_rep_total_mv"] == pytest.approx(math.sqrt(2.0), rel=1e-5)
    assert values["cm_n1_feed_mv"] == pytest.approx(0.3)
    # a node names only the groups it has devices in
    assert "cm_n1_loads_mv" not in values
    assert "cm_rep_feed_mv" not in values


@pytest.mark.parametrize("text, complaint", [(OFFSET_LOG, "xcm_diode"),
                                             ("offset rep xload_p 0.2\n", "not an offset line"),
                                             ("offset rep xload_p nan 3.0\n", "not a slope"),
                                             ("offset rep xload_p 0.2 0\n", "not a slope"),
                                             ("base_rep_mv = -0.64\n", "no offset lines")])
def test_offset_shares_refuse_what_they_cannot_place(tmp_path, text, complaint):
    (tmp_path / "run.log").write_text(text)
    result = run("offsetshare", str(tmp_path), "--group", "loads=xload_", "--group", "feed=xps")
    assert result.returncode != 0
    assert complaint in result.stderr


def test_settle_of_an_exponential():
    time = np.arange(0.0, 400e-6, 0.1e-6)
    value = np.where(time < 20e-6, 0.5, 1.5 - np.exp(-(time - 20e-6) / 10e-6))
    step = measure.settle_time(time, value, "step", start=0.5, origin=20e-6)
    final = measure.settle_time(time, value, "final", origin=20e-6)
    assert step == pytest.approx(10e-6 * math.log(100.0), abs=0.05e-6)
    assert final == pytest.approx(10e-6 * math.log(1.0 / 0.015), abs=0.05e-6)


def test_settle_of_a_falling_exponential(tmp_path):
    time = np.arange(0.0, 300e-6, 0.1e-6)
    value = -0.2 + 0.3 * np.exp(-time / 20e-6)
    write_wrdata(tmp_path / "settle.dat", ["time", "v(outp,outn)"], time, value)
    result = run("settle", str(tmp_path), "--band", "step", "--start", "0.1", "--column", "v(outp,outn)")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(20.0 * math.log(100.0), abs=0.05)


# WORST CASE

@pytest.mark.parametrize("values", [[1.5, 4.0], [4.0, 1.5]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == 4.0
    assert measure.worst(values, "min") == 1.5


def test_worst_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text(
        "pm_deg_cmfb = 62.5\n"
        "pm_deg_tune          =  4.810000e+01 at=  1.2e+06\n"
        "pm_deg = 10\n"
        "cutoff_error_pct_loop1 = 0.8\n"
        "cutoff_error_pct_loop2 = 2.4\n")
    result = run("worst", str(tmp_path), "--min", "pm_deg")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "pm_deg = 48.1\n"
    result = run("worst", str(tmp_path), "--max", "cutoff_error_pct")
    assert result.stdout == "cutoff_error_pct = 2.4\n"


# BAD INPUT

@pytest.mark.parametrize("command, source, extra", [
    ("ac", None, []),
    ("ac", "empty", []),
    ("ac", "ac_one_column.dat", []),
    ("ac", "ac_garbled.dat", []),
    ("noise", "noise_nan.dat", []),
    ("thd", "ac_garbled.dat", []),
    ("settle", "ac_one_column.dat", ["--band", "final"]),
    ("worst", "empty", ["--max", "cutoff_error_pct"]),
])
def test_bad_input_fails(tmp_path, command, source, extra):
    default = measure.COMMANDS[command][1]
    if source == "empty":
        (tmp_path / default).write_text("")
    elif source is not None:
        shutil.copy(CASES / source, tmp_path / default)

    result = run(command, str(tmp_path), *extra)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_missing_named_column(tmp_path):
    write_wrdata(tmp_path / "ac.dat", ["frequency", "vdb_out"], [1e3, 1e4], [0.0, -1.0])
    result = run("ac", str(tmp_path), "--column", "vdb_diff")
    assert result.returncode != 0 and result.stdout == ""
    assert "vdb_diff" in result.stderr


def test_missing_folder(tmp_path):
    result = run("ac", str(tmp_path / "nothing"))
    assert result.returncode != 0 and result.stdout == ""
    assert "no folder" in result.stderr


def test_step_cutoff_of_a_known_butterworth():
    cutoff = 18.0e3
    time = np.linspace(0.0, 400e-6, 40001)
    step_at = 250e-6
    response = measure.butterworth_step(2.0 * np.pi * cutoff * (time - step_at))
    falling = 0.3 - 0.5 * np.where(time >= step_at, response, 0.0)
    found = measure.step_cutoff(time, falling, step_at, 0.3, -0.2, 150e-6)
    assert abs(found / cutoff - 1.0) < 1e-3
    # A response twice as fast must give twice the cutoff
    fast = 0.3 - 0.5 * np.where(time >= step_at, measure.butterworth_step(2.0 * np.pi * 2 * cutoff * (time - step_at)), 0.0)
    assert abs(measure.step_cutoff(time, fast, step_at, 0.3, -0.2, 150e-6) / (2 * cutoff) - 1.0) < 1e-3


def test_step_cutoff_in_the_fast_range_needs_its_nominal():
    # 84 kHz lies more than four times above the slow range's 20 kHz, so only a search
    # about 80 kHz finds it
    cutoff = 84.0e3
    time = np.linspace(0.0, 100e-6, 40001)
    step_at = 60e-6
    rising = -0.2 + 0.5 * np.where(time >= step_at, measure.butterworth_step(2.0 * np.pi * cutoff * (time - step_at)), 0.0)
    found = measure.step_cutoff(time, rising, step_at, -0.2, 0.3, 40e-6, 80e3)
    assert abs(found / cutoff - 1.0) < 1e-3
    with pytest.raises(measure.MeasureError, match="within a factor of four"):
        measure.step_cutoff(time, rising, step_at, -0.2, 0.3, 40e-6)


def test_step_cutoff_refuses_a_flat_record():
    time = np.linspace(0.0, 400e-6, 4001)
    with pytest.raises(measure.MeasureError):
        measure.step_cutoff(time, np.zeros_like(time), 250e-6, 0.1, 0.1, 150e-6)


def test_startup_record_of_known_gain_and_cutoff(tmp_path):
    # 10 kOhm and 18 kHz, done at 96 us after en at 2 us, levels as the startup deck drives them
    gain, cutoff = 10.0e3, 18.0e3
    time = np.linspace(0.0, 600e-6, 120001)
    levels = ((0.0, 50e-6), (220e-6, 25e-6), (340e-6, 20e-6), (470e-6, 5e-6))
    output = np.full_like(time, (50e-6 - 25e-6) * gain)
    for (start, level), (_, previous) in zip(levels[1:], levels[:-1]):
        response = measure.butterworth_step(2.0 * np.pi * cutoff * (time - start))
        output += np.where(time >= start, (level - previous) * gain * response, 0.0)
    done = np.where(time >= 98e-6, 1.8, 0.0)
    write_wrdata(tmp_path / "startup.dat", ["time", "vod", "v(done)"], time, output, done)

    result = run("startup", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["transimpedance_kohm"]) == pytest.approx(10.0, rel=1e-3)
    assert float(figures["gain_error_pct"]) == pytest.approx(abs(10.0 / 11.1 - 1.0) * 100.0, rel=1e-2)
    # The half-scale step still rings by about 0.1% of its height when the small one starts
    assert float(figures["cutoff_khz"]) == pytest.approx(18.0, rel=5e-3)
    assert float(figures["done_us"]) == pytest.approx(96.0, abs=0.1)
