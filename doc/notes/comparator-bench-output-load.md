# Comparator testbench stop on an unloaded output

## What failed

In the first 30-sample run of the comparator testbench with the lean comparator at tt, sample 29
stopped at 1.602 us with "Timestep too small ... trouble with node vrefp", 2 ns after a LAT rise.

## Cause

The servo had brought the input within a fraction of a millivolt of the threshold, so DL and DR
fell together and OL and OR resolved slowly. The set-reset latch began to flip while OL was still
rising, and its output Q had no load in the testbench, only the junctions and gates of the latch's
own 0.3 um devices. Newton failed on that regeneration even at the smallest step. The node named in
the message is not the cause; the reference node is simply the first one whose tolerance fails.

## Fix

The testbench now loads Q with 5 fF, the wire estimate that sakmod_quantizer puts on each T line.
Sample 29 then runs through, and so do all 30 samples of the repeated run.

## Start from the latch midpoint

A 30-sample run at slow then stopped in sample 5 at 12 ns, with the same message, before the first
LAT edge. The operating point had left Q and QB at about 0.55 V, the midpoint of the set-reset
latch, since PD stays low in this testbench and nothing clears the latch before the transient.
The testbench now gives a .nodeset of Q low and QB high, the state PD leaves in the circuit, and
all 30 samples run at tt and at slow.
