# tubscf

tubscf is a switched-capacitor Butterworth low-pass hard macro in SKY130 at 1.8 V. Its -3 dB point is
500 kHz at a 5 MHz clock, and it serves as the anti-alias stage ahead of the ADC of a sensor readout. Two
stray-insensitive integrators, each on a slew-balanced two-stage Miller amplifier, form a Fleischer-Laker
biquad damped around amplifier 1. A test mode holds the clocks, closes one amplifier in unity feedback and
routes its output to ATEST, so that a production tester can read each amplifier's offset.

```
            CLK ──► tubscf_clkgen ──► p1 p1d p2 p2d and complements ───────────┐
           HOLD ──►   (HOLD forces every phase low)   └──► VALID (after the hold) │
                                                                               ▼
  VIN ──► ┌───────────────────────────── tubscf_sc ───────────────────────────────┐
          │ input and loop caps ─► [INN1 ◄ amp 1 ► OUT1] ─► coupling cap ─►       │
          │ damping cap around amp 1   [INN2 ◄ amp 2 ► OUT2] ─────────────────────┼──► VOUT
          │ integrating caps CA (26 units) and CB (104 units)                     │
          └────────────────────────────────────────────────────────────────────────┘
                 ▲ amp 1, amp 2 and the bias mirror form tubscf_core       ▲ IBIAS, VCM
  FB1 FB2 SEL1 SEL2 ──► tubscf_testmux: unity-feedback switches, mux, series res_high_po ──► ATEST
```

The network realises H(z) = 0.067455 (z + 1)^2 / (z^2 - 1.142980 z + 0.412802), inverting, from integer
counts of one 4 um by 4 um cap_mim_m3_1 unit (34.4 fF at typical), 10.9 pF in all.

p2 is the output phase. At p2's falling edge the top plates open, so every input branch holds VIN of that
instant and VOUT stops following VIN through the direct branch. Amplifier 2 then settles on the held
charge for 11.6 ns at typical (9.6 to 16.9 ns over the corners) before VALID falls, and p2d opens the
switch on VOUT 1.7 to 2.6 ns after that. VOUT moves again during p1, so the ADC samples VOUT at VALID's
falling edge.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the electrical table with every row over the
corners, the frequency response, the test-mode word and timing, and the planted faults. Every figure below
comes from `signoff run signoff/tubscf.toml` in `.ci/run` on a clean clone. The core (both amplifiers and
the bias mirror) is drawn, and these runs simulate its extraction (capacitance only); the network, the
clock generator and the test multiplexer are schematics. The yield rows are held on the schematic, as the
specification asks, so that bench places the core's schematic itself. The model rows come from the
real-number model, with its parameters fitted to block simulations of the extracted core at each corner.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_500k (dB) | -3.5 to -2.5 | -3.023 | -3.042 | -3.037 |
| gain_100k (dB) | -0.2 to 0.2 | -0.027 | -0.037 | -0.034 |
| function_typical, function_corners, 0.8 Vpp at 100 kHz (dB) | -0.2 to 0.2 | -0.030 | -0.034 | -0.034 |
| power (mW) | at most 3, at typical | 0.93 | | |
| amp_dc_gain (dB) | at least 60, at slow_cold | | 65.3 | |
| phase_margin, least of six loops (deg) | at least 55 | 79.1 | 86.8 | 68.8 |
| yield_gain, 100 samples at slow_cold, schematic (dB) | at least 55 | | 65.23 to 65.41 | |
| yield_saturation, 100 samples at slow_cold, schematic (mV) | at least 0 | | 134 to 146 | |
| test_mode, 20 samples a corner, both amplifiers (mV) | at most 0.5 | 0.18 | 0.21 | 0.15 |
| noise, estimated from .noise (uVrms, stretch) | at most 300 | 409 | 375 | 460 |
| stopband_2m, against the reference's -39.06 dB (dB, project row) | at most 1 | 0.53 | 0.31 | 0.36 |
| recovery_cycles, from opposite rails (project row) | at most 25 | 17 | 17 | 17 |
| strobe_hold (ns, project row) | at least 9, at fast_hot | | | 9.58 |
| model_agreement, model against transistors at 500 kHz (dB) | at most 0.3 | 0.015 | 0.0005 | 0.004 |
| thd, 0.8 Vpp at 100 kHz, from the model (dB, stretch) | at most -60 | -103.7 | -93.0 | -101.2 |
| sequencer_bench, failed checks of 227 cases | 0 | 0 | | |
| sequencer_reset, outputs unknown after reset | 0 | 0 | | |
| sequencer_setup, sequencer_hold, routed, slow and fast Liberty (ns) | at least 0 | 37.08, 0.138 | | |
| sequencer_routing, sequencer_antenna (violations) | 0 | 0, 0 | | |

Gains are read on the output samples at VALID's falling edge, against the source ahead of the 1 kOhm input
resistance. Rows held at one corner by the specification are run there only. The noise of a clocked circuit
cannot be simulated in ngspice, so the noise figure is an estimate: the integrated `.noise` of the network
frozen in each phase and the sampled kT/C charges, carried to the output through the network's difference
equations (`measure/noise.py`). It misses the stretch row. The THD figure comes from a long coherent
record of the model, which has the amplifier's curve and slewing but no switch nonlinearity, so it is
optimistic. The sequencer rows run once, without an ngspice corner: its flow times its own slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate. The PDK has no
standard-cell Liberty above 1.95 V, 30 mV short of the macro's 1.98 V.

