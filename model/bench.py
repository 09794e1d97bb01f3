import math
import os
import re
import subprocess
from pathlib import Path

from measure.samples import MeasureError

ROOT = Path(__file__).resolve().parent.parent

FS = 5e6
ADC_LOAD = 2e-12                 # VOUT load of every filter bench


# SETTINGS

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def number_setting(name):
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {text!r}")
    return value


def read_settings():
    settings = {
        "directory": Path(setting("SIGNOFF_DIR")),
        "header": Path(setting("SIGNOFF_HEADER")),
        "netlist": Path(setting("SIGNOFF_NETLIST")),
        "corner": setting("SIGNOFF_CORNER"),
        "vdd": number_setting("SIGNOFF_VDD"),
        "temp": number_setting("SIGNOFF_TEMP"),
        "vcm": number_setting("SIGNOFF_VCM"),
    }
    for key in ("directory", "header", "netlist"):
        if not settings[key].exists():
            raise MeasureError(f"{settings[key]} does not exist")
    if not 0 < settings["vcm"] < settings["vdd"]:
        raise MeasureError(f"VCM {settings['vcm']:g} V is outside the supply of {settings['vdd']:g} V")
    return settings


def read_netlist(settings):
    try:
        return settings["netlist"].read_text()
    except OSError as error:
        raise MeasureError(f"{settings['netlist']}: {error.strerror}") from None


# NGSPICE

def run_ngspice(directory, name, deck):
    path = directory / name
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=directory, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"ngspice: {error.strerror}") from None
    log = result.stdout + result.stderr
    (directory / (name + ".log")).write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise MeasureError(f"{name}: {line.strip()}")
    return log


def printed_values(log, names, deck):
    """'name = number' lines that a deck echoed, each expected exactly once."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise MeasureError(f"{deck}: {match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{deck}: {line.strip()!r} is garbled") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{deck}: no {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{deck}: {name} is {value}")
    return values


def deck_head(title, settings):
    return f"{title}\n.include {settings['header']}\n.include {settings['netlist']}\n"


def checked_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures
