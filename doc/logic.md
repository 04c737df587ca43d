# DWA and wake logic

The logic (rtl/sakmod_logic.sv) holds the modulator in reset after a power-down release and then
rotates the DAC element selection by data-weighted averaging. It has one input vector and one
output vector, because the d_cosim library generator reorders scalar ports.

| vector bit | signal | direction | meaning |
|---|---|---|---|
| in[9] | PD | in | asynchronous reset, active high |
| in[8] | FAST | in | wake count 25 instead of 7 |
| in[7] | LCLK | in | register clock (rises with phi1) |
| in[6:0] | T6..T0 | in | comparator outputs (thermometer) |
| out[10] | HOLD | out | integrator reset and phase gating |
| out[9:3] | S6..S0 | out | DAC element select |
| out[2:0] | D2..D0 | out | DOUT, the code of the last cycle |

## Operation

While PD is high every register is zero, which is the idle state: HOLD is high, the pointer is
0 and the select lines are low. After PD falls, HOLD stays high until the 7th LCLK rising edge (FAST
low) or the 25th (FAST high) and falls on it. The first edge can come at any time within a clock
period of the release, so counting one edge more than the 6 us needs keeps the reset at 6 us or
longer. On every later LCLK rising edge the code
n (the number of set therm bits) is stored in DOUT and the pointer advances by n modulo 7.
Element i is selected while ((i - pointer) mod 7) < n. The selection is combinational, so it
follows the comparators within one gate path, and it is forced low during HOLD so that no
unknown therm level reaches the DAC drivers.

| register | width | reset | update on LCLK rising |
|---|---|---|---|
| run | 1 | 0 | set on the 7th (25th) edge |
| wake_count | 5 | 0 | counts edges while run is low |
| pointer | 3 | 0 | (pointer + n) mod 7 while run |
| dout | 3 | 0 | n while run |

## Builds

`make logic` builds three files in build/logic:

| file | use |
|---|---|
| sakmod_logic.so | Verilator library for d_cosim (ngspice vlnggen) |
| sakmod_logic_cosim.spice | subcircuit sakmod_logic: adc_bridge at vdd/2, d_cosim, dac_bridge, kit buffers on every output |
| sakmod_logic_cells.spice | subcircuit sakmod_logic: Yosys netlist on sg13g2_stdcell (typical Liberty), 130 cells, for the power benches |

Both wrappers have the ports of the sakmod top level's logic instance. The library path is
written into the d_cosim wrapper as an absolute path at build time. signoff also expands $ROOT
inside included files, because it reads every included project file into the run deck.

Decks that simulate the standard-cell netlist through clock edges need `.option reltol=1e-4
trtol=1`. With default tolerances the flops can miss a capture (see stdcell-flop-tolerance.md and
power-wake-count.md). A deck with an XSPICE device already runs at trtol 1.

## Verification

`tclsh benches/dwa.tcl` runs 100000 random codes (fixed seed) through a Verilator testbench,
50000 after a wake with FAST high and 50000 after a wake with FAST low, and compares HOLD, the
selection and DOUT with the pointer equation every cycle. It then runs an Icarus reset test
that holds therm, FAST and LCLK unknown through PD and counts output bits that are x or z after
reset. The script prints its figures only when every tool step has passed.

| figure | result | limit |
|---|---|---|
| mismatches | 0 | 0 |
| usage_integral_max | 0.8571 elements | 1.0 |
| reset_unknowns | 0 | 0 |

The usage integral is the running sum of each element's use minus n/7. It stays within 6/7 of
an element, so the element mismatch error is first-order shaped. The planted fault
tests/faults/dwa_mod8.patch wraps the pointer modulo 8 and gives 64421 mismatches.
