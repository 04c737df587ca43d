# Layout join notch

## Failure

The first join of sakmod_int1 passed LVS but failed DRC with four M4.b errors (Metal4 space or
notch under 0.21 um) in the gap between the DAC switches and the array, at y = +/-19.1 um.

## Cause

Each gap track was a 0.3 um Metal4 wire with a 0.5 um via pad at both ends. Where the two pins of
a net lie less than about 0.7 um apart in height (DP5 leaves the DAC at 19.4 um and enters the
array at 18.8 um), the two pads leave a notch in the narrower wire between them.

## Fix

The join draws every wire as wide as a via pad (0.5 um). The tracks keep their 1.0 um pitch, so
neighbouring tracks stay 0.5 um apart, and DRC of sakmod_int1 reports no error.
