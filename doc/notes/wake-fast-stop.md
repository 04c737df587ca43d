# Wake run stop at fast, 4 MHz

## What failed

`signoff sim signoff/sakmod.toml wake --corner fast --at fast=1` (schematic, circuit and wake bench
of commit 62068a5, which start from a supply ramp and release PD at 2.44 us) stopped at 9.253 us with
"Timestep too small ... timestep = 1.5625e-20: cause unrecorded". The stop is 0.62 us after the end
of the integrator reset and 3 ns after a clock fall, where phi1 ends and phi2 starts. The run
therefore gives no wake figure. The slow runs in both modes and the fast 1 MHz run reached their end.

| run | wake_us | reset_width_us | bias_settle_us |
|---|---|---|---|
| slow, 4 MHz | 6.32 | 6.20 | 2.25 |
| slow, 1 MHz | 7.26 | 6.76 | 5 |
| fast, 1 MHz | 7.26 | 6.76 | 3 |
| fast, 4 MHz | stopped at 9.253 us | | |

## Cause

Not found yet. The deck carries the d_cosim logic and runs at trtol 1. The stop has the form of the
whole-circuit stops listed in the loop notes, which sit at the phase edges and the reference nodes.

## Fix

None that removes the cause, which is that of every whole-circuit stop (see the note on whole-circuit
stops). With the lean comparator, the DAC with static gates and the bench started from the power-down
operating point, the fast 4 MHz run reaches its end (6.32 us) and the slow 4 MHz run stops instead,
at 7.78 us (CI run of commit c58ed03). The row stays in signoff/pending.
