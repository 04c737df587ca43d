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

The figures below come from benches/stability.sp on the schematics with the bias generator
(sakmod_bias), run with `signoff sim signoff/sakmod.toml stability --corner C --at fast=0,1`. The
gain is the loaded gain from the OTA inputs to its outputs at 1 kHz in the integrator's own network,
the lower of the two phases. The margins are the lower of the phi1 and phi2 configurations.

| corner | fast | OTA1 gain (dB) | OTA2 gain (dB) | int1 DM (deg) | int1 CM (deg) | int2 DM (deg) | int2 CM (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 44.3 | 41.9 | 78.6 | 90.8 | 82.9 | 86.9 |
| tt | 1 | 44.9 | 44.7 | 78.0 | 89.7 | 79.6 | 83.4 |
| slow | 0 | 42.3 | 37.0 | 85.0 | 91.5 | 88.1 | 87.9 |
| slow | 1 | 44.3 | 42.5 | 84.3 | 88.5 | 85.9 | 82.0 |
| fast | 0 | 45.3 | 44.4 | 73.9 | 90.6 | 79.2 | 86.5 |
| fast | 1 | 44.9 | 45.0 | 72.6 | 90.1 | 75.9 | 84.0 |

The constant-gm bias gives IU from 0.6 times nominal at the slow corner to 1.5 times at the fast
corner, and the loop speed follows it. The differential unity-gain frequency of the first integrator
in phi2 is 13, 19 and 26 MHz (slow, typical, fast) in the 4 MHz mode and 3.5, 5.9 and 8.7 MHz in the
1 MHz mode. At the slow corner in the 4 MHz mode a one-LSB step (0.28 V differential) settles with a
time constant of about 16 ns and ends phi2 within 0.3% of its final value.

At the slow corner the open-loop gain of OTA1 stays above 42 dB with each output 0.2 V away from
the output common mode, in both modes and at an input common mode of 0.3 V or 0.46 V. In
power-down both OTAs together draw 26 nA at the fast corner and 85 C.
