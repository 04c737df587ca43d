# Release window of the clock generator testbench

## What failed

Run on the first clock generator, which passes CLK as soon as PD falls, the extended testbench
printed a short first edge after the release at 2.02 us (0.62 ns) but none after the second
release at 4.52 us (235 ns), although both releases fall in a CLK high.

## Cause

The measurements of the second release started 10 ns after it, so they missed an edge that came
within a nanosecond of the release and found the next one.

## Fix

Both measurements start at 4.5 us, before the release, where LCLK is held low and P1 is parked
high, so the first rising edge they find is the first one after the release. The first version
now gives 0.62 ns and 0.90 ns there, and the new one 236.7 ns and 237.2 ns at tt.
