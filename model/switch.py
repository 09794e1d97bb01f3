import numpy as np

from measure.samples import MeasureError, column, read_table
from model.bench import deck_head, run_ngspice

SWITCH_SPAN = 0.5                # either side of VCM, beyond the 0.4 V peak of a full-scale tone
SWITCH_STEP = 5e-3
SWITCH_DROP = 1e-3
SWITCH_DEGREE = 12
SWITCH_FIT_LIMIT = 0.05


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
