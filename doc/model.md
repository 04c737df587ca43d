# Real-number model

The model (model/sakmod_model.sv) is the loop of the modulator in discrete time, one step a bench
clock, with the DWA and wake logic of rtl/sakmod_logic.sv instantiated as it is. It runs in
Verilator (`make model` builds build/model/sakmod_model) and is used where a transistor transient
would be too long: peak SNDR and in-band SFDR from 16384 codes, with unit mismatch, at every corner.

## Equations

Each clock n, with x the differential input and VREF the differential reference:

| step | equation |
|---|---|
| summer and quantizer | u = x + e + w1 v1 + w2 v2; comparator j fires when g u > tap(j) + offset(j), tap(j) = g (2j - 6)/7 VREF |
| DWA | select = sakmod_logic(therm), pointer p(k) = p(k-1) + n(k) mod 7 |
| DAC | q = sum over the seven units of (+1 if selected, else -1) Cu(i) VREF |
| INT1 target | v1' = (1 - Cs1/(Ci1 A1)) v1 + (1 - 1/(A1 beta1)) (Cs1 (x + e) - q)/Ci1 |
| INT2 target | v2' = (1 - Cs2/(Ci2 A2)) v2 + (1 - 1/(A2 beta2)) (Cs2/Ci2) v1 |
| settling | linear with tau = 1/(2 pi GBW beta) over the settling time, slew-limited at SR while the step exceeds SR tau |
| noise | e = N(0, 8kT/Cs1 + OTA1 white noise referred to the input) a sample, plus in-band flicker |

beta1 = Ci1/(Ci1 + Cs1 + sum Cu + Cp1) and beta2 = Ci2/(Ci2 + Cs2 + Cp2). INT1 settles from the P2D
rise to the end of phi2 (half a period less twice the non-overlap and the P2D delay), INT2 over phi2.
The outputs are not clipped; the model prints the peak of v1 per side instead. OTA2's noise is not
modelled, since the first integrator's gain shapes it away.

The flicker part of OTA1's noise is added as low-frequency noise: one tone of random phase on each
in-band bin, with a 1/f density. Flicker moves slower than the clock, so it acts like an offset of
OTA1's input. Each clock the top plates of Cs1 and the DAC, with their wiring and switches, swing
between VCMI and VG and carry that offset into Ci1, so it is referred to the input by Ctp/Cs1, where
Ctp is the top plate's own capacitance. The model takes OTA1's own input noise at 1 kHz, from a
.noise with its feedback opened, and multiplies it by Ctp/Cs1.

## Parameters

The model bench (`benches/model.tcl`, a command bench) takes every parameter from transistor
simulations of the netlist under test at the run's corner and mismatch sample:

| parameter | from |
|---|---|
| Cs1, Ci1, seven Cu, Ctp, Cs2, Ci2, summer weights w1, w2, g | benches/model_caps.sp: each plate driven at 1 MHz with every other plate held, so wiring and switch overlap count; Ctp is the current of the driven top plate itself |
| thresholds with comparator and ladder offsets | benches/model_offsets.sp: the ladder and the seven comparators, each servoed at its own input at 4 MHz, offset against its tap, referred to u through the ladder's gain |
| non-overlap, P2D delay | fixed at the clock generator's slow-corner figures (3.09 ns, 27.9 ns), the shortest settling of any corner |
| A1, SR1, A2, GBW2, beta2, SR2 | the stability bench in the held phi2 state, per mode; A2 from the 1 MHz run in both modes |
| beta1, Cp1, GBW1 | Cvg, the capacitance on INT1's VG in the held phi2 state with OTA1 biased and its outputs held; Cp1 = Cvg - Ci1 - Cs1 - sum Cu, beta1 = Ci1/Cvg, GBW1 = INT1's loop unity frequency over beta1 |
| OTA1 white noise a sample | .noise of INT1's phi2 network in the stability bench, per mode |
| OTA1 flicker at 1 kHz | .noise of OTA1 in the stability bench's phi2 state with VG held on 1 ohm ties, referred to the tie source on VGP, per mode |

