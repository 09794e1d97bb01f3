import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.filter import reference_gain_db
from measure.samples import MeasureError

CORNERS = ("typical", "slow_cold", "fast_hot")

# What each bench simulates
SOURCES = {
    "filter": "extracted core in the filter",
    "filter_fullscale": "extracted core in the filter",
    "recovery": "extracted core in the filter",
    "test_mode": "extracted core in the filter, sequencer RTL",
    "amp": "extracted core",
    "amp_loop": "extracted core with the network",
    "noise": "extracted core with the network, .noise estimate",
    "amp_mismatch": "amplifier schematic",
    "switch": "schematic",
    "clkgen": "schematic",
    "testmux": "schematic",
    "model": "model against extracted core",
    "model.thd_db": "model, fitted to the extracted core",
    "sequencer_bench": "RTL and model, Icarus",
    "sequencer_reset": "RTL, Icarus",
    "sequencer_flow": "routed sequencer, OpenROAD",
}


# INPUTS

def read_rows(config, depth=0):
    if depth > 4:
        raise MeasureError(f"{config}: includes nest too deep")
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: {error}")
    rows = read_rows(data["include"], depth + 1) if "include" in data else []
    rows += data.get("spec", [])
    names = [row.get("name") for row in rows]
    if depth == 0:
        if not rows:
            raise MeasureError(f"{config}: no [[spec]] rows")
        repeated = {name for name in names if names.count(name) > 1}
        if repeated or None in names:
            raise MeasureError(f"{config}: rows repeated or unnamed: {sorted(map(str, repeated))}")
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: expected the columns row, where, value")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: unreadable value in {record}")
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: {record['row']} at {record['where']} is not finite")
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise MeasureError(f"{path}: {error}")
    return values


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
        return report["verdict"], {item["name"]: item["status"] for item in items}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: {error}")


def read_figures(path):
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    except OSError as error:
        raise MeasureError(f"{path}: {error}")
    return figures


def read_response(path):
    frequency, gain = [], []
    try:
        with open(path, newline="") as handle:
            for record in csv.reader(handle):
                if not record or record[0].startswith("#"):
                    continue
                try:
                    frequency.append(float(record[0]))
                    gain.append(float(record[1]))
                except (ValueError, IndexError):
                    if frequency:
                        raise MeasureError(f"{path}: unreadable line {record}")
    except OSError as error:
        raise MeasureError(f"{path}: {error}")
    if len(frequency) < 2:
        raise MeasureError(f"{path}: no response points")
    return frequency, gain


# TABLE

def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " sample "):
            return corner
    raise MeasureError(f"unknown corner in {where!r}")


def summarise(entries, row):
    least = min(value for _, value in entries)
    greatest = max(value for _, value in entries)
    typical = [value for where, value in entries if corner_of(where) == "typical"]
    if not typical:
        worst = None
    elif "min" in row and "max" not in row:
        worst = min(typical)
    elif "max" in row and "min" not in row:
        worst = max(typical)
    else:
        centre = (row["min"] + row["max"]) / 2
        worst = max(typical, key=lambda value: abs(value - centre))
    return least, worst, greatest


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts)


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def status_text(row, status, entries):
    if row.get("stretch"):
        if not entries:
            return "not run (stretch)"
        return "met (stretch)" if all(holds(row, value) for _, value in entries) else "missed (stretch)"
    if status is None:
        return "not run"
    if status == "pass":
        return "met"
    return "not met" if status == "fail" else status


