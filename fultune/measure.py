#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

DESIGN_FILE = Path(__file__).with_name("design.toml")
HALF_POWER_DB = 10.0 * math.log10(0.5)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
LABEL = re.compile(r"^\w+$")


class MeasureError(Exception):
    pass


# READING WRDATA FILES

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def read_table(path):
    """Header names and rows of numbers, as ngspice wrdata writes them with wr_vecnames."""
    lines = [line for line in read_lines(path) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two data lines")
    return header, np.array(rows)


def read_columns(path, scale, column):
    """The scale column, which must come first, and one value column by name or the second."""
    header, data = read_table(path)
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is '{header[0]}', expected '{scale}'")
    if column is None:
        if len(header) < 2:
            raise MeasureError(f"{path}: missing column, only '{header[0]}'")
        index = 1
    else:
        if column not in header:
            raise MeasureError(f"{path}: missing column '{column}' (has {' '.join(header)})")
        index = header.index(column)
    if header.count(header[index]) > 1:
        raise MeasureError(f"{path}: column '{header[index]}' appears twice (complex data?)")

    x, y = data[:, 0], data[:, index]
    if np.any(np.diff(x) <= 0.0):
        raise MeasureError(f"{path}: '{scale}' does not increase")
    return x, y


# FIGURES

def cutoff(frequency, gain_db):
    """Half-power point against the first (lowest-frequency) point, interpolated in log f."""
    relative = gain_db - gain_db[0]
    below = np.nonzero(relative < HALF_POWER_DB)[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below its low-frequency gain")
    k = below[0]
    fraction = (relative[k - 1] - HALF_POWER_DB) / (relative[k - 1] - relative[k])
    low, high = math.log(frequency[k - 1]), math.log(frequency[k])
    return math.exp(low + fraction * (high - low))


def passband_error_db(frequency, gain_db, cutoff_hz):
    """Largest deviation from a third-order Butterworth at cutoff_hz, up to cutoff_hz."""
    inside = frequency <= cutoff_hz
    response = gain_db[inside] - gain_db[0]
    butterworth = -10.0 * np.log10(1.0 + (frequency[inside] / cutoff_hz) ** 6)
    return float(np.max(np.abs(response - butterworth)))


def harmonic_distortion(time, value, fundamental, periods=None, samples=512, harmonics=9):
    """THD of harmonics 2 to 9 in dB and the fundamental's peak, over the last whole periods."""
    record = (time[-1] - time[0]) * fundamental
    if periods is None:
        periods = math.floor(record + 1e-9)
    if periods < 1 or periods > record + 1e-9:
        raise MeasureError(f"the record holds {record:.3f} periods, {periods} asked")

    # Resample, since ngspice's time steps are uneven
    count = periods * samples
    start = time[-1] - periods / fundamental
    uniform = np.interp(start + np.arange(count) / (samples * fundamental), time, value)
    spectrum = 2.0 * np.abs(np.fft.rfft(uniform)) / count
    amplitude = spectrum[periods]
    if amplitude <= 0.0:
        raise MeasureError("no signal at the fundamental")
    distortion = math.sqrt(sum(spectrum[h * periods] ** 2 for h in range(2, harmonics + 1)))
    return 20.0 * math.log10(max(distortion / amplitude, 1e-15)), amplitude


def integrated_noise(frequency, density, low, high):
    """RMS of a V/sqrt(Hz) density from low to high, by the trapezoid rule on the power."""
    if frequency[0] > low * (1.0 + 1e-9) or frequency[-1] < high * (1.0 - 1e-9):
        raise MeasureError(f"the data span {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {low:g} to {high:g} Hz")
    if np.any(density < 0.0):
        raise MeasureError("negative noise density")
    power = density**2
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    edges = np.interp(np.log([low, high]), np.log(frequency), power)
    values = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return math.sqrt(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))


def final_value(time, value, fraction=0.02):
    """Time average over the last fraction of the record."""
    start = time[-1] - fraction * (time[-1] - time[0])
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside]))
    area = np.sum(0.5 * (window_value[1:] + window_value[:-1]) * np.diff(window_time))
    return float(area / (time[-1] - start))


