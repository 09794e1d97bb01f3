import subprocess

import numpy as np

from measure.samples import MeasureError
from model.bench import FS, ROOT
from model.network import CAPACITORS

MODEL = ROOT / "model" / "tubscf_model.sv"
MODE_SUFFIX = {"500k": "", "250k": "_fsel"}


# PARAMETERS

def model_parameters(counts, unit, wire, curves, speed, switch, timing):
    """Model parameters from the block figures; wire, and speed keys, carry the mode ("500k" or "250k")."""
    parameters = {"unit_f": unit}
    parameters.update({CAPACITORS[name]: float(count) for name, count in counts.items()})
    for amp, curve in enumerate(curves, start=1):
        # the amplifier's input capacitance comes from its open-loop run with the p1 load
        for mode, suffix in MODE_SUFFIX.items():
            parameters[f"inn{amp}{suffix}_f"] = wire[mode][f"inn{amp}"] + speed[(amp, "p1", "500k")]["input"]
        parameters[f"offset{amp}_v"] = curve["offset"]
        for order, value in enumerate(curve["k"], start=1):
            parameters[f"curve{amp}_k{order}"] = value
        parameters[f"low{amp}_v"] = curve["low"]
        parameters[f"high{amp}_v"] = curve["high"]
        for mode, suffix in MODE_SUFFIX.items():
            for phase in ("p1", "p2"):
                parameters[f"gbw{amp}_{phase}{suffix}_hz"] = speed[(amp, phase, mode)]["gbw"]
                parameters[f"rise{amp}_{phase}{suffix}_v_per_us"] = speed[(amp, phase, mode)]["rise"]
                parameters[f"fall{amp}_{phase}{suffix}_v_per_us"] = speed[(amp, phase, mode)]["fall"]
    for order, value in enumerate(switch["g"]):
        parameters[f"switch_g{order}"] = value
    parameters["switch_low_v"] = switch["low"]
    parameters["switch_high_v"] = switch["high"]
    parameters.update(timing)
    return parameters


def overrides(parameters):
    return ",\n".join(f"        .{name}({value!r})" for name, value in parameters.items())


# ICARUS

def simulate(directory, bench):
    """Compiles bench.sv with the model and runs it in directory; returns what it printed."""
    (directory / "bench.sv").write_text(bench)
    output = ""
    for command in (["iverilog", "-g2012", "-o", "bench.vvp", str(MODEL), "bench.sv"], ["vvp", "-n", "bench.vvp"]):
        try:
            result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
        except OSError as error:
            raise MeasureError(f"{command[0]}: {error.strerror}") from None
        output = result.stdout + result.stderr
        (directory / f"{command[0]}.log").write_text(output)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} exited with {result.returncode}: {output.strip().splitlines()[-1:]}")
        # The model reports a bad FSEL with $error, which leaves vvp's exit code at 0.
        if "ERROR:" in output:
            raise MeasureError(f"{command[0]}: {[line for line in output.splitlines() if 'ERROR:' in line][0]}")
    return output


# TONE RECORDS

def model_bench(parameters, vcm, records):
    """records: (frequency, amplitude, settling samples, samples, fsel) each."""
    tones = "\n".join(f"        tone({frequency!r}, {amplitude!r}, {settle}, {count}, 1'b{int(bool(fsel))});"
                      for frequency, amplitude, settle, count, fsel in records)
    return f"""`timescale 1ns/1ps

module characterise_bench;

    logic clk = 1'b0;
    logic hold = 1'b0, fb1 = 1'b0, fb2 = 1'b0, sel1 = 1'b0, sel2 = 1'b0, fsel = 1'b0;
    real vin, vcm, vout, atest;
    logic valid;
    real frequency = 0.0, amplitude = 0.0, start = 0.0;
    integer samples;

    tubscf_model #(
{overrides(parameters)}
    ) dut (.*);

    always #({0.5e9 / FS!r}) clk = ~clk;
    always #1 vin = vcm + amplitude * $sin(6.283185307179586 * frequency * ($realtime - start) * 1e-9);

    task automatic tone(input real hz, input real volts, input integer settle, input integer count,
                        input logic mode);
        fsel = mode;
        frequency = hz;
        amplitude = volts;
        start = $realtime;
        repeat (settle) @(negedge valid);
        repeat (count) begin
            @(negedge valid);
            $fdisplay(samples, "%.3f %.12e %.12e", hz, vin, vout);
        end
    endtask

    initial begin
        vcm = {vcm!r};
        vin = {vcm!r};
        samples = $fopen("samples.txt", "w");
{tones}
        $fclose(samples);
        $finish;
    end

endmodule
"""


def run_model(directory, parameters, vcm, records):
    """Samples (input, output) of each record, in order."""
    samples_path = directory / "samples.txt"
    if samples_path.exists():
        samples_path.unlink()
    simulate(directory, model_bench(parameters, vcm, records))
    try:
        rows = np.loadtxt(samples_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"model samples: {error}") from None
    expected = sum(count for _, _, _, count, _ in records)
    if rows.shape != (expected, 3) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"model samples: {rows.shape[0]} rows, {expected} expected")
    split = np.cumsum([count for _, _, _, count, _ in records])[:-1]
    return [(block[:, 1], block[:, 2]) for block in np.split(rows, split)]
