from pathlib import Path

import pytest

from measure.samples import MeasureError
from model.network import (amplifier_wiring, capacitor_counts, mode_counts, phase_loads, spice_number, subcircuit,
                           wiring)

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests" / "cases" / "model_network.spice").read_text()
CASE_COUNTS = {"XCA": 13, "XCAH": 7, "XCB": 52, "XCBH": 120, "XC6": 11, "XC6L": 8, "XCIN1": 10, "XCIN1L": 8,
               "XC5": 9, "XC5L": 6, "XC4": 31, "XC4H": 14, "XC3": 4, "XC7": 5, "XC7L": 4}
DESIGN_LOW = {"XCA": 26, "XCB": 104, "XC3": 7, "XC4": 61, "XC5": 29, "XC6": 37, "XC7": 17, "XCIN1": 35}
DESIGN_HIGH = {"XCA": 39, "XCB": 349, "XC3": 7, "XC4": 90, "XC5": 19, "XC6": 22, "XC7": 11, "XCIN1": 20}


# COUNTS

def test_counts_from_a_netlist():
    assert capacitor_counts(CASE) == CASE_COUNTS


def test_counts_of_each_mode():
    assert mode_counts(CASE_COUNTS, False) == {"XCA": 13, "XCB": 52, "XC3": 4, "XC4": 31, "XC5": 15, "XC6": 19,
                                               "XC7": 9, "XCIN1": 18}
    assert mode_counts(CASE_COUNTS, True) == {"XCA": 20, "XCB": 172, "XC3": 4, "XC4": 45, "XC5": 9, "XC6": 11,
                                              "XC7": 5, "XCIN1": 10}


def test_counts_of_the_design():
    counts = capacitor_counts((ROOT / "cells" / "tubscf_sc.spice").read_text())
    assert mode_counts(counts, False) == DESIGN_LOW
    assert mode_counts(counts, True) == DESIGN_HIGH


@pytest.mark.parametrize("old, new, message", [
    ("m=9 mult=9", "m=9x mult=9", "not a whole number"),
    ("m=9 mult=9", "mult=9", "XC5 has no m"),
    ("m=9 mult=9", "m=9 mult=18", "but mult=18"),
    ("XC7 IN7_R", "XC8 IN7_R", "XC8 in tubscf_sc is no capacitor"),
    ("w=4 l=4 m=4 mult=4\n", "w=8 l=4 m=4 mult=4\n", "4 x 4 um"),
    (".ends tubscf_sc", "", "no .ends"),
])
def test_garbled_netlist_fails(old, new, message):
    assert old in CASE
    with pytest.raises(MeasureError, match=message):
        capacitor_counts(CASE.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    # a mode array left out, or named for the other mode
    ("XC7L C7L_T", "* XC7L C7L_T", "tubscf_sc has no XC7L"),
    ("XCBH CBH_T", "XCBL CBH_T", "XCBL in tubscf_sc is no capacitor"),
    ("XC3 CPL_R IN3_L", "XC3H CPL_R IN3_L", "XC3H in tubscf_sc is no capacitor"),
    # switched by the wrong mode line, or joined to the wrong plate or net
    ("XSCAHT CAH_T INN1 M250 M500", "XSCAHT CAH_T INN1 M500 M250", "XCAH: no switch from CAH_T to INN1 closed by M250"),
    ("XSC6LB C6L_B DAMP_L M500 M250", "XSC6LB C6L_B DAMP_L M250 M500",
     "XC6L: no switch from C6L_B to DAMP_L closed by M500"),
    ("XC4H C4H_T C4H_B", "XC4H C4H_B C4H_T", "XC4H: no switch from C4H_B to CPL_R"),
    ("XSCIN1LT CIN1L_T IN1_R", "XSCIN1LT CIN1L_T IN1_L", "XCIN1L: no switch from CIN1L_T to IN1_R"),
    # an idle array left floating
    ("XSCBHBV CBH_B VCM", "XSCBHBV CBH_B VSS", "XCBH: no switch from CBH_B to VCM closed by M500"),
    ("XSC7LTV C7L_T VCM M250 M500", "XSC7LTV C7L_T VCM M500 M250", "XC7L: no switch from C7L_T to VCM closed by M250"),
])
def test_wrong_mode_array_fails(old, new, message):
    assert old in CASE
    with pytest.raises(MeasureError, match=message):
        capacitor_counts(CASE.replace(old, new, 1))


def test_capacitor_on_a_switch_cell_fails():
    with pytest.raises(MeasureError, match="XC3 is not a cap_mim_m3_1"):
        capacitor_counts(CASE.replace("XC3 CPL_R IN3_L sky130_fd_pr__cap_mim_m3_1", "XC3 CPL_R IN3_L tubscf_tgate"))


# WIRING AND LOADS

def test_wiring_and_numbers():
    lines = subcircuit(CASE, "tubscf_sc")
    assert wiring(lines, "OUT2") == pytest.approx(40e-15)
    assert wiring(lines, "INN1") == pytest.approx(15e-15)
    assert spice_number("10meg") == 10e6
    assert spice_number("2p") == 2e-12


def test_wiring_of_each_mode():
    network = subcircuit(CASE, "tubscf_sc")
    top = ["CW9 INN1 VSS 10f", "CW12 VOUT VSS 25f"]
    low = amplifier_wiring(network, top, False)
    high = amplifier_wiring(network, top, True)
    assert low == pytest.approx({"inn1": 25e-15, "inn2": 20e-15, "out1": 30e-15, "out2": 65e-15})
    # the FSEL-high arrays bring their plate wiring; C4H's sits on a branch net and counts on no amplifier
    assert high == pytest.approx({"inn1": 28e-15, "inn2": 27e-15, "out1": 40e-15, "out2": 130e-15})


def test_phase_loads():
    unit = 10e-15
    wire = {"inn1": 0.0, "inn2": 0.0, "out1": 50e-15, "out2": 60e-15}
    loads = phase_loads(DESIGN_LOW, unit, wire)
    # amplifier 2 in p2: ADC, C5, and CB in series with C4 + C3
    assert loads[(2, "p2")] == pytest.approx(60e-15 + 2e-12 + 290e-15 + 1040e-15 * 680e-15 / 1720e-15)
    # amplifier 1 in p1: CA + C6 in series with CIN1 + C5
    assert loads[(1, "p1")] == pytest.approx(50e-15 + 630e-15 * 640e-15 / 1270e-15)
    high = phase_loads(DESIGN_HIGH, unit, wire)
    assert high[(2, "p2")] == pytest.approx(60e-15 + 2e-12 + 190e-15 + 3490e-15 * 970e-15 / 4460e-15)
    assert high[(1, "p2")] == pytest.approx(50e-15 + 900e-15)
