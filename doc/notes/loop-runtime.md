# Loop run time and timestep failures

## What failed

The first whole-loop runs took about 8 to 11 s of CPU a clock at 4 MHz, near 400 accepted time
points a clock, so a loop run of about 480 clocks needs more than an hour against a budget of 10
minutes. Two thirds of the points fell within 10 ns of the two clock edges. Runs with looser
tolerances stopped in mid-run with "timestep too small", always at the same instant.

## Cause

Any XSPICE device in the circuit (the d_cosim logic and its bridges) makes ngspice lower trtol from
7 to 1 for the whole circuit, so the truncation-error control takes short steps at every edge. The
deterministic stops came from the logic's input bridge, which had one threshold at VDD/2: a slow
edge near the threshold made the digital input toggle within one analog step.

## Fix

An input bridge with a gap (0 below 0.4 VDD, 1 above 0.6 VDD) moved one stop but caused another at
the first phi2d of a 4 MHz run, where the gap passed an unknown state, so the bridge keeps one
threshold at VDD/2. The whole-circuit decks with the d_cosim logic start from zero with a 200 ns ramp of the supply,
reference and input (uic), since the switched-capacitor nodes have no operating point. The power
decks, whose standard-cell logic stopped that ramp with "timestep too small" at the reference node,
start from an operating point with the supplies on.

Three ways to a shorter run were tried and dropped, because each stopped runs with "timestep too
small" at a clock edge: `set xtrtol=7`, which restores the usual trtol (with trapezoidal and with gear
integration); looser charge and current tolerances (`chgtol=1e-13 abstol=1e-10`), which cut the
points a clock by a further factor of two; and both together. The decks keep the simulator's
defaults.

## Still open

The loop decks start from the power-down operating point and save only the measured nodes. The lean
comparator cuts the seven comparators from 420 to 182 devices, the clock generator has 90 (20 of
them in the reset latch pair) and the DAC 130.

The loop decks ran at xtrtol 7 (the usual trtol) until the logic became XSPICE gates. With the lean
comparator, xtrtol 7 is not accurate enough for the charge transfer: in a tt 4 MHz copy of the loop
deck (16 us, outside CI) the integrator steps missed v1 + x - y by up to 0.030 of full scale and
v2 + v1 by up to 0.0125, in step with the code; the same deck at trtol 1 missed by at most 0.009 and
0.0027, and at xtrtol 7 with reltol 1e-4 by 0.0075 and 0.0023. With the former 60-device comparator
xtrtol 7 gave 0.006 and 0.0015. The loop deck therefore runs at trtol 1, which the XSPICE logic sets,
at about twice the CPU time a clock.

The one loop run that reached its end before the step windows (tt, 4 MHz, the new DAC with the old comparator and xtrtol 7,
outside CI) took 33 minutes of wall time: 2065 s of analysis, 57433 accepted and 14583 rejected
points and 7.0 Newton iterations a point (see the note on the DAC series stacks). That is over the
20 minute budget, and trtol 1 doubles it. The runs of the current circuit stop before their end or
reach the bench's 60 minute limit (see the note on whole-circuit stops), so their run time is not
known, and the miss stays in signoff/pending.

## Step control with the step windows

The loop bench now sets a breakpoint every 2.5 ns around each CLK edge (see the note on whole-circuit
stops). Copies of the tt 4 MHz loop deck, cut to 15 us (about 30 converting clocks after the wake),
ran outside CI on the loaded 8-core machine; the loop measurement's INT1 step fit (dv = b (x - y) +
a v1 + c over the settled clocks, printed by every loop run as int1_gain, int1_leak and
int1_step_residual_pct) was applied to their records:

| deck | analysis time | accepted, rejected points | points a converting clock | b, a | largest step residual |
|---|---|---|---|---|---|
| no windows, trtol 1 (the bench before) | 303 s | 14507, 4867 | 357 | 0.9830, -0.0105 | 0.0036 % FS |
| windows to 57.5 ns after both edges, trtol 1 | 411 s | 25688, 4766 | 538 | 0.9831, -0.0105 | 0.0034 % FS |
| windows to 47.5 and 20 ns, xtrtol 7 | 185 s | 13504, 1163 | 263 | 0.9830, -0.0106 | 0.0063 % FS |
| windows to 57.5 ns, trtol 1, chgtol 1e-13 | 237 s | 18565, 1330 | 351 | 0.9829, -0.0107 | 0.0015 % FS |
| windows to 57.5 ns, trtol 1, chgtol 1e-12 | 186 s | 16096, 83 | 294 | 0.947, -0.047 | 2.7 % FS |

The 0.03 of full scale that xtrtol 7 missed by before came from long steps across the edges: within
the windows xtrtol 7 fits the INT1 equation as closely as trtol 1. It still stopped three of six
whole runs inside a window, so the benches keep trtol 1. chgtol 1e-12 wrecked the first converting
clocks (v1 to -0.90 V), and 1e-13 lets the steps through the LAT edge grow to 0.3 ns, between those
of trtol 1 and of xtrtol 7, so neither is taken. About 290 of the 538 points a clock lie within
10 ns of the two CLK edges, where the truncation-error control of the logic's and the clock
generator's gates sets the step.

In the CI run of commit 29d8107 the six whole loop runs with the windows at trtol 1 took 3500 to
3710 s each on 8 shared cores, three times the 20 minute budget (signoff/pending). Their INT1 fit:

| corner | 1 MHz: b, a, residual | 4 MHz: b, a, residual |
|---|---|---|
| tt | 0.9819, -0.0112, 0.022 % FS | 0.9829, -0.0106, 0.024 % FS |
| slow | 0.9773, -0.0144, 0.022 % FS | 0.9777, -0.0116, 0.201 % FS |
| fast | 0.9844, -0.0093, 0.023 % FS | 0.9822, -0.0108, 0.130 % FS |

The fit has no term for OTA1's settling within the phase, and the slow and fast 4 MHz runs were not
repeated at tighter tolerances, so how much of their larger residual is the circuit's and how much
the step control's is not separated.
