import numpy as np
import pytest

from measure.samples import (MeasureError, falling_edges, harmonic_bins, harmonic_db, residue_db, sample,
                             sample_instants, thd_db, tone_gain_db, window_mean)

FS = 5e6
PERIOD = 1 / FS
VDD = 1.8
VCM = 0.9
STOP = 15e-6
SETTLE = 5e-6
WINDOW = 10e-6
RISE_AT = 20e-9  # VALID starts to rise, within each period
FALL_AT = 110e-9  # VALID starts to fall
EDGE = 1e-9


# SYNTHETIC WAVEFORMS

def period_starts(stop=STOP):
    return np.arange(round(stop * FS)) * PERIOD


def valid_wave(stop=STOP):
    starts = period_starts(stop)
    times = np.concatenate([starts + RISE_AT, starts + RISE_AT + EDGE,
                            starts + FALL_AT, starts + FALL_AT + EDGE])
    levels = np.repeat([0.0, VDD, VDD, 0.0], starts.size)
    order = np.argsort(times)
    return times[order], levels[order]


def time_grid(breakpoints, stop=STOP):
    # Uneven steps, as the simulator writes them.
    rng = np.random.default_rng(7)
    return np.unique(np.concatenate(([0.0, stop], breakpoints, rng.uniform(0, stop, 30000))))


def setup_run(stop=STOP):
    breakpoints, levels = valid_wave(stop)
    time = time_grid(breakpoints, stop)
    return time, np.interp(time, breakpoints, levels)


