# Model: OTA1 flicker halved by a loop-gain ratio, and too high in OTA1 itself

## Failure
The model took OTA1's flicker at 1 kHz as the held phase 2 .noise density at INT1's plates times the
noise gain times int1_beta. At fast in the 1 MHz mode it used 377 nV/sqrt(Hz), where OTA1's own input
noise at 1 kHz with its feedback opened is 485 nV/sqrt(Hz) (this change's bench, no mismatch). The
report that found it gave 75.20 dB (1 MHz) and 75.35 dB (4 MHz) in fast sample 1 with the open-loop
figure, under the 76 dB of sndr_1mhz and sndr_4mhz.
No bench compared the model's flicker with OTA1's own noise, and none checked Cp1.

## Cause
- int1_beta is the loop gain over OTA1's gain at a hundredth of the loop's unity frequency. It reads
  0.15 at fast, 1 MHz, where Ci1 over the capacitance on VG, measured with OTA1 biased, is 0.29. The
  product halved the flicker, and Cp1 = Ci1/int1_beta - Ci1 - Cs1 - sum Cu came out near 3 pF,
  where Cvg gives 0.25 to 0.27 pF with the former OTA1. Why the Tian ratio reads low on INT1 was
  not found.
- The held phase floats VG, so it integrates the leakage noise of the VG nodes, which at 85 C
  dominates its output below about 10 kHz.
- In OTA1 itself (24u/0.5u pair, 4u/1u mirrors) the input pair gave 42 % of the flicker power at
  fast, 1 MHz, the diode loads 29 %, the output mirrors 16 % and the output sources 14 %.

## Fix
- The stability bench runs a .noise with VG held on its ties through 1 ohm, referred to the tie
  source on VGP (OTA1's own input noise), and drives VG against held outputs at 100 kHz for the
  capacitance on VG (Cvg). The model takes that noise at 1 kHz as OTA1's flicker, beta1 = Ci1/Cvg,
  and GBW1 as the loop's unity frequency over beta1, so the settling time constant is unchanged.
- The referral is Ctp/Cs1, the top plate's own capacitance from the capacitance deck: 2.08 to 2.09,
  against 2.0 for (Cs1 + sum Cu)/Cs1. scripts/referral_check.tcl, a transient at tt, 4 MHz, with the
  input pair's gates behind a 10 mV source in a copy of the extracted netlist, moved v1 2.077 times
  as far per clock as a 10 mV input (outside CI).
- Row model_flicker_source holds the model's flicker to the open-loop figure (0.95 to 1.05). With
  the former OTA1 and the held-phase formula it read 0.776 (1 MHz) and 0.900 (4 MHz) at fast
  without mismatch (`signoff sim signoff/sakmod.toml model --corner fast --samples 0` on a copy of
  commit 582ca15 with this change's benches, outside CI).
- The report's transient referral of 2.36 was not reproduced: scripts/referral_check.tcl gives
  2.077 at tt, 4 MHz.
- OTA1's input pair went from 24u to 96u (48 um2 a side) and its diode loads and mirrors from
  l=1u to l=1.5u: OTA1's input noise at 1 kHz fell from 487 to 305 nV/sqrt(Hz) at fast, 1 MHz, and
  from 476 to 254 nV/sqrt(Hz) at fast, 4 MHz. It cost 12 deg of int1_pm_dm at fast, 4 MHz (58.3 deg
  against 55); DRC and LVS of the redrawn OTA1 pass.

## Attempts on sndr_4mhz
1. Listed at the landing of commit d373f65: 75.88 dB in fast sample 1, OTA1 unchanged.
2. This change, OTA1 redrawn (model bench, 10 samples at each corner, `signoff sim signoff/sakmod.toml
   model --corner tt,slow,fast --samples 10` on commit 1233b73): 78.23 dB at worst (fast sample 9),
   79.10 dB at tt and 79.90 dB at slow; sndr_1mhz 77.51 dB at worst (fast sample 9). Met. The CI
   run of commit 15515aa gave the same figures.

## CI time
In the .ci/run of commit 1233b73 the six loop runs were still running after 120 minutes (85 minutes
in that of d373f65), and the run was stopped. The resize was taken out (commit 6054908), but the
.ci/run of that commit, with the former OTA1, ran every bench 1.5 to 2 times as long as that of
d373f65 (power 1414 and 2085 s against 925 and 1263 s, stability 122 to 174 against 61 to 81 s), so
the machine was slower. A loop deck cut to the wake and 24 clocks at tt, 4 MHz (level -0.55), run
side by side on the same netlists, took 610 s with the resized OTA1 and 620 s with the former one
(27658 and 27700 time points), so the resize was put back. The .ci/run of commit 15515aa, with
the resized OTA1, took 101 minutes (loop runs 5270 to 5477 s, power 879 and 1217 s, stability 56 to
77 s) and ended SIGNOFF PASS on both configurations.
