# Comparator outputs that flip at the latch-clock fall

## What failed

A tt 4 MHz copy of the loop deck (16 us, outside CI) whose LAT fell about 8 ns into phi2, from an
RC of 103 kohm and 100 fF on P2 in place of D2, changed the comparator outputs at the LAT fall in 16
of 34 clocks, about 14 ns after the decision, so the select lines, the DAC and DOUT took a code that
the comparators had not decided. With LAT from D2, as drawn, no output changed at the LAT fall in
34 clocks of the same deck at xtrtol 7 and in 58 clocks of a 22 us copy at trtol 1.

## Cause (not yet shown on the cell alone)

In the lean comparator both first-stage drains fall during the decision, so the second stage, two
cross-coupled NOR2s with DL and DR as inputs, leaves its hold state. At the LAT fall both drains
rise again. If the winner's drain rises first, its output falls while the loser's drain is still
low, and the loser's output can rise through its cross-coupled pmos for a moment; the output latch
takes that pulse as a decision. How far the drains have fallen when LAT falls sets which drain rises
first, so the timing of the LAT fall decides whether the race shows.

## Fix

None yet. With the drawn LAT timing (from D2) no comparator output changed between 10 ns after a
CLK fall and the next decision in any of the six loop records of the CI run of commit c1d3c05
(every corner and mode, 861 clocks up to their stops; read from the saved therm outputs outside
signoff). A comparator bench that releases the precharge at several times after the decision, and a
fix that keeps the second stage from leaving its hold state at precharge, are open in
signoff/pending (comparator-precharge-race).

The six whole loop records of the CI run of commit 29d8107 (every corner and mode, 450 clocks each)
were read for the times at which each therm line crosses VDD/2: every one of the 3798 crossings came
2.3 to 5.8 ns after a CLK fall, at the decision, and none near the LAT fall.
