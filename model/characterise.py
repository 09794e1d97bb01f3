import sys

from measure.samples import report, thd_db, tone_gain_db
from model.amplifier import amplifier_speed, output_curves
from model.bench import FS, checked_figures, read_settings
from model.icarus import model_parameters, run_model
from model.network import (MODES, amplifier_wiring, capacitor_counts, mode_counts, network_schematic, phase_loads,
                           subcircuit, top_cell, unit_capacitor)
from model.offset import offset_gains
from model.switch import switch_curve
from model.timing import phase_timing
from model.transistors import RUNS, TONE, transistor_filter

# frequency in units of 10 kHz, one 500-sample record each, in both modes
RESPONSE_STEPS = [1, 2, 3, 5, 7, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 70, 80, 90, 100,
                  120, 140, 160, 180, 200, 220, 240, 249]
RESPONSE_COUNT = 500
RESPONSE_SETTLE = {"500k": 60, "250k": 100}
PASSBAND_FSEL = 50e3
THD_AMPLITUDE = 0.4
THD_FREQUENCY = {"500k": 100e3, "250k": 50e3}
THD_COUNT = 1000
THD_SETTLE = 250


def agreement_db(model_gain_db, transistor_gain_db):
    return abs(model_gain_db - transistor_gain_db)


def model_records():
    """Tone records of the model run, FSEL low first, each as (what, mode, record).

    A record is (frequency, amplitude, settling samples, samples, fsel); what is "response" or "thd".
    """
    records = []
    for mode, high in MODES.items():
        records += [("response", mode, (step * 10e3, TONE, RESPONSE_SETTLE[mode], RESPONSE_COUNT, high))
                    for step in RESPONSE_STEPS]
        records.append(("thd", mode, (THD_FREQUENCY[mode], THD_AMPLITUDE, THD_SETTLE, THD_COUNT, high)))
    return records


def model_figures(records, results):
    """Gain of each response record and THD of each full-scale record, by mode."""
    response = {mode: {} for mode in MODES}
    distortion = {}
    for (what, mode, record), (inputs, outputs) in zip(records, results):
        frequency = record[0]
        if what == "thd":
            distortion[mode] = thd_db(outputs, frequency, FS)
        else:
            response[mode][frequency] = tone_gain_db(inputs, outputs, frequency, FS)
    return response, distortion


def characterise():
    settings = read_settings()
    directory = settings["directory"]
    netlist = network_schematic()

    # NETWORK IN BOTH MODES
    counts = capacitor_counts(netlist)
    network = subcircuit(netlist, "tubscf_sc")
    top = subcircuit(top_cell(), "tubscf")
    wire = {mode: amplifier_wiring(network, top, high) for mode, high in MODES.items()}
    unit = unit_capacitor(settings)
    loads = {}
    for mode, high in MODES.items():
        for (amp, phase), load in phase_loads(mode_counts(counts, high), unit, wire[mode]).items():
            loads[(amp, phase, mode)] = load

    # BLOCKS AT THE CORNER
    curves = output_curves(settings)
    speed = amplifier_speed(settings, loads)
    switch = switch_curve(settings)

    # TRANSISTORS
    transistor_gain = {}
    transistor_gain["500k"], table = transistor_filter(settings, "500k")
    timing = phase_timing(table, settings["vdd"] / 2)
    transistor_gain["250k"], _ = transistor_filter(settings, "250k")

    # MODEL
    parameters = model_parameters(counts, unit, wire, curves, speed, switch, timing)
    (directory / "parameters.txt").write_text(
        "".join(f"{name} = {value!r}\n" for name, value in parameters.items()))
    records = model_records()
    results = run_model(directory, parameters, settings["vcm"], [record for _, _, record in records])
    response, distortion = model_figures(records, results)
    for mode, name in (("500k", "response.csv"), ("250k", "response_fsel.csv")):
        with open(directory / name, "w") as table:
            table.write("frequency_hz,gain_db\n")
            for frequency, gain in response[mode].items():
                table.write(f"{frequency:.0f},{gain:.6f}\n")
    model_gain = {mode: response[mode][RUNS[mode][0]] for mode in MODES}

    offset_folder = directory / "offset"
    offset_folder.mkdir(exist_ok=True)
    gains = offset_gains(offset_folder, parameters, settings["vcm"])

    # FIGURES
    figures = [
        ("gain_500k_error_db", agreement_db(model_gain["500k"], transistor_gain["500k"])),
        ("thd_db", distortion["500k"]),
        ("gain_250k_error_db", agreement_db(model_gain["250k"], transistor_gain["250k"])),
        ("gain_50k_fsel_db", response["250k"][PASSBAND_FSEL]),
        ("thd_fsel_db", distortion["250k"]),
        ("model_gain_500k_db", model_gain["500k"]),
        ("transistor_gain_500k_db", transistor_gain["500k"]),
        ("model_gain_250k_db", model_gain["250k"]),
        ("transistor_gain_250k_db", transistor_gain["250k"]),
        ("offset1_gain", gains[(1, "500k")]),
        ("offset2_gain", gains[(2, "500k")]),
        ("offset1_gain_fsel", gains[(1, "250k")]),
        ("offset2_gain_fsel", gains[(2, "250k")]),
        ("unit_ff", unit * 1e15),
    ]
    for amp, curve in enumerate(curves, start=1):
        figures.append((f"amp{amp}_dc_gain_db", curve["dc_gain_db"]))
        figures.append((f"amp{amp}_offset_uv", curve["offset"] * 1e6))
        for mode in MODES:
            suffix = "" if mode == "500k" else "_fsel"
            for phase in ("p1", "p2"):
                figure = speed[(amp, phase, mode)]
                figures.append((f"amp{amp}_{phase}{suffix}_load_pf", loads[(amp, phase, mode)] * 1e12))
                figures.append((f"amp{amp}_{phase}{suffix}_unity_mhz", figure["unity"] / 1e6))
                figures.append((f"amp{amp}_{phase}{suffix}_gbw_mhz", figure["gbw"] / 1e6))
                figures.append((f"amp{amp}_{phase}{suffix}_slew_v_per_us", min(figure["rise"], figure["fall"])))
    figures += [("switch_vcm_ohm", switch["vcm_ohm"]), ("switch_peak_ohm", switch["peak_ohm"]),
                ("switch_fit_error_pct", 100 * switch["fit_error"])]
    figures += list(timing.items())
    return checked_figures(figures)


def main():
    return report("model.characterise", lambda _: characterise(), None)


if __name__ == "__main__":
    sys.exit(main())
