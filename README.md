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
charge for 11.5 ns at typical (7.1 to 18.2 ns over the operating conditions) before VALID falls, and p2d
opens the switch on VOUT 8.9 ns after that at typical and at least 5.4 ns after it anywhere. VOUT moves
again during p1, so the ADC samples VOUT at VALID's falling edge. The top-plate switches, which sit at VCM,
are sized so that the channel charge they leave on the two virtual grounds cancels at VOUT.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the electrical table with every row over the
corners, the frequency response, the test-mode word and timing, and the planted faults. Every figure below
comes from `signoff run signoff/tubscf.toml` in `.ci/run` on a clean clone of commit 7273658. The core (both amplifiers and
the bias mirror) is drawn, and these runs simulate its extraction (capacitance only); the network, the
clock generator and the test multiplexer are schematics. The yield rows are held on the schematic, as the
specification asks, so that bench places the core's schematic itself. The model rows come from the
real-number model, with its parameters fitted to block simulations of the extracted core, the switch and the
filter at each corner. Every whole-macro bench feeds VIN through 1 kOhm and VCM through 200 Ohm, and loads
VOUT with 2 pF.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_500k (dB) | -3.5 to -2.5 | -3.033 | -3.015 | -3.040 |
| gain_100k (dB) | -0.2 to 0.2 | -0.025 | -0.028 | -0.034 |
| function_typical, function_corners, 0.8 Vpp at 100 kHz (dB) | -0.2 to 0.2 | -0.030 | -0.023 | -0.033 |
| function_500k, 0.8 Vpp at 500 kHz (dB, project row) | -3.5 to -2.5, at slow_cold | | -3.038 | |
| power (mW) | at most 3, at typical | 0.93 | | |
| amp_dc_gain (dB) | at least 60, at slow_cold | | 65.3 | |
| phase_margin, least of six loops (deg) | at least 55 | 78.2 | 87.7 | 68.6 |
| yield_gain, 100 samples at slow_cold, schematic (dB) | at least 55 | | 65.23 to 65.41 | |
| yield_saturation, 100 samples at slow_cold, schematic (mV) | at least 0 | | 134 to 146 | |
| test_mode, 20 samples a corner, both amplifiers (mV) | at most 0.5 | 0.18 | 0.22 | 0.15 |
| noise, estimated from .noise (uVrms, stretch) | at most 300 | 413 | 385 | 462 |
| thd_transistors, 0.8 Vpp at 100 kHz, output samples (dB, project row) | at most -60 | -72.4 | -67.9 | -86.8 |
| thd, the same tone in the model (dB, stretch) | at most -60 | -81.0 | -70.8 | -89.4 |
| output_offset, VOUT - VCM with VIN at VCM (mV, project row) | -5 to 5 | 0.73 | -0.81 | 1.78 |
| stopband_2m, against the reference's -39.06 dB (dB, project row) | at most 1 | 0.48 | 0.15 | 0.40 |
| recovery_cycles, from opposite rails (project row) | at most 25 | 17 | 16 | 17 |
| strobe_hold (ns, project row) | at least 9, at fast_hot | | | 9.54 |
| strobe_order, VALID falling to p2d opening (ns, project row) | at least 5 | 8.89 | 12.98 | 7.24 |
| clock_runts, clock_pairs, HOLD at 0.2 and 1 ns from each CLK edge (project rows) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_agreement, model against transistors at 500 kHz (dB) | at most 0.3 | 0.006 | 0.028 | 0.002 |
| sequencer_bench, failed checks of 227 cases | 0 | 0 | | |
| sequencer_reset, outputs unknown after reset | 0 | 0 | | |
| sequencer_setup, sequencer_hold, routed, slow and fast Liberty (ns) | at least 0 | 35.22, 0.115 | | |
| sequencer_routing, sequencer_antenna (violations) | 0 | 0, 0 | | |
| sequencer_slew, sequencer_capacitance, sequencer_fanout (violations, project rows) | 0 | 0, 0, 0 | | |

