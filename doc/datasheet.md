# sakmod datasheet

sakmod is a monitor ADC front end for an optical transceiver on IHP SG13G2: a second-order
feedforward switched-capacitor sigma-delta modulator with a 3-bit flash quantizer and data-weighted
averaging on a 7-element cap_cmim DAC, at OSR 64. Firmware wakes it from power-down, reads the
photodiode received power or the laser bias through a decimation filter that follows, and powers it
down again. It runs on sg13_lv devices from 1.08 V to 1.32 V over -40 C to 85 C. A 1.0 V differential
reference from the bench sets the full scale.

Each figure below names the run that made it and whether it comes from the schematics, from the
extracted first integrator with the other blocks as schematics, or from the real-number model. Corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

## Modes

| | 1 MHz mode | 4 MHz mode |
|---|---|---|
| FAST | low | high |
| CLK | 1 MHz | 4 MHz |
| signal band at OSR 64 | 7.8 kHz | 31.25 kHz |
| power at tt | 38.1 uW | 135.3 uW |
| wake-up, PD release to the first conversion clock | 8.26 us at most | 6.57 us at most |
| peak SNDR, worst corner and mismatch sample (model) | 74.95 dB (fast sample 1), under the 76 dB limit | 75.07 dB (fast sample 1), under the 76 dB limit |

Change FAST only while PD is high. The wake count and the bias both follow FAST, and a change while
the modulator converts is not handled.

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

A code k stands for the level (2k - 7)/7 of full scale.

## Timing

| event | timing | run |
|---|---|---|
| PD release to bias within 2 % and the first conversion clock | 8.259 us (slow, 1 MHz) at most; 6.568 to 6.572 us at 4 MHz | `wake` bench, every corner and mode, CI run of d373f65, extracted INT1 |
| integrator reset after the release | until the 7th (1 MHz) or 25th (4 MHz) rising CLK edge, 6 us or more | logic, `dwa` bench |
| DOUT | changes a few ns after CLK rises, stable when CLK falls | `loop` bench: DOUT equals therm in every decoded cycle of the six runs |
| first code after the wake | discard it: the first decision sees a summer reset at the input | doc/notes/loop-first-decision.md |

![Wake-up transient](sakmod_wake.png)

The wake-up plot comes from `make plots` (`signoff sim signoff/sakmod.toml wake --corner tt --at
fast=0`, extracted INT1): the supply current, HOLD and the integrator reset after PD falls.

## Power

| figure | result | limit | run |
|---|---|---|---|
| power at 4 MHz, tt | 135.3 uW | 220 uW | `power` bench, CI run of d373f65, extracted INT1, logic as standard cells |
| power at 1 MHz, tt | 38.1 uW | 80 uW | same |
| power-down current | 1.17 uA (fast, 85 C), 0.032 uA (tt), 0.0039 uA (slow) | 2 uA | `powerdown` bench, CI run of d373f65, extracted INT1 |

## Signal performance

The model (doc/model.md) takes its parameters at each corner and mismatch sample from short
transistor simulations of the blocks: the capacitors of the extracted first integrator and the
schematic summer and second integrator, the comparator offsets, and the OTA gain, bandwidth, slew
rate and .noise. Peak SNDR is the best of an amplitude sweep from -12 to -1 dBFS, from 16384 codes
at OSR 64. The noise of the clocked circuit is an estimate from .noise of the held phase.

The model now takes OTA1's flicker from OTA1's own input noise with its feedback opened, referred by
the top plate's own capacitance over Cs1 (2.08 to 2.09), and beta1 from the capacitance on INT1's
summing node (doc/model.md). At fast it gives 74.95 and 77.32 dB at 1 MHz and 75.07 and 77.65 dB at
4 MHz in mismatch samples 1 and 2 (`signoff sim signoff/sakmod.toml model --corner fast --samples 2`
on commit 6054908), under the 76 dB limit in sample 1 (signoff/pending). OTA1's input noise at 1 kHz
there is 485 nV/sqrt(Hz) (1 MHz) and 477 nV/sqrt(Hz) (4 MHz).

The tables below come from the CI run of d373f65, whose model took about half of OTA1's flicker
(doc/notes/model-ota1-flicker.md), so they overstate SNDR; the 10-sample runs at each corner have not
been repeated with the mended model.

Peak SNDR and in-band SFDR over 10 mismatch samples at each corner, from the `model` bench in the
CI run of d373f65 (model, extracted INT1 capacitors, schematic blocks otherwise):

| corner | peak SNDR, 1 MHz | peak SNDR, 4 MHz | in-band SFDR, 1 MHz | in-band SFDR, 4 MHz |
|---|---|---|---|---|
| tt | 78.66 to 81.82 dB | 78.72 to 81.32 dB | 82.0 to 88.9 dB | 82.4 to 89.3 dB |
| slow | 78.57 to 81.66 dB | 79.94 to 82.32 dB | 82.4 to 89.6 dB | 83.2 to 91.4 dB |
| fast | 76.66 to 80.01 dB | 75.88 to 79.94 dB | 79.6 to 86.7 dB | 78.7 to 87.4 dB |