def table_lines(rows, values, statuses):
    header = ["Row", "Description", "Min", "Typ", "Max", "Limit", "Unit", "Where", "Source", "Status"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 12 34 7 7 7 9 5 10 14 8", ""]
    for cells in [header] + [row_cells(row, values, statuses) for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def row_cells(row, values, statuses):
    entries = values.get(row["name"], [])
    bench = row["figure"].split(".")[0]
    if entries:
        least, middle, greatest = summarise(entries, row)
        corners = sorted({corner_of(where) for where, _ in entries}, key=CORNERS.index)
        samples = len({where for where, _ in entries if " sample " in where}) // len(corners)
        where = ", ".join(corners) + (f", {samples} samples each" if samples else "")
    else:
        least = middle = greatest = None
        where = "not measured"
    return [f"``{row['name']}``", row.get("about", ""), number(least), number(middle), number(greatest),
            limit_text(row), row.get("unit", ""), where, SOURCES.get(row["figure"], SOURCES.get(bench, bench)),
            status_text(row, statuses.get(row["name"]), entries)]


def write_table(run, config, output):
    rows = read_rows(config)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    verdict, statuses = read_report(os.path.join(run, "report.json"))
    lines = [
        ".. Written by measure/datasheet.py from the values.csv and report.json of one signoff run;",
        "   edit the generator, not this file.",
        "",
        f"Figures from ``signoff run {config}`` (verdict {verdict}). Min and Max are taken over every",
        "corner and sample that the row runs. Typ is the value at the typical corner, the worst against the",
        "limit where the row prints several there.",
        "",
    ]
    lines += table_lines(rows, values, statuses)
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# PLANTED FAULTS

def read_faults(config):
    try:
        with open(config, "rb") as handle:
            return tomllib.load(handle).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: {error}")


def slip_text(patch):
    lines = []
    try:
        with open(patch) as handle:
            for line in handle:
                if line.startswith("--- ") or line.startswith("diff "):
                    break
                lines.append(line.strip())
    except OSError as error:
        raise MeasureError(f"{patch}: {error}")
    text = " ".join(line for line in lines if line)
    prefix = "Deliberate test bug:"
    if not text.startswith(prefix):
        raise MeasureError(f"{patch}: does not begin with '{prefix}'")
    text = text[len(prefix):].strip()
    return text[:1].upper() + text[1:]


def fault_rows(run, config):
    report_path = os.path.join(run, "report.json")
    try:
        with open(report_path) as handle:
            items = json.load(handle)["checks"]["faults"]["items"]
        results = {item["name"]: (item["status"], item["text"]) for item in items}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{report_path}: {error}")
    rows = []
    for fault in read_faults(config):
        name = fault.get("name") or os.path.splitext(os.path.basename(fault["patch"]))[0]
        if name not in results:
            raise MeasureError(f"{report_path}: no result for fault {name}")
        status, text = results[name]
        rows.append([f"``{name}``", slip_text(fault["patch"]), f"``{fault['fails']}``",
                     text if status == "pass" else f"not caught ({status}): {text}"])
    return rows


def write_faults(runs, output):
    rows = []
    for run, config in runs:
        rows += fault_rows(run, config)
    if not rows:
        raise MeasureError("no planted faults in the configurations")
    lines = [
        ".. Written by measure/datasheet.py from the report.json of each signoff run;",
        "   edit the generator, not this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 14 44 14 28",
        "",
    ]
    for cells in [["Fault", "Slip", "Aimed at", "Result"]] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# FREQUENCY RESPONSE

def plot_response(run, image):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = {"typical": "C0", "slow_cold": "C1", "fast_hot": "C2"}
    for corner in CORNERS:
        frequency, gain = read_response(os.path.join(run, "spec", "model", corner, "response.csv"))
        axes.semilogx(frequency, gain, color=colours[corner], linewidth=1, label=f"model, {corner}")
        figures = read_figures(os.path.join(run, "spec", "filter", corner, "post.log"))
        points = [(100e3, "gain_100k_db"), (500e3, "gain_500k_db"), (2e6, "gain_2m_db")]
        missing = [name for _, name in points if name not in figures]
        if missing:
            raise MeasureError(f"filter at {corner}: no {', '.join(missing)}")
        axes.semilogx([f for f, _ in points], [figures[name] for _, name in points], "o",
                      color=colours[corner], markersize=4, markerfacecolor="none",
                      label=f"transistors, {corner}")
    frequency = np.logspace(4, math.log10(2.45e6), 200)
    axes.semilogx(frequency, reference_gain_db(frequency), "k--", linewidth=0.8, label="reference H(z)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-60, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, frameon=False, loc="lower left")
    figure.tight_layout()
    figure.savefig(image)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet",
                                     description="Electrical table and frequency response of the datasheet, "
                                                 "from one signoff run.")
    parser.add_argument("run", help="the run's folder, for example build/signoff/tubscf")
    parser.add_argument("--config", default="signoff/tubscf.toml")
    parser.add_argument("--core", nargs=2, metavar=("RUN", "CONFIG"),
                        default=("build/signoff/tubscf_core", "signoff/tubscf_core.toml"),
                        help="the drawn core's run folder and configuration, for its planted fault")
    parser.add_argument("--faults", default="doc/faults.rst")
    parser.add_argument("--table", default="doc/electrical.rst")
    parser.add_argument("--response", default="doc/frequency_response.png")
    arguments = parser.parse_args(argv)
    try:
        write_table(arguments.run, arguments.config, arguments.table)
        write_faults([(arguments.run, arguments.config), tuple(arguments.core)], arguments.faults)
        plot_response(arguments.run, arguments.response)
    except MeasureError as error:
        print(f"measure.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
