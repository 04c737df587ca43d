# Quantizer

The quantizer (spice/sakmod_quantizer.spice) contains the passive summer, the rppd ladder and seven
comparators. Comparator j compares SP - SN with Rj - R(6-j) and drives Tj. All thresholds below are
referred to the summer input u = x + 2 v1 + v2 unless a figure says otherwise.

## Summer

Each side has one 100 fF cap_cmim unit for x, two for v1 and one for v2, top plates on SP or SN.
In phi1 the bottom plates follow their signals through long transmission gates. In phi2 each pair
of bottom plates is shorted across sides, the x pair is also tied to the centre tap, and P2E resets
the top plates to the centre tap. The comparators latch while phi1 is still high.

The x bottom plates are tied to the centre tap because the input common mode equals it. The v1 and
v2 bottom plates are not, because their common mode is VCMO; see summer-common-mode-drift.md.

## Ladder

The ladder runs from VREFP through a 173 kohm end resistor, six 6.47 kohm tap units and a second end
resistor to an nmos series switch at VREFN, which PD opens. The lower end resistor is shortened by
the 0.9 kohm of the switch so that R3 sits at mid-reference. The taps step g/7 VREF, and the ladder
draws 2.6 uA at the typical corner (about 2.9 uA at fast with bcs resistors). The current was
lowered from 4.2 uA to keep the comparators and the ladder within 15 uW at 4 MHz. Each tap has
200 fF of cap_cmim to hold it against comparator kickback. In PD every tap rises to VREFP through
the ladder, so no tap floats.

The tap scale is set for g = 0.118, the attenuation that the comparators see. It is found from
benches/thresholds.sp, which prints threshold_gain, the least-squares ratio of the seven measured
thresholds to their ideal values. With the ladder drawn for g = 0.120 the lean comparator gave
1.021 at tt, 1.022 at slow and 1.008 at fast, so the tap units were shortened by 1.8% (g = 0.1182
from the operating point at tt) and the end resistors lengthened to keep the current and the
centre tap. This g includes the comparator input capacitance and the gate charge the comparators
draw while deciding (see comparator-summer-kickback.md); the summer alone, measured as SP - SN over
u in phi1, gives about 0.16. If the comparator input stage or the summer changes, run the testbench
again and scale the ladder by threshold_gain. benches/comparator.sp takes the same value as
gdesign, so its ideal tap difference is the ladder's own.

## Comparator

The comparator (26 devices) is a dynamic four-input preamp, an unclocked regenerative second stage
and a set-reset latch. Its only clock is LAT from the clock generator: high evaluates, low
precharges.

- The four input nmos (2 um by 2 um) share one tail on LAT. INP and REFN discharge DL, INN and
  REFP discharge DR; both are precharged to VDD. Because DL and DR fall together, the inputs see
  mostly common-mode kickback.
- Dummies (1.2 um by 2 um, source and drain on LAT) give back the gate charge the pairs draw when
  they turn on.
- In the second stage DL and DR hold OL and OR low through two nmos. The drain that falls first
  turns on its pmos, and a cross-coupled pair in series with those pmos regenerates. When both
  drains are low no current flows, and precharge clears OL and OR, so the stage needs no clock.
- The set-reset latch holds Q through precharge. OL and OR each drive one 1 um nmos that pulls one
  side of a pair of small cross-coupled inverters low, so both see the same load. PD clears Q
  through a third nmos.

LAT rises when P1E falls and falls with P2D, about 20 ns into phi2, while P2E still holds the summer
top plates at the centre tap (see clkgen.md). The comparators are therefore back in precharge
before the reset ends, and the summer is reset in the state that the comparators decide from. In
power-down LAT is low, the comparator is in precharge with no current, and Q is low.

The pairs have 0.5 V at their gates and the tail drop (about 30 mV) at their sources, which leaves
about 165 mV above threshold at the slow corner (ss, 1.08 V, -40 C).

