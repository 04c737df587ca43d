# Clock generator

sakmod_clkgen turns the bench clock into the two non-overlapping phases with their early, delayed
and complementary copies, the CMFB and logic clocks and the comparators' latch clock. It has 90
sg13_lv devices, 5 rppd resistors and 5 cap_cmim capacitors, against 123 devices in the first
version. Every delay is a passive RC.

## Design

CLK enters through a gate latch (EN), an AOI21 with an inverter. EN is set while CLK is low and
PD is low, holds through CLK high, and is cleared by PD at once. The phase 1 core is a NAND3 of
CLK, EN and the phase 2 feedback F2B, whose output is C1B. The phase 2 core is a NOR3 of CLK, PD
and the phase 1 feedback F1, whose output is C2. Each feedback is an RC from the other side (C1
to F1 through 111 kohm and 41 fF, C2B to F2B through 123 kohm and 41 fF), and its delay sets the
non-overlap time.

The gates that sense these ramps are ratioed on purpose. In the NAND3 the F2B pmos is as wide as
each nmos of the stack, so C1B falls late on the rising F2B ramp, once that pmos is nearly off.
In the NOR3 the F1 nmos is strong against the pmos stack, so C2 rises only when F1 drops near
Vtn. Both trip points move later on the ramp at the fast corner, where the gates are fastest, and
earlier at the slow corner. The two effects offset each other, so the non-overlap moves by a
factor of 1.7 over the corners and crossings, where gates with centred trip points gave a factor
of 2.8 (see the note on the non-overlap spread).

C1 and C2 are the early phases. P1E and P2E are C1 or HOLD and C2 or HOLD, each a NOR2 with an
inverter. The late phases come from a lead RC (59 kohm, 41 fF) that charges from P1EB or C2B and
is cleared by an nmos on C1 or C2 when the phase starts. P1 is an inverter of L1B and P2 is a
NOR2 of L2B and HOLD, so P1 and P2 rise with their early phase and fall about 3 ns after it.

P2D is the AND of P2 and D2, a copy of P2 delayed by 257 kohm and 100 fF. It rises about 20 ns
after P2 and falls with P2, from one delay, so it is the same at 1 MHz and 4 MHz. The NAND2 that
senses D2 has 0.5u/0.5u devices on D2 to keep its crossover current small on the slow ramp, so
P2DB falls over about 7 ns (10% to 90%). This only delays the pmos half of the INT1 bottom-plate
short. P2D, which drives its nmos half and the DAC's P2D buffer, rises in about 1.3 ns.

LAT is a NOR3 of P1E, D2 and PD, followed by two inverters that drive the seven comparators. It
rises once P1E has fallen and falls when D2 passes the NOR3's trip point, about 2 ns after P2D
rises. The comparators are therefore back in precharge about 20 ns into phi2, while P2E still holds
the summer top plates at the centre tap, and the summer is reset in the state that they decide
from. LAT takes D2 rather than P2D because P2D falls 1.9 to 4.0 ns before phi1 starts (the phi2d
gap). A NOR of P2D would pulse LAT high in that gap, and the comparators would take a new decision
just before LCLK. D2 decays for tens of ns after P2 falls, well into phi1, where P1E already holds
LAT low. The D2 nmos of the NOR3 is 0.5u/0.5u, as in the P2DB gate, to keep the crossover current
on the slow ramp small, and the inverters square the edge. LCLK is a copy of C1, so the logic registers take
phi1 rising. RST is HOLD or RQ, and RSTB is its complement. RQ is HOLD delayed by a latch pair:
the master takes HOLD while C2 is high, the slave passes it on while C1 is high, each with a keeper
closed in the other phase. Since C1 and C2 never overlap, the pair has no race. RQ falls at the
first phi1 after the phi2 that follows the HOLD release, so the integrators stay in reset through
that phi2 and discard the first decision (see loop-first-decision.md). PD clears both latches, so
RQ is high in power-down. Unlike the first version, RST is also high in power-down, which ties
the integrator virtual grounds to the OTA outputs (pulled to VSS there) instead of leaving them
floating.

| output | normal operation | HOLD high | PD high (HOLD high) |
|---|---|---|---|
| P1, P1B | late phase 1 | high, low | high, low |
| P1E, P1EB | early phase 1 | high, low | high, low |
| P2, P2B | late phase 2 | low, high | low, high |
| P2E, P2EB | early phase 2 | high, low | high, low |
| P2D, P2DB | phase 2 delayed by about 20 ns | low, high | low, high |
| C1, C1B, C2, C2B | early phases | running | low, high, low, high |
| LCLK | early phase 1 | running | low |
| LAT | from the P1E fall to about 2 ns after the P2D rise | low (precharge) | low (precharge) |
| RST, RSTB | low, high; high through the first phi2 after HOLD falls | high, low | high, low |

