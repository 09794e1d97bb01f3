import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.filter import main, reference_gain_db
from measure.samples import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FS = 5e6
VDD = 1.8
VCM = 0.9
STOP = 15e-6
HEADER = "time v(src) v(vout) v(valid) i(vdd)"
TONES = {100e3: 0.98, 500e3: 0.71, 2e6: 0.0112}  # output gain at each input tone


# SYNTHETIC RUN

def synthetic_table(tones=TONES, supply_current=-2e-3, stop=STOP):
    starts = np.arange(round(stop * FS)) / FS
    breakpoints = np.sort(np.concatenate([starts + 20e-9, starts + 21e-9, starts + 110e-9, starts + 111e-9]))
    levels = np.tile([0.0, VDD, VDD, 0.0], starts.size)
    rng = np.random.default_rng(3)
    time = np.unique(np.concatenate(([0.0, stop], breakpoints, rng.uniform(0, stop, round(20000 * stop / STOP)))))

    src = np.full_like(time, VCM)
    vout = np.full_like(time, VCM)
    for frequency, gain in tones.items():
        src += 0.05 * np.sin(2 * np.pi * frequency * time)
        vout += 0.05 * gain * np.sin(2 * np.pi * frequency * time - 0.8)
    valid = np.interp(time, breakpoints, levels)
    current = np.full_like(time, supply_current)
    return np.column_stack([time, src, vout, valid, current])


def distorted_table(harmonics, fundamental=0.392, spur=0.0, stop=STOP):
    """A 0.4 V tone at 100 kHz whose output carries the given harmonic amplitudes and a 150 kHz spur."""
    rows = synthetic_table(tones={}, stop=stop)
    time = rows[:, 0]
    rows[:, 1] = VCM + 0.4 * np.sin(2 * np.pi * 100e3 * time)
    phase = 2 * np.pi * 100e3 * time - 0.8
    rows[:, 2] = VCM + fundamental * np.sin(phase) + spur * np.sin(2 * np.pi * 150e3 * time + 0.6)
    for harmonic, amplitude in harmonics.items():
        rows[:, 2] += amplitude * np.sin(harmonic * phase + 0.4)
    return rows


def write_table(folder, rows, header=HEADER, name="filter.dat"):
    path = folder / name
    np.savetxt(path, rows, fmt="%.8e", header=header, comments=" ")
    return path


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# REFERENCE RESPONSE

@pytest.mark.parametrize("frequency, gain, tolerance",
                         [(100e3, -0.006, 5e-4), (500e3, -3.010, 5e-4), (2e6, -39.06, 5e-3)])
def test_reference_gain(frequency, gain, tolerance):
    assert reference_gain_db(frequency) == pytest.approx(gain, abs=tolerance)


@pytest.mark.parametrize("frequency, gain", [(50e3, -0.007), (125e3, -0.257), (250e3, -3.010), (500e3, -12.721),
                                             (1e6, -26.472)])
def test_fsel_high_reference_gain(frequency, gain):
    assert reference_gain_db(frequency, reference="250k") == pytest.approx(gain, abs=5e-4)


def test_unknown_reference_fails():
    with pytest.raises(MeasureError, match="no reference 'nokit'"):
        reference_gain_db(125e3, reference="nokit")


# FIGURES

def test_gain_figures(run, capsys):
    write_table(run, synthetic_table())
    assert main(["filter.dat", "--tone", "100e3", "gain_100k_db", "--tone", "2e6", "gain_2m_db"]) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["gain_100k_db", "gain_2m_db"]
    assert printed["gain_100k_db"] == pytest.approx(20 * np.log10(0.98), abs=0.01)
    assert printed["gain_2m_db"] == pytest.approx(20 * np.log10(0.0112), abs=0.01)


def test_power_sign_and_scale(run, capsys):
    write_table(run, synthetic_table(supply_current=-2e-3))
    assert main(["filter.dat", "--power", "power_mw"]) == 0
    assert figures(capsys.readouterr().out) == {"power_mw": pytest.approx(3.6, rel=1e-6)}


@pytest.mark.parametrize("offset", [-0.2, 0.2])
def test_error_is_a_magnitude(run, capsys, offset):
    gain = 10 ** ((reference_gain_db(2e6) + offset) / 20)
    write_table(run, synthetic_table(tones={100e3: 1.0, 2e6: gain}))
    assert main(["filter.dat", "--error", "2e6", "gain_2m_error_db"]) == 0
    assert figures(capsys.readouterr().out) == {"gain_2m_error_db": pytest.approx(0.2, abs=0.01)}