def settle_time(time, value, band, start=None, percent=1.0, origin=0.0):
    """First time from origin after which the signal stays within the band around its final value.

    band "step" is percent of |final - start|, band "final" is percent of |final|.
    """
    final = final_value(time, value)
    if band == "step":
        if start is None:
            raise MeasureError("band 'step' needs the start value")
        half_width = percent / 100.0 * abs(final - start)
    elif band == "final":
        half_width = percent / 100.0 * abs(final)
    else:
        raise MeasureError(f"unknown band '{band}'")
    if half_width <= 0.0:
        raise MeasureError("the settling band has zero width")

    after = time >= origin
    time, value = time[after], value[after]
    outside = np.nonzero(np.abs(value - final) > half_width)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == len(time) - 1:
        raise MeasureError("the signal ends outside the settling band")
    edge = final + math.copysign(half_width, value[k] - final)
    fraction = (value[k] - edge) / (value[k] - value[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k]) - origin


def worst(values, kind):
    """Largest of errors (kind "max") or smallest of margins (kind "min")."""
    if not values:
        raise MeasureError("no values to pick from")
    if kind == "max":
        return max(values)
    if kind == "min":
        return min(values)
    raise MeasureError(f"unknown kind '{kind}'")


def read_figures(path, prefix):
    """Values of every "NAME = number" line in a log whose name starts with prefix."""
    lines = read_lines(path)
    values = []
    for number, line in enumerate(lines, start=1):
        match = FIGURE.match(line)
        if not match or not match.group(1).startswith(prefix):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        values.append(value)
    if not values:
        raise MeasureError(f"{path}: no figure named {prefix}*")
    return values


def group_of(name, groups):
    """The group with the longest instance path prefix that name starts with, or None."""
    best, length = None, -1
    for group, prefixes in groups.items():
        for prefix in prefixes:
            if name.startswith(prefix) and len(prefix) > length:
                best, length = group, len(prefix)
    return best


def noise_shares(path, groups):
    """Percent of the integrated output noise power from each group of instance path prefixes.

    The file is ngspice's noise summary printed as NAME = VALUE lines. Each device has one
    total, onoise_total.m.PATH.MODEL for a MOS or onoise_total_r.PATH for a resistor, and
    its components carry a further suffix, which are skipped. A device goes to the group
    with the longest matching prefix.
    """
    lines = read_lines(path)
    values = {}
    for number, line in enumerate(lines, start=1):
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a NAME = VALUE line: '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value) or value < 0.0:
            raise MeasureError(f"{path}:{number}: not a noise voltage in '{line.strip()}'")
        if match.group(1).startswith("onoise_total"):
            values[match.group(1)] = value
    total = values.pop("onoise_total", None)
    if not total:
        raise MeasureError(f"{path}: no onoise_total")

    def is_component(name):
        return any(name.startswith(other) and name[len(other)] in "._"
                   for other in values if len(other) < len(name))

    power = {name: 0.0 for name in groups}
    found = {name: 0 for name in groups}
    for name, value in values.items():
        if is_component(name):
            continue
        instance = name[len("onoise_total") + 1:]
        instance = instance.split(".", 1)[1] if "." in instance else instance
        best = group_of(instance, groups)
        if best is not None:
            power[best] += value**2
            found[best] += 1
    for group, count in found.items():
        if count == 0:
            raise MeasureError(f"{path}: no device under {' '.join(groups[group])}")
    return [(group, 100.0 * share / total**2) for group, share in power.items()]


OFFSET_LINE = re.compile(r"^offset\s+(\w+)\s+([\w.]+)\s+(\S+)\s+(\S+)\s*$")


