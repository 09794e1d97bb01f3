import json
import shutil
from pathlib import Path

import pytest
from matplotlib.image import imread

from measure.datasheet import (main, plot_response, read_config, read_report, response_data, status_text,
                               summarise, write_faults, write_table)
from measure.samples import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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


# FREQUENCY RESPONSE IN BOTH MODES

POINTS = {
    "filter": {"gain_100k_db": -0.02, "gain_500k_db": -3.05, "gain_2m_db": -39.4},
    "filter_fsel": {"gain_125k_db": -0.31, "gain_250k_db": -3.12, "gain_1m_db": -26.9},
}
CORNER_SHIFT = {"typical": 0.0, "slow_cold": -0.5, "fast_hot": 0.25}


def add_response(run):
    for corner, shift in CORNER_SHIFT.items():
        model = run / "spec" / "model" / corner
        model.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_response.csv", model / "response.csv")
        shutil.copy(CASES / "datasheet_response_fsel.csv", model / "response_fsel.csv")
        for bench, figures in POINTS.items():
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {value + shift:.6g}" for name, value in figures.items()] + ["power_mw = 1.21"]
            (folder / "post.log").write_text("\n".join(lines) + "\n")


def response_run(tmp_path):
    run, config = make_run(tmp_path)
    add_response(run)
    return run, config


def test_each_mode_takes_its_own_model_file_and_bench(tmp_path):
    run, _ = response_run(tmp_path)
    (low_title, low_reference, low), (high_title, high_reference, high) = response_data(str(run))
    assert (low_reference, high_reference) == ("500k", "250k")
    assert "FSEL low" in low_title and "FSEL high" in high_title
    assert low["typical"][0][1:3] == [100e3, 500e3] and low["typical"][1][1:3] == [-0.021, -3.012]
    assert high["typical"][0][1:3] == [125e3, 250e3] and high["typical"][1][1:3] == [-0.258, -3.015]
    assert low["typical"][2] == [(100e3, -0.02), (500e3, -3.05), (2e6, -39.4)]
    assert high["typical"][2] == [(125e3, -0.31), (250e3, -3.12), (1e6, -26.9)]
    assert high["slow_cold"][2] == [(125e3, -0.81), (250e3, -3.62), (1e6, -27.4)]
    assert high["fast_hot"][2][2] == (1e6, -26.65)


def test_the_plot_is_one_small_image(tmp_path):
    run, _ = response_run(tmp_path)
    image = tmp_path / "response.png"
    plot_response(str(run), str(image))
    assert imread(str(image)).shape[:2] == (360, 640)


def test_a_whole_run_writes_every_output(tmp_path):
    run, config = response_run(tmp_path)
    core = make_fault(tmp_path)
    outputs = [tmp_path / name for name in ("t.rst", "f.rst", "r.png")]
    assert main([str(run), "--config", str(config), "--core", *core, "--network", *core,
                 "--table", str(outputs[0]), "--faults", str(outputs[1]), "--response", str(outputs[2])]) == 0
    assert all(output.stat().st_size > 0 for output in outputs)
    assert outputs[1].read_text().count("A slip in the network.") == 2


@pytest.mark.parametrize("corner", ["typical", "fast_hot"])
def test_a_missing_fsel_response_fails(tmp_path, corner):
    run, config = response_run(tmp_path)
    (run / "spec" / "model" / corner / "response_fsel.csv").unlink()
    with pytest.raises(MeasureError, match=f"{corner}/response_fsel.csv"):
        response_data(str(run))
    assert main([str(run), "--config", str(config), "--table", str(tmp_path / "t.rst"),
                 "--response", str(tmp_path / "r.png")]) == 1
    assert not (tmp_path / "r.png").exists()


@pytest.mark.parametrize("name", ["gain_125k_db", "gain_250k_db", "gain_1m_db"])
def test_a_missing_fsel_figure_fails(tmp_path, name):
    run, _ = response_run(tmp_path)
    log = run / "spec" / "filter_fsel" / "slow_cold" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name)))
    with pytest.raises(MeasureError, match=f"filter_fsel at slow_cold: no {name}"):
        plot_response(str(run), str(tmp_path / "r.png"))
    assert not (tmp_path / "r.png").exists()


