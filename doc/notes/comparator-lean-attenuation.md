# Attenuation seen by the lean comparator

## What failed

With the lean comparator on the ladder drawn for g = 0.120, the thresholds of the threshold
testbench were about 2% beyond their ideal values. threshold_gain was 1.021 at tt, 1.022 at slow
and 1.008 at fast, and the largest error at tt was 19.4 mV referred to u, against 13.3 mV with the
double-tail comparator (`signoff sim signoff/sakmod.toml thresholds --corner C`, schematic, 4 MHz
phases).

## Cause

The comparators divide the summer signal while they decide, because the input pairs draw gate
charge from the floating top plates (see comparator-summer-kickback.md). That division depends on
the input stage and on how it is loaded during the decision. The lean cell has no neutralizers and
a different second stage, and the signal it sees is about 2% smaller. The spread over the corners
is smaller than before (1.008 to 1.022, against 0.950 to 0.994 with the double-tail cell).

## Fix

The tap units were shortened from 12.56 um to 12.34 um and the end resistors lengthened by
0.66 um each, which sets the ladder for g = 0.118 at the same current and centre tap. gdesign in
benches/comparator.sp is 0.1182, the ladder's own value from the operating point at tt. The
largest threshold error is then 6.9 mV at tt, 20.1 mV at slow and 8.2 mV at fast.
