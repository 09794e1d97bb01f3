import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.filter import reference_gain_db
from measure.samples import MeasureError, thd_db, tone_gain_db
from model import characterise
from model.characterise import (CAPACITORS, SWITCH_DEGREE, agreement_db, capacitor_counts, fit_curve, fit_switch,
                                phase_loads, phase_timing, run_model, run_ngspice, spice_number)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "tubscf_model.sv"
FS = 5e6
VCM = 0.9
DESIGN = {"XCA": 26, "XCB": 104, "XC3": 7, "XC4": 61, "XC5": 29, "XC6": 37, "XC7": 17, "XCIN1": 35}


# IDEAL AMPLIFIERS

def ideal(counts, gain=1e12):
    parameters = {"unit_f": 34.4e-15, "inn1_f": 0.0, "inn2_f": 0.0}
    parameters.update(switch_parameters([1e6]))
    parameters.update({CAPACITORS[name]: float(count) for name, count in counts.items()})
    for amp in (1, 2):
        parameters[f"curve{amp}_k1"] = -1 / gain
        for order in range(2, 10):
            parameters[f"curve{amp}_k{order}"] = 0.0
        parameters[f"low{amp}_v"] = -10.0
        parameters[f"high{amp}_v"] = 10.0
        for phase in ("p1", "p2"):
            parameters[f"gbw{amp}_{phase}_hz"] = 1e13
            parameters[f"rise{amp}_{phase}_v_per_us"] = 1e9
            parameters[f"fall{amp}_{phase}_v_per_us"] = 1e9
    return parameters


def switch_parameters(conductance):
    """Switch conductance polynomial in S/V^k, the orders not given set to zero."""
    padded = list(conductance) + [0.0] * (SWITCH_DEGREE + 1 - len(conductance))
    return {f"switch_g{order}": value for order, value in enumerate(padded)}


def reference_counts():
    """Real-valued counts that realise the reference response exactly, CA, CB and C4 as designed."""
    a = 0.412802
    k4 = 61 / 104
    feedback = 26 / a
    return {"XCA": 26, "XCB": 104, "XC4": 61,
            "XC6": feedback - 26,
            "XC5": feedback * (1 + a - 1.142980) / k4,
            "XCIN1": feedback * (0.067455 * a + 0.067455 / a + 2 * 0.067455) / k4,
            "XC3": 104 * 0.067455,
            "XC7": 104 * 0.067455 / a}


def count_response_db(counts, frequency):
    """Charge equations of the network, one clock period, solved by hand for ideal amplifiers."""
    c = counts
    a = c["XCA"] / (c["XCA"] + c["XC6"])
    b = c["XCIN1"] / (c["XCA"] + c["XC6"])
    d = c["XC5"] / (c["XCA"] + c["XC6"])
    k3, k4, k7 = (c[name] / c["XCB"] for name in ("XC3", "XC4", "XC7"))
    z = np.exp(-2j * np.pi * frequency / FS)
    numerator = (-k3 + k7 * z) * (1 - a * z) - k4 * b * z
    denominator = (1 - z) * (1 - a * z) + k4 * d * z
    return 20 * np.log10(np.abs(numerator / denominator))


def model_gains(folder, parameters, frequencies, amplitude=0.1):
    records = [(frequency, amplitude, 60, 500) for frequency in frequencies]
    folder.mkdir(parents=True, exist_ok=True)
    results = run_model(folder, parameters, VCM, records)
    return [tone_gain_db(inputs, outputs, frequency, FS)
            for frequency, (inputs, outputs) in zip(frequencies, results)]


# KNOWN ANSWERS OF THE MODEL

def test_reference_response(tmp_path):
    low, corner = model_gains(tmp_path, ideal(reference_counts()), [10e3, 500e3])
    assert low == pytest.approx(0.0, abs=0.002)
    assert corner == pytest.approx(-3.010, abs=0.002)


def test_design_counts_follow_their_equations(tmp_path):
    frequencies = [10e3, 200e3, 500e3, 1e6, 2e6]
    gains = model_gains(tmp_path, ideal(DESIGN), frequencies)
    for frequency, gain in zip(frequencies, gains):
        assert gain == pytest.approx(count_response_db(DESIGN, frequency), abs=0.002)
    assert gains[2] == pytest.approx(float(reference_gain_db(500e3)), abs=0.03)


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