def offset_shares(path, groups):
    """One sigma of a cell's common-mode offset from each group of devices, in mV, by node.

    The file is the cm offset deck's log. Each "offset NODE DEVICE SLOPE SIGMA" line gives
    the millivolts the node's common mode moves per millivolt of the device's threshold
    (or per percent of its poly body) and the device's own sigma in the same unit. The
    devices are independent, so shares and totals add as squares. A device goes to the
    group with the longest matching name prefix, and every device must have a group. A
    node's figures name only the groups that it has devices in.
    """
    lines = read_lines(path)
    power = {}
    for number, line in enumerate(lines, start=1):
        if not line.startswith("offset"):
            continue
        match = OFFSET_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not an offset line: '{line.strip()}'")
        node, device = match.group(1), match.group(2)
        try:
            slope, sigma = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not (math.isfinite(slope) and math.isfinite(sigma)) or sigma <= 0.0:
            raise MeasureError(f"{path}:{number}: not a slope and a sigma in '{line.strip()}'")
        best = group_of(device, groups)
        if best is None:
            raise MeasureError(f"{path}:{number}: device {device} is in no group")
        shares = power.setdefault(node, {})
        shares[best] = shares.get(best, 0.0) + (slope * sigma) ** 2
    if not power:
        raise MeasureError(f"{path}: no offset lines")
    figures = []
    for node, shares in power.items():
        figures += [(f"cm_{node}_{group}_mv", math.sqrt(shares[group])) for group in groups if group in shares]
        figures.append((f"cm_{node}_total_mv", math.sqrt(sum(shares.values()))))
    return figures


