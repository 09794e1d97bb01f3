import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.samples import (MeasureError, column, falling_edges, read_table, sample, sample_instants,
                             report, thd_db, tone_gain_db)

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "tubscf_model.sv"
TOP = ROOT / "cells" / "tubscf.spice"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FS = 5e6
ADC_LOAD = 2e-12                 # VOUT load of every filter bench
TONE = 0.1                       # amplitude of the 500 kHz tone, model and transistors
FILTER_SETTLE = 3e-6
FILTER_WINDOW = 4e-6             # two periods of 500 kHz
FILTER_PRINT_STEP = 0.5e-9
FILTER_MAX_STEP = 2e-9
SWEEP_STEP = 2e-6                # fine DC sweep step at INN
SWEEP_SPAN = 4e-3                # either side of the output's crossing of VCM
CURVE_DEGREE = 9
CURVE_GAIN_SHARE = 0.25          # the curve is fitted, and clipped, where the gain is above this share of its peak
SLEW_STEP = 0.4                  # follower input step about VCM, V
SLEW_MAX_STEP = 0.5e-9           # 1 ns moves a slew rate by 0.5 %
SWITCH_SPAN = 0.5                # either side of VCM, beyond the 0.4 V peak of a full-scale tone
SWITCH_STEP = 5e-3
SWITCH_DROP = 1e-3
SWITCH_DEGREE = 12
SWITCH_FIT_LIMIT = 0.05

# instance in tubscf_sc, model parameter
CAPACITORS = {
    "XCA": "count_ca",
    "XCB": "count_cb",
    "XC3": "count_c3",
    "XC4": "count_c4",
    "XC5": "count_c5",
    "XC6": "count_c6",
    "XC7": "count_c7",
    "XCIN1": "count_cin1",
}

# frequency in units of 10 kHz, one 500-sample record each
RESPONSE_STEPS = [1, 2, 3, 5, 7, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 70, 80, 90, 100,
                  120, 140, 160, 180, 200, 220, 240, 249]
RESPONSE_COUNT = 500
RESPONSE_SETTLE = 60
THD_FREQUENCY = 100e3
THD_AMPLITUDE = 0.4
THD_COUNT = 1000
THD_SETTLE = 250


# SETTINGS

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def number_setting(name):
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {text!r}")
    return value


def read_settings():
    settings = {
        "directory": Path(setting("SIGNOFF_DIR")),
        "header": Path(setting("SIGNOFF_HEADER")),
        "netlist": Path(setting("SIGNOFF_NETLIST")),
        "corner": setting("SIGNOFF_CORNER"),
        "vdd": number_setting("SIGNOFF_VDD"),
        "temp": number_setting("SIGNOFF_TEMP"),
        "vcm": number_setting("SIGNOFF_VCM"),
        "pdk": Path(setting("PDK_ROOT")),
    }
    for key in ("directory", "header", "netlist"):
        if not settings[key].exists():
            raise MeasureError(f"{settings[key]} does not exist")
    if not 0 < settings["vcm"] < settings["vdd"]:
        raise MeasureError(f"VCM {settings['vcm']:g} V is outside the supply of {settings['vdd']:g} V")
    cells = settings["pdk"] / STANDARD_CELLS
    if not cells.exists():
        raise MeasureError(f"{cells} does not exist")
    settings["cells"] = cells
    return settings


# NETLIST READING

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Lines of one .subckt block, continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.split("$")[0].split(";")[0].rstrip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.lstrip().startswith("*"):
            lines.append(stripped.strip())

    body = None
    closed = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if body is not None:
                raise MeasureError(f"subcircuit {name} is defined twice")
            body = []
        elif body is not None and not closed:
            if keyword == ".ends":
                closed = True
            else:
                body.append(line)
    if body is None:
        raise MeasureError(f"no subcircuit {name}")
    if not closed:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return body


def instance_parameters(line):
    words = line.split()
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return words, parameters


