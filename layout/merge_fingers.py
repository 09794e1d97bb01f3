"""Merge the parallel fingers of an extracted netlist into one instance each, for simulation.

Magic extracts each finger of a drawn transistor as a device of its own, so the drawn core's 317 fingers
cost ngspice 317 BSIM4 instances and about five internal nodes each. Fingers with the same model, w, l,
gate, bulk and source/drain pair are the same device in a capacitance-only extraction, since no
resistance separates them. Each such group becomes one instance with m=n mult=n: m multiplies the
device, and mult scales its mismatch by 1/sqrt(n), as the schematic writes an array of n fingers. Each
finger's drain and source areas and perimeters follow its own nets, so a finger drawn the other way round
adds its source area to the group's drain. Every other line (capacitors, resistors, MIM units, the
subcircuit's header) passes unchanged.

python3 -m layout.merge_fingers EXTRACTED MERGED
"""
import re
import sys

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise MergeError(f"{where}: unreadable value {text!r}")
    return float(match[1]) * SUFFIX[match[2]]


def logical_lines(text):
    """Lines with SPICE's '+' continuations joined, each with the number of its first line."""
    lines = []
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number_}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def transistor(fields, where):
    """(name, drain, gate, source, bulk, model, parameters) of a kit FET's instance line."""
    if len(fields) < 6 or not FET.fullmatch(fields[5]):
        raise MergeError(f"{where}: a transistor needs four nets and a kit model")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"{where}: unreadable parameter {field!r}")
        parameters[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise MergeError(f"{where}: no {key}")
    for key in ("m", "mult", "nf"):
        if key in parameters:
            raise MergeError(f"{where}: already has {key}={parameters[key]}; only single fingers are merged")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(text):
    """The netlist with parallel fingers merged, and the counts of fingers and instances."""
    out = []
    groups = {}
    fingers = 0
    for number_, line in logical_lines(text):
        fields = line.split()
        if not fields or not FET.search(line) or not fields[0][:1] in ("X", "x"):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = transistor(fields, f"line {number_}")
        fingers += 1
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTION))
        key = (model, tuple(sorted((drain, source))), gate, bulk, others)
        values = {junction: number(parameters[junction], f"line {number_}") for junction in JUNCTION}
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                           "model": model, "others": others, "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        same_way = drain == group["drain"]
        group["ad"] += values["ad"] if same_way else values["as"]
        group["pd"] += values["pd"] if same_way else values["ps"]
        group["as"] += values["as"] if same_way else values["ad"]
        group["ps"] += values["ps"] if same_way else values["pd"]
    if not fingers:
        raise MergeError("no kit transistor in the netlist")
    lines = ["* parallel fingers merged for simulation by layout/merge_fingers.py"]
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        count = group["count"]
        junctions = " ".join(f"{key}={group[key] / count:.6g}" for key in JUNCTION)
        others = " ".join(f"{key}={value}" for key, value in group["others"])
        line = (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                f"{group['model']} {junctions} {others}")
        if count > 1:
            line += f" m={count} mult={count}"
        lines.append(line)
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m layout.merge_fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as handle:
            merged, fingers, instances = merge(handle.read())
        with open(target, "w") as handle:
            handle.write(merged)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {source}: {fingers} transistor fingers as {instances} instances in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
