# sakmod

sakmod is the monitor ADC front end of an optical transceiver on IHP SG13G2: a second-order
feedforward switched-capacitor sigma-delta modulator with a 3-bit flash quantizer and data-weighted
averaging (DWA) on a 7-element cap_cmim DAC, run at OSR 64. Firmware wakes it from power-down to
sample the photodiode received power and the laser bias, then powers it down again. It runs on
sg13_lv devices from 1.08 V to 1.32 V over -40 C to 85 C, with a 1.0 V differential bench reference
that sets the full scale. A pin selects a 1 MHz clock at low bias or a 4 MHz clock at raised bias.

```
 INP/INN --+--[Cs1, switches]--> INT1 (OTA1) --v1--+--[Cs2]--> INT2 (OTA2) --v2--+
           |         ^                              |                            |
           |         | 7 x Cu DAC, own switches     | 2C                         | C
           |         |                              v                            v
           +--- C -----------------------------> passive summer --> 7 comparators on rppd ladder
                     |                                                            | T0..T6
 VREFP/VREFN --------+              S0..S6 <-- logic (DWA, wake sequencer) <------+--> DOUT
 CLK --> clock generator (phi1, phi2, early and delayed phases, LCLK, LAT)
 PD, FAST --> bias generator (constant gm, VCMI, VCMO)
```

## Results

The figures below come from `.ci/run` in a clean clone of commit 7738128 (2026-12-26), with OTA1's
96u input pair and l=1.5u mirrors (doc/ota.md). The first integrator is drawn (doc/layout.md), and
every whole-circuit bench (loop, wake, power, power-down, stability) simulates the flat extraction
of sakmod_int1 (C only) with the other blocks as schematics; those figures are marked extracted.
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C,
bcs passives); modes are 1 MHz (FAST low) and 4 MHz (FAST high). The tests gave 36 passed, 0 failed,
and signoff/sakmod_int1.toml and signoff/sakmod.toml both ended SIGNOFF PASS; the misses that no row
holds stand in signoff/pending.

| row | limit | result | where | netlist | status |
|---|---|---|---|---|---|
| function_typical, mean code at tt, DC inputs -0.55, +0.08, +0.62 FS | 0.5 % FS | 0.3352 % FS (both modes) | tt, both modes | extracted INT1 | met |
| mean_code, every corner, same DC inputs | 0.5 % FS | 0.3695 % FS (fast, both modes); from 0.3008 % (slow, 4 MHz) | all, both modes | extracted INT1 | met, margin lost (signoff/pending) |
| wake_time | 10 us | 8.259 us (slow, 1 MHz); 6.568 to 6.572 us at 4 MHz | all, both modes | extracted INT1 | met |
| bias_startup, ramp over release | 0.98 to 1.02 | 1.000 | all, both modes | schematic | met |
| int1_pm_dm | 55 deg | 58.3 deg (fast, 4 MHz) | all, both modes, lower of phi1 and phi2 | extracted | met |
| int1_pm_cm | 55 deg | 89.3 deg (slow, 4 MHz) | all, both modes | extracted | met |
| int2_pm_dm | 55 deg | 76.0 deg (fast, 4 MHz) | all, both modes | schematic INT2, extracted INT1 | met |
| int2_pm_cm | 55 deg | 81.9 deg (slow, 4 MHz) | all, both modes | schematic INT2, extracted INT1 | met |
| comparator_offset, 3 sigma about the mean | 40 mV | -15.1 mV (from -15.1 to 14.4 mV) | tt, 30 mismatch samples | schematic | met |
| power_4mhz | 220 uW | 136.2 uW, logic as standard cells | tt | extracted INT1 | met |
| power_1mhz | 80 uW | 38.3 uW, logic as standard cells | tt | extracted INT1 | met |
| powerdown_current | 2 uA | 1.17 uA at fast, 0.032 uA at tt, 0.0039 uA at slow | all | extracted INT1 | met |
| dwa_equation, dwa_shaping, logic_reset | 0, 1.0 element, 0 | 0 mismatches, usage integral 0.857, 0 unknown outputs | logic bench | logic | met |
| sndr_1mhz | 76 dB | 77.51 dB (fast, sample 9), 78.71 dB at slow, 78.00 dB at tt | all, 10 samples each | model | met |
| sndr_4mhz | 76 dB | 78.23 dB (fast, sample 9); 79.90 dB at slow, 79.10 dB at tt | all, 10 samples each | model | met |
| model_agreement | 0.5 % FS | 0.0412 % FS (0.0275 to 0.0412 over the six runs) | all, both modes | model against extracted INT1 | met |
| flow_violations, slack_slow, slack_fast | 0, 0 ns, 0 ns | 0 violations, 0.364 ns, 0.124 ns | slow and fast Liberty, 5 % derate | stock flow | met |

The loop bench also prints the review figures of the same run (extracted INT1):

| run | worst level error | v1 peak per side | DOUT differs from therm | INT1 fit b, a, largest residual |
|---|---|---|---|---|
| tt, 1 MHz | 0.3352 % | 296.4 and 292.7 mV | 0 cycles | 0.9666, -0.0154, 0.346 % FS |
| tt, 4 MHz | 0.3352 % | 282.1 and 277.7 mV | 0 cycles | 0.9750, -0.0099, 0.345 % FS |
| slow, 1 MHz | 0.3077 % | 276.8 and 301.6 mV | 0 cycles | 0.9544, -0.0239, 0.322 % FS |
| slow, 4 MHz | 0.3008 % | 281.3 and 308.7 mV | 0 cycles | 0.9663, -0.0146, 0.332 % FS |
| fast, 1 MHz | 0.3695 % | 273.0 and 279.3 mV | 0 cycles | 0.9709, -0.0124, 0.391 % FS |
| fast, 4 MHz | 0.3695 % | 269.8 and 272.4 mV | 0 cycles | 0.9749, -0.0100, 0.401 % FS |

On the schematics (CI run of commit 29d8107) the worst level error was 0.0082 to 0.0261 % FS. The
extracted array couples the sampling bottom plates to the top plates more than the DAC bottom
plates, which makes a gain error of about 0.6 % (doc/notes/int1-coupling-gain.md, listed in
signoff/pending). The v1 peaks still exceed the 200 mV that the plan review set for OTA1's
excursion (R2 in doc/design_review.rst). The INT1 fit takes each settled clock's step of v1 against
b (x - y) + a v1 + c; b and a are the integrator's gain and leak.

The model rows run 10 mismatch samples at each corner (doc/datasheet.md gives the spread and the
noise). OTA1's in-band flicker sets the worst samples; the model takes it from OTA1's own open-loop
.noise (doc/notes/model-ota1-flicker.md), and row model_flicker_source holds it there. The planted fault summer_v1_branch (v1 weighed by one unit
in the summer, v2 by two) brings the model to 43.2 to 46.7 dB at tt (two samples, both modes), and
the fault check passed in the same CI run.

Figures of the blocks on their own benches, on the schematics unless marked extracted:

| figure | result | run |
|---|---|---|
| OTA1 loaded gain | 38.7 to 47.2 dB (extracted INT1) | stability bench, every corner and mode, CI run of 7738128 |
| phi1 to phi2 non-overlap | 1.95 ns (fast) to 3.09 ns (slow) | `signoff sim signoff/sakmod.toml clkgen --corner C` |
| phi2d fall to phi1 rise | 1.93 ns (fast) to 3.98 ns (slow) | same |
| phi2d delay after phi2 | 15.8 ns (fast) to 27.9 ns (slow) | same |
| LAT fall after the P2D rise | -3.0 ns (slow) to 5.3 ns (fast) | same |
| quantizer thresholds, largest error | 20.1 mV at u (0.07 LSB) | `signoff sim signoff/sakmod.toml thresholds --corner slow` |
| attenuation g that the comparators see | 0.118 | thresholds bench, tt |

The power bench runs the whole circuit from a supply ramp with the logic as kit standard cells,
so the logic's current is part of the supply figure. It averages 8 clocks that start 4 clocks
after HOLD falls and prints dout_swing, which must be about 2 when D0 and D1 both toggle in that
window. The power-down bench averages the supply current from 8 us to 10 us with PD high and the
4 MHz bench clock running (idd_ua). It then reloads the circuit with PD held high and the latch
outputs, therm lines and logic flops set to VDD/2 by .nodeset, and prints the supply current of that
operating point (idd_nodeset_ua), so a latch that can rest in a state drawing current shows up.
The figures below come from `signoff sim` runs on the schematics, outside CI, with the comparator
and DAC of commit 62068a5, before their redesign. A tt power run took
about 20 minutes of wall time at 4 MHz and about 14 minutes at 1 MHz on the shared machine, far
over the 3 minutes that the budget allows a bench other than the loop.