def capacitor_counts(text):
    """Unit count of each network capacitor, by instance name."""
    counts = {}
    for line in subcircuit(text, "tubscf_sc"):
        words, parameters = instance_parameters(line)
        name = words[0].upper()
        if name not in CAPACITORS:
            continue
        if name in counts:
            raise MeasureError(f"{name} appears twice in tubscf_sc")
        if "sky130_fd_pr__cap_mim_m3_1" not in (word.lower() for word in words):
            raise MeasureError(f"{name} is not a cap_mim_m3_1")
        for key in ("w", "l"):
            if key not in parameters or spice_number(parameters[key]) != 4.0:
                raise MeasureError(f"{name} is not made of 4 x 4 um units")
        if "m" not in parameters:
            raise MeasureError(f"{name} has no m")
        if not re.fullmatch(r"[1-9]\d*", parameters["m"]):
            raise MeasureError(f"{name} has m={parameters['m']}, not a whole number")
        count = int(parameters["m"])
        if "mult" in parameters and parameters["mult"] != parameters["m"]:
            raise MeasureError(f"{name} has m={parameters['m']} but mult={parameters['mult']}")
        counts[name] = count
    missing = [name for name in CAPACITORS if name not in counts]
    if missing:
        raise MeasureError(f"tubscf_sc has no {', '.join(missing)}")
    return counts


def wiring(lines, node):
    """Sum of plain capacitors from node to ground in one subcircuit."""
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = {words[1].lower(), words[2].lower()}
        if ends == {node.lower(), "vss"} or ends == {node.lower(), "0"}:
            total += spice_number(words[3])
    return total


def top_cell(path=TOP):
    """The tubscf block without its .include lines, which would bring the schematic leaves back."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt tubscf ") for line in kept):
        raise MeasureError(f"{path} holds no subcircuit tubscf")
    return "\n".join(kept) + "\n"


# NGSPICE

def run_ngspice(directory, name, deck):
    path = directory / name
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=directory, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"ngspice: {error.strerror}") from None
    log = result.stdout + result.stderr
    (directory / (name + ".log")).write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise MeasureError(f"{name}: {line.strip()}")
    return log


def printed_values(log, names, deck):
    """'name = number' lines that a deck echoed, each expected exactly once."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise MeasureError(f"{deck}: {match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{deck}: {line.strip()!r} is garbled") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{deck}: no {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{deck}: {name} is {value}")
    return values


def deck_head(title, settings):
    return f"{title}\n.include {settings['header']}\n.include {settings['netlist']}\n"


# UNIT CAPACITOR

def unit_capacitor(settings):
    deck = deck_head("tubscf unit capacitor, one 4 x 4 um cap_mim_m3_1", settings) + """
VTOP top 0 dc {vcm} ac 1
XUNIT top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = abs(imag(i(vtop))) / (2 * pi * 1e6)
echo unit_f = $&unit
.endc
.end
"""
    log = run_ngspice(settings["directory"], "unit.sp", deck)
    unit = printed_values(log, ["unit_f"], "unit.sp")["unit_f"]
    if not 20e-15 < unit < 50e-15:
        raise MeasureError(f"unit capacitor of {unit * 1e15:.3g} fF")
    return unit


# AMPLIFIER OUTPUT CURVE

def output_curves(settings):
    deck = deck_head("tubscf amplifier output curves, open loop", settings) + f"""
VDD vdd 0 {{vdd}}
VCM vcm 0 {{vcm}}
IBIAS vdd ibias 10u
VSWEEP inn vcm 0
XCORE vcm inn out1 inn out2 ibias vdd 0 tubscf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -20m 20m 100u
meas dc cross1 when v(out1)={settings['vcm']}
meas dc cross2 when v(out2)={settings['vcm']}
let low = (cross1 + cross2) / 2 - {SWEEP_SPAN}
let high = (cross1 + cross2) / 2 + {SWEEP_SPAN}
dc vsweep $&low $&high {SWEEP_STEP}
wrdata curve.dat v(out1) v(out2)
.endc
.end
"""
    run_ngspice(settings["directory"], "curve.sp", deck)
    table = read_table(settings["directory"] / "curve.dat")
    sweep = column(table, "v-sweep")
    return [fit_curve(sweep, column(table, f"v(out{amp})"), settings["vcm"]) for amp in (1, 2)]


