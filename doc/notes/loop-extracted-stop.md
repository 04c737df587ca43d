# Loop stop on the extracted first integrator

## Failure

In the CI run of commit 1a1207e, the first with the drawn first integrator, the loop at fast, 1 MHz stopped with "Timestep too small; time = 0.000369026,
timestep = 6.25e-20: cause unrecorded", 26 ns after a CLK fall, 80% through the record. The other
five loop runs reached their ends (77 to 89 minutes each, against 58 to 62 minutes on the
schematics).

## Cause

This is the stop of R14 (doc/notes/loop-stop.md) at the P2D rise and LAT fall, 17 to 30 ns after
the CLK fall at the fast corner. The flat extraction of sakmod_int1 adds 1160 wiring capacitors and moves
the time points, so a step that the 2.5 ns breakpoints allowed there diverged once.

## Fix

benches/step_windows.inc puts a breakpoint every 0.5 ns from 17.5 ns to 35 ns after each CLK fall,
as the integrator release already had after the same kind of stop at ff_wcs. The loop bench's
time-out rose from 120 to 150 minutes for the slower extracted runs.

All six loop runs reached their ends with it in the CI run of commit 97769ed. The breakpoints only
moved the step, and no minimal deck shows the cause yet, so the stop stays listed in
signoff/pending (loop-extracted-stop).