def sine(time, amplitude, frequency, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def measured_gain_db(time, valid, src, vout, frequency, fs=FS, window=WINDOW):
    instants, _ = sample_instants(time, valid, VDD / 2, SETTLE, fs, window)
    return tone_gain_db(sample(time, src, instants), sample(time, vout, instants), frequency, fs)


# EDGES

def test_falling_edges_at_threshold_crossing():
    time, valid = setup_run()
    expected = period_starts() + FALL_AT + EDGE / 2
    assert np.allclose(falling_edges(time, valid, VDD / 2), expected, rtol=0, atol=1e-15)


def test_record_is_whole_periods_after_settle():
    time, valid = setup_run()
    instants, (start, stop) = sample_instants(time, valid, VDD / 2, SETTLE, FS, WINDOW)
    assert (start, stop) == (SETTLE, SETTLE + WINDOW)
    assert instants.size == 50
    assert instants[0] == pytest.approx(SETTLE + FALL_AT + EDGE / 2, abs=1e-15)


# GAIN

@pytest.mark.parametrize("frequency", [100e3, 500e3, 2e6])
def test_known_gain(frequency):
    time, valid = setup_run()
    src = VCM + sine(time, 0.1, frequency)
    vout = VCM + sine(time, 0.07, frequency, phase=-1.1)
    gain = measured_gain_db(time, valid, src, vout, frequency)
    assert gain == pytest.approx(20 * np.log10(0.7), abs=0.01)


def test_factor_of_two_in_output():
    time, valid = setup_run()
    src = VCM + sine(time, 0.1, 500e3)
    vout = VCM + sine(time, 0.07, 500e3)
    doubled = VCM + 2 * sine(time, 0.07, 500e3)
    single = measured_gain_db(time, valid, src, vout, 500e3)
    double = measured_gain_db(time, valid, src, doubled, 500e3)
    assert double - single == pytest.approx(6.0206, abs=0.01)
    assert double == pytest.approx(20 * np.log10(1.4), abs=0.01)


def test_tones_read_apart():
    time, valid = setup_run()
    gains = {100e3: 1.0, 500e3: 0.7, 2e6: 0.011}
    src = VCM + sum(sine(time, 0.05, frequency) for frequency in gains)
    vout = VCM + sum(sine(time, 0.05 * gain, frequency, phase=-0.5) for frequency, gain in gains.items())
    for frequency, gain in gains.items():
        measured = measured_gain_db(time, valid, src, vout, frequency)
        assert measured == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_falling_edge_not_rising_edge():
    # VOUT holds gain times the input sampled at the falling edge from 3 ns after the rise until
    # 5 ns after the fall, and follows a different gain while VALID is low.
    time, valid = setup_run()
    frequency, held_gain, low_gain = 500e3, 0.5, 1.5
    src = VCM + sine(time, 0.1, frequency)

    falls = period_starts() + FALL_AT + EDGE / 2
    held_from = period_starts() + RISE_AT + EDGE + 3e-9
    held_until = falls + 5e-9
    index = np.clip(np.searchsorted(held_until, time), 0, falls.size - 1)
    holding = (time >= held_from[index]) & (time <= held_until[index])
    held = VCM + held_gain * (np.interp(falls, time, src) - VCM)
    vout = np.where(holding, held[index], VCM + low_gain * (src - VCM))

    on_fall = measured_gain_db(time, valid, src, vout, frequency)
    on_rise = measured_gain_db(time, VDD - valid, src, vout, frequency)
    assert on_fall == pytest.approx(20 * np.log10(held_gain), abs=0.01)
    assert on_rise == pytest.approx(20 * np.log10(low_gain), abs=0.01)
    assert abs(on_rise - on_fall) > 3


# HARMONIC DISTORTION

def harmonic_record(count, cycles, amplitudes, fundamental=0.4):
    n = np.arange(count)
    record = VCM + fundamental * np.sin(2 * np.pi * cycles * n / count + 0.2)
    for harmonic, amplitude in amplitudes.items():
        record += amplitude * np.sin(2 * np.pi * harmonic * cycles * n / count + 0.3 * harmonic)
    return record


def test_thd_second_and_third():
    # 100 kHz in 50 samples at 5 MHz is one period, as the full-scale bench records it
    record = harmonic_record(50, 1, {2: 4e-3, 3: 2e-3})
    expected = 10 * np.log10((4e-3 ** 2 + 2e-3 ** 2) / 0.4 ** 2)
    assert expected == pytest.approx(-39.031, abs=0.001)
    assert thd_db(record, 100e3, FS) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("third, expected", [(0.01, -40.0), (0.02, -33.979)])
def test_thd_factor_of_two(third, expected):
    assert thd_db(harmonic_record(1000, 20, {3: 0.4 * third}), 100e3, FS) == pytest.approx(expected, abs=0.001)


def test_thd_reads_the_fundamental_not_the_harmonic():
    # a harmonic as large as the fundamental reads 0 dB, and twice as large 6 dB
    assert thd_db(harmonic_record(50, 1, {2: 0.4}), 100e3, FS) == pytest.approx(0.0, abs=1e-9)
    assert thd_db(harmonic_record(50, 1, {2: 0.8}), 100e3, FS) == pytest.approx(6.0206, abs=1e-4)


def test_thd_counts_aliased_harmonics():
    # 100 kHz in a record of 1000 at 5 MHz: the 27th harmonic, 2.7 MHz, folds to 2.3 MHz
    record = harmonic_record(1000, 20, {27: 0.4e-3})
    assert thd_db(record, 100e3, FS) == pytest.approx(-60.0, abs=0.001)


def test_thd_nyquist_bin():
    # the 25th harmonic of one period in 50 samples lies on fs/2, where only its cosine part is seen
    n = np.arange(50)
    record = 0.4 * np.sin(2 * np.pi * n / 50) + 4e-3 * np.cos(np.pi * n)
    assert thd_db(record, 100e3, FS) == pytest.approx(-40.0, abs=1e-6)


def test_harmonic_bins():
    assert harmonic_bins(1, 50) == list(range(2, 26))
    assert harmonic_bins(20, 1000) == list(range(40, 501, 20))
    # three periods in ten samples: every bin but DC and the fundamental's
    assert harmonic_bins(3, 10) == [1, 2, 4, 5]


def test_thd_ignores_offset():
    record = harmonic_record(50, 1, {3: 4e-3})
    assert thd_db(record + 0.3, 100e3, FS) == pytest.approx(thd_db(record, 100e3, FS), abs=1e-9)


def test_thd_tone_not_coherent():
    with pytest.raises(MeasureError, match="not a whole number"):
        thd_db(harmonic_record(999, 20, {2: 1e-3}), 100e3, FS)


def test_thd_no_tone():
    with pytest.raises(MeasureError, match="no tone at 100000 Hz"):
        thd_db(np.full(50, VCM), 100e3, FS)
    with pytest.raises(MeasureError, match="no tone at 100000 Hz"):
        thd_db(harmonic_record(50, 1, {2: 1e-3}, fundamental=0.0), 100e3, FS)


def test_thd_tone_at_nyquist():
    with pytest.raises(MeasureError, match="fs/2"):
        thd_db(harmonic_record(50, 25, {}), 2.5e6, FS)


# SEPARATE HARMONICS AND RESIDUE

def spur_record(count, cycles, amplitudes, spur_bin, spur=4e-3):
    """A harmonic record with one more tone on a bin that no harmonic folds into."""
    n = np.arange(count)
    return harmonic_record(count, cycles, amplitudes) + spur * np.sin(2 * np.pi * spur_bin * n / count + 1.1)


def test_spur_between_harmonics_stays_out_of_thd():
    # Eight periods of 100 kHz in 400 samples put the harmonics on bins 16, 24 and so on, and the spur on
    # bin 12 (150 kHz) lies between them.
    record = spur_record(400, 8, {2: 2e-3, 3: 1e-3}, spur_bin=12)
    assert 12 not in harmonic_bins(8, 400)
    assert thd_db(record, 100e3, FS) == pytest.approx(10 * np.log10((2e-3 ** 2 + 1e-3 ** 2) / 0.4 ** 2), abs=1e-6)
    assert residue_db(record, 100e3, FS) == pytest.approx(-40.0, abs=1e-6)


def test_spur_counts_as_harmonic_in_one_period():
    # In one period the same spur lands on a harmonic bin, which is why the benches record more.
    record = spur_record(50, 1, {2: 2e-3, 3: 1e-3}, spur_bin=5)
    expected = 10 * np.log10((2e-3 ** 2 + 1e-3 ** 2 + 4e-3 ** 2) / 0.4 ** 2)
    assert thd_db(record, 100e3, FS) == pytest.approx(expected, abs=1e-6)


def test_unsettled_exponential_is_mostly_residue():
    # A decaying start spreads over every bin; over eight periods the harmonic bins take little of it.
    n = np.arange(400)
    clean = harmonic_record(400, 8, {2: 2e-3, 3: 1e-3})
    unsettled = clean + 0.02 * np.exp(-n / 10)
    assert thd_db(unsettled, 100e3, FS) - thd_db(clean, 100e3, FS) < 2.0
    assert residue_db(unsettled, 100e3, FS) > thd_db(unsettled, 100e3, FS)
    assert residue_db(clean, 100e3, FS) < -200


@pytest.mark.parametrize("second, third", [(4e-3, 1e-3), (1e-3, 4e-3)])
def test_second_and_third_read_apart(second, third):
    record = harmonic_record(400, 8, {2: second, 3: third})
    assert harmonic_db(record, 100e3, FS, 2) == pytest.approx(20 * np.log10(second / 0.4), abs=1e-6)
    assert harmonic_db(record, 100e3, FS, 3) == pytest.approx(20 * np.log10(third / 0.4), abs=1e-6)


def test_harmonic_factor_of_two():
    single = harmonic_db(harmonic_record(400, 8, {2: 2e-3}), 100e3, FS, 2)
    double = harmonic_db(harmonic_record(400, 8, {2: 4e-3}), 100e3, FS, 2)
    assert single == pytest.approx(-46.0206, abs=1e-4)
    assert double - single == pytest.approx(6.0206, abs=1e-4)


def test_harmonics_above_nyquist_fold():
    # 1.5 MHz at 5 MHz: the second harmonic, 3 MHz, folds to 2 MHz (bin 40 of 100), the third, 4.5 MHz, to
    # 500 kHz (bin 10).
    n = np.arange(100)
    record = 0.4 * np.sin(2 * np.pi * 30 * n / 100) + 2e-3 * np.sin(2 * np.pi * 40 * n / 100)
    record += 1e-3 * np.sin(2 * np.pi * 10 * n / 100)
    assert harmonic_db(record, 1.5e6, FS, 2) == pytest.approx(20 * np.log10(2e-3 / 0.4), abs=1e-6)
    assert harmonic_db(record, 1.5e6, FS, 3) == pytest.approx(20 * np.log10(1e-3 / 0.4), abs=1e-6)


def test_harmonic_on_dc_or_fundamental_fails():
    # a tone at fs/3: its second harmonic folds onto itself and its third onto DC
    record = harmonic_record(30, 10, {})
    with pytest.raises(MeasureError, match="folds onto the fundamental"):
        harmonic_db(record, 5e6 / 3, FS, 2)
    with pytest.raises(MeasureError, match="folds onto DC"):
        harmonic_db(record, 5e6 / 3, FS, 3)


def test_residue_of_one_period_fails():
    with pytest.raises(MeasureError, match="no bin outside the tone and its harmonics"):
        residue_db(harmonic_record(50, 1, {2: 1e-3}), 100e3, FS)


def test_residue_and_harmonic_need_a_tone():
    with pytest.raises(MeasureError, match="no tone at 100000 Hz"):
        residue_db(np.full(400, VCM), 100e3, FS)
    with pytest.raises(MeasureError, match="no tone at 100000 Hz"):
        harmonic_db(harmonic_record(400, 8, {2: 1e-3}, fundamental=0.0), 100e3, FS, 2)


# AVERAGE

def test_window_mean_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 4.0, 10.0])
    assert window_mean(time, 2 * time, 0.5, 8.0) == pytest.approx(8.5, rel=1e-12)
    assert np.mean(2 * time[(time > 0.5) & (time < 8.0)]) != pytest.approx(8.5, rel=1e-2)


