# Differential kickback between comparators

## What failed

With the StrongARM latch the seven thresholds measured at the slow corner were not scaled
uniformly: referred to the comparator input the inner ones were within 5% of their taps and the
outer ones 12% and more above theirs, and comparators 0 and 6 did not fire within full scale.

## Cause

All seven comparators share the summer top plates. In a StrongARM latch the input-pair drains are
the regenerating nodes. When a comparator decides, one drain falls to ground first, that input
device enters triode and its gate draws extra charge from its input. Every comparator that is far
from its threshold decides early and pulls SP - SN toward zero while the comparator near its
threshold is still deciding. Near the outer taps five or six comparators push the same way, so the
error grows with the distance from the centre.

## Fix

The comparator is now a double-tail latch. The input pairs only discharge their precharged drains,
which fall together, so their kickback is mostly common mode. A separate cross-coupled latch with a
clocked pmos tail is released by the first-stage drains through two nmos and regenerates away from
the inputs.

The lean comparator keeps the separation: a dynamic preamp whose drains fall together, and an
unclocked second stage that regenerates on DL and DR only. The neutralizers of the double-tail cell
(a MOS capacitor from each input to the opposite drain) were left out. The threshold testbench
prints kick_dm_mv, the largest change of SP - SN across a decision at the last decision of each
window; its size is 17.0 to 17.2 mV with the lean cell against 19.6 to 24.8 mV with the double-tail
cell, over the three corners, and the outer thresholds are within 15 mV of ideal at every corner.
