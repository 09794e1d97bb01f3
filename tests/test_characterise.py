import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.filter import reference_gain_db
from measure.samples import MeasureError, thd_db, tone_gain_db
from model.characterise import agreement_db, model_figures, model_records
from model.icarus import MODEL, run_model, simulate
from model.network import CAPACITORS, MODE_ARRAYS, mode_counts
from model.switch import SWITCH_DEGREE

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FS = 5e6
VCM = 0.9
# counts of every array as built, FSEL low taking the L arrays and FSEL high the H arrays
DESIGN = {"XCA": 26, "XCAH": 13, "XCB": 104, "XCBH": 245, "XC6": 22, "XC6L": 15, "XCIN1": 20, "XCIN1L": 15,
          "XC5": 19, "XC5L": 10, "XC4": 61, "XC4H": 29, "XC3": 7, "XC7": 11, "XC7L": 6}
LOW = mode_counts(DESIGN, False)
HIGH = mode_counts(DESIGN, True)

# reference responses: b0 of the numerator b0 (z + 1)^2, then a1 and a2 of the denominator
REFERENCE = {False: (0.067455, -1.142980, 0.412802), True: (0.020083, -1.561018, 0.641352)}


# IDEAL AMPLIFIERS

def ideal(counts, gain=1e12):
    parameters = {"unit_f": 34.4e-15, "inn1_f": 0.0, "inn2_f": 0.0, "inn1_fsel_f": 0.0, "inn2_fsel_f": 0.0}
    parameters.update(switch_parameters([1e6]))
    parameters.update({CAPACITORS[name]: float(count) for name, count in counts.items()})
    for amp in (1, 2):
        parameters[f"curve{amp}_k1"] = -1 / gain
        for order in range(2, 10):
            parameters[f"curve{amp}_k{order}"] = 0.0
        parameters[f"low{amp}_v"] = -10.0
        parameters[f"high{amp}_v"] = 10.0
        for suffix in ("", "_fsel"):
            for phase in ("p1", "p2"):
                parameters[f"gbw{amp}_{phase}{suffix}_hz"] = 1e13
                parameters[f"rise{amp}_{phase}{suffix}_v_per_us"] = 1e9
                parameters[f"fall{amp}_{phase}{suffix}_v_per_us"] = 1e9
    return parameters


def switch_parameters(conductance):
    """Switch conductance polynomial in S/V^k, the orders not given set to zero."""
    padded = list(conductance) + [0.0] * (SWITCH_DEGREE + 1 - len(conductance))
    return {f"switch_g{order}": value for order, value in enumerate(padded)}


def reference_totals(ca, cb, c4, high):
    """Real-valued capacitors that realise one mode's reference response exactly around CA, CB and C4."""
    b0, a1, a2 = REFERENCE[high]
    feedback = ca / a2
    k4 = c4 / cb
    return {"XCA": ca, "XCB": cb, "XC4": c4,
            "XC6": feedback - ca,
            "XC5": feedback * (1 + a1 + a2) / k4,
            "XCIN1": feedback * b0 * (a2 + 1 / a2 + 2) / k4,
            "XC3": cb * b0,
            "XC7": cb * b0 / a2}


def split_counts(low, high):
    """Fixed and mode arrays that give these totals in the two modes."""
    counts = {}
    for name, (fixed, in_high) in MODE_ARRAYS.items():
        base = low[fixed] if in_high else high[fixed]
        counts[fixed] = base
        counts[name] = (high[fixed] if in_high else low[fixed]) - base
        assert counts[name] > 0
    counts["XC3"] = low["XC3"]
    return counts


def reference_counts():
    low = reference_totals(26, 104, 61, False)
    # CB in FSEL high keeps C3 as it is in FSEL low
    high = reference_totals(39, low["XC3"] / REFERENCE[True][0], 90, True)
    assert high["XC3"] == pytest.approx(low["XC3"])
    return split_counts(low, high)


def count_response_db(totals, frequency):
    """Charge equations of the network, one clock period, solved by hand for ideal amplifiers."""
    c = totals
    a = c["XCA"] / (c["XCA"] + c["XC6"])
    b = c["XCIN1"] / (c["XCA"] + c["XC6"])
    d = c["XC5"] / (c["XCA"] + c["XC6"])
    k3, k4, k7 = (c[name] / c["XCB"] for name in ("XC3", "XC4", "XC7"))
    z = np.exp(-2j * np.pi * frequency / FS)
    numerator = (-k3 + k7 * z) * (1 - a * z) - k4 * b * z
    denominator = (1 - z) * (1 - a * z) + k4 * d * z
    return 20 * np.log10(np.abs(numerator / denominator))


