import json
import shutil
from pathlib import Path

import pytest

from measure.datasheet import main, read_report, status_text, summarise, write_faults, write_table
from measure.samples import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "datasheet_report.json"

LIMITS = """
kind = "models"

[[corner]]
name = "typical"
process = "tt"

[[corner]]
name = "slow_cold"
process = "ss"

[[corner]]
name = "fast_hot"
process = "ff"

[[spec]]
name = "gain"
figure = "filter.gain_db"
min = -3.5
max = -2.5
unit = "dB"
about = "Gain at 500 kHz"

[[spec]]
name = "margin"
figure = "amp_loop.phase_margin_deg"
min = 55
unit = "deg"
about = "Phase margin"

[[spec]]
name = "noise"
figure = "noise.output_uvrms"
max = 300
unit = "uV"
stretch = true
about = "Noise"

[[spec]]
name = "thd"
figure = "model.thd_db"
max = -60
unit = "dB"
stretch = true
about = "Distortion of the model"

[[spec]]
name = "failures"
figure = "sequencer.failures"
max = 0
corners = ["typical"]
about = "Failed cases"
"""

CONFIG = """
include = "{folder}/limits.toml"

[library]
cells = ["blk_core", "blk_net"]

[[cell]]
name = "blk_core"
layout = "build/blk_core.gds"

[[bench]]
name = "filter"
deck = "{folder}/filter.sp"

[[bench]]
name = "noise"
deck = "{folder}/filter.sp"

[[bench]]
name = "amp_loop"
deck = "{folder}/loop.sp"

[[bench]]
name = "switch"
deck = "{folder}/switch.sp"

[[bench]]
name = "model"
command = "python3 -m model.characterise"
cell = ["blk_core", "blk_net"]

[[bench]]
name = "sequencer"
command = "sh sequencer.sh"
no_corners = "the logic runs in Icarus"

[[spec]]
name = "leak"
figure = "switch.leak_pa"
max = 1
unit = "pA"
about = "Switch leakage"
"""

DECKS = {
    "cells/top.spice": ".include net.spice\n.subckt top in out\nXCORE in mid blk_core\nXNET mid out blk_net\n.ends\n",
    "cells/net.spice": ".subckt blk_net a b\nR1 a b 1k\n.ends\n",
    "cells/switch.spice": ".subckt blk_switch a b en\nXM1 a en b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    "filter.sp": "* filter bench\n.include cells/top.spice\nVDD vdd 0 {vdd}\nXDUT in out top $ the macro\n"
                 ".control\nxbogus\n.endc\n.end\n",
    "loop.sp": "* loop bench\n.include cells/top.spice\nXCORE a b blk_core\nXNET a b\n+ blk_net\n.end\n",
    "switch.sp": "* switch bench\n.include cells/switch.spice\nXS1 a b en blk_switch\n"
                 "XINV a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1\n.end\n",
}

VALUES = """row,where,value,unit,netlist
gain,typical,-3.02,dB,configured
gain,slow_cold,-3.04,dB,configured
gain,fast_hot,-3.01,dB,configured
margin,typical,90.0,deg,configured
margin,typical,79.0,deg,configured
margin,fast_hot,68.8,deg,configured
leak,typical,0.5,pA,configured
leak,fast_hot,3.2,pA,configured
noise,typical,409,uV,configured
noise,fast_hot,290,uV,configured
thd,typical,-103.7,dB,configured
thd,slow_cold,-93.0,dB,configured
thd,fast_hot,-101.2,dB,configured
failures,typical,0,,configured
"""


