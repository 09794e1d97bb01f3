import os
import re

import pytest

from layout import sc_placement

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "layout", "tubscf_sc_columns.tcl")


def read_table(path):
    columns = {}
    for line in open(path):
        match = re.match(r"\s*(-?\d+)\s+(\S+)\s+\{([^}]*)\}", line)
        if match:
            parts = match.group(3).split()
            columns[int(match.group(1))] = (match.group(2), dict(zip(parts[::2], map(int, parts[1::2]))))
    return columns


def test_committed_table_is_the_generator_output(tmp_path):
    output = tmp_path / "columns.tcl"
    assert sc_placement.main([str(output)]) == 0
    assert output.read_text() == open(TABLE).read()


def test_every_capacitor_is_whole_and_centred():
    columns = read_table(TABLE)
    assert sorted(columns) == list(range(-32, 33))
    top = {name: net for name, net, _ in sc_placement.CAPACITORS}
    for name, net, units in sc_placement.CAPACITORS:
        counts = {c: parts.get(name, 0) for c, (column_net, parts) in columns.items()}
        assert sum(counts.values()) == units, name
        assert sum(c * n for c, n in counts.items()) == 0, name
        assert all(columns[c][0] == net for c, n in counts.items() if n), name
    for column_net, parts in columns.values():
        assert sum(parts.values()) <= sc_placement.ROWS
        assert sum(n % 2 for n in parts.values()) <= 1
        assert all(top[name] == column_net for name in parts)


def test_odd_capacitor_alone_off_centre_has_no_solution():
    # C7 has 11 units; in the single column 3 its centroid cannot reach the middle
    assert sc_placement.solve_net("IN7_R", [3]) is None


def test_two_columns_balance_by_their_distances():
    # 15 units of C6L over columns 2 and -3 must be 9 and 6 (2 * 9 = 3 * 6)
    solution = sc_placement.solve_net("C6L_T", [2, -3])
    assert solution == {("C6L", 2): 9, ("C6L", -3): 6}


def test_usage_is_refused():
    assert sc_placement.main([]) == 2


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        read_table(os.path.join(ROOT, "layout", "no_such_columns.tcl"))