def model_gains(folder, parameters, frequencies, high=False, amplitude=0.1):
    records = [(frequency, amplitude, 100, 500, high) for frequency in frequencies]
    folder.mkdir(parents=True, exist_ok=True)
    results = run_model(folder, parameters, VCM, records)
    return [tone_gain_db(inputs, outputs, frequency, FS)
            for frequency, (inputs, outputs) in zip(frequencies, results)]


# KNOWN ANSWERS OF THE MODEL

@pytest.mark.parametrize("high, corner", [(False, 500e3), (True, 250e3)])
def test_reference_response(tmp_path, high, corner):
    low, middle, stop = model_gains(tmp_path, ideal(reference_counts()), [10e3, corner, 1e6], high)
    assert low == pytest.approx(0.0, abs=0.002)
    assert middle == pytest.approx(-3.010, abs=0.002)
    reference = "250k" if high else "500k"
    assert stop == pytest.approx(float(reference_gain_db(1e6, reference=reference)), abs=0.002)


@pytest.mark.parametrize("high", [False, True])
def test_design_counts_follow_their_equations(tmp_path, high):
    frequencies = [10e3, 200e3, 500e3, 1e6, 2e6]
    gains = model_gains(tmp_path, ideal(DESIGN), frequencies, high)
    totals = HIGH if high else LOW
    for frequency, gain in zip(frequencies, gains):
        assert gain == pytest.approx(count_response_db(totals, frequency), abs=0.002)


def test_design_counts_meet_the_references(tmp_path):
    low, = model_gains(tmp_path / "low", ideal(DESIGN), [500e3])
    high, = model_gains(tmp_path / "high", ideal(DESIGN), [250e3], True)
    assert low == pytest.approx(float(reference_gain_db(500e3)), abs=0.03)
    assert high == pytest.approx(float(reference_gain_db(250e3, reference="250k")), abs=0.05)


# Steady state of the charge equations at DC with amplifier gain A, solved by hand: -0.1199 dB at
# A = 200 and -0.2215 dB at A = 100, against -0.0197 dB for the design counts with ideal amplifiers.
@pytest.mark.parametrize("gain, expected", [(200, 0.98629142), (100, 0.97482151)])
def test_finite_gain_at_dc(tmp_path, gain, expected):
    bench = dc_bench(ideal(DESIGN, gain), "vin = vcm + 0.1;", "repeat (200) @(negedge valid);\n"
                     "        $display(\"out %.9f\", vout - vcm);")
    assert float(run_bench(tmp_path, bench)["out"]) == pytest.approx(-0.1 * expected, abs=2e-6)


def test_slow_amplifier_loses_gain(tmp_path):
    slow = ideal(DESIGN)
    for amp in (1, 2):
        for phase in ("p1", "p2"):
            slow[f"gbw{amp}_{phase}_hz"] = 3e6
    fast_gain, = model_gains(tmp_path / "fast", ideal(DESIGN), [500e3])
    slow_gain, = model_gains(tmp_path / "slow", slow, [500e3])
    assert slow_gain < fast_gain - 0.1


@pytest.mark.parametrize("slow_mode, fast_mode", [("", "_fsel"), ("_fsel", "")])
def test_each_mode_takes_its_own_speed(tmp_path, slow_mode, fast_mode):
    parameters = ideal(DESIGN)
    for amp in (1, 2):
        for phase in ("p1", "p2"):
            parameters[f"gbw{amp}_{phase}{slow_mode}_hz"] = 3e6
    low, = model_gains(tmp_path / "low", parameters, [500e3])
    high, = model_gains(tmp_path / "high", parameters, [250e3], True)
    ideal_low = count_response_db(LOW, 500e3)
    ideal_high = count_response_db(HIGH, 250e3)
    slowed, kept = (low - ideal_low, high - ideal_high) if slow_mode == "" else (high - ideal_high, low - ideal_low)
    assert slowed < -0.1
    assert kept == pytest.approx(0.0, abs=0.002)


# MODE CHANGE
# The first output sample after a change at p2d's falling edge, from the charge equations. Both ways the
# islands keep the fixed arrays' charge: an array that leaves takes its share, one that joins brings none.

def first_sample_after_change(old, new, x, kept=None):
    """kept: the capacitors whose charge each island keeps, the fixed arrays unless given."""
    kept = kept or {name: DESIGN[name] for name in ("XCA", "XCB", "XC5", "XC7", "XCIN1")}
    out1 = (old["XC7"] - old["XC3"]) * x / old["XC4"]
    out2 = (old["XC6"] * out1 - old["XCIN1"] * x) / old["XC5"]
    out1 = (kept["XCA"] * out1 + kept["XCIN1"] * x + kept["XC5"] * out2) / (new["XCA"] + new["XC6"])
    out2 = (kept["XCB"] * out2 + kept["XC7"] * x) / new["XCB"]
    return out2 - (new["XC4"] * out1 + new["XC3"] * x) / new["XCB"]