def fit_curve(inn, out, vcm):
    """Offset, polynomial and output limits of INN - VCM against OUT - VCM."""
    gain = -np.gradient(out, inn)
    peak = gain.max()
    if not peak > 10:
        raise MeasureError(f"amplifier gain peaks at {peak:.3g}")
    centre = int(np.argmin(np.abs(out - vcm)))
    if abs(out[centre] - vcm) > 0.05:
        raise MeasureError("amplifier output never reaches VCM in the sweep")

    # The range is the span around VCM where the gain stays above its share, walking out from VCM.
    strong = gain >= CURVE_GAIN_SHARE * peak
    first = centre
    while first > 0 and strong[first - 1]:
        first -= 1
    last = centre
    while last < out.size - 1 and strong[last + 1]:
        last += 1
    if last - first < 4 * CURVE_DEGREE:
        raise MeasureError("too few sweep points to fit the output curve")

    u = out[first:last + 1] - vcm
    coefficients = np.polynomial.polynomial.polyfit(u, inn[first:last + 1], CURVE_DEGREE)
    return {
        "offset": float(coefficients[0]),
        "k": [float(value) for value in coefficients[1:]],
        "low": float(min(out[first], out[last])),
        "high": float(max(out[first], out[last])),
        "dc_gain_db": 20 * math.log10(gain[centre]),
    }


# SWITCH ON-RESISTANCE

def switch_curve(settings):
    """On-resistance of the network's signal switch against the level it passes, swept at 1 mV across it."""
    vcm = settings["vcm"]
    deck = deck_head("tubscf signal switch on-resistance against level", settings) + f"""
VDD vdd 0 {{vdd}}
VEN en 0 {{vdd}}
VENB enb 0 0
VLEVEL a 0 {{vcm}}
VDROP a b {SWITCH_DROP}
XSWITCH a b en enb vdd 0 tubscf_tgate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel {vcm - SWITCH_SPAN} {vcm + SWITCH_SPAN} {SWITCH_STEP}
let ron = {SWITCH_DROP} / abs(i(vdrop))
wrdata switch.dat ron
.endc
.end
"""
    run_ngspice(settings["directory"], "switch.sp", deck)
    table = read_table(settings["directory"] / "switch.dat")
    return fit_switch(column(table, "v-sweep") - vcm, column(table, "ron"))


def fit_switch(level, ohm):
    """Polynomial of the on-conductance in the level about VCM, with its range and worst error in ohms.

    The conductance is fitted rather than the resistance, because the resistance peaks sharply where the NMOS
    turns off at slow_cold while the conductance only bends there.
    """
    if level.size < 4 * SWITCH_DEGREE:
        raise MeasureError("too few sweep points to fit the switch")
    if not np.all((ohm > 1) & (ohm < 1e6)):
        raise MeasureError(f"switch on-resistance runs from {ohm.min():.3g} to {ohm.max():.3g} ohm")
    coefficients = np.polynomial.polynomial.polyfit(level, 1 / ohm, SWITCH_DEGREE)
    error = ohm * np.polynomial.polynomial.polyval(level, coefficients) - 1
    worst = float(np.max(np.abs(error)))
    if worst > SWITCH_FIT_LIMIT:
        raise MeasureError(f"the switch fit misses by {100 * worst:.2g} %")
    return {
        "g": [float(value) for value in coefficients],
        "low": float(level.min()),
        "high": float(level.max()),
        "fit_error": worst,
        "vcm_ohm": float(1 / np.polynomial.polynomial.polyval(0.0, coefficients)),
        "peak_ohm": float(ohm.max()),
    }


# AMPLIFIER SPEED

def phase_loads(counts, unit, wire):
    """Each amplifier's output load in each phase, with its feedback network's share."""
    ca, cb, c3, c4, c5, c6, c7, cin1 = (counts[name] * unit for name in
                                        ("XCA", "XCB", "XC3", "XC4", "XC5", "XC6", "XC7", "XCIN1"))
    # INN carries its wiring only here, because the amplifier's input capacitance is read in the same run
    inn1, inn2 = wire["inn1"], wire["inn2"]

    def series(a, b):
        return a * b / (a + b)

    feedback1 = ca + c6
    return {
        (1, "p1"): wire["out1"] + series(feedback1, cin1 + c5 + inn1),
        (1, "p2"): wire["out1"] + c4 + series(ca, inn1),
        (2, "p1"): wire["out2"] + ADC_LOAD + series(cb, c7 + inn2),
        (2, "p2"): wire["out2"] + ADC_LOAD + c5 + series(cb, c4 + c3 + inn2),
    }