| run | supply | reference | power | dout_swing |
|---|---|---|---|---|
| `power --corner tt --at fast=1` (4 MHz) | 132.2 uW | 4.83 uW | 137.0 uW | 2.15 |
| `power --corner tt --at fast=0` (1 MHz) | 35.6 uW | 3.19 uW | 38.8 uW | 2.15 |
| `power --corner slow --at fast=1` (4 MHz, no limit) | 70.2 uW | 4.84 uW | 75.1 uW | 2.22 |
| `power --corner fast --at fast=1` (4 MHz, no limit) | 226.4 uW | 4.91 uW | 231.3 uW | 2.11 |

| run | idd_ua | idd_nodeset_ua | therm lines from a rail |
|---|---|---|---|
| `powerdown --corner tt` | 0.045 uA | 0.044 uA | under 0.2 uV |
| `powerdown --corner slow` | 0.0050 uA | 0.0038 uA | under 0.1 uV |
| `powerdown --corner fast` | 1.39 uA | 1.37 uA | under 10 uV |
| `powerdown --corner tt`, redesigned comparator and DAC | 0.032 uA | 0.030 uA | under 0.1 uV |
| `powerdown --corner slow`, redesigned comparator and DAC | 0.0039 uA | 0.0026 uA | under 0.1 uV |
| `powerdown --corner fast`, redesigned comparator and DAC | 1.16 uA | 1.14 uA | under 10 uV |

The operating point from VDD/2 is taken with a 1 Tohm path from every node to ground, without
which gmin and source stepping fail at slow. The paths add about 1.3 nA to idd_nodeset_ua at tt.

## Ports

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| VREFP, VREFN | in | reference, 1.0 V and 0 V, each from a 50 ohm source |
| INP, INN | in | differential input, common mode 0.5 V, full scale +/-1.0 V differential; mean code specified for DC inputs from -0.55 to +0.62 of full scale, larger DC inputs not covered |
| CLK | in | 1 MHz (FAST low) or 4 MHz (FAST high), 50% duty |
| PD | in | high: powered down, no bias, ladder open, clocks gated, logic reset |
| FAST | in | high: raised bias for the 4 MHz clock |
| D0, D1, D2 | out | DOUT, the number of fired comparators (0 to 7), registered on phi1 rising |

DOUT changes a few ns after CLK rises and is stable when CLK falls. After PD falls the integrators are
held in reset until the 7th logic clock edge at 1 MHz or the 25th at 4 MHz, about 6 us, and the first
conversion follows. The clock generator counts from the first full CLK high after the release, so the
reset lasts at least 6 us. During the reset the phases rest in phi1, with the summer top plates at
the ladder centre tap. The integrators stay in reset through the phi2 after HOLD falls: the first
decision sees a summer that was reset at the input, so it is not integrated, and you discard the first
DOUT code after the wake (doc/notes/loop-first-decision.md).
A code k stands for the level (2k - 7)/7 of full scale; the decimation filter that follows takes
their sinc2-weighted mean.

## Using the project

You need the machine's EDA tools on PATH (ngspice 45 with libngspice, xschem, Magic, KLayout,
Verilator, Icarus Verilog, Yosys, OpenROAD and OpenSTA), the ihp-sg13g2 PDK under `$PDK_ROOT`
(default /opt/pdk) and OpenROAD-flow-scripts under `$FLOW_HOME`. You also need `signoff`,
the project's sign-off command, on PATH. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the netlists, the layout and the logic, then runs the whole loop at the typical corner in both modes and prints the decoded levels (about an hour) |
| `make check` | builds everything from source, runs the tests (ending with 'N passed, N failed'), prints signoff/pending and runs `signoff run` whole on signoff/sakmod_int1.toml and then on signoff/sakmod.toml |
| `make plots` | runs the model and the 1 MHz wake bench at tt and redraws the datasheet's plots in doc/ (needs gnuplot, Debian package gnuplot-nox) |

