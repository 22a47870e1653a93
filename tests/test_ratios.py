import copy
import math
import re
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


def plain_cell(design, gain):
    """The design with a cell of no transcapacitance and a crossing at Vth."""
    changed = with_gain(design, gain)
    changed["cell"]["transcapacitance_f"] = 0.0
    changed["crossing"] = {"trip_error_pct": 0.0, "chop_error_pct": 0.0}
    return changed


# Hand-worked ladder with a transcapacitance. With A = inf, C2 = 2 C1 = 2 C3 = 2 C and
# Y = G + s Ct in every cell, the node equations give
#   v3 / i_in = Y^2 / (2 (s C + Y) (s^2 C^2 + s C Y + Y^2))
# which for Ct = 0 is the Butterworth at G / (2 pi C). Its -3 dB point is found here by
# bisection, apart from the code under test.

def closed_form_cutoff(conductance, capacitance, transcapacitance):
    def magnitude(frequency):
        s = 2j * math.pi * frequency
        admittance = conductance + s * transcapacitance
        return abs(admittance**2 / (2.0 * (s * capacitance + admittance)
                                    * (s**2 * capacitance**2 + s * capacitance * admittance + admittance**2)))

    low, high = 1.0e3, 1.0e5
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) / magnitude(0.0) < 1.0 / math.sqrt(2.0):
            high = middle
        else:
            low = middle
    return low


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
    conductance, transcapacitance, gain = 225e-9, 12.1e-15, 60.0
    capacitances = (1.8e-12, 3.5e-12, 2.0e-12)
    loss = 2.0 * conductance / gain
    for frequency in (0.0, 5e3, 20e3, 80e3):
        s = 2j * math.pi * frequency
        admittance = conductance + s * transcapacitance
        nodes = np.array([
            [s * capacitances[0] + admittance + loss, admittance, 0.0],
            [-admittance, s * capacitances[1] + loss, admittance],
            [0.0, -admittance, s * capacitances[2] + admittance + loss],
        ])
        expected = np.linalg.solve(nodes, [1.0, 0.0, 0.0])[2]
        found = ratios.transimpedance(frequency, capacitances, conductance, transcapacitance, gain)
        assert found == pytest.approx(expected, rel=1e-9)


def test_transcapacitance_lowers_the_ideal_cutoff_by_about_one_percent():
    conductance, capacitance, transcapacitance = 225e-9, 1.79e-12, 12.1e-15
    capacitances = (capacitance, 2.0 * capacitance, capacitance)
    plain = ratios.cutoff_frequency(capacitances, conductance, 0.0, math.inf, 20e3)
    found = ratios.cutoff_frequency(capacitances, conductance, transcapacitance, math.inf, 20e3)
    expected = closed_form_cutoff(conductance, capacitance, transcapacitance)

    assert plain == pytest.approx(conductance / (2.0 * math.pi * capacitance), rel=1e-6)
    assert found == pytest.approx(expected, rel=1e-5)
    # -1.12%: twice the Ct gives -2.2%, the wrong sign +1.1%
    assert found / plain - 1.0 == pytest.approx(-0.0112, abs=0.0005)


def test_ideal_ladder_is_butterworth_at_gd_over_c1(design):
    ideal = plain_cell(design, math.inf)
    c1 = 225e-9 / (2.0 * math.pi * 20e3)
    response = ratios.response_error((c1, 2.0 * c1, c1), 0.5026548 * c1, ideal)
    assert response.cutoff_hz == pytest.approx(20e3, rel=1e-5)
    assert response.passband_error_db < 1e-4


def test_finite_gain_needs_the_refit(design):
    # 1:2:1 at A = 60 misses the 1% allowance on its passband alone
    design = plain_cell(design, 60.0)
    c1 = 225e-9 / (2.0 * math.pi * 20e3)
    response = ratios.response_error((c1, 2.0 * c1, c1), 0.5026548 * c1, design)
    assert 0.09 < response.passband_error_db < 0.13
    targets = ratios.ladder_targets(design)
    assert targets.deviation_db < 0.03


