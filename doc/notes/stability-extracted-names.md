# Stability probes on extracted netlists

## Failure

The stability bench breaks the INT1 loops inside single capacitor instances (the plate resistor of
each Ci1 unit and of each CMFB capacitor is opened and replaced by a probe source). An extracted
netlist renames every device, and the flat extraction of sakmod_int1 also renames the inner nets
(xota.cmg becomes xota_cmg), so the deck's names no longer existed.

## Cause

Magic numbers the devices in the order it finds them, and signoff flattens a drawn cell with its
children. Only net names that LVS matched survive.

## Fix

benches/stability.tcl runs the bench as a command. It reads the netlist under test, finds each
capacitor of the deck again by its two terminals (the seven Ci1 units of a side are equal, so any
order serves), maps leaf nets through the instance lines of spice/sakmod_int1.spice when the first
integrator is flat, and rewrites the deck before ngspice runs. A count that differs from the
schematic's stops the run. On the schematic netlists the rewritten deck gave int1_pm_dm 78.0 deg
at tt, 4 MHz (`signoff sim`, before the leaves were drawn).