def amplifier_speed(settings, loads):
    """Open-loop 0 dB crossing, gain-bandwidth product and input capacitance, and slew rates as followers.

    The settling time constant takes the product read at 1 MHz, on the dominant pole. The 0 dB crossing lies
    beyond it wherever the Rc zero falls near or below it (slow_cold), and would make settling look fast.
    """
    vcm = settings["vcm"]
    runs = [{1: "p1", 2: "p2"}, {1: "p2", 2: "p1"}]
    deck = deck_head("tubscf amplifier unity-gain frequency and slew rate into each phase's load", settings)
    deck += f"""
* SUPPLIES AND REFERENCES
VDD vdd 0 {{vdd}}
VCM vcm 0 {{vcm}}
IBIAS1 vdd ibias1 10u
IBIAS2 vdd ibias2 10u

* OPEN LOOP
* A 1 TH choke closes each loop at DC only, so the output sits at VCM plus the offset.
XOPEN vcm inn1 out1 inn2 out2 ibias1 vdd 0 tubscf_core
LFB1 out1 inn1 1e12
CAC1 inn1 ac1 1
VAC1 ac1 vcm dc 0 ac 1
CL1 out1 0 1p
LFB2 out2 inn2 1e12
CAC2 inn2 ac2 1
VAC2 ac2 vcm dc 0 ac 1
CL2 out2 0 1p

* FOLLOWERS, DRIVEN THROUGH THE CORE'S VCM PORT
VSTEP step 0 pulse({vcm - SLEW_STEP / 2} {vcm + SLEW_STEP / 2} 20n 0.1n 0.1n 200n 400n)
XFOLLOW step follow1 follow1 follow2 follow2 ibias2 vdd 0 tubscf_core
CF1 follow1 0 1p
CF2 follow2 0 1p

.control
set num_threads=1
"""
    low = vcm - SLEW_STEP / 2
    names = []
    for index, run in enumerate(runs, start=1):
        deck += f"alter cl1 = {loads[(1, run[1])]:.6e}\n"
        deck += f"alter cl2 = {loads[(2, run[2])]:.6e}\n"
        deck += f"alter cf1 = {loads[(1, run[1])]:.6e}\n"
        deck += f"alter cf2 = {loads[(2, run[2])]:.6e}\n"
        deck += "ac dec 50 100 1g\n"
        for amp in (1, 2):
            tag = f"{amp}_{run[amp]}"
            deck += f"""let gain{amp} = db(-v(out{amp}) / v(inn{amp}))
let capacitance{amp} = abs(imag(i(vac{amp}))) / (2 * pi * frequency)
meas ac crossing{tag} when gain{amp}=0
meas ac middle{tag} find gain{amp} at=1meg
let product{tag} = 1e6 * 10 ^ (middle{tag} / 20)
meas ac cin{tag} find capacitance{amp} at=100k
echo unity{tag} = $&crossing{tag}
echo gbw{tag} = $&product{tag}
echo input{tag} = $&cin{tag}
"""
            names += [f"unity{tag}", f"gbw{tag}", f"input{tag}"]
        deck += f"tran 0.1n 420n 0 {SLEW_MAX_STEP}\n"
        for amp in (1, 2):
            tag = f"{amp}_{run[amp]}"
            deck += f"""meas tran rise10_{tag} when v(follow{amp})={low + 0.1 * SLEW_STEP} rise=1
meas tran rise50_{tag} when v(follow{amp})={low + 0.5 * SLEW_STEP} rise=1
meas tran fall10_{tag} when v(follow{amp})={low + 0.9 * SLEW_STEP} fall=1
meas tran fall50_{tag} when v(follow{amp})={low + 0.5 * SLEW_STEP} fall=1
let rate_rise{tag} = {0.4 * SLEW_STEP} / (rise50_{tag} - rise10_{tag}) / 1e6
let rate_fall{tag} = {0.4 * SLEW_STEP} / (fall50_{tag} - fall10_{tag}) / 1e6
echo rise{tag} = $&rate_rise{tag}
echo fall{tag} = $&rate_fall{tag}
"""
            names += [f"rise{tag}", f"fall{tag}"]
        deck += "destroy all\n"
    deck += ".endc\n.end\n"

    log = run_ngspice(settings["directory"], "amplifier.sp", deck)
    values = printed_values(log, names, "amplifier.sp")
    speed = {}
    for amp, phase in loads:
        tag = f"{amp}_{phase}"
        speed[(amp, phase)] = {key: values[f"{key}{tag}"] for key in ("unity", "gbw", "input", "rise", "fall")}
        for key in ("unity", "gbw", "input", "rise", "fall"):
            if not speed[(amp, phase)][key] > 0:
                raise MeasureError(f"amplifier {amp}, {phase} load: {key} is {speed[(amp, phase)][key]:g}")
    return speed