In `test_mode` the sequencer's RTL runs inside ngspice through d_cosim with Icarus, and its outputs reach
the macro through kit buffer cells. Each run starts from reset, shifts the word for amplifier 1 at TCK
20 MHz, reads ATEST 0.45 us after SEL1, then shifts the word for amplifier 2, so that the sequencer leaves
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
| VCM | input | 0.9 V reference |
| CLK | input | 5 MHz, 50 % duty; p1 while CLK is high |
| VIN | input | signal around VCM, up to 0.8 Vpp |
| VOUT | output | amplifier 2 output, held from the end of p2 until p1 begins |
| VALID | output | strobe, 1.8 V logic; falls at least 9.6 ns after p2, while VOUT is held, and the ADC samples VOUT there |
| ATEST | inout | test bus to a pad; 1.5 to 2.5 kOhm from the selected amplifier |
| HOLD, FB1, FB2, SEL1, SEL2 | input | test-mode controls, 1.8 V logic, active high |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block; `tubscf.spice` is the top |
| `layout/` | the Magic script of the core and the script that draws its picture |
| `rtl/` | the test-mode sequencer, SystemVerilog |
| `model/` | the real-number model of the filter and the `model` bench that fits and runs it |
| `benches/` | ngspice decks, one a bench, and the sequencer's Icarus benches |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `measure/` | output sampling, coherent DFT, power, recovery, the noise estimate and the datasheet tables, in Python |
| `signoff/` | the two configurations, the locked limits and the open items |
| `crossings/` | the configuration of the passive crossing corners, kept out of CI |
| `tests/` | pytest tests of `measure/` and `model/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |

## Benches and CPU

Measured in `.ci/run` on a clean clone with 8 cores: 27 min 46 s of wall time and 157 CPU-minutes in all, so a
2-core machine needs about 80 minutes. The extracted core holds 317 transistors (one for each finger,
dummies included) against 15 in its schematic, so every transient of the whole macro takes about 3.5 times
as long as it did on the schematic core. The filter and recovery runs exceed the 5 minutes that the plan
allows one run. The times a run below are wall times of single-threaded runs on the loaded machine. The
planted faults took 393 s of the wall time.

| Bench | Runs | Time a run (s) | What it prints |
|---|---|---|---|
| filter | 3 | 318 to 338 | gain_100k_db, gain_500k_db, gain_2m_db, gain_2m_error_db, power_mw |
| filter_fullscale | 3 | 318 to 329 | gain_db, v1_swing_ratio |
| recovery | 3 | 294 to 326 | recovery_cycles and output_offset_mv, each way round |
| model | 3 | 228 to 235 | gain_500k_error_db, thd_db, the model's and the transistors' gain, the fitted parameters |
| test_mode | 60 | 68 to 106 | atest_error_mv and offset_mv for each amplifier, the sequencer's HOLD and SEL times |
| sequencer_flow | 1 | 81 | setup_slack_ns, hold_slack_ns, route_violations, antenna_violations |
| amp_loop | 3 | 15 to 95 | phase_margin_deg and out_offset_mv for six loops |
| clkgen | 3 | 27 to 31 | nonoverlap_ns, order_margin_ns, strobe_hold_ns, strobe_margin_ns, hold_ok |
| noise | 3 | 5 to 6 | output_uvrms |
| sequencer_bench, sequencer_reset | 1, 1 | under 2 | failures; unknown_outputs |
| amp_mismatch | 100 | 0.2 to 0.3 | dc_gain_db, saturation_margin_mv |
| amp, switch, testmux | 1, 3, 3 | under 2 | dc_gain_db; ron_ohm, leak_pa; atest_path_ohm, drop_uv |

The planted faults rerun their rows: `half_compensation` runs amp_loop at three corners,
`wrong_phase_branch` the model bench at three corners, and `parity_unchecked` the sequencer bench once.
One of the sixty test_mode runs (slow_cold, sample 8) reached its operating point only through ngspice's
transient fallback, which signoff notes. Its ATEST errors (0.213 and 0.214 mV) are in line with the other
samples at that corner.

## Open items

`signoff/pending` lists every row and part that is not met, and CI prints it. Every row of the
specification is built and every binding row is met, and the run above ends in SIGNOFF PASS for both
`signoff/tubscf.toml` and `signoff/tubscf_core.toml`, with all four planted faults caught. The noise estimate misses its stretch row (409 uVrms
at typical against 300). Outside CI, the crossing runs found the signal switch leaking 217 pA at the fast
process, 85 C and 1.62 V, against the project's 100 pA.

## References

- Design of a single-ended differential amplifier (a graduate course report, 2011, in Persian): slew balance
  (section 1.4, whose printed result inverts the ratio; the balance used here is I6 = I_tail (1 + CL/Cc)),
  the mirror ratio that removes systematic offset (section 1.5), and the nulling resistor that places the
  zero at 1.2 times the unity-gain frequency (section 1.6).
