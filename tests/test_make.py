import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sar_builds_with_a_corner_temperature_on_the_command_line(tmp_path):
    # TEMP=0 is the startup example's corner temperature; iverilog must not take it as a folder
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    run = subprocess.run(["make", "-B", "sar", "TEMP=0"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert (tmp_path / "build/sar/sar_cosim.vvp").exists()


def test_startup_runs_the_fast_bench_only_with_range_fast():
    def command(*words):
        run = subprocess.run(["make", "-n", "-W", "build/sar/sar_cosim.vvp", "startup", *words], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stderr[-2000:]
        return [line for line in run.stdout.splitlines() if line.startswith("signoff sim")]

    assert command("RANGE=fast", "CORNER=ss") == ["signoff sim signoff/fultune.toml startup_fast --corner ss "]
    assert command() == ["signoff sim signoff/fultune.toml startup --corner tt "]
    assert command("RANGE=slow") == command()