Gains are read on the output samples at VALID's falling edge, against the source ahead of the 1 kOhm input
resistance. Rows held at one corner by the specification are run there only. The noise of a clocked circuit
cannot be simulated in ngspice, so the noise figure is an estimate: the integrated `.noise` of the network
frozen in each phase and the sampled kT/C charges, carried to the output through the network's difference
equations (`measure/noise.py`). It misses the stretch row, and for a full-scale sine (0.8 Vpp) it means an
SNR of 56.7 dB at typical and 55.7 dB at fast_hot. `thd_transistors` is read from the transistor
samples of `filter_fullscale` (50 samples, one period, harmonics 2 to 25 with their aliases). The
specification's THD row comes from a long coherent record of the model. The model carries the amplifier's
DC curve, settling and slew, and the switches' on-resistance against signal level from a block sweep at
each corner. It lies within 3 dB of the transistors at slow_cold and fast_hot but reads 8.6 dB low at
typical, where part of the second and third harmonics comes from charge injection through the
level-dependent switch, which the model does not carry (design notes). The model's THD is therefore not a
design figure at typical. The model takes its phase and strobe timing from the same transistor run that
supplies the gain it is compared with. `sequencer_bench` runs the model on illustrative values: zero
offsets and amplifier 2's curve taken as amplifier 1's. The sequencer rows run once, without an ngspice corner: its flow times its own slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate. The PDK has no
standard-cell Liberty above 1.95 V, 30 mV short of the macro's 1.98 V.

In `test_mode` the sequencer's RTL runs inside ngspice through d_cosim with Icarus, and its outputs reach
the macro through kit buffer cells. Each run starts from reset, shifts the word for amplifier 1 at TCK
20 MHz, reads ATEST until 0.50 us after SEL1, then shifts the word for amplifier 2, so that the sequencer leaves
through filter mode and enters again.

`signoff run signoff/tubscf_core.toml` judges the drawn core alone: zero DRC errors in KLayout's deck and
Magic's rules, an LVS match, 18,916 um2, and its open-loop gain on the extraction (65.3 dB at slow_cold).
Its planted layout fault, one finger of each input pair drawn on the other gate, fails LVS.

![Output samples of the filter at typical](doc/filter_samples.png)

The plot is from `make filter` (extracted core, typical): three 50 mV tones at 100 kHz, 500 kHz and 2 MHz.

![Layout of tubscf_core](doc/core_layout.png)

The core layout, from `make layout` and `layout/plot_layout.py`: the two amplifiers on top, each with its
input pair and Rc in a p-tap ring and its Cc halves beside it, over the shared array of tail, sink and bias
fingers.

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

