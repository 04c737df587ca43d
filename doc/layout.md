# First integrator layout

The first integrator is the drawn core of sakmod. One Magic script, layout/sakmod_int1.tcl, draws
its four leaf cells with the PDK's own device generators and joins them in the cell sakmod_int1.
`make layout` runs it and writes one GDS a cell to build/layout/. GDS and extraction output are
build products and are never committed.

![sakmod_int1 as drawn](sakmod_int1_layout.png)

The picture comes from `make doc/sakmod_int1_layout.png` (KLayout on build/layout/sakmod_int1.gds).

## Floorplan

The leaves sit left to right in signal order: DAC switches, capacitor array, integrator switches,
OTA1. The P side of the differential circuit is drawn above the horizontal axis and the N side
below it, as mirror images. Each leaf brings the nets of its neighbours out as Metal3 pins on the
facing edge. The joining cell wires each gap with one Metal4 track a net, entering from the left
on Metal3 and leaving to the right on Metal5. Supplies, phases and bias run on Metal4 buses above
and below the row, with Metal5 risers where a net has pins on both sides.

| cell | size (um) | devices | content |
|---|---|---|---|
| sakmod_dac | 79.1 x 45.2 | 130 MOS | seven identical slices at a 9.6 um pitch, DP switches above the axis and DN below |
| sakmod_int1_array | 148 x 144 | 42 cap_cmim, 30 dummies | 7 x 6 units of 10 x 10 um in a full ring of dummies |
| sakmod_int1_switches | 45 x 38 | 14 MOS | one guard ring a device, summing-node switches next to OTA1 |
| sakmod_ota1 | 71.6 x 74 | 64 MOS, 6 cap_cmim | three rows a half, guard ring round the cell |
| sakmod_int1 | 391.9 x 157 | all of the above | the joined core |

## Matching

- **Array.** Each half holds its sampling units (Cs1), integrating units (Ci1) and the seven DAC
  units of that side in three rows of seven. The groups are interleaved so that all three share
  one centroid on the vertical centre line, which keeps the Cs1/Ci1 and DAC/Ci1 ratios free of
  first-order gradients. Every P group and its N twin are centred on the array centre. Every unit
  is its own instance of the same cell with the same top-plate stub, and the ring of 30 dummies
  (both plates on VSS) gives the outer units the same surroundings as the inner ones.
- **Top plates and summing nodes.** TPP, TPN, VGP and VGN run on TopMetal1 only, over grounded
  Metal5 strips that shield them from the bottom-plate tracks. No clock line enters the array.
- **OTA1.** The input pair is a cross-coupled quad (M1 and M2 of eight 6 um fingers in each half,
  swapped between the halves, TAIL on the outer bars so that DA and DB carry the fewer drain
  bars) with dummies at both ends, in its own nwell on TAIL. The NMOS mirrors form
  common-centroid rows with dummies (M5A/M5B and M6A/M6B across the halves). A p+ ring on VSS
  surrounds the cell. The input gates leave the cell on short Metal2/Metal3 tracks away from the
  CMFB clock lines, which stay over the switch group.
- **DAC.** One procedure draws all seven slices, so every element sees the same switch and
  wiring. Each DP and DN output track runs the same length to the array, with a VSS shield on
  both sides.

Known asymmetries, all small against the 1.1 pF of each capacitor bank:

| where | what | size |
|---|---|---|
| array | each group's centroid lies 27 um above or below the array centre, because P is drawn above N | P/N gradient only |
| switches | the BSP-to-BSN short (MSN, MSP) sits in the upper half | one device pair |
| DAC | DP outputs carry more wiring than DN | 2.3 fF of about 36 fF |

## Checks

`signoff run signoff/sakmod_int1.toml` checks the drawn core on its own: KLayout DRC with the
PDK's deck, LVS with netgen against the xschem netlists (and spice/sakmod_int1.spice for the join),
capacitance-only extraction, and both int1 phase-margin rows on the flat extraction of sakmod_int1
at every corner in both modes. The whole-circuit benches of signoff/sakmod.toml simulate the same
flat extraction in place of spice/sakmod_int1.spice.

Figures of `signoff run signoff/sakmod_int1.toml` in the CI run of commit 7738128, with OTA1's
96u/0.5u input pair and 4u/1.5u mirrors (extracted):

| item | figure |
|---|---|
| DRC errors | 0 in all five cells |
| LVS | all five cells match (sakmod_int1: 252 devices after netgen's parallel merge, 31 ports) |
| wiring capacitance of sakmod_int1 | 2335 fF |
| int1_pm_dm | 58.3 deg (fast, 4 MHz) to 78.6 deg (slow, 1 MHz) |
| int1_pm_cm | 89.3 deg (slow, 4 MHz) to 93.3 deg (fast, 1 MHz) |
| planted fault dac_tab_short | caught by LVS of sakmod_int1_array |

The extraction puts 119 fF of wiring on each summing node (VGP, VGN), 114 to 115 fF on the
sampling top plates (TPP, TPN), 99 fF on BSP and BSN and 139 fF on each output (V1P, V1N). The
schematic had estimated 5 to 12 fF for these nets, so the drawn core is the slower one.

## Editing the layout

Each leaf is drawn by its own procedure (draw_sakmod_ota1, draw_sakmod_int1_array,
draw_sakmod_int1_switches, draw_sakmod_dac), and draw_sakmod_int1 joins whatever the leaves
bring out. The join reads each leaf's port pins and the instance lines of spice/sakmod_int1.spice,
so a moved pin needs no change in the join, but a pin must touch the leaf's edge that faces its
neighbour (or the top or bottom edge for supplies, phases and bias). Keep every other shape of a
leaf at least 1 um inside its bounding box, because the join owns the gaps.
