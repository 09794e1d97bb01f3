import argparse
import math
import os
import re
import sys

from measure import network

BOLTZMANN = 1.380649e-23
CAPACITORS = ("XCA", "XCB", "XC6", "XCIN1", "XC5", "XC4", "XC3", "XC7")
MODE_ARRAYS = {"XCA": "XCAH", "XCB": "XCBH", "XC6": "XC6L", "XCIN1": "XCIN1L", "XC5": "XC5L", "XC4": "XC4H",
               "XC7": "XC7L"}  # suffix H is in only with FSEL high, L only with FSEL low
ARRAY_SUFFIX = {"low": "L", "high": "H"}  # keyed by the FSEL level
ESTIMATES = {"low": "output_uvrms", "high": "output_fsel_uvrms"}
PHASES = ("out1_p1", "out2_p1", "out2_p2")


def phase_figure(phase, mode):
    return f"{phase}_fsel_uv" if mode == "high" else f"{phase}_uv"


FIGURES = ("unit_cap_ff", *(phase_figure(phase, mode) for mode in ESTIMATES for phase in PHASES))


class NoiseError(Exception):
    pass


# INPUTS

def capacitor_arrays(text):
    """Unit count (m) of every cap_mim_m3_1 instance in the tubscf_sc subcircuit."""
    try:
        return {"X" + name: count for name, count in network.unit_counts(text).items()}
    except network.NetworkError as error:
        raise NoiseError(str(error)) from None


def capacitor_counts(text):
    """Unit counts of the network's capacitors in each mode, keyed by the FSEL level."""
    arrays = capacitor_arrays(text)
    if missing := [name for name in (*CAPACITORS, *MODE_ARRAYS.values()) if name not in arrays]:
        raise NoiseError(f"tubscf_sc lacks {', '.join(missing)}")

    # A mode array under any other name would be left out of both modes.
    expected = set(MODE_ARRAYS.values())
    if stray := [name for name in arrays if name not in expected and name[:-1] in CAPACITORS and name[-1] in "HL"]:
        raise NoiseError(f"tubscf_sc has mode arrays {', '.join(stray)} that no mode expects")

    counts = {}
    for mode, suffix in ARRAY_SUFFIX.items():
        counts[mode] = {}
        for name in CAPACITORS:
            extra = MODE_ARRAYS.get(name, "")
            counts[mode][name] = arrays[name] + (arrays[extra] if extra.endswith(suffix) else 0)
    return counts


def printed_figures(text):
    """The last value of each figure that the deck printed as 'name = number'."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        if name in FIGURES:
            try:
                figures[name] = float(value)
            except ValueError:
                raise NoiseError(f"{name} = {value} is not a number") from None
    if missing := [name for name in FIGURES if name not in figures]:
        raise NoiseError(f"the deck printed no {', '.join(missing)}")
    if not all(math.isfinite(value) and value > 0 for value in figures.values()):
        raise NoiseError("a printed noise figure is not a positive number")
    return figures


def mode_figures(figures, mode):
    """The unit capacitance and the per-phase figures of one mode, under the FSEL-low names."""
    chosen = {"unit_cap_ff": figures["unit_cap_ff"]}
    for phase in PHASES:
        chosen[f"{phase}_uv"] = figures[phase_figure(phase, mode)]
    return chosen


# ESTIMATE

def noise_gains(counts, steps=2000):
    """Energy of the output's response to a unit error in each amplifier's held state.

    U is amplifier 1's output at the end of p1 and Y the output at the end of p2, with
    (1 + K6) U(n) = U(n-1) + K5 Y(n-1) and Y(n) = Y(n-1) - K4 U(n).
    """
    k6 = counts["XC6"] / counts["XCA"]
    k5 = counts["XC5"] / counts["XCA"]
    k4 = counts["XC4"] / counts["XCB"]

    def energy(error_u, error_y):
        held_u = held_y = total = 0.0
        for step in range(steps):
            held_u = (held_u + k5 * held_y) / (1 + k6) + (error_u if step == 0 else 0)
            held_y = held_y - k4 * held_u + (error_y if step == 0 else 0)
            total += held_y ** 2
        if held_y ** 2 > 1e-12 * total:
            raise NoiseError("the network's response does not decay")
        return total

    return energy(1.0, 0.0), energy(0.0, 1.0)


def output_noise_uv(counts, figures, temperature_c):
    """RMS output noise in uV from each phase's integrated .noise and the sampled kT/C charges."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    unit = figures["unit_cap_ff"] * 1e-15

    # Charges sampled on a branch while it is off its amplifier reach the held state later.
    sampled_u = kt * (counts["XCIN1"] + counts["XC5"] + counts["XC6"]) * unit / ((counts["XCA"] + counts["XC6"]) * unit) ** 2
    sampled_y = kt * (counts["XC4"] + counts["XC3"] + counts["XC7"]) * unit / (counts["XCB"] * unit) ** 2
    state_u = (figures["out1_p1_uv"] * 1e-6) ** 2 + sampled_u
    state_y = (figures["out2_p1_uv"] * 1e-6) ** 2 + (figures["out2_p2_uv"] * 1e-6) ** 2 + sampled_y

    gain_u, gain_y = noise_gains(counts)
    return 1e6 * math.sqrt(gain_u * state_u + gain_y * state_y)


# COMMAND LINE

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise",
        description="Output noise of the filter in each mode, estimated from the noise bench's log.")
    parser.add_argument("log", nargs="?", default="run.log", help="the deck's log, inside $SIGNOFF_DIR when relative")
    parser.add_argument("--network", default="cells/tubscf_sc.spice",
                        help="the network's schematic, whose counts are the design's (an extraction holds every "
                             "unit as an instance of its own, and LVS ties it to the schematic), from the current "
                             "folder when relative")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise NoiseError("SIGNOFF_TEMP is not set")
        counts = capacitor_counts(read(arguments.network))
        figures = printed_figures(read(os.path.join(folder, arguments.log)))
        estimates = [(name, output_noise_uv(counts[mode], mode_figures(figures, mode), float(temperature)))
                     for mode, name in ESTIMATES.items()]
    except (NoiseError, ValueError) as error:
        print(f"measure.noise: {error}", file=sys.stderr)
        return 1
    for name, noise in estimates:
        print(f"{name} = {noise:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