# ERRORS

def test_tone_not_coherent():
    time, valid = setup_run()
    src = VCM + sine(time, 0.1, 150e3)
    with pytest.raises(MeasureError, match="not a whole number"):
        measured_gain_db(time, valid, src, src, 150e3)


def test_tone_at_nyquist():
    time, valid = setup_run()
    src = VCM + sine(time, 0.1, 2.5e6)
    with pytest.raises(MeasureError, match="fs/2"):
        measured_gain_db(time, valid, src, src, 2.5e6)


def test_no_input_tone():
    time, valid = setup_run()
    src = VCM + sine(time, 0.1, 100e3)
    with pytest.raises(MeasureError, match="no input tone"):
        measured_gain_db(time, valid, src, src, 500e3)


def test_window_longer_than_record():
    time, valid = setup_run(stop=12e-6)
    src = VCM + sine(time, 0.1, 100e3)
    with pytest.raises(MeasureError, match="before the window ends"):
        measured_gain_db(time, valid, src, src, 100e3)


def test_too_few_edges():
    time, valid = setup_run()
    valid[time > 12e-6] = 0.0
    src = VCM + sine(time, 0.1, 100e3)
    with pytest.raises(MeasureError, match="35 falling edges of VALID in the window, 50 expected"):
        measured_gain_db(time, valid, src, src, 100e3)


def test_no_falling_edge():
    time, _ = setup_run()
    src = VCM + sine(time, 0.1, 100e3)
    with pytest.raises(MeasureError, match="no falling edge"):
        measured_gain_db(time, np.full_like(time, VDD), src, src, 100e3)


def test_wrong_sampling_rate():
    time, valid = setup_run()
    src = VCM + sine(time, 0.1, 100e3)
    with pytest.raises(MeasureError, match="not 1/fs"):
        measured_gain_db(time, valid, src, src, 100e3, fs=4e6)


def test_window_not_whole_periods():
    time, valid = setup_run()
    src = VCM + sine(time, 0.1, 100e3)
    with pytest.raises(MeasureError, match="not a whole number"):
        measured_gain_db(time, valid, src, src, 100e3, window=10.1e-6)
