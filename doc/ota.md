# Integrator OTAs

sakmod_ota1 and sakmod_ota2 are fully differential single-stage current-mirror OTAs with a pmos input
pair, nmos diode loads mirrored 1:2 to cascoded nmos outputs, and pmos output sources whose common gate
CMG is driven by a switched-capacitor common-mode feedback. Both cells have the same schematic and
differ only in sizes. Every current is a copy of the bias unit at VBP (pmos 5u/1u carrying IU, 1 uA
with FAST low and 4 uA with FAST high), so the OTAs scale with the mode.

## Ports

| port | dir | description |
|---|---|---|
| INP, INN | in | inputs, near VCMI in operation and near VCMO during the integrator reset |
| OUTP, OUTN | out | OUTP - OUTN = +A (INP - INN); common mode regulated to VCMO |
| VBP | in | gate of the bias unit; at VDD in power-down |
| VCMO | in | output common-mode reference, about 0.45 V |
| C1, C1B, C2, C2B | in | CMFB phases, running also while the integrators are held in reset |
| PD | in | high: every branch off and every internal node parked |
| VDD, VSS | supply | |

## Sizes

| device | OTA1 | reason |
|---|---|---|
| input pair M1, M2 | 96u/0.5u each, in weak inversion | 48 um2 a side sets OTA1's flicker; a low VSG near VCMI |
| diode loads M3, M4 and output mirrors M5A/B, M6A/B | 4u/1.5u each | the longer gate lowers their flicker referred to the input |
| output sources M7, M8 | 6 x 5u/1u | copies of the bias unit, so CMG settles next to VBP |
| cascodes M5C, M6C | 8u/0.5u | output resistance |

OTA1's own input noise at 1 kHz, from the stability bench's .noise with VG held (the model bench
prints it as ota1_noise_open_*_nv), and its contributions at fast in the 1 MHz mode from a .noise of
the schematic OTA1 with its inputs held at VCMI:

| device pair | contribution at 1 kHz, fast, 1 MHz mode |
|---|---|
| input pair | 112 nV/sqrt(Hz) a side |
| diode loads | 117 nV/sqrt(Hz) a side |
| output mirrors | 62 nV/sqrt(Hz) each of two a side |
| output sources | 110 nV/sqrt(Hz) a side |
| total | 303 nV/sqrt(Hz) (487 with the former 24u/0.5u pair and 4u/1u mirrors) |

## Currents

| branch | OTA1 | OTA2 |
|---|---|---|
| tail | 6 IU | 1 IU |
| each output | 6 IU | 1 IU |
| cascode bias | 1 IU | 1 IU |
| total, nominal | 19 IU | 4 IU |
| supply power, 4 MHz mode, typical | 85 uW | 18 uW |
| supply power, 1 MHz mode, typical | 21 uW | 4.4 uW |

## Common-mode feedback

Each side has a sense cap from the output to CMG and two switched caps. Bank A sits across the sense
cap while C1 is high and is recharged to VCMO - VBP while C2 is high; bank B does the opposite, so the
feedback acts in both phases. In steady state CMG - VBP equals the output common mode minus VCMO.
Because the output sources are copies of the bias unit, CMG settles within about 20 mV of VBP and the
output common mode within about 25 mV of VCMO at every corner. The caps are 100 fF in OTA1 and 50 fF in
OTA2, and the CMFB switches are transmission gates of 0.3 um devices, since CMG and VBP sit near
mid-rail at the slow corner.

In power-down CMG is parked on VBP, which the bias generator pulls to VDD, and the mirrors, the
cascode bias and the outputs are pulled to VSS. After the release the CMFB brings the output common
mode to VCMO within about four clocks.

## Performance

The figures below come from benches/stability.sp on the flat extraction of sakmod_int1 (OTA1 as
drawn) with the schematic bias generator, OTA2 and summer, in the CI run of commit 7738128. The
gain is the loaded gain from the OTA inputs to its outputs at 1 kHz in the integrator's own network,
the lower of the two phases. The margins are the lower of the phi1 and phi2 configurations; OTA1's
differential margin is set by phi1, where INT1 holds with a feedback factor near 0.9.

| corner | fast | OTA1 gain (dB) | OTA2 gain (dB) | int1 DM (deg) | int1 CM (deg) | int2 DM (deg) | int2 CM (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 42.3 | 41.9 | 70.6 | 93.0 | 82.9 | 86.9 |
| tt | 1 | 45.9 | 44.7 | 62.8 | 91.6 | 79.7 | 83.4 |
| slow | 0 | 38.7 | 37.0 | 78.6 | 92.9 | 88.1 | 87.9 |
| slow | 1 | 43.1 | 42.4 | 69.9 | 89.3 | 86.2 | 81.9 |
| fast | 0 | 44.5 | 44.4 | 65.3 | 93.3 | 79.3 | 86.5 |
| fast | 1 | 47.2 | 44.7 | 58.3 | 92.4 | 76.0 | 84.0 |

The larger input pair and the longer mirrors cost OTA1 12 deg of differential margin at fast, 4 MHz
(70.1 deg with the former sizes).

The constant-gm bias gives IU from 0.6 times nominal at the slow corner to 1.5 times at the fast
corner, and the loop speed follows it. The differential unity-gain frequency of the first integrator
in phi2 is 12.5, 19.1 and 25.8 MHz (slow, typical, fast) in the 4 MHz mode and 2.6, 4.8 and 7.3 MHz
in the 1 MHz mode (same runs).

With the former OTA1 sizes and on the schematics (not rerun since): at the slow corner in the 4 MHz
mode a one-LSB step (0.28 V differential) settled with a time constant of about 16 ns and ended phi2
within 0.3% of its final value; the open-loop gain of OTA1 stayed above 42 dB with each output 0.2 V
away from the output common mode, in both modes and at an input common mode of 0.3 V or 0.46 V; in
power-down both OTAs together drew 26 nA at the fast corner and 85 C.
