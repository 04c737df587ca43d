# Power-down operating point from mid-supply latches

## What failed

The power-down bench takes a second operating point with PD held high and the comparator latch
outputs, the therm lines and the logic flops set to VDD/2 by .nodeset. Three versions of it failed.

1. The first named the SR latch nodes of both comparator versions (qbi and qb). ngspice rejected
   the reloaded deck with ".nodeset syntax error" because one of the two names is missing in each
   version, and the bench printed no figure.
2. With only the latch outputs named, the operating point at slow failed gmin and source stepping
   and fell back to a transient operating point, which had not ended after 20 minutes
   (`signoff sim signoff/sakmod.toml powerdown --corner slow`, schematic).
3. With `.option rshunt=1e12` inside the `.if` block that holds the nodesets, the clocked figure at
   slow rose from 0.0050 uA to 0.0062 uA, because an .option card applies to both loads of the
   deck whatever the `.if` around it says.

## Cause

A .nodeset that names a missing node aborts the parse in ngspice 45, although a missing node
first gives only a warning. With PD high the bias is off and many nodes are held only by
capacitors and off devices, so the operating point at -40 C has almost no conductance to work with.

## Fix

The nodesets name only the latch outputs ol and or, which every comparator version has, and the
therm lines, so the SR latches start from their outputs. The bench sets `option rshunt=1e12` in
its control section after the reload, so the 1 Tohm paths act on the second operating point only.
Both operating points then converge by dynamic gmin stepping at slow. The figures per corner are
in the README.
