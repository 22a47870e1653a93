import copy
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from fultune import ratios

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def design():
    return ratios.load_design()


def with_gain(design, gain):
    changed = copy.deepcopy(design)
    changed["cell"]["gain"] = gain
    return changed


# SINGLE RATIO

def test_best_ratio_thesis_example():
    with open(CASES / "best_ratio.toml", "rb") as handle:
        cases = tomllib.load(handle)["case"]
    for case in cases:
        numerator, denominator, error = ratios.best_ratio(case["ratio"], case["tolerance"])
        assert (numerator, denominator) == (case["numerator"], case["denominator"])
        assert error * 100.0 == pytest.approx(case["error_pct"], abs=0.005 * case["error_pct"] + 1e-4)


# LADDER AND REPLICA

def test_closed_form_matches_node_equations():
    conductance, gain = 225e-9, 60.0
    capacitances = (1.8e-12, 3.5e-12, 2.0e-12)
    loss = 2.0 * conductance / gain
    for frequency in (0.0, 5e3, 20e3, 80e3):
        s = 2j * math.pi * frequency
        nodes = np.array([
            [s * capacitances[0] + conductance + loss, conductance, 0.0],
            [-conductance, s * capacitances[1] + loss, conductance],
            [0.0, -conductance, s * capacitances[2] + conductance + loss],
        ])
        expected = np.linalg.solve(nodes, [1.0, 0.0, 0.0])[2]
        assert ratios.transimpedance(frequency, capacitances, conductance, gain) == pytest.approx(expected, rel=1e-9)


def test_ideal_ladder_is_butterworth_at_gd_over_c1(design):
    ideal = with_gain(design, math.inf)
    c1 = 225e-9 / (2.0 * math.pi * 20e3)
    response = ratios.response_error((c1, 2.0 * c1, c1), 0.5026548 * c1, ideal)
    assert response.cutoff_hz == pytest.approx(20e3, rel=1e-5)
    assert response.passband_error_db < 1e-4


def test_finite_gain_needs_the_refit(design):
    # 1:2:1 at A = 60 misses the 1% allowance on its passband alone
    design = with_gain(design, 60.0)
    c1 = 225e-9 / (2.0 * math.pi * 20e3)
    response = ratios.response_error((c1, 2.0 * c1, c1), 0.5026548 * c1, design)
    assert 0.09 < response.passband_error_db < 0.13
    targets = ratios.ladder_targets(design)
    assert targets.deviation_db < 0.03


def test_replica_trim(design):
    assert ratios.calibrated_conductance(0.9e-12, math.inf, 8e-6, 2.0) == pytest.approx(225e-9)

    # The ramp falls about 1/A short, so the trim ends with Gd about 1/A higher
    gain = 60.0
    conductance = ratios.calibrated_conductance(0.9e-12, gain, 8e-6, 2.0)
    assert conductance / 225e-9 - 1.0 == pytest.approx(1.0 / gain, rel=0.05)
    ramp = gain * (1.0 - math.exp(-conductance * 8e-6 / (gain * 0.9e-12)))
    assert ramp == pytest.approx(2.0, rel=1e-12)


def test_targets_without_losses_are_the_prototype(design):
    targets = ratios.ladder_targets(with_gain(design, math.inf))
    assert targets.c1 == pytest.approx(1.7905e-12, rel=1e-3)
    assert targets.c2 / targets.c1 == pytest.approx(2.0, rel=1e-3)
    assert targets.c3 / targets.c1 == pytest.approx(1.0, rel=1e-3)
    assert targets.replica / targets.c1 == pytest.approx(0.5027, rel=1e-3)


# COUNT SEARCH

def test_search_takes_the_first_set_within_tolerance(design):
    result = ratios.search(design)
    assert all(count % 2 == 0 for count in result.counts)
    assert result.response.error_pct <= design["search"]["tolerance_pct"]

    assert result.counts[0] >= design["search"].get("min_count", 2)
    for count1 in range(design["search"].get("min_count", 2), result.counts[0], 2):
        counts, _, unit = ratios.count_set(count1, result.targets, design)
        assert ratios.evaluate_counts(counts, unit, design).error_pct > design["search"]["tolerance_pct"]


def test_measured_array_needs_its_mim_reference(tmp_path):
    data = tmp_path / "array.dat"
    data.write_text("c1 c2 c3 crep\n1.7e-12 3.3e-12 1.6e-12 7.3e-13\n")
    with pytest.raises(ratios.SearchError, match="mim_ref"):
        ratios.read_measured(data)


def test_mim_scale_moves_only_the_caps_outside_the_array(design):
    plain = ratios.fixed_node_capacitances(design)
    scaled = ratios.fixed_node_capacitances(design, 1.1)
    # node 3 has no MIM cap outside the array, the replica and nodes 1 and 2 do
    assert scaled[2] == pytest.approx(plain[2], rel=1e-12)
    sides = list(design["cell"]["node_mim_side_um"]) + [design["cell"]["replica_mim_side_um"]]
    for index in (0, 1, 3):
        mim = ratios.unit_capacitance(sides[index], design) / 2.0
        assert mim > 100e-15
        assert scaled[index] - plain[index] == pytest.approx(0.1 * mim, rel=1e-9)
