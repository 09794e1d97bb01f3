import numpy as np
import pytest

from measure.samples import MeasureError
from model.amplifier import fit_curve, speed_runs
from model.bench import run_ngspice
from model.switch import fit_switch
from model.timing import phase_timing

VCM = 0.9


# AMPLIFIER CURVE

@pytest.mark.parametrize("gain", [1000, 2000])
def test_curve_fit(gain):
    offset = 150e-6
    inn = VCM + np.linspace(-4e-3, 4e-3, 4001)
    out = VCM + 0.8 * np.tanh(-(inn - VCM - offset) * gain / 0.8)
    curve = fit_curve(inn - VCM, out, VCM)
    assert curve["offset"] == pytest.approx(offset, abs=1e-7)
    assert curve["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert curve["k"][0] == pytest.approx(-1 / gain, rel=0.01)
    # the fit stops where the gain falls to a quarter, tanh' = 0.25 at 0.8 tanh(1.317)
    assert curve["high"] - VCM == pytest.approx(0.8 * np.tanh(1.3170), abs=2e-3)
    assert curve["low"] - VCM == pytest.approx(-0.8 * np.tanh(1.3170), abs=2e-3)


def test_flat_curve_fails():
    inn = np.linspace(-4e-3, 4e-3, 401)
    with pytest.raises(MeasureError, match="gain peaks"):
        fit_curve(inn, VCM + 2 * inn, VCM)


# AMPLIFIER SPEED RUNS

def test_speed_runs_cross_the_phases_in_each_mode():
    loads = {(amp, phase, mode): 1e-12 for amp in (1, 2) for phase in ("p1", "p2") for mode in ("500k", "250k")}
    runs = speed_runs(loads)
    assert len(runs) == 4
    assert sorted(key for run in runs for key in run) == sorted(loads)
    for first, second in runs:
        assert (first[0], second[0]) == (1, 2)
        assert first[1] != second[1] and first[2] == second[2]


def test_speed_runs_need_every_load():
    loads = {(amp, phase, "250k"): 1e-12 for amp in (1, 2) for phase in ("p1", "p2")}
    del loads[(2, "p1", "250k")]
    with pytest.raises(MeasureError, match="amplifier 2 in p1, mode 250k"):
        speed_runs(loads)


# SWITCH

def test_switch_fit():
    level = np.linspace(-0.5, 0.5, 201)
    conductance = 2e-3 + 1e-3 * level + 4e-3 * level ** 2
    switch = fit_switch(level, 1 / conductance)
    assert switch["g"][:3] == pytest.approx([2e-3, 1e-3, 4e-3], abs=1e-9)
    assert switch["vcm_ohm"] == pytest.approx(500.0, rel=1e-6)
    assert switch["peak_ohm"] == pytest.approx(1 / conductance.min(), rel=1e-9)
    assert (switch["low"], switch["high"]) == (-0.5, 0.5)
    assert switch["fit_error"] < 1e-6


@pytest.mark.parametrize("ohm, message", [
    (np.full(201, -100.0), "runs from"),
    (np.full(20, 500.0), "too few"),
])
def test_switch_fit_fails(ohm, message):
    with pytest.raises(MeasureError, match=message):
        fit_switch(np.linspace(-0.5, 0.5, ohm.size), ohm)


def test_switch_fit_that_misses_fails():
    # a step in the conductance cannot be followed by the polynomial
    level = np.linspace(-0.5, 0.5, 201)
    with pytest.raises(MeasureError, match="misses"):
        fit_switch(level, np.where(level < 0, 100.0, 5000.0))


# PHASE TIMING

def test_phase_timing():
    period = 200e-9
    time = np.arange(0, 8 * period, 0.05e-9)

    def line(on, off):
        return np.where((time - on) % period < off - on, 1.8, 0.0)

    # CLK rises at 100 ns and falls at 200 ns; every other edge is placed by the delay it should read back
    table = {
        "time": time,
        "v(clk)": line(100e-9, 200e-9),
        "v(xdut.p2)": line(5.9e-9, 100.5e-9),
        "v(valid)": line(6.1e-9, 112.5e-9),
        "v(xdut.p2d)": line(7.7e-9, 114.5e-9),
        "v(xdut.p1)": line(118.5e-9, 200.6e-9),
        "v(xdut.p1d)": line(119.8e-9, 201.9e-9),
    }
    timing = phase_timing(table, 0.9)
    assert timing["strobe_hold_ns"] == pytest.approx(12.0, abs=0.06)
    assert timing["p2d_after_strobe_ns"] == pytest.approx(2.0, abs=0.06)
    assert timing["p2d_delay_ns"] == pytest.approx(1.8, abs=0.06)
    assert timing["p1d_delay_ns"] == pytest.approx(1.3, abs=0.06)
    assert timing["gap_ns"] == pytest.approx(4.0, abs=0.06)
    assert timing["clock_delay_ns"] == pytest.approx(0.55, abs=0.06)


def test_phase_timing_without_strobe_fails():
    time = np.arange(0, 1.6e-6, 0.05e-9)
    table = {name: np.zeros_like(time) for name in ("v(clk)", "v(xdut.p1)", "v(xdut.p1d)", "v(xdut.p2)",
                                                    "v(xdut.p2d)")}
    table["time"] = time
    with pytest.raises(MeasureError, match="no column v\\(valid\\)"):
        phase_timing(table, 0.9)


# NGSPICE

def test_failing_deck(tmp_path):
    # ngspice itself must run and reject the deck, so a missing ngspice fails here
    with pytest.raises(MeasureError, match=r"broken\.sp: ngspice exited with 1"):
        run_ngspice(tmp_path, "broken.sp", "broken deck\nX1 a b no_such_cell\n.control\nop\n.endc\n.end\n")
    assert "unknown subckt" in (tmp_path / "broken.sp.log").read_text()
