import re

from measure.samples import MeasureError
from model.bench import ADC_LOAD, ROOT, deck_head, printed_values, run_ngspice

TOP = ROOT / "cells" / "tubscf.spice"
NETWORK = ROOT / "cells" / "tubscf_sc.spice"
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SWITCH_CELL = "tubscf_tgate"

# instance in tubscf_sc, model parameter
CAPACITORS = {
    "XCA": "count_ca",
    "XCAH": "count_cah",
    "XCB": "count_cb",
    "XCBH": "count_cbh",
    "XC3": "count_c3",
    "XC4": "count_c4",
    "XC4H": "count_c4h",
    "XC5": "count_c5",
    "XC5L": "count_c5l",
    "XC6": "count_c6",
    "XC6L": "count_c6l",
    "XC7": "count_c7",
    "XC7L": "count_c7l",
    "XCIN1": "count_cin1",
    "XCIN1L": "count_cin1l",
}

# mode array: its fixed array, and whether it is in while FSEL is high
MODE_ARRAYS = {
    "XCAH": ("XCA", True),
    "XCBH": ("XCB", True),
    "XC4H": ("XC4", True),
    "XC5L": ("XC5", False),
    "XC6L": ("XC6", False),
    "XC7L": ("XC7", False),
    "XCIN1L": ("XCIN1", False),
}

FIXED_ARRAYS = [name for name in CAPACITORS if name not in MODE_ARRAYS]

# corner frequency: FSEL
MODES = {"500k": False, "250k": True}


# SPICE TEXT

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Lines of one .subckt block, continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.split("$")[0].split(";")[0].rstrip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.lstrip().startswith("*"):
            lines.append(stripped.strip())

    body = None
    closed = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if body is not None:
                raise MeasureError(f"subcircuit {name} is defined twice")
            body = []
        elif body is not None and not closed:
            if keyword == ".ends":
                closed = True
            else:
                body.append(line)
    if body is None:
        raise MeasureError(f"no subcircuit {name}")
    if not closed:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return body


def instance_parameters(line):
    words = line.split()
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return words, parameters


def network_schematic(path=NETWORK):
    """The network's own netlist. Its counts and switch wiring are the design's: an extraction holds
    every unit as an instance of its own, and LVS ties it to this netlist."""
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def top_cell(path=TOP):
    """The tubscf block without its .include lines, which would bring the schematic leaves back."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt tubscf ") for line in kept):
        raise MeasureError(f"{path} holds no subcircuit tubscf")
    return "\n".join(kept) + "\n"


# CAPACITOR ARRAYS

def capacitor_arrays(lines):
    """Count and plate nets (top, bottom) of every cap_mim_m3_1 array in the network, by instance name."""
    arrays = {}
    for line in lines:
        words, parameters = instance_parameters(line)
        if CAP_MODEL not in (word.lower() for word in words):
            if words[0].upper() in CAPACITORS:
                raise MeasureError(f"{words[0].upper()} is not a cap_mim_m3_1")
            continue
        name = words[0].upper()
        if name not in CAPACITORS:
            raise MeasureError(f"{name} in tubscf_sc is no capacitor of the model")
        if name in arrays:
            raise MeasureError(f"{name} appears twice in tubscf_sc")
        for key in ("w", "l"):
            if key not in parameters or spice_number(parameters[key]) != 4.0:
                raise MeasureError(f"{name} is not made of 4 x 4 um units")
        if "m" not in parameters:
            raise MeasureError(f"{name} has no m")
        if not re.fullmatch(r"[1-9]\d*", parameters["m"]):
            raise MeasureError(f"{name} has m={parameters['m']}, not a whole number")
        if "mult" in parameters and parameters["mult"] != parameters["m"]:
            raise MeasureError(f"{name} has m={parameters['m']} but mult={parameters['mult']}")
        arrays[name] = {"count": int(parameters["m"]), "top": words[1].upper(), "bottom": words[2].upper()}
    missing = [name for name in CAPACITORS if name not in arrays]
    if missing:
        raise MeasureError(f"tubscf_sc has no {', '.join(missing)}")
    return arrays


def switches(lines):
    """(A, B, EN, ENB) of every transmission gate in the network."""
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 8 and words[-1].lower() == SWITCH_CELL:
            found.append(tuple(word.upper() for word in words[1:5]))
    return found


def check_mode_switches(arrays, gates):
    """Each mode array must join its fixed array's plates while its mode is in effect, and sit at VCM otherwise."""
    for name, (fixed, high) in MODE_ARRAYS.items():
        on, off = ("M250", "M500") if high else ("M500", "M250")
        array = arrays[name]
        for plate in ("top", "bottom"):
            node = array[plate]
            for other, enable, disable in ((arrays[fixed][plate], on, off), ("VCM", off, on)):
                if not any({a, b} == {node, other} and (en, enb) == (enable, disable) for a, b, en, enb in gates):
                    raise MeasureError(f"{name}: no switch from {node} to {other} closed by {enable}")


