import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np

from measure.filter import reference_gain_db
from measure.samples import MeasureError

CORNERS = ("typical", "slow_cold", "fast_hot")
LISTS = ("spec", "corner", "bench", "cell")
STATUS_WORDS = {"pass": "met", "fail": "not met", "error": "not run (error)", "open": "not met (open)"}
STATISTIC_WORDS = {"mean": "mean", "sigma": "sigma", "sigma/mean": "sigma/mean", "3sigma": "mean ± 3 sigma"}
SAMPLE_LOGS = ("run.log", "post.log", "command.log")
PRINTED = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")


# CONFIGURATION

def read_config(config, depth=0):
    """The configuration with its includes: every [[spec]], [[corner]], [[bench]] and [[cell]], and [library]."""
    if depth > 4:
        raise MeasureError(f"{config}: includes nest too deep")
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: {error}")
    merged = read_config(data["include"], depth + 1) if "include" in data else {key: [] for key in LISTS}
    for key in LISTS:
        merged[key] = merged[key] + data.get(key, [])
    if "library" in data:
        merged["library"] = data["library"]
    if depth == 0:
        names = [row.get("name") for row in merged["spec"]]
        if not names:
            raise MeasureError(f"{config}: no [[spec]] rows")
        repeated = {name for name in names if names.count(name) > 1}
        if repeated or None in names:
            raise MeasureError(f"{config}: rows repeated or unnamed: {sorted(map(str, repeated))}")
    return merged


def bench_of(settings, row):
    name = row["figure"].rpartition(".")[0]
    for bench in settings["bench"]:
        if bench.get("name") == name:
            return bench
    raise MeasureError(f"row {row['name']}: no [[bench]] {name}")


def corner_names(settings):
    names = [corner.get("name") for corner in settings["corner"]]
    if not names or None in names:
        raise MeasureError("the configuration has no named [[corner]] entries")
    return names