## Power-down release

The gate latch opens only while CLK is low. When PD falls while CLK is high, EN stays low until
CLK falls, phi2 starts then, and the first phi1 and LCLK edge come with the next full CLK high.
The wake sequencer therefore counts whole clock periods from its first edge on. PD rising clears
EN and stops C1 and LCLK within 1.7 ns, and C2 through its own PD input.

## Parked phases during HOLD

While HOLD is high the phases rest in the sampling phase: P1 and P1E are high, P2 and P2D low,
and P2E high, so the summer top plates are tied to the ladder centre tap, the DAC pair short and
the Cs1 input switches are closed, and no plate floats. LAT is held low because P1E is high.
The core keeps running, so C1, C2 and LCLK go on and the wake sequencer can count. The logic
releases HOLD a few ns after LCLK rises, inside phi1 and after C1 has risen, so P1 and P1E do
not move. P2E falls at once, and the phi1 then ends normally: P1E falls, LAT rises and P1 falls
about 3 ns later. HOLD is also high in power-down, since PD resets the logic, so the phases rest
in the same state there.

Note that HOLD must not fall between a CLK rise and the rise of C1, because P1E and LAT would
then pulse once. The logic clocks HOLD from LCLK, which rises with C1.

## Phase loads

The buffers are sized for the loads below. Gate area is taken from the switch sizes in
sakmod_int1_switches, sakmod_dac, sakmod_int2_network, sakmod_summer, sakmod_ota1 and sakmod_ota2
at about 9 fF/um2 for a switch that is on, plus an estimate for the wiring. The LAT load is the
charge that seven comparators draw on a LAT edge, 266 fF at tt (a transient of the seven cells on
an ideal ramp, outside CI), plus 20 fF of wiring, since the kickback dummies hold a channel only
over part of the swing. benches/clkgen.sp loads every output with these values.

| phase | gates | gate area (um2) | load (fF) |
|---|---|---|---|
| P1 | INT1 input nmos, DAC pair short nmos, INT2 input nmos, summer nmos | 6.3 | 80 |
| P1B | the pmos of the same gates | 9.5 | 105 |
| P1E | INT1 and INT2 top-plate nmos | 1.2 | 20 |
| P1EB | none | 0 | 5 |
| P2 | INT1 and INT2 top-plate nmos, INT2 short, summer shorts and x bottom reset | 3.0 | 50 |
| P2B | INT2 short pmos, summer short and x bottom reset pmos | 2.7 | 40 |
| P2E | summer top-plate reset nmos | 0.6 | 15 |
| P2EB | summer top-plate reset pmos | 0.9 | 20 |
| P2D | INT1 bottom short nmos, DAC P2D buffer inverter | 0.8 | 50 |
| P2DB | INT1 bottom short pmos | 0.9 | 20 |
| C1, C2 | 16 CMFB nmos of both OTAs each | 2.4 | 30 |
| C1B, C2B | 16 CMFB pmos of both OTAs each | 4.8 | 55 |
| LCLK | logic clock pins | | 30 |
| LAT | seven comparator tails, precharge pmos and kickback dummies | | 290 |
| RST, RSTB | INT1 and INT2 reset switches | 1.2 | 20 |

If a switch size changes in one of those cells, update the table and the loads in the testbench.

## Results

The figures below come from benches/clkgen.sp on the schematic, 4 MHz, with the loads above.
The corners were run with `signoff sim signoff/sakmod.toml clkgen --corner CORNER`, and the
crossings with `tclsh scripts/crossing.tcl build/signoff/sakmod.sim.clkgen/spec/clkgen/tt
CROSSING` from the tt run. Gaps are taken at 10% of the supply, delays at 50%. The slow corner
is already slow, cold and low, so slow_cold_low repeats it.

