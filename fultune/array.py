import argparse
import math
import random
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fultune import ratios

ROOT = Path(__file__).resolve().parents[1]
DEVICE = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = 0

# Half-groups: instance name, top-plate net, bottom-plate net, placement label. The
# drawing (fultune/layout.py) takes them from here, and this module does not draw.
HALVES = (
    ("c1a", "c1p", "c1n", "1a"), ("c1b", "c1n", "c1p", "1b"),
    ("c2a", "c2p", "c2n", "2a"), ("c2b", "c2n", "c2p", "2b"),
    ("c3a", "c3p", "c3n", "3a"), ("c3b", "c3n", "c3p", "3b"),
    ("crepa", "crp", "crn", "ra"), ("crepb", "crn", "crp", "rb"),
)
PINS = ("c1p", "c1n", "c2p", "c2n", "c3p", "c3n", "crp", "crn", "vss")


# COST AND CONSTRAINT
#
# A placement is an integer matrix: 0 is a dummy and k > 0 a unit of group k.
# Every unit weighs the inverse of its group's count, and the cost is the
# moment of inertia about the array centre (n0, m0) = ((N - 1) / 2, (M - 1) / 2):
#   I = sum over units of (1 / count) ((n - n0)^2 + (m - m0)^2)

def moment_of_inertia(matrix, counts):
    matrix = np.asarray(matrix)
    rows, cols = matrix.shape
    row, col = np.indices(matrix.shape)
    distance = (row - (rows - 1) / 2.0) ** 2 + (col - (cols - 1) / 2.0) ** 2
    mass = np.array([0.0] + [1.0 / count for count in counts])
    return float(np.sum(mass[matrix] * distance))


# Under a unit gradient along the rows, a unit at row n is worth 1 + n. Each
# group's mean unit is held against the unit at the array centre rather than
# against the first group, so a zero error also puts every centroid at the centre:
#   e_k = |mean_k(n) - n0| / (1 + n0), and the same along the columns
#   E = (mean over k of e_k along rows + mean over k of e_k along columns) / 2

def gradient_error(matrix, counts):
    matrix = np.asarray(matrix)
    rows, cols = matrix.shape
    row, col = np.indices(matrix.shape)
    total = 0.0
    for group in range(1, len(counts) + 1):
        members = matrix == group
        total += abs(row[members].mean() - (rows - 1) / 2.0) / (1.0 + (rows - 1) / 2.0)
        total += abs(col[members].mean() - (cols - 1) / 2.0) / (1.0 + (cols - 1) / 2.0)
    return total / (2.0 * len(counts))


def centroids(matrix, counts):
    matrix = np.asarray(matrix)
    row, col = np.indices(matrix.shape)
    return [(float(row[matrix == group].mean()), float(col[matrix == group].mean()))
            for group in range(1, len(counts) + 1)]


# CONSTRAINED SIMULATED ANNEALING
#
# Section III.2 of C. F. T. Soares, "Methods to improve the design and layout of analog
# filters in CMOS integrated circuits" (in Portuguese), D.Sc. thesis, COPPE,
# Federal University of Rio de Janeiro, 2009.
# Swaps run in a fixed order, every 20th step moves the Lagrange multiplier on
# the error instead, the start temperature is the largest rise over 1000 random
# swaps, and each temperature takes N (N - 1) / 4 steps.

@dataclass
class Schedule:
    seed: int = 1
    cooling: float = 0.9
    final_temperature: float = 1.0e-5
    lambda_period: int = 20
    lambda_radius: float = 1.0

    @classmethod
    def from_design(cls, design):
        settings = design["array"]
        return cls(settings["seed"], settings["cooling"], settings["final_temperature"],
                   settings["lambda_period"], settings["lambda_radius"])

    def temperatures(self):
        return math.ceil(math.log(self.final_temperature) / math.log(self.cooling))


