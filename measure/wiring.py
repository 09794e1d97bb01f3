import argparse
import re
import sys

SUPPLIES = ("VSS", "VDD")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def capacitances(text):
    """Every capacitor of an extracted netlist as (node, node, farads)."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split("$")[0].split()
        if len(fields) < 4:
            raise WiringError(f"line {number}: a capacitor needs two nodes and a value")
        match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", fields[3])
        if not match:
            raise WiringError(f"line {number}: unreadable value {fields[3]}")
        found.append((fields[1], fields[2], float(match[1]) * UNITS[match[2]]))
    if not found:
        raise WiringError("no capacitor in the netlist")
    return found


def wiring(caps, net):
    """Total wiring capacitance of a net in fF, and the part of it to the supplies."""
    total = to_supplies = 0.0
    seen = False
    for a, b, value in caps:
        if net not in (a, b) or a == b:
            continue
        seen = True
        other = b if a == net else a
        total += value
        if other in SUPPLIES:
            to_supplies += value
    if not seen:
        raise WiringError(f"net {net} has no wiring capacitance in the netlist")
    return 1e15 * total, 1e15 * to_supplies


def main(argv):
    parser = argparse.ArgumentParser(description="Wiring capacitance of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            caps = capacitances(handle.read())
        for net in args.nets:
            total, to_supplies = wiring(caps, net)
            print(f"{net}: wiring_ff={total:.1f} to_supplies_ff={to_supplies:.1f} "
                  f"to_other_nets_ff={total - to_supplies:.1f}")
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
