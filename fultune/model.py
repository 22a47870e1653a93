import argparse
import copy
import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fultune import measure, ratios

ROOT = Path(__file__).resolve().parent.parent
PARAMS_FILE = "model_params.json"
CODES = 64
FIRST_WEIGHT = 32
BAND_HZ = (100.0, 100.0e3)
SIM_MINUTES = 25

# Cells that $SIGNOFF_NETLIST defines, so the decks' own includes of them are dropped
NETLIST_CELLS = ("ota", "mirror", "biasgen", "comparator", "cap_array")

# Differential node capacitance that the pin capacitances leave out: half of the
# ladder's 8 fF wire load estimate a side, and about 5 fF of the mirror's drains on node 1
NODE_WIRING_F = (9.0e-15, 4.0e-15, 4.0e-15)


class ModelError(Exception):
    pass


# PARAMETER FILE

SECTIONS = {
    "string": ("vref_v", "vth_v", "vcm_v"),
    "tuning": ("vtune_v", "vtune_half_v"),
    "cell": ("vtune_v", "gd_s", "ct_f", "gain"),
    "capacitance": ("node_f", "replica_f"),
    "trim": ("integration_s", "trip_error_pct", "chop_error_pct"),
}
NOISE_KEYS = ("frequency_hz", "cell_a2_hz", "gd_s2_hz", "mirror_half_a2_hz", "mirror_full_a2_hz",
              "signal_half_a", "signal_full_a")


def _numbers(path, name, value, length=None):
    values = value if isinstance(value, list) else [value]
    if not values or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                             and math.isfinite(item) for item in values):
        raise ModelError(f"{path}: {name} must hold finite numbers, got {value!r}"[:300])
    if length is not None and len(values) != length:
        raise ModelError(f"{path}: {name} holds {len(values)} values, expected {length}")
    return values


def check_params(params, path="parameters"):
    if not isinstance(params, dict):
        raise ModelError(f"{path}: expected a JSON object at the top")
    for section, keys in SECTIONS.items():
        if not isinstance(params.get(section), dict):
            raise ModelError(f"{path}: missing section '{section}'")
        for key in keys:
            if key not in params[section]:
                raise ModelError(f"{path}: missing {section}.{key}")

    string, tuning, cell = params["string"], params["tuning"], params["cell"]
    for key in SECTIONS["string"]:
        _numbers(path, f"string.{key}", string[key])
    if not 0.0 < string["vref_v"] < string["vth_v"]:
        raise ModelError(f"{path}: Vref {string['vref_v']} V and Vth {string['vth_v']} V are not 0 < Vref < Vth")
    for key in SECTIONS["tuning"]:
        _numbers(path, f"tuning.{key}", tuning[key], CODES)
    points = len(_numbers(path, "cell.vtune_v", cell["vtune_v"]))
    if points < 2 or np.any(np.diff(cell["vtune_v"]) <= 0.0):
        raise ModelError(f"{path}: cell.vtune_v needs two or more rising values")
    for key in ("gd_s", "gain"):
        if min(_numbers(path, f"cell.{key}", cell[key], points)) <= 0.0:
            raise ModelError(f"{path}: cell.{key} must be positive")
    _numbers(path, "cell.ct_f", cell["ct_f"], points)
    if min(_numbers(path, "capacitance.node_f", params["capacitance"]["node_f"], 3)) <= 0.0 or \
            _numbers(path, "capacitance.replica_f", params["capacitance"]["replica_f"])[0] <= 0.0:
        raise ModelError(f"{path}: capacitances must be positive")
    if _numbers(path, "trim.integration_s", params["trim"]["integration_s"])[0] <= 0.0:
        raise ModelError(f"{path}: trim.integration_s must be positive")
    for key in ("trip_error_pct", "chop_error_pct"):
        _numbers(path, f"trim.{key}", params["trim"][key], 1)

    noise = params.get("noise")
    if noise is not None:
        missing = [key for key in NOISE_KEYS if key not in noise]
        if missing:
            raise ModelError(f"{path}: missing noise.{' noise.'.join(missing)}")
        count = len(_numbers(path, "noise.frequency_hz", noise["frequency_hz"]))
        for key in NOISE_KEYS[1:5]:
            if min(_numbers(path, f"noise.{key}", noise[key], count)) < 0.0:
                raise ModelError(f"{path}: noise.{key} must not be negative")
        for key in NOISE_KEYS[5:]:
            _numbers(path, f"noise.{key}", noise[key])
    return params


