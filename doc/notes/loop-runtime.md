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

The loop run remains far over its 10 minute budget; the measured times are in the README's run-time
table and the miss is listed in signoff/pending. The remaining cost is the number of edge events a
clock (seven comparators resolving at different times, their SR latches, the clock generator's
phases and the DAC drivers) times about 700 PSP devices.

The lean comparator (see quantizer.md) cuts the seven comparators from 420 to 182 devices, and the
clock generator grows from 64 to 70, so the analog cells hold 530 MOS devices in place of 762. Its
second stage has no clock, and the comparators return to precharge on the shared LAT edge instead
of each on its own DONE chain. The loop bench has not been rerun with it yet. The wake deck at tt,
4 MHz ran through in 250 s of wall time with one other run on the machine.
