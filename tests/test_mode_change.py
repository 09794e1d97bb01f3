import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.mode_change import main, settling_cycles

ROOT = Path(__file__).resolve().parent.parent
FS = 5e6
PERIOD = 1 / FS
VDD = 1.8
VCM = 0.9
HEADER = "time v(vout) v(valid) v(xdut.m250) v(vcm_source)"
LEVELS = (VCM - 0.3, VCM - 0.3035, VCM - 0.299)  # settled VOUT before, between and after the changes
FALL_AT = 110e-9  # VALID starts to fall here in each period
MODE_AT = 130e-9  # m250 moves here, after VALID has fallen


# SYNTHETIC RUN

def decaying(amplitude, ratio):
    """Error of the k-th sample after a change, k from 1."""
    return lambda k: amplitude * ratio ** (k - 1)


def held_outputs(count=150, rise=49, fall=99, levels=LEVELS, rise_error=None, fall_error=None):
    """VOUT sample n of a run whose mode changes after sample rise and after sample fall."""
    held = np.full(count, levels[0])
    held[rise + 1:] = levels[1]
    held[fall + 1:] = levels[2]
    if rise_error:
        held[rise + 1:fall + 1] += rise_error(np.arange(1, fall - rise + 1))
    if fall_error:
        held[fall + 1:] += fall_error(np.arange(1, count - fall))
    return held


def synthetic_table(held, rises=(49,), falls=(99,), pause=None):
    """VALID high from 20 ns to 110 ns of every period, VOUT moving to held[n] at 5 ns into period n."""
    count = held.size
    stop = count * PERIOD
    starts = np.arange(count) * PERIOD
    edges = np.sort(np.concatenate([starts + 20e-9, starts + 21e-9, starts + FALL_AT, starts + FALL_AT + 1e-9]))
    valid_levels = np.tile([0.0, VDD, VDD, 0.0], count)
    if pause:
        valid_levels[(edges > pause[0]) & (edges < pause[1])] = 0.0
    output_times = np.concatenate([[0.0], np.repeat(starts[1:], 2) + np.tile([5e-9, 6e-9], count - 1)])
    output_levels = np.concatenate([[held[0]], np.column_stack([held[:-1], held[1:]]).ravel()])

    changes = sorted([(period, VDD) for period in rises] + [(period, 0.0) for period in falls])
    mode_times, mode_levels, level = [0.0], [0.0], 0.0
    for period, new in changes:
        mode_times += [period * PERIOD + MODE_AT, period * PERIOD + MODE_AT + 1e-9]
        mode_levels += [level, new]
        level = new

    rng = np.random.default_rng(11)
    time = np.unique(np.concatenate(([0.0, stop], edges, output_times, mode_times, rng.uniform(0, stop, 20000))))
    return np.column_stack([time, np.interp(time, output_times, output_levels), np.interp(time, edges, valid_levels),
                            np.interp(time, mode_times, mode_levels), np.full_like(time, VCM)])


def write_table(folder, rows, header=HEADER):
    path = folder / "mode_change.dat"
    np.savetxt(path, rows, fmt="%.10e", header=header, comments=" ")
    return path


def printed(text):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in text.splitlines()))


