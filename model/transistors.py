from pathlib import Path

from measure.samples import MeasureError, column, read_table, sample, sample_instants, tone_gain_db
from model.bench import ADC_LOAD, FS, deck_head, run_ngspice, setting
from model.network import top_cell
from model.timing import PHASE_NODES

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TONE = 0.1                       # amplitude of the agreement tones, model and transistors
PRINT_STEP = 0.5e-9
MAX_STEP = 2e-9

# mode: (tone in Hz, settling time, record)
# The FSEL-high poles have radius 0.80 against 0.64, so that run settles for 25 samples rather than 15,
# which leaves 0.01 dB of the start transient in the ideal network. Its record is a single period.
RUNS = {
    "500k": (500e3, 3e-6, 4e-6),
    "250k": (250e3, 5e-6, 4e-6),
}


def standard_cells():
    cells = Path(setting("PDK_ROOT")) / STANDARD_CELLS
    if not cells.exists():
        raise MeasureError(f"{cells} does not exist")
    return cells


def filter_deck(settings, mode):
    tone, settle, window = RUNS[mode]
    high = mode == "250k"
    saved = " ".join(["v(src)", "v(vout)", "v(valid)"] + PHASE_NODES)
    deck = deck_head(f"tubscf whole filter, FSEL {'high' if high else 'low'}, one {tone / 1e3:g} kHz tone "
                     "for the model's agreement", settings)
    deck += f".include {standard_cells()}\n\n" + top_cell() + f"""
* SUPPLIES AND REFERENCES
VDD vdd 0 {{vdd}}
VBENCH bench_vdd 0 {{vdd}}
* VCM through 200 Ohm, as in the filter benches
VREF vcm_source 0 {{vcm}}
RREF vcm_source vcm 200
IBIAS bench_vdd ibias 10u

* CLOCK THROUGH A KIT INVERTER
VCLK clock_source 0 pulse(0 {{vdd}} 0 0.5n 0.5n 99.5n 200n)
XCLKDRV clock_source 0 0 bench_vdd bench_vdd clk sky130_fd_sc_hd__inv_2

* FSEL THROUGH A KIT BUFFER
VFSEL fsel_source 0 {'{vdd}' if high else '0'}
XFSEL fsel_source 0 0 bench_vdd bench_vdd fsel sky130_fd_sc_hd__buf_2

* TONE THROUGH 1 KOHM
VTONE src vcm_dc sin(0 {TONE} {tone:g})
VDC vcm_dc 0 {{vcm}}
RSRC src vin 1k

* MACRO, FILTER MODE
XDUT vin vout valid atest clk ibias vcm 0 0 0 0 0 fsel vdd 0 tubscf

* START WITH THE VIRTUAL GROUNDS AT VCM AND THE MODE IN PLACE
* The retiming register would otherwise hold whatever the operating point gives it until the first p2d edge.
* The phase lines start in p1, where CLK starts; without them the operating point at slow_cold needs the
* transient fallback.
.ic v(xdut.inn1)={{vcm}} v(xdut.inn2)={{vcm}} v(xdut.out1)={{vcm}} v(vout)={{vcm}}
.ic v(xdut.xclk.retime_master)={'0' if high else '{vdd}'} v(xdut.xclk.retime_slave)={'{vdd}' if high else '0'}
.ic v(xdut.p1)={{vdd}} v(xdut.p1d)={{vdd}} v(xdut.p1b)=0 v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2d)=0 v(xdut.p2b)={{vdd}} v(xdut.p2db)={{vdd}}

* LOADS
CADC vout 0 {ADC_LOAD}
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.save {saved}
* Without its own maximum step the print step would cap every step. KLU takes about 12 % less time than
* the default solver, with the same samples to 3 uV.
.option klu
.tran {PRINT_STEP} {settle + window} 0 {MAX_STEP}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata filter_{mode}.dat {saved}
.endc
.end
"""
    return deck


def transistor_filter(settings, mode):
    """Gain of the whole filter at its tone in one mode, from the output samples, and the run's table."""
    if mode not in RUNS:
        raise MeasureError(f"no transistor run for mode {mode!r}")
    tone, settle, window = RUNS[mode]
    run_ngspice(settings["directory"], f"filter_{mode}.sp", filter_deck(settings, mode))
    table = read_table(settings["directory"] / f"filter_{mode}.dat")
    time = column(table, "time")
    instants, _ = sample_instants(time, column(table, "v(valid)"), settings["vdd"] / 2, settle, FS, window)
    gain = tone_gain_db(sample(time, column(table, "v(src)"), instants),
                        sample(time, column(table, "v(vout)"), instants), tone, FS)
    return gain, table