# SWITCH TRACKING
# The bottom-plate switches of the input branches pass VIN in p2 less the drop of the branch current across them.
# A level-dependent on-resistance turns that drop into distortion, which grows with the slope of VIN.

def model_thd(folder, parameters, frequency=100e3):
    folder.mkdir(parents=True, exist_ok=True)
    results = run_model(folder, parameters, VCM, [(frequency, 0.4, 250, 1000)])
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


def test_switch_fit():
    level = np.linspace(-0.5, 0.5, 201)
    conductance = 2e-3 + 1e-3 * level + 4e-3 * level ** 2
    switch = fit_switch(level, 1 / conductance)
    assert switch["g"][:3] == pytest.approx([2e-3, 1e-3, 4e-3], abs=1e-9)
    assert switch["vcm_ohm"] == pytest.approx(500.0, rel=1e-6)
    assert switch["peak_ohm"] == pytest.approx(1 / conductance.min(), rel=1e-9)
    assert (switch["low"], switch["high"]) == (-0.5, 0.5)
    assert switch["fit_error"] < 1e-6


@pytest.mark.parametrize("ohm, message", [
    (np.full(201, -100.0), "runs from"),
    (np.full(20, 500.0), "too few"),
])
def test_switch_fit_fails(ohm, message):
    with pytest.raises(MeasureError, match=message):
        fit_switch(np.linspace(-0.5, 0.5, ohm.size), ohm)


def test_switch_fit_that_misses_fails():
    # a step in the conductance cannot be followed by the polynomial
    level = np.linspace(-0.5, 0.5, 201)
    with pytest.raises(MeasureError, match="misses"):
        fit_switch(level, np.where(level < 0, 100.0, 5000.0))


# CONTROLS