def expect_failure(capsys, message, arguments=("mode_change.dat",)):
    assert main(list(arguments)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


# KNOWN SETTLING

# 50 mV * 0.8^(k - 1) is above 2 mV up to k = 15 (2.20 mV) and below from k = 16 (1.76 mV): 16 cycles.
# 50 mV * 0.6^(k - 1) is above up to k = 7 (2.33 mV) and below from k = 8 (1.40 mV): 8 cycles.
@pytest.mark.parametrize("rise_ratio, fall_ratio, rise_cycles, fall_cycles",
                         [(0.8, 0.6, 16, 8), (0.6, 0.8, 8, 16)])
def test_each_change_counts_its_own_cycles(run, capsys, rise_ratio, fall_ratio, rise_cycles, fall_cycles):
    held = held_outputs(rise_error=decaying(0.05, rise_ratio), fall_error=decaying(-0.05, fall_ratio))
    write_table(run, synthetic_table(held))
    assert main(["mode_change.dat"]) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["mode_change_rise_cycles", "mode_step_rise_mv", "mode_change_fall_cycles",
                             "mode_step_fall_mv", "mode_change_cycles"]
    assert figures["mode_change_rise_cycles"] == rise_cycles
    assert figures["mode_change_fall_cycles"] == fall_cycles
    assert figures["mode_change_cycles"] == 16


def test_steps_are_after_less_before(run, capsys):
    write_table(run, synthetic_table(held_outputs()))
    assert main(["mode_change.dat"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["mode_step_rise_mv"] == pytest.approx(-3.5, abs=1e-4)
    assert figures["mode_step_fall_mv"] == pytest.approx(4.5, abs=1e-4)


def test_a_clean_change_takes_one_cycle(run, capsys):
    write_table(run, synthetic_table(held_outputs()))
    assert main(["mode_change.dat"]) == 0
    figures = printed(capsys.readouterr().out)
    assert (figures["mode_change_rise_cycles"], figures["mode_change_fall_cycles"]) == (1, 1)


def test_ringing_counts_both_signs():
    # the last sample outside 2 mV is the 5th, a negative one
    errors = np.array([10e-3, -8e-3, 6e-3, 1e-3, -3e-3, 1.5e-3, -1e-3, 0.0])
    assert settling_cycles(0.6 + errors, 0.6, 2e-3) == 6
    assert settling_cycles(0.6 - errors, 0.6, 2e-3) == 6


# FAILURES

def test_a_change_that_never_settles_fails(run, capsys):
    write_table(run, synthetic_table(held_outputs(rise_error=decaying(0.05, 0.97))))
    expect_failure(capsys, "VOUT between the FSEL rise and fall has not settled")


@pytest.mark.parametrize("rises, falls, message", [
    ((49,), (), "no change from FSEL high to low"),
    ((), (), "no change from FSEL low to high"),
    ((49, 60), (55, 99), "m250 rises 2 times and falls 2 times"),
])
def test_a_missing_or_extra_change_fails(run, capsys, rises, falls, message):
    write_table(run, synthetic_table(held_outputs(), rises=rises, falls=falls))
    expect_failure(capsys, message)


def test_a_short_segment_fails(run, capsys):
    held = held_outputs(fall=79)
    write_table(run, synthetic_table(held, falls=(79,)))
    expect_failure(capsys, "30 output samples between the FSEL rise and fall, 40 needed")


def test_an_output_that_ignores_the_input_fails(run, capsys):
    write_table(run, synthetic_table(held_outputs(levels=(VCM, VCM, VCM))))
    expect_failure(capsys, "VOUT before the FSEL rise settles 0.0 mV from VCM")


def test_a_pause_in_valid_fails(run, capsys):
    # as HOLD would leave it, two periods without a sample
    write_table(run, synthetic_table(held_outputs(), pause=(15e-6, 15.4e-6)))
    expect_failure(capsys, "not 1/fs")


def test_missing_file(run, capsys):
    expect_failure(capsys, "No such file")


def test_missing_column(run, capsys):
    rows = synthetic_table(held_outputs())[:, [0, 1, 2, 4]]
    write_table(run, rows, header="time v(vout) v(valid) v(vcm_source)")
    expect_failure(capsys, "no column v(xdut.m250)")


def test_garbled_line(run, capsys):
    path = write_table(run, synthetic_table(held_outputs()))
    lines = path.read_text().splitlines()
    lines[3000] = "1.0e-6 6.0e-01 x 0.0 0.9"
    path.write_text("\n".join(lines) + "\n")
    expect_failure(capsys, "garbled")


def test_supply_not_given(run, capsys, monkeypatch):
    write_table(run, synthetic_table(held_outputs()))
    monkeypatch.delenv("SIGNOFF_VDD")
    expect_failure(capsys, "SIGNOFF_VDD")


# COMMAND

def test_command_prints_figures(tmp_path):
    write_table(tmp_path, synthetic_table(held_outputs(rise_error=decaying(0.05, 0.8))))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "measure.mode_change", "mode_change.dat"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["mode_change_cycles"] == 16
