Design review
=============

The plan of sakmod was reviewed before design work against the specification, with cases worked by hand
at the worst corner. Each fault found is listed below with the failing case, its severity, the fix taken
into the design and the bench or test that shows it. R11 to R13 came from a second reading of the plan, and R14 to R19 from the review of the first
landing, R20 to R23 from the loop runs of this landing, R24 from a report on the model's noise.
Severity is *blocks* (a row cannot be met without the fix) or *risk* (a row can fail at some corner).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With phi2d delayed on both edges it overlapped the next phi1 by about 18 ns at slow, while the DAC
       pair short was closed, so VREFP drove VREFN through the switches every cycle (about 80 uW at 4 MHz)
       and the plates were released at a resistive divide.
     - blocks power_4mhz
     - phi2d rises about 20 ns after phi2 and falls with it; DAC drivers break before make.
     - ``clkgen`` bench prints ``phi2d_gap_ns``: 1.93 ns at fast, 2.60 ns at tt, 3.98 ns at slow; ``power``
       bench prints ``reference_current_ua``.
   * - R2
     - Cs1 transferred on phi2 and the DAC 20 ns later, so OTA1 first integrated the input alone and at
       +0.62 of full scale each output headed 0.45 V away from VCMO and clipped.
     - risk mean_code, SNDR
     - The Cs1 bottom-plate short closes on phi2d together with the DAC, so OTA1 steps only by x - y.
     - ``loop`` bench prints ``v1p_peak_mv`` and ``v1n_peak_mv`` (within 200 mV of VCMO): 334.7 to
       458.1 mV per side in the CI run of commit 29d8107, every corner and mode, over every time point
       after the release. Not met; listed in signoff/pending (v1-excursion).
   * - R3
     - Pointer and DOUT registers on the bench clock edge either changed the selection while phi2d still
       connected the DAC or sampled therm while the comparators resolved. One wrong code moves the sinc2
       mean by about 0.45% of full scale.
     - risk mean_code
     - Both registers clock on phi1 rising from the clock generator (LCLK), when the DAC is off and the SR
       latches hold therm.
     - ``loop`` bench prints ``dout_mismatch_cycles``, the cycles where DOUT differs from therm read in
       mid-phi2 (zero): 0 in all six runs of the CI run of commit 29d8107.
   * - R4
     - Comparator pairs at the 0.5 V tap common mode sat in weak inversion at slow, with a linear range of
       about 55 mV against a 171 mV outer tap difference, so the outer thresholds were lost. The summer
       common mode was not defined.
     - blocks mean_code at slow
     - Input pairs with at least 120 mV of overdrive at slow; summer top plates reset to the ladder centre
       tap.
     - ``comparator`` bench at the outer tap with the real ladder and summer common mode, 30 samples;
       ``thresholds`` bench sweeps all seven thresholds at slow.
   * - R5
     - An offset near the 40 mV limit is 0.7 of a quantizer step and nearly doubles the v1 swing.
     - risk SNDR
     - Offset designed for 15 mV at 3 sigma; summer caps 100, 200 and 100 fF.
     - ``comparator`` bench, 30 samples. The ``model`` bench prints the v1 peak per side at every corner
       and sample (139 to 192 mV at 4 MHz over 10 samples at each corner); OTA1's output range has no bench yet, so
       the peak is not held against it (listed in signoff/pending).
   * - R6
     - OTA1 thermal noise was missing from the budget. Referred to the input it exceeds the switch noise,
       so peak SNDR at fast drops to 78 to 79 dB.
     - risk SNDR
     - Cu = 150 fF (Cs1 = 1.05 pF) and 1.5 times the OTA1 current.
     - The ``model`` bench prints OTA1's white noise a sample referred to the input (int1_noise_*_uv,
       269 to 291 uV at slow, 353 to 382 uV at fast) beside sqrt(8kT/Cs1) (ktc_*_uv, 148 and 202 uV),
       both from the ``model`` bench with 10 samples at each corner in the CI run of commit 7738128.
   * - R7
     - Symmetric SR latches settle at mid-rail in power-down and bias seven logic inputs at their trip
       point, about 0.5 mA against the 2 uA limit.
     - blocks powerdown_current
     - Latch clocks park in precharge and PD forces every SR latch to a known state.
     - ``powerdown`` bench prints ``idd_ua`` and ``therm_rail_mv`` (50 mV or less) at every corner: 1.46 uA
       and 0.007 mV at fast, 0.04 uA at tt; the slow run fails its operating point, and the run from latch
       nodes at VDD/2 is not made yet (both listed in signoff/pending).
   * - R8
     - The switched-capacitor CMFB has no DC path, so .op leaves the CMFB gates set by leakage and the
       loop-gain probe reads a loop that is not there.
     - blocks the stability rows
     - The stability bench settles the clocked circuit in a transient and then holds its capacitor-only
       nodes at the settled values for .op and .ac. 1 Tohm ties lost the nodes to switch leakage, so the
       ties are 1 Tohm in the transient and 10 Mohm in .op and .ac, where their pole lies far below the
       loop's unity-gain frequency. The bench refuses to print a margin when the .op output common mode is
       more than 20 mV from the transient's, and the transient fallback of ngspice is switched off.
     - ``stability`` bench at every corner and both modes; with the ties removed it stops without a
       margin.
   * - R9
     - PD applied at time 0 gives Verilator no reset edge, so registers start at zero: a one-hot pointer
       selects nothing and a hold flag that resets to one lets the first phi1 come early.
     - risk function_typical, wake_time
     - Every register resets to zero and zero is the idle state (hold asserted, pointer 0); benches hold PD
       low for 20 ns after the supply ramp and then high for 2 us. The wake sequencer counts 7 clock
       edges at 1 MHz and 25 at 4 MHz, since the first edge can come at any time within a period.
     - ``dwa`` bench prints ``reset_unknowns`` from an Icarus reset test with therm unknown (0); ``wake``
       bench prints ``phi1_after_release_us`` (6 us or more) and ``reset_width_us``. A release during a
       high clock once made a runt edge that was counted (5.91 us at 4 MHz); the clock generator now
       passes CLK only from the next full high, and the reset is 6.16 us at tt, 4 MHz
       (doc/notes/wake-runt-edge.md).
   * - R10
     - The CI run did not fit: a loop run was about 18 minutes and faults on loop rows would rerun it at
       every corner.
     - blocks the CI target
     - Few edge events a period, default tolerances, only measured nodes saved; faults aimed at short
       benches.
     - Run-time table in the README, from a named run.
   * - R11
     - OTA1 flicker noise taken as white in the model spreads over the whole Nyquist band, so 63/64 of it
       leaves the SNDR figure while it really lies in the signal band.
     - risk SNDR
     - The model must take the .noise spectrum, add the in-band flicker part as low-frequency noise and
       fold only the white part; the noise budget gets a flicker term.
     - The model adds the flicker part as one random-phase tone on each in-band bin with the 1/f
       density of the .noise fit, referred to the input by the switched top plates' (Cs1 + DAC)/Cs1
       rather than the held phase's noise gain (doc/notes/model-flicker-referral.md). The ``model``
       bench prints it as int1_flicker_*_nv: 456 to 554 nV/sqrt(Hz) at 1 kHz at slow, 716 to 874 at
       fast.
   * - R12
     - The phase margin was only probed in phi2, where beta is about 0.3. In phi1 Cs1 and the DAC are off and
       beta is near 0.9, so the same OTA has a faster loop and less margin.
     - risk int1_pm_dm, int2_pm_dm
     - The stability bench probes both loops in phi1 and phi2 with the real loads and reports the lower
       margin of the two phases in each figure.
     - ``stability`` bench, per-phase figures printed beside the rows' figures.
   * - R13
     - No configuration of kind analog holds the extracted first integrator to its phase-margin rows, so
       layout capacitance on the mirror nodes could take the margin below 55 degrees unseen, and DRC and
       LVS of the drawn core were not gated.
     - risk int1_pm_dm, int1_pm_cm
     - A second configuration of kind analog for the drawn first integrator, with DRC, LVS and both int1
       phase-margin rows on the extracted netlist at every corner and both modes.
     - signoff/sakmod_int1.toml (kind analog): DRC and LVS of the four leaves and the joined
       sakmod_int1, and the ``stability`` bench on its flat extraction at every corner in both modes:
       int1_pm_dm 58.3 deg and int1_pm_cm 89.3 deg at worst in the CI run of commit 7738128
       (doc/layout.md). The whole-circuit benches of signoff/sakmod.toml simulate the same extraction.
   * - R14
     - Whole-circuit transients stop with "timestep too small" at a fixed instant of each deck, most often
       20 to 33 ns after a CLK fall where P2D rises and LAT falls; options only move the stop. PSP103
       through OSDI has no voltage limiting, so a long step onto a fast edge sends Newton iterates to
       hundreds of volts, and ngspice retries the shorter step from that failed iterate.
     - blocks function_typical, mean_code, power, wake_time
     - First the circuit: DAC plate switches behind static gates, a 26-device comparator, benches from
       the power-down operating point, kit buffers on the logic's inputs and outputs. Then the step:
       the loop and wake benches put a breakpoint every 2.5 ns from 2.5 ns before to 47.5 ns after each
       CLK fall and to 30 ns after each CLK rise, so no step onto an internal edge exceeds 1 ns, and
       every 0.5 ns through P2D and LAT and for 5 ns after each CLK fall, at xtrtol 7.
     - ``loop`` and ``wake`` benches at every corner and mode: all twelve runs reach their end in the CI
       run of commit 7738128; doc/notes/loop-stop.md holds the stopped decks, the diagnostic runs and the
       runs with the windows.
   * - R15
     - A loop run costs 14 to 18 s of CPU a clock at 4 MHz; 420 of the 865 MOS devices sit in the seven
       comparators and 123 in the clock generator.
     - blocks the CI time budget
     - Comparator of 26 devices (182 for the seven) with the offset row still met; clock generator of
       90 devices; only measured nodes saved; KLU, and xtrtol 7 within the 0.5 ns trains of R14.
     - README run-time table from the CI run. Over the 20 minute budget; listed in signoff/pending
       (loop-runtime) with doc/notes/loop-runtime.md. With the extracted first integrator a loop run
       took 4151 to 4434 s in the CI run of commit 7738128.
   * - R16
     - A power-down release while CLK is high makes a runt phi1 and LCLK edge that the wake sequencer
       counts, so the reset lasts 5.91 us at 4 MHz.
     - risk wake_time
     - CLK passes a gate latch that opens only while CLK is low.
     - ``wake`` bench releases PD a quarter period after a CLK rise, prints ``clk_high_at_release``
       and ``reset_width_us``: 6.44 us at 4 MHz and 7.76 us at 1 MHz with the integrator reset of R20,
       at every corner (CI run of commit 29d8107).
   * - R17
     - The power bench carries the logic as standard cells; from a supply ramp it stopped at 66 ns, from
       an operating point its 1 MHz run failed, so neither power row had a figure.
     - blocks power_4mhz, power_1mhz
     - The power bench runs the whole circuit with the standard-cell logic at reltol 1e-4 and trtol 1,
       which the kit flops need to count the wake sequence.
     - ``power`` bench at tt in both modes: 132.3 uW at 4 MHz and 37.6 uW at 1 MHz in the CI run of
       commit 29d8107.
   * - R18
     - The leaf schematics were grids of devices with a label on every pin, drafted by a script, so no
       wire showed the topology.
     - risk every row
     - The drafting script is removed; OTA1, the INT1 array and switches, the DAC, the comparator, the
       ladder and the clock generator are drawn by function with wires and a reason beside each size.
     - Read at the next review. LVS of the drawn core matches OTA1, the INT1 array and switches and
       the DAC against these schematics (signoff/sakmod_int1.toml); the comparator, ladder and clock
       generator are not drawn.
   * - R19
     - During the 6 us of the wake both phases were low, so the summer top plates, the DAC and Cs1
       bottom plates floated and the summer plates drifted from 0.25 V to 0.21 V against a 0.5 V
       centre tap.
     - risk wake_time, the first codes, robustness of whole-circuit runs
     - HOLD parks the phases in phi1 with the summer reset, the DAC pair short and LAT low.
     - ``wake`` bench prints ``summer_cm_to_tap_mv`` at the end of the reset: -1.48 mV at tt, 4 MHz, and
       within 2.1 mV in all six runs (CI run of commit 29d8107).
   * - R20
     - HOLD parks the summer in reset with its bottom plates on x, v1 and v2, so the first decision
       after the wake sees u = 0 whatever the input, and the integrators took it in: at -0.55 of full
       scale a first code 4 left v1 at -0.68 V and the loop overloaded for tens of clocks.
     - blocks function_typical, mean_code
     - The clock generator keeps RST high through the first phi2 after HOLD falls (a latch pair on C2
       and C1), so the integrators discard the first decision and the second one sees u = x.
     - ``clkgen`` bench prints ``rst_after_p2_ns`` (3.3 ns at tt) and ``rst_after_p1_ns``; ``wake``
       bench takes the wake to the first phi2 after the reset (doc/notes/loop-first-decision.md).
   * - R21
     - The d_cosim logic lost output events: when an analog step that carried an output change was cut
       or rejected, the Verilator model had moved on and never posted the change again, so S1 and S2
       stayed high through a run of code 0 and the loop ran away.
     - blocks function_typical, mean_code
     - The loop and wake benches take the logic as XSPICE gates and flops from the Yosys generic-gate
       netlist of the same source; XSPICE backs up their events with a rejected step.
     - A tt 4 MHz loop deck outside CI: the select lines held their codes in all 34 P2D windows
       (doc/notes/logic-cosim-lost-output.md). In the CI run of commit 29d8107 all six loop runs decode
       their three levels within 0.027 % of full scale, with DOUT equal to therm in every cycle.
   * - R22
     - At xtrtol 7 the integrator steps of the loop missed v1 + x - y by up to 0.03 of full scale, in
       step with the code, with the lean comparator; the decoded level then depends on the step
       control.
     - risk mean_code, model_agreement
     - The miss came from long steps across the edges. Within the step windows of R14 the INT1 steps
       fit dv = b (x - y) + a v1 + c to 0.0063 % of full scale at xtrtol 7 and 0.0034 % at trtol 1; the
       benches run at xtrtol 7 within the 0.5 ns trains of R14.
     - Every ``loop`` run prints ``int1_gain``, ``int1_leak`` and ``int1_step_residual_pct``: 0.322 to
       0.401 % on the extracted INT1 (CI run of commit 7738128), within 0.007 % of the runs at trtol 1;
       0.022 to 0.20 % on the schematics (CI run of commit 29d8107); doc/notes/loop-runtime.md.
   * - R23
     - With LAT falling about 8 ns into phi2 (a deck outside CI) the comparator outputs changed at
       the LAT fall in 16 of 34 clocks: both first-stage drains rise at precharge, and the second
       stage can pass a pulse to the output latch.
     - risk mean_code
     - None yet; with the drawn LAT from D2 no output changed at the LAT fall in the 2700 clocks of the
       six whole loop records of the CI run of commit 29d8107.
     - Open in signoff/pending (comparator-precharge-race); doc/notes/comparator-precharge-race.md.
   * - R24
     - The model halved OTA1's flicker (held-phase loop-gain ratio), hiding a fast-corner SNDR miss.
     - blocks sndr_1mhz, sndr_4mhz
     - Open-loop OTA1 .noise, beta1 from Cvg; OTA1 pair 96u, mirrors l=1.5u.
     - Row model_flicker_source, CI run of commit 7738128; doc/notes/model-ota1-flicker.md.
