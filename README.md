# tubscf

tubscf is a switched-capacitor Butterworth low-pass hard macro in SKY130 at 1.8 V. Its -3 dB point is
500 kHz at a 5 MHz clock, or 250 kHz at the same clock with FSEL high, and it serves as the anti-alias stage
ahead of the ADC of a sensor readout. Two stray-insensitive integrators, each on a slew-balanced two-stage
Miller amplifier, form a Fleischer-Laker biquad damped around amplifier 1. FSEL switches capacitor arrays
into the network, retimed inside the macro to the gap after p2d. A test mode holds the clocks, closes one
amplifier in unity feedback and routes its output to ATEST, so that a production tester can read each
amplifier's offset.

```
            CLK ──► tubscf_clkgen ──► p1 p1d p2 p2d and complements ───────────┐
           HOLD ──►   (HOLD forces every phase low)   └──► VALID (after the hold) │
           FSEL ──►   (retimed at p2d's falling edge) ──► M250 M500 mode lines ───┤
                                                                               ▼
  VIN ──► ┌───────────────────────────── tubscf_sc ───────────────────────────────┐
          │ input and loop caps ─► [INN1 ◄ amp 1 ► OUT1] ─► coupling cap ─►       │
          │ damping cap around amp 1   [INN2 ◄ amp 2 ► OUT2] ─────────────────────┼──► VOUT
          │ integrating caps CA (26 or 39 units) and CB (104 or 349 units)        │
          └────────────────────────────────────────────────────────────────────────┘
                 ▲ amp 1, amp 2 and the bias mirror form tubscf_core       ▲ IBIAS, VCM
  FB1 FB2 SEL1 SEL2 ──► tubscf_testmux: unity-feedback switches, mux, series res_high_po ──► ATEST
```

The network realises H(z) = 0.067455 (z + 1)^2 / (z^2 - 1.142980 z + 0.412802) with FSEL low and
H(z) = 0.020083 (z + 1)^2 / (z^2 - 1.561018 z + 0.641352) with FSEL high, inverting, from integer counts of
one 4 um by 4 um cap_mim_m3_1 unit (34.4 fF at typical). Each capacitor whose count differs between the
modes is a fixed array plus a mode array, 603 units (20.8 pF) in all. `make network` prints both modes'
coefficients, DC gain and amplifier 1 peak from the netlist's counts.