def load_params(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error.strerror}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    return check_params(params, path)


# GD AGAINST CODE
#
# The DAC and the tuning loop set vtune(code, half), and one cell gives Gd(vtune),
# its transcapacitance Ct(vtune) and its gain A = Gd Ro, all interpolated in the
# block simulations' tables.

def tuning_voltage(params, code, half):
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} outside 0 to {CODES - 1}")
    return params["tuning"]["vtune_half_v" if half else "vtune_v"][code]


def cell_at(params, vtune):
    cell = params["cell"]
    if not cell["vtune_v"][0] <= vtune <= cell["vtune_v"][-1]:
        raise ModelError(f"vtune {vtune:.4f} V lies outside the cell's sweep, "
                         f"{cell['vtune_v'][0]:.4f} to {cell['vtune_v'][-1]:.4f} V")
    return tuple(float(np.interp(vtune, cell["vtune_v"], cell[key])) for key in ("gd_s", "ct_f", "gain"))


def conductance(params, code, half):
    return cell_at(params, tuning_voltage(params, code, half))


# REPLICA RAMP
#
# The replica cell integrates Vref on Crep through its own output resistance A / Gd:
#   v(T) = A Vref (1 - exp(-Gd T / (A Crep)))
# The chop edge at mid-integration moves the ramp at the strobe to (1 + e_chop) v(T),
# and the comparator trips at Vth (1 + e_trip). The ramp crosses that exactly at the
# conductance of ratios.calibrated_conductance.

def ramp(gd, gain, vref, replica, time):
    return gain * vref * -math.expm1(-gd * time / (gain * replica))


def crossing_errors(params):
    return params["trim"]["trip_error_pct"] / 100.0, params["trim"]["chop_error_pct"] / 100.0


def trip_level(params):
    trip_error, _ = crossing_errors(params)
    return params["string"]["vth_v"] * (1.0 + trip_error)


def crossing_conductance(params, gain):
    threshold_ratio = params["string"]["vth_v"] / params["string"]["vref_v"]
    return ratios.calibrated_conductance(params["capacitance"]["replica_f"], gain,
                                         params["trim"]["integration_s"], threshold_ratio,
                                         *crossing_errors(params))


def ramp_at(params, code, half=0):
    """Ramp at the strobe, chop edge included."""
    gd, _, gain = conductance(params, code, half)
    _, chop_error = crossing_errors(params)
    return (1.0 + chop_error) * ramp(gd, gain, params["string"]["vref_v"], params["capacitance"]["replica_f"],
                                     params["trim"]["integration_s"])


# SAR SEARCH
#
# Six trials from 100000. A trial's bit is cleared when the ramp passes the
# trip level, since its Gd is then too high. The half step is added once done.

def search(params):
    code, trials = 0, []
    weight = FIRST_WEIGHT
    while weight >= 1:
        trial = code + weight
        level = ramp_at(params, trial)
        passed = level > trip_level(params)
        trials.append((trial, level, passed))
        if not passed:
            code = trial
        weight //= 2
    return code, trials


# LADDER

def node_capacitances(params):
    return tuple(params["capacitance"]["node_f"])


def ladder_cutoff(capacitances, gd, ct, gain, guess=20.0e3):
    try:
        return ratios.cutoff_frequency(capacitances, gd, ct, gain, guess)
    except ratios.SearchError as error:
        raise ModelError(str(error)) from None


def calibrated_cutoff(params, code, half=1):
    return ladder_cutoff(node_capacitances(params), *conductance(params, code, half))