def test_replica_trim(design):
    assert ratios.calibrated_conductance(0.9e-12, math.inf, 8e-6, 2.0, 0.0, 0.0) == pytest.approx(225e-9, rel=1e-12, abs=0.0)

    # The ramp falls about 1/A short, so the trim ends with Gd about 1/A higher
    gain = 60.0
    conductance = ratios.calibrated_conductance(0.9e-12, gain, 8e-6, 2.0, 0.0, 0.0)
    assert conductance / 225e-9 - 1.0 == pytest.approx(1.0 / gain, rel=0.05)
    ramp = gain * (1.0 - math.exp(-conductance * 8e-6 / (gain * 0.9e-12)))
    assert ramp == pytest.approx(2.0, rel=1e-12)


def test_crossing_with_trip_error_and_chop_edge():
    # The chop edge adds 1.5% to the ramp and the comparator trips 0.5% high, so the
    # ramp reaches the trip level at 225 nS * 1.005 / 1.015 = 222.783 nS
    trip_error, chop_error = 0.005, 0.015
    found = ratios.calibrated_conductance(0.9e-12, math.inf, 8e-6, 2.0, trip_error, chop_error)
    assert found == pytest.approx(222.7833e-9, rel=1e-6, abs=0.0)

    gain = 60.0
    conductance = ratios.calibrated_conductance(0.9e-12, gain, 8e-6, 2.0, trip_error, chop_error)
    ramp = gain * (1.0 - math.exp(-conductance * 8e-6 / (gain * 0.9e-12)))
    assert (1.0 + chop_error) * ramp == pytest.approx(2.0 * (1.0 + trip_error), rel=1e-12)
    replica = ratios.replica_for_conductance(conductance, gain, 8e-6, 2.0, trip_error, chop_error)
    assert replica == pytest.approx(0.9e-12, rel=1e-12, abs=0.0)


def test_design_carries_the_crossing_terms(design):
    assert ratios.crossing_errors(design) == (pytest.approx(design["crossing"]["trip_error_pct"] / 100.0),
                                              pytest.approx(design["crossing"]["chop_error_pct"] / 100.0))
    # with A = inf, a ramp 1% longer at the strobe trims Gd 1% lower, so Crep grows by 1%
    plain = plain_cell(design, math.inf)
    chopped = copy.deepcopy(plain)
    chopped["crossing"]["chop_error_pct"] = 1.0
    assert ratios.ladder_targets(chopped).replica == pytest.approx(1.01 * ratios.ladder_targets(plain).replica,
                                                                   rel=1e-9, abs=0.0)


@pytest.mark.parametrize("section, key", [("crossing", "chop_error_pct"), ("crossing", "trip_error_pct"),
                                          ("cell", "transcapacitance_f")])
def test_a_missing_design_term_fails(design, section, key):
    broken = copy.deepcopy(design)
    del broken[section][key]
    with pytest.raises(ratios.SearchError, match=re.escape(f"missing {section}.{key}")):
        ratios.search(broken)


def test_a_garbled_crossing_term_fails(design, tmp_path, capsys):
    with open(CASES / "crossing_garbled.toml", "rb") as handle:
        garbled = tomllib.load(handle)["crossing"]
    broken = copy.deepcopy(design)
    broken["crossing"].update(garbled)
    with pytest.raises(ratios.SearchError, match="crossing.chop_error_pct must be a finite number"):
        ratios.search(broken)

    # and from the command line, in a design file
    text = ratios.DESIGN_FILE.read_text()
    # the first is the slow range's, the second the fast range's overlay
    assert text.count("\nchop_error_pct = ") == 2
    path = tmp_path / "design.toml"
    path.write_text(re.sub(r"\nchop_error_pct = .*", '\nchop_error_pct = "1.1%"', text, count=1))
    assert ratios.main(["--design", str(path)]) == 1
    assert "ratios: design: crossing.chop_error_pct must be a finite number, got '1.1%'" in capsys.readouterr().err


