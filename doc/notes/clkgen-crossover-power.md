# Crossover current of the clock generator

## What failed

With the ratioed sensing gates in place the clock generator drew 24.9 uW at the fast corner and
11.9 uW at tt on benches/clkgen.sp, against 14.6 uW and 10.0 uW for the first version. The runs
were made on a SPICE draft of the cell, in the deck that `signoff sim` writes for the clkgen bench,
with each gate group on its own supply source. At the fast corner the NAND3 on F2B drew 4.2 uA,
the NOR2 that drives P2 2.9 uA, the NOR3 on F1 2.5 uA and the NAND2 on D2 2.2 uA.

## Cause

Every gate that senses an RC ramp conducts from both rails while its input crosses the band
between Vtn and VDD - |Vtp|. At 1.32 V with low thresholds that band is wide, and the ratioed gates
stay in it for several ns on a 5 ns ramp, or for over 20 ns on the phi2d ramp. Charging the
delay capacitors (about 0.5 pF in all) added about 3 uW at tt.

## Fix

The sensing gates were made as small as their loads allow, with the same ratios: NAND3 nmos 2u
and F2B pmos 2u, NOR3 pmos 3u and F1 nmos 1.5u, P1 inverter 2u/3u, P2 NOR2 nmos 2u and pmos 4u.
The D2 devices of the phi2d NAND2 are 0.5u/0.5u. The lead and feedback capacitors were cut from
79 fF to 41 fF and the phi2d capacitor from 195 fF to 100 fF, with longer resistors. The supply
power is now 8.5 uW at tt, 5.8 uW at slow and 15.4 uW at fast, with 18.4 uW at ff_wcs.
