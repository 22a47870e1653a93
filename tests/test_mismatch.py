import shutil
from pathlib import Path

import pytest

from fultune import mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"


def test_sample_reads_code_signed_cutoff_and_levels():
    sample = mismatch.read_sample(CASES / "tt_sample_2", 20.0e3)
    assert sample["code"] == 30
    assert sample["cutoff_pct"] == pytest.approx(-7.0)
    assert sample["ramp32_mv"] == pytest.approx(190.0)
    assert sample["out_dark_mv"] == pytest.approx(30.0)
    assert sample["cm_n1_mv"] == pytest.approx(-4.0)
    assert sample["cm_rep_mv"] == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [("tt_sample_1", "tt_sample_2"), ("tt_sample_2", "tt_sample_1")])
def test_worst_is_the_largest_magnitude_in_either_order(tmp_path, order):
    for index, name in enumerate(order, start=1):
        shutil.copytree(CASES / name, tmp_path / f"tt_sample_{index}")
    text = mismatch.table(tmp_path, 20.0e3)
    assert "worst 7.00%, median 6.75%, 2 of 2 over 6%" in text
    worst = next(line for line in text.splitlines() if line.strip().startswith("worst"))
    assert "-7.00" in worst and "-12.50" not in worst and "+30.00" in worst


def test_missing_line_fails(tmp_path):
    shutil.copytree(CASES / "tt_sample_1", tmp_path / "tt_sample_1")
    run = tmp_path / "tt_sample_1" / "run.log"
    run.write_text(run.read_text().replace("out_dark_mv", "dark"))
    with pytest.raises(mismatch.MismatchError, match="out_dark_mv"):
        mismatch.table(tmp_path, 20.0e3)


def test_garbled_number_fails(tmp_path):
    shutil.copytree(CASES / "tt_sample_1", tmp_path / "tt_sample_1")
    post = tmp_path / "tt_sample_1" / "post.log"
    post.write_text("cutoff_khz = 19.x\n")
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.table(tmp_path, 20.0e3)


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no sample folders"):
        mismatch.table(tmp_path, 20.0e3)


def test_node_term_is_the_slope_on_the_mean_common_mode(tmp_path):
    # three samples whose cutoff falls 0.5% per mV of the nodes' mean common mode
    for index, mean in enumerate((-2.0, 0.0, 2.0), start=1):
        folder = tmp_path / f"tt_sample_{index}"
        shutil.copytree(CASES / "tt_sample_1", folder)
        run = folder / "run.log"
        text = run.read_text()
        for node in ("n1", "n2", "n3"):
            old = next(line for line in text.splitlines() if line.startswith(f"cm_{node}_half_mv"))
            text = text.replace(old, f"cm_{node}_half_mv = {mean}")
        run.write_text(text)
        (folder / "post.log").write_text(f"cutoff_khz = {20.0 * (1.0 - 0.005 * mean)}\n")
    text = mismatch.table(tmp_path, 20.0e3)
    assert "node common-mode term: -0.50% of cutoff per mV" in text
    assert "one sigma of 2.00 mV makes 1.00%" in text


def test_node_term_needs_three_samples(tmp_path):
    for name in ("tt_sample_1", "tt_sample_2"):
        shutil.copytree(CASES / name, tmp_path / name)
    assert "not computed, a slope needs three samples" in mismatch.table(tmp_path, 20.0e3)
