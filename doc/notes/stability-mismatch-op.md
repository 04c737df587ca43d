# Stability bench under mismatch

The model bench runs the stability bench at every mismatch sample, which the stability rows never
do. Three failures came up in the first runs with 10 samples at slow and fast
(`signoff sim signoff/sakmod.toml model --corner slow`, then `--corner fast`).

## First operating point
At slow the first operating point failed (gmin and source stepping) in samples 2, 6 and 7 at 1 MHz.
Some node of the parked circuit has no usable DC path for the stepping. The bench now has 1 Tohm
from every node to ground (rshunt), as the thresholds and comparator benches have.

## Phase 1 after the slew transient
In the 4 MHz runs of slow samples 1, 3, 4 and 5 the phase 1 operating point failed. It starts from
the last solution, which after the model's slew transient held a v1 step of 1 V. The bench now takes
the phase 2 operating point again after that transient.

## OTA2 at a rail (open)
At fast, 4 MHz, the held phase read OTA2's gain as 5.5 to 97 in 6 of 10 samples (about 170 in the
others and without mismatch), and the model's peak SNDR fell to 72.7 dB in sample 9 and 74.5 dB in
sample 1. With that sample's other figures and OTA2's gain set to 160, the model gives 76.3 dB at
-1 dBFS. The bench runs the integrators open loop, with the DAC at k = 4 and the input at its level.
Under mismatch OTA1's offset steps v1 every clock, OTA2 integrates v1, and over the 20 clocks of the
4 MHz run OTA2's outputs reach a rail (-730 mV differential in sample 9). The 1 MHz run has 4 clocks
and stays clear.

Tried, both outside CI and then taken out of the bench:

| change | result |
|---|---|
| integrators leave reset 4 clocks before the held phase, phases still 20 clocks | .op common mode 36 mV from the transient's at tt, 4 MHz, so the bench refused every corner |
| the same with 8 clocks | 28 mV at slow, refused |
| the same with 12 clocks | 17.7 mV at slow (limit 20 mV); sample 9 read OTA2's gain as 38.6 dB |
| six Newton steps of at most 20 mV on INT2's VG tie before the .op | sample 9 still at -679 mV differential, gain 26.8 dB |

The miss stays listed (signoff/pending, model-ota2-rail) until the held phase is taken at an operating
point that the loop holds.
