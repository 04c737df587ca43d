# Feedback DAC

sakmod_dac holds the switches and drivers of the seven DAC elements. Each element has two unit
capacitors in sakmod_int1_array, one on each side of INT1, whose bottom plates are DP and DN. In
phi1 a transmission gate shorts DP to DN, so both rest at the reference midpoint. On phi2d one
plate goes to VREFP and the other to VREFN, as the select line S of the element says. Every
element therefore draws the same charge from the reference each cycle, whatever the code.

The cell has 130 sg13_lv devices: 18 in each element and a P2D buffer of two inverters.

## Ports

| port | dir | description |
|---|---|---|
| S0..S6 | in | element select from the logic, changes only in phi1 |
| P1, P1B | in | phase 1 and its complement, close the pair short |
| P2D | in | phi2 delayed by about 20 ns, connects the plates to the reference |
| DP0..DP6, DN0..DN6 | inout | bottom plates of the positive and negative unit capacitors |
| VREFP, VREFN | inout | reference, 1.0 V and 0 V from the bench through 50 ohm each |
| VDD, VSS | supply | |

## Design

Each plate has two single switches: a pmos to VREFP and an nmos to VREFN. No switch is stacked in
series with another, so no plate path contains a small node that floats while both devices are off.
Each switch gate is a static net that is always driven:

| gate net | logic | closes |
|---|---|---|
| HI | S and P2D | DN to VREFN (nmos) |
| HIB | not HI | DP to VREFP (pmos) |
| LO | not S and P2D | DP to VREFN (nmos) |
| LOB | not LO | DN to VREFP (pmos) |

HI and LO each come from a pass-gate AND gate. A transmission gate passes the buffered P2D (P2DL) while
its select is high, and an nmos holds the net at VSS while the select is low. This gate has no
stacked devices and so no internal node. The select inverter of each element gives SB, and one
inverter on HI and one on LO give HIB and LOB.

S changes only while P2D is low. HI and LO are then both held low, so a select change never
reaches a plate switch. When P2D falls, every plate switch is open 0.6 ns later at slow and 0.23 ns
later at fast (HIB and LOB crossing half the supply). The pair short closes on P1, which comes
1.9 ns (fast) to 4.0 ns (slow) after P2D falls, so the drivers break before the short makes.

| phase | plate switches | pair short |
|---|---|---|
| phi1, HOLD or power-down (P1 high, P2D low) | all open | closed |
| phi2 before phi2d | all open | open |
| phi2d, S high | DP to VREFP, DN to VREFN | open |
| phi2d, S low | DP to VREFN, DN to VREFP | open |

In power-down and during the wake the clock generator parks the phases in phi1, so the pair short
is closed and every plate switch is open, as in ordinary phi1.

## Sizes

| device | size | reason |
|---|---|---|
| plate pmos to VREFP | 1u/0.13u | the strength of the former 2u + 2u series pair |
| plate nmos to VREFN | 0.75u/0.13u | a single 0.5u device settled slower than the former 1u + 1u pair |
| pair short | nmos 1u/0.3u, pmos 1.5u/0.3u | long devices conduct at mid-rail at 1.08 V and -40 C |
| gate transmission gates | nmos 0.3u, pmos 0.6u | drive about 3 fF of switch and inverter gates |
| P2D buffer | 1u/0.5u, then 2u/1u | the clock generator sees one small inverter in place of 14 switch gates |

## Timing

The figures below come from a hand-run deck of the DAC alone, outside the repository, at the
slow corner (ss, 1.08 V, -40 C, wcs capacitors), schematic, with all 14 unit capacitors, the reference through 50 ohm,
the top plates held at 0.3 V, P2D from a 50 ohm source with a 1.3 ns edge, and S0..S3 high. Times
are from P2D crossing half the supply until the plate stays within 1 mV of its reference.

| plate | to | former series stacks | this cell |
|---|---|---|---|
| DP0 | VREFP | 4.42 ns | 4.60 ns |
| DN0 | VREFN | 3.10 ns | 2.77 ns |
| DP4 | VREFN | 3.10 ns | 2.77 ns |
| DN4 | VREFP | 4.42 ns | 4.60 ns |

The pmos side starts about 0.3 ns later, through the buffer, the gate and the inverter, and then
settles slightly faster than before. At slow and 4 MHz, phi2d lasts about 93 ns.
