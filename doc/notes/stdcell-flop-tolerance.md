# Standard-cell flops in a default-tolerance transient

## What failed

The synthesised logic (build/logic/sakmod_logic_cells.spice) was checked against the d_cosim
wrapper in a hand deck at 1 MHz, typical corner, with a clock, a wake sequence and seven therm
codes. With ngspice's default tolerances, all three DOUT flops kept 7 when the code went from 7
to 0, while the d_cosim wrapper and a gate-level Icarus run of the same netlist gave 0.

## Cause

At the clock edge the slave pass gate of sg13g2_dfrbpq_1 joins the master output to the old
slave node, and the master keeper must hold against that charge. The simulator took one 0.43 ns
step across the whole clock edge, so the internal clock pair and the master node moved together
and the master flipped. It is an integration error, not a cell fault: the same edge with
reltol=1e-4 (or method=gear) captures correctly, and a lone flop on the same edges works.

## Fix

Decks that simulate the standard-cell netlist must run with `.option reltol=1e-4` (or
method=gear). With reltol=1e-4 the two wrappers agree on HOLD, S0..S6 and D0..D2 over every
one of 17 clocks. The logic then draws 0.69 uA on average at 1 MHz, 1.2 V, typical.

In the whole circuit reltol=1e-4 was not enough: the power run at the default trtol of 7 lost
wake counts in the same way, and it needs trtol=1 as well (see power-wake-count.md). The
power-down bench holds every flop in reset and needs neither option.