def make_run(tmp_path, values=VALUES, report=None):
    for name, text in DECKS.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(folder=tmp_path))
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    if report is None:
        shutil.copy(REPORT, run / "report.json")
    else:
        (run / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    return run, config


def edited_report(change):
    report = json.loads(REPORT.read_text())
    change(report)
    return report


def table_of(tmp_path, **run):
    run, config = make_run(tmp_path, **run)
    table = tmp_path / "table.rst"
    write_table(str(run), str(config), str(table))
    return table.read_text()


def cells_of(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``")
    return [line.strip()[2:] for line in lines[start + 1:start + 10]]


# FIGURES

def test_table_gives_least_typical_and_greatest(tmp_path):
    text = table_of(tmp_path)
    assert cells_of(text, "gain")[1:4] == ["-3.04", "-3.02", "-3.01"]
    assert cells_of(text, "leak")[1:4] == ["0.5", "0.5", "3.2"]
    assert text.index("``gain``") < text.index("``failures``") < text.index("``leak``")
    assert "(verdict OPEN)" in text


def test_typical_is_the_worst_against_the_limit_in_either_order():
    row_min = {"min": 55}
    row_max = {"max": 100}
    first = [("typical", 90.0), ("typical", 79.0)]
    second = list(reversed(first))
    assert summarise(first, row_min)[1] == 79.0
    assert summarise(second, row_min)[1] == 79.0
    assert summarise(first, row_max)[1] == 90.0
    assert summarise(second, row_max)[1] == 90.0
    band = {"min": -3.5, "max": -2.5}
    assert summarise([("typical", -3.4), ("typical", -2.9)], band)[1] == -3.4
    assert summarise([("typical", -2.9), ("typical", -3.4)], band)[1] == -3.4


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        table_of(tmp_path, values=VALUES.replace("fast_hot", "nokit_corner"))


def test_garbled_value_fails(tmp_path):
    run, config = make_run(tmp_path, VALUES.replace("-3.04", "minus three"))
    assert main([str(run), "--config", str(config), "--table", str(tmp_path / "t.rst"),
                 "--response", str(tmp_path / "r.png")]) == 1


def test_missing_run_fails(tmp_path):
    run, config = make_run(tmp_path)
    assert main([str(tmp_path / "none"), "--config", str(config), "--table", str(tmp_path / "t.rst"),
                 "--response", str(tmp_path / "r.png")]) == 1


def test_missing_response_fails(tmp_path):
    run, config = make_run(tmp_path)
    assert main([str(run), "--config", str(config), "--table", str(tmp_path / "t.rst"),
                 "--response", str(tmp_path / "r.png")]) == 1
    assert not (tmp_path / "r.png").exists()


# STATUS FROM THE REPORT

def test_status_of_each_row_comes_from_the_report(tmp_path):
    text = table_of(tmp_path)
    assert cells_of(text, "gain")[8] == "met"
    assert cells_of(text, "leak")[8] == "not met (open)"
    assert cells_of(text, "noise")[8] == "missed (stretch)"
    assert cells_of(text, "thd")[8] == "met (stretch)"
    assert cells_of(text, "failures")[8] == "met"


def test_status_is_not_recomputed_from_the_values(tmp_path):
    def swap(report):
        spec = report["checks"]["spec"]
        spec["items"][0]["status"] = "fail"
        spec["notes"][1] = spec["notes"][1].replace("missed", "met")
        spec["items"][1]["status"] = "error"

    text = table_of(tmp_path, report=edited_report(swap))
    assert cells_of(text, "gain")[8] == "not met"
    assert cells_of(text, "margin")[8] == "not run (error)"
    assert cells_of(text, "noise")[8] == "met (stretch)"


@pytest.mark.parametrize("statuses", [("pass", "fail"), ("fail", "pass")])
def test_a_row_reported_twice_takes_its_worst_item(tmp_path, statuses):
    items = [{"name": "gain", "status": status} for status in statuses]
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "FAIL", "checks": {"spec": {"items": items, "notes": []}}}))
    assert status_text({"name": "gain"}, read_report(str(path))[1]) == "not met"


@pytest.mark.parametrize("name", ["gain", "failures"])
def test_a_binding_row_missing_from_the_report_fails(tmp_path, name):
    def drop(report):
        spec = report["checks"]["spec"]
        spec["items"] = [item for item in spec["items"] if item["name"] != name]

    with pytest.raises(MeasureError, match=name):
        table_of(tmp_path, report=edited_report(drop))


def test_a_stretch_row_missing_from_the_report_fails(tmp_path):
    def drop(report):
        spec = report["checks"]["spec"]
        spec["notes"] = [note for note in spec["notes"] if "stretch row thd" not in note]

    with pytest.raises(MeasureError, match="thd"):
        table_of(tmp_path, report=edited_report(drop))


def test_a_stretch_row_reported_as_binding_fails(tmp_path):
    def bind(report):
        report["checks"]["spec"]["items"].append({"name": "noise", "status": "pass", "text": ""})

    with pytest.raises(MeasureError, match="noise"):
        table_of(tmp_path, report=edited_report(bind))


