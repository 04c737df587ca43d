# Early-phase lead of the clock generator

## What failed

With P1E leading P1 by about 1 ns, one comparator alone on the summer (the grounded-source version
described in comparator-summer-kickback.md) had its outer threshold at the slow corner 20 mV below
its tap. With P1 held 3.5 ns after LAT the same comparator was within 3 mV.

## Cause

At the slow corner the comparator takes 2.4 ns from LAT to its decision. When phi1 ended inside
that time, the bottom-plate switches of the summer turned off while the comparator was still
drawing charge from the top plates, so the charge injection and the floating bottom plates moved
SP - SN during the decision.

## Fix

The early-to-late RC of the first clock generator was made 33 kohm and 80 fF. P1E and P2E then
fell 2.6 ns before P1 and P2 at the typical corner, 3.8 ns at slow and 2.0 ns at fast, so LAT rose
at least 1.9 ns before phi1 ended and the bottom plates followed their signals through the whole
decision. The 64-device clock generator keeps this lead with an RC of 59 kohm and 41 fF: P1E falls
3.05 ns before P1 at tt, 4.28 ns at slow and 2.39 ns at fast, and LAT rises 2.92, 4.08 and 2.30 ns
before phi1 ends. benches/thresholds.sp uses the slow-corner timing.
