# DAC series switch stacks

## What failed

The loop deck (benches/loop.sp, xtrtol 7) stopped with "Timestep too small ... cause unrecorded" at
a fixed instant per deck, mostly 20 to 27 ns after a CLK fall, where P2D rises and the DAC elements
switch to the reference. A rerun of the same deck stops at the same instant.

## Cause

PSP103 through OSDI has no voltage limiting. When a time step of a few nanoseconds crosses a fast
edge, the first Newton iterates can overshoot to hundreds of volts, exp() overflows and the iterate
becomes NaN. ngspice then cuts the step by 8 and retries from that iterate, so every retry fails
down to delmin. With PSP103 and r3_cmc rebuilt to report any terminal voltage above 5 V in a Newton
iterate, such overshoots were seen 100 to 200 times in a 20 us run. Most recovered and a few did not.
About half of the first-iterate overshoots started in the DAC, 22 to 27 ns after the CLK fall, at
the middle nodes of its series switch stacks (XP, YP, XN and YN) and at the enable devices.

Each plate reached its reference through a select switch in series with a P2D enable switch. The
node between them has a few femtofarads and no conductance while either device is off, which is
true in phi1 for every stack and in phi2d for the stacks whose select is off. When P2D rises, the
enable gate kicks that node through its overlap capacitance, and nothing in the linearised circuit
holds it.

## Fix

The DAC was redrawn with a single switch from each plate to each reference, gated by a static net
that is always driven (see the DAC guide in doc/dac.md). HI = S and P2D and LO = not S and P2D come
from pass-gate AND gates, which have no stacked devices either. The cell now has 130 devices
instead of 86. The plate switches are as strong as the former pairs (pmos 1u, nmos 0.75u), and the
P2D buffer leaves the clock generator one small inverter to drive in place of 14 switch gates.

The first integrator's loop is unchanged. The stability bench on the schematic at 4 MHz, before and
after:

| figure | slow, before | slow, after | tt, before | tt, after |
|---|---|---|---|---|
| int1_pm_dm_deg | 84.27 | 84.22 | 78.05 | 78.00 |
| int1_pm_cm_deg | 88.50 | 88.72 | 89.75 | 89.63 |
| int1 OTA gain in phi2 (dB) | 44.28 | 44.36 | 44.91 | 44.96 |

## Loop runs

The loop bench was run with `signoff sim signoff/sakmod.toml loop` on the schematic. The deck
does not print rusage, so the times below are wall times of single-threaded runs, and the CPU time
comes from a copy of the same deck run by hand with `rusage all`, which follows the same time points.

| corner, mode | end | wall time | figures |
|---|---|---|---|
| tt, 4 MHz | reached its end (121.4 us) | 33.0 min, 2065 s of analysis, 57433 accepted and 14583 rejected points, 7.0 iterations a point | mean_error_pct 0.1222 (levels 0.0344, 0.1222, 0.0262), v1p_peak_mv 321.9, v1n_peak_mv 354.4, dout_mismatch_cycles 5 |
| tt, 1 MHz | stopped at 53.506 us | 4.1 min | none |
| slow, 4 MHz | stopped at 135.5 ns, in the supply ramp | 10 s | none |

No run stopped at phi2d. Each of the two stops lies in the step that crosses the rise of C1 and
LCLK, 6 to 10 ns after a CLK rise:

- slow, 4 MHz, at 135.5 ns: the supply is at 0.73 V and the phases are parked (HOLD high), so
  the DAC does not switch. With a largest step of 0.1 ns the same deck runs on, and the fastest
  edges after 135.5 ns are LCLK and the logic's kit buffer on its LCLK input (xin_lclk), at 142 ns.
  With that buffer replaced by 1 ohm in a copy of the deck, the run passed the ramp and stopped at
  4.633 us, again as C1B starts to fall, while HOLD is high and the DAC is idle.
- tt, 1 MHz, at 53.506 us: P2 and P2D have just fallen, every DAC switch is open, and C1B starts
  to fall. P2D, the DAC's P2DL, HI and LO show trapezoidal ringing of about +/-75 mV on alternate
  points after their fall, as the select lines do.

So the stops that remain start at the C1 and LCLK edge, where the clock generator, the logic's
input buffer and the d_cosim logic switch. They are not in the DAC, which is idle at two of them.