`make layout` builds the core's GDS from its script into `build/layout`, and `make rtl` compiles the
sequencer for ngspice's d_cosim into `build/rtl`. Every target that simulates builds what it needs first.
`make bench BENCH=amp_loop CORNER=slow_cold` runs one bench at one corner, `make signoff` runs
`signoff run` on every configuration in `signoff/`, and `make crossings` runs each block's shortest bench
at the five crossings of the design notes. `make datasheet` writes the datasheet's electrical table, fault
table and frequency response from the last `make signoff`. CI (`.ci/run`) runs `make test`, `make layout`,
`make rtl` and then `signoff run` on each configuration.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, one ground |
| IBIAS | input | 10 uA sourced into the bias diode |
| VCM | input | 0.9 V reference, from a source of up to 200 Ohm |
| CLK | input | 5 MHz, 50 % duty; p1 while CLK is high |
| VIN | input | signal around VCM, up to 0.8 Vpp, from a source of up to 1 kOhm |
| VOUT | output | amplifier 2 output, held from the end of p2 until p1 begins; at most 2 pF of load |
| VALID | output | strobe, 1.8 V logic; falls 7.1 to 18.2 ns after p2, while VOUT is held and at least 5.4 ns before it moves, and the ADC samples VOUT there |
| ATEST | inout | test bus to a pad; 1.5 to 2.5 kOhm from the selected amplifier |
| HOLD, FB1, FB2, SEL1, SEL2 | input | test-mode controls, 1.8 V logic, active high |
| FSEL | input | corner select, 1.8 V logic: low 500 kHz, high 250 kHz; taken at p2d's falling edge, so in HOLD a change acts at the first p2d edge after HOLD falls |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block; `tubscf.spice` is the top |
| `layout/` | the Magic script of the core and the script that draws its picture |
| `rtl/` | the test-mode sequencer, SystemVerilog |
| `model/` | the real-number model of the filter, the `model` bench that fits and runs it (one module for each block it measures), and the `model_offset` bench |
| `benches/` | ngspice decks, one a bench, and the sequencer's Icarus benches |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `measure/` | output sampling, coherent DFT and harmonics, power, recovery, mode change, the noise estimate, the network's counts and the datasheet tables, in Python |
| `signoff/` | the two configurations, the locked limits and the open items |
| `crossings/` | the configuration of the passive crossing corners, kept out of CI |
| `tests/` | pytest tests of `measure/` and `model/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |

## Benches and CPU

Measured in `.ci/run` on a clean clone of commit 7273658 with 8 cores: 16 min 47 s of wall time and
84.5 CPU-minutes in all (user and system time of every process), so a 2-core machine needs about 45
minutes. The extracted core holds 317 transistors (one for each finger, dummies included) against 15 in its
schematic, so every transient of the whole macro takes about 3.5 times as long as it does on the schematic
core. Every whole-macro deck except `filter` gives `.tran` a maximum step, because the print step alone caps
every step at 0.5 or 1 ns, and `test_mode` runs at reltol 1e-3. Each of these was compared with the deck
before it at typical, and no figure moved by more than 0.004 mV or 0.0001 dB; the filter bench keeps its
step because its stopband figure moved by 0.015 dB (design notes). The times a run below are wall times of
single-threaded runs on the loaded machine, from the run folders. The planted faults took 314 s of the wall
time.

| Bench | Runs | Time a run (s) | What it prints |
|---|---|---|---|
| filter | 3 | 276 to 288 | gain_100k_db, gain_500k_db, gain_2m_db, gain_2m_error_db, power_mw |
| filter_fullscale | 3 | 217 to 230 | gain_db, thd_db, v1_swing_ratio |
| filter_fullscale_500k | 1 | 129 | gain_db, v1_swing_ratio |
| recovery | 3 | 214 to 250 | recovery_cycles and output_offset_mv, each way round |
| model | 3 | 157 to 164 | gain_500k_error_db, thd_db, the model's and the transistors' gain, the fitted parameters |
| test_mode | 60 | 20 to 32 | atest_error_mv, offset_mv and reading_delay_us for each amplifier, the sequencer's HOLD and SEL times |
| sequencer_flow | 1 | 73 | setup_slack_ns, hold_slack_ns, route, antenna, slew, capacitance and fanout violations |
| amp_loop | 3 | 13 to 40 | phase_margin_deg and out_offset_mv for six loops |
| clkgen | 3 | 28 to 30 | gaps, order and strobe margins, hold, windows, runt and unpaired pulses, hold_ok |
| noise | 3 | 4 to 11 | output_uvrms |
| sequencer_bench, sequencer_reset | 1, 1 | under 2 | failures; unknown_outputs |
| amp_mismatch | 100 | 0.2 to 0.3 | dc_gain_db, saturation_margin_mv |
| amp, switch, testmux | 1, 3, 3 | under 2 | dc_gain_db; ron_ohm, leak_pa; atest_path_ohm, drop_uv |

The planted faults rerun their rows: `half_compensation` runs amp_loop at three corners,
`wrong_phase_branch` the model bench at three corners, and `parity_unchecked` the sequencer bench once.
In five of the sixty test_mode runs (slow_cold, samples 3, 10, 11, 16 and 18) and in both recovery runs at
slow_cold, the operating point converged only through ngspice's transient fallback, which signoff notes.
Their figures lie with the other samples at that corner (ATEST errors 0.208 to 0.215 mV at slow_cold, and
the recovery runs settle to the same offset from either rail). `make crossings` runs each block's shortest
bench at five crossings outside CI (35 runs, about 15 minutes on 4 workers); it exits non-zero on the two
misses listed below.

## Open items

`signoff/pending` lists every row and part that is not met, and CI prints it. Every row of the
specification is built and every binding row is met, and the run above ends in SIGNOFF PASS for both
`signoff/tubscf.toml` and `signoff/tubscf_core.toml`, with all four planted faults caught.

- The noise estimate misses its stretch row (413 uVrms at typical against 300). One attempt with Cc and
  the currents doubled reached 381 to 410 uVrms on the schematic at up to 1.48 mW and was not taken.
- Outside CI, the crossing runs find the signal switch leaking 217 pA at the fast process, 85 C and 1.62 V,
  against the project's 100 pA, and the strobe hold at 7.10 ns at ff, 1.98 V, -40 C, against the 9 ns
  that `strobe_hold` holds at fast_hot.
- The sequencer's flow has no Liberty above 1.95 V, so its timing at 1.98 V is not run.

## References

- Design of a single-ended differential amplifier (a graduate course report, 2011, in Persian): slew balance
  (section 1.4, whose printed result inverts the ratio; the balance used here is I6 = I_tail (1 + CL/Cc)),
  the mirror ratio that removes systematic offset (section 1.5), and the nulling resistor that places the
  zero at 1.2 times the unity-gain frequency (section 1.6).
