import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/sar_cosim.sp"

# cmp is high until 60 us, which clears bits 5 and 4 in the slow range and bits 5 to 3 in
# the fast one. chop is high in the chopped integrate periods and the compare period of
# all six slots.
RANGES = {
    "slow": {"fast": 0, "code": "15", "done_us": (97.0, 100.0),
             "chop_first_rise_us": (38.4, 38.6), "chop_first_fall_us": (43.4, 43.6),
             "chop_sixth_rise_us": (93.4, 93.6), "chop_high_us": (29.9, 30.1)},
    "fast": {"fast": 1, "code": "7", "done_us": (73.0, 76.0),
             "chop_first_rise_us": (37.4, 37.6), "chop_first_fall_us": (39.4, 39.6),
             "chop_sixth_rise_us": (72.4, 72.6), "chop_high_us": (11.9, 12.1)},
}


@pytest.mark.parametrize("name", RANGES)
def test_sar_through_d_cosim_finds_the_expected_code(name, tmp_path):
    expected = RANGES[name]
    assert (ROOT / "build/sar/sar_cosim.vvp").exists(), "run make sar first"
    text = DECK.read_text()
    assert text.count(".param fast=0\n") == 1
    deck = tmp_path / "sar_cosim.sp"
    deck.write_text(text.replace(".param fast=0\n", f".param fast={expected['fast']}\n"))

    # The deck names the Icarus image relative to the project root
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    figures = dict(re.findall(r"^(code|done|done_us|chop_\w+) = (\S+)$", run.stdout, re.M))
    assert figures.get("code") == expected["code"], run.stdout[-2000:]
    assert figures.get("done") == "1"
    assert figures.get("chop_last") == "0"
    for figure in ("done_us", "chop_first_rise_us", "chop_first_fall_us",
                   "chop_sixth_rise_us", "chop_high_us"):
        low, high = expected[figure]
        assert low < float(figures[figure]) < high, f"{figure}: {run.stdout[-2000:]}"