| figure | tt | slow | fast | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| nonoverlap_ns | 2.27 | 3.09 | 1.95 | 1.83 | 2.33 | 2.67 |
| phi2d_gap_ns | 2.60 | 3.98 | 1.93 | 2.16 | 2.94 | 2.71 |
| phi2d_delay_ns | 20.3 | 27.9 | 15.8 | 16.8 | 21.4 | 20.5 |
| lat_after_p1e_ns | 0.45 | 0.70 | 0.31 | 0.43 | 0.70 | 0.31 |
| lat_fall_after_p2d_ns | 2.25 | -3.00 | 5.31 | 3.81 | -2.63 | 7.88 |
| lat_gap_peak_mv | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| p1e_lead_ns | 3.05 | 4.29 | 2.40 | 2.60 | 3.21 | 3.26 |
| p2e_lead_ns | 3.10 | 4.32 | 2.46 | 2.67 | 3.24 | 3.34 |
| lat_before_p1_end_ns | 2.61 | 3.60 | 2.08 | 2.17 | 2.52 | 2.95 |
| power_clk_uw | 10.8 | 7.18 | 20.0 | 10.0 | 6.93 | 23.9 |
| idd_pd_na | 2.2 | 0.35 | 115 | 95 | 0.35 | 115 |
| release_to_clk_ns | 230 | 230 | 230 | 230 | 230 | 230 |
| release_to_lclk_ns | 236.7 | 239.7 | 235.2 | 235.7 | 237.5 | 236.8 |
| release_to_p1_ns | 237.2 | 240.5 | 235.5 | 236.2 | 238.3 | 237.2 |
| second_release_to_lclk_ns | 236.7 | 239.7 | 235.2 | 235.7 | 237.6 | 236.8 |
| pd_gate_ns | 1.06 | 1.68 | 0.64 | 1.00 | 1.68 | 0.64 |
| parked_edges | 0 | 0 | 0 | 0 | 0 | 0 |
| park_rail_mv | 0.36 | 0.32 | 1.41 | 1.43 | 0.44 | 1.30 |
| hold_lclk_edges | 4 | 4 | 4 | 4 | 4 | 4 |
| hold_c2_edges | 4 | 4 | 4 | 4 | 4 | 4 |
| hold_to_p2e_ns | 0.33 | 0.59 | 0.20 | 0.32 | 0.59 | 0.20 |

The testbench releases PD at 2.02 us, 20 ns into a CLK high, so release_to_clk_ns is the wait for
the next clock edge, and release_to_lclk_ns must exceed it. It releases HOLD 20 ns after the clock
edge at 3.0 us (10 to 15 ns after LCLK), and a second power-down from 4.30 us to 4.52 us, with
HOLD released together with PD, shows the gate on P1 itself (release_to_p1_ns). parked_edges
counts the edges of P1, P1E, P2, P2E, P2D and LAT from 0.1 us to the HOLD release, through
power-down and HOLD, and park_rail_mv is the largest distance of one of them from its rail there.
hold_lclk_edges and hold_c2_edges count the clock edges during HOLD (four are expected).

lat_fall_after_p2d_ns is the LAT fall less the P2D rise, both at 50%, and lat_gap_peak_mv is the
highest LAT level between the P2D fall and the next P1 rise, where LAT must stay low (under
0.01 mV at every corner). With the NOR2 LAT gate and its 35 fF load, the same testbench gave a
lat_after_p1e_ns of 0.13, 0.21 and 0.09, a lat_before_p1_end_ns of 2.92, 4.08 and 2.30, a supply
power of 8.48, 5.81 and 15.4 uW and an idd_pd_na of 2.0, 0.36 and 101 at tt, slow and fast. The
extra supply power is mostly the charge of the heavier LAT load, which the comparators no longer
draw from their own supply.

For comparison, the first version gave on this testbench at tt a release_to_lclk_ns of 0.62
(the short edge), 10 parked edges and a park_rail_mv of 1209, since its phases were low in HOLD.
Its non-overlap was 2.23, 3.33 and 1.59 ns at tt, slow and fast, its phi2d gap 2.41, 3.68 and
1.66 ns, and its supply power 10.0, 7.6 and 14.6 uW.

The whole-circuit wake deck at tt, 4 MHz (14 us of simulated time) took 377 s of CPU and 18819
time points with this generator and the double-tail comparator, and 733 s and 29600 time points
with the first generator in its place. Both ran the deck that
`signoff sim signoff/sakmod.toml wake --corner tt --at fast=1` writes, with ngspice and
`rusage all`, outside CI.

With the phases parked in power-down, the whole-circuit power-down bench gives 1.14 uA at fast
and 0.032 uA at tt with the lean comparator (1.39 uA and 0.045 uA before it), and 0.005 uA at slow
with the earlier comparator (`signoff sim signoff/sakmod.toml powerdown --corner CORNER`,
outside CI). Its operating point at slow, which had failed with the first generator, converges.

The supply power includes charging the phase loads. At 1 MHz it scales to about a quarter.
idd_pd_na is the supply current in power-down with the bench clock running, and it bears on the
power-down limit at the fast corner (ff, 1.32 V, 85 C).