# OUTPUT NOISE
#
# Node admittance matrix of the ladder, from the node equations in ratios.py, with
# Y = Gd + s Ct:
#   [y1  Y   0 ] [v1]   [i1]
#   [-Y  y2  Y ] [v2] = [i2]
#   [0  -Y   y3] [v3]   [i3]
# Each node carries two cells' noise currents, node 1 the mirror's too. Noise on
# the bias lines (vtune, vbn, vcm) moves every cell's Gd by the same dG, which at
# the DC node voltages v0 injects -dG K v0, K the cells' coupling below. dG is
# measured on a cell with a full-scale input; its effect on the node loss (under
# 0.1% of the noise) is left out.

def node_matrix(frequency, capacitances, gd, ct, loss):
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    c1, c2, c3 = capacitances
    admittance = gd + s * ct
    matrix = np.zeros((s.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = s * c1 + admittance + loss
    matrix[:, 0, 1] = admittance
    matrix[:, 1, 0] = -admittance
    matrix[:, 1, 1] = s * c2 + loss
    matrix[:, 1, 2] = admittance
    matrix[:, 2, 1] = -admittance
    matrix[:, 2, 2] = s * c3 + admittance + loss
    return matrix


CELL_COUPLING = np.array([[1.0, 1.0, 0.0], [-1.0, 0.0, 1.0], [0.0, -1.0, 1.0]])


def output_noise_density(params, code, scale, half=1):
    """Output noise power density in V2/Hz of the cells, the mirror and the bias lines."""
    noise = params.get("noise")
    if noise is None:
        raise ModelError("the parameter file holds no noise densities")
    vtune = tuning_voltage(params, code, half)
    gd, ct, gain = cell_at(params, vtune)
    loss = 2.0 * gd / gain
    capacitances = node_capacitances(params)
    frequency = np.array(noise["frequency_hz"])

    impedance = np.linalg.inv(node_matrix(frequency, capacitances, gd, ct, loss))
    to_output = np.abs(impedance[:, 2, :]) ** 2
    cells = 2.0 * np.array(noise["cell_a2_hz"]) * to_output.sum(axis=1)
    mirror = np.array(noise[f"mirror_{scale}_a2_hz"]) * to_output[:, 0]

    signal = np.linalg.solve(node_matrix(0.0, capacitances, gd, ct, loss)[0].real,
                             [noise[f"signal_{scale}_a"], 0.0, 0.0])
    injected = -CELL_COUPLING @ signal
    bias = np.abs(impedance[:, 2, :] @ injected) ** 2 * np.array(noise["gd_s2_hz"])
    return frequency, cells, mirror, bias


def output_noise(params, code, scale, half=1):
    """RMS output noise over the band in V, and each source's share of its power in percent."""
    frequency, *parts = output_noise_density(params, code, scale, half)
    total = np.sum(parts, axis=0)
    rms = measure.integrated_noise(frequency, np.sqrt(total), *BAND_HZ)
    shares = [100.0 * measure.integrated_noise(frequency, np.sqrt(part), *BAND_HZ) ** 2 / rms**2
              for part in parts]
    return rms, shares


# PREDICTION

def predict(params):
    code, trials = search(params)
    gd, ct, gain = conductance(params, code, 1)
    figures = [("code", code),
               ("vref_mv", params["string"]["vref_v"] * 1e3),
               ("vth_mv", params["string"]["vth_v"] * 1e3),
               ("trip_error_pct", params["trim"]["trip_error_pct"]),
               ("chop_error_pct", params["trim"]["chop_error_pct"]),
               ("gd_ns", gd * 1e9),
               ("ct_ff", ct * 1e15),
               ("gain", gain),
               ("cutoff_khz", calibrated_cutoff(params, code) / 1e3)]
    if params.get("noise"):
        for scale in ("half", "full"):
            rms, shares = output_noise(params, code, scale)
            figures.append((f"noise_{scale}_uv", rms * 1e6))
            figures += [(f"noise_{scale}_{name}_pct", share)
                        for name, share in zip(("cells", "mirror", "bias"), shares)]
    return code, trials, figures


# BLOCK SIMULATIONS

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|"
                        r"Unable to open input file|^Too (few|many) parameters|could not find a valid modelname",
                        re.M)
KIT_LIB = re.compile(r"^\.lib\s+\S*sky130\.lib\.spice", re.I)
OWN_CELL = re.compile(r"^\.include\s+\S*/spice/(" + "|".join(NETLIST_CELLS) + r")\.spice\s*$", re.I)


def signoff_file(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value or not Path(value).is_file():
        raise ModelError(f"SIGNOFF_{name} names no file; run this through signoff sim or signoff run")
    return Path(value)


def compose(deck, overrides=()):
    """The deck with the corner's header and the configured netlist in place of its own models and cells."""
    lines = Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [line for line in lines[1:]
            if not KIT_LIB.match(line) and not OWN_CELL.match(line) and line.strip().lower() != ".end"]
    return "\n".join([lines[0],
                      f'.include "{signoff_file("HEADER")}"',
                      f'.include "{signoff_file("NETLIST")}"',
                      *body,
                      *(f".param {name}={value}" for name, value in overrides),
                      ".end", ""])


def simulate(deck, folder, name, overrides=()):
    folder = Path(folder)
    run = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    run.write_text(compose(deck, overrides))
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=SIM_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{run} ran past {SIM_MINUTES} minutes") from None
    except OSError as error:
        raise ModelError(f"cannot run ngspice: {error.strerror}") from None
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise ModelError(f"{run.name} failed: {reason[:200]}; see {log}")
    return text


def tagged_rows(text, tag, width, source):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != width + 1:
                raise ModelError(f"{source}: '{line.strip()}' has {len(words) - 1} values, expected {width}")
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise ModelError(f"{source}: not a number in '{line.strip()}'") from None
    if not rows:
        raise ModelError(f"{source}: no '{tag}' line")
    return rows


def bias_block(folder):
    """Vref, Vth and vcm from the string and vtune at every code, half step off and on."""
    text = simulate(ROOT / "benches/model_bias.sp", folder, "model_bias")
    rows = tagged_rows(text, "row", 7, "model_bias.log")
    table = {(int(row[0]), int(row[1])): row for row in rows}
    missing = [(code, half) for code in range(CODES) for half in (0, 1) if (code, half) not in table]
    if missing:
        raise ModelError(f"model_bias.log: no operating point for code {missing[0][0]}, half {missing[0][1]}")
    taps = np.array([row[3:6] for row in rows])
    if np.ptp(taps[:, 0]) > 1e-3 * np.mean(taps[:, 0]):
        raise ModelError("model_bias.log: Vref moves with the code by more than 0.1%")
    vref, vth, vcm = (float(value) for value in np.mean(taps, axis=0))
    if not 0.02 < vref < vth < 0.5:
        raise ModelError(f"model_bias.log: Vref = {vref:.4f} V, Vth = {vth:.4f} V, not a working string")
    return ({"vref_v": vref, "vth_v": vth, "vcm_v": vcm},
            {"vtune_v": [table[code, 0][2] for code in range(CODES)],
             "vtune_half_v": [table[code, 1][2] for code in range(CODES)]})


def cell_block(folder, tuning, points=41):
    low = min(min(tuning["vtune_v"]), min(tuning["vtune_half_v"])) - 0.02
    high = max(max(tuning["vtune_v"]), max(tuning["vtune_half_v"])) + 0.02
    text = simulate(ROOT / "benches/model_cell.sp", folder, "model_cell",
                    [("tune_low", f"{low:.4f}"), ("tune_high", f"{high:.4f}"), ("tune_points", points)])
    rows = tagged_rows(text, "cell", 3, "model_cell.log")
    if len(rows) != points:
        raise ModelError(f"model_cell.log: {len(rows)} sweep points, expected {points}")
    transcapacitance = np.array(tagged_rows(text, "ct", 2, "model_cell.log"))
    table = np.array(rows)
    if transcapacitance.shape[0] != points or np.max(np.abs(transcapacitance[:, 0] - table[:, 0])) > 1e-4:
        raise ModelError("model_cell.log: the transcapacitance points do not follow the sweep's vtune")
    cin, cout = tagged_rows(text, "pins", 2, "model_cell.log")[0]
    return {"vtune_v": table[:, 0].tolist(), "gd_s": table[:, 1].tolist(), "ct_f": transcapacitance[:, 1].tolist(),
            "gain": table[:, 2].tolist(), "cin_f": cin, "cout_f": cout}


# The comparator bench with the real replica, chopped, on the array. Its 2 ns pass is
# the trim search's time step, so its signed trip error is the one taken.

COMPARATOR_FIGURES = ("trip_error_signed_pct", "chop_error_pct", "replica_node_ff")


def comparator_figures(text, source):
    """Signed trip error and chop error in percent, and the replica node outside the array
    in fF, from the comparator bench's output."""
    if "no crossing found" in text:
        raise ModelError(f"{source}: the comparator bench found no trip point")
    figures = []
    for name in COMPARATOR_FIGURES:
        lines = re.findall(rf"^[ \t]*{name}[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.M)
        if len(lines) != 1:
            raise ModelError(f"{source}: {len(lines)} '{name}' lines, expected one")
        try:
            value = float(lines[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is '{lines[0]}', not a number")
        figures.append(value)
    return tuple(figures)


def comparator_block(folder):
    """Crossing terms, and the replica node outside the array in F."""
    text = simulate(ROOT / "benches/comparator.sp", folder, "model_comparator")
    trip_error, chop_error, replica_node = comparator_figures(text, "model_comparator.log")
    if replica_node <= 0.0:
        raise ModelError(f"model_comparator.log: replica_node_ff is {replica_node}, not positive")
    return {"trip_error_pct": trip_error, "chop_error_pct": chop_error}, replica_node * 1e-15


def array_block(folder, design, cell, replica_node):
    """Node and replica capacitance: the configured array plus what lies outside it.

    The array's groups come from the array bench on $SIGNOFF_NETLIST. Outside it, each node
    has two cell outputs and two cell inputs a side at this corner's pin capacitances and
    the wiring estimates; the grounded MIM caps follow the cap corner by the array bench's
    reference cap, as in the ratio search. The replica node outside the array is the
    comparator bench's own .ac figure at the corner.
    """
    simulate(ROOT / "benches/array.sp", folder, "model_array")
    try:
        measured, reference, reference_side = ratios.read_measured(Path(folder) / "array.dat")
    except ratios.SearchError as error:
        raise ModelError(str(error)) from None
    corner_design = copy.deepcopy(design)
    corner_design["cell"]["node_f"] = [cell["cin_f"] + cell["cout_f"] + wiring for wiring in NODE_WIRING_F]
    mim_scale = reference / ratios.unit_capacitance(reference_side, design)
    fixed = ratios.fixed_node_capacitances(corner_design, mim_scale)
    total = [value + extra for value, extra in zip(measured[:3], fixed[:3])]
    return {"node_f": total, "replica_f": measured[3] + replica_node, "array_f": measured,
            "mim_scale": mim_scale}


def code_bits(code, half):
    return [(f"p{bit}", (code >> bit) & 1) for bit in range(6)] + [("hf", int(half))]


def split_noise(path, inside):
    """Frequency, and the output noise power from the devices inside a cell and from all others.

    The file holds every device's output noise density (wrdata all after a noise
    analysis with a summary at every point). A device's own vector is the one whose
    name is not another vector's name with a '.' or '_' part added (those are its
    sources), and the devices' powers must add up to the total.
    """
    try:
        with open(path) as stream:
            names = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if "onoise_spectrum" not in names or table.shape[1] != len(names) or table.shape[0] < 2:
        raise ModelError(f"{path}: no noise table with onoise_spectrum")
    column = {name: index for index, name in enumerate(names)}
    vectors = {name for name in names if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = [name for name in vectors
               if name.rsplit(".", 1)[0] not in vectors and name.rsplit("_", 1)[0] not in vectors]
    if not any(inside in name for name in devices):
        raise ModelError(f"{path}: no device of {inside.strip('.')}")
    power = {name: table[:, column[name]] ** 2 for name in devices}
    within = sum(value for name, value in power.items() if inside in name)
    outside = sum((value for name, value in power.items() if inside not in name), np.zeros(table.shape[0]))
    total = table[:, column["onoise_spectrum"]] ** 2
    if np.max(np.abs(within + outside - total)) > 0.01 * np.max(total):
        raise ModelError(f"{path}: the devices' noise does not add up to the total")
    return table[:, 0], within, outside


def noise_block(folder, params, code, half=1, termination=2.0e6, node_resistor=1.0e6):
    """Cell, mirror and bias-line noise densities at the given code, in current into a node or S2/Hz."""
    text = simulate(ROOT / "benches/model_noise.sp", folder, "model_noise",
                    code_bits(code, half) + [("rterm", termination), ("rnode", node_resistor)])
    vtune, half_signal, cell_input = tagged_rows(text, "operating", 3, "model_noise.log")[0]
    full_signal = tagged_rows(text, "full", 1, "model_noise.log")[0][0]
    if cell_input <= 0.0:
        raise ModelError(f"model_noise.log: the full-scale cell's input is {cell_input} V")
    gd, _, gain = cell_at(params, vtune)
    across = 1.0 / (1.0 / termination + gd / gain)

    def density(name):
        try:
            return measure.read_columns(Path(folder) / name, "frequency", None)
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None

    frequency, cell_own, cell_outside = split_noise(Path(folder) / "model_noise_cell.dat", ".xcell.")
    signal_frequency, _, signal_outside = split_noise(Path(folder) / "model_noise_signal.dat", ".xsig.")
    spectra = [density(name)[1] for name in ("model_noise_mirror_half.dat", "model_noise_mirror_full.dat")]
    if any(len(spectrum) != len(frequency) for spectrum in [signal_frequency, *spectra]):
        raise ModelError("model_noise: the noise analyses have different frequency grids")
    mirror_half, mirror_full = spectra
    # outside noise at full-scale input, less that at no input
    gd_noise = np.maximum(signal_outside - cell_outside, 0.0) / (across * cell_input) ** 2
    return {"frequency_hz": frequency.tolist(),
            "cell_a2_hz": ((cell_own + cell_outside) / across**2).tolist(),
            "gd_s2_hz": gd_noise.tolist(),
            "cell_input_v": cell_input,
            "mirror_half_a2_hz": ((mirror_half / (2.0 * node_resistor)) ** 2).tolist(),
            "mirror_full_a2_hz": ((mirror_full / (2.0 * node_resistor)) ** 2).tolist(),
            "signal_half_a": half_signal / (2.0 * node_resistor),
            "signal_full_a": full_signal / (2.0 * node_resistor),
            "vtune_v": vtune, "code": code, "half": half}


def corner_label():
    return {name: os.environ.get(f"SIGNOFF_{name.upper()}", "") for name in ("corner", "process", "temp", "vdd")}


def blocks(folder, design):
    # The comparator deck is the longest and needs nothing from the others
    with ThreadPoolExecutor(max_workers=1) as pool:
        comparator = pool.submit(comparator_block, folder)
        string, tuning = bias_block(folder)
        cell = cell_block(folder, tuning)
        crossing, replica_node = comparator.result()
    params = {"corner": corner_label(), "string": string, "tuning": tuning, "cell": cell,
              "capacitance": array_block(folder, design, cell, replica_node),
              "trim": {"integration_s": design["filter"]["integration_s"], **crossing}}
    check_params(params)
    code, _ = search(params)
    params["noise"] = noise_block(folder, params, code)
    check_params(params)
    (Path(folder) / PARAMS_FILE).write_text(json.dumps(params, indent=1) + "\n")
    return params


# TRANSISTOR REFERENCE

def chain(folder):
    """Code, cutoff and noise of the channel on transistors after its own trim search."""
    text = simulate(ROOT / "benches/model_chain.sp", folder, "model_chain")
    codes = re.findall(r"^code = (\d+)\s*$", text, re.M)
    if len(codes) != 1:
        raise ModelError(f"model_chain.log: found {len(codes)} final codes, expected one")
    try:
        frequency, gain_db = measure.read_columns(Path(folder) / "model_ac.dat", "frequency", None)
        found = measure.cutoff(frequency, gain_db)
        noise = []
        for scale in ("half", "full"):
            frequency, density = measure.read_columns(Path(folder) / f"model_noise_{scale}.dat", "frequency", None)
            noise.append(measure.integrated_noise(frequency, density, *BAND_HZ))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return int(codes[0]), found, noise


# COMMAND LINE

def print_figures(figures, prefix=""):
    for name, value in figures:
        print(f"{prefix}{name} = {value:.6g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise ModelError("SIGNOFF_DIR names no folder; run this through signoff sim or signoff run")
    return Path(folder)


def command_params(arguments):
    params = blocks(run_folder(), ratios.load_design(arguments.design))
    print_figures(predict(params)[2])


def command_bench(arguments):
    folder = run_folder()
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(chain, folder)
        params = blocks(folder, ratios.load_design(arguments.design))
        code, _, figures = predict(params)
        simulated_code, simulated_cutoff, simulated_noise = transistors.result()
    model_cutoff = calibrated_cutoff(params, code)
    print_figures(figures, "model_")
    print_figures([("sim_code", simulated_code),
                   ("sim_cutoff_khz", simulated_cutoff / 1e3),
                   ("sim_noise_half_uv", simulated_noise[0] * 1e6),
                   ("sim_noise_full_uv", simulated_noise[1] * 1e6),
                   ("code_difference", code - simulated_code),
                   ("cutoff_error_pct", abs(model_cutoff / simulated_cutoff - 1.0) * 100.0)])


def command_predict(arguments):
    params = load_params(arguments.params)
    code, trials, figures = predict(params)
    for trial, level, passed in trials:
        print(f"trial {trial}: ramp {level * 1e3:.2f} mV, {'passed' if passed else 'below'}")
    print_figures(figures)


def command_curve(arguments):
    params = load_params(arguments.params)
    rows = []
    for code in range(CODES):
        for half in (0, 1):
            cell = conductance(params, code, half)
            rows.append((code, half, f"{cell[0]:.6e}", f"{ladder_cutoff(node_capacitances(params), *cell):.2f}"))
    write_csv(arguments.csv, ("code", "half", "gd_s", "cutoff_hz"), rows)


def command_sweep(arguments):
    rows = []
    for path in sorted(Path(arguments.folder).rglob(PARAMS_FILE)):
        params = load_params(path)
        label = params.get("corner", {})
        code, _ = search(params)
        try:
            row = (label["process"], float(label["temp"]), float(label["vdd"]))
        except (KeyError, ValueError):
            raise ModelError(f"{path}: the corner's process, temp and vdd are not recorded") from None
        rows.append(row + (code, calibrated_cutoff(params, code)))
    if not rows:
        raise ModelError(f"no {PARAMS_FILE} under {arguments.folder}")
    order = {"tt": 0, "ss": 1, "ff": 2}
    rows.sort(key=lambda row: (order.get(row[0], 9), row[0], row[1], row[2]))
    write_csv(arguments.csv, ("process", "temp_c", "vdd_v", "code", "cutoff_hz"),
              [(process, f"{temp:g}", f"{vdd:g}", code, f"{cutoff:.2f}") for process, temp, vdd, code, cutoff in rows])
    for process, temp, vdd, code, cutoff in rows:
        print(f"{process} {temp:g} C {vdd:g} V: code {code}, cutoff {cutoff / 1e3:.3f} kHz")


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(rows)


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m fultune.model",
                                  description="Model of the trim and the calibrated ladder.")
    top.add_argument("--design", type=Path, default=ratios.DESIGN_FILE)
    commands = top.add_subparsers(dest="command", required=True)
    commands.add_parser("params", help="block simulations at the corner in $SIGNOFF_DIR, then the prediction")
    commands.add_parser("bench", help="block simulations, prediction, and the channel on transistors")
    predict_command = commands.add_parser("predict", help="prediction from a parameter file")
    predict_command.add_argument("params", type=Path)
    curve = commands.add_parser("curve", help="cutoff at every code from a parameter file")
    curve.add_argument("params", type=Path)
    curve.add_argument("--csv", type=Path, required=True)
    sweep = commands.add_parser("sweep", help="code and cutoff of every parameter file under a folder")
    sweep.add_argument("folder", type=Path)
    sweep.add_argument("--csv", type=Path, required=True)
    arguments = top.parse_args(argv)

    action = {"params": command_params, "bench": command_bench, "predict": command_predict,
              "curve": command_curve, "sweep": command_sweep}[arguments.command]
    try:
        action(arguments)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