def settled_dc(totals, x):
    return x * (totals["XC6"] * (totals["XC7"] - totals["XC3"]) / totals["XC4"] - totals["XCIN1"]) / totals["XC5"]


def change_bench(start, with_hold):
    if with_hold:
        # HOLD falls while CLK is low, so p1 comes first, as in a normal cycle
        change = """hold = 1'b1;
        #1000 fsel = ~fsel;
        #1100 hold = 1'b0;"""
    else:
        change = "fsel = ~fsel;"
    return f"""fsel = 1'b{start};
        repeat (150) @(negedge valid);
        $display("before %.9f", vout - vcm);
        {change}
        @(negedge valid);
        $display("first %.9f", vout - vcm);
        @(negedge valid);
        $display("second %.9f", vout - vcm);
        repeat (150) @(negedge valid);
        $display("after %.9f", vout - vcm);"""


@pytest.mark.parametrize("start", [0, 1])
def test_mode_change_conserves_charge(tmp_path, start):
    old, new = (HIGH, LOW) if start else (LOW, HIGH)
    x = 0.3
    printed = run_bench(tmp_path, dc_bench(ideal(DESIGN), f"vin = vcm + {x};", change_bench(start, False)))
    expected = first_sample_after_change(old, new, x)
    assert float(printed["before"]) == pytest.approx(settled_dc(old, x), abs=1e-6)
    assert float(printed["first"]) == pytest.approx(expected, abs=2e-6)
    assert float(printed["after"]) == pytest.approx(settled_dc(new, x), abs=1e-6)

    # arrays that joined or left holding the voltages of the others would land millivolts away
    assert abs(first_sample_after_change(old, new, x, kept=new) - expected) > 1e-3


@pytest.mark.parametrize("start", [0, 1])
def test_mode_waits_for_p2d_after_hold(tmp_path, start):
    old, new = (HIGH, LOW) if start else (LOW, HIGH)
    x = 0.3
    printed = run_bench(tmp_path, dc_bench(ideal(DESIGN), f"vin = vcm + {x};", change_bench(start, True)))
    expected = first_sample_after_change(old, new, x)
    # the first cycle after HOLD runs in the old mode, and its p2d edge brings the new one
    assert float(printed["first"]) == pytest.approx(settled_dc(old, x), abs=1e-6)
    assert float(printed["second"]) == pytest.approx(expected, abs=2e-6)
    assert abs(expected - settled_dc(old, x)) > 1e-3


def test_unknown_fsel_fails(tmp_path):
    bench = dc_bench(ideal(DESIGN), "vin = vcm;", "fsel = 1'bx;\n        repeat (3) @(negedge valid);")
    tmp_path.mkdir(exist_ok=True)
    with pytest.raises(MeasureError, match="FSEL is x"):
        simulate(tmp_path, bench)


# SWITCH TRACKING
# The bottom-plate switches of the input branches pass VIN in p2 less the drop of the branch current across them.
# A level-dependent on-resistance turns that drop into distortion, which grows with the slope of VIN.

def model_thd(folder, parameters, frequency=100e3):
    folder.mkdir(parents=True, exist_ok=True)
    results = run_model(folder, parameters, VCM, [(frequency, 0.4, 250, 1000, False)])
    return thd_db(results[0][1], frequency, FS)


def test_linear_switch_adds_no_distortion(tmp_path):
    parameters = ideal(DESIGN)
    parameters.update(switch_parameters([1 / 1000]))
    assert model_thd(tmp_path, parameters) < -120


@pytest.mark.parametrize("first, second", [("single", "double"), ("double", "single")])
def test_switch_distortion_scales(tmp_path, first, second):
    # 10 kOhm whose conductance moves 10 % or 20 % a volt: HD2 from the drop's level dependence
    slopes = {"single": 1e-5, "double": 2e-5}
    thd = {}
    for name in (first, second):
        parameters = ideal(DESIGN)
        parameters.update(switch_parameters([1e-4, slopes[name]]))
        thd[name] = model_thd(tmp_path / name, parameters)
    # R0 a A^2 w CIN1 / 2 over A alone gives -76.5 dB; C3 and C7 add to it
    assert thd["single"] == pytest.approx(-76.0, abs=1.0)
    assert thd["double"] - thd["single"] == pytest.approx(6.02, abs=0.1)


def test_switch_distortion_grows_with_frequency(tmp_path):
    parameters = ideal(DESIGN)
    parameters.update(switch_parameters([1e-4, 1e-5]))
    low = model_thd(tmp_path / "low", parameters, 50e3)
    high = model_thd(tmp_path / "high", parameters, 100e3)
    assert high - low == pytest.approx(6.0, abs=0.1)


# CONTROLS

