import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DESIGN_FILE = Path(__file__).with_name("design.toml")
HALF_POWER = 1.0 / math.sqrt(2.0)
RANGES = ("slow", "fast")


class SearchError(Exception):
    pass


def load_design(path=DESIGN_FILE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def design_number(design, section, key):
    try:
        value = design[section][key]
    except KeyError:
        raise SearchError(f"design: missing {section}.{key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"design: {section}.{key} must be a finite number, got {value!r}")
    return float(value)


def range_design(design, name):
    """The design as seen in one range: the slow range is the file itself, and the fast
    range overlays the file's [fast] tables (filter, cell, crossing) key by key."""
    if name == "slow":
        return design
    overlay = design.get(name)
    if not isinstance(overlay, dict):
        raise SearchError(f"design: missing [{name}]")
    merged = {section: dict(values) if isinstance(values, dict) else values
              for section, values in design.items() if section not in RANGES}
    for section, values in overlay.items():
        if not isinstance(values, dict) or section not in merged:
            raise SearchError(f"design: [{name}.{section}] overlays no table")
        merged[section].update(values)
    return merged


def crossing_errors(design):
    """Trip error and chop term of the replica's crossing, as fractions."""
    return (design_number(design, "crossing", "trip_error_pct") / 100.0,
            design_number(design, "crossing", "chop_error_pct") / 100.0)


# SINGLE RATIO
#
# As in section I.1 of C. F. T. Soares, "Methods to improve the design and layout of analog
# filters in CMOS integrated circuits" (in Portuguese), D.Sc. thesis, COPPE,
# Federal University of Rio de Janeiro, 2009.

def best_ratio(ratio, tolerance, max_denominator=10000):
    """First denominator, counting up, whose nearest numerator is within the relative tolerance."""
    for denominator in range(1, max_denominator + 1):
        numerator = round(ratio * denominator)
        error = abs(numerator / denominator - ratio) / abs(ratio)
        if error <= tolerance:
            return numerator, denominator, error
    raise SearchError(f"no ratio within {tolerance:g} of {ratio:g} up to {max_denominator}")


# LADDER MODEL
#
# Doubly terminated third-order ladder with unit terminations, after section IV.1
# of the same thesis with a Butterworth in place of its Chebyshev. Every resistor
# and the inductor's gyrator are equal cells of transadmittance Y = G + s Ct, where
# Ct is the cell's transcapacitance (its output current leads the input voltage).
# The node voltages v1, v2 and v3 are differential, the capacitances floating, and
# each node carries two cell outputs, a conductance g = 2 G / A:
#   s C1 v1 = i_in - Y v1 - Y v2 - g v1
#   s C2 v2 = Y v1 - Y v3 - g v2
#   s C3 v3 = Y v2 - Y v3 - g v3
# With y1 = s C1 + Y + g, y2 = s C2 + g and y3 = s C3 + Y + g,
#   v3 / i_in = Y^2 / (y1 (y2 y3 + Y^2) + Y^2 y3)

def transimpedance(frequency, capacitances, conductance, transcapacitance, gain):
    c1, c2, c3 = capacitances
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = conductance + s * transcapacitance
    loss = 2.0 * conductance / gain
    y1 = s * c1 + admittance + loss
    y2 = s * c2 + loss
    y3 = s * c3 + admittance + loss
    return admittance**2 / (y1 * (y2 * y3 + admittance**2) + admittance**2 * y3)


def relative_magnitude(frequency, capacitances, conductance, transcapacitance, gain):
    cell = (conductance, transcapacitance, gain)
    return np.abs(transimpedance(frequency, capacitances, *cell)) / abs(transimpedance(0.0, capacitances, *cell))


def cutoff_frequency(capacitances, conductance, transcapacitance, gain, guess):
    cell = (conductance, transcapacitance, gain)
    frequency = np.geomspace(guess / 100.0, guess * 100.0, 801)
    below = np.nonzero(relative_magnitude(frequency, capacitances, *cell) < HALF_POWER)[0]
    if below.size == 0 or below[0] == 0:
        raise SearchError(f"no -3 dB point within a factor of 100 of {guess:g} Hz")

    low, high = math.log(frequency[below[0] - 1]), math.log(frequency[below[0]])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if relative_magnitude(math.exp(middle), capacitances, *cell) < HALF_POWER:
            high = middle
        else:
            low = middle
    return math.exp(0.5 * (low + high))


def passband_deviation_db(capacitances, conductance, transcapacitance, gain, cutoff):
    frequency = np.geomspace(cutoff / 100.0, cutoff, 400)
    response = 20.0 * np.log10(relative_magnitude(frequency, capacitances, conductance, transcapacitance, gain))
    butterworth = -10.0 * np.log10(1.0 + (frequency / cutoff) ** 6)
    return float(np.max(np.abs(response - butterworth)))


# REPLICA TRIM
#
# The replica cell charges Crep from Vref through its own output resistance A / G,
#   v(T) = A Vref (1 - exp(-G T / (A Crep)))
# The chop edge at mid-integration scales the ramp at the strobe by 1 + e_chop, and
# the comparator trips at Vth (1 + e_trip), so the trim stops where
#   (1 + e_chop) v(T) = (1 + e_trip) Vth
# With r = (Vth / Vref) (1 + e_trip) / (1 + e_chop) that gives
#   G = -(A Crep / T) ln(1 - r / A)

def calibrated_conductance(replica_capacitance, gain, integration_time, threshold_ratio, trip_error, chop_error):
    ratio = threshold_ratio * (1.0 + trip_error) / (1.0 + chop_error)
    if math.isinf(gain):
        return ratio * replica_capacitance / integration_time
    return -(gain * replica_capacitance / integration_time) * math.log1p(-ratio / gain)


def replica_for_conductance(conductance, gain, integration_time, threshold_ratio, trip_error, chop_error):
    return conductance / calibrated_conductance(1.0, gain, integration_time, threshold_ratio,
                                                trip_error, chop_error)


# RESPONSE ERROR

@dataclass
class Response:
    cutoff_hz: float
    cutoff_error_pct: float
    passband_error_db: float
    passband_error_pct: float

    @property
    def error_pct(self):
        return max(self.cutoff_error_pct, self.passband_error_pct)


def response_error(capacitances, replica_capacitance, design):
    """Cutoff and passband of the ladder after the trim, against a Butterworth at that cutoff."""
    nominal = design["filter"]["cutoff_hz"]
    gain = design["cell"]["gain"]
    transcapacitance = design_number(design, "cell", "transcapacitance_f")
    conductance = calibrated_conductance(replica_capacitance, gain, design["filter"]["integration_s"],
                                         design["filter"]["threshold_ratio"], *crossing_errors(design))
    cutoff = cutoff_frequency(capacitances, conductance, transcapacitance, gain, nominal)
    deviation = passband_deviation_db(capacitances, conductance, transcapacitance, gain, cutoff)
    return Response(cutoff_hz=cutoff,
                    cutoff_error_pct=abs(cutoff / nominal - 1.0) * 100.0,
                    passband_error_db=deviation,
                    passband_error_pct=(10.0 ** (deviation / 20.0) - 1.0) * 100.0)


# LADDER TARGETS
#
# The 1:2:1 prototype is exact only for A = inf and Ct = 0. For a finite A the node
# losses flatten the passband edge by about 0.11 dB at A = 60, more than the whole
# 1% allowance, so the ratios C2/C1 and C3/C1 are refitted for the least passband
# deviation at the design's A and Ct. Crep then follows from the trim equation.

@dataclass
class Targets:
    c1: float
    c2: float
    c3: float
    replica: float
    deviation_db: float


def ladder_targets(design):
    conductance = design["filter"]["gd_s"]
    nominal = design["filter"]["cutoff_hz"]
    cell = (conductance, design_number(design, "cell", "transcapacitance_f"), design["cell"]["gain"])
    c1 = conductance / (2.0 * math.pi * nominal)

    def deviation(shape):
        capacitances = (c1, c1 * shape[0], c1 * shape[1])
        cutoff = cutoff_frequency(capacitances, *cell, nominal)
        return passband_deviation_db(capacitances, *cell, cutoff)

    # Nelder-Mead from C2/C1 = 2 and C3/C1 = 1 on a simplex of 0.05 steps, for exactly
    # fit_iterations steps: no tolerance ends it early
    # scipy only here: the drawing imports this module under the EDA Python, which has no scipy
    from scipy.optimize import minimize

    start = np.array((2.0, 1.0))
    simplex = np.array([start, start + (0.05, 0.0), start + (0.0, 0.05)])
    fit = minimize(deviation, start, method="Nelder-Mead",
                   options={"initial_simplex": simplex, "maxiter": design["search"]["fit_iterations"],
                            "maxfev": 100 * design["search"]["fit_iterations"], "xatol": 0.0, "fatol": 0.0})
    shape, residual = fit.x, fit.fun
    capacitances = np.array((1.0, shape[0], shape[1])) * c1
    # Ct stays put while the nodes scale, so the scaling is repeated
    for _ in range(3):
        capacitances *= cutoff_frequency(capacitances, *cell, nominal) / nominal
    replica = replica_for_conductance(conductance, design["cell"]["gain"], design["filter"]["integration_s"],
                                      design["filter"]["threshold_ratio"], *crossing_errors(design))
    return Targets(*(float(value) for value in capacitances), replica, float(residual))


# COUNT SEARCH

def unit_capacitance(side, design):
    unit = design["unit"]
    return unit["area_f_per_um2"] * side**2 + unit["perimeter_f_per_um"] * 4.0 * side


def unit_side(capacitance, design):
    area = design["unit"]["area_f_per_um2"]
    perimeter = 4.0 * design["unit"]["perimeter_f_per_um"]
    side = (-perimeter + math.sqrt(perimeter**2 + 4.0 * area * capacitance)) / (2.0 * area)
    grid = design["unit"]["grid_um"]
    return round(side / grid) * grid


def nearest_even(value):
    return max(2, 2 * round(value / 2.0))


def fixed_node_capacitances(design, mim_scale=1.0):
    """Differential capacitance of nodes 1 to 3 and the replica outside the array.

    The grounded MIM caps outside the array (node 1 and 2 compensation, the replica's)
    follow the kit's cap corner with the array, so they are scaled by mim_scale, the
    ratio of a MIM cap's value at the corner to its typical value. Each grounded cap
    on both sides of a node adds half its value across the node.
    """
    cell = design["cell"]
    load = design["filter"]["load_pin_f"] / 2.0
    sides = list(cell["node_mim_side_um"]) + [cell["replica_mim_side_um"]]
    mim = [mim_scale * unit_capacitance(side, design) / 2.0 if side > 0.0 else 0.0 for side in sides]
    devices = list(cell["node_f"]) + [cell["replica_node_f"]]
    devices[2] += load
    return tuple(device + grounded for device, grounded in zip(devices, mim))


# The array's own wiring, buses included, is counted per unit of each group,
# because the buses grow with the array and so with the counts.

def unit_wiring(design):
    """Wiring across the pair per unit of C1, C2, C3 and Crep, one value for all or one each."""
    wiring = design["array"].get("wiring_f", 0.0)
    return list(wiring) if isinstance(wiring, list) else [wiring] * 4


@dataclass
class CountSet:
    counts: tuple
    side_um: float
    unit_f: float
    responses: dict
    targets: Targets

    @property
    def units(self):
        return sum(self.counts)

    @property
    def response(self):
        return self.responses["slow"]

    @property
    def error_pct(self):
        return max(response.error_pct for response in self.responses.values())


def evaluate_counts(counts, unit, design):
    fixed = fixed_node_capacitances(design)
    capacitances = [count * (unit + wiring) + extra
                    for count, wiring, extra in zip(counts, unit_wiring(design), fixed)]
    return response_error(capacitances[:3], capacitances[3], design)


def evaluate_ranges(counts, unit, design):
    """Response of the same counts in each range, with each range's own cell and crossing terms."""
    return {name: evaluate_counts(counts, unit, range_design(design, name)) for name in RANGES}


def count_set(count1, targets, design):
    """Unit from the C1 count, and the nearest even counts of C2, C3 and Crep for that unit."""
    fixed = fixed_node_capacitances(design)
    wiring = unit_wiring(design)
    side = unit_side((targets.c1 - fixed[0]) / count1 - wiring[0], design)
    unit = unit_capacitance(side, design)
    counts = (count1,) + tuple(nearest_even((target - extra) / (unit + per_unit))
                               for target, extra, per_unit
                               in zip((targets.c2, targets.c3, targets.replica), fixed[1:], wiring[1:]))
    return counts, side, unit


def search(design):
    """Fewest units, counting C1 up by two, whose response error is within the tolerance in both ranges.

    The targets come from the slow range, and every set is judged in both.
    """
    targets = ladder_targets(design)
    tolerance = design["search"]["tolerance_pct"]
    for count1 in range(design["search"].get("min_count", 2), design["search"]["max_count"] + 1, 2):
        counts, side, unit = count_set(count1, targets, design)
        found = CountSet(counts, side, unit, evaluate_ranges(counts, unit, design), targets)
        if found.error_pct <= tolerance:
            return found
    raise SearchError(f"no count set within {tolerance}% up to C1 = {design['search']['max_count']}")


# DRAWN ARRAY
#
# The array bench writes each group's differential capacitance as the ladder
# sees it, wiring included, so only the nodes' own capacitance is added here.

GROUPS = ("c1", "c2", "c3", "crep")


def read_measured(path):
    """Group capacitances and the MIM reference's value and side from the array bench."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SearchError(f"{path} holds no data line")
    header, values = lines[0], lines[1]
    if len(values) != len(header):
        raise SearchError(f"{path}: {len(values)} fields under {len(header)} names")
    names = GROUPS + ("mim_ref", "mim_ref_side")
    missing = [name for name in names if name not in header]
    if missing:
        raise SearchError(f"{path}: missing column {' '.join(missing)}")
    try:
        measured = [float(values[header.index(name)]) for name in names]
    except ValueError:
        raise SearchError(f"{path}: not a number in '{' '.join(values)}'") from None
    if not all(math.isfinite(value) and value > 0.0 for value in measured):
        raise SearchError(f"{path}: capacitances must be positive, got {measured}")
    return measured[:4], measured[4], measured[5]


def measured_response(measured, design, mim_scale=1.0):
    capacitances = [value + extra for value, extra in zip(measured, fixed_node_capacitances(design, mim_scale))]
    return response_error(capacitances[:3], capacitances[3], design)


def print_response(response, suffix=""):
    print(f"cutoff_error{suffix}_pct = {response.cutoff_error_pct:.3f}")
    print(f"passband_error{suffix}_db = {response.passband_error_db:.4f}")
    print(f"response_error{suffix}_pct = {response.error_pct:.3f}")


def report_measured(path, design):
    if not Path(path).is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    measured, reference, reference_side = read_measured(path)
    # The MIM caps outside the array move with the kit's cap corner as the array does
    mim_scale = reference / unit_capacitance(reference_side, design)
    for name, value in zip(GROUPS, measured):
        print(f"{name}_ff = {value * 1e15:.2f}")
    print(f"mim_scale = {mim_scale:.4f}")
    print_response(measured_response(measured, design, mim_scale))
    print_response(measured_response(measured, range_design(design, "fast"), mim_scale), "_fast")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fultune.ratios",
                                     description="Unit-capacitor counts of the ladder and the replica.")
    parser.add_argument("--design", type=Path, default=DESIGN_FILE)
    parser.add_argument("--measured", type=Path, metavar="FILE",
                        help="response of the drawn array from the array bench's data, "
                             "relative to $SIGNOFF_DIR if set")
    arguments = parser.parse_args(argv)
    design = load_design(arguments.design)

    if arguments.measured:
        try:
            report_measured(arguments.measured, design)
        except (OSError, SearchError) as error:
            print(f"ratios: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        result = search(design)
    except SearchError as error:
        print(f"ratios: {error}", file=sys.stderr)
        return 1

    targets = (result.targets.c1, result.targets.c2, result.targets.c3, result.targets.replica)
    print(f"gain = {design['cell']['gain']:g}")
    for name, target in zip(("c1", "c2", "c3", "crep"), targets):
        print(f"target_{name}_pf = {target * 1e12:.4f}")
    for name, count in zip(("c1", "c2", "c3", "crep"), result.counts):
        print(f"count_{name} = {count}")
    print(f"units = {result.units}")
    print(f"unit_side_um = {result.side_um:.2f}")
    print(f"unit_ff = {result.unit_f * 1e15:.2f}")
    for name, suffix in (("slow", ""), ("fast", "_fast")):
        response = result.responses[name]
        print(f"cutoff{suffix}_khz = {response.cutoff_hz / 1e3:.4f}")
        print(f"passband_error{suffix}_pct = {response.passband_error_pct:.3f}")
        print_response(response, suffix)
    if result.side_um < design["unit"]["min_side_um"]:
        print(f"note: the unit side is below the {design['unit']['min_side_um']:g} um minimum")
    return 0


if __name__ == "__main__":
    sys.exit(main())