def dc_bench(parameters, stimulus, body):
    overrides = ",\n".join(f"        .{name}({value!r})" for name, value in parameters.items())
    return f"""`timescale 1ns/1ps
module control_bench;
    logic clk = 1'b0, hold = 1'b0, fb1 = 1'b0, fb2 = 1'b0, sel1 = 1'b0, sel2 = 1'b0;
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


# NETLIST

def test_counts_from_a_netlist():
    counts = capacitor_counts((CASES / "model_network.spice").read_text())
    assert counts == {"XCA": 13, "XCB": 52, "XC6": 19, "XCIN1": 18, "XC5": 15, "XC4": 31, "XC3": 4, "XC7": 9}


def test_counts_of_the_design():
    assert capacitor_counts((ROOT / "cells" / "tubscf_sc.spice").read_text()) == DESIGN


@pytest.mark.parametrize("old, new, message", [
    ("m=9 mult=9", "m=9x mult=9", "not a whole number"),
    ("m=9 mult=9", "mult=9", "XC7 has no m"),
    ("m=9 mult=9", "m=9 mult=18", "but mult=18"),
    ("XC7 IN7_R", "XC8 IN7_R", "no XC7"),
    ("w=4 l=4 m=4", "w=8 l=4 m=4", "4 x 4 um"),
    (".ends tubscf_sc", "", "no .ends"),
])
def test_garbled_netlist_fails(old, new, message):
    text = (CASES / "model_network.spice").read_text()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        capacitor_counts(text.replace(old, new))


def test_wiring_and_numbers():
    lines = characterise.subcircuit((CASES / "model_network.spice").read_text(), "tubscf_sc")
    assert characterise.wiring(lines, "OUT2") == pytest.approx(40e-15)
    assert characterise.wiring(lines, "INN1") == pytest.approx(15e-15)
    assert spice_number("10meg") == 10e6
    assert spice_number("2p") == 2e-12


def test_phase_loads():
    unit = 10e-15
    wire = {"inn1": 0.0, "inn2": 0.0, "out1": 50e-15, "out2": 60e-15}
    loads = phase_loads(DESIGN, unit, wire)
    # amplifier 2 in p2: ADC, C5, and CB in series with C4 + C3
    assert loads[(2, "p2")] == pytest.approx(60e-15 + 2e-12 + 290e-15 + 1040e-15 * 680e-15 / 1720e-15)
    # amplifier 1 in p1: CA + C6 in series with CIN1 + C5
    assert loads[(1, "p1")] == pytest.approx(50e-15 + 630e-15 * 640e-15 / 1270e-15)


# AMPLIFIER CURVE

@pytest.mark.parametrize("gain", [1000, 2000])
def test_curve_fit(gain):
    offset = 150e-6
    inn = VCM + np.linspace(-4e-3, 4e-3, 4001)
    out = VCM + 0.8 * np.tanh(-(inn - VCM - offset) * gain / 0.8)
    curve = fit_curve(inn - VCM, out, VCM)
    assert curve["offset"] == pytest.approx(offset, abs=1e-7)
    assert curve["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert curve["k"][0] == pytest.approx(-1 / gain, rel=0.01)
    # the fit stops where the gain falls to a quarter, tanh' = 0.25 at 0.8 tanh(1.317)
    assert curve["high"] - VCM == pytest.approx(0.8 * np.tanh(1.3170), abs=2e-3)
    assert curve["low"] - VCM == pytest.approx(-0.8 * np.tanh(1.3170), abs=2e-3)


def test_flat_curve_fails():
    inn = np.linspace(-4e-3, 4e-3, 401)
    with pytest.raises(MeasureError, match="gain peaks"):
        fit_curve(inn, VCM + 2 * inn, VCM)


# FIGURES

@pytest.mark.parametrize("model, transistors", [(-3.02, -3.25), (-3.25, -3.02)])
def test_agreement_either_sign(model, transistors):
    assert agreement_db(model, transistors) == pytest.approx(0.23)


# PHASE TIMING

def test_phase_timing():
    period = 200e-9
    time = np.arange(0, 8 * period, 0.05e-9)

    def line(on, off):
        return np.where((time - on) % period < off - on, 1.8, 0.0)

    # CLK rises at 100 ns and falls at 200 ns; every other edge is placed by the delay it should read back
    table = {
        "time": time,
        "v(clk)": line(100e-9, 200e-9),
        "v(xdut.p2)": line(5.9e-9, 100.5e-9),
        "v(valid)": line(6.1e-9, 112.5e-9),
        "v(xdut.p2d)": line(7.7e-9, 114.5e-9),
        "v(xdut.p1)": line(118.5e-9, 200.6e-9),
        "v(xdut.p1d)": line(119.8e-9, 201.9e-9),
    }
    timing = phase_timing(table, 0.9)
    assert timing["strobe_hold_ns"] == pytest.approx(12.0, abs=0.06)
    assert timing["p2d_after_strobe_ns"] == pytest.approx(2.0, abs=0.06)
    assert timing["p2d_delay_ns"] == pytest.approx(1.8, abs=0.06)
    assert timing["p1d_delay_ns"] == pytest.approx(1.3, abs=0.06)
    assert timing["gap_ns"] == pytest.approx(4.0, abs=0.06)
    assert timing["clock_delay_ns"] == pytest.approx(0.55, abs=0.06)


# FAILURES

def test_failing_deck(tmp_path):
    # ngspice itself must run and reject the deck, so a missing ngspice fails here
    with pytest.raises(MeasureError, match=r"broken\.sp: ngspice exited with 1"):
        run_ngspice(tmp_path, "broken.sp", "broken deck\nX1 a b no_such_cell\n.control\nop\n.endc\n.end\n")
    assert "unknown subckt" in (tmp_path / "broken.sp.log").read_text()


def command(environment):
    return subprocess.run([sys.executable, "-m", "model.characterise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def bench_environment(folder):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text((CASES / "model_network.spice").read_text())
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VCM="0.9")


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_VDD", "1.8V", "not a number"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "does not exist"),
])
def test_command_fails_on_missing_input(tmp_path, name, value, message):
    environment = bench_environment(tmp_path)
    if value is None:
        del environment[name]
    else:
        environment[name] = value
    result = command(environment)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
