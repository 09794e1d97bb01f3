import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.noise import (NoiseError, capacitor_counts, main, mode_figures, noise_gains, output_noise_uv,
                           printed_figures)

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "cells" / "tubscf_sc.spice"
CASE = ROOT / "tests" / "cases" / "sc_modes.spice"
LOG = """out_offset_mv = 0.05
unit_cap_ff = 34.4
out1_p1_uv = 240
out2_p1_uv = 180
out_offset_mv = 0.03
out2_p2_uv = 170
out_offset_mv = 0.04
out1_p1_fsel_uv = 150
out2_p1_fsel_uv = 110
out2_p2_fsel_uv = 100
"""


def counts():
    return capacitor_counts(NETWORK.read_text())


def figures(scale=1.0, unit=34.4):
    return {"unit_cap_ff": unit, "out1_p1_uv": 240 * scale, "out2_p1_uv": 180 * scale, "out2_p2_uv": 170 * scale}


# NETLIST AND LOG

def test_counts_of_both_modes_from_a_case():
    # base plus the L arrays with FSEL low, base plus the H arrays with FSEL high; XC3 has no mode array
    assert capacitor_counts(CASE.read_text()) == {
        "low": {"XCA": 13, "XCB": 52, "XC6": 19, "XCIN1": 18, "XC5": 15, "XC4": 30, "XC3": 4, "XC7": 9},
        "high": {"XCA": 20, "XCB": 172, "XC6": 11, "XCIN1": 10, "XC5": 9, "XC4": 45, "XC3": 4, "XC7": 6},
    }


@pytest.mark.parametrize("name", ["XC7", "XC5L", "XCBH"])
def test_a_missing_array_fails(name):
    text = CASE.read_text().replace(f"{name} ", "XD9 ")
    with pytest.raises(NoiseError, match=f"lacks {name}$"):
        capacitor_counts(text)


def test_a_mode_array_no_mode_expects_fails():
    stray = "XC3H C3H_T C3H_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2 mult=2\n"
    text = CASE.read_text().replace(".ends tubscf_sc", stray + ".ends tubscf_sc")
    with pytest.raises(NoiseError, match="XC3H"):
        capacitor_counts(text)


def test_an_array_without_count_fails():
    text = CASE.read_text().replace("m=8 mult=8\nXCIN1 ", "mult=8\nXCIN1 ")
    with pytest.raises(NoiseError, match="XC6L has no unit count"):
        capacitor_counts(text)


def test_no_network_fails():
    with pytest.raises(NoiseError):
        capacitor_counts("* nothing here\n")


def test_printed_figures_take_the_last_value():
    assert printed_figures(LOG + "out2_p2_fsel_uv = 101\n")["out2_p2_fsel_uv"] == 101


def test_each_mode_takes_its_own_figures():
    printed = printed_figures(LOG)
    low = {"unit_cap_ff": 34.4, "out1_p1_uv": 240, "out2_p1_uv": 180, "out2_p2_uv": 170}
    high = {"unit_cap_ff": 34.4, "out1_p1_uv": 150, "out2_p1_uv": 110, "out2_p2_uv": 100}
    assert mode_figures(printed, "low") == low
    assert mode_figures(printed, "high") == high


@pytest.mark.parametrize("broken", [LOG.replace("out2_p1_uv = 180\n", ""), LOG.replace("= 180", "= none"),
                                    LOG.replace("= 180", "= -180"), LOG.replace("out2_p2_fsel_uv = 100\n", ""),
                                    LOG.replace("= 110", "= nan")])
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


@pytest.mark.parametrize("mode", ["low", "high"])
def test_gains_match_the_frequency_domain(mode):
    found = counts()[mode]
    for direct, spectral in zip(noise_gains(found), frequency_domain_gains(found)):
        assert direct == pytest.approx(spectral, rel=1e-6)


def test_gains_differ_by_state():
    gain_u, gain_y = noise_gains(counts()["low"])
    assert gain_u != pytest.approx(gain_y, rel=0.05)


# ESTIMATE

# Unit counts of the network as built, typed here so that the known answers below stay fixed
NETWORK_COUNTS = {
    "low": {"XCA": 26, "XCB": 104, "XC6": 37, "XCIN1": 35, "XC5": 29, "XC4": 61, "XC3": 7, "XC7": 17},
    "high": {"XCA": 39, "XCB": 349, "XC6": 22, "XCIN1": 20, "XC5": 19, "XC4": 90, "XC3": 7, "XC7": 11},
}
QUIET = {"unit_cap_ff": 34.4, "out1_p1_uv": 0.0, "out2_p1_uv": 0.0, "out2_p2_uv": 0.0}