p2 is the output phase. At p2's falling edge the top plates open, so every input branch holds VIN of that
instant and VOUT stops following VIN through the direct branch. Amplifier 2 then settles on the held
charge for 14.2 ns at typical (11.9 to 20.8 ns at the three corners) before VALID falls, and p2d
opens the switch on VOUT 9.1 ns after that at typical and at least 7.3 ns after it at the three corners. VOUT moves
again during p1, so the ADC samples VOUT at VALID's falling edge. The top-plate switches, which sit at VCM,
are sized so that the channel charge they leave on the two virtual grounds cancels at VOUT.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the electrical table with every row over the
corners, the frequency response of both modes, the test-mode word and timing, and the planted faults. Every
figure below comes from `signoff run signoff/tubscf.toml` in `.ci/run` on a clean clone of commit 6b69a27.
The core (both amplifiers and the bias mirror) and the network are drawn, and these runs simulate their
extractions (capacitance only, with each transistor's parallel fingers merged into one instance); the
clock generator and the test multiplexer are schematics. The yield
rows are held on the schematic, as the specification asks, so that bench places the core's schematic
itself. The model rows come from the real-number model, with its parameters fitted to block simulations of
the extracted core, the switch and the filter at each corner, in both modes. Every whole-macro bench feeds
VIN through 1 kOhm and VCM through 200 Ohm, and loads VOUT with 2 pF.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_500k (dB) | -3.5 to -2.5 | -3.031 | -2.989 | -3.036 |
| gain_100k (dB) | -0.2 to 0.2 | -0.035 | -0.017 | -0.040 |
| function_typical, function_corners, 0.8 Vpp at 100 kHz (dB) | -0.2 to 0.2 | -0.036 | -0.020 | -0.040 |
| function_500k, 0.8 Vpp at 500 kHz (dB, project row) | -3.5 to -2.5, at slow_cold | | -3.042 | |
| power (mW) | at most 3, at typical | 0.95 | | |
| amp_dc_gain (dB) | at least 60, at slow_cold | | 65.3 | |
| phase_margin, least of twelve loops, both modes (deg) | at least 55 | 63.9 | 74.4 | 55.2 |
| yield_gain, 100 samples at slow_cold, schematic (dB) | at least 55 | | 65.23 to 65.41 | |
| yield_saturation, 100 samples at slow_cold, schematic (mV) | at least 0 | | 134 to 146 | |
| test_mode, 20 samples a corner, both amplifiers (mV) | at most 0.5 | 0.18 | 0.21 | 0.15 |
| noise, estimated from .noise (uVrms, stretch) | at most 300 | 393 | 349 | 447 |
| thd_transistors, 0.8 Vpp at 100 kHz, harmonic bins of two periods (dB, project row) | at most -60 | -73.7 | -64.3 | -81.7 |
| thd, the same tone in the model (dB, stretch) | at most -60 | -81.0 | -70.8 | -89.4 |
| output_offset, VOUT - VCM with VIN at VCM (mV, project row) | -5 to 5 | 0.73 | -0.88 | 1.16 |
| stopband_2m, against the reference's -39.06 dB (dB, project row) | at most 1 | 0.54 | 0.16 | 0.70 |
| recovery_cycles, from opposite rails (project row) | at most 25 | 17 | 17 | 17 |
| strobe_hold (ns, project row) | at least 9, at fast_hot | | | 11.85 |
| strobe_order, VALID falling to p2d opening (ns, project row) | at least 5 | 9.10 | 13.24 | 7.38 |
| clock_runts, clock_pairs, HOLD at 0.2 and 1 ns from each CLK edge (project rows) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_agreement, model against transistors at 500 kHz (dB) | at most 0.3 | 0.009 | 0.052 | 0.006 |
| gain_250k_fsel, FSEL high (dB, project row) | -3.5 to -2.5 | -3.062 | -3.052 | -3.072 |
| passband_125k_fsel, against the reference's -0.257 dB (dB, project row) | at most 0.2 | 0.029 | 0.016 | 0.036 |
| stopband_1m_fsel, against the reference's -26.47 dB (dB, project row) | at most 1 | 0.025 | 0.040 | 0.013 |
| gain_50k_fsel, model (dB, project row) | -0.2 to 0.2 | -0.009 | -0.009 | -0.010 |
| function_250k_fsel, 0.8 Vpp at 250 kHz (dB, project row) | -3.5 to -2.5, at slow_cold | | -3.059 | |
| thd_transistors_fsel, 0.8 Vpp at 100 kHz (dB, project row) | at most -60, at slow_cold | | -70.5 | |
| output_offset_fsel, VIN at VCM (mV, project row) | -5 to 5 | 0.49 | -1.77 | 2.68 |
| mode_change, both ways (cycles, project row) | at most 30 | 22 | 22 | 22 |
| model_agreement_fsel, at 250 kHz (dB, project row) | at most 0.3 | 0.008 | 0.018 | 0.001 |
| power_fsel (mW, project row) | at most 3, at typical | 0.95 | | |
| noise_fsel, estimated from .noise (uVrms, stretch) | at most 300 | 447 | 411 | 505 |
| thd_fsel, 0.8 Vpp at 50 kHz in the model (dB, stretch) | at most -60 | -92.6 | -82.2 | -98.7 |
| output_offset_mismatch, 20 samples at typical, mean and 3 sigma (mV, stretch) | -5 to 5 | -27.5 to 22.6 | | |
| output_offset_mismatch_fsel, as above with FSEL high (mV, stretch) | -5 to 5 | -24.8 to 20.3 | | |
| mode_start_order, mode_end_order, mode lines inside the gap (ns, project rows) | at least 0 | 0.19, 3.79 | 0.28, 5.23 | 0.13, 3.10 |
| mode_gates_loop, mode_gates_noise, frozen benches (mV, project rows) | at most 100 | 0.0002 | 0.00002 | 0.087 |
| mode_junction_inn1, mode_junction_inn2 (fF, project rows) | at most 15, 200 | 10.9, 27.6 | 11.7, 29.6 | 10.0, 25.3 |
| mode_switch_rc, CA's and CB's mode arrays (ns, stretch) | at most 2 | 0.25, 1.86 | 1.67, 12.2 | 0.13, 0.96 |
| sequencer_bench, failed checks of 308 cases | 0 | 0 | | |
| sequencer_reset, outputs unknown after reset | 0 | 0 | | |
| sequencer_setup, sequencer_hold, routed, slow and fast Liberty (ns) | at least 0 | 36.11, 0.109 | | |
| sequencer_routing, sequencer_antenna (violations) | 0 | 0, 0 | | |
| sequencer_slew, sequencer_capacitance, sequencer_fanout (violations, project rows) | 0 | 0, 0, 0 | | |

Gains are read on the output samples at VALID's falling edge, against the source ahead of the 1 kOhm input
resistance. Rows held at one corner by the specification are run there only. The noise of a clocked circuit
cannot be simulated in ngspice, so the noise figures are estimates: the integrated `.noise` of the network
frozen in each phase and the sampled kT/C charges, carried to the output through each mode's difference
equations (`measure/noise.py`). Both miss the stretch row. `thd_transistors` is read on the harmonic bins
of two periods of output samples after settling, and the full-scale benches print HD2, HD3 and the residue
outside the harmonic bins beside it (-73.9, -91.9 and -122.2 dB at typical, -66.6, -69.7 and -115.9 dB at
slow_cold). The specification's THD row comes from a long coherent record of the model, which carries the
amplifier's DC curve, settling and slew, and the switches' on-resistance against signal level. It reads
7.3 dB low at typical, where part of the second and third harmonics comes from charge injection through
the level-dependent switch, which the model does not carry (design notes), so the model's THD is not a
design figure at typical. The model takes its phase and strobe timing from the same transistor run that
supplies the gain it is compared with. `sequencer_bench` runs the model on illustrative values: zero offsets
and amplifier 2's curve taken as amplifier 1's. The sequencer rows run once, without an ngspice corner: its
flow times its own slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate.
The PDK has no standard-cell Liberty above 1.95 V, 30 mV short of the macro's 1.98 V.

With FSEL high, the mode change from 500 kHz moves VOUT by about 0.2 V (the mode arrays join with no
charge) and it settles within 2 mV in 22 cycles at every corner, and the way back takes 6 or 7. The two
modes' settled outputs differ by 0.19 to 1.83 mV (`mode_step_rise_mv`, `mode_step_fall_mv`). The untrimmed output offset over
mismatch is carried from each sample's amplifier offsets through the model, so it leaves out charge
injection, and the model's amplifier 2 offset gain is 13 % below the transistors'. The transistor benches
`recovery` and `offset_fsel`, run over 20 mismatch samples on the extracted core and network outside CI, span
-27.6 to 27.1 mV and -23.9 to 23.5 mV (mean and 3 sigma, design notes). The system removes the
offset by calibration (datasheet).

In `test_mode` the sequencer's RTL runs inside ngspice through d_cosim with Icarus, and its outputs reach
the macro through kit buffer cells. Each run starts from reset, shifts the word for amplifier 1 at TCK
20 MHz, reads ATEST until 0.50 us after SEL1, then shifts the word for amplifier 2, so that the sequencer leaves
through filter mode and enters again. `mode_change` runs the sequencer the same way, with FSEL set and
cleared by two words.

`signoff run signoff/tubscf_core.toml` judges the drawn core alone: zero DRC errors in KLayout's deck and
Magic's rules, an LVS match, 18,916 um2, and its open-loop gain on the extraction (65.3 dB at slow_cold).
Its planted layout fault, one finger of each input pair drawn on the other gate, fails LVS.
`signoff run signoff/tubscf_sc.toml` judges the drawn network alone: zero DRC errors, an LVS match,
91,908 um2 of bounding box, and its row `ratio_error`, the worst error of a branch's transfer into its
virtual ground against the unit counts in both modes, read by `sc_ratio` on the extraction with the phase
ports held: 0.22, 0.19 and 0.26 % at typical, slow_cold and fast_hot against 0.5 %. Its planted layout fault, C3's VIN-driven plates and switches drawn
with amplifier 2's, passes LVS and fails `ratio_error` (0.72 to 0.97 % at the three corners).

![Output samples of the filter at typical](doc/filter_samples.png)

The plot is from `make filter` (extracted core and network, typical): three 50 mV tones at 100 kHz, 500 kHz and 2 MHz.

![Layout of tubscf_core](doc/core_layout.png)

The core layout, from `make layout` and `layout/plot_layout.py`: the two amplifiers on top, each with its
input pair and Rc in a p-tap ring and its Cc halves beside it, over the shared array of tail, sink and bias
fingers.

![Layout of tubscf_sc](doc/network_layout.png)

The network layout, from the same two scripts. The middle band is the MIM array, 65 columns by 11 rows of
4 um by 4 um units inside a ring of dummies, each column under one metal4 top-plate track (violet) with a
VSS metal4 shield between columns. Above and below it run the metal3 collector channels (cyan), with
INN1's and INN2's metal4 lines in them. The two switch rows stand at the array's left end, amplifier 1's
above and amplifier 2's below, with their metal2 phase lines (magenta) on the far side, and the metal3
lines at the left edge join the two rows' phase lines and VDD. VIN, VCM, OUT1 and VSS enter on the left
and OUT2 on the right.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice (with
its d_cosim code model and Icarus's libvvp), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. Python 3 with numpy, scipy, matplotlib and pytest runs the measurement
scripts, the model's characterisation and their tests.

```
make filter    # the whole filter at typical: prints its gains and writes doc/filter_samples.png
make test      # the tests of the measurement and characterisation scripts (pytest)
```

`make network` prints both modes' coefficients from the network's counts. `make layout` builds the core's
and the network's GDS from their scripts into `build/layout`, and `make merged` then extracts each with
`signoff extract` and writes the extraction again with each transistor's parallel fingers as one instance
(`layout/merge_fingers.py`, into `build/layout/BLOCK_merged.spice`), which the whole filter simulates.
`make wiring` prints the wiring capacitance
that the network's extraction gives INN1, INN2, OUT1 and OUT2, and `make rtl` compiles the
sequencer for ngspice's d_cosim into `build/rtl`. Every target that simulates builds what it needs first.
`make bench BENCH=amp_loop CORNER=slow_cold` runs one bench at one corner, `make signoff` runs
`signoff run` on every configuration in `signoff/`, and `make crossings` runs each block's shortest bench
at the five crossings of the design notes. `make datasheet` writes the datasheet's electrical table, fault
table and frequency response from the last `make signoff`. CI (`.ci/run`) runs `make test`, `make merged`,
`make rtl` and then `signoff run` on each configuration. `python3 layout/sc_placement.py
layout/tubscf_sc_columns.tcl` writes the network's column table again, which only a change of the counts
needs.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, one ground |
| IBIAS | input | 10 uA sourced into the bias diode |
| VCM | input | 0.9 V reference, from a source of up to 200 Ohm |
| CLK | input | 5 MHz, 50 % duty; p1 while CLK is high |
| VIN | input | signal around VCM, up to 0.8 Vpp, from a source of up to 1 kOhm |
| VOUT | output | amplifier 2 output, held from the end of p2 until p1 begins; at most 2 pF of load |
| VALID | output | strobe, 1.8 V logic; falls 11.9 to 20.8 ns after p2 at the three corners, while VOUT is held and at least 7.3 ns before it moves, and the ADC samples VOUT there |
| ATEST | inout | test bus to a pad; 1.5 to 2.5 kOhm from the selected amplifier |
| HOLD, FB1, FB2, SEL1, SEL2 | input | test-mode controls, 1.8 V logic, active high |
| FSEL | input | corner select, 1.8 V logic: low 500 kHz, high 250 kHz; taken at p2d's falling edge, so in HOLD a change acts at the first p2d edge after HOLD falls |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block; `tubscf.spice` is the top |
| `layout/` | the Magic scripts of the core and the network, their shared drawing helpers, the network's column table and the script that writes it, the script that merges an extraction's parallel fingers, and the script that draws a layout's picture |
| `rtl/` | the test-mode sequencer, SystemVerilog |
| `model/` | the real-number model of the filter, the `model` bench that fits and runs it (one module for each block it measures), and the `model_offset` bench |
| `benches/` | ngspice decks, one a bench, and the sequencer's Icarus benches |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `measure/` | output sampling, coherent DFT and harmonics, power, recovery, mode change, the noise estimate, the network's counts, the extracted wiring and the datasheet tables, in Python |
| `signoff/` | the three configurations, the locked limits and the open items |
| `crossings/` | the configuration of the passive crossing corners, kept out of CI |
| `tests/` | pytest tests of `measure/`, `model/` and the layout scripts, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |

## Benches and CPU

Measured in `.ci/run` on a clean clone of commit 6b69a27, alone on a machine with 8 cores: 14 min 31 s of wall
time and 69.1 CPU-minutes in all (user and system time of every process), so a 2-core machine needs
about 35 minutes. Magic's extraction of the core holds 317 transistor fingers (dummies included) against
15 transistors in its schematic, and that of the network 142 fingers, 871 MIM units and 602 wiring
capacitors against 96 transistors and 15 capacitors. Loading the devices took three quarters of a
whole-macro transient, so the whole filter simulates each extraction with the parallel fingers of each
transistor merged into one instance (`make merged`, 18 and 96 instances), which took the time of
`filter` and `test_mode` down 2.3 times with the same figures (design notes; the CI before it took 199.6
CPU-minutes and 36 min 57 s). Every whole-macro transient runs with KLU, which took 12 % less time than
the default solver for the same samples to 3 uV. Every such deck except `filter` gives `.tran` a maximum
step, because the print step alone caps every step at 0.5 or 1 ns, and `test_mode` and `mode_change`,
whose figures are settled levels, run at reltol 1e-3 (design notes). Every deck starts with the phase
lines and the FSEL register set by `.ic`, so no operating point needs ngspice's transient fallback. The
times a run below are wall times of single-threaded runs, eight at a time, from the run folders (the
ngspice or command log's start and end). The rows of `signoff/tubscf.toml` took 531 s of the wall time and
its planted faults 276 s. `signoff run signoff/tubscf_core.toml` and `signoff run signoff/tubscf_sc.toml`
take under half a minute each, most of it DRC, LVS and the faults.

| Bench | Runs | Time a run (s) | What it prints |
|---|---|---|---|
| filter | 3 | 120 to 126 | gain_100k_db, gain_500k_db, gain_2m_db, gain_2m_error_db, power_mw |
| filter_fsel | 3 | 95 to 99 | gain_125k_db, gain_250k_db, gain_1m_db, passband_125k_fsel, stopband_1m_fsel, power_mw |
| filter_fullscale | 3 | 165 to 173 | gain_db, thd_db, hd2_db, hd3_db, residue_db, v1_swing_ratio |
| filter_fullscale_fsel | 1 | 178 | as filter_fullscale, FSEL high |
| filter_fullscale_500k, filter_fullscale_250k_fsel | 1, 1 | 56, 70 | gain_db, v1_swing_ratio |
| recovery | 3 | 110 to 117 | recovery_cycles and output_offset_mv, each way round |
| offset_fsel | 3 | 35 to 38 | output_offset_mv with FSEL high |
| mode_change | 3 | 57 to 60 | mode_change_cycles and mode_step_mv, each way |
| model | 3 | 146 to 148 | gain_500k_error_db, gain_250k_error_db, gain_50k_fsel_db, thd_db, thd_fsel_db, the model's and the transistors' gains, the offset gains, the fitted parameters |
| test_mode | 60 | 9 to 14 | atest_error_mv, offset_mv and reading_delay_us for each amplifier, the sequencer's HOLD and SEL times |
| sequencer_flow | 1 | 78 | setup_slack_ns, hold_slack_ns, route, antenna, slew, capacitance and fanout violations |
| amp_loop | 3 | 21 to 26 | phase_margin_deg, out_offset_mv, retimed_fsel and mode_gate_error_mv for twelve loops |
| clkgen | 3 | 49 to 51 | gaps, order and strobe margins, hold, windows, runt and unpaired pulses, hold_ok, the mode lines' margins, skew and HOLD check |
| noise | 3 | 3 | output_uvrms, output_fsel_uvrms, retimed_fsel, mode_gate_error_mv |
| model_offset | 20 | under 1 | each amplifier's offset, output_offset_mv, output_offset_fsel_mv |
| sequencer_bench, sequencer_reset | 1, 1 | under 2 | failures; unknown_outputs |
| amp_mismatch | 100 | under 1 | dc_gain_db, saturation_margin_mv |
| amp, switch, testmux | 1, 3, 3 | under 1 | dc_gain_db; ron_ohm, leak_pa, the mode switches' RC and junction; atest_path_ohm, drop_uv |

The planted faults rerun their rows: `half_compensation` rebuilds the layouts and their merged
extractions and runs amp_loop at three corners, `wrong_phase_branch` does the same and runs the model
bench at three corners, `mode_line_polarity` the noise bench at three corners, and `parity_unchecked` the
sequencer bench once; in `signoff/tubscf_core.toml`, `pair_finger` rebuilds the core's layout, which LVS
refuses, and in `signoff/tubscf_sc.toml`, `c3_plates_below` rebuilds the layout and runs `sc_ratio` at
three corners. `make crossings` runs each block's shortest bench and the FSEL-high filter and offset
benches at five crossings outside CI (45 runs; 12 minutes with `JOBS=8`); it exits non-zero on the misses
listed below.

## Open items

`signoff/pending` lists every row and part that is not met, and CI prints it. Every row of the
specification is built, and every binding row is met at the three corners on the drawn core and network;
at ff, 1.62 V, 85 C `phase_margin` fails (54.7 degrees against 55, below). The run above ends in SIGNOFF
PASS for `signoff/tubscf.toml`, `signoff/tubscf_core.toml` and `signoff/tubscf_sc.toml`, with all six
planted faults caught.

- The noise estimates miss their stretch rows (393 uVrms at typical with FSEL low, 447 with FSEL
  high, against 300).
- The untrimmed output offset over mismatch spans -27.5 to 22.6 mV (mean and 3 sigma, 20 samples at
  typical, carried through the model from the extracted core's offsets) against 5 mV, and -27.6 to
  27.1 mV in the transistor benches on the drawn network with the switches' charge injection (20 samples
  outside CI). The system removes it by calibration.
- CB's mode array has an RC of 12.2 ns at slow_cold against 2 ns, because faster switches cost amplifier 2
  its phase margin with FSEL high. That margin is 55.2 degrees at fast_hot on the drawn network, 0.2 above
  the row.
- `make crossings` on the drawn network finds, outside CI: the stopband at 2.84 dB at ss, 1.62 V, 85 C,
  where the amplifiers settle short in the p1 window; the output offset at 5.33 mV (FSEL low) and 9.10 mV
  (FSEL high) at ff, 1.62 V, 85 C; the phase margin at 54.7 degrees there (amplifier 2 in p1, FSEL high);
  the strobe hold at 8.74 ns at ff, 1.98 V, -40 C against 9; the signal switch leaking 217 pA at the fast
  process, 85 C and 1.62 V against the project's 100 pA; and at ff, 1.98 V, -40 C operating points of
  `amp_loop` that only ngspice's transient fallback reaches. The attempts so far are in the design notes.
- The sequencer's flow has no Liberty above 1.95 V, so its timing at 1.98 V is not run.

## References

- Design of a single-ended differential amplifier (a graduate course report, 2011, in Persian): slew balance
  (section 1.4, whose printed result inverts the ratio; the balance used here is I6 = I_tail (1 + CL/Cc)),
  the mirror ratio that removes systematic offset (section 1.5), and the nulling resistor that places the
  zero at 1.2 times the unity-gain frequency (section 1.6).