def test_targets_without_losses_are_the_prototype(design):
    targets = ratios.ladder_targets(plain_cell(design, math.inf))
    assert targets.c1 == pytest.approx(1.7905e-12, rel=1e-3, abs=0.0)
    assert targets.c2 / targets.c1 == pytest.approx(2.0, rel=1e-3)
    assert targets.c3 / targets.c1 == pytest.approx(1.0, rel=1e-3)
    assert targets.replica / targets.c1 == pytest.approx(0.5027, rel=1e-3)


# COUNT SEARCH

def test_search_takes_the_first_set_within_tolerance(design):
    result = ratios.search(design)
    assert all(count % 2 == 0 for count in result.counts)
    assert result.response.error_pct <= design["search"]["tolerance_pct"]

    assert result.counts[0] >= design["search"].get("min_count", 2)
    assert result.responses["fast"].error_pct <= design["search"]["tolerance_pct"]
    for count1 in range(design["search"].get("min_count", 2), result.counts[0], 2):
        counts, _, unit = ratios.count_set(count1, result.targets, design)
        worse = max(response.error_pct for response in ratios.evaluate_ranges(counts, unit, design).values())
        assert worse > design["search"]["tolerance_pct"]


# RANGES

def test_fast_range_overlays_only_its_own_keys(design):
    fast = ratios.range_design(design, "fast")
    assert fast["filter"]["cutoff_hz"] == 80e3
    assert fast["filter"]["threshold_ratio"] == design["filter"]["threshold_ratio"]
    assert fast["unit"] == design["unit"]
    assert "fast" not in fast
    assert ratios.range_design(design, "slow") is design


def test_four_times_gd_over_a_quarter_of_the_time_is_four_times_the_cutoff(design):
    # With the same cell terms in both ranges the ladder is exactly scaled in frequency
    same = copy.deepcopy(design)
    for section in ("cell", "crossing"):
        same["fast"][section] = {key: design[section][key] for key in same["fast"].get(section, {})}
    counts, unit = (26, 52, 28, 10), ratios.unit_capacitance(4.91, design)
    responses = ratios.evaluate_ranges(counts, unit, same)
    assert responses["fast"].cutoff_hz == pytest.approx(4.0 * responses["slow"].cutoff_hz, rel=1e-6)
    assert responses["fast"].passband_error_db == pytest.approx(responses["slow"].passband_error_db, abs=1e-6)

    # and twice the fast Gd with the same time moves it by a factor near two
    doubled = copy.deepcopy(same)
    doubled["fast"]["filter"]["integration_s"] = 1e-6
    moved = ratios.evaluate_ranges(counts, unit, doubled)["fast"].cutoff_hz
    assert 1.9 < moved / responses["fast"].cutoff_hz < 2.1


def test_a_fast_overlay_of_an_unknown_table_fails(design):
    broken = copy.deepcopy(design)
    broken["fast"]["wiring"] = {"c1": 1.0}
    with pytest.raises(ratios.SearchError, match=re.escape("[fast.wiring] overlays no table")):
        ratios.range_design(broken, "fast")


def test_measured_array_needs_its_mim_reference(tmp_path):
    data = tmp_path / "array.dat"
    data.write_text("c1 c2 c3 crep\n1.7e-12 3.3e-12 1.6e-12 7.3e-13\n")
    with pytest.raises(ratios.SearchError, match="mim_ref"):
        ratios.read_measured(data)


def test_mim_scale_moves_only_the_caps_outside_the_array(design):
    plain = ratios.fixed_node_capacitances(design)
    scaled = ratios.fixed_node_capacitances(design, 1.1)
    # node 3 has no MIM cap outside the array, the replica and nodes 1 and 2 do
    assert scaled[2] == pytest.approx(plain[2], rel=1e-12, abs=0.0)
    sides = list(design["cell"]["node_mim_side_um"]) + [design["cell"]["replica_mim_side_um"]]
    for index in (0, 1, 3):
        mim = ratios.unit_capacitance(sides[index], design) / 2.0
        assert mim > 100e-15
        assert scaled[index] - plain[index] == pytest.approx(0.1 * mim, rel=1e-9, abs=0.0)