# TRANSISTOR FILTER

PHASE_NODES = ["v(clk)", "v(xdut.p1)", "v(xdut.p1d)", "v(xdut.p2)", "v(xdut.p2d)"]


def transistor_filter(settings):
    stop = FILTER_SETTLE + FILTER_WINDOW
    saved = " ".join(["v(src)", "v(vout)", "v(valid)"] + PHASE_NODES)
    deck = deck_head("tubscf whole filter, one 500 kHz tone for the model's agreement", settings)
    deck += f".include {settings['cells']}\n\n" + top_cell() + f"""
* SUPPLIES AND REFERENCES
VDD vdd 0 {{vdd}}
VBENCH bench_vdd 0 {{vdd}}
* VCM through 200 Ohm, as in the filter benches
VREF vcm_source 0 {{vcm}}
RREF vcm_source vcm 200
IBIAS bench_vdd ibias 10u

* CLOCK THROUGH A KIT INVERTER
VCLK clock_source 0 pulse(0 {{vdd}} 0 0.5n 0.5n 99.5n 200n)
XCLKDRV clock_source 0 0 bench_vdd bench_vdd clk sky130_fd_sc_hd__inv_2

* TONE THROUGH 1 KOHM
VTONE src vcm_dc sin(0 {TONE} 500k)
VDC vcm_dc 0 {{vcm}}
RSRC src vin 1k

* MACRO, FILTER MODE
XDUT vin vout valid atest clk ibias vcm 0 0 0 0 0 vdd 0 tubscf

* START WITH THE VIRTUAL GROUNDS AT VCM
.ic v(xdut.inn1)={{vcm}} v(xdut.inn2)={{vcm}} v(xdut.out1)={{vcm}} v(vout)={{vcm}}

* LOADS
CADC vout 0 {ADC_LOAD}
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.save {saved}
* Without its own maximum step the print step would cap every step.
.tran {FILTER_PRINT_STEP} {stop} 0 {FILTER_MAX_STEP}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata filter.dat {saved}
.endc
.end
"""
    run_ngspice(settings["directory"], "filter.sp", deck)
    table = read_table(settings["directory"] / "filter.dat")
    time = column(table, "time")
    instants, _ = sample_instants(time, column(table, "v(valid)"), settings["vdd"] / 2,
                                  FILTER_SETTLE, FS, FILTER_WINDOW)
    gain = tone_gain_db(sample(time, column(table, "v(src)"), instants),
                        sample(time, column(table, "v(vout)"), instants), 500e3, FS)
    return gain, phase_timing(table, settings["vdd"] / 2)


def rising_edges(time, signal, threshold):
    return falling_edges(time, -signal, -threshold)


def delays(starts, ends, what):
    """Median time from each start to the first end after it, in ns."""
    index = np.searchsorted(ends, starts, side="right")
    kept = index < ends.size
    if np.count_nonzero(kept) < 3:
        raise MeasureError(f"too few edges to time {what}")
    values = (ends[index[kept]] - starts[kept]) * 1e9
    if np.any(values > 0.5e9 / FS):
        raise MeasureError(f"{what} is longer than half a clock period")
    return float(np.median(values))


