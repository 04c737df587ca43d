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

The figures below come from one `signoff run signoff/sakmod.toml` in a clean clone of commit 8868dbb
(the CI run of 2026-12-24, `.ci/run`), on the schematics with estimated wire loads; nothing here is
extracted or from a model yet. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives)
and fast (ff, 1.32 V, 85 C, bcs passives); modes are 1 MHz (FAST low) and 4 MHz (FAST high).

| row | limit | result | where | status |
|---|---|---|---|---|
| function_typical, mean code at tt | 0.5 % FS | no figure: the 1 MHz run stopped at 168.0 us with "timestep too small", the 4 MHz run at 92.0 us | tt, both modes | not met |
| mean_code, every corner | 0.5 % FS | no figure: every run stopped with "timestep too small" (slow 15.0 and 11.3 us, fast 61.0 and 78.8 us) | all | not met |
| wake_time | 10 us | 6.57 us (4 MHz) and 8.26 us (1 MHz) in five runs; the slow 4 MHz run stopped at 8.03 us | all, both modes | not met (voided run) |
| bias_startup, ramp over release | 0.98 to 1.02 | 1.000 | all, both modes | met |
| int1_pm_dm | 55 deg | 72.5 deg (fast, 4 MHz) | all, both modes, lower of phi1 and phi2 | met |
| int1_pm_cm | 55 deg | 88.7 deg (slow, 4 MHz) | all, both modes | met |
| int2_pm_dm | 55 deg | 75.9 deg (fast, 4 MHz) | all, both modes | met |
| int2_pm_cm | 55 deg | 82.0 deg (slow, 4 MHz) | all, both modes | met |
| comparator_offset, 3 sigma about the mean | 40 mV | -15.1 mV (from -15.1 to 14.4 mV) | tt, 30 mismatch samples | met |
| power_4mhz | 220 uW | 132.3 uW, logic as standard cells | tt | met |
| power_1mhz | 80 uW | 37.6 uW, logic as standard cells | tt | met |
| powerdown_current | 2 uA | 1.17 uA at fast, 0.032 uA at tt, 0.0039 uA at slow; from latch nodes at VDD/2 1.15, 0.031 and 0.0027 uA | all | met |
| dwa_equation, mismatches | 0 | 0 | logic bench | met |
| dwa_shaping, usage integral | 1.0 element | 0.857 | logic bench | met |
| logic_reset, unknown outputs | 0 | 0 | Icarus reset test | met |
| sndr_1mhz, sndr_4mhz, model_agreement | | the real-number model is not built yet | | open |
| flow_violations, slack_slow, slack_fast | | the logic's flow is not set up yet | | open |

The whole-circuit stops are explained in doc/notes/loop-stop.md; they come 25 to 33 ns after a CLK
fall, where P2D rises and LAT falls. Up to its stop each loop run converts: the project's decoder
(scripts/loop_decode.tcl, with its level count set to the levels that a partial record holds) reads
the records of the same CI run as below. These are not row figures, since a row needs all three
levels.

| run | level -0.55 FS | level +0.08 FS | DOUT differs from therm | v1 peak per side |
|---|---|---|---|---|
| tt, 4 MHz (stopped at 92.0 us) | error 0.014 % | error 0.0055 % | 0 cycles | 0.364 and 0.423 V |
| tt, 1 MHz (stopped at 168.0 us) | error 0.014 % | | 0 cycles | 0.331 and 0.456 V |
| fast, 4 MHz (stopped at 78.8 us) | error 0.014 % | | 0 cycles | 0.334 and 0.341 V |

The former comparator-loop regression had three causes outside the comparator, each fixed and
recorded (R20 to R22 in doc/design_review.rst): the first decision after the wake was integrated,
the d_cosim logic lost select-line changes, and xtrtol 7 made the integrator steps miss by up to 0.03
of full scale. The loop deck now runs at trtol 1. The same CI wake runs give a reset of 6.44 us at
4 MHz and 7.76 us at 1 MHz after a release during CLK high (one clock more than before, for the
integrator reset), with the summer top plates within 2.0 mV of the ladder centre tap when it ends.

Figures of the blocks on their own benches, from `signoff sim` runs on the schematics:

| figure | result | run |
|---|---|---|
| OTA1 loaded gain | 42 to 45 dB | stability bench, every corner and mode |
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
| INP, INN | in | differential input, common mode 0.5 V, full scale +/-1.0 V differential |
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

You need the machine's EDA tools on PATH (ngspice 45 with libngspice, xschem, Verilator, Icarus
Verilog, Yosys) and the ihp-sg13g2 PDK under `$PDK_ROOT` (default /opt/pdk). You also need `signoff`,
the project's sign-off command, on PATH. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the netlists and the logic, then runs the whole loop at the typical corner in both modes and prints the decoded levels (the loop runs do not finish yet, see signoff/pending) |
| `make check` | builds everything from source, runs the tests (ending with 'N passed, N failed'), prints signoff/pending and runs `signoff run signoff/sakmod.toml` whole |

While you work on one block, run its bench at one corner, for example
`signoff sim signoff/sakmod.toml stability --corner tt --at fast=1`.
CI (`.ci/run`) installs the Debian packages it uses and runs `make check` with an empty HOME.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic each, with the reason for each size beside the device |
| spice/ | assemblies sakmod_int1, sakmod_int2, sakmod_quantizer and the top level sakmod |
| rtl/ | sakmod_logic.sv (DWA pointer, selection, wake sequencer, DOUT) and its builds (logic.mk) |
| benches/ | ngspice decks and the DWA testbench (dwa.tcl) |
| scripts/ | loop decoder (loop_decode.tcl), the loop bench's measurement (loop_post.tcl) and a bench run at a crossing (crossing.tcl) |
| tests/ | tcltest tests of the decoder (cases/ holds their inputs) and the planted faults (faults/) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | block guides, the review table (design_review.rst), the runs at the crossings of the ranges (crossings.md) and notes on design failures (notes/) |

## Run times

Wall time of one single-threaded run in the CI run of commit 8868dbb, with 8 cores shared by up to
ten runs, so a run on an idle core is shorter. A run that stopped early shows the time to its stop.

| bench | tt, 1 MHz | tt, 4 MHz | slow, 1 MHz | slow, 4 MHz |
|---|---|---|---|---|
| loop | 1209 s (stopped at 168.0 us) | 2451 s (stopped at 92.0 us) | 89 s (stopped at 15.0 us) | 199 s (stopped at 11.3 us) |
| wake | 74 s | 299 s | 85 s | 82 s (stopped at 8.03 us) |
| stability | 34 s | 42 s | 31 s | 50 s |
| startup | 4 s | 5 s | 4 s | 4 s |
| power (tt only) | 704 s | 980 s | | |
| powerdown (no mode) | 94 s at tt | | 263 s | |
| comparator (tt only) | about 10 s a sample, 30 samples | | | |

The whole `.ci/run` took about 41 minutes, most of it the tt and fast 4 MHz loop runs, which stopped
after 41 and 36 minutes. At trtol 1 a 4 MHz loop clock costs about 6.7 s of wall time here, so a
whole tt 4 MHz run of 481 clocks would take about 53 minutes, over the 20 minute budget; doc/notes/loop-runtime.md
gives the cost, and the miss is listed in signoff/pending.
