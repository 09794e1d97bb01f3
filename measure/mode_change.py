import argparse
import math
import os
import sys

import numpy as np

from measure.filter import supply_voltage
from measure.samples import MeasureError, column, falling_edges, read_table, report, sample

CHANGES = ("rise", "fall")  # edges of m250: FSEL low to high, then high to low


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.mode_change",
        description="Settling of VOUT after each change of the retimed FSEL (m250) with a DC input, sampled at "
                    "the falling edges of VALID. The rise figures belong to the change to 250 kHz, the fall figures "
                    "to the change back, and mode_change_cycles is the larger count.")
    parser.add_argument("data", help="wrdata table, taken inside $SIGNOFF_DIR when relative")
    parser.add_argument("--band", type=float, default=2e-3, help="settling band around the new settled output in V")
    parser.add_argument("--tail", type=int, default=10,
                        help="last samples of a segment averaged into its settled output")
    parser.add_argument("--spread", type=float, default=0.3e-3,
                        help="largest peak-to-peak move of those samples in V, beyond which the segment is unsettled")
    parser.add_argument("--segment", type=int, default=40, help="fewest samples before, between and after the changes")
    parser.add_argument("--input", type=float, default=0.3, help="distance of the DC input from VCM in V")
    parser.add_argument("--fs", type=float, default=5e6, help="clock rate in Hz")
    arguments = parser.parse_args(argv)

    if not all(value > 0 for value in (arguments.band, arguments.spread, arguments.input, arguments.fs)):
        parser.error("--band, --spread, --input and --fs must be positive")
    if not arguments.spread < arguments.band:
        parser.error("--spread must be less than --band")
    if not 2 <= arguments.tail < arguments.segment:
        parser.error("--tail must be at least 2 and less than --segment")
    return arguments


# SAMPLES AND CHANGES

def output_samples(time, valid, threshold, fs):
    """Falling edges of VALID, checked to be one a clock period apart."""
    instants = falling_edges(time, valid, threshold)
    if instants.size < 2:
        raise MeasureError(f"{instants.size} falling edges of VALID")

    # HOLD, or a VALID glitch, shows up as an uneven period.
    period = np.diff(instants)
    if np.any(np.abs(period * fs - 1) > 0.01):
        raise MeasureError(f"VALID period {period.min():.6g} to {period.max():.6g} s, not 1/fs")
    return instants


def mode_edges(time, m250, threshold):
    """Instants of the one rise and the later fall of m250."""
    rises = falling_edges(time, -m250, -threshold)
    falls = falling_edges(time, m250, threshold)
    if rises.size == 0:
        raise MeasureError("m250 never rises: no change from FSEL low to high")
    if not np.any(falls > rises[0]):
        raise MeasureError("m250 never falls after it rises: no change from FSEL high to low")
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"m250 rises {rises.size} times and falls {falls.size} times, "
                           "one rise and a later fall expected")
    return rises[0], falls[0]


def settled_output(outputs, tail, spread, what):
    """Mean of the last samples of a segment, which must have stopped moving."""
    last = outputs[-tail:]
    move = np.ptp(last)
    if move > spread:
        raise MeasureError(f"VOUT {what} has not settled: its last {tail} samples move by {move * 1e3:.3g} mV, "
                           f"more than {spread * 1e3:g} mV")
    return float(np.mean(last))


def settling_cycles(outputs, settled, band):
    """Number of the first sample after a change from which every sample lies within band of settled.

    The mode switches move after VALID has fallen, so sample k after the change is taken k clock cycles
    into the new mode.
    """
    outside = np.flatnonzero(np.abs(outputs - settled) > band)
    return int(outside[-1]) + 2 if outside.size else 1


def measure(arguments):
    """Every figure as (name, value), in the order printed."""
    threshold = supply_voltage() / 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.data)
    table = read_table(path)
    time = column(table, "time")
    vout, valid, m250, vcm = (column(table, name) for name in ("v(vout)", "v(valid)", "v(xdut.m250)", "v(vcm_source)"))

    instants = output_samples(time, valid, threshold, arguments.fs)
    rise, fall = mode_edges(time, m250, threshold)
    outputs = sample(time, vout, instants)
    references = sample(time, vcm, instants)

    # settled output of each segment
    bounds = (-math.inf, rise, fall, math.inf)
    names = ("before the FSEL rise", "between the FSEL rise and fall", "after the FSEL fall")
    segments = []
    for start, stop, what in zip(bounds, bounds[1:], names):
        inside = (instants > start) & (instants < stop)
        count = np.count_nonzero(inside)
        if count < arguments.segment:
            raise MeasureError(f"{count} output samples {what}, {arguments.segment} needed")
        settled = settled_output(outputs[inside], arguments.tail, arguments.spread, what)

        # A filter that passes nothing looks settled at once, so the output must follow the input.
        distance = abs(settled - np.mean(references[inside][-arguments.tail:]))
        if abs(distance - arguments.input) > 0.1 * arguments.input:
            raise MeasureError(f"VOUT {what} settles {distance * 1e3:.1f} mV from VCM, the input "
                               f"{arguments.input * 1e3:g} mV")
        segments.append((outputs[inside], settled))

    # figures of each change
    figures, counts = [], []
    for change, (_, before), (after, settled) in zip(CHANGES, segments, segments[1:]):
        counts.append(settling_cycles(after, settled, arguments.band))
        figures += [(f"mode_change_{change}_cycles", counts[-1]), (f"mode_step_{change}_mv", (settled - before) * 1e3)]
    figures.append(("mode_change_cycles", max(counts)))
    return figures


def main(argv=None):
    return report("measure.mode_change", measure, parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
