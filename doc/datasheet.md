# sakmod datasheet

sakmod is a monitor ADC front end for an optical transceiver on IHP SG13G2: a second-order
feedforward switched-capacitor sigma-delta modulator with a 3-bit flash quantizer and data-weighted
averaging on a 7-element cap_cmim DAC, at OSR 64. Firmware wakes it from power-down, reads the
photodiode received power or the laser bias through a decimation filter that follows, and powers it
down again. It runs on sg13_lv devices from 1.08 V to 1.32 V over -40 C to 85 C. A 1.0 V differential
reference from the bench sets the full scale.

Each figure below names the run that made it and whether it comes from the schematics, from the
extracted first integrator with the other blocks as schematics, or from the real-number model.
Figures named "CI run of 7738128" come from `.ci/run` in a clean clone of that commit. Corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

## Modes

| | 1 MHz mode | 4 MHz mode |
|---|---|---|
| FAST | low | high |
| CLK | 1 MHz | 4 MHz |
| signal band at OSR 64 | 7.8 kHz | 31.25 kHz |
| power at tt | 38.3 uW | 136.2 uW |
| wake-up, PD release to the first conversion clock | 8.26 us at most | 6.57 us at most |
| peak SNDR, worst corner and mismatch sample (model) | 77.51 dB (fast) | 78.23 dB (fast) |

Change FAST only while PD is high. The wake count and the bias both follow FAST, and a change while
the modulator converts is not handled.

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

A code k stands for the level (2k - 7)/7 of full scale.

## Timing

| event | timing | run |
|---|---|---|
| PD release to bias within 2 % and the first conversion clock | 8.259 us (slow, 1 MHz) at most; 6.568 to 6.572 us at 4 MHz | `wake` bench, every corner and mode, CI run of 7738128, extracted INT1 |
| integrator reset after the release | until the 7th (1 MHz) or 25th (4 MHz) rising CLK edge, 6 us or more | logic, `dwa` bench |
| DOUT | changes a few ns after CLK rises, stable when CLK falls | `loop` bench: DOUT equals therm in every decoded cycle of the six runs |
| first code after the wake | discard it: the first decision sees a summer reset at the input | doc/notes/loop-first-decision.md |

![Wake-up transient](sakmod_wake.png)

The wake-up plot comes from `make plots` (`signoff sim signoff/sakmod.toml wake --corner tt --at
fast=0`, extracted INT1): the supply current, HOLD and the integrator reset after PD falls.

## Power

| figure | result | limit | run |
|---|---|---|---|
| power at 4 MHz, tt | 136.2 uW | 220 uW | `power` bench, CI run of 7738128, extracted INT1, logic as standard cells |
| power at 1 MHz, tt | 38.3 uW | 80 uW | same |
| power-down current | 1.17 uA (fast, 85 C), 0.032 uA (tt), 0.0039 uA (slow) | 2 uA | `powerdown` bench, CI run of 7738128, extracted INT1 |

## Signal performance

The model (doc/model.md) takes its parameters at each corner and mismatch sample from short
transistor simulations of the blocks: the capacitors of the extracted first integrator and the
schematic summer and second integrator, the comparator offsets, the OTA gain, bandwidth, slew rate
and .noise, OTA1's own input noise with its feedback opened and the capacitance on INT1's summing
node. Peak SNDR is the best of an amplitude sweep from -12 to -1 dBFS, from 16384 codes at OSR 64.
The white noise of the clocked circuit is an estimate from .noise of the held phase.

Peak SNDR and in-band SFDR over 10 mismatch samples at each corner, from the `model` bench in the
CI run of 7738128 (model, extracted INT1 capacitors and OTA1, schematic blocks otherwise):

| corner | peak SNDR, 1 MHz | peak SNDR, 4 MHz | in-band SFDR, 1 MHz | in-band SFDR, 4 MHz |
|---|---|---|---|---|
| tt | 78.00 to 81.17 dB | 79.10 to 81.72 dB | 81.4 to 88.1 dB | 83.0 to 89.7 dB |
| slow | 78.71 to 82.34 dB | 79.90 to 82.84 dB | 81.8 to 90.3 dB | 83.6 to 90.3 dB |
| fast | 77.51 to 81.03 dB | 78.23 to 81.39 dB | 81.1 to 87.8 dB | 82.5 to 88.9 dB |

The peak lies at -1 to -1.5 dBFS, so noise sets it. The noise referred to the input, from the same
runs, 1 MHz / 4 MHz mode:

| corner | OTA1 white noise a sample | sqrt(8kT/Cs1) | OTA1 input noise at 1 kHz, open loop | OTA1 flicker at 1 kHz, referred to the input |
|---|---|---|---|---|
| tt | 337 to 343 / 327 to 330 uV | 176 uV | 297 to 307 / 243 to 248 nV/sqrt(Hz) | 618 to 640 / 506 to 516 nV/sqrt(Hz) |
| slow | 281 to 291 / 269 to 272 uV | 148 uV | 288 to 308 / 227 to 235 nV/sqrt(Hz) | 597 to 639 / 470 to 488 nV/sqrt(Hz) |
| fast | 377 to 382 / 353 to 356 uV | 202 uV | 302 to 310 / 253 to 256 nV/sqrt(Hz) | 631 to 648 / 530 to 536 nV/sqrt(Hz) |

