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
xtrtol 7 gave 0.006 and 0.0015. The loop deck therefore ran at trtol 1, which the XSPICE logic sets,
at about twice the CPU time a clock, until the step windows below.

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
whole runs inside a window, so the benches kept trtol 1 until the 0.5 ns trains of the last section. chgtol 1e-12 wrecked the first converting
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

## KLU, xtrtol 7 and the fall train

With the 0.5 ns train from 17.5 to 35 ns after each CLK fall (doc/notes/loop-extracted-stop.md) no
step through P2D and LAT exceeds 0.5 ns at any trtol. Copies of the tt 4 MHz loop deck cut to 55
clocks, four side by side on 8 cores (outside CI, `rusage all`):

| deck | analysis time | accepted, rejected points |
|---|---|---|
| Sparse, trtol 1 (the bench before) | 702 s | 27666, 4059 |
| KLU, trtol 1 | 635 s | 27669, 4057 |
| Sparse, xtrtol 7 | 474 s | 21442, 1047 |
| KLU, xtrtol 7 | 440 s | 21438, 1046 |

At xtrtol 7 with KLU two whole 1 MHz runs stopped 3 ns after a CLK fall, at the comparators'
decision (tt 288.003 us, slow 357.003 us). The cause is not known: no minimal deck was made, so
the stop stays in signoff/pending (loop-fall-stop). The step windows now add a breakpoint every
0.5 ns for 5 ns after each CLK fall. With KLU, xtrtol 7 and that train, all six loop runs
(`signoff sim signoff/sakmod.toml loop --corner tt,slow,fast --at fast=0,1 -j 6`, extracted first
integrator, outside CI, beside two other runs on 8 cores) reached their ends. The figures in
brackets are those of the CI run of commit 15515aa at trtol 1:

| run | mean_error_pct | v1 peak per side | INT1 fit b, largest residual | wall time |
|---|---|---|---|---|
| tt, 1 MHz | 0.3352 (0.3352) | 296.4, 292.7 mV (273.2, 284.3) | 0.9666, 0.346 % (0.9662, 0.352 %) | 4237 s (5270 s) |
| tt, 4 MHz | 0.3352 (0.3420) | 282.1, 277.7 mV (278.2, 276.7) | 0.9750, 0.345 % (0.9745, 0.350 %) | 4200 s (5356 s) |
| slow, 1 MHz | 0.3077 (0.3008) | 276.8, 301.6 mV (276.4, 301.1) | 0.9544, 0.322 % (0.9540, 0.327 %) | 4278 s (5477 s) |
| slow, 4 MHz | 0.3008 (0.3008) | 281.3, 308.7 mV (274.0, 301.0) | 0.9663, 0.332 % (0.9663, 0.335 %) | 4302 s (5319 s) |
| fast, 1 MHz | 0.3695 (0.3695) | 273.0, 279.3 mV (273.1, 278.4) | 0.9709, 0.391 % (0.9710, 0.389 %) | 4411 s (5376 s) |
| fast, 4 MHz | 0.3695 (0.3695) | 269.8, 272.4 mV (268.1, 272.0) | 0.9749, 0.401 % (0.9752, 0.395 %) | 4427 s (5367 s) |

model_diff_pct is 0.0275 to 0.0412 and DOUT equals therm in every cycle, as at trtol 1. The CI
run of commit 7738128 printed the same loop figures, with loop runs of 4151 to 4434 s, and took
91 minutes in all (101 minutes for commit 15515aa). In the tt
1 MHz run the v1 peak sits 28.5 ns after a CLK fall, in a spike of about 1.5 ns at the DAC
switching that steps of 0.05 to 0.3 ns resolve; why it is 23 mV higher than at trtol 1 was not
traced. The wake bench takes the same options: in its six runs (`signoff sim ... wake`, outside CI)
wake_us is 8.2594 us at worst (slow, 1 MHz) and 6.568 to 6.572 us at 4 MHz, as in the CI run of
commit 15515aa, summer_cm_to_tap_mv moves by up to 1.7 mV, and the 4 MHz runs took 390 to 438 s
against 452 to 525 s. The power bench takes KLU alone (its logic needs trtol 1): at tt, 4 MHz
power_uw is 136.16 uW with either solver, in 1504 s against 1723 s side by side.

## Stability bench settling transient

The stability bench, which the model bench runs twice in every sample, settles the clocked
integrators with a transient of 10 us in both modes. In a tt 4 MHz copy (outside CI) it takes 5189
accepted points and 57 s of analysis, 47 s of it in device evaluation. Its largest step is 5 ns
(2 ns before): at tt, 4 MHz every printed figure is within 0.01 % of the 2 ns run in 0.64 of the
run time, and at slow and fast in both modes the worst phase margins are the same and every model
figure is within 0.05 % (`signoff sim signoff/sakmod.toml stability --corner slow,fast --at fast=0,1`).
KLU is not used there: ngspice runs no noise analysis with KLU.

