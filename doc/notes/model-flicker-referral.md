# Model: OTA1 flicker referred by the held phase's noise gain

## Failure
The first model run at tt (`signoff sim signoff/sakmod.toml model --corner tt --samples 0`) gave a
peak SNDR of 74.4 dB at 1 MHz, rising 1 dB for each dB of input up to -1 dBFS, so noise set it. The
.noise run of INT1's held phase 2 read an input flicker density of 1.67 uV/sqrt(Hz) at 1 kHz, with
its 1/f corner near 400 kHz. Over the 61 Hz to 7.8 kHz band that alone is about 112 uV rms, against
about 50 uV of folded white noise and kT/C.

## Cause
The held phase refers OTA1's input noise to the sampling plates by its noise gain, 1/beta1 times
Ci1/Cs1, with beta1 about 0.17 (OTA1's input capacitance included). That is right for the white part,
which the held phase samples at the end of phi2. Flicker moves much slower than the clock and acts
like an offset of VG. Each clock the top plates of Cs1 and the DAC switch from VCMI to VG and carry
that offset into Ci1, so it reaches the input by (Cs1 + DAC)/Cs1, about 2.0. Ci1 and OTA1's input
capacitance stay at VG and add nothing. The held-phase referral overstated the flicker by about 2.7.

## Fix
The stability bench prints the flicker density at INT1's plates (int1_flicker_in_nv) with beta1 and
the noise gain, and the model bench refers the OTA's own input flicker (output density times beta1)
by (Cs1 + sum Cu)/Cs1. The same tt run then gave 80.5 dB at 1 MHz and 80.7 dB at 4 MHz. The white
part keeps the held-phase estimate.

Later: the factor of beta1 in that fix halved the flicker; see doc/notes/model-ota1-flicker.md.