class Annealer:
    """Swap-based annealing of one placement, with the cost and constraint kept up to date."""

    def __init__(self, rows, cols, counts, schedule):
        units = sum(counts)
        if units > rows * cols:
            raise ValueError(f"{units} units do not fit in {rows} by {cols}")
        self.rows, self.cols, self.counts = rows, cols, list(counts)
        self.schedule = schedule
        self.random = random.Random(schedule.seed)

        # Doubled offsets from the centre keep the centroid sums in integers
        cells = range(rows * cols)
        self.row_offset = [2 * (cell // cols) - (rows - 1) for cell in cells]
        self.col_offset = [2 * (cell % cols) - (cols - 1) for cell in cells]
        self.distance = [(r * r + c * c) / 4.0 for r, c in zip(self.row_offset, self.col_offset)]
        self.mass = [0.0] + [1.0 / count for count in counts]

        # Weights that turn a group's doubled offset sum into its share of the error
        groups = 2 * len(counts)
        self.row_scale = [0.0] + [1.0 / (2 * count * (1.0 + (rows - 1) / 2.0) * groups) for count in counts]
        self.col_scale = [0.0] + [1.0 / (2 * count * (1.0 + (cols - 1) / 2.0) * groups) for count in counts]

        self.cells = [DUMMY] * (rows * cols - units)
        for group, count in enumerate(counts, start=1):
            self.cells += [group] * count
        if len(set(self.cells)) < 2:
            raise ValueError("nothing to swap with a single group and no dummies")
        self.random.shuffle(self.cells)
        self._recount()

    def place(self, matrix):
        self.cells = [int(group) for group in np.asarray(matrix).flatten()]
        self._recount()

    def _recount(self):
        groups = len(self.counts) + 1
        self.row_sum, self.col_sum = [0] * groups, [0] * groups
        for cell, group in enumerate(self.cells):
            self.row_sum[group] += self.row_offset[cell]
            self.col_sum[group] += self.col_offset[cell]
        self.cost = sum(self.mass[group] * self.distance[cell] for cell, group in enumerate(self.cells))

    def error(self):
        return sum(abs(self.row_sum[g]) * self.row_scale[g] + abs(self.col_sum[g]) * self.col_scale[g]
                   for g in range(1, len(self.counts) + 1))

    def feasible(self):
        return not any(self.row_sum[1:]) and not any(self.col_sum[1:])

    def _swap_change(self, first, second):
        """Change of cost and of error if the units at two cells swap."""
        a, b = self.cells[first], self.cells[second]
        cost = (self.mass[b] - self.mass[a]) * (self.distance[first] - self.distance[second])
        row_move = self.row_offset[second] - self.row_offset[first]
        col_move = self.col_offset[second] - self.col_offset[first]
        error = 0.0
        for group, sign in ((a, 1), (b, -1)):
            if group == DUMMY:
                continue
            error += (abs(self.row_sum[group] + sign * row_move) - abs(self.row_sum[group])) * self.row_scale[group]
            error += (abs(self.col_sum[group] + sign * col_move) - abs(self.col_sum[group])) * self.col_scale[group]
        return cost, error

    def _swap(self, first, second):
        a, b = self.cells[first], self.cells[second]
        row_move = self.row_offset[second] - self.row_offset[first]
        col_move = self.col_offset[second] - self.col_offset[first]
        self.row_sum[a] += row_move
        self.col_sum[a] += col_move
        self.row_sum[b] -= row_move
        self.col_sum[b] -= col_move
        self.cost += (self.mass[b] - self.mass[a]) * (self.distance[first] - self.distance[second])
        self.cells[first], self.cells[second] = b, a

    def _initial_temperature(self):
        # Largest rise over 1000 random swaps of a separate random placement
        trial = Annealer(self.rows, self.cols, self.counts,
                         Schedule(seed=self.random.randrange(1 << 30)))
        size = len(trial.cells)
        largest = 0.0
        for _ in range(1000):
            first, second = trial.random.randrange(size), trial.random.randrange(size)
            if trial.cells[first] == trial.cells[second]:
                continue
            largest = max(largest, trial._swap_change(first, second)[0])
            trial._swap(first, second)
        return largest

    def _pairs(self):
        # Systematic swap order, (0, 1), (0, 2) ... (1, 2) ... and around again
        size = len(self.cells)
        while True:
            for first in range(size - 1):
                for second in range(first + 1, size):
                    if self.cells[first] != self.cells[second]:
                        yield first, second

    def run(self):
        """Anneal and return the feasible placement of least cost met on the way, or None."""
        schedule = self.schedule
        size = len(self.cells)
        attempts = size * (size - 1) // 4
        start = self._initial_temperature()
        radius = schedule.lambda_radius * start / max(self.error(), 1e-9) ** 2
        multiplier = 0.0
        pairs = self._pairs()
        best_cells, best_cost = None, math.inf

        temperature = start
        for _ in range(schedule.temperatures()):
            for attempt in range(attempts):
                error = self.error()
                if attempt % schedule.lambda_period == schedule.lambda_period - 1:
                    if error > 0.0:
                        trial = abs(multiplier + radius * (temperature / start) * error
                                    * self.random.uniform(-1.0, 1.0))
                        rise = (multiplier - trial) * error
                        if rise < 0.0 or self.random.random() < math.exp(-rise / temperature):
                            multiplier = trial
                    continue

                first, second = next(pairs)
                cost_change, error_change = self._swap_change(first, second)
                rise = cost_change + multiplier * error_change
                if rise < 0.0 or self.random.random() < math.exp(-rise / temperature):
                    self._swap(first, second)
                    if self.feasible() and self.cost < best_cost - 1e-12:
                        best_cells, best_cost = list(self.cells), self.cost
            temperature *= schedule.cooling

        if best_cells is None:
            return None
        self.place(best_cells)
        self.polish()
        return np.array(self.cells).reshape(self.rows, self.cols)

    # A single swap always breaks the constraint once every centroid is at the
    # centre, so the anneal stops a few moves short of a local optimum. Pairs of
    # swaps with opposite displacements keep every centroid, and the best pair is
    # applied until none lowers the cost.
    def polish(self, limit=1000):
        for _ in range(limit):
            move = self._best_pair_move()
            if move is None:
                return
            for first, second in move:
                self._swap(first, second)

    def _best_pair_move(self):
        swaps = {}
        size = len(self.cells)
        for first in range(size):
            for second in range(size):
                a, b = self.cells[first], self.cells[second]
                if a == b:
                    continue
                key = (a, b, self.row_offset[second] - self.row_offset[first],
                       self.col_offset[second] - self.col_offset[first])
                swaps.setdefault(key, []).append((self._swap_change(first, second)[0], first, second))

        best, best_change = None, -1e-12
        for (a, b, row_move, col_move), forward in swaps.items():
            backward = swaps.get((a, b, -row_move, -col_move))
            if not backward:
                continue
            forward.sort()
            backward.sort()
            for change, first, second in forward[:4]:
                for other_change, third, fourth in backward[:4]:
                    if len({first, second, third, fourth}) == 4 and change + other_change < best_change:
                        best, best_change = ((first, second), (third, fourth)), change + other_change
        return best


def anneal(rows, cols, counts, schedule):
    return Annealer(rows, cols, counts, schedule).run()


# ARRAY SHAPE

def core_shape(counts, aspect=1.5):
    """Smallest core, no longer than aspect times its height, that can centre every group.

    A group of odd count can only be centred along an odd number of rows or
    columns, so any odd count forces both to be odd.
    """
    units = sum(counts)
    odd = any(count % 2 for count in counts)
    shapes = []
    for rows in range(1, units + 1):
        for cols in range(rows, math.floor(aspect * rows) + 1):
            if rows * cols >= units and not (odd and (rows % 2 == 0 or cols % 2 == 0)):
                shapes.append((rows * cols, cols - rows, rows, cols))
    if not shapes:
        raise ValueError(f"no core shape for counts {counts}")
    _, _, rows, cols = min(shapes)
    return rows, cols


def add_ring(matrix):
    return np.pad(np.asarray(matrix), 1, constant_values=DUMMY)


# NETLIST

def format_placement(matrix, labels):
    return ["  ".join(labels[group] for group in row) for row in np.asarray(matrix)]


def write_netlist(path, matrix, side):
    matrix = np.asarray(matrix)
    labels = ["--"] + [half[3] for half in HALVES]
    geometry = f"w={side:.2f} l={side:.2f}"

    lines = [
        "* Generated by python3 -m fultune.array (fultune/array.py) from fultune/design.toml.",
        "* Rerun the script rather than editing this file. python3 -m fultune.layout",
        "* draws build/gds/cap_array.gds from the placement below (make array runs both).",
        "*",
        "* Placement, row 0 at the top and column 0 at the left. 1a and 1b are the",
        "* anti-parallel halves of C1, and so on, ra and rb those of Crep, -- a dummy.",
        "*",
    ]
    lines += [f"*   {row}" for row in format_placement(matrix, labels)]
    lines += ["", ".subckt cap_array " + " ".join(PINS), "", "* UNITS"]

    index = [0] * (len(HALVES) + 1)
    for group in matrix.flatten():
        if group == DUMMY:
            lines.append(f"xdummy_{index[group]} vss vss {DEVICE} {geometry}")
        else:
            name, top, bottom, _ = HALVES[group - 1]
            lines.append(f"x{name}_{index[group]} {top} {bottom} {DEVICE} {geometry}")
        index[group] += 1

    lines += ["", ".ends cap_array", ""]
    Path(path).write_text("\n".join(lines))


# EXTRACTED WIRING
#
# Sums the parasitic capacitance of an extracted array for each group. Floating
# means between a group's own p and n nets, grounded anything else from either
# net, and the ladder sees the floating part and a quarter of the grounded one.
# The line through the four groups splits each into a part per unit and a part
# per bus, for reading only: the buses run the width of every channel, so they
# grow with the array and with the counts, and the count search takes the whole
# differential wiring per unit of each group instead.

GROUP_NETS = (("c1", "c1p", "c1n"), ("c2", "c2p", "c2n"), ("c3", "c3p", "c3n"), ("crep", "crp", "crn"))


def extracted_wiring(path):
    units = {name: 0 for name, _, _ in GROUP_NETS}
    floating = {name: 0.0 for name, _, _ in GROUP_NETS}
    grounded = {name: 0.0 for name, _, _ in GROUP_NETS}
    owner = {net: name for name, p, n in GROUP_NETS for net in (p, n)}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower().startswith("x") and DEVICE in fields and fields[1] in owner:
            units[owner[fields[1]]] += 1
        elif fields[0].lower().startswith("c") and len(fields) >= 4:
            first, second, value = fields[1], fields[2], float(fields[3].rstrip("fF"))
            if owner.get(first) is not None and owner.get(first) == owner.get(second):
                floating[owner[first]] += value
                continue
            for net in (first, second):
                if net in owner:
                    grounded[owner[net]] += value
    counts = np.array([units[name] for name, _, _ in GROUP_NETS], dtype=float)
    fits = {}
    for label, table in (("floating", floating), ("grounded", grounded)):
        values = np.array([table[name] for name, _, _ in GROUP_NETS])
        slope, intercept = np.polyfit(counts, values, 1)
        fits[label] = (values, slope, intercept)
    return counts, fits


def print_wiring(path):
    counts, fits = extracted_wiring(path)
    names = [name for name, _, _ in GROUP_NETS]
    print("group " + " ".join(f"{name:>8}" for name in names))
    print("units " + " ".join(f"{count:8.0f}" for count in counts))
    for label, (values, slope, intercept) in fits.items():
        print(f"{label} fF " + " ".join(f"{value * 1e15:8.2f}" for value in values)
              + f"   per unit {slope * 1e15:.3f}, per group {intercept * 1e15:.2f}")
    differential = fits["floating"][0] + fits["grounded"][0] / 4.0
    print("differential fF " + " ".join(f"{value * 1e15:8.2f}" for value in differential))

    print("wiring_f = [" + ", ".join(f"{value / count * 1e15:.2f}e-15"
                                     for value, count in zip(differential, counts)) + "]")


# COMMAND LINE

def anneal_case(path):
    with open(path, "rb") as handle:
        case = tomllib.load(handle)
    names = list(case["groups"])
    counts = [case["groups"][name] for name in names]
    matrix = anneal(case["rows"], case["cols"], counts, Schedule(seed=case.get("seed", 1)))
    return matrix, ["-"] + names, counts


def anneal_design(design):
    result = ratios.search(design)
    counts = [count // 2 for count in result.counts for _ in range(2)]
    rows, cols = core_shape(counts)
    matrix = anneal(rows, cols, counts, Schedule.from_design(design))
    if matrix is not None and design["array"]["ring"]:
        matrix = add_ring(matrix)
    return matrix, ["--"] + [half[3] for half in HALVES], counts, result.side_um


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fultune.array",
                                     description="Place the capacitor array and write its netlist.")
    parser.add_argument("--design", type=Path, default=ratios.DESIGN_FILE)
    parser.add_argument("--case", type=Path, help="anneal a test case instead, and write nothing")
    parser.add_argument("--wiring", type=Path, metavar="NETLIST",
                        help="print the wiring capacitance of an extracted array instead")
    arguments = parser.parse_args(argv)
    if arguments.wiring:
        print_wiring(arguments.wiring)
        return 0

    design = ratios.load_design(arguments.design)
    if arguments.case:
        matrix, labels, counts = anneal_case(arguments.case)
    else:
        matrix, labels, counts, side = anneal_design(design)
    if matrix is None:
        print("array: no placement met the gradient constraint", file=sys.stderr)
        return 1

    print("\n".join(format_placement(matrix, labels)))
    print(f"cost = {moment_of_inertia(matrix, counts):.6f}")
    print(f"gradient_error = {gradient_error(matrix, counts):.3g}")
    if not arguments.case:
        output = ROOT / design["array"]["netlist"]
        output.parent.mkdir(parents=True, exist_ok=True)
        write_netlist(output, matrix, side)
        print(f"wrote {output.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