def phase_margin(frequency, magnitude, degrees):
    """Phase margin in degrees and crossover in Hz of a loop gain, at its first unity crossing."""
    if magnitude[0] <= 1.0:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.3g}, not above unity")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below unity")
    k = below[0]
    low, high = math.log(magnitude[k - 1]), math.log(magnitude[k])
    fraction = low / (low - high)
    crossover = math.exp(math.log(frequency[k - 1])
                         + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase = degrees[k - 1] + fraction * (degrees[k] - degrees[k - 1])
    margin = 180.0 + phase - 360.0 * math.floor((180.0 + phase) / 360.0)
    return margin, crossover


def butterworth_step(x):
    """Unit step response of the third-order Butterworth low-pass at x = wc t."""
    x = np.maximum(x, 0.0)
    return 1.0 - np.exp(-x) - 2.0 / math.sqrt(3.0) * np.exp(-x / 2.0) * np.sin(math.sqrt(3.0) / 2.0 * x)


def step_cutoff(time, value, start, before, after, span, nominal=None):
    """Cutoff in Hz of the Butterworth whose step response fits value over span after start.

    before and after are the settled levels, so the fit has the cutoff alone to find.
    """
    inside = (time >= start) & (time <= start + span)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few points after the step to fit a cutoff")
    if before == after:
        raise MeasureError("the step has zero height")
    x, y = time[inside] - start, (value[inside] - before) / (after - before)

    def misfit(frequency):
        return float(np.sum((butterworth_step(2.0 * math.pi * frequency * x) - y) ** 2))

    # Golden-section search over a factor of four either side of the nominal cutoff
    nominal = nominal or nominal_cutoff()
    low, high = math.log(nominal / 4.0), math.log(nominal * 4.0)
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(math.exp(left)) < misfit(math.exp(right)):
            high = right
        else:
            low = left
    found = math.exp(0.5 * (low + high))
    if abs(math.log(found / nominal)) > math.log(4.0) - 0.01:
        raise MeasureError(f"the step response fits no cutoff within a factor of four of nominal")
    return found


def window(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {end:g} s")
    return time[inside], value[inside]


def rising_edge(time, value, level, after=0.0):
    """First time after 'after' at which value rises through level."""
    above = value > level
    for k in range(1, len(time)):
        if time[k] >= after and above[k] and not above[k - 1]:
            return time[k - 1] + (level - value[k - 1]) / (value[k] - value[k - 1]) * (time[k] - time[k - 1])
    raise MeasureError(f"no rising edge through {level:g} after {after:g} s")


# COMMAND LINE

def nominal_cutoff():
    with open(DESIGN_FILE, "rb") as handle:
        return tomllib.load(handle)["filter"]["cutoff_hz"]


def measure_ac(path, arguments):
    frequency, gain_db = read_columns(path, "frequency", arguments.column)
    if frequency[0] <= 0.0:
        raise MeasureError(f"{path}: frequency must be positive")
    found = cutoff(frequency, gain_db)
    nominal = arguments.nominal or nominal_cutoff()
    return [("cutoff_khz", found / 1e3),
            ("cutoff_error_pct", abs(found / nominal - 1.0) * 100.0),
            ("passband_error_db", passband_error_db(frequency, gain_db, found))]


def measure_thd(path, arguments):
    time, value = read_columns(path, "time", arguments.column)
    thd_db, amplitude = harmonic_distortion(time, value, arguments.f0, arguments.periods)
    return [("thd_db", thd_db), ("amplitude_mv", amplitude * 1e3)]


def measure_noise(path, arguments):
    frequency, density = read_columns(path, "frequency", arguments.column)
    rms = integrated_noise(frequency, density, arguments.low, arguments.high)
    return [("noise_uv", rms * 1e6)]


def groups_of(arguments):
    """The --group NAME=PREFIX[,PREFIX] options as a dict of prefix lists."""
    groups = {}
    for item in arguments.group or []:
        name, _, prefixes = item.partition("=")
        if not LABEL.match(name) or not prefixes:
            raise MeasureError(f"bad group '{item}', expected NAME=PREFIX[,PREFIX]")
        groups[name] = prefixes.split(",")
    if not groups:
        raise MeasureError("give at least one --group")
    return groups


def measure_noise_share(path, arguments):
    return [(f"share_{name}_pct", share) for name, share in noise_shares(path, groups_of(arguments))]


def measure_offset_share(path, arguments):
    return offset_shares(path, groups_of(arguments))


def measure_settle(path, arguments):
    time, value = read_columns(path, "time", arguments.column)
    seconds = settle_time(time, value, arguments.band, arguments.start, arguments.percent, arguments.origin)
    return [("settle_us", seconds * 1e6)]


def measure_worst(path, arguments):
    kind, name = ("max", arguments.max) if arguments.max else ("min", arguments.min)
    return [(name, worst(read_figures(path, name + "_"), kind))]


def measure_loop(path, arguments):
    frequency, magnitude = read_columns(path, "frequency", "loop_mag")
    _, degrees = read_columns(path, "frequency", "loop_deg")
    margin, crossover = phase_margin(frequency, magnitude, degrees)
    return [("pm_deg", margin), ("crossover_khz", crossover / 1e3)]


def measure_tune_step(path, arguments):
    time, value = read_columns(path, "time", None)
    before = final_value(*window(time, value, 0.0, arguments.step_at))
    # Settled to a tenth of one code step, the code having moved by arguments.steps
    percent = 10.0 / arguments.steps
    seconds = settle_time(time, value, "step", before, percent, arguments.step_at)
    return [("loop_settle_us", seconds * 1e6)]


def measure_startup(path, arguments):
    folder = Path(path).parent
    time, output = read_columns(folder / "startup.dat", "time", "vod")
    _, done = read_columns(folder / "startup.dat", "time", "v(done)")
    enable, settle_end = arguments.enable, arguments.full_end
    step, step_end, end = arguments.step_at, arguments.step_end, time[-1]
    done_at = rising_edge(time, done, 0.5 * float(np.max(done)), enable)
    calibrated_time, calibrated = window(time, output, 0.0, settle_end)
    settled = settle_time(calibrated_time, calibrated, "final", None, 1.0, enable)

    # Transimpedance from the settled levels at full scale and at a tenth of it
    full = final_value(*window(time, output, settle_end - 10e-6, settle_end))
    tenth = final_value(*window(time, output, end - 10e-6, end))
    transimpedance = (full - tenth) / arguments.current_step

    # Cutoff from the small step about half scale
    before = final_value(*window(time, output, step - 10e-6, step))
    after = final_value(*window(time, output, step_end - 10e-6, step_end))
    nominal = arguments.nominal or nominal_cutoff()
    found = step_cutoff(time, output, step, before, after, step_end - step, nominal)
    return [("settle_us", max(done_at - enable, settled) * 1e6),
            ("done_us", (done_at - enable) * 1e6),
            ("transimpedance_kohm", transimpedance / 1e3),
            ("gain_error_pct", abs(transimpedance / arguments.transimpedance - 1.0) * 100.0),
            ("cutoff_khz", found / 1e3),
            ("cutoff_error_pct", abs(found / nominal - 1.0) * 100.0)]


def measure_wake(path, arguments):
    time, output = read_columns(path, "time", "vod")
    _, done = read_columns(path, "time", "v(done)")
    done_at = rising_edge(time, done, 0.5 * float(np.max(done)), arguments.enable)
    settled = settle_time(time, output, "final", None, 1.0, arguments.enable)
    return [("settle_us", max(done_at - arguments.enable, settled) * 1e6)]


def measure_biasstart(path, arguments):
    figures = []
    for name, origin in (("start_enable.dat", arguments.enable), ("start_ramp.dat", arguments.ramp_end)):
        slowest = 0.0
        for column in ("v(xdut.vcm)", "v(xdut.vbn)"):
            time, value = read_columns(Path(path).parent / name, "time", column)
            slowest = max(slowest, settle_time(time, value, "final", None, 1.0, origin))
        figures.append(("start_us", slowest * 1e6))
    return figures


COMMANDS = {
    "ac": (measure_ac, "ac.dat"),
    "thd": (measure_thd, "thd.dat"),
    "noise": (measure_noise, "noise.dat"),
    "noiseshare": (measure_noise_share, "noise_devices.txt"),
    "offsetshare": (measure_offset_share, "run.log"),
    "settle": (measure_settle, "settle.dat"),
    "worst": (measure_worst, "run.log"),
    "loop": (measure_loop, "loop.dat"),
    "tunestep": (measure_tune_step, "tune_step.dat"),
    "startup": (measure_startup, "startup.dat"),
    "wake": (measure_wake, "wake.dat"),
    "biasstart": (measure_biasstart, "start_enable.dat"),
}


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("items", nargs="*", metavar="[DIR] [LABEL ...]",
                        help="folder of the data ($SIGNOFF_DIR by default), then labels, each of which "
                             "reads COMMAND_LABEL.dat and prints one set of figures")
    common.add_argument("--file", action="append",
                        help="data file in the folder, repeated for one set of figures each")
    common.add_argument("--suffix", default="", help="appended to every figure name")

    top = argparse.ArgumentParser(prog="measure.py", description="Figures from the benches' wrdata files.")
    commands = top.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", parents=[common], help="cutoff and passband from frequency and vdb")
    ac.add_argument("--column", help="dB column, the second by default")
    ac.add_argument("--nominal", type=float, help="nominal cutoff in Hz, from design.toml by default")

    thd = commands.add_parser("thd", parents=[common], help="distortion of a transient")
    thd.add_argument("--column", help="differential output, the second column by default")
    thd.add_argument("--f0", type=float, default=1000.0, help="fundamental in Hz")
    thd.add_argument("--periods", type=int, help="last whole periods to use, all by default")

    noise = commands.add_parser("noise", parents=[common], help="integrated output noise")
    noise.add_argument("--column", help="density in V/sqrt(Hz), the second column by default")
    noise.add_argument("--low", type=float, default=100.0, help="band start in Hz")
    noise.add_argument("--high", type=float, default=100.0e3, help="band end in Hz")

    share = commands.add_parser("noiseshare", parents=[common], help="shares of the output noise power")
    share.add_argument("--group", action="append", metavar="NAME=PREFIX[,PREFIX]",
                       help="instance path prefixes of one group, repeated for each group")

    offset = commands.add_parser("offsetshare", parents=[common], help="shares of a cell's common-mode offset")
    offset.add_argument("--group", action="append", metavar="NAME=PREFIX[,PREFIX]",
                        help="device name prefixes of one group, repeated for each group")

    settle = commands.add_parser("settle", parents=[common], help="settling time of a transient")
    settle.add_argument("--column", help="signal, the second column by default")
    settle.add_argument("--band", choices=("step", "final"), required=True,
                        help="percent of the step from --start, or of the final value")
    settle.add_argument("--start", type=float, help="value before the step, for --band step")
    settle.add_argument("--percent", type=float, default=1.0)
    settle.add_argument("--origin", type=float, default=0.0, help="time from which settling is counted, in s")

    pick = commands.add_parser("worst", parents=[common], help="worst of the figures NAME_* in a log")
    choice = pick.add_mutually_exclusive_group(required=True)
    choice.add_argument("--max", metavar="NAME", help="print NAME as the largest of NAME_*, for errors")
    choice.add_argument("--min", metavar="NAME", help="print NAME as the smallest of NAME_*, for margins")
    loop = commands.add_parser("loop", parents=[common], help="phase margin of a loop gain")

    tunestep = commands.add_parser("tunestep", parents=[common], help="tuning loop settling")
    tunestep.add_argument("--step-at", type=float, default=5e-6, help="time of the code change in s")
    tunestep.add_argument("--steps", type=float, default=16.0, help="code steps in the change")

    startup = commands.add_parser("startup", parents=[common], help="whole-chain start-up and gain")
    startup.add_argument("--enable", type=float, default=2e-6, help="time en rises in s")
    startup.add_argument("--full-end", type=float, default=220e-6,
                         help="end of the full-scale level, where the start-up record ends, in s")
    startup.add_argument("--step-at", type=float, default=340e-6, help="time of the small step in s")
    startup.add_argument("--step-end", type=float, default=470e-6, help="end of the small step's record in s")
    startup.add_argument("--current-step", type=float, default=45e-6,
                         help="full scale less a tenth of it, in A")
    startup.add_argument("--transimpedance", type=float, default=11.1e3, help="design value in Ohm")
    startup.add_argument("--nominal", type=float, help="nominal cutoff in Hz, from design.toml by default")

    wake = commands.add_parser("wake", parents=[common], help="settling after a wake")
    wake.add_argument("--enable", type=float, default=200e-6, help="time of the wake in s")

    biasstart = commands.add_parser("biasstart", parents=[common], help="reference start-up")
    biasstart.add_argument("--enable", type=float, default=2e-6, help="time en rises in s")
    biasstart.add_argument("--ramp-end", type=float, default=12e-6, help="end of the supply ramp in s")
    return top


def split_items(items):
    """A leading item that is a folder or looks like a path is the folder, the rest are labels."""
    if items and (Path(items[0]).is_dir() or not LABEL.match(items[0])):
        return items[0], items[1:]
    return None, items


def main(argv=None):
    arguments = parser().parse_args(argv)
    function, default_file = COMMANDS[arguments.command]
    try:
        directory, labels = split_items(arguments.items)
        directory = directory or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("give a folder or set SIGNOFF_DIR")
        if not Path(directory).is_dir():
            raise MeasureError(f"no folder {directory}")
        for label in labels:
            if not LABEL.match(label):
                raise MeasureError(f"bad label '{label}'")
        names = list(arguments.file or [])
        names += [f"{arguments.command}_{label}.dat" for label in labels]

        # Every file is measured before anything is printed, so a bad file prints no figure
        figures = []
        for name in names or [default_file]:
            figures += function(Path(directory) / name, arguments)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name}{arguments.suffix} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