## Results

The figures below come from `signoff sim` runs on the schematic, outside CI, with the lean
comparator and the ladder drawn for g = 0.118.

Comparator testbench (benches/comparator.sp), outer tap, referred to the comparator input and
measured against the ideal tap difference 6/7 g VREF, so the ladder error is included. The last
three rows are the crossings, run with scripts/crossing.tcl from the tt run:

| run | offset_mv | overdrive_mv |
|---|---|---|
| `--corner tt --samples 0` | -1.19 | 261 |
| `--corner slow --samples 0` | -0.63 | 179 |
| `--corner fast --samples 0` | -0.99 | 341 |
| `--corner tt --samples 30` | mean -0.3, sigma 4.9, row figure -15.1 (limit 40) | |
| `--corner slow --samples 30` | mean -0.8, sigma 4.8, row figure -15.3 (limit 40) | |
| fast_hot_low, ss_bcs, ff_wcs | -0.63, -1.17, -1.09 | 339, 179, 341 |

overdrive_mv is the mean gate overdrive of the signal pair when DL crosses mid-supply in the last
decision. The double-tail comparator gave a row figure of -14.3 mV at tt (mean -1.1, sigma 4.4) and
-15.6 mV at slow (mean -1.7, sigma 4.6). The mismatch draws follow the device order of the netlist,
so the two cells see different draws, and a sigma from 30 samples is uncertain by about 13%.

Threshold testbench (benches/thresholds.sp), thresholds referred to u, in mV:

| corner | T0 | T1 | T2 | T3 | T4 | T5 | T6 | threshold_error_mv | threshold_gain | power_quantizer_uw |
|---|---|---|---|---|---|---|---|---|---|---|
| ideal | -857 | -571 | -286 | 0 | 286 | 571 | 857 | | | |
| tt | -855 | -578 | -293 | 3 | 289 | 574 | 855 | -6.9 | 1.002 | 6.9 |
| slow | -850 | -589 | -304 | 4 | 306 | 591 | 843 | 20.1 | 1.006 | 5.3 |
| fast | -849 | -568 | -282 | 1 | 284 | 566 | 849 | 8.2 | 0.991 | 9.1 |

The largest error, 20 mV at the slow corner, is 0.07 LSB. At slow T2 and T4 sit 18 and 20 mV
outside their ideal values while T0 and T6 sit 7 and 15 mV inside, so no shared gain removes it.
power_quantizer_uw is the comparator supply and the ladder reference power at 4 MHz; the budget of
15 uW applies at the typical corner. The charge of the LAT load (about 290 fF) is now drawn by the
clock generator, about 1.7 uW at tt, and is counted in its power (clkgen.md).

The testbench also prints the kickback on the summer at the last decision of each window:
kick_cm_mv and kick_dm_mv are the largest changes of the top-plate common mode and of SP - SN from
just before LAT rises to 4 ns later, and summer_cm_mv is the largest distance of the common mode from
the centre tap just before LAT rises.

| corner | kick_cm_mv | kick_dm_mv | summer_cm_mv |
|---|---|---|---|
| tt | -33.5 | 17.0 | -23.1 |
| slow | -23.5 | -17.2 | -16.2 |
| fast | -46.0 | -17.1 | -28.3 |

With the double-tail comparator the same testbench gave, in that order, -45.4, 24.8 and -29.7 mV at
tt, -30.9, 22.3 and -14.8 mV at slow, and -34.7, 19.6 and -22.4 mV at fast, with threshold errors of
13.3, -47.6 and -25.0 mV and quantizer power of 14.9, 11.0 and 21.0 uW. The common-mode kick at fast
is larger than before, which moves both plates together and leaves the thresholds within 8.2 mV.

A threshold run takes 3 to 7 minutes on one core, depending on the load of the machine, above the
3 minute target; reltol = 1e-4 is needed, since the default tolerance moved the outer thresholds
by up to 40 mV.
