import argparse
import math
import os
import sys

import numpy as np

from measure.filter import supply_voltage
from measure.samples import MeasureError, column, falling_edges, read_table, report, sample


# COMMAND LINE

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.recovery",
        description="Clock cycles until VOUT settles from a forced start, and its final offset from VCM, "
                    "sampled at the falling edges of VALID.")
    parser.add_argument("data", nargs="+", help="wrdata table of one run, taken inside $SIGNOFF_DIR when relative")
    parser.add_argument("--band", type=float, default=2e-3, help="settling band around the final value in V")
    parser.add_argument("--final", type=int, default=5, help="last samples averaged into the final value")
    parser.add_argument("--hold", type=int, default=10,
                        help="samples that must lie in the band at the end of the record")
    parser.add_argument("--latch", type=float, default=0.1,
                        help="a final value farther than this from VCM, in V, counts as a latched loop")
    parser.add_argument("--fs", type=float, default=5e6, help="clock rate in Hz")
    arguments = parser.parse_args(argv)

    if not (arguments.band > 0 and arguments.latch > 0 and arguments.fs > 0):
        parser.error("--band, --latch and --fs must be positive")
    if not 1 <= arguments.final <= arguments.hold:
        parser.error("--final must be at least 1 and at most --hold")
    return arguments


# SAMPLES

def output_samples(path, threshold, fs):
    """VOUT and VCM at each falling edge of VALID, checked to be one a clock period from the start."""
    table = read_table(path)
    time = column(table, "time")
    vout, valid, vcm = (column(table, name) for name in ("v(vout)", "v(valid)", "v(vcm_source)"))

    instants = falling_edges(time, valid, threshold)
    if instants.size == 0:
        raise MeasureError(f"{path}: no falling edge of VALID")
    if instants[0] - time[0] > 1 / fs:
        raise MeasureError(f"{path}: first falling edge of VALID at {instants[0]:.6g} s, after the first period")
    period = np.diff(instants)
    if np.any(np.abs(period * fs - 1) > 0.01):
        raise MeasureError(f"{path}: VALID period {period.min():.6g} to {period.max():.6g} s, not 1/fs")
    return sample(time, vout, instants), sample(time, vcm, instants)


def recovery(outputs, references, band, final, hold):
    """Cycles until every later sample lies within band of the final value, and that value less VCM."""
    if outputs.size < hold:
        raise MeasureError(f"{outputs.size} samples, fewer than the {hold} that must hold at the end")
    settled_value = np.mean(outputs[-final:])
    offset = settled_value - np.mean(references[-final:])

    outside = np.flatnonzero(np.abs(outputs - settled_value) > band)
    first = outside[-1] + 1 if outside.size else 0
    if outputs.size - first < hold:
        raise MeasureError(f"VOUT has not settled: the last {outputs.size - first} samples lie within "
                           f"{band * 1e3:g} mV of the final value, {hold} needed")

    # Sample k is taken in clock cycle k + 1, counted from the start of the run.
    return first + 1, offset


def measure(arguments):
    """Every figure as (name, value), two for each table in the order given."""
    threshold = supply_voltage() / 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = []
    for data in arguments.data:
        path = os.path.join(folder, data)
        outputs, references = output_samples(path, threshold, arguments.fs)
        try:
            cycles, offset = recovery(outputs, references, arguments.band, arguments.final, arguments.hold)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        if not math.isfinite(offset):
            raise MeasureError(f"{path}: output offset is {offset}")

        # A loop that latched sits at a rail and looks settled from the first cycle.
        if abs(offset) > arguments.latch:
            raise MeasureError(f"{path}: VOUT ends {offset * 1e3:+.1f} mV from VCM, beyond "
                               f"{arguments.latch * 1e3:g} mV, so the loop latched")
        figures += [("recovery_cycles", cycles), ("output_offset_mv", offset * 1e3)]
    return figures


def main(argv=None):
    return report("measure.recovery", measure, parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
