# Layout fault that shorted nothing

## Failure

The first version of the planted layout fault made the bottom-plate tab of DAC unit 3 also drop a
via onto the Metal4 track of unit 2. LVS still matched.

## Cause

Each bottom-plate track runs only from the array's left edge to its own unit. Unit 2 sits left of
unit 3, so its track ends before the column of unit 3, and the extra via landed on nothing.

## Fix

The fault now extends the tab of unit 2 onto the track of unit 3, which passes under it. LVS of
sakmod_int1_array then reports DP2 shorted to DP3 and DN2 to DN3.
