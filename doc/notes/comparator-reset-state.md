# Comparator state during the summer reset

## What failed

With the kickback dummies in place the summer common mode during phi1 still sat about 50 mV above
the centre tap at the slow corner, and every threshold moved.

## Cause

LAT stays high through phi2, so the summer top plates were reset in P2E while the comparators were
evaluated, with their input channels formed and their drains at ground. At the start of phi1 the
comparators returned to precharge, which moved the floating top plates by the released charge, and
the decision at the end of phi1 was taken from that state. The reset level and the decision level
therefore differed by the full precharge kick.

## Fix

The comparator returns to precharge by itself once it has decided. DONE is set when either latch
output rises and is cleared when LAT falls; LATI is LAT and not DONE and not PD. Two inverters delay
DONE so the SR latch has flipped before precharge clears the latch outputs. The summer is then reset
in the same state that the comparator decides from, and the common mode at the decision sits about
10 mV above the centre tap.

## Later change

The lean comparator has no DONE chain. The clock generator now lowers LAT about 20 ns into phi2,
with P2D, while P2E still holds the summer top plates at the centre tap, so every comparator is
back in precharge before the reset ends (see clkgen.md). With that comparator the common mode at
the decision sits 16 to 28 mV below the centre tap (summer_cm_mv of the threshold testbench: -23.1
at tt, -16.2 at slow, -28.3 at fast), against -29.7, -14.8 and -22.4 mV with the self-timed cell
on the same testbench.
