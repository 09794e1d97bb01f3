# tubscf

tubscf is a switched-capacitor Butterworth low-pass hard macro in SKY130 at 1.8 V. Its -3 dB point is
500 kHz at a 5 MHz clock, and it serves as the anti-alias stage ahead of the ADC of a sensor readout. Two
stray-insensitive integrators, each on a slew-balanced two-stage Miller amplifier, form a Fleischer-Laker
biquad damped around amplifier 1. A test mode holds the clocks, closes one amplifier in unity feedback and
routes its output to ATEST, so that a production tester can read each amplifier's offset.

```
            CLK ──► tubscf_clkgen ──► p1 p1d p2 p2d and complements ───────────┐
           HOLD ──►   (HOLD forces every phase low)      └──► VALID (p2)        │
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
counts of one 4 um by 4 um cap_mim_m3_1 unit (34.4 fF at typical), 10.9 pF in all. VOUT is valid at the
falling edge of VALID and moves during p1, so the ADC samples VOUT there.

## Results

Every figure below comes from `signoff run signoff/tubscf.toml` in `.ci/run` on a clean clone, on the
schematic. The core is not drawn yet, so the rows that the specification holds on the extracted core are
met on the schematic core only. The model, the sequencer and the layout are not built yet (see Open items).

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_500k (dB) | -3.5 to -2.5 | -3.010 | -3.025 | -3.022 |
| gain_100k (dB) | -0.2 to 0.2 | -0.029 | -0.040 | -0.035 |
| function_typical, function_corners, 0.8 Vpp at 100 kHz (dB) | -0.2 to 0.2 | -0.030 | -0.034 | -0.034 |
| power (mW) | at most 3, at typical | 0.93 | | |
| amp_dc_gain (dB) | at least 60, at slow_cold | | 65.3 | |
| phase_margin, least of six loops (deg) | at least 55 | 81.3 | 87.3 | 70.2 |
| yield_gain, 100 samples at slow_cold (dB) | at least 55 | | 65.23 to 65.41 | |
| yield_saturation, 100 samples at slow_cold (mV) | at least 0 | | 134 to 146 | |
| test_mode, 20 samples a corner, both amplifiers (mV) | at most 0.5 | 0.18 | 0.21 | 0.15 |
| noise, estimated from .noise (uVrms, stretch) | at most 300 | 437 | 418 | 490 |
| stopband_2m, against the reference's -39.06 dB (dB, project row, unmet) | at most 1 | 2.33 | 1.62 | 2.18 |

Gains are read on the output samples at VALID's falling edge, against the source ahead of the 1 kOhm input
resistance. Rows held at one corner by the specification are run there only. The noise of a clocked circuit cannot be simulated in ngspice, so the noise
figure is an estimate: the integrated `.noise` of the network frozen in each phase and the sampled kT/C
charges, carried to the output through the network's difference equations (`measure/noise.py`). It misses
the stretch row.

![Output samples of the filter at typical](doc/filter_samples.png)

The plot is from `make filter` (schematic, typical): three 50 mV tones at 100 kHz, 500 kHz and 2 MHz.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the
SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Python 3 with
numpy, scipy, matplotlib and pytest runs the measurement scripts and their tests.

```
make filter    # the whole filter at typical: prints its gains and writes doc/filter_samples.png
make test      # the tests of the measurement scripts (pytest)
```

`make bench BENCH=amp_loop CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs
`signoff run` on every configuration in `signoff/`. CI (`.ci/run`) runs `make test` and then `signoff run`
on each configuration.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, one ground |
| IBIAS | input | 10 uA sourced into the bias diode |
| VCM | input | 0.9 V reference |
| CLK | input | 5 MHz, 50 % duty; p1 while CLK is high |
| VIN | input | signal around VCM, up to 0.8 Vpp |
| VOUT | output | amplifier 2 output, valid at the falling edge of VALID |
| VALID | output | p2 through a buffer, 1.8 V logic |
| ATEST | inout | test bus to a pad; 1.5 to 2.5 kOhm from the selected amplifier |
| HOLD, FB1, FB2, SEL1, SEL2 | input | test-mode controls, 1.8 V logic, active high |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block; `tubscf.spice` is the top |
| `benches/` | ngspice decks, one a bench |
| `measure/` | output sampling, coherent DFT, power and the noise estimate, in Python |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | pytest tests of `measure/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes and plots |

## Benches and CPU

Measured in `.ci/run` on a clean clone with 8 cores: 5 min 4 s of wall time and 33.6 CPU-minutes in all, so a
2-core machine needs about 18 minutes.

| Bench | Runs | CPU a run (s) | What it prints |
|---|---|---|---|
| filter | 3 | 91 to 95 | gain_100k_db, gain_500k_db, gain_2m_db, gain_2m_error_db, power_mw |
| filter_fullscale | 3 | 92 to 97 | gain_db, v1_swing_ratio |
| test_mode | 60 | 18 to 25 | atest_error_mv and offset_mv for each amplifier |
| amp_mismatch | 100 | 0.2 to 0.4 | dc_gain_db, saturation_margin_mv |
| amp_loop | 3 | 9 to 20 | phase_margin_deg and out_offset_mv for six loops |
| clkgen | 3 | 34 to 40 | nonoverlap_ns, edge_ns, hold_ok |
| noise | 3 | 3 to 9 | output_uvrms |
| amp, switch, testmux | 1, 3, 3 | under 1 | dc_gain_db; ron_ohm, leak_pa; atest_path_ohm, drop_uv |

## Open items

`signoff/pending` lists every row and part that is not met or not built, and CI prints it. Not built yet:
the drawn and extracted core, the real-number model with its agreement row and THD, the test-mode sequencer
with its bench, reset test and flow, the planted faults that wait for those parts, and the datasheet. The
project row stopband_2m is unmet (2.33 dB against 1 dB), and the noise estimate misses its stretch row.

## References

- Design of a single-ended differential amplifier (a graduate course report, 2011, in Persian): slew balance
  (section 1.4, whose printed result inverts the ratio; the balance used here is I6 = I_tail (1 + CL/Cc)),
  the mirror ratio that removes systematic offset (section 1.5), and the nulling resistor that places the
  zero at 1.2 times the unity-gain frequency (section 1.6).