@pytest.mark.parametrize("report", [
    "",
    '{"verdict": "OPEN", "checks": {"spec": {"items": [',
    "[1, 2, 3]",
    {"verdict": "OPEN", "checks": {}},
    {"checks": {"spec": {"items": [], "notes": []}}},
    {"verdict": "OPEN", "checks": {"spec": {"items": [{"status": "pass"}]}}},
    {"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "gain", "status": "maybe"}]}}},
    {"verdict": "PARTIAL", "not_run": ["spec"], "checks": {}},
])
def test_a_garbled_report_fails(tmp_path, report):
    with pytest.raises(MeasureError):
        table_of(tmp_path, report=report)


def test_a_missing_report_fails(tmp_path):
    run, config = make_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(MeasureError, match="report.json"):
        write_table(str(run), str(config), str(tmp_path / "table.rst"))
    assert main([str(run), "--config", str(config), "--table", str(tmp_path / "t.rst"),
                 "--response", str(tmp_path / "r.png")]) == 1


# SOURCE AND CORNERS FROM THE CONFIGURATION

def test_source_follows_the_cells_of_each_bench(tmp_path):
    text = table_of(tmp_path)
    assert cells_of(text, "gain")[7] == "extracted blk_core; schematic blk_net"
    assert cells_of(text, "margin")[7] == "extracted blk_core; schematic blk_net"
    assert cells_of(text, "leak")[7] == "schematic blk_switch"
    assert cells_of(text, "thd")[7] == "model against extracted blk_core; schematic blk_net"
    assert cells_of(text, "failures")[7] == "own command, no corner"


def test_a_core_without_layout_is_a_schematic(tmp_path):
    run, config = make_run(tmp_path)
    config.write_text(config.read_text().replace('layout = "build/blk_core.gds"\n', ""))
    table = tmp_path / "table.rst"
    write_table(str(run), str(config), str(table))
    assert cells_of(table.read_text(), "gain")[7] == "schematic blk_core, blk_net"


def test_where_follows_the_corners_of_each_row(tmp_path):
    text = table_of(tmp_path)
    assert cells_of(text, "gain")[6] == "typical, slow_cold, fast_hot"
    assert cells_of(text, "failures")[6] == "once, no corner"


def test_samples_are_counted_per_corner(tmp_path):
    run, config = make_run(tmp_path)
    config.write_text(config.read_text().replace('max = 1\n', 'max = 1\nsamples = 3\n'))
    table = tmp_path / "table.rst"
    write_table(str(run), str(config), str(table))
    assert cells_of(table.read_text(), "leak")[6] == "typical, 3 samples each"
    config.write_text(config.read_text().replace('samples = 3\n', 'samples = 3\ncorners = ["typical", "fast_hot"]\n'))
    write_table(str(run), str(config), str(table))
    assert cells_of(table.read_text(), "leak")[6] == "typical, fast_hot, 3 samples each"


def test_a_row_without_its_bench_fails(tmp_path):
    run, config = make_run(tmp_path)
    config.write_text(config.read_text().replace('figure = "switch.leak_pa"', 'figure = "nobench.leak_pa"'))
    with pytest.raises(MeasureError, match="nobench"):
        write_table(str(run), str(config), str(tmp_path / "table.rst"))


def test_a_deck_that_places_no_cell_fails(tmp_path):
    run, config = make_run(tmp_path)
    (tmp_path / "switch.sp").write_text("* switch bench\nR1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="switch.sp"):
        write_table(str(run), str(config), str(tmp_path / "table.rst"))


def test_a_missing_deck_fails(tmp_path):
    run, config = make_run(tmp_path)
    (tmp_path / "loop.sp").unlink()
    with pytest.raises(MeasureError, match="loop.sp"):
        write_table(str(run), str(config), str(tmp_path / "table.rst"))


# PLANTED FAULTS

FAULT_CONFIG = """
[[fault]]
name = "slip"
patch = "{patch}"
fails = "spec:gain"
"""


def make_fault(tmp_path, header="Deliberate test bug: a slip in the network.\n", status="pass"):
    patch = tmp_path / "slip.patch"
    patch.write_text(header + "\n--- a/cells/x.spice\n+++ b/cells/x.spice\n")
    config = tmp_path / "faults.toml"
    config.write_text(FAULT_CONFIG.format(patch=patch))
    run = tmp_path / "faultrun"
    run.mkdir()
    items = [{"name": "slip", "status": status, "text": "caught by spec:gain: -4 dB at typical"}]
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"faults": {"items": items}}}))
    return str(run), str(config)


def test_fault_table_names_slip_and_result(tmp_path):
    output = tmp_path / "faults.rst"
    write_faults([make_fault(tmp_path)], str(output))
    text = output.read_text()
    assert "A slip in the network." in text
    assert "caught by spec:gain: -4 dB at typical" in text
    assert "not caught" not in text


def test_fault_not_caught_is_said(tmp_path):
    output = tmp_path / "faults.rst"
    write_faults([make_fault(tmp_path, status="fail")], str(output))
    assert "not caught (fail)" in output.read_text()


def test_fault_patch_without_its_header_fails(tmp_path):
    with pytest.raises(MeasureError):
        write_faults([make_fault(tmp_path, header="A slip.\n")], str(tmp_path / "faults.rst"))


def test_fault_without_a_result_fails(tmp_path):
    run, config = make_fault(tmp_path)
    (tmp_path / "faultrun" / "report.json").write_text(json.dumps({"checks": {"faults": {"items": []}}}))
    with pytest.raises(MeasureError):
        write_faults([(run, config)], str(tmp_path / "faults.rst"))
