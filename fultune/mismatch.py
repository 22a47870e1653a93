import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from fultune.ratios import load_design

NODES = ("n1", "n2", "n3", "rep")
FIRST_TRIAL = 32
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


class MismatchError(Exception):
    pass


def _number(text, pattern, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise MismatchError(f"{where}: expected one line matching {pattern!r}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MismatchError(f"{where}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MismatchError(f"{where}: {found[0]!r} is not finite")
    return value


def read_sample(folder, nominal_hz):
    """One sample's trim, cutoff and levels from an ac run folder."""
    folder = Path(folder)
    try:
        run = (folder / "run.log").read_text()
        post = (folder / "post.log").read_text()
    except OSError as error:
        raise MismatchError(f"{folder}: {error}") from None

    ramps = dict(re.findall(r"^trial (\d+) ramp (\S+) passed", run, re.M))
    if str(FIRST_TRIAL) not in ramps:
        raise MismatchError(f"{folder}/run.log: no trial at code {FIRST_TRIAL}")
    try:
        ramp_mv = float(ramps[str(FIRST_TRIAL)]) * 1e3
    except ValueError:
        raise MismatchError(f"{folder}/run.log: ramp {ramps[str(FIRST_TRIAL)]!r} is not a number") from None

    sample = {
        "code": _number(run, r"^code = (\S+)$", f"{folder}/run.log"),
        "cutoff_pct": 100.0 * (_number(post, r"^cutoff_khz = (\S+)$", f"{folder}/post.log") * 1e3
                               / nominal_hz - 1.0),
        "ramp32_mv": ramp_mv,
        "out_dark_mv": _number(run, r"^out_dark_mv = (\S+)$", f"{folder}/run.log"),
    }
    for node in NODES:
        sample[f"cm_{node}_mv"] = _number(run, rf"^cm_{node}_half_mv = (\S+)$", f"{folder}/run.log")
    return sample


def sample_folders(run_folder):
    """The per-sample folders of one bench run, in sample order."""
    found = []
    for path in Path(run_folder).iterdir():
        match = SAMPLE_FOLDER.search(path.name)
        if path.is_dir() and match:
            found.append((int(match.group(1)), path))
    if not found:
        raise MismatchError(f"{run_folder}: no sample folders")
    return sorted(found)


def summary(samples, key):
    values = [sample[key] for sample in samples]
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return statistics.fmean(values), sigma, max(values, key=abs)


COLUMNS = (("code", "code", "{:4.0f}"), ("cutoff_pct", "cutoff %", "{:+8.2f}"),
           ("ramp32_mv", "ramp32 mV", "{:9.1f}"), ("cm_n1_mv", "n1 mV", "{:+7.2f}"),
           ("cm_n2_mv", "n2 mV", "{:+7.2f}"), ("cm_n3_mv", "n3 mV", "{:+7.2f}"),
           ("cm_rep_mv", "rep mV", "{:+7.2f}"), ("out_dark_mv", "dark mV", "{:+8.2f}"))


def table(run_folder, nominal_hz):
    rows = [(number, read_sample(folder, nominal_hz)) for number, folder in sample_folders(run_folder)]
    samples = [sample for _, sample in rows]
    widths = [max(len(title), 8) for _, title, _ in COLUMNS]
    lines = ["sample " + " ".join(title.rjust(width) for (_, title, _), width in zip(COLUMNS, widths))]
    for number, sample in rows:
        lines.append(f"{number:6d} " + " ".join(form.format(sample[key]).rjust(width)
                                                for (key, _, form), width in zip(COLUMNS, widths)))
    for label, index in (("mean", 0), ("sigma", 1), ("worst", 2)):
        cells = []
        for (key, _, form), width in zip(COLUMNS, widths):
            cell = form.format(summary(samples, key)[index])
            cells.append((cell.replace("+", "") if label == "sigma" else cell).rjust(width))
        lines.append(f"{label:>6} " + " ".join(cells))
    errors = [abs(sample["cutoff_pct"]) for sample in samples]
    lines.append(f"cutoff error: worst {max(errors):.2f}%, median {statistics.median(errors):.2f}%, "
                 f"{sum(error > 6.0 for error in errors)} of {len(errors)} over 6%")
    lines.append(node_term(samples))
    return "\n".join(lines)


def node_term(samples):
    """The cutoff's least-squares slope on the mean of the three nodes' common modes, and
    that slope times the mean's one sigma: the node common-mode term of the cutoff."""
    means = [(sample["cm_n1_mv"] + sample["cm_n2_mv"] + sample["cm_n3_mv"]) / 3.0 for sample in samples]
    cutoffs = [sample["cutoff_pct"] for sample in samples]
    if len(samples) < 3:
        return "node common-mode term: not computed, a slope needs three samples or more"
    sigma = statistics.stdev(means)
    if sigma == 0.0:
        return "node common-mode term: not computed, the nodes' mean common mode does not spread"
    slope = statistics.linear_regression(means, cutoffs).slope
    return (f"node common-mode term: {slope:+.2f}% of cutoff per mV of the nodes' mean common mode, "
            f"whose one sigma of {sigma:.2f} mV makes {abs(slope) * sigma:.2f}%")


def main(argv=None):
    parser = argparse.ArgumentParser(description="per-sample table of an ac bench mismatch run")
    parser.add_argument("run_folder", help="the ac bench's folder, holding tt_sample_N folders")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.run_folder, load_design()["filter"]["cutoff_hz"]))
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