def test_a_missing_fsel_log_fails(tmp_path):
    run, _ = response_run(tmp_path)
    (run / "spec" / "filter_fsel" / "typical" / "post.log").unlink()
    with pytest.raises(MeasureError, match="filter_fsel/typical/post.log"):
        response_data(str(run))


def test_a_garbled_fsel_response_fails(tmp_path):
    run, _ = response_run(tmp_path)
    path = run / "spec" / "model" / "slow_cold" / "response_fsel.csv"
    path.write_text(path.read_text().replace("-3.015", "minus three"))
    with pytest.raises(MeasureError, match="response_fsel.csv"):
        response_data(str(run))


# STATISTIC ROWS

STATISTIC_ROW = """
[[bench]]
name = "mismatch"
deck = "{folder}/loop.sp"

[[spec]]
name = "offset_spread"
figure = "mismatch.offset_mv"
max = 0.5
unit = "mV"
samples = 20
statistic = "{statistic}"
about = "Offset over mismatch"
"""

# 19 samples at 0.1 mV and one at 0.5 mV: mean 0.12, sigma sqrt(0.008) = 0.0894427191
SAMPLES = [0.1] * 19
THREE_SIGMA_VALUES = ('offset_spread,"typical, 3sigma of 20 samples",-0.1483281573,mV,configured\n'
                      'offset_spread,"typical, 3sigma of 20 samples",0.3883281573,mV,configured\n')


def write_samples(run, corner, values, first_seed=1):
    for seed, value in enumerate(values, start=first_seed):
        folder = run / "spec" / "mismatch" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv           =  {value:.6e} from=  3.350000e-06 to=  3.400000e-06\n"
                                        f"vdd_mv = 1800\n")


def statistic_table(tmp_path, statistic="3sigma", values=THREE_SIGMA_VALUES, high_seed=20, edit=None):
    run, config = make_run(tmp_path, values=VALUES + values, report=edited_report(
        lambda report: report["checks"]["spec"]["items"].append({"name": "offset_spread", "status": "pass"})))
    config.write_text(config.read_text() + STATISTIC_ROW.format(folder=tmp_path, statistic=statistic))
    samples = SAMPLES[:]
    samples.insert(high_seed - 1, 0.5)
    write_samples(run, "typical", samples)
    if edit:
        edit(run, config)
    table = tmp_path / "table.rst"
    write_table(str(run), str(config), str(table))
    return table.read_text()


@pytest.mark.parametrize("high_seed", [1, 20])
def test_a_statistic_row_gives_its_samples_and_its_range(tmp_path, high_seed):
    text = statistic_table(tmp_path, high_seed=high_seed)
    cells = cells_of(text, "offset_spread")
    assert cells[1:4] == ["0.1", "0.12", "0.5"]
    assert cells[6] == "typical, 20 samples each, mean ± 3 sigma -0.1483 to 0.3883"
    assert cells[8] == "met"
    assert "the mean of the\ntypical corner's samples as Typ" in text


def test_a_table_without_statistic_rows_leaves_them_out(tmp_path):
    assert "judged on a statistic" not in table_of(tmp_path)


def test_the_lowest_seeds_are_the_row_samples(tmp_path):
    def more(run, config):
        write_samples(run, "typical", [9.0] * 10, first_seed=21)

    assert cells_of(statistic_table(tmp_path, edit=more), "offset_spread")[1:4] == ["0.1", "0.12", "0.5"]


def test_a_sigma_row_gives_one_value(tmp_path):
    values = 'offset_spread,"typical, sigma of 20 samples",0.0894427191,mV,configured\n'
    cells = cells_of(statistic_table(tmp_path, statistic="sigma", values=values), "offset_spread")
    assert cells[1:4] == ["0.1", "0.12", "0.5"]
    assert cells[6] == "typical, 20 samples each, sigma 0.08944"


