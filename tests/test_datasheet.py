import json

import pytest

from measure.datasheet import main, summarise, write_faults, write_table
from measure.samples import MeasureError

LIMITS = """
kind = "models"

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
"""

CONFIG = """
include = "{limits}"

[[spec]]
name = "leak"
figure = "switch.leak_pa"
max = 100
unit = "pA"
about = "Switch leakage"
"""

VALUES = """row,where,value,unit,netlist
gain,typical,-3.02,dB,schematic
gain,slow_cold,-3.04,dB,schematic
gain,fast_hot,-3.01,dB,schematic
margin,typical,90.0,deg,schematic
margin,typical,79.0,deg,schematic
margin,fast_hot,68.8,deg,schematic
leak,typical,0.5,pA,schematic
leak,fast_hot,3.2,pA,schematic
"""


def make_run(tmp_path, values=VALUES, statuses=None):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=limits))
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    items = [{"name": name, "status": status}
             for name, status in (statuses or {"gain": "pass", "margin": "pass", "leak": "fail"}).items()]
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}}}))
    return run, config


def cells_of(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``")
    return [line.strip()[2:] for line in lines[start + 1:start + 10]]


def test_table_gives_least_typical_and_greatest(tmp_path):
    run, config = make_run(tmp_path)
    table = tmp_path / "table.rst"
    write_table(str(run), str(config), str(table))
    text = table.read_text()
    gain = cells_of(text, "gain")
    assert gain[1:4] == ["-3.04", "-3.02", "-3.01"]
    assert gain[8] == "met"
    leak = cells_of(text, "leak")
    assert leak[1:4] == ["0.5", "0.5", "3.2"]
    assert leak[8] == "not met"
    assert text.index("``gain``") < text.index("``leak``")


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


def test_samples_are_counted_per_corner(tmp_path):
    values = "row,where,value,unit,netlist\n" + "".join(
        f"leak,{corner} sample {n},{n},pA,schematic\n" for corner in ("typical", "fast_hot") for n in (1, 2, 3))
    run, config = make_run(tmp_path, values)
    table = tmp_path / "table.rst"
    write_table(str(run), str(config), str(table))
    assert cells_of(table.read_text(), "leak")[6] == "typical, fast_hot, 3 samples each"


def test_unknown_corner_fails(tmp_path):
    run, config = make_run(tmp_path, VALUES.replace("fast_hot", "nokit_corner"))
    with pytest.raises(MeasureError):
        write_table(str(run), str(config), str(tmp_path / "table.rst"))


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


def test_stretch_row_status_comes_from_its_values(tmp_path):
    run, config = make_run(tmp_path)
    text = config.read_text() + '''
[[spec]]
name = "noise"
figure = "noise.output_uvrms"
max = 300
stretch = true
about = "Noise"
'''
    config.write_text(text)
    values = VALUES + "noise,typical,409,uV,schematic\nnoise,fast_hot,290,uV,schematic\n"
    (run / "spec" / "values.csv").write_text(values)
    table = tmp_path / "table.rst"
    write_table(str(run), str(config), str(table))
    assert cells_of(table.read_text(), "noise")[8] == "missed (stretch)"
    (run / "spec" / "values.csv").write_text(VALUES + "noise,typical,290,uV,schematic\n")
    write_table(str(run), str(config), str(table))
    assert cells_of(table.read_text(), "noise")[8] == "met (stretch)"
