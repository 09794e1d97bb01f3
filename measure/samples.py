import math
import sys
import warnings

import numpy as np


class MeasureError(Exception):
    pass


# TABLE READING

def read_table(path):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into named columns."""
    try:
        with open(path) as table:
            names = table.readline().lower().split()
            if not names:
                raise MeasureError(f"{path}: no header line")
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore")
                    rows = np.loadtxt(table, ndmin=2)
            except ValueError as error:
                raise MeasureError(f"{path}: garbled data ({error})") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    if rows.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two data lines")
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: data holds nan or inf")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return dict(zip(names, rows.T))


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name} (have {', '.join(table)})") from None


# EDGES AND SAMPLES

def falling_edges(time, signal, threshold):
    """Interpolated instants at which signal falls through threshold."""
    above = signal >= threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_instants(time, valid, threshold, settle, fs, window):
    """Falling edges of VALID that make up a coherent record of window seconds after settle.

    Returns the instants and the record's (start, stop) in seconds.
    """
    count = whole_number(window * fs, "window times fs")
    start, stop = settle, settle + window
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the window ends at {stop:.6g} s")

    edges = falling_edges(time, valid, threshold)
    if edges.size == 0:
        raise MeasureError("no falling edge of VALID")
    edges = edges[edges >= start][:count]
    if edges.size < count or edges[-1] >= stop:
        inside = np.count_nonzero((edges >= start) & (edges < stop))
        raise MeasureError(f"{inside} falling edges of VALID in the window, {count} expected")

    # A wrong fs, or a VALID glitch through the threshold, shows up as an uneven period.
    period = np.diff(edges)
    if np.any(np.abs(period * fs - 1) > 0.01):
        raise MeasureError(f"VALID period {period.min():.6g} to {period.max():.6g} s, not 1/fs")
    return edges, (start, stop)


def sample(time, values, instants):
    return np.interp(instants, time, values)


# SPECTRAL AND AVERAGE FIGURES

def tone_phasor(samples, frequency, fs):
    """Single-bin DFT of a coherent record at frequency."""
    count = samples.size
    cycles = whole_number(frequency * count / fs, f"cycles of {frequency:g} Hz in the record")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"tone {frequency:g} Hz is not between 0 and fs/2")
    k = np.arange(count)
    return np.sum(samples * np.exp(-2j * np.pi * cycles * k / count))


def tone_gain_db(inputs, outputs, frequency, fs):
    x = tone_phasor(inputs, frequency, fs)
    y = tone_phasor(outputs, frequency, fs)

    # An input amplitude under 1 uV means no tone was applied at this frequency.
    if 2 * abs(x) / inputs.size < 1e-6:
        raise MeasureError(f"no input tone at {frequency:g} Hz")
    if y == 0:
        raise MeasureError(f"no output at {frequency:g} Hz")
    return 20 * math.log10(abs(y / x))


def harmonic_bins(cycles, count):
    """Bins that harmonics 2 and up fold into, in a coherent record of count samples holding cycles periods.

    Harmonics beyond fs/2 alias onto the same bins as those below it. The DC bin and the fundamental's own
    bin are left out, so a harmonic that folds onto either is not counted.
    """
    bins = set()
    for harmonic in range(2, count + 1):
        position = harmonic * cycles % count
        bins.add(min(position, count - position))
    return sorted(bins - {0, cycles})


def tone_spectrum(samples, frequency, fs):
    """Amplitude of every bin of a coherent record, and the bin that holds the tone."""
    count = samples.size
    cycles = whole_number(frequency * count / fs, f"cycles of {frequency:g} Hz in the record")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"tone {frequency:g} Hz is not between 0 and fs/2")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / count
    if count % 2 == 0:
        spectrum[count // 2] /= 2

    # An amplitude under 1 uV means the record holds no tone at this frequency.
    if spectrum[cycles] < 1e-6:
        raise MeasureError(f"no tone at {frequency:g} Hz in the record")
    return spectrum, cycles


def thd_db(samples, frequency, fs):
    """Power in the harmonic bins over the fundamental's, in dB, from a coherent record.

    In a record of one period every bin but DC and the tone's is a harmonic bin, so whatever has not
    settled counts as distortion there. Longer records leave it in the residue.
    """
    spectrum, cycles = tone_spectrum(samples, frequency, fs)
    distortion = np.sum(spectrum[harmonic_bins(cycles, samples.size)] ** 2)
    if distortion == 0:
        raise MeasureError("no harmonic in the record")
    return 10 * math.log10(distortion / spectrum[cycles] ** 2)


def harmonic_db(samples, frequency, fs, harmonic):
    """Level of one harmonic against the fundamental, in dB, from the bin it folds into.

    Any higher harmonic that folds into the same bin is counted with it.
    """
    spectrum, cycles = tone_spectrum(samples, frequency, fs)
    count = samples.size
    position = harmonic * cycles % count
    position = min(position, count - position)
    if position in (0, cycles):
        where = "DC" if position == 0 else "the fundamental"
        raise MeasureError(f"harmonic {harmonic} of {frequency:g} Hz folds onto {where}")
    if spectrum[position] == 0:
        raise MeasureError(f"no harmonic {harmonic} in the record")
    return 20 * math.log10(spectrum[position] / spectrum[cycles])


def residue_db(samples, frequency, fs):
    """Power outside DC, the tone and its harmonic bins, over the fundamental's, in dB.

    A record of one period has no such bin and fails.
    """
    spectrum, cycles = tone_spectrum(samples, frequency, fs)
    count = samples.size
    bins = sorted(set(range(1, count // 2 + 1)) - {cycles} - set(harmonic_bins(cycles, count)))
    if not bins:
        raise MeasureError(f"a record of {cycles} period(s) of {frequency:g} Hz in {count} samples has no bin "
                           "outside the tone and its harmonics, so it shows no residue")
    residue = np.sum(spectrum[bins] ** 2)
    if residue == 0:
        raise MeasureError("no residue in the record")
    return 10 * math.log10(residue / spectrum[cycles] ** 2)


def window_mean(time, values, start, stop):
    """Time average over [start, stop] on the simulator's uneven time grid."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def whole_number(value, what):
    nearest = round(value)
    if abs(value - nearest) > 1e-6 * max(1, abs(value)):
        raise MeasureError(f"{what} is {value:.6g}, not a whole number")
    return nearest


# COMMAND LINE

def report(program, measure, arguments):
    """Print every figure as 'name = value', or the error on stderr; returns the exit code."""
    try:
        figures = measure(arguments)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
