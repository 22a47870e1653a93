import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sar_through_d_cosim_finds_the_expected_code():
    # cmp is high for the bit-5 and bit-4 compares only, so the search ends on 001111
    assert (ROOT / "build/sar/sar_cosim.vvp").exists(), "run make sar first"
    run = subprocess.run(["ngspice", "-b", "tests/cases/sar_cosim.sp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    figures = dict(re.findall(r"^(code|done|done_us|chop_\w+) = (\S+)$", run.stdout, re.M))
    assert figures.get("code") == "15", run.stdout[-2000:]
    assert figures.get("done") == "1"
    assert 97.0 < float(figures["done_us"]) < 100.0

    # chop is high in the last four integrate periods and the compare period of all six slots
    assert 38.5 < float(figures["chop_first_rise_us"]) < 38.6, run.stdout[-2000:]
    assert 43.5 < float(figures["chop_first_fall_us"]) < 43.6
    assert 93.5 < float(figures["chop_sixth_rise_us"]) < 93.6
    assert 29.9 < float(figures["chop_high_us"]) < 30.1
    assert figures.get("chop_last") == "0"
