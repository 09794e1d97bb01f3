import argparse
import math
import os
import re
import sys

import numpy as np

from measure.samples import (MeasureError, column, harmonic_db, read_table, report, residue_db, sample,
                             sample_instants, thd_db, tone_gain_db, window_mean)

# REFERENCE RESPONSES
REFERENCE_FS = 5e6
REFERENCE_NUMERATOR = 0.067455 * np.array([1.0, 2.0, 1.0])  # FSEL low, 500 kHz
REFERENCE_DENOMINATOR = np.array([1.0, -1.142980, 0.412802])
REFERENCES = {
    "500k": (REFERENCE_NUMERATOR, REFERENCE_DENOMINATOR),
    "250k": (0.020083 * np.array([1.0, 2.0, 1.0]), np.array([1.0, -1.561018, 0.641352])),  # FSEL high
}


def reference_gain_db(frequency, fs=REFERENCE_FS, reference="500k"):
    try:
        numerator, denominator = REFERENCES[reference]
    except KeyError:
        raise MeasureError(f"no reference {reference!r} (have {', '.join(REFERENCES)})") from None
    z = np.exp(2j * np.pi * np.asarray(frequency) / fs)
    response = np.polyval(numerator, z) / np.polyval(denominator, z)
    return 20 * np.log10(np.abs(response))


# SPECTRAL FIGURES OF THE OUTPUT
SPECTRAL = {
    "thd": thd_db,
    "hd2": lambda outputs, frequency, fs: harmonic_db(outputs, frequency, fs, 2),
    "hd3": lambda outputs, frequency, fs: harmonic_db(outputs, frequency, fs, 3),
    "residue": residue_db,
}


# COMMAND LINE

def figure_name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"bad figure name {text!r}")
    return text


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.filter",
        description="Gain, distortion and supply power of a filter transient, sampled at the falling edges of VALID.")
    parser.add_argument("data", help="wrdata table, taken inside $SIGNOFF_DIR when relative")
    parser.add_argument("--tone", nargs=2, action="append", default=[], metavar=("HZ", "NAME"),
                        help="print the gain in dB at this tone")
    parser.add_argument("--error", nargs=2, action="append", default=[], metavar=("HZ", "NAME"),
                        help="print |gain - reference gain| in dB at this tone")
    parser.add_argument("--reference", choices=sorted(REFERENCES), default="500k",
                        help="reference response for --error: 500k for FSEL low, 250k for FSEL high")
    parser.add_argument("--thd", nargs=2, action="append", default=[], metavar=("HZ", "NAME"),
                        help="print the output's total harmonic distortion in dB with this tone applied: "
                             "the bins of harmonics 2 up to fs/2, with every higher harmonic folded into them")
    parser.add_argument("--hd2", nargs=2, action="append", default=[], metavar=("HZ", "NAME"),
                        help="print the second harmonic's bin against the tone in dB")
    parser.add_argument("--hd3", nargs=2, action="append", default=[], metavar=("HZ", "NAME"),
                        help="print the third harmonic's bin against the tone in dB")
    parser.add_argument("--residue", nargs=2, action="append", default=[], metavar=("HZ", "NAME"),
                        help="print the power outside DC, the tone and its harmonic bins against the tone in dB; "
                             "needs a record of two periods or more")
    parser.add_argument("--power", type=figure_name, metavar="NAME", help="print the supply power in mW")
    parser.add_argument("--settle", type=float, default=5e-6, help="seconds dropped at the start")
    parser.add_argument("--window", type=float, default=10e-6, help="record length in seconds")
    parser.add_argument("--fs", type=float, default=5e6, help="sampling rate in Hz")
    arguments = parser.parse_args(argv)

    names = [arguments.power] if arguments.power else []
    for option in ("tone", "error", *SPECTRAL):
        pairs = []
        for frequency, name in getattr(arguments, option):
            try:
                pairs.append((float(frequency), figure_name(name)))
            except (ValueError, argparse.ArgumentTypeError) as error:
                parser.error(f"--{option} {frequency} {name}: {error}")
            names.append(name)
        setattr(arguments, option, pairs)
    if not names:
        parser.error("nothing to measure")
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        parser.error(f"figure named twice: {', '.join(repeated)}")
    return arguments


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD is {vdd:g}")
    return vdd


def measure(arguments):
    """Every requested figure as (name, value), in the order printed."""
    vdd = supply_voltage()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.data)
    table = read_table(path)
    time = column(table, "time")
    src, vout, valid = (column(table, name) for name in ("v(src)", "v(vout)", "v(valid)"))
    current = column(table, "i(vdd)") if arguments.power else None

    instants, (start, stop) = sample_instants(
        time, valid, vdd / 2, arguments.settle, arguments.fs, arguments.window)
    inputs = sample(time, src, instants)
    outputs = sample(time, vout, instants)

    figures = []
    for frequency, name in arguments.tone:
        figures.append((name, tone_gain_db(inputs, outputs, frequency, arguments.fs)))
    for frequency, name in arguments.error:
        gain = tone_gain_db(inputs, outputs, frequency, arguments.fs)
        reference = float(reference_gain_db(frequency, arguments.fs, arguments.reference))
        figures.append((name, abs(gain - reference)))
    for option, figure in SPECTRAL.items():
        for frequency, name in getattr(arguments, option):
            # the gain is read only to prove that the input carried this tone
            tone_gain_db(inputs, outputs, frequency, arguments.fs)
            figures.append((name, figure(outputs, frequency, arguments.fs)))

    # ngspice reports a source that delivers current as negative.
    if arguments.power:
        figures.append((arguments.power, -window_mean(time, current, start, stop) * vdd * 1e3))

    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures


def main(argv=None):
    return report("measure.filter", measure, parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