`make model` builds the real-number model (build/model/sakmod_model, Verilator), and
`tclsh flow/flow.tcl` runs the logic through the kit's stock OpenROAD flow into build/flow
(about 2 minutes). `make layout` alone draws the first integrator into build/layout/ (seconds), and
`make doc/sakmod_int1_layout.png` renders its picture with the klayout module of `$PYTHON_EXE`.

While you work on one block, run its bench at one corner, for example
`signoff sim signoff/sakmod.toml stability --corner tt --at fast=1`.
CI (`.ci/run`) installs the Debian packages it uses and runs `make check` with an empty HOME.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic each, with the reason for each size beside the device |
| spice/ | assemblies sakmod_int1, sakmod_int2, sakmod_quantizer and the top level sakmod |
| layout/ | sakmod_int1.tcl, the Magic script that draws the first integrator's four leaf cells and joins them (doc/layout.md) |
| rtl/ | sakmod_logic.sv (DWA pointer, selection, wake sequencer, DOUT) and its builds (logic.mk) |
| model/ | sakmod_model.sv, the real-number model of the loop around the logic (doc/model.md) |
| flow/ | the stock-flow script, its configuration and constraints for sakmod_logic (doc/logic.md) |
| benches/ | ngspice decks, the stability bench's command (stability.tcl), the model bench (model.tcl with its decks model_caps.sp and model_offsets.sp), the step windows that the loop and wake decks include (step_windows.inc) and the DWA testbench (dwa.tcl) |
| scripts/ | loop decoder (loop_decode.tcl), the loop bench's measurement (loop_post.tcl), the SNDR measurement (sndr.tcl), a bench run at a crossing (crossing.tcl), the transient check of OTA1's offset referral (referral_check.tcl, doc/model.md), the datasheet plots (plots.tcl) and the layout picture (layout_png.py) |
| tests/ | tcltest tests of the decoder and the SNDR measurement (cases/ holds their inputs and its generator) and the planted faults (faults/) |
| signoff/ | sign-off configurations (sakmod.toml for the whole circuit, sakmod_int1.toml for the drawn first integrator), the locked limits and the pending list |
| doc/ | the datasheet (datasheet.md) with its plots, block guides, the model (model.md), the review table (design_review.rst), the runs at the crossings of the ranges (crossings.md) and notes on design failures (notes/) |

## Run times

Wall time of one single-threaded run in the CI run of commit 7738128 (extracted first integrator,
other blocks schematic), from the first to the last file of its run folder, with 8 cores shared by
up to eight runs, so a run on an idle core is shorter.

| bench | tt, 1 MHz | tt, 4 MHz | slow, 1 MHz | slow, 4 MHz | fast, 1 MHz | fast, 4 MHz |
|---|---|---|---|---|---|---|
| loop | 4151 s | 4236 s | 4300 s | 4434 s | 4257 s | 4314 s |
| wake | 132 s | 471 s | 118 s | 491 s | 135 s | 464 s |
| stability | 79 s | 83 s | 71 s | 97 s | 69 s | 87 s |
| startup | 4 s | 6 s | 5 s | 5 s | 4 s | 5 s |
| power (tt only) | 1056 s | 1369 s | | | | |
| powerdown (no mode) | 134 s at tt | | 314 s | | 140 s | |
| comparator (tt only) | 199 s for 30 samples | | | | | |
| model (both modes a run) | 167 to 255 s a sample, 6743 s for the 30 samples of the three corners | | | | | |
| flow (no corners) | 125 s | | | | | |
| dwa (no corners) | 11 s | | | | | |

These runs add up to 38,248 s (637 minutes); the faults took 474 s of wall time and the first
integrator's configuration about 2 minutes. The whole `.ci/run` took 91 minutes, most of it the six
loop runs side by side, with 39,700 s of CPU in all. The loop and wake benches run at xtrtol 7 with
the KLU solver, the power bench with KLU. That misses the 20 minute budget of a loop run, the
1 minute a sample of the model and the 200 minutes of single-core time that a two-core machine
allows; doc/notes/loop-runtime.md gives the loop's cost and what was tried, and both misses are
listed in signoff/pending. The loop bench's time-out in signoff/sakmod.toml is 150 minutes.