def typical_corner(settings):
    typical = [corner["name"] for corner in settings["corner"] if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise MeasureError(f"the configuration has {len(typical)} typical (tt) corners, expected one")
    return typical[0]


# DECK CONTENTS

def spice_lines(path, title=False):
    """Logical lines of a SPICE file, continuations joined, comments and control blocks left out."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}")
    lines, control = [], False
    for raw in text.splitlines()[1 if title else 0:]:
        line = "" if raw.lstrip().startswith("*") else re.split(r"\s\$", raw)[0].strip()
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        if control:
            control = not lower.startswith(".endc")
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    return lines


def read_subcircuits(path, definitions, top, seen, title=False):
    """Collect what each .subckt places, and what the file places outside them, through .include."""
    path = os.path.normpath(path)
    if path in seen:
        return
    seen.add(path)
    current = None
    for line in spice_lines(path, title):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include" and len(words) > 1:
            read_subcircuits(os.path.join(os.path.dirname(path), words[1].strip("'\"")), definitions, top, seen)
        elif keyword == ".subckt" and len(words) > 1:
            current = definitions.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes:
                (top if current is None else current).append(nodes[-1].lower())


def deck_blocks(deck, library):
    """Library cells that a deck places, and project subcircuits that hold no library cell."""
    definitions, top = {}, []
    read_subcircuits(deck, definitions, top, set(), title=True)

    def blocks(name, path):
        if name in library:
            return {name}
        if name not in definitions or name in path:
            return set()
        inner = set().union(*(blocks(child, path + (name,)) for child in definitions[name]))
        return inner if inner & library else {name}

    found = set().union(*(blocks(name, ()) for name in top))
    if not found:
        raise MeasureError(f"{deck}: places no cell of the project")
    return found


def source_text(settings, bench):
    library = {cell.lower() for cell in settings.get("library", {}).get("cells", [])}
    drawn = {cell["name"].lower() for cell in settings["cell"] if cell.get("name") and cell.get("layout")}
    if "deck" in bench:
        blocks = deck_blocks(bench["deck"], library)
    else:
        cells = bench.get("cell", [])
        blocks = {cell.lower() for cell in ([cells] if isinstance(cells, str) else cells)}
    parts = []
    if extracted := sorted(blocks & drawn):
        parts.append("extracted " + ", ".join(extracted))
    if schematic := sorted(blocks - drawn):
        parts.append("schematic " + ", ".join(schematic))
    if "deck" in bench:
        return "; ".join(parts)
    if blocks:
        return "model against " + "; ".join(parts)
    return "own command" + (", no corner" if bench.get("no_corners") else "")


def where_text(settings, row, bench):
    if bench.get("no_corners"):
        return "once, no corner"
    corners = row_corners(settings, row)
    samples = row.get("samples")
    return ", ".join(corners) + (f", {samples} samples each" if samples else "")


def row_corners(settings, row):
    return row.get("corners") or ([typical_corner(settings)] if row.get("samples") else corner_names(settings))


# RUN RESULTS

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
    """The run's verdict and each row's result from its spec check.

    A binding row is an item of that check (pass, fail or error, and open where the pending list
    covers it). A stretch row gates nothing, so signoff states it only in a note of the check.
    """
    try:
        with open(path) as handle:
            report = json.load(handle)
        verdict = report["verdict"]
        if "spec" in report.get("not_run", []):
            raise MeasureError(f"{path}: the spec check was not run")
        spec = report["checks"]["spec"]
        results = {}
        for item in spec["items"]:
            status = "open" if item.get("pending") else item["status"]
            if status not in STATUS_WORDS:
                raise MeasureError(f"{path}: unknown status {status!r} of {item['name']}")
            results.setdefault(item["name"], []).append(("binding", status))
        for note in spec.get("notes", []):
            match = re.match(r"stretch row (\S+), ([^:]+): ", note)
            if match:
                results.setdefault(match[1], []).append(("stretch", match[2]))
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MeasureError(f"{path}: {error!r}")
    if not isinstance(verdict, str):
        raise MeasureError(f"{path}: the verdict is not a word")
    return verdict, results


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


def sample_folders(run, bench, corner, count):
    folder = os.path.join(run, "spec", bench)
    stem = re.sub(r"[^\w.+-]", "_", corner) + "_sample_"
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise MeasureError(f"{folder}: {error}")
    seeds = sorted(int(name[len(stem):]) for name in names if name.startswith(stem) and name[len(stem):].isdigit())
    if len(seeds) < count:
        raise MeasureError(f"{folder}: {len(seeds)} sample folders at {corner}, the row takes {count}")

    # Keep the lowest seeds. Every row draws its seeds upwards from the same base, so another row with
    # more samples on this bench leaves folders here that this row never used.
    return [os.path.join(folder, f"{stem}{seed}") for seed in seeds[:count]]


def read_sample(folder, quantity):
    """The one value that a mismatch sample printed under this name, from the logs of its run folder."""
    logs = [os.path.join(folder, name) for name in SAMPLE_LOGS if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise MeasureError(f"{folder}: no {', '.join(SAMPLE_LOGS)}")
    found = []
    for path in logs:
        try:
            with open(path, errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise MeasureError(f"{path}: {error}")
        for line in lines:
            match = PRINTED.match(line)
            if match and match[1].lower() == quantity:
                try:
                    found.append(float(re.sub(r",-?0\.0*e\+00$", "", match[2])))
                except ValueError:
                    raise MeasureError(f"{path}: unreadable {quantity} in {line.strip()!r}") from None
    if not found:
        raise MeasureError(f"{folder}: no {quantity} printed")
    if len(set(found)) > 1 or not math.isfinite(found[0]):
        raise MeasureError(f"{folder}: {quantity} printed as {found}, not as one finite value")
    return found[0]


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

def corner_of(where, corners=CORNERS):
    for corner in corners:
        if where == corner or where.startswith(corner + " sample "):
            return corner
    raise MeasureError(f"unknown corner in {where!r}")


def summarise(entries, row, corners=CORNERS, typical_name="typical"):
    least = min(value for _, value in entries)
    greatest = max(value for _, value in entries)
    typical = [value for where, value in entries if corner_of(where, corners) == typical_name]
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


def statistic_of(statistic, samples):
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    return {"mean": [mean], "sigma": [sigma], "sigma/mean": [sigma / abs(mean) if mean else math.inf],
            "3sigma": [mean - 3 * sigma, mean + 3 * sigma]}[statistic]


def summarise_statistic(run, settings, row, entries):
    """Least sample, mean at the typical corner, greatest sample, and the statistic's range over the corners."""
    statistic, count = row["statistic"], row.get("samples", 0)
    bench = bench_of(settings, row)["name"]
    quantity = row["figure"].rpartition(".")[2].lower()
    samples, judged = {}, []
    for corner in row_corners(settings, row):
        where = f"{corner}, {statistic} of {count} samples"
        given = sorted(value for place, value in entries if place == where)
        samples[corner] = [read_sample(folder, quantity) for folder in sample_folders(run, bench, corner, count)]

        # Check the samples against the run's own statistic, so that a wrong folder or figure can't pass.
        expected = sorted(statistic_of(statistic, samples[corner]))
        if len(given) != len(expected) or not all(math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-12)
                                                  for first, second in zip(given, expected)):
            raise MeasureError(f"row {row['name']} at {corner}: values.csv gives {statistic} {given}, "
                               f"its samples give {expected}")
        judged += given

    if len(judged) != len(entries):
        stray = sorted({place for place, _ in entries} - {f"{corner}, {statistic} of {count} samples" for corner in samples})
        raise MeasureError(f"row {row['name']}: values.csv has entries at {stray}")
    every = [value for values in samples.values() for value in values]
    typical = typical_corner(settings)
    middle = statistics.fmean(samples[typical]) if typical in samples else None
    low, high = number(min(judged)), number(max(judged))
    return min(every), middle, max(every), low if low == high else f"{low} to {high}"


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts)