@pytest.mark.parametrize("second, third", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_thd_known_harmonics(run, capsys, second, third):
    write_table(run, distorted_table({2: second, 3: third}))
    assert main(["filter.dat", "--tone", "100e3", "gain_db", "--thd", "100e3", "thd_db"]) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["gain_db", "thd_db"]
    assert printed["gain_db"] == pytest.approx(20 * np.log10(0.98), abs=0.001)
    assert printed["thd_db"] == pytest.approx(10 * np.log10((2e-3 ** 2 + 1e-3 ** 2) / 0.392 ** 2), abs=0.01)


def test_thd_factor_of_two(run, capsys):
    write_table(run, distorted_table({3: 1e-3}))
    assert main(["filter.dat", "--thd", "100e3", "thd_db"]) == 0
    single = figures(capsys.readouterr().out)["thd_db"]
    write_table(run, distorted_table({3: 2e-3}))
    assert main(["filter.dat", "--thd", "100e3", "thd_db"]) == 0
    double = figures(capsys.readouterr().out)["thd_db"]
    assert single == pytest.approx(20 * np.log10(1e-3 / 0.392), abs=0.01)
    assert double - single == pytest.approx(6.0206, abs=0.01)


# FSEL-high bench: 125 kHz, 250 kHz and 1 MHz in 8 us, which holds one, two and eight periods
FSEL_TONES = {125e3: 0.1, 250e3: -0.3, 1e6: -0.6}  # dB off the FSEL-high reference


def fsel_table():
    gains = {frequency: 10 ** ((reference_gain_db(frequency, reference="250k") + offset) / 20)
             for frequency, offset in FSEL_TONES.items()}
    return synthetic_table(tones=gains)


FSEL_ARGUMENTS = ["filter.dat", "--settle", "6e-6", "--window", "8e-6", "--tone", "250e3", "gain_250k_fsel_db",
                  "--error", "125e3", "passband_125k_fsel", "--error", "1e6", "stopband_1m_fsel"]


def test_errors_against_the_fsel_high_reference(run, capsys):
    write_table(run, fsel_table())
    assert main([*FSEL_ARGUMENTS, "--reference", "250k"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"gain_250k_fsel_db": pytest.approx(-3.010 - 0.3, abs=0.002),
                       "passband_125k_fsel": pytest.approx(0.1, abs=0.002),
                       "stopband_1m_fsel": pytest.approx(0.6, abs=0.002)}


def test_errors_against_the_fsel_low_reference(run, capsys):
    # The same record against the 500 kHz reference: -0.157 dB at 125 kHz reads 0.142 dB off its -0.015 dB,
    # and -27.072 dB at 1 MHz reads 12.92 dB off its -14.150 dB.
    write_table(run, fsel_table())
    assert main(FSEL_ARGUMENTS) == 0
    printed = figures(capsys.readouterr().out)
    for frequency, name in [(125e3, "passband_125k_fsel"), (1e6, "stopband_1m_fsel")]:
        measured = reference_gain_db(frequency, reference="250k") + FSEL_TONES[frequency]
        assert printed[name] == pytest.approx(abs(measured - reference_gain_db(frequency)), abs=0.002)
    assert printed["passband_125k_fsel"] == pytest.approx(0.142, abs=0.002)
    assert printed["stopband_1m_fsel"] == pytest.approx(12.92, abs=0.01)


def test_unknown_reference_name_stops_the_command(run, capsys):
    write_table(run, fsel_table())
    with pytest.raises(SystemExit):
        main([*FSEL_ARGUMENTS, "--reference", "125k"])
    assert capsys.readouterr().out == ""


# Two periods of 100 kHz from 5 us to 25 us: harmonics fall on even bins, the 150 kHz spur on bin 3.
TWO_PERIODS = ["--settle", "5e-6", "--window", "20e-6"]
DISTORTION = ["--thd", "100e3", "thd_db", "--hd2", "100e3", "hd2_db", "--hd3", "100e3", "hd3_db",
              "--residue", "100e3", "residue_db"]


@pytest.mark.parametrize("second, third", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_distortion_figures_apart(run, capsys, second, third):
    write_table(run, distorted_table({2: second, 3: third}, spur=3.92e-3, stop=25e-6))
    assert main(["filter.dat", *TWO_PERIODS, *DISTORTION]) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["thd_db", "hd2_db", "hd3_db", "residue_db"]
    assert printed["thd_db"] == pytest.approx(10 * np.log10((second ** 2 + third ** 2) / 0.392 ** 2), abs=0.01)
    assert printed["hd2_db"] == pytest.approx(20 * np.log10(second / 0.392), abs=0.01)
    assert printed["hd3_db"] == pytest.approx(20 * np.log10(third / 0.392), abs=0.01)
    assert printed["residue_db"] == pytest.approx(-40.0, abs=0.01)


# FAILURES

def expect_failure(arguments, capsys, message):
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1
    assert message in output.err


def test_missing_file(run, capsys):
    expect_failure(["filter.dat", "--tone", "100e3", "gain_100k_db"], capsys, "No such file")


def test_missing_column(run, capsys):
    write_table(run, synthetic_table()[:, :4], header="time v(src) v(vout) v(valid)")
    expect_failure(["filter.dat", "--tone", "100e3", "gain_100k_db", "--power", "power_mw"],
                   capsys, "no column i(vdd)")


@pytest.mark.parametrize("line", ["1.0e-6 9.0e-01 abc 1.8 -2e-3", "1.0e-6 9.0e-01 9.0e-01 1.8"])
def test_garbled_line(run, capsys, line):
    path = write_table(run, synthetic_table())
    lines = path.read_text().splitlines()
    lines[500] = line
    path.write_text("\n".join(lines) + "\n")
    expect_failure(["filter.dat", "--tone", "100e3", "gain_100k_db"], capsys, "garbled")


def test_thd_missing_file(run, capsys):
    expect_failure(["filter.dat", "--thd", "100e3", "thd_db"], capsys, "No such file")


def test_thd_garbled_line(run, capsys):
    path = write_table(run, distorted_table({2: 1e-3}))
    lines = path.read_text().splitlines()
    lines[700] = "1.0e-6 9.0e-01 x 1.8 -2e-3"
    path.write_text("\n".join(lines) + "\n")
    expect_failure(["filter.dat", "--thd", "100e3", "thd_db"], capsys, "garbled")


def test_thd_tone_not_coherent(run, capsys):
    write_table(run, distorted_table({2: 1e-3}))
    expect_failure(["filter.dat", "--thd", "150e3", "thd_db"], capsys, "not a whole number")


def test_thd_without_input_tone(run, capsys):
    write_table(run, distorted_table({2: 1e-3}))
    expect_failure(["filter.dat", "--thd", "500e3", "thd_db"], capsys, "no input tone at 500000 Hz")


def test_thd_without_output_tone(run, capsys):
    write_table(run, distorted_table({2: 1e-3}, fundamental=0.0))
    expect_failure(["filter.dat", "--thd", "100e3", "thd_db"], capsys, "no tone at 100000 Hz in the record")


def test_thd_bad_name(run, capsys):
    with pytest.raises(SystemExit):
        main(["filter.dat", "--thd", "100e3", "thd-db"])


def test_no_figure_when_one_fails(run, capsys):
    write_table(run, synthetic_table())
    expect_failure(["filter.dat", "--tone", "100e3", "gain_100k_db", "--tone", "150e3", "gain_150k_db"],
                   capsys, "not a whole number")


def test_residue_of_one_period_fails(run, capsys):
    write_table(run, distorted_table({2: 1e-3}))
    expect_failure(["filter.dat", "--thd", "100e3", "thd_db", "--residue", "100e3", "residue_db"],
                   capsys, "no bin outside the tone and its harmonics")


@pytest.mark.parametrize("option", ["--hd2", "--hd3", "--residue"])
def test_distortion_missing_file(run, capsys, option):
    expect_failure(["filter.dat", *TWO_PERIODS, option, "100e3", "figure_db"], capsys, "No such file")


@pytest.mark.parametrize("option", ["--hd2", "--hd3", "--residue"])
def test_distortion_garbled_line(run, capsys, option):
    path = write_table(run, distorted_table({2: 1e-3}, stop=25e-6))
    lines = path.read_text().splitlines()
    lines[900] = "1.0e-6 9.0e-01 9.0e-01 1.8 nan"
    path.write_text("\n".join(lines) + "\n")
    expect_failure(["filter.dat", *TWO_PERIODS, option, "100e3", "figure_db"], capsys, "nan or inf")


def test_distortion_without_input_tone(run, capsys):
    write_table(run, distorted_table({2: 1e-3}, stop=25e-6))
    expect_failure(["filter.dat", *TWO_PERIODS, "--hd2", "150e3", "hd2_db"], capsys, "no input tone at 150000 Hz")


def test_figure_named_twice(run, capsys):
    with pytest.raises(SystemExit):
        main(["filter.dat", "--thd", "100e3", "thd_db", "--hd3", "100e3", "thd_db"])
    assert "figure named twice: thd_db" in capsys.readouterr().err


def test_supply_not_given(run, capsys, monkeypatch):
    write_table(run, synthetic_table())
    monkeypatch.delenv("SIGNOFF_VDD")
    expect_failure(["filter.dat", "--power", "power_mw"], capsys, "SIGNOFF_VDD")


# COMMAND

def command(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.filter", "filter.dat", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    write_table(tmp_path, synthetic_table())
    result = command(tmp_path, "--tone", "100e3", "gain_100k_db", "--tone", "500e3", "gain_500k_db",
                     "--tone", "2e6", "gain_2m_db", "--error", "2e6", "gain_2m_error_db",
                     "--power", "power_mw")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["gain_100k_db", "gain_500k_db", "gain_2m_db", "gain_2m_error_db", "power_mw"]
    for frequency, name in [(100e3, "gain_100k_db"), (500e3, "gain_500k_db"), (2e6, "gain_2m_db")]:
        assert printed[name] == pytest.approx(20 * np.log10(TONES[frequency]), abs=0.01)
    expected_error = abs(20 * np.log10(TONES[2e6]) - reference_gain_db(2e6))
    assert printed["gain_2m_error_db"] == pytest.approx(expected_error, abs=0.01)
    assert printed["power_mw"] == pytest.approx(3.6, rel=1e-6)


def test_command_fails_without_data(tmp_path):
    result = command(tmp_path, "--tone", "100e3", "gain_100k_db")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