def phase_timing(table, threshold):
    """The model's timing parameters, read on the phase lines of the transistor run."""
    time = column(table, "time")
    lines = {name: column(table, f"v({name})") for name in ("clk", "xdut.p1", "xdut.p1d", "xdut.p2", "xdut.p2d",
                                                           "valid")}
    up = {name: rising_edges(time, signal, threshold) for name, signal in lines.items()}
    down = {name: falling_edges(time, signal, threshold) for name, signal in lines.items()}
    return {
        "clock_delay_ns": (delays(up["clk"], down["xdut.p2"], "CLK to p2") +
                           delays(down["clk"], down["xdut.p1"], "CLK to p1")) / 2,
        "p1d_delay_ns": (delays(up["xdut.p1"], up["xdut.p1d"], "p1 to p1d rising") +
                         delays(down["xdut.p1"], down["xdut.p1d"], "p1 to p1d falling")) / 2,
        "p2d_delay_ns": delays(up["xdut.p2"], up["xdut.p2d"], "p2 to p2d rising"),
        "strobe_hold_ns": delays(down["xdut.p2"], down["valid"], "strobe hold"),
        "p2d_after_strobe_ns": delays(down["valid"], down["xdut.p2d"], "VALID to p2d"),
        "gap_ns": (delays(down["xdut.p2d"], up["xdut.p1"], "gap before p1") +
                   delays(down["xdut.p1d"], up["xdut.p2"], "gap before p2")) / 2,
    }


# MODEL

def model_parameters(counts, unit, wire, curves, speed, switch, timing):
    parameters = {"unit_f": unit}
    parameters.update({CAPACITORS[name]: float(count) for name, count in counts.items()})
    for amp, curve in enumerate(curves, start=1):
        # the amplifier's input capacitance comes from its open-loop run with the p1 load
        parameters[f"inn{amp}_f"] = wire[f"inn{amp}"] + speed[(amp, "p1")]["input"]
        parameters[f"offset{amp}_v"] = curve["offset"]
        for order, value in enumerate(curve["k"], start=1):
            parameters[f"curve{amp}_k{order}"] = value
        parameters[f"low{amp}_v"] = curve["low"]
        parameters[f"high{amp}_v"] = curve["high"]
        for phase in ("p1", "p2"):
            parameters[f"gbw{amp}_{phase}_hz"] = speed[(amp, phase)]["gbw"]
            parameters[f"rise{amp}_{phase}_v_per_us"] = speed[(amp, phase)]["rise"]
            parameters[f"fall{amp}_{phase}_v_per_us"] = speed[(amp, phase)]["fall"]
    for order, value in enumerate(switch["g"]):
        parameters[f"switch_g{order}"] = value
    parameters["switch_low_v"] = switch["low"]
    parameters["switch_high_v"] = switch["high"]
    parameters.update(timing)
    return parameters


def model_bench(parameters, vcm, records):
    overrides = ",\n".join(f"        .{name}({value!r})" for name, value in parameters.items())
    tones = "\n".join(f"        tone({frequency!r}, {amplitude!r}, {settle}, {count});"
                      for frequency, amplitude, settle, count in records)
    return f"""`timescale 1ns/1ps

module characterise_bench;

    logic clk = 1'b0;
    logic hold = 1'b0, fb1 = 1'b0, fb2 = 1'b0, sel1 = 1'b0, sel2 = 1'b0;
    real vin, vcm, vout, atest;
    logic valid;
    real frequency = 0.0, amplitude = 0.0, start = 0.0;
    integer samples;

    tubscf_model #(
{overrides}
    ) dut (.*);

    always #({0.5e9 / FS!r}) clk = ~clk;
    always #1 vin = vcm + amplitude * $sin(6.283185307179586 * frequency * ($realtime - start) * 1e-9);

    task automatic tone(input real hz, input real volts, input integer settle, input integer count);
        frequency = hz;
        amplitude = volts;
        start = $realtime;
        repeat (settle) @(negedge valid);
        repeat (count) begin
            @(negedge valid);
            $fdisplay(samples, "%.3f %.12e %.12e", hz, vin, vout);
        end
    endtask

    initial begin
        vcm = {vcm!r};
        vin = {vcm!r};
        samples = $fopen("samples.txt", "w");
{tones}
        $fclose(samples);
        $finish;
    end

endmodule
"""


def run_model(directory, parameters, vcm, records):
    """Samples (input, output) of each record, in order."""
    (directory / "bench.sv").write_text(model_bench(parameters, vcm, records))
    samples_path = directory / "samples.txt"
    if samples_path.exists():
        samples_path.unlink()
    for command in (["iverilog", "-g2012", "-o", "bench.vvp", str(MODEL), "bench.sv"], ["vvp", "-n", "bench.vvp"]):
        try:
            result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
        except OSError as error:
            raise MeasureError(f"{command[0]}: {error.strerror}") from None
        (directory / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} exited with {result.returncode}: "
                               f"{(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    try:
        rows = np.loadtxt(samples_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"model samples: {error}") from None
    expected = sum(count for _, _, _, count in records)
    if rows.shape != (expected, 3) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"model samples: {rows.shape[0]} rows, {expected} expected")
    split = np.cumsum([count for _, _, _, count in records])[:-1]
    return [(block[:, 1], block[:, 2]) for block in np.split(rows, split)]