def dc_bench(parameters, stimulus, body):
    overrides = ",\n".join(f"        .{name}({value!r})" for name, value in parameters.items())
    return f"""`timescale 1ns/1ps
module control_bench;
    logic clk = 1'b0, hold = 1'b0, fb1 = 1'b0, fb2 = 1'b0, sel1 = 1'b0, sel2 = 1'b0, fsel = 1'b0;
    real vin, vcm, vout, atest;
    logic valid;
    integer rises = 0;
    tubscf_model #(
{overrides}
    ) dut (.*);
    always #100 clk = ~clk;
    always @(posedge valid) rises = rises + 1;
    initial begin
        vcm = 0.9;
        {stimulus}
        {body}
        $finish;
    end
endmodule
"""


def run_bench(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "control.sv").write_text(text)
    subprocess.run(["iverilog", "-g2012", "-o", "control.vvp", str(MODEL), "control.sv"], cwd=folder, check=True)
    result = subprocess.run(["vvp", "-n", "control.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    assert "ERROR" not in result.stdout
    return dict(line.split()[:2] for line in result.stdout.splitlines() if len(line.split()) >= 2)


def test_hold_and_test_mode(tmp_path):
    parameters = dict(ideal(DESIGN), offset1_v=0.0021, offset2_v=-0.0013)
    body = """repeat (3) @(negedge valid);
        hold = 1'b1;
        #400 rises = 0;
        #2000 $display("rises %0d", rises);
        $display("idle %.6f", atest);
        fb1 = 1'b1;
        sel1 = 1'b1;
        #100 $display("one %.6f", atest);
        sel1 = 1'b0;
        fb1 = 1'b0;
        fb2 = 1'b1;
        sel2 = 1'b1;
        #100 $display("two %.6f", atest);
        fb2 = 1'b0;
        sel2 = 1'b0;
        hold = 1'b0;
        #1000 $display("after %0d", rises);"""
    printed = run_bench(tmp_path, dc_bench(parameters, "vin = vcm;", body))
    assert int(printed["rises"]) == 0
    assert float(printed["idle"]) == 0.0
    assert float(printed["one"]) == pytest.approx(0.9021, abs=1e-6)
    assert float(printed["two"]) == pytest.approx(0.8987, abs=1e-6)
    assert int(printed["after"]) == 5


# FIGURES

@pytest.mark.parametrize("model, transistors", [(-3.02, -3.25), (-3.25, -3.02)])
def test_agreement_either_sign(model, transistors):
    assert agreement_db(model, transistors) == pytest.approx(0.23)


def test_records_of_both_modes():
    records = model_records()
    modes = [mode for _, mode, _ in records]
    # FSEL low first, so the run changes mode once
    assert modes == sorted(modes, key=["500k", "250k"].index)
    assert [record[4] for _, _, record in records] == [mode == "250k" for mode in modes]
    thd = {mode: record for what, mode, record in records if what == "thd"}
    assert thd["500k"][:2] == (100e3, 0.4)
    assert thd["250k"][:2] == (50e3, 0.4)
    responses = {(mode, record[0]) for what, mode, record in records if what == "response"}
    assert {("500k", 500e3), ("250k", 250e3), ("250k", 50e3)} <= responses


def test_figures_by_mode():
    count = 500
    k = np.arange(count)
    tone = np.sin(2 * np.pi * 25 * k / count)
    records = [("response", "500k", (250e3, 0.1, 0, count, False)),
               ("response", "250k", (250e3, 0.1, 0, count, True)),
               ("thd", "250k", (250e3, 0.4, 0, count, True))]
    results = [(tone, 0.5 * tone), (tone, 0.25 * tone), (tone, tone + 1e-3 * np.sin(4 * np.pi * 25 * k / count))]
    response, distortion = model_figures(records, results)
    assert response["500k"][250e3] == pytest.approx(-6.02, abs=0.01)
    assert response["250k"][250e3] == pytest.approx(-12.04, abs=0.01)
    assert distortion == {"250k": pytest.approx(-60.0, abs=0.01)}


# FAILURES

def command(environment, module="model.characterise"):
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)


def bench_environment(folder):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text((CASES / "model_network.spice").read_text())
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VCM="0.9")


@pytest.mark.parametrize("module", ["model.characterise", "model.offset"])
@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_VDD", "1.8V", "not a number"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "does not exist"),
])
def test_command_fails_on_missing_input(tmp_path, module, name, value, message):
    environment = bench_environment(tmp_path)
    if value is None:
        del environment[name]
    else:
        environment[name] = value
    result = command(environment, module)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("module", ["model.characterise", "model.offset"])
def test_command_fails_when_ngspice_fails(tmp_path, module):
    # the header defines no kit devices, so the first deck cannot elaborate
    result = command(bench_environment(tmp_path), module)
    assert result.returncode == 1
    assert "ngspice" in result.stderr or ".sp:" in result.stderr
    assert "= " not in result.stdout
