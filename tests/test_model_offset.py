import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.samples import MeasureError
from model.network import CAPACITORS
from model.offset import amplifier_offsets, offset_gains, output_offsets, read_offsets
from tests.test_characterise import DESIGN, HIGH, LOW, ideal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VCM = 0.9

# Core stand-in: each amplifier a 1e6 gain stage whose input is offset by its own source.
STAND_IN = """
.subckt tubscf_core VCM INN1 OUT1 INN2 OUT2 IBIAS VDD VSS offset1=2m offset2=-1.5m
VOS1 VCM plus1 {-offset1}
EAMP1 OUT1 VCM plus1 INN1 1e6
VOS2 VCM plus2 {-offset2}
EAMP2 OUT2 VCM plus2 INN2 1e6
RBIAS IBIAS VSS 10k
.ends tubscf_core
"""


def hand_gains(totals):
    """Output offset over each amplifier's input offset, from the charge equations at DC."""
    c = totals
    first = -(c["XC6"] + c["XCIN1"] + c["XC5"]) / c["XC5"]
    second = c["XC6"] * (c["XC3"] + c["XC4"] + c["XC7"]) / (c["XC5"] * c["XC4"])
    return first, second


# MODEL

def test_offset_gains_of_the_design(tmp_path):
    gains = offset_gains(tmp_path, ideal(DESIGN), VCM)
    for mode, totals in (("500k", LOW), ("250k", HIGH)):
        first, second = hand_gains(totals)
        assert gains[(1, mode)] == pytest.approx(first, rel=1e-4)
        assert gains[(2, mode)] == pytest.approx(second, rel=1e-4)
    # -101/29 and 1.778 at 500 kHz
    assert gains[(1, "500k")] == pytest.approx(-3.4828, abs=1e-3)
    assert gains[(2, "500k")] == pytest.approx(1.7778, abs=1e-3)


@pytest.mark.parametrize("first, second", [((2e-3, 0.0), (0.0, -3e-3)), ((0.0, -3e-3), (2e-3, 0.0))])
def test_offsets_stay_with_their_instance(tmp_path, first, second):
    sets = [dict(ideal(DESIGN), offset1_v=offset1, offset2_v=offset2) for offset1, offset2 in (first, second)]
    results = output_offsets(tmp_path, sets, VCM)
    for (offset1, offset2), result in zip((first, second), results):
        for mode, totals in (("500k", LOW), ("250k", HIGH)):
            gain1, gain2 = hand_gains(totals)
            assert result[mode] == pytest.approx(gain1 * offset1 + gain2 * offset2, abs=1e-7)


@pytest.mark.parametrize("text, message", [
    ("500k 1e-3\n", "both modes"),
    ("500k 1e-3\n250k 1e-3 2e-3\n", "garbled"),
    ("500k 1e-3\n250k one\n", "garbled"),
    ("", "both modes"),
])
def test_garbled_model_offsets_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        read_offsets(text, 1)


# TRANSISTOR DECK

def settings_with(folder, core):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    # signoff's header carries the corner's parameters as well as the kit
    header.write_text(".param vdd=1.8 vcm=0.9\n")
    netlist.write_text((CASES / "model_network.spice").read_text() + core)
    return {"directory": folder, "header": header, "netlist": netlist, "vcm": VCM, "vdd": 1.8}


def test_amplifier_offsets(tmp_path):
    offset1, offset2 = amplifier_offsets(settings_with(tmp_path, STAND_IN))
    assert offset1 == pytest.approx(2e-3, rel=1e-5)
    assert offset2 == pytest.approx(-1.5e-3, rel=1e-5)


def test_amplifier_out_of_its_loop_fails(tmp_path):
    stuck = STAND_IN.replace("EAMP2 OUT2 VCM plus2 INN2 1e6", "EAMP2 OUT2 0 VDD 0 1")
    with pytest.raises(MeasureError, match="amplifier 2 sits"):
        amplifier_offsets(settings_with(tmp_path, stuck))


def test_offset_command(tmp_path):
    settings = settings_with(tmp_path, STAND_IN)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(settings["header"]),
                       SIGNOFF_NETLIST=str(settings["netlist"]), SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.8",
                       SIGNOFF_TEMP="27", SIGNOFF_VCM="0.9")
    result = subprocess.run([sys.executable, "-m", "model.offset"], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert "no charge injection" in result.stdout
    assert float(printed["amp1_offset_mv"]) == pytest.approx(2.0, rel=1e-4)
    assert float(printed["amp2_offset_mv"]) == pytest.approx(-1.5, rel=1e-4)

    # the counts are the design's, from cells/tubscf_sc.spice, whatever netlist the run simulates
    # the model's default amplifier curve has a loop gain of about 1900, hence the tolerance
    for name, totals in (("output_offset_mv", LOW), ("output_offset_fsel_mv", HIGH)):
        gains = hand_gains(totals)
        assert float(printed[name]) == pytest.approx(2.0 * gains[0] - 1.5 * gains[1], rel=2e-3)