The top plates carry OTA1's flicker into the integrator each clock, which refers it to the input by
2.08 to 2.09 (the top plate's own capacitance over Cs1). OTA1's flicker is the largest single term.
The in-band SFDR reads the largest bin other than the signal, which at these levels is often a
low-frequency flicker bin rather than a harmonic.

![Output spectrum](sakmod_spectrum.png)

![SNDR against input amplitude](sakmod_sndr.png)

The two plots come from `make plots` (`signoff sim signoff/sakmod.toml model --corner tt --samples 0`,
model, no mismatch).

## Offsets and mismatch

| figure | result | run |
|---|---|---|
| comparator offset, untrimmed, 3 sigma about the mean | 15.1 mV (40 mV limit), from -15.1 to 14.4 mV | `comparator` bench, tt, 30 mismatch samples, CI run of 7738128, schematic |
| comparator thresholds referred to the input, sigma over 10 samples | 28 to 48 mV (0.10 to 0.17 of a quantizer step) | `model` bench, comparator-offset deck, each corner, CI run of 7738128, model input from schematic comparators and ladder |
| largest threshold error referred to the input | 96 mV (slow) | same |
| the seven DAC units within a sample | within 0.3 % of each other (137.71 to 138.10 fF in fast sample 1) | `model` bench, capacitance deck on the extracted array, CI run of 7738128 |
| effect of the OTA and threshold figures on the loop's DC means | 0.0137 % FS at most | `model` bench, dc_ota_effect figures, CI run of 7738128 |

## Specification rows

| row | limit | result | run | from |
|---|---|---|---|---|
| function_typical | 0.5 % FS | 0.3352 % FS (both modes), worst of DC inputs -0.55, +0.08, +0.62 FS | `loop`, tt, CI run of 7738128 | extracted INT1 |
| mean_code | 0.5 % FS | 0.3695 % FS at worst (fast), worst of DC inputs -0.55, +0.08, +0.62 FS | `loop`, every corner and mode, CI run of 7738128 | extracted INT1 |
| wake_time | 10 us | 8.259 us (slow, 1 MHz) | `wake`, every corner and mode, CI run of 7738128 | extracted INT1 |
| bias_startup | 0.98 to 1.02 | 1.000 | `startup`, every corner and mode, CI run of 7738128 | schematic |
| int1_pm_dm | 55 deg | 58.3 deg (fast, 4 MHz) | `stability`, CI run of 7738128 | extracted |
| int1_pm_cm | 55 deg | 89.3 deg (slow, 4 MHz) | same | extracted |
| int2_pm_dm | 55 deg | 76.0 deg (fast, 4 MHz) | `stability`, CI run of 7738128 | schematic INT2, extracted INT1 |
| int2_pm_cm | 55 deg | 81.9 deg (slow, 4 MHz) | same | schematic INT2, extracted INT1 |
| comparator_offset | 40 mV | 15.1 mV | `comparator`, tt, 30 samples, CI run of 7738128 | schematic |
| power_4mhz | 220 uW | 136.2 uW | `power`, tt, CI run of 7738128 | extracted INT1 |
| power_1mhz | 80 uW | 38.3 uW | same | extracted INT1 |
| powerdown_current | 2 uA | 1.17 uA | `powerdown`, fast, CI run of 7738128 | extracted INT1 |
| sndr_1mhz | 76 dB | 77.51 dB (fast sample 9) | `model`, every corner, 10 samples, CI run of 7738128 | model |
| sndr_4mhz | 76 dB | 78.23 dB (fast sample 9) | same | model |
| model_flicker_source | 0.95 to 1.05 | 1.0000 | same | model against OTA1's open-loop .noise |
| model_agreement | 0.5 % FS | 0.0412 % FS (0.0275 to 0.0412) | `loop`, every corner and mode, CI run of 7738128 | model against extracted INT1 |
| sndr_stretch_1mhz, sndr_stretch_4mhz | 80 dB, stretch | 77.51 and 78.23 dB | `model`, as above | model |
| sfdr_stretch_1mhz, sfdr_stretch_4mhz | 88 dB, stretch | 81.1 and 82.5 dB | same | model |
| dwa_equation | 0 | 0 mismatches | `dwa`, CI run of 7738128 | logic |
| dwa_shaping | 1.0 element | 0.857 | same | logic |
| logic_reset | 0 | 0 unknown outputs | same | logic |
| flow_violations | 0 | 0 | `flow`, CI run of 7738128 | stock flow |
| slack_slow | 0 ns | 0.364 ns | same | stock flow |
| slack_fast | 0 ns | 0.124 ns | same | stock flow |

Open items and misses stand in signoff/pending, which CI prints.
