import sys

from measure.samples import MeasureError, report
from model.bench import FS, checked_figures, deck_head, printed_values, read_settings, run_ngspice
from model.icarus import overrides, simulate
from model.network import CAPACITORS, capacitor_counts, network_schematic

SETTLE_CYCLES = 100              # 2 mV from the FSEL-high poles at radius 0.80 decays below 1 nV
OFFSET_STEP = 1e-3               # amplifier offset that the gains are read with
NOTE = ("note: output offsets come from the amplifiers' input offsets alone, through the model, "
        "which carries no charge injection")


# TRANSISTORS

def amplifier_offsets(settings):
    """Input offset of each core amplifier in unity feedback at VCM, in volts."""
    deck = deck_head("tubscf amplifier input offsets, each amplifier in unity feedback at VCM", settings) + """
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
IBIAS vdd ibias 10u
XCORE vcm out1 out1 out2 out2 ibias vdd 0 tubscf_core

.control
set num_threads=1
op
let offset1 = v(out1) - v(vcm)
let offset2 = v(out2) - v(vcm)
echo offset1_v = $&offset1
echo offset2_v = $&offset2
.endc
.end
"""
    log = run_ngspice(settings["directory"], "offset.sp", deck)
    values = printed_values(log, ["offset1_v", "offset2_v"], "offset.sp")
    for amp in (1, 2):
        if abs(values[f"offset{amp}_v"]) > 0.05:
            raise MeasureError(f"amplifier {amp} sits {1e3 * values[f'offset{amp}_v']:.3g} mV from VCM, "
                               "so it is not in unity feedback")
    return values["offset1_v"], values["offset2_v"]


# MODEL

def offset_bench(parameter_sets, vcm):
    instances = []
    for index, parameters in enumerate(parameter_sets):
        instances.append(f"""    real vout{index}, atest{index};
    logic valid{index};
    tubscf_model #(
{overrides(parameters)}
    ) dut{index} (.clk, .hold, .fb1, .fb2, .sel1, .sel2, .fsel, .vin, .vcm, .vout(vout{index}),
                  .atest(atest{index}), .valid(valid{index}));
""")
    shown = " ".join("%.12e" for _ in parameter_sets)
    values = ", ".join(f"vout{index} - vcm" for index in range(len(parameter_sets)))
    return f"""`timescale 1ns/1ps

module offset_bench;

    logic clk = 1'b0;
    logic hold = 1'b0, fb1 = 1'b0, fb2 = 1'b0, sel1 = 1'b0, sel2 = 1'b0, fsel = 1'b0;
    real vin = {vcm!r}, vcm = {vcm!r};

{"".join(instances)}
    always #({0.5e9 / FS!r}) clk = ~clk;

    initial begin
        repeat ({SETTLE_CYCLES}) @(negedge valid0);
        $display("500k {shown}", {values});
        fsel = 1'b1;
        repeat ({SETTLE_CYCLES}) @(negedge valid0);
        $display("250k {shown}", {values});
        $finish;
    end

endmodule
"""


def read_offsets(output, count):
    """The settled VOUT - VCM of count model instances in each mode, from what the offset bench printed."""
    offsets = [{} for _ in range(count)]
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in ("500k", "250k"):
            continue
        if len(words) != count + 1:
            raise MeasureError(f"model offsets: {line.strip()!r} is garbled")
        for index, word in enumerate(words[1:]):
            try:
                offsets[index][words[0]] = float(word)
            except ValueError:
                raise MeasureError(f"model offsets: {line.strip()!r} is garbled") from None
    if any(set(offset) != {"500k", "250k"} for offset in offsets):
        raise MeasureError("model offsets: the run did not print both modes")
    return offsets


def output_offsets(directory, parameter_sets, vcm):
    """VOUT - VCM of the model with VIN at VCM, settled in each mode, for each parameter set."""
    return read_offsets(simulate(directory, offset_bench(parameter_sets, vcm)), len(parameter_sets))


def offset_gains(directory, parameters, vcm):
    """Output offset over each amplifier's input offset, in each mode, about the offsets in parameters."""
    sets = [dict(parameters)]
    for amp in (1, 2):
        moved = dict(parameters)
        moved[f"offset{amp}_v"] = parameters.get(f"offset{amp}_v", 0.0) + OFFSET_STEP
        sets.append(moved)
    base, first, second = output_offsets(directory, sets, vcm)
    return {(amp, mode): (moved[mode] - base[mode]) / OFFSET_STEP
            for amp, moved in ((1, first), (2, second)) for mode in ("500k", "250k")}


# MAIN

def measure():
    settings = read_settings()
    counts = capacitor_counts(network_schematic())
    offset1, offset2 = amplifier_offsets(settings)
    parameters = {CAPACITORS[name]: float(count) for name, count in counts.items()}
    parameters.update(offset1_v=offset1, offset2_v=offset2)
    output, = output_offsets(settings["directory"], [parameters], settings["vcm"])
    print(NOTE)
    return checked_figures([
        ("amp1_offset_mv", 1e3 * offset1),
        ("amp2_offset_mv", 1e3 * offset2),
        ("output_offset_mv", 1e3 * output["500k"]),
        ("output_offset_fsel_mv", 1e3 * output["250k"]),
    ])


def main():
    return report("model.offset", lambda _: measure(), None)


if __name__ == "__main__":
    sys.exit(main())
