Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
``signoff sim`` runs of the bench named in the entry, on the schematic, or from the whole ``signoff run``
of ``.ci/run`` where the entry says so.

Amplifier
---------

- **53 dB of DC gain in the first cut.** The lvt PMOS at L = 0.5 um has an Early voltage of only about
  2 V. The PMOS devices were moved to L = 1 um and the NMOS mirrors to L = 2 um, which gave 65.6 dB at
  typical (``amp``).
- **Second-stage sink at 205 uA against 192 uA.** With L = 1 um the sink at a 0.9 V drain ran away from the
  diode at 0.53 V. L = 2 um brought it to 199 uA, close to the slew-balanced value.
- **54 degrees in a stand-in loop at slow_cold.** In the cold gm1 rises 14 % and Rc 10 %, so the zero falls
  to 0.9 GBW, and a beta = 1 loop with 2 pF sat just above 0 dB up to the pole at the second-stage gate.
  The input pair was narrowed (GBW 38.6 to 35 MHz) and the second stage widened to 560 um, which gave
  57.8 degrees there. In the real loops of ``amp_loop`` the least margin at slow_cold is 87 degrees.
- **68 dB typical target missed.** The schematic gives 65.6 dB at typical and 65.3 dB at slow_cold, above
  the specification's 60 dB. Longer input or sink devices add 0.5 to 1 dB but cost 3 to 11 degrees in the
  stand-in loop above, so they were not taken.

Switches, clock generator and test multiplexer
----------------------------------------------

- **Switch of 4/8 um at 2.9 kOhm.** At slow_cold and 0.9 V the NMOS is held off by body effect and the PMOS
  carries the signal alone. 10/18 um gives 1.24 kOhm at 0.9 V and 1.33 kOhm at the worst point, 0.87 V
  (``switch``).
- **ATEST path spread of 1539 to 2453 Ohm.** A 20/36 um mux switch alone reached 0.6 kOhm at slow_cold. A
  24/72 um switch with a res_high_po of 1.41 by 6.8 um gives 1685 to 2352 Ohm over the three corners
  (``testmux``).
- **Bottom-plate delay over 2 ns.** The wire loads pushed the P1 to P1D delay to 2.02 ns at slow_cold.
  Delay stages of L = 1.1 um in place of 1.15 um give 1.89 ns.
- **Feedback switch leaking 97 pA.** The minimum-length lvt PMOS leaks at fast, 85 C and 1.62 V, onto an
  integrator's virtual ground. It was drawn at L = 0.7 um (0.51 pA). Its 11.8 kOhm at slow_cold does not
  matter, since it only closes the test-mode loop around CA.
- **A parameter named ln.** ngspice reads ``ln`` as its logarithm, so the gate lengths of tubscf_tgate are
  ``lnmos`` and ``lpmos``.

Benches
-------

- **No operating point in amp_loop at slow_cold.** With a 1 GOhm resistor from OUT to INN, gmin and source
  stepping both failed, and the transient fallback stopped at a different point in each of the two
  injections, so no 0 dB crossing was found. The bench now closes each loop at DC with a 1 TH choke and
  sets ``gmin=1e-10``. The noise bench does the same.
- **A false crossing at 3 Hz.** A 1 GH choke resonated with the network near 3.6 Hz, where the loop gain
  dipped through 0 dB. A 1 TH choke moves the resonance to about 0.1 Hz, and the sweep starts at 100 Hz.
- **Transient fallback at the start of the filter runs.** The integrators have no DC path, so the
  operating point was undefined in filter and test mode. The decks now set both virtual grounds to VCM
  with ``.ic`` for the operating point only.
- **Transient fallback in one test_mode sample of sixty.** The readings used ``par()`` expressions, for each
  of which ngspice adds a B source to the circuit, and with them the operating point failed at slow_cold
  in sample 20. The readings now measure plain node voltages and combine them afterwards.
- **The full-scale transient ran twice.** With ``.meas`` cards in the netlist and ``run`` in the control
  block, ngspice ran the analysis once for each, and the ratio measure failed on the second. The measures
  were moved into the control block.

Filter
------

- **Stopband about 2 dB above the reference at 2 MHz.** The direct input branch (7 units into amplifier 2,
  a toggle active in p2) makes VOUT follow VIN during p2, and amplifier 2 follows it with the lag of its
  closed loop, about 8 ns. The error is close to K3 times 2 pi f times that lag, 0.0067 of the input at
  2 MHz, at about 90 degrees to the ideal response. It is an error of the output sample only, since the
  charge held on CB is nearly exact, and it is 0.02 dB at 500 kHz. ``filter`` gives -36.7 dB at typical
  against -39.06 dB for the reference, so the project row ``stopband_2m`` (within 1 dB) is unmet at
  every corner and stands in ``signoff/pending``. A faster amplifier 2 in p2, or a direct branch that does
  not track VIN during the output phase, is the way to close it.
- **Noise estimate over the stretch row.** ``noise`` estimates 437 uVrms at typical, 418 at slow_cold and
  490 at fast_hot against 300 uVrms. Amplifier 1's frozen output noise in p1 (244 uV integrated from
  1 kHz to 1 GHz) is the largest part. It stands in ``signoff/pending`` as ``noise_estimate``.

Crossing results not yet closed
-------------------------------

The short benches of the switch, the clock generator and the test multiplexer were run once outside CI at
fast and cold (1.98 V, -40 C), slow and hot (1.62 V, 85 C) and fast and hot at 1.62 V. Two results are
outside the design values, and neither is a row yet.

- The P1 to P1D delay is 0.89 ns at fast and cold, below the 1 to 2 ns that was aimed for. The order of the
  edges still holds (the early phase group turns off first).
- The signal switch leaks 217 pA with 1.3 V across it at fast, 85 C and 1.62 V, about 22 uV on 1 pF over a
  100 ns phase.
