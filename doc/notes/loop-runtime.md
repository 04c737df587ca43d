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

The loop decks now run at xtrtol 7 (the usual trtol), start from the power-down operating point and
save only the measured nodes. The lean comparator cuts the seven comparators from 420 to 182 devices,
the clock generator has 70 and the DAC 130, so the analog cells hold 574 MOS devices in place of 762.

The one loop run that reached its end (tt, 4 MHz, the new DAC with the old comparator, outside CI) took
33 minutes of wall time: 2065 s of analysis, 57433 accepted and 14583 rejected points and 7.0 Newton
iterations a point (see the note on the DAC series stacks). That is over the 20 minute budget. The
runs of the current circuit stop before their end (see the note on whole-circuit stops), so their
run time is not known, and the miss stays in signoff/pending.