def capacitor_counts(text):
    """Unit count of every fixed and mode array of the network, by instance name."""
    lines = subcircuit(text, "tubscf_sc")
    arrays = capacitor_arrays(lines)
    check_mode_switches(arrays, switches(lines))
    return {name: array["count"] for name, array in arrays.items()}


def mode_counts(counts, high):
    """Count of each capacitor with the mode arrays of one mode joined, by its fixed instance name."""
    totals = {name: counts[name] for name in FIXED_ARRAYS}
    for name, (fixed, in_high) in MODE_ARRAYS.items():
        if in_high == high:
            totals[fixed] += counts[name]
    return totals


def wiring(lines, node):
    """Sum of plain capacitors from node to ground in one subcircuit."""
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = {words[1].lower(), words[2].lower()}
        if ends == {node.lower(), "vss"} or ends == {node.lower(), "0"}:
            total += spice_number(words[3])
    return total


def amplifier_wiring(network, top, high):
    """Wiring on each amplifier net, with the plate nets of the mode arrays that are in."""
    arrays = capacitor_arrays(network)
    nets = {"inn1": ("INN1", "INN1"), "inn2": ("INN2", "INN2"), "out1": ("OUT1", "OUT1"), "out2": ("OUT2", "VOUT")}
    wire = {}
    for key, (inside, outside) in nets.items():
        wire[key] = wiring(network, inside) + wiring(top, outside)
        for name, (fixed, in_high) in MODE_ARRAYS.items():
            if in_high != high:
                continue
            for plate in ("top", "bottom"):
                if arrays[fixed][plate] == inside:
                    wire[key] += wiring(network, arrays[name][plate])
    return wire


# UNIT CAPACITOR

def unit_capacitor(settings):
    deck = deck_head("tubscf unit capacitor, one 4 x 4 um cap_mim_m3_1", settings) + """
VTOP top 0 dc {vcm} ac 1
XUNIT top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = abs(imag(i(vtop))) / (2 * pi * 1e6)
echo unit_f = $&unit
.endc
.end
"""
    log = run_ngspice(settings["directory"], "unit.sp", deck)
    unit = printed_values(log, ["unit_f"], "unit.sp")["unit_f"]
    if not 20e-15 < unit < 50e-15:
        raise MeasureError(f"unit capacitor of {unit * 1e15:.3g} fF")
    return unit


# PHASE LOADS

def phase_loads(totals, unit, wire):
    """Each amplifier's output load in each phase, with its feedback network's share."""
    ca, cb, c3, c4, c5, c6, c7, cin1 = (totals[name] * unit for name in
                                        ("XCA", "XCB", "XC3", "XC4", "XC5", "XC6", "XC7", "XCIN1"))
    # INN carries its wiring only here, because the amplifier's input capacitance is read in the same run
    inn1, inn2 = wire["inn1"], wire["inn2"]

    def series(a, b):
        return a * b / (a + b)

    feedback1 = ca + c6
    return {
        (1, "p1"): wire["out1"] + series(feedback1, cin1 + c5 + inn1),
        (1, "p2"): wire["out1"] + c4 + series(ca, inn1),
        (2, "p1"): wire["out2"] + ADC_LOAD + series(cb, c7 + inn2),
        (2, "p2"): wire["out2"] + ADC_LOAD + c5 + series(cb, c4 + c3 + inn2),
    }