def status_text(row, results):
    if row["name"] not in results:
        raise MeasureError(f"the report has no result for row {row['name']}")
    found = results[row["name"]]
    kinds = {kind for kind, _ in found}
    if kinds != {"stretch" if row.get("stretch") else "binding"}:
        raise MeasureError(f"row {row['name']} is reported as {' and '.join(sorted(kinds))}, "
                           f"but configured as {'stretch' if row.get('stretch') else 'binding'}")
    if row.get("stretch"):
        return f"{found[-1][1]} (stretch)"
    order = ("error", "fail", "open", "pass")
    return STATUS_WORDS[min((status for _, status in found), key=order.index)]


def table_lines(run, settings, values, results):
    header = ["Row", "Description", "Min", "Typ", "Max", "Limit", "Unit", "Where", "Source", "Status"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 12 34 7 7 7 9 5 10 14 8", ""]
    for cells in [header] + [row_cells(run, settings, row, values, results) for row in settings["spec"]]:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def has_statistic(row):
    statistic = row.get("statistic", "worst")
    if statistic != "worst" and statistic not in STATISTIC_WORDS:
        raise MeasureError(f"row {row['name']}: unknown statistic {statistic!r}")
    if statistic != "worst" and row.get("samples", 0) < 2:
        raise MeasureError(f"row {row['name']}: the {statistic} needs samples, 2 or more")
    return statistic != "worst"


def row_cells(run, settings, row, values, results):
    bench = bench_of(settings, row)
    entries = values.get(row["name"], [])
    where = where_text(settings, row, bench)
    least = middle = greatest = None
    if has_statistic(row):
        where += ", " + STATISTIC_WORDS[row["statistic"]]
        if entries:
            least, middle, greatest, judged = summarise_statistic(run, settings, row, entries)
            where += " " + judged
    elif entries:
        least, middle, greatest = summarise(entries, row, corner_names(settings), typical_corner(settings))
    return [f"``{row['name']}``", row.get("about", ""), number(least), number(middle), number(greatest),
            limit_text(row), row.get("unit", ""), where, source_text(settings, bench), status_text(row, results)]


def write_table(run, config, output):
    settings = read_config(config)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    verdict, results = read_report(os.path.join(run, "report.json"))
    lines = [
        ".. Written by measure/datasheet.py from the values.csv and report.json of one signoff run;",
        "   edit the generator, not this file.",
        "",
        f"Figures from ``signoff run {config}`` (verdict {verdict}). Min and Max are taken over every",
        "corner and sample that the row runs. Typ is the value at the typical corner, the worst against the",
        "limit where the row prints several there. Each status is the one that the run gave its row.",
        "",
    ]
    if any(has_statistic(row) for row in settings["spec"]):
        lines[-1:-1] = [
            "A row judged on a statistic of its mismatch samples gives the least sample as Min, the mean of the",
            "typical corner's samples as Typ and the greatest sample as Max. Its Where column gives the",
            "statistic that the limit applies to, as one range over the corners (mean ± 3 sigma as its two ends).",
        ]
    lines += table_lines(run, settings, values, results)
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

# title, reference, model file, transistor bench and its points
MODES = (
    ("FSEL low, 500 kHz", "500k", "response.csv", "filter",
     ((100e3, "gain_100k_db"), (500e3, "gain_500k_db"), (2e6, "gain_2m_db"))),
    ("FSEL high, 250 kHz", "250k", "response_fsel.csv", "filter_fsel",
     ((125e3, "gain_125k_db"), (250e3, "gain_250k_db"), (1e6, "gain_1m_db"))),
)
COLOURS = {"typical": "C0", "slow_cold": "C1", "fast_hot": "C2"}


def response_data(run):
    """For each mode, its title, its reference, and each corner's model line and transistor points."""
    modes = []
    for title, reference, response, bench, points in MODES:
        corners = {}
        for corner in CORNERS:
            frequency, gain = read_response(os.path.join(run, "spec", "model", corner, response))
            figures = read_figures(os.path.join(run, "spec", bench, corner, "post.log"))
            missing = [name for _, name in points if name not in figures]
            if missing:
                raise MeasureError(f"{bench} at {corner}: no {', '.join(missing)}")
            corners[corner] = (frequency, gain, [(tone, figures[name]) for tone, name in points])
        modes.append((title, reference, corners))
    return modes


def plot_response(run, image):
    modes = response_data(run)
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100, sharey=True)
    sweep = np.logspace(4, math.log10(2.45e6), 200)
    for axes, (title, reference, corners) in zip(panels, modes):
        for corner, (frequency, gain, points) in corners.items():
            axes.semilogx(frequency, gain, color=COLOURS[corner], linewidth=1)
            axes.semilogx([tone for tone, _ in points], [value for _, value in points], "o", color=COLOURS[corner],
                          markersize=4, markerfacecolor="none")
        axes.semilogx(sweep, reference_gain_db(sweep, reference=reference), "k--", linewidth=0.8)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("frequency (Hz)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("gain (dB)", fontsize=8)
    panels[0].set_ylim(-60, 5)

    # legend
    keys = [Line2D([], [], color=COLOURS[corner], linewidth=1, label=f"model, {corner}") for corner in CORNERS]
    keys += [Line2D([], [], color="k", marker="o", linestyle="none", markersize=4, markerfacecolor="none",
                    label="transistors"),
             Line2D([], [], color="k", linestyle="--", linewidth=0.8, label="reference H(z)")]
    panels[0].legend(handles=keys, fontsize=6.5, frameon=False, loc="lower left")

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
    parser.add_argument("--network", nargs=2, metavar=("RUN", "CONFIG"),
                        default=("build/signoff/tubscf_sc", "signoff/tubscf_sc.toml"),
                        help="the drawn network's run folder and configuration, for its planted fault")
    parser.add_argument("--faults", default="doc/faults.rst")
    parser.add_argument("--table", default="doc/electrical.rst")
    parser.add_argument("--response", default="doc/frequency_response.png")
    arguments = parser.parse_args(argv)
    try:
        write_table(arguments.run, arguments.config, arguments.table)
        write_faults([(arguments.run, arguments.config), tuple(arguments.core), tuple(arguments.network)],
                     arguments.faults)
        plot_response(arguments.run, arguments.response)
    except MeasureError as error:
        print(f"measure.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
