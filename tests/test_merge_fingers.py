import os

import pytest

from layout import merge_fingers

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_fingers.spice")


def merged_lines():
    text, fingers, instances = merge_fingers.merge(open(CASE).read())
    return text.splitlines(), fingers, instances


def device(lines, name):
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1
    fields = found[0].split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_instance_with_their_areas():
    lines, fingers, instances = merged_lines()
    assert (fingers, instances) == (7, 4)
    # X0, X2 (drawn the other way round) and X5: the areas on OUT1 are 1, 8 and 3, on TAIL 2, 4 and 6
    nets, parameters = device(lines, "X0")
    assert nets == ["OUT1", "INN1", "TAIL", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert float(parameters["ad"]) == pytest.approx(4.0)
    assert float(parameters["as"]) == pytest.approx(4.0)
    assert float(parameters["pd"]) == pytest.approx(40.0)
    assert float(parameters["ps"]) == pytest.approx(40.0)
    assert (parameters["w"], parameters["l"], parameters["m"], parameters["mult"]) == ("5", "1", "3", "3")
    assert not any(line.split()[:1] in (["X2"], ["X5"]) for line in lines)


def test_other_length_and_continued_lines_stay_apart():
    lines, _, _ = merged_lines()
    nets, parameters = device(lines, "X3")
    assert float(parameters["ad"]) == pytest.approx(1500.0)
    assert "m" not in parameters and parameters["l"] == "2"
    nets, parameters = device(lines, "X4")
    assert nets[:4] == ["OUT1", "VDD", "VDD", "VDD"]
    assert (parameters["w"], parameters["l"]) == ("20", "1")


def test_shorted_dummies_merge_in_either_order():
    lines, _, _ = merged_lines()
    _, parameters = device(lines, "X1")
    assert (parameters["m"], parameters["mult"]) == ("2", "2")
    assert float(parameters["as"]) == pytest.approx(0.29)
    assert float(parameters["ad"]) == pytest.approx(0.58)


def test_other_lines_pass_unchanged_and_in_place():
    lines, _, _ = merged_lines()
    assert lines[0].startswith("* parallel fingers merged")
    assert lines[1:3] == ["* tubscf_core, a few fingers as Magic extracts them",
                          ".subckt tubscf_core INN1 OUT1 TAIL VDD VSS"]
    assert "X6 INN1 OUT1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in lines
    assert lines[-2:] == ["Cw0 INN1 VSS 1.5e-15", ".ends tubscf_core"]
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert names == ["X0", "X1", "X3", "X4", "X6"]


@pytest.mark.parametrize("old, new", [
    ("ad=1 pd=10 as=2 ps=20 w=5 l=1\n", "pd=10 as=2 ps=20 w=5 l=1\n"),
    ("ad=1.5k", "ad=1.5q"),
    ("ad=4 pd=40", "ad=4 pd"),
    ("w=20 l=1", "w=20 l=1 m=2"),
    ("X0 OUT1 INN1 TAIL VSS sky130", "X0 OUT1 INN1 sky130"),
])
def test_garbled_transistor_fails(old, new):
    text = open(CASE).read()
    assert old in text
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.replace(old, new, 1))


def test_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 A B sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n")


def test_main_writes_and_a_missing_file_fails(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([CASE, str(target)]) == 0
    assert "7 transistor fingers as 4 instances" in capsys.readouterr().out
    assert target.read_text().splitlines() == merged_lines()[0]
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(target)]) == 1
    assert merge_fingers.main([CASE]) == 2
