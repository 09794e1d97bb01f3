import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.recovery import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FS = 5e6
PERIOD = 1 / FS
VDD = 1.8
VCM = 0.9
STOP = 12e-6
HEADER = "time v(vout) v(valid) v(vcm_source) v(xdut.out1)"
FALL_AT = 110e-9  # VALID starts to fall here in each period and crosses VDD/2 0.5 ns later


# SYNTHETIC RUN

def synthetic_table(output, stop=STOP):
    """A run whose VOUT is output(time), with VALID high from 20 ns to 110 ns of every period."""
    starts = np.arange(round(stop * FS)) * PERIOD
    breakpoints = np.sort(np.concatenate([starts + 20e-9, starts + 21e-9, starts + FALL_AT, starts + FALL_AT + 1e-9]))
    levels = np.tile([0.0, VDD, VDD, 0.0], starts.size)
    rng = np.random.default_rng(5)
    time = np.unique(np.concatenate(([0.0, stop], breakpoints, rng.uniform(0, stop, 20000))))
    valid = np.interp(time, breakpoints, levels)
    return np.column_stack([time, output(time), valid, np.full_like(time, VCM), np.full_like(time, VDD)])


def settling(start, tau, offset=0.0):
    return lambda time: VCM + offset + (start - VCM - offset) * np.exp(-time / tau)


def write_table(folder, rows, name="recovery_high.dat"):
    np.savetxt(folder / name, rows, fmt="%.10e", header=HEADER, comments=" ")
    return name


def printed(text):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in text.splitlines())]


def expect_failure(arguments, capsys, message):
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


# KNOWN SETTLING

# With tau = 400 ns the error 0.5 V exp(-t / tau) is inside 2 mV from t = tau ln 250 = 2208.6 ns. The
# samples fall at 200 k + 110.5 ns, so k = 10 (2110.5 ns, 2.55 mV) is out and k = 11 (2310.5 ns, 1.55 mV)
# is in: 12 cycles. With tau = 800 ns the bound is 4417.2 ns, k = 22 and 23 cycles.
@pytest.mark.parametrize("tau, cycles", [(400e-9, 12), (800e-9, 23)])
@pytest.mark.parametrize("start", [VCM - 0.5, VCM + 0.5])
def test_exponential_settling(run, capsys, tau, cycles, start):
    data = write_table(run, synthetic_table(settling(start, tau)))
    assert main([data]) == 0
    figures = dict(printed(capsys.readouterr().out))
    assert figures["recovery_cycles"] == cycles
    assert figures["output_offset_mv"] == pytest.approx(0.0, abs=1e-3)


def test_band_is_a_setting(run, capsys):
    # 0.5 V exp(-t / 400 ns) is inside 10 mV from 1564.8 ns: k = 8 and 9 cycles.
    data = write_table(run, synthetic_table(settling(VCM + 0.5, 400e-9)))
    assert main([data, "--band", "10e-3"]) == 0
    assert dict(printed(capsys.readouterr().out))["recovery_cycles"] == 9


def test_two_runs_in_order_with_signed_offsets(run, capsys):
    # From a rail the error is about 0.897 V, inside 2 mV from tau ln 448 = 2442 ns: k = 12 and 13 cycles.
    high = write_table(run, synthetic_table(settling(0.0, 400e-9, offset=-3e-3)), "recovery_high.dat")
    low = write_table(run, synthetic_table(settling(VDD, 400e-9, offset=4.5e-3)), "recovery_low.dat")
    assert main([high, low]) == 0
    figures = printed(capsys.readouterr().out)
    assert [name for name, _ in figures] == ["recovery_cycles", "output_offset_mv"] * 2
    assert figures[1][1] == pytest.approx(-3.0, abs=1e-3)
    assert figures[3][1] == pytest.approx(4.5, abs=1e-3)
    assert figures[0][1] == 13 and figures[2][1] == 13


def test_already_settled_counts_one_cycle(run, capsys):
    data = write_table(run, synthetic_table(lambda time: np.full_like(time, VCM + 1e-3)))
    assert main([data]) == 0
    assert printed(capsys.readouterr().out) == [("recovery_cycles", 1), ("output_offset_mv", pytest.approx(1.0))]


# NO RECOVERY

@pytest.mark.parametrize("output", [
    lambda time: VCM + 0.02 * np.sin(2 * np.pi * 1.3e6 * time),  # limit cycle
    lambda time: VCM - 0.05 + 1e-3 * time / PERIOD,  # still drifting by 1 mV a cycle
    lambda time: VCM + 0.5 * np.exp(-time / 3e-6),  # settles long after the record ends
], ids=["limit_cycle", "drift", "slow"])
def test_no_settling_gives_no_count(run, capsys, output):
    data = write_table(run, synthetic_table(output))
    expect_failure([data], capsys, "has not settled")


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_latched_output_fails(run, capsys, rail):
    data = write_table(run, synthetic_table(lambda time: np.full_like(time, rail)))
    expect_failure([data], capsys, "latched")


def test_second_run_failing_prints_nothing(run, capsys):
    good = write_table(run, synthetic_table(settling(0.0, 400e-9)), "recovery_high.dat")
    bad = write_table(run, synthetic_table(lambda time: np.full_like(time, VDD)), "recovery_low.dat")
    expect_failure([good, bad], capsys, "recovery_low.dat")


# INPUT ERRORS

def test_missing_file(run, capsys):
    expect_failure(["recovery_high.dat"], capsys, "No such file")


def test_garbled_file(run, capsys):
    expect_failure([str(CASES / "recovery_garbled.dat")], capsys, "garbled")


def test_missing_column(run, capsys):
    rows = synthetic_table(settling(0.0, 400e-9))[:, [0, 1, 2, 4]]
    np.savetxt(run / "recovery_high.dat", rows, fmt="%.10e", header="time v(vout) v(valid) v(xdut.out1)",
               comments=" ")
    expect_failure(["recovery_high.dat"], capsys, "no column v(vcm_source)")


def test_valid_stuck_low(run, capsys):
    rows = synthetic_table(settling(0.0, 400e-9))
    rows[:, 2] = 0.0
    write_table(run, rows)
    expect_failure(["recovery_high.dat"], capsys, "no falling edge")


# COMMAND

def command(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.recovery", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    write_table(tmp_path, synthetic_table(settling(VCM - 0.5, 400e-9)))
    result = command(tmp_path, "recovery_high.dat")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == [("recovery_cycles", 12), ("output_offset_mv", pytest.approx(0.0, abs=1e-3))]


@pytest.mark.parametrize("data", ["recovery_high.dat", str(CASES / "recovery_garbled.dat")])
def test_command_fails_on_bad_input(tmp_path, data):
    result = command(tmp_path, data)
    assert result.returncode != 0
    assert result.stdout == ""
