import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, NullFormatter

from fultune import measure

SIZE = (6.0, 4.0)  # inches, at DPI
DPI = 100
PROCESS_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
SUPPLY_STYLES = {1.62: "--", 1.8: "-", 1.98: ":"}
SWEEP_HEADER = ["process", "temp_c", "vdd_v", "code", "cutoff_hz"]
RUN_LINE = re.compile(r"^\* run at (\S+), (\S+) V, (\S+) C")
PROCESS_LINE = re.compile(r"parameters_fet_(\w+)\.spice")
LOGIC_SUPPLY_LINE = re.compile(r"^\.param vddd=(\S+)", re.MULTILINE)
NOISE_BAND = (100.0, 100e3)
CODE_BITS = 6


class PlotError(Exception):
    pass


# RUN FOLDERS

class Run:
    """Corner, supply and netlist source of one `signoff sim` run folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise PlotError(f"no run folder {folder}")
        deck = self._read("run.sp")
        match = RUN_LINE.match(deck)
        if not match:
            raise PlotError(f"{self.folder / 'run.sp'}: no '* run at CORNER, VDD V, TEMP C' first line")
        self.corner = match.group(1)
        try:
            self.vdd, self.temp = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise PlotError(f"{self.folder / 'run.sp'}: garbled first line '{deck.splitlines()[0]}'") from None
        process = PROCESS_LINE.search(deck)
        if not process:
            raise PlotError(f"{self.folder / 'run.sp'}: no FET parameter file, so no process")
        self.process = process.group(1)
        logic = LOGIC_SUPPLY_LINE.search(deck)
        self.vddd = float(logic.group(1)) if logic else None

        # The cells file names the array's source, which --schematic changes
        cells = self._read("cells.spice")
        self.extracted = "extracted by Magic" in cells

    def _read(self, name):
        try:
            return (self.folder / name).read_text()
        except OSError as error:
            raise PlotError(f"cannot read {self.folder / name}: {error.strerror}") from None

    def path(self, name):
        return self.folder / name

    @property
    def label(self):
        return f"{self.corner} ({self.temp:g} C, {self.vdd:g} V)"


def netlist_source(runs):
    kinds = {run.extracted for run in runs}
    if kinds == {True}:
        return "transistors with the extracted capacitor array"
    if kinds == {False}:
        return "transistors with the array schematic"
    return "transistors, array extracted in some runs and schematic in others"


def run_names(runs):
    parents = sorted({str(run.folder.parent) for run in runs})
    corners = ", ".join(run.corner for run in runs)
    return f"{corners} in {', '.join(parents)}"


def new_figure(rows=1, **options):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def finish(figure, caption, output):
    # The caption names the script, the bench and the netlist, since the PNG is committed
    lines = textwrap.wrap(caption, 120) + ["Drawn by fultune/plots.py."]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.015 + 0.025 * len(lines), 1, 1))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    return output


# FREQUENCY RESPONSE

def plot_response(folders, output):
    runs = [Run(folder) for folder in folders]
    nominal = measure.nominal_cutoff()
    figure, axes = new_figure()
    inset = axes.inset_axes([0.08, 0.07, 0.36, 0.38])

    for run in runs:
        frequency, gain_db = measure.read_columns(run.path("ac.dat"), "frequency", "vod")
        if frequency[0] <= 0.0:
            raise PlotError(f"{run.path('ac.dat')}: frequency must be positive")
        found = measure.cutoff(frequency, gain_db)
        relative = gain_db - gain_db[0]
        colour = PROCESS_COLOURS.get(run.process, None)
        label = f"{run.label}, {found / 1e3:.2f} kHz"
        for target in (axes, inset):
            target.semilogx(frequency, relative, color=colour, linewidth=1.2, label=label)
            target.plot(found, measure.HALF_POWER_DB, "o", color=colour, markersize=3.5)

    for target in (axes, inset):
        target.axhline(measure.HALF_POWER_DB, color="0.5", linewidth=0.8, linestyle="--")
        target.axvline(nominal, color="0.5", linewidth=0.8, linestyle=":")
        target.grid(True, which="both", linewidth=0.3, color="0.85")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-60.0, 5.0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain relative to 100 Hz (dB)")
    axes.set_title(f"Frequency response, -3 dB and {nominal / 1e3:g} kHz marked", fontsize=10)
    axes.legend(loc="upper left", bbox_to_anchor=(0.0, 0.9), fontsize=7.5, title="corner, cutoff", title_fontsize=7.5)
    inset.set_xlim(nominal * 0.7, nominal * 1.3)
    inset.set_ylim(-4.5, 0.5)
    inset.tick_params(labelsize=6.5)
    inset.set_xticks([15e3, 20e3, 25e3], ["15k", "20k", "25k"])
    inset.set_xticks([], minor=True)

    caption = (f"ac bench after the trim search, {netlist_source(runs)}, "
               f"signoff sim runs {run_names(runs)}.")
    return finish(figure, caption, output)


# START-UP

def read_code(run, table_header, table):
    names = [f"v(code{bit})" for bit in range(CODE_BITS)]
    missing = [name for name in names if name not in table_header]
    if missing:
        raise PlotError(f"{run.path('startup.dat')}: missing columns {' '.join(missing)}")
    if run.vddd is None:
        raise PlotError(f"{run.path('run.sp')}: no '.param vddd=' line, so no logic threshold")
    bits = np.column_stack([table[:, table_header.index(name)] for name in names]) / run.vddd

    # Samples caught mid-edge would draw glitches in the code, so they are dropped
    clean = np.all((bits < 0.2) | (bits > 0.8), axis=1)
    weights = 2 ** np.arange(CODE_BITS)
    return clean, (bits > 0.5).astype(int) @ weights


def plot_startup(folder, output):
    run = Run(folder)
    data = run.path("startup.dat")
    header, table = measure.read_table(data)
    if header[0] != "time":
        raise PlotError(f"{data}: first column is '{header[0]}', expected 'time'")
    time, output_voltage = measure.read_columns(data, "time", "vod")
    _, done = measure.read_columns(data, "time", "v(done)")
    clean, code = read_code(run, header, table)

    # Same figures as the bench's own post step
    options = measure.parser().parse_args(["startup", str(run.folder)])
    figures = dict(measure.measure_startup(data, options))
    enable_us = options.enable * 1e6
    settled_at = enable_us + figures["settle_us"]
    final_code = int(code[clean][-1])

    figure, (upper, lower) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    microseconds = time * 1e6
    upper.plot(microseconds, output_voltage * 1e3, color="black", linewidth=1.0)
    upper.set_ylabel("outp - outn (mV)")
    upper.set_title(f"Start-up at {run.label}: code {final_code}, done {figures['done_us']:.1f} us "
                    f"and settled {figures['settle_us']:.1f} us after en", fontsize=9)

    lower.step(microseconds[clean], code[clean], where="post", color="tab:blue", linewidth=1.0)
    lower.set_ylim(-3, 66)
    lower.set_yticks([0, 16, 32, 48, 63])
    lower.set_ylabel("code", color="tab:blue")
    lower.set_xlabel("Time (us)")
    logic = lower.twinx()
    logic.plot(microseconds, done, color="tab:orange", linewidth=1.0)
    logic.set_ylim(-0.1 * run.vddd, 1.1 * run.vddd)
    logic.set_yticks([0.0, run.vddd])
    logic.set_ylabel("done (V)", color="tab:orange")

    for axes in (upper, lower):
        axes.axvline(enable_us, color="0.5", linewidth=0.8, linestyle=":")
        axes.axvline(settled_at, color="0.5", linewidth=0.8, linestyle="--")
        axes.grid(True, linewidth=0.3, color="0.85")
    upper.set_xlim(0.0, microseconds[-1])

    caption = (f"startup bench, photodiode at 50 uA to 220 us, then 25 uA, 20 uA from 340 us and 5 uA from 470 us, "
               f"{netlist_source([run])}, SAR in Icarus, signoff sim run {run.folder}. "
               f"Dotted: en rises. Dashed: done and settled within 1%.")
    return finish(figure, caption, output)


# NOISE

def plot_noise(folder, output):
    run = Run(folder)
    figure, axes = new_figure()
    for name, label, colour in (("noise_half.dat", "half scale", "tab:blue"),
                                ("noise_full.dat", "full scale", "tab:red")):
        frequency, density = measure.read_columns(run.path(name), "frequency", "onoise_spectrum")
        if frequency[0] <= 0.0:
            raise PlotError(f"{run.path(name)}: frequency must be positive")
        rms = measure.integrated_noise(frequency, density, *NOISE_BAND)
        axes.loglog(frequency, density * 1e6, color=colour, linewidth=1.2,
                    label=f"{label}, {rms * 1e6:.1f} uV rms")

    axes.axvline(measure.nominal_cutoff(), color="0.5", linewidth=0.8, linestyle=":")
    axes.grid(True, which="both", linewidth=0.3, color="0.85")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise density (uV/√Hz)")
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    low, high = axes.get_ylim()
    axes.set_yticks([tick for tick in (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50)
                     if low <= tick <= high])
    axes.set_title(f"Differential output noise at {run.label}", fontsize=10)
    axes.legend(loc="lower left", fontsize=8,
                title=f"rms over {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1] / 1e3:g} kHz", title_fontsize=8)

    caption = (f"noise bench (.noise with the trimmed code held, replica in reset, clocked parts left out), "
               f"{netlist_source([run])}, signoff sim run {run.folder}.")
    return finish(figure, caption, output)


# CUTOFF AGAINST TEMPERATURE AND SUPPLY

def read_sweep(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or [field.strip() for field in rows[0]] != SWEEP_HEADER:
        raise PlotError(f"{path}: header must be exactly {','.join(SWEEP_HEADER)}")

    points = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(SWEEP_HEADER):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(SWEEP_HEADER)}")
        process = row[0].strip()
        if process not in PROCESS_COLOURS:
            raise PlotError(f"{path}:{number}: unknown process '{process}'")
        try:
            temp, vdd, code, cutoff = (float(field) for field in row[1:])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in '{','.join(row)}'") from None
        if not all(math.isfinite(value) for value in (temp, vdd, code, cutoff)) or cutoff <= 0.0:
            raise PlotError(f"{path}:{number}: not a finite positive cutoff in '{','.join(row)}'")
        key = (process, round(vdd, 3), temp)
        if key in points:
            raise PlotError(f"{path}:{number}: {process} at {temp:g} C and {vdd:g} V appears twice")
        points[key] = cutoff
    if not points:
        raise PlotError(f"{path} holds no data lines")
    return points


def plot_cutoff_sweep(sweep, folders, output):
    points = read_sweep(sweep)
    runs = [Run(folder) for folder in folders]
    nominal = measure.nominal_cutoff()
    figure, axes = new_figure()

    # MODEL LINES
    for process, vdd in sorted({(process, vdd) for process, vdd, _ in points}):
        temps = sorted(temp for key_process, key_vdd, temp in points if (key_process, key_vdd) == (process, vdd))
        cutoffs = [points[(process, vdd, temp)] / 1e3 for temp in temps]
        axes.plot(temps, cutoffs, color=PROCESS_COLOURS[process], linestyle=SUPPLY_STYLES.get(vdd, "-."),
                  linewidth=1.1, marker=".", markersize=4)

    # TRANSISTOR POINTS
    for run in runs:
        frequency, gain_db = measure.read_columns(run.path("ac.dat"), "frequency", "vod")
        found = measure.cutoff(frequency, gain_db)
        axes.plot(run.temp, found / 1e3, "D", markersize=6, markerfacecolor="none", markeredgewidth=1.4,
                  color=PROCESS_COLOURS.get(run.process, "0.3"))
        axes.annotate(f"{found / 1e3:.2f}", (run.temp, found / 1e3), textcoords="offset points",
                      xytext=(7, -3), fontsize=7, color=PROCESS_COLOURS.get(run.process, "0.3"))

    axes.axhline(nominal / 1e3, color="0.5", linewidth=0.8)
    for limit in (0.94, 1.06):
        axes.axhline(nominal * limit / 1e3, color="0.5", linewidth=0.8, linestyle="--")
    axes.grid(True, linewidth=0.3, color="0.85")
    temps = sorted({temp for _, _, temp in points} | {run.temp for run in runs})
    axes.set_xticks(temps)
    axes.set_xlim(temps[0] - 0.08 * (temps[-1] - temps[0]), temps[-1] + 0.2 * (temps[-1] - temps[0]))
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Cutoff after calibration (kHz)")
    axes.set_title(f"Calibrated cutoff, {nominal / 1e3:g} kHz and ±6% marked", fontsize=10)

    processes = sorted({process for process, _, _ in points}, key=list(PROCESS_COLOURS).index)
    supplies = sorted({vdd for _, vdd, _ in points})
    handles = [Line2D([], [], color=PROCESS_COLOURS[process], label=process) for process in processes]
    handles += [Line2D([], [], color="0.3", linestyle=SUPPLY_STYLES.get(vdd, "-."), label=f"{vdd:g} V")
                for vdd in supplies]
    handles.append(Line2D([], [], color="0.3", marker="D", markerfacecolor="none", linestyle="none",
                          label="transistors,\nac bench"))
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7.5)

    caption = (f"Lines: model, {sweep}. Points: ac bench cutoff, {netlist_source(runs)}, "
               f"signoff sim runs {run_names(runs)}.")
    return finish(figure, caption, output)


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from the benches' run folders.")
    commands = top.add_subparsers(dest="command", required=True)

    response = commands.add_parser("response", help="frequency response from each corner's ac.dat")
    response.add_argument("runs", nargs="+", metavar="RUN", help="ac run folder, one for each corner")

    startup = commands.add_parser("startup", help="start-up waveform with the SAR's code and done")
    startup.add_argument("run", metavar="RUN", help="startup run folder")

    noise = commands.add_parser("noise", help="output noise density at half and full scale")
    noise.add_argument("run", metavar="RUN", help="noise run folder")

    sweep = commands.add_parser("cutoff", help="model cutoff against temperature and supply")
    sweep.add_argument("sweep", metavar="CSV", help="the model's cutoff_sweep.csv")
    sweep.add_argument("runs", nargs="+", metavar="RUN", help="ac run folder for each transistor point")

    for command in (response, startup, noise, sweep):
        command.add_argument("-o", "--output", required=True, help="PNG to write")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "response":
            written = plot_response(arguments.runs, arguments.output)
        elif arguments.command == "startup":
            written = plot_startup(arguments.run, arguments.output)
        elif arguments.command == "noise":
            written = plot_noise(arguments.run, arguments.output)
        else:
            written = plot_cutoff_sweep(arguments.sweep, arguments.runs, arguments.output)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