The peak lies at -1 to -1.5 dBFS, so noise sets it. The noise a sample referred to the input, from
the same runs:

| corner | OTA1 white noise | sqrt(8kT/Cs1) | OTA1 flicker at 1 kHz, 1 MHz / 4 MHz mode |
|---|---|---|---|
| tt | 352 to 362 uV | 176 uV | 517 to 566 / 516 to 540 nV/sqrt(Hz) |
| slow | 292 to 303 uV | 148 uV | 491 to 554 / 456 to 496 nV/sqrt(Hz) |
| fast | 391 to 405 uV | 202 uV | 716 to 767 / 841 to 874 nV/sqrt(Hz) |

OTA1's flicker is the largest single term. In the worst sample (fast, 4 MHz) the model gives 82.3 dB
with the flicker left out. The in-band SFDR reads the largest bin other than the signal, which at
these levels is often a low-frequency flicker bin rather than a harmonic.

![Output spectrum](sakmod_spectrum.png)

![SNDR against input amplitude](sakmod_sndr.png)

The two plots come from `make plots` (`signoff sim signoff/sakmod.toml model --corner tt --samples 0`,
model, no mismatch).

## Offsets and mismatch

| figure | result | run |
|---|---|---|
| comparator offset, untrimmed, 3 sigma about the mean | 15.1 mV (40 mV limit), from -15.1 to 14.4 mV | `comparator` bench, tt, 30 mismatch samples, CI run of d373f65, schematic |
| comparator thresholds referred to the input, sigma over 10 samples | 28 to 48 mV (0.10 to 0.17 of a quantizer step) | `model` bench, comparator-offset deck, each corner, model input from schematic comparators and ladder |
| largest threshold error referred to the input | 96 mV (slow) | same |
| the seven DAC units within a sample | within 0.3 % of each other (137.63 to 138.04 fF in fast sample 1) | `model` bench, capacitance deck on the extracted array |
| effect of the OTA and threshold figures on the loop's DC means | 0.0137 % FS at most | `model` bench, dc_ota_effect figures |

## Specification rows

| row | limit | result | run | from |
|---|---|---|---|---|
| function_typical | 0.5 % FS | 0.3352 % FS (1 MHz), 0.3420 % FS (4 MHz) | `loop`, tt, CI run of d373f65 | extracted INT1 |
| mean_code | 0.5 % FS | 0.3695 % FS at worst (fast) | `loop`, every corner and mode, CI run of d373f65 | extracted INT1 |
| wake_time | 10 us | 8.259 us (slow, 1 MHz) | `wake`, every corner and mode, CI run of d373f65 | extracted INT1 |
| bias_startup | 0.98 to 1.02 | 1.000 | `startup`, every corner and mode, CI run of d373f65 | schematic |
| int1_pm_dm | 55 deg | 70.1 deg (fast, 4 MHz) | `stability`, CI run of d373f65 | extracted |
| int1_pm_cm | 55 deg | 88.6 deg (slow, 4 MHz) | same | extracted |
| int2_pm_dm | 55 deg | 75.9 deg (fast, 4 MHz) | same | schematic INT2, extracted INT1 |
| int2_pm_cm | 55 deg | 81.9 deg (slow, 4 MHz) | same | schematic INT2, extracted INT1 |
| comparator_offset | 40 mV | 15.1 mV | `comparator`, tt, 30 samples, CI run of d373f65 | schematic |
| power_4mhz | 220 uW | 135.3 uW | `power`, tt, CI run of d373f65 | extracted INT1 |
| power_1mhz | 80 uW | 38.1 uW | same | extracted INT1 |
| powerdown_current | 2 uA | 1.17 uA | `powerdown`, fast, CI run of d373f65 | extracted INT1 |
| sndr_1mhz | 76 dB | 74.95 dB (fast sample 1), missed, listed in signoff/pending | `model`, fast, samples 1 and 2, `signoff sim` on commit 6054908 | model |
| sndr_4mhz | 76 dB | 75.07 dB (fast sample 1), missed, listed in signoff/pending | same | model |
| model_flicker_source | 0.95 to 1.05 | 1 | same | model against OTA1's open-loop .noise |
| model_agreement | 0.5 % FS | 0.0412 % FS (0.0275 to 0.0412) | `loop`, every corner and mode, CI run of d373f65 | model against extracted INT1 |
| sndr_stretch_1mhz, sndr_stretch_4mhz | 80 dB, stretch | 74.95 and 75.07 dB | `model`, as above | model |
| sfdr_stretch_1mhz, sfdr_stretch_4mhz | 88 dB, stretch | 77.5 and 77.7 dB | same | model |
| dwa_equation | 0 | 0 mismatches | `dwa`, CI run of d373f65 | logic |
| dwa_shaping | 1.0 element | 0.857 | same | logic |
| logic_reset | 0 | 0 unknown outputs | same | logic |
| flow_violations | 0 | 0 | `flow`, CI run of d373f65 | stock flow |
| slack_slow | 0 ns | 0.364 ns | same | stock flow |
| slack_fast | 0 ns | 0.124 ns | same | stock flow |

Open items and misses stand in signoff/pending, which CI prints.
