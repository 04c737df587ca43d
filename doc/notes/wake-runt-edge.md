# Runt clock edge at the power-down release

## What failed

In the wake runs at 4 MHz the first phi1 came 5.91 us after PD fell, under the 6 us of integrator
reset that the design asks for. At 1 MHz it came after 6.29 us.

## Cause

The benches release PD at 2.22 us, while the 4 MHz bench clock is high. The first clock generator
gated CLK with PD alone, so the release itself made a short phi1 and an LCLK edge, and the wake
sequencer counted it as the first of its 25 edges. The reset then lasted 24 periods less the time
since the last rise.

## Fix

The clock generator passes CLK through a gate latch that opens only while CLK is low. After a
release during CLK high the first phi1 and LCLK edge come with the next full CLK high, so the 25
edges span 24 whole periods from a clock edge. The wake sequencer is unchanged.

| corner and mode | reset_width_us | phi1_after_release_us | bias_settle_us | wake_us |
|---|---|---|---|---|
| tt, 4 MHz | 6.16 | 6.41 | 1.75 | 6.41 |
| slow, 4 MHz | 6.17 | 6.41 | 2.25 | 6.41 |
| fast, 4 MHz | 6.16 | 6.41 | 1.25 | 6.41 |
| tt, 1 MHz | 6.29 | 7.29 | 4 | 7.29 |
| slow, 1 MHz | 6.29 | 7.29 | 5 | 7.29 |
| fast, 1 MHz | 6.29 | 7.28 | 3 | 7.28 |

The figures come from the whole circuit on the schematics
(`signoff sim signoff/sakmod.toml wake --corner CORNER --at fast=1`, and `fast=0`), run outside
CI. At 4 MHz the release at 2.22 us falls in a CLK high, at 1 MHz in a CLK low. The slow 4 MHz run,
which had stopped at 16.0 us with "timestep too small", ran to its end. Since the phases are
now parked in phi1 during the wake, P1 is already high at the release, and the first P1 rise that
the wake bench finds is the one after the first converting phi1, one clock period after the end of
the reset. The reset width is the direct figure for the 6 us.

In the tt 1 MHz run the summer top plates sat at 0.4993 V when the reset ended, 0.2 mV from the
ladder centre tap, and within 4 mV of it from 1 us after the release on. This figure comes from a
copy of the run's deck with the two plates and the centre tap saved, run outside CI.

The clock generator's own testbench shows the gate alone: its release 20 ns into a CLK high gives
the first LCLK rise 236.7 ns later at tt, 6.7 ns after the next clock edge (see the clock
generator guide, Results).
