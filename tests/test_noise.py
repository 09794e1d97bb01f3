import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.noise import (BOLTZMANN, NoiseError, capacitor_counts, main, noise_gains, output_noise_uv,
                           printed_figures)

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "cells" / "tubscf_sc.spice"
LOG = """out_offset_mv = 0.05
unit_cap_ff = 34.4
out1_p1_uv = 240
out2_p1_uv = 180
out_offset_mv = 0.03
out2_p2_uv = 170
"""


def counts():
    return capacitor_counts(NETWORK.read_text())


def figures(scale=1.0, unit=34.4):
    return {"unit_cap_ff": unit, "out1_p1_uv": 240 * scale, "out2_p1_uv": 180 * scale, "out2_p2_uv": 170 * scale}


# NETLIST AND LOG

def test_counts_from_the_network():
    found = counts()
    assert found["XCA"] == 26 and found["XCB"] == 104 and found["XC3"] == 7 and found["XC7"] == 17


def test_a_missing_branch_fails():
    text = NETWORK.read_text().replace("XC7 ", "XD7 ")
    with pytest.raises(NoiseError, match="XC7"):
        capacitor_counts(text)


def test_no_network_fails():
    with pytest.raises(NoiseError):
        capacitor_counts("* nothing here\n")


def test_printed_figures_take_the_last_value():
    assert printed_figures(LOG + "out2_p2_uv = 171\n")["out2_p2_uv"] == 171


@pytest.mark.parametrize("broken", [LOG.replace("out2_p1_uv = 180\n", ""), LOG.replace("= 180", "= none"),
                                    LOG.replace("= 180", "= -180")])
def test_a_missing_or_garbled_figure_fails(broken):
    with pytest.raises(NoiseError):
        printed_figures(broken)


# NOISE GAINS

def frequency_domain_gains(found, points=4096):
    k6 = found["XC6"] / found["XCA"]
    k5 = found["XC5"] / found["XCA"]
    k4 = found["XC4"] / found["XCB"]
    totals = []
    for error in ((1, 0), (0, 1)):
        energy = []
        for omega in 2 * np.pi * np.arange(points) / points:
            delay = np.exp(-1j * omega)
            system = np.array([[1 - delay / (1 + k6), -k5 * delay / (1 + k6)], [k4, 1 - delay]])
            energy.append(abs(np.linalg.solve(system, np.array(error, complex))[1]) ** 2)
        totals.append(np.mean(energy))
    return totals


def test_gains_match_the_frequency_domain():
    found = counts()
    for direct, spectral in zip(noise_gains(found), frequency_domain_gains(found)):
        assert direct == pytest.approx(spectral, rel=1e-6)


def test_gains_differ_by_state():
    gain_u, gain_y = noise_gains(counts())
    assert gain_u != pytest.approx(gain_y, rel=0.05)


# ESTIMATE

# Unit counts of the network as built, typed here so that the known answer below stays fixed
NETWORK_COUNTS = {"XCA": 26, "XCB": 104, "XC6": 37, "XCIN1": 35, "XC5": 29, "XC4": 61, "XC3": 7, "XC7": 17}


def test_sampled_charge_alone_gives_kt_over_c():
    # kT at 27 C is 1.380649e-23 J/K * 300.15 K = 4.14402e-21 J, so kT/C of one 34.4 fF unit is
    # 4.14402e-21 / 34.4e-15 = 1.20466e-7 V^2.
    # Amplifier 1 takes the charges of CIN1, C5 and C6 (35 + 29 + 37 = 101 units) onto CA + C6
    # (26 + 37 = 63 units): 1.20466e-7 * 101 / 63^2 = 3.06552e-9 V^2.
    # Amplifier 2 takes those of C4, C3 and C7 (61 + 7 + 17 = 85 units) onto CB (104 units):
    # 1.20466e-7 * 85 / 104^2 = 9.46707e-10 V^2.
    held_u = 3.06552e-9
    held_y = 9.46707e-10
    quiet = {"unit_cap_ff": 34.4, "out1_p1_uv": 0.0, "out2_p1_uv": 0.0, "out2_p2_uv": 0.0}
    gain_u, gain_y = noise_gains(NETWORK_COUNTS)
    expected_uv = 1e6 * math.sqrt(gain_u * held_u + gain_y * held_y)
    assert output_noise_uv(NETWORK_COUNTS, quiet, 27.0) == pytest.approx(expected_uv, rel=2e-5)


def test_network_counts_are_those_built():
    assert counts() == NETWORK_COUNTS


def test_scaling_every_source_by_two_doubles_the_output():
    found = counts()
    base = output_noise_uv(found, figures(), 27.0)
    assert output_noise_uv(found, figures(scale=2.0, unit=34.4 / 4), 27.0) == pytest.approx(2 * base, rel=1e-9)


def test_each_phase_figure_counts():
    found = counts()
    base = output_noise_uv(found, figures(), 27.0)
    for name in ("out1_p1_uv", "out2_p1_uv", "out2_p2_uv"):
        louder = figures() | {name: 2 * figures()[name]}
        assert output_noise_uv(found, louder, 27.0) > base * 1.05


# COMMAND LINE

@pytest.fixture
def run(tmp_path, monkeypatch):
    shutil.copy(NETWORK, tmp_path / "cells.spice")
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def test_command_prints_the_estimate(run, capsys):
    assert main([]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "output_uvrms"
    assert float(value) == pytest.approx(output_noise_uv(counts(), printed_figures(LOG), 27.0), rel=1e-5)


def test_command_fails_without_its_log(run, capsys):
    (run / "run.log").unlink()
    assert main([]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_without_a_temperature(run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert main([]) == 1
    assert capsys.readouterr().out == ""
