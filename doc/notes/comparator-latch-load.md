# Comparator latch load symmetry

## What failed

With all seven comparators on the summer at the slow corner every threshold sat about 65 mV
(referred to u) below its ideal value, including the centre one, although the centre comparator
alone on the summer was within 5 mV.

## Cause

OL drove a NOR2 of the SR latch and OR a NOR3, so the two latch outputs had different loads and a
comparator resolved "1" and "0" at different speeds. At the centre threshold three comparators
decide each way, and their kickback onto the shared summer top plates only cancels when both kinds
of decision have the same timing.

## Fix

Both halves of the SR latch are NOR3 (the spare input of the set half is tied to VSS), so OL and OR
see the same load. The common shift of the seven thresholds dropped to about 32 mV.

In the lean comparator the set-reset latch is a pair of small cross-coupled inverters, and OL and
OR each drive the gate of one 1 um nmos that pulls one side low. The PD clear is a separate nmos on
Q, so it adds no load on OR. The centre threshold of the threshold testbench sits 3.3 mV (tt),
3.5 mV (slow) and 1.2 mV (fast) above zero, referred to u.