The stability bench takes A as the OTA's loaded gain at 1 kHz, beta (for INT2) as the loop gain over
the OTA gain at a hundredth of the loop's unity frequency, GBW as that unity frequency over beta, and
SR as the steepest slope of v after a 1 V step across the sampling plates, from 1 ns after the step's
edge. For INT1 that loop-gain ratio reads about half of Ci1/Cvg (0.15 against 0.29 at fast, 1 MHz),
so the model takes beta1 from Cvg instead. Its held-phase .noise run ties VG through 1 GH holds, so
the held phase integrates down to 1 kHz. The input density is fitted as W^2 + F^2 (1 kHz/f) at
1 kHz and 1 MHz; the white output noise is the output density less that flicker part, integrated to
1 GHz. The held phase is not used for the flicker: its floating VG nodes integrate their own leakage
noise, which at 85 C dominates below about 10 kHz.

`tclsh scripts/referral_check.tcl RUN_FOLDER` checks the referral against a transient: it reruns
the settling transient of a stability run on the extracted INT1 with a 10 mV differential source in
series with OTA1's input gates, and with 10 mV more input, and prints the ratio of the two steps of
v1 in a clock. On the stability run `signoff sim signoff/sakmod.toml stability --corner tt --at
fast=1` of commit 1233b73 it printed referral_transient = 2.077; the model bench's Ctp/Cs1 at tt is
2.082 to 2.084 (outside CI).

The stability bench settles the integrators open loop. Over the 20 clocks of its 4 MHz run, OTA
offsets under mismatch can integrate OTA2's outputs to a rail, where its gain reads 4 to 100 instead
of about 170 (doc/notes/stability-mismatch-op.md). The 4 clocks of the 1 MHz run stay clear, so the
model takes OTA2's DC gain from that run in both modes. Without mismatch that gain is the lower of
the two (42 dB against 44.7 dB at tt).

The offsets deck leaves out the summer, so its kickback and its gain against the ladder are not in
the thresholds. At tt without mismatch it reads the outer thresholds at -893.8 and 891.1 mV, where the
thresholds bench, with the summer, reads -854.6 and 854.8 mV; the comparators' own gain between their
input and reference pairs is in the first figure, and the difference is not resolved.

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of the
clocked integrator is an estimate from .noise of its held phase, with 8kT/Cs1 for the switches of both
phases. The switch resistances of phi2 are in that .noise too, so the estimate counts them twice.

## Figures

SNDR and in-band SFDR come from scripts/sndr.tcl on 16384 codes at OSR 64, with a 7-term
Blackman-Harris window and the input on bin 31. Peak SNDR is the best of the sweep -12, -6, -4, -3,
-2.5, -2, -1.5 and -1 dBFS; SFDR is read at that amplitude.

| figure | meaning |
|---|---|
| sndr_1mhz_db, sndr_4mhz_db | peak SNDR |
| sfdr_1mhz_db, sfdr_4mhz_db | in-band SFDR at the peak-SNDR amplitude |
| v1_peak_*_mv | largest v1 per side over the sweep |
| int1_noise_*_uv, ktc_*_uv | OTA1 white noise and sqrt(8kT/Cs1) a sample, referred to the input |
| int1_flicker_*_nv | OTA1 flicker density at 1 kHz, referred to the input |
| ota1_noise_open_*_nv | OTA1's own input noise at 1 kHz with its feedback opened |
| ota1_flicker_model_*_nv, flicker_model_over_open | the flicker at OTA1's input that the model takes, and its ratio to the figure above (row model_flicker_source, 0.95 to 1.05) |
| ota1_flicker_held_*_nv | the same figure as the held phase's .noise gives it, for comparison |
| flicker_referral_* | Ctp/Cs1 |
| cp1_*_ff, beta1_*, vg_wiring_ff | Cp1 and beta1 of the model, and the extracted wiring capacitance on VG and TP, mean of the sides |
| dc_ota_effect_*_pct | largest change of the loop bench's three DC means when the OTA and threshold figures are made ideal |
| threshold_*_error_mv | threshold error referred to the input |

## Agreement with the transistors

The loop bench runs the model at the three DC levels that its transistor run measured, after its own
capacitance deck on the loop's netlist, with ideal OTAs and thresholds, and prints the largest
difference of the decoded means as model_diff_pct. The OTA and threshold figures are left out there
because they cost minutes a run and move a DC mean by only dc_ota_effect_*_pct, which the model bench
prints at every corner.