def test_a_statistic_over_corners_spans_them(tmp_path):
    def corners(run, config):
        config.write_text(config.read_text().replace("samples = 20\n", 'samples = 20\ncorners = ["typical", "fast_hot"]\n'))
        write_samples(run, "fast_hot", [value + 1 for value in SAMPLES] + [1.5])

    fast_hot = ('offset_spread,"fast_hot, 3sigma of 20 samples",0.8516718427,mV,configured\n'
                'offset_spread,"fast_hot, 3sigma of 20 samples",1.3883281573,mV,configured\n')
    cells = cells_of(statistic_table(tmp_path, values=fast_hot + THREE_SIGMA_VALUES, edit=corners), "offset_spread")
    assert cells[1:4] == ["0.1", "0.12", "1.5"]
    assert cells[6] == "typical, fast_hot, 20 samples each, mean ± 3 sigma -0.1483 to 1.388"


def missing_sample(run, config):
    shutil.rmtree(run / "spec" / "mismatch" / "typical_sample_7")


def silent_sample(run, config):
    (run / "spec" / "mismatch" / "typical_sample_3" / "run.log").write_text("vdd_mv = 1800\n")


def failed_sample(run, config):
    (run / "spec" / "mismatch" / "typical_sample_3" / "run.log").write_text("offset_mv = failed\n")


def twice_printed(run, config):
    log = run / "spec" / "mismatch" / "typical_sample_3" / "run.log"
    log.write_text(log.read_text() + "offset_mv = 0.2\n")


@pytest.mark.parametrize("edit, message", [
    (missing_sample, "19 sample folders"),
    (silent_sample, "no offset_mv"),
    (failed_sample, "unreadable offset_mv"),
    (twice_printed, "not as one finite value"),
])
def test_a_broken_sample_fails(tmp_path, edit, message):
    with pytest.raises(MeasureError, match=message):
        statistic_table(tmp_path, edit=edit)


@pytest.mark.parametrize("values", [
    THREE_SIGMA_VALUES.replace("0.3883281573", "0.5"),
    THREE_SIGMA_VALUES.splitlines()[0] + "\n",
    THREE_SIGMA_VALUES + THREE_SIGMA_VALUES.replace("typical", "slow_cold"),
    THREE_SIGMA_VALUES.replace("3sigma of 20", "3sigma of 10"),
])
def test_a_statistic_unlike_its_samples_fails(tmp_path, values):
    with pytest.raises(MeasureError, match="offset_spread"):
        statistic_table(tmp_path, values=values)


@pytest.mark.parametrize("old, new", [('statistic = "3sigma"', 'statistic = "median"'), ("samples = 20", "samples = 1")])
def test_a_statistic_without_meaning_fails(tmp_path, old, new):
    def edit(run, config):
        config.write_text(config.read_text().replace(old, new))

    with pytest.raises(MeasureError, match="offset_spread"):
        statistic_table(tmp_path, edit=edit)


# THE PROJECT'S CONFIGURATION

WHOLE_FILTER_BENCHES = ("filter", "filter_fsel", "filter_fullscale", "filter_fullscale_fsel", "filter_fullscale_500k",
                        "filter_fullscale_250k_fsel", "offset_fsel", "recovery", "mode_change")


def test_every_row_of_the_project_is_in_the_table(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    settings = read_config("signoff/tubscf.toml")
    items = [{"name": row["name"], "status": "pass"} for row in settings["spec"] if not row.get("stretch")]
    notes = [f"stretch row {row['name']}, met: 1 at typical" for row in settings["spec"] if row.get("stretch")]
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items, "notes": notes}}}))
    write_table(str(run), "signoff/tubscf.toml", str(tmp_path / "table.rst"))
    text = (tmp_path / "table.rst").read_text()

    names = [row["name"] for row in settings["spec"]]
    assert [text.index(f"``{name}``") for name in names] == sorted(text.index(f"``{name}``") for name in names)
    benches = {row["name"]: row["figure"].partition(".")[0] for row in settings["spec"]}
    whole_filter = cells_of(text, next(name for name, bench in benches.items() if bench == "filter"))[7]
    assert whole_filter.startswith("extracted tubscf_core, tubscf_sc; schematic ")
    assert "filter_fsel" in benches.values()
    for name, bench in benches.items():
        if bench in WHOLE_FILTER_BENCHES:
            assert cells_of(text, name)[7] == whole_filter, name
    model = [name for name, bench in benches.items() if bench == "model"]
    assert model and all(cells_of(text, name)[7] == "model against " + whole_filter for name in model)
    for row in settings["spec"]:
        assert cells_of(text, row["name"])[8] == ("met (stretch)" if row.get("stretch") else "met")
