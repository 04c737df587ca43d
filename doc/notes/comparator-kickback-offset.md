# Comparator kickback offset

## What failed

The first comparator testbench run at the typical corner, without mismatch, gave a threshold of
136 mV at the outer tap against an ideal 154 mV, an offset of -18 mV. Over 30 mismatch samples the
mean was -16.5 mV, more than half of the 40 mV limit before any mismatch.

## Cause

When LAT rises, the tail pulls the common source of both input pairs to ground and the four input
devices form their channels. The charge comes from the gates. The testbench drives INP and INN
through 50 ohm, so they hold, but the ladder taps sit behind tens of kohm and 200 fF and dip by
about 20 mV. The reference pair then has less overdrive than the signal pair, and with 171 mV
between its gates its current difference falls short. The error grows with the tap difference and
shrinks with overdrive (about dr ΔVcm / Vov).

## Fix

Each input got a dummy nmos of the same length whose source and drain are tied to the comparator
clock, sized so that the gate charge drawn when the pairs turn on is given back. This brought the
outer-tap offset without mismatch within 3 mV at every corner. In the double-tail comparator the
dummies were 1.2 um by 2 um (0.6 of the input area) on LATI, and the outer-tap offset without
mismatch was within 2.1 mV at every corner. The lean comparator keeps the same dummies with their
source and drain on LAT itself, and its outer-tap offset without mismatch is within 1.2 mV at every
corner and crossing.
