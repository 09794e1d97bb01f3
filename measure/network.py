import argparse
import re
import sys

import numpy as np

FS = 5e6
NETLIST = "cells/tubscf_sc.spice"
CAPACITORS = ("CA", "C6", "CIN1", "C5", "CB", "C4", "C3", "C7")

# REFERENCES
# gain b of (z + 1)^2, denominator z^2 + a1 z + a2, inverting
MODES = {
    "500k": {"suffix": "L", "gain": 0.067455, "a1": -1.142980, "a2": 0.412802, "peak": 1.1,
             "frequencies": (100e3, 500e3, 2e6)},
    "250k": {"suffix": "H", "gain": 0.020083, "a1": -1.561018, "a2": 0.641352, "peak": 1.0,
             "frequencies": (50e3, 125e3, 250e3, 1e6)},
}
COEFFICIENT_LIMIT = 0.005
DC_LIMIT_DB = 0.05


class NetworkError(Exception):
    pass


# COUNTS

def unit_counts(text):
    """Unit count of every cap_mim_m3_1 instance in tubscf_sc, by instance name without its X."""
    body = re.search(r"(?ims)^\.subckt\s+tubscf_sc\b(.*?)^\.ends", text)
    if not body:
        raise NetworkError("no .subckt tubscf_sc in the netlist")
    lines = []
    for line in body[1].splitlines():
        line = line.split("$")[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)

    counts = {}
    for line in lines:
        words = line.split()
        if "cap_mim_m3_1" not in line:
            continue
        name = words[0].upper()
        found = re.search(r"(?i)\bm\s*=\s*(\S+)", line)
        if not name.startswith("X") or not found or not re.fullmatch(r"[1-9]\d*", found[1]):
            raise NetworkError(f"{words[0]} has no unit count m, or not a whole one")
        mult = re.search(r"(?i)\bmult\s*=\s*(\S+)", line)
        if mult and mult[1] != found[1]:
            raise NetworkError(f"{words[0]} has m={found[1]} but mult={mult[1]}")
        if name[1:] in counts:
            raise NetworkError(f"{words[0]} appears twice")
        counts[name[1:]] = int(found[1])
    return counts


def mode_counts(counts, mode):
    """Each capacitor's count in one mode: its fixed array plus the mode array that is in."""
    suffix = MODES[mode]["suffix"]
    missing = [name for name in CAPACITORS if name not in counts]
    if missing:
        raise NetworkError(f"tubscf_sc has no {', '.join('X' + name for name in missing)}")
    known = set(CAPACITORS) | {name + end for name in CAPACITORS for end in "HL"}
    if stray := sorted(set(counts) - known):
        raise NetworkError(f"tubscf_sc has capacitors outside the network: {', '.join('X' + name for name in stray)}")
    return {name: counts[name] + counts.get(name + suffix, 0) for name in CAPACITORS}


# CHARGE EQUATIONS
# V1(n) = [CA V1(n-1) + CIN1 u(n-1) + C5 y(n-1)] / (CA + C6) at the end of p1, then
# y(n) = y(n-1) + [C7 u(n-1) - C4 V1(n) - C3 u(n)] / CB at the end of p2.

def coefficients(c):
    """Numerator (of -H) and denominator of H(z), highest power first."""
    damped = c["CA"] + c["C6"]
    pole = c["CA"] / damped
    numerator = np.array([c["C3"], -(c["C7"] + pole * c["C3"] - c["C4"] * c["CIN1"] / damped),
                          pole * c["C7"]]) / c["CB"]
    denominator = np.array([1.0, -(1 + pole - c["C4"] * c["C5"] / (c["CB"] * damped)), pole])
    return numerator, denominator


def responses(c, frequencies):
    """H and V1 / VIN at each frequency, from the sampled charge equations."""
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / FS)
    numerator, denominator = coefficients(c)
    output = -np.polyval(numerator, z) / np.polyval(denominator, z)
    damped = c["CA"] + c["C6"]
    first = (c["CIN1"] + c["C5"] * output) / (damped * z - c["CA"])
    return output, first


def dc_gain(c):
    return (c["C6"] * (c["C7"] - c["C3"]) / c["C4"] - c["CIN1"]) / c["C5"]


def summary(c, mode):
    reference = MODES[mode]
    numerator, denominator = coefficients(c)
    errors = {
        "b0": numerator[0] / reference["gain"] - 1,
        "b1": numerator[1] / (2 * reference["gain"]) - 1,
        "b2": numerator[2] / reference["gain"] - 1,
        "a1": denominator[1] / reference["a1"] - 1,
        "a2": denominator[2] / reference["a2"] - 1,
    }
    _, first = responses(c, np.linspace(0, FS / 2, 5001))
    gains = {f: 20 * np.log10(abs(responses(c, [f])[0][0])) for f in reference["frequencies"]}
    return errors, 20 * np.log10(abs(dc_gain(c))), float(np.max(np.abs(first))), gains


def misses(c, mode):
    """The rules that one mode's counts break."""
    errors, dc_db, peak, _ = summary(c, mode)
    found = []
    if max(abs(v) for v in errors.values()) > COEFFICIENT_LIMIT:
        found.append(f"{mode}: a coefficient is off by more than {100 * COEFFICIENT_LIMIT:g} %")
    if abs(dc_db) > DC_LIMIT_DB:
        found.append(f"{mode}: DC gain {dc_db:+.3f} dB is more than {DC_LIMIT_DB} dB from 0 dB")
    if peak > MODES[mode]["peak"]:
        found.append(f"{mode}: amplifier 1 peaks at {peak:.3f} times the input, over {MODES[mode]['peak']}")
    return found


def reference_gain_db(mode, frequency):
    reference = MODES[mode]
    z = np.exp(2j * np.pi * frequency / FS)
    value = reference["gain"] * (z + 1) ** 2 / (z * z + reference["a1"] * z + reference["a2"])
    return 20 * np.log10(abs(value))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.network",
                                     description="Both modes' coefficients, DC gain and amplifier 1 peak from the counts.")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            counts = unit_counts(handle.read())
        failures = []
        for mode in MODES:
            c = mode_counts(counts, mode)
            errors, dc_db, peak, gains = summary(c, mode)
            print(f"{mode}: " + " ".join(f"{name}={c[name]}" for name in CAPACITORS)
                  + f" (total {sum(c.values())})")
            print("  coefficient error %: " + " ".join(f"{k}={100 * v:+.3f}" for k, v in errors.items()))
            print(f"  dc_gain_db = {dc_db:+.4f}, v1_peak = {peak:.3f}")
            for frequency, gain in gains.items():
                print(f"  gain at {frequency / 1e3:g} kHz = {gain:.3f} dB (reference {reference_gain_db(mode, frequency):.3f})")
            failures += misses(c, mode)
        drawn = {name: max(counts.get(name, 0) + counts.get(name + "L", 0), counts.get(name, 0) + counts.get(name + "H", 0))
                 for name in CAPACITORS}
        print(f"units drawn: {sum(counts.values())} (larger count of each capacitor: {sum(drawn.values())})")
    except (OSError, NetworkError) as error:
        print(f"measure.network: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"measure.network: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
