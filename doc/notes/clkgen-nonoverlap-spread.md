# Non-overlap spread of the clock generator

## What failed

In the first cut of the 64-device clock generator the non-overlap came from two RC delays racing
each other, each sensed by a gate with its trip point near mid-supply. With the feedback RCs set
for 1.9 ns of non-overlap at the fast corner, the slow corner gave 5.4 ns, a factor of 2.8, and
with 3.3 ns at slow the fast corner was left with 0.65 ns. The runs were made with
benches/clkgen.sp on a SPICE draft of the cell, in the deck that `signoff sim` writes for the
clkgen bench.

## Cause

The trip point of a static gate, as a fraction of the supply, rises at the slow corner (high
thresholds, 1.08 V, -40 C) and falls at the fast corner. On an exponential RC ramp that moves the
crossing of the long feedback delay more than that of the short lead delay, in the direction of
the slower gates. The path from the F2B ramp to the rise of P1 also had five gate stages against
one on the other side.

## Fix

The sensing gates are ratioed so that their trip point moves the other way. The NAND3 on F2B has
a pmos as wide as each nmos of its stack, so it trips late on the rising ramp, once that pmos
is nearly off. The NOR3 on F1 has a
strong nmos, so it trips near Vtn. The inverter that drives P1 and the NOR2 that drives P2 have
wide nmos devices on their RC node. L1B is cleared by C1 instead of P1E, which takes two stages
out of the phi1 path. The non-overlap is now 1.92, 2.27 and 3.08 ns at fast, tt and slow, and
1.82 ns at fast_hot_low, the lowest of the crossings.