# FIGURES

def agreement_db(model_gain_db, transistor_gain_db):
    return abs(model_gain_db - transistor_gain_db)


# MAIN

def characterise():
    settings = read_settings()
    directory = settings["directory"]
    try:
        netlist = settings["netlist"].read_text()
    except OSError as error:
        raise MeasureError(f"{settings['netlist']}: {error.strerror}") from None

    # NETWORK
    counts = capacitor_counts(netlist)
    network = subcircuit(netlist, "tubscf_sc")
    top = subcircuit(top_cell(), "tubscf")
    wire = {
        "inn1": wiring(network, "INN1") + wiring(top, "INN1"),
        "inn2": wiring(network, "INN2") + wiring(top, "INN2"),
        "out1": wiring(network, "OUT1") + wiring(top, "OUT1"),
        "out2": wiring(network, "OUT2") + wiring(top, "VOUT"),
    }

    # BLOCKS AT THE CORNER
    unit = unit_capacitor(settings)
    curves = output_curves(settings)
    loads = phase_loads(counts, unit, wire)
    speed = amplifier_speed(settings, loads)
    switch = switch_curve(settings)

    # TRANSISTORS
    transistor_gain, timing = transistor_filter(settings)

    # MODEL
    parameters = model_parameters(counts, unit, wire, curves, speed, switch, timing)
    (directory / "parameters.txt").write_text(
        "".join(f"{name} = {value!r}\n" for name, value in parameters.items()))
    records = [(step * 10e3, TONE, RESPONSE_SETTLE, RESPONSE_COUNT) for step in RESPONSE_STEPS]
    records.append((THD_FREQUENCY, THD_AMPLITUDE, THD_SETTLE, THD_COUNT))
    results = run_model(directory, parameters, settings["vcm"], records)

    response = []
    for (frequency, _, _, _), (inputs, outputs) in zip(records[:-1], results[:-1]):
        response.append((frequency, tone_gain_db(inputs, outputs, frequency, FS)))
    with open(directory / "response.csv", "w") as table:
        table.write("frequency_hz,gain_db\n")
        for frequency, gain in response:
            table.write(f"{frequency:.0f},{gain:.6f}\n")
    model_gain = dict(response)[500e3]
    distortion = thd_db(results[-1][1], THD_FREQUENCY, FS)

    figures = [
        ("gain_500k_error_db", agreement_db(model_gain, transistor_gain)),
        ("thd_db", distortion),
        ("model_gain_500k_db", model_gain),
        ("transistor_gain_500k_db", transistor_gain),
        ("unit_ff", unit * 1e15),
    ]
    for amp, curve in enumerate(curves, start=1):
        figures.append((f"amp{amp}_dc_gain_db", curve["dc_gain_db"]))
        figures.append((f"amp{amp}_offset_uv", curve["offset"] * 1e6))
        for phase in ("p1", "p2"):
            figures.append((f"amp{amp}_{phase}_load_pf", loads[(amp, phase)] * 1e12))
            figures.append((f"amp{amp}_{phase}_unity_mhz", speed[(amp, phase)]["unity"] / 1e6))
            figures.append((f"amp{amp}_{phase}_gbw_mhz", speed[(amp, phase)]["gbw"] / 1e6))
            figures.append((f"amp{amp}_{phase}_slew_v_per_us", min(speed[(amp, phase)]["rise"],
                                                                    speed[(amp, phase)]["fall"])))
    figures += [("switch_vcm_ohm", switch["vcm_ohm"]), ("switch_peak_ohm", switch["peak_ohm"]),
                ("switch_fit_error_pct", 100 * switch["fit_error"])]
    figures += [(name, value) for name, value in timing.items()]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures


def main():
    return report("model.characterise", lambda _: characterise(), None)


if __name__ == "__main__":
    sys.exit(main())
