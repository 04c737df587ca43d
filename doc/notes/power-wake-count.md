# Wake counter in the standard-cell power run

## What failed

The power bench carries the logic as kit standard cells and starts from a supply ramp. Its first
run at tt, 4 MHz (`signoff sim signoff/sakmod.toml power --corner tt --at fast=1`) reached its
end at 12.2 us, but HOLD never fell, so the measurement window was never found. LCLK ran from
2.63 us on, and HOLD should have fallen on its 25th edge at 8.63 us.

## Cause

A copy of the run's deck with the wake counter saved (schematic, tt, 4 MHz) showed that the
counter lost counts. After 38 LCLK edges it held 17. Several edges left the count
unchanged, and one set it back from 11 to 9 (at 5.63 us). At each such edge the counter outputs
fell from 1.2 V to about 0.1 V within one time step, before LCLK had started to rise, then rang
with alternating sign on the following points and settled back at their old value. The flops
therefore kept their old state.

The ringing is that of the trapezoidal rule on steps that are too long for the flop's internal
nodes. A deck that has an XSPICE device runs at trtol 1 (ngspice sets it), which is why the
loop and wake decks with the d_cosim logic count correctly. The power deck has no XSPICE device and
ran at the default trtol of 7. The logic alone, in a hand deck with its clock from a pulse source,
counted correctly at trtol 7, so the fault shows only with the step sequence of the whole circuit.

## Fix

The power deck sets `.option trtol=1` beside reltol = 1e-4. A copy of the run's deck with this
option, stopped at 4.5 us, counted each of its 8 LCLK edges, and D0 and the run flop stayed within
1 mV of ground. It took 201 s of CPU for 4.5 us, about the same as the run at trtol 7. The figures
of the full runs are in the README.

Any deck that simulates the standard-cell logic through clock edges needs both options.
