import math

import numpy as np

from measure.samples import MeasureError, column, read_table
from model.bench import deck_head, printed_values, run_ngspice

SWEEP_STEP = 2e-6                # fine DC sweep step at INN
SWEEP_SPAN = 4e-3                # either side of the output's crossing of VCM
CURVE_DEGREE = 9
CURVE_GAIN_SHARE = 0.25          # the curve is fitted, and clipped, where the gain is above this share of its peak
SLEW_STEP = 0.4                  # follower input step about VCM, V
SLEW_MAX_STEP = 0.5e-9           # 1 ns moves a slew rate by 0.5 %
SPEED_KEYS = ("unity", "gbw", "input", "rise", "fall")


# OUTPUT CURVE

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


# SPEED INTO EACH PHASE'S LOAD

def speed_runs(loads):
    """Pairs of (amplifier 1 load key, amplifier 2 load key), so that each run loads the two amplifiers differently.

    loads is keyed by (amplifier, phase, mode); each mode gives two runs with the phases crossed.
    """
    modes = sorted({mode for _, _, mode in loads})
    runs = []
    for mode in modes:
        for first, second in (("p1", "p2"), ("p2", "p1")):
            keys = ((1, first, mode), (2, second, mode))
            missing = [key for key in keys if key not in loads]
            if missing:
                raise MeasureError(f"no load for amplifier {missing[0][0]} in {missing[0][1]}, mode {mode}")
            runs.append(keys)
    return runs


def amplifier_speed(settings, loads):
    """Open-loop 0 dB crossing, gain-bandwidth product and input capacitance, and slew rates as followers.

    The settling time constant takes the product read at 1 MHz, on the dominant pole. The 0 dB crossing lies
    beyond it wherever the Rc zero falls near or below it (slow_cold), and would make settling look fast.
    """
    vcm = settings["vcm"]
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
    tags = {}
    for keys in speed_runs(loads):
        for amp, phase, mode in keys:
            tags[(amp, phase, mode)] = f"{amp}_{phase}_{mode}"
            deck += f"alter cl{amp} = {loads[(amp, phase, mode)]:.6e}\n"
            deck += f"alter cf{amp} = {loads[(amp, phase, mode)]:.6e}\n"
        deck += "ac dec 50 100 1g\n"
        for amp, phase, mode in keys:
            tag = tags[(amp, phase, mode)]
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
        for amp, phase, mode in keys:
            tag = tags[(amp, phase, mode)]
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
    for key, tag in tags.items():
        speed[key] = {name: values[f"{name}{tag}"] for name in SPEED_KEYS}
        for name in SPEED_KEYS:
            if not speed[key][name] > 0:
                amp, phase, mode = key
                raise MeasureError(f"amplifier {amp}, {phase} load, mode {mode}: {name} is {speed[key][name]:g}")
    return speed