def test_sampled_charge_alone_gives_kt_over_c():
    # kT at 27 C is 1.380649e-23 J/K * 300.15 K = 4.14402e-21 J, so kT/C of one 34.4 fF unit is
    # 4.14402e-21 / 34.4e-15 = 1.20466e-7 V^2.
    # Amplifier 1 takes the charges of CIN1, C5 and C6 (35 + 29 + 37 = 101 units) onto CA + C6
    # (26 + 37 = 63 units): 1.20466e-7 * 101 / 63^2 = 3.06552e-9 V^2.
    # Amplifier 2 takes those of C4, C3 and C7 (61 + 7 + 17 = 85 units) onto CB (104 units):
    # 1.20466e-7 * 85 / 104^2 = 9.46707e-10 V^2.
    held_u = 3.06552e-9
    held_y = 9.46707e-10
    gain_u, gain_y = noise_gains(NETWORK_COUNTS["low"])
    expected_uv = 1e6 * math.sqrt(gain_u * held_u + gain_y * held_y)
    assert output_noise_uv(NETWORK_COUNTS["low"], QUIET, 27.0) == pytest.approx(expected_uv, rel=2e-5)


def test_sampled_charge_alone_with_fsel_high():
    # With FSEL high, amplifier 1 takes CIN1 + C5 + C6 = 20 + 19 + 22 = 61 units onto CA + C6 = 39 + 22 = 61
    # units: 1.20466e-7 / 61 = 1.97485e-9 V^2. Amplifier 2 takes C4 + C3 + C7 = 90 + 7 + 11 = 108 units onto
    # CB = 349 units: 1.20466e-7 * 108 / 349^2 = 1.06816e-10 V^2.
    # 1/(1 + K6) = 39/61, K5/(1 + K6) = 19/61 and K4 = 90/349 put Y's poles at 1 - 1.559021/z + 0.639344/z^2,
    # whose impulse response carries (1 + a2) / ((1 - a2)((1 + a2)^2 - a1^2)) = 17.6933. An error in U reaches
    # Y through -K4, so 0.0665017 * 17.6933 = 1.17664. One in Y passes 1 - 0.639344/z, so
    # 17.6933 * (1 + 0.639344^2 - 2 * 0.639344 * 1.559021 / 1.639344) = 3.40993.
    gain_u, gain_y = noise_gains(NETWORK_COUNTS["high"])
    assert (gain_u, gain_y) == (pytest.approx(1.17664, rel=1e-5), pytest.approx(3.40993, rel=1e-5))
    expected_uv = 1e6 * math.sqrt(1.17664 * 1.97485e-9 + 3.40993 * 1.06816e-10)
    assert expected_uv == pytest.approx(51.845, abs=0.001)
    assert output_noise_uv(NETWORK_COUNTS["high"], QUIET, 27.0) == pytest.approx(expected_uv, rel=2e-5)


def test_network_counts_are_those_built():
    assert counts() == NETWORK_COUNTS


def test_scaling_every_source_by_two_doubles_the_output():
    found = counts()["low"]
    base = output_noise_uv(found, figures(), 27.0)
    assert output_noise_uv(found, figures(scale=2.0, unit=34.4 / 4), 27.0) == pytest.approx(2 * base, rel=1e-9)


def test_each_phase_figure_counts():
    found = counts()["low"]
    base = output_noise_uv(found, figures(), 27.0)
    for name in ("out1_p1_uv", "out2_p1_uv", "out2_p2_uv"):
        louder = figures() | {name: 2 * figures()[name]}
        assert output_noise_uv(found, louder, 27.0) > base * 1.05


# COMMAND LINE

@pytest.fixture
def run(tmp_path, monkeypatch):
    shutil.copy(NETWORK, tmp_path / "network.spice")
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def command(*extra):
    return main(["--network", "network.spice", *extra])


def test_command_prints_both_estimates(run, capsys):
    assert command() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["output_uvrms", "output_fsel_uvrms"]
    figures_printed = printed_figures(LOG)
    for mode, name in [("low", "output_uvrms"), ("high", "output_fsel_uvrms")]:
        expected = output_noise_uv(counts()[mode], mode_figures(figures_printed, mode), 27.0)
        assert float(printed[name]) == pytest.approx(expected, rel=1e-5)
    assert float(printed["output_fsel_uvrms"]) < float(printed["output_uvrms"])


def test_command_fails_without_its_log(run, capsys):
    (run / "run.log").unlink()
    assert command() == 1
    assert capsys.readouterr().out == ""


def test_command_fails_without_the_fsel_high_figures(run, capsys):
    (run / "run.log").write_text(LOG.split("out1_p1_fsel_uv")[0])
    assert command() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "out1_p1_fsel_uv, out2_p1_fsel_uv, out2_p2_fsel_uv" in output.err


def test_command_fails_without_a_mode_array(run, capsys):
    text = (run / "network.spice").read_text()
    (run / "network.spice").write_text(text.replace("XC4H ", "XC4X "))
    assert command() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "lacks XC4H" in output.err


def test_command_fails_without_a_temperature(run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert command() == 1
    assert capsys.readouterr().out == ""


def test_an_extraction_in_place_of_the_schematic_fails(run, capsys):
    (run / "network.spice").write_text(".subckt tubscf_sc A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n.ends\n")
    assert command() == 1
    assert capsys.readouterr().out == ""


def test_the_default_network_is_the_schematic(run, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main([]) == 0
    assert "output_uvrms" in capsys.readouterr().out


def test_a_missing_network_fails(run, capsys):
    (run / "network.spice").unlink()
    assert command() == 1
    assert capsys.readouterr().out == ""
