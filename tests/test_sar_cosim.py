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
    figures = dict(re.findall(r"^(code|done|done_us) = (\S+)$", run.stdout, re.M))
    assert figures.get("code") == "15", run.stdout[-2000:]
    assert figures.get("done") == "1"
    assert 97.0 < float(figures["done_us"]) < 100.0
