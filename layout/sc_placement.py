"""Column table of the network's capacitor array, written to layout/tubscf_sc_columns.tcl.

Every column carries one top-plate net, so that its metal4 track passes over its own units only.
Each net's columns are drawn one from each of as many equal bands of the width, and a small integer
programme then gives every capacitor of the net its units per column so that its centroid lies on the
middle column exactly.
"""

import random
import sys

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp

ROWS = 11
HALF = 32
SEED = 2

CAPACITORS = [
    ("CA", "INN1", 26), ("CAH", "CAH_T", 13), ("C6", "DAMP_R", 22), ("C6L", "C6L_T", 15),
    ("CIN1", "IN1_R", 20), ("C5", "IN1_R", 19), ("CIN1L", "CIN1L_T", 15), ("C5L", "C5L_T", 10),
    ("CB", "INN2", 104), ("CBH", "CBH_T", 245), ("C4", "CPL_R", 61), ("C4H", "C4H_T", 29),
    ("C3", "CPL_R", 7), ("C7", "IN7_R", 11), ("C7L", "C7L_T", 6),
]

# Columns of each top-plate net, the least that holds it and 65 in all
COLUMNS = {
    "CBH_T": 24, "INN2": 10, "CPL_R": 7, "IN1_R": 4, "C4H_T": 3, "INN1": 3, "DAMP_R": 2, "C6L_T": 2,
    "CIN1L_T": 2, "CAH_T": 2, "IN7_R": 2, "C5L_T": 2, "C7L_T": 2,
}


def solve_net(net, columns):
    """Units of each capacitor of a net in each of its columns, or None.

    A count n = 2h + o places h pairs of rows about the middle row and, when o is 1, the middle row
    itself, which only one capacitor of a column may take.
    """
    capacitors = [(name, units) for name, top, units in CAPACITORS if top == net]
    keys = [(name, column, kind) for name, _ in capacitors for column in columns for kind in "hou"]
    index = {key: i for i, key in enumerate(keys)}
    rows, lower, upper = [], [], []

    def constraint(terms, low, high):
        row = np.zeros(len(keys))
        for key, coefficient in terms:
            row[index[key]] += coefficient
        rows.append(row)
        lower.append(low)
        upper.append(high)

    for column in columns:
        constraint([((name, column, "h"), 2) for name, _ in capacitors]
                   + [((name, column, "o"), 1) for name, _ in capacitors], 1, ROWS)
        constraint([((name, column, "o"), 1) for name, _ in capacitors], 0, 1)
        for name, _ in capacitors:
            constraint([((name, column, "h"), 2), ((name, column, "o"), 1), ((name, column, "u"), -ROWS)],
                       -np.inf, 0)
            constraint([((name, column, "h"), 2), ((name, column, "o"), 1), ((name, column, "u"), -1)],
                       0, np.inf)
    for name, units in capacitors:
        constraint([((name, column, "h"), 2) for column in columns]
                   + [((name, column, "o"), 1) for column in columns], units, units)
        constraint([((name, column, "h"), 2 * column) for column in columns]
                   + [((name, column, "o"), column) for column in columns], 0, 0)

    # Spread: use as many columns as possible for each capacitor
    cost = np.zeros(len(keys))
    upper_bound = np.ones(len(keys))
    for name, _ in capacitors:
        for column in columns:
            cost[index[(name, column, "u")]] = -1
            upper_bound[index[(name, column, "h")]] = ROWS // 2
    result = milp(cost, constraints=LinearConstraint(np.array(rows), lower, upper),
                  integrality=np.ones(len(keys)), bounds=Bounds(np.zeros(len(keys)), upper_bound))
    if result.x is None:
        return None
    x = np.round(result.x).astype(int)
    return {(name, column): 2 * x[index[(name, column, "h")]] + x[index[(name, column, "o")]]
            for name, _ in capacitors for column in columns}


def place(seed):
    rng = random.Random(seed)
    free = set(range(-HALF, HALF + 1))
    assigned, counts = {}, {}
    order = sorted(COLUMNS, key=lambda net: sum(u for _, top, u in CAPACITORS if top == net))

    # Smaller nets first, one column in each band of the width
    for net in order[:-2]:
        bands = COLUMNS[net]
        for _ in range(600):
            chosen = []
            for band in range(bands):
                low = -HALF + (2 * HALF + 1) * band / bands
                high = -HALF + (2 * HALF + 1) * (band + 1) / bands
                options = [c for c in sorted(free) if low <= c < high and c not in chosen]
                if not options:
                    break
                chosen.append(rng.choice(options))
            if len(chosen) < bands:
                continue
            solution = solve_net(net, chosen)
            if solution is not None:
                break
        else:
            raise RuntimeError(f"no columns found for {net}")
        assigned[net] = chosen
        counts.update(solution)
        free -= set(chosen)

    # The two largest share what is left
    left = sorted(free)
    first, second = order[-2], order[-1]
    for _ in range(400):
        rng.shuffle(left)
        a, b = sorted(left[:COLUMNS[first]]), sorted(left[COLUMNS[first]:])
        solution_a = solve_net(first, a)
        solution_b = solve_net(second, b) if solution_a is not None else None
        if solution_b is not None:
            break
    else:
        raise RuntimeError("no columns found for the largest nets")
    assigned[first], assigned[second] = a, b
    counts.update(solution_a)
    counts.update(solution_b)
    return assigned, counts


def table(assigned, counts):
    net_of = {column: net for net, columns in assigned.items() for column in columns}
    lines = ["# Written by layout/sc_placement.py: one top-plate net a column, with the units of each capacitor",
             "# in it. Every capacitor's columns balance about the middle column.",
             "set columns {"]
    for column in range(-HALF, HALF + 1):
        net = net_of[column]
        parts = " ".join(f"{name} {counts[(name, column)]}" for name, top, _ in CAPACITORS
                         if top == net and counts[(name, column)])
        lines.append(f"    {column:3d} {net:8s} {{{parts}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: sc_placement.py OUTPUT.tcl", file=sys.stderr)
        return 2
    assigned, counts = place(SEED)
    with open(argv[0], "w") as handle:
        handle.write(table(assigned, counts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
