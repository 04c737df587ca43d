# Crossings

The specification's ranges allow process, supply, temperature and passives to meet in ways that the
three sign-off corners do not cover. Each block's shortest bench was run once, outside CI, at four
crossings:

| crossing | MOS | VDD | temperature | passives |
|---|---|---|---|---|
| slow_cold_low | ss | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

slow_cold_low is the slow sign-off corner itself and is listed for completeness. Each run takes the
deck of a `signoff sim` run at tt and rewrites its model sections, temperature and supply:

```
signoff sim signoff/sakmod.toml BENCH --corner tt [--at fast=F] [--samples 0]
tclsh scripts/crossing.tcl build/signoff/sakmod.sim.BENCH/spec/BENCH/RUN CROSSING
```

Every figure below comes from the schematics, run on 2026-12-23, except the rows marked extracted.
Those come from the flat extraction of the drawn first integrator, run on 2026-12-24 on the layout
that landed after commit 2d0c739, from
`signoff sim signoff/sakmod_int1.toml stability --corner tt --at fast=0,1` and scripts/crossing.tcl on
each run folder (a command bench's folder holds header.spice and its own deck, which the script
rewrites the same way). The stability runs were made on
commit 62068a5, before the DAC got its static gates (which moved the int1 margins by less than
0.1 deg at tt and slow, see the note on the DAC series stacks). The other runs were made on commit
a02c2f0, whose circuit is that of d6e6c82: the lean comparator, the DAC with static gates and the
clock generator with its LAT gate. The clock generator was run again on 2026-12-24 on commit 3be0a5f,
with its integrator reset latch; that rerun gave the same non-overlap and phi2d figures within
0.02 ns and the RST figures in its rows. The wake runs were made on 2026-12-24 on commit 29d8107,
with the step windows, from `signoff sim signoff/sakmod.toml wake --corner tt --at fast=0,1`, and
the loop runs likewise from a tt loop deck of that commit; their figures are those that
scripts/loop_post.tcl prints from each run's record.

## Results

| block | bench | crossing | figure | verdict |
|---|---|---|---|---|
| bias generator | startup, 1 MHz | slow_cold_low, fast_hot_low, ss_bcs, ff_wcs | ibias_ratio 1.000 at each, settling 0.54 to 0.64 us | met (0.98 to 1.02) |
| bias generator | startup, 4 MHz | all four | ibias_ratio 1.000 at each, settling 0.40 to 0.56 us | met |
| INT1 and INT2 | stability, 1 MHz | all four | lowest int1_pm_dm 75.8 deg (fast_hot_low), int1_pm_cm 90.6, int2_pm_dm 80.2, int2_pm_cm 86.6 | met (55 deg) |
| INT1 and INT2 | stability, 4 MHz | all four | lowest int1_pm_dm 75.2 deg (fast_hot_low), int1_pm_cm 87.8 (ss_bcs), int2_pm_dm 77.3, int2_pm_cm 81.4 (ss_bcs) | met (55 deg) |
| INT1 as drawn, extracted | stability of signoff/sakmod_int1.toml, 1 MHz | slow_cold_low, fast_hot_low, ss_bcs, ff_wcs | int1_pm_dm 83.3, 74.0, 81.2, 75.1 deg; int1_pm_cm 92.6, 92.5, 92.3, 92.1 deg | met (55 deg) |
| INT1 as drawn, extracted | stability of signoff/sakmod_int1.toml, 4 MHz | slow_cold_low, fast_hot_low, ss_bcs, ff_wcs | int1_pm_dm 80.6, 72.1, 77.2, 72.8 deg; int1_pm_cm 88.6, 91.2, 87.8, 91.1 deg | met (55 deg) |
| comparator | comparator, no mismatch | slow_cold_low, fast_hot_low, ss_bcs, ff_wcs | offset_mv -0.63, -0.63, -1.17, -1.09 | met (40 mV with mismatch, judged at tt and slow) |
| quantizer | thresholds | slow_cold_low | largest threshold error 20.1 mV, gain 1.006 | works |
| quantizer | thresholds | fast_hot_low | 19.5 mV, gain 1.023 | works |
| quantizer | thresholds | ss_bcs | -41.7 mV, gain 1.046 | works |
| quantizer | thresholds | ff_wcs | -55.5 mV (0.20 LSB), gain 0.936 | works; the largest error of any corner or crossing, listed in signoff/pending |
| clock generator | clkgen, 4 MHz | slow_cold_low | non-overlap 3.09 ns, phi2d gap 3.98 ns, phi2d delay 27.9 ns, LAT fall 3.0 ns before the P2D rise; RST released 5.0 ns after the first phi2 after HOLD | met (1.5 ns non-overlap) |
| clock generator | clkgen, 4 MHz | fast_hot_low | 1.83 ns, 2.16 ns, 16.8 ns, LAT fall 3.8 ns after; RST released 2.8 ns after that phi2 | met |
| clock generator | clkgen, 4 MHz | ss_bcs | 2.33 ns, 2.94 ns, 21.4 ns, LAT fall 2.6 ns before; RST released 3.9 ns after that phi2 | met |
| clock generator | clkgen, 4 MHz | ff_wcs | 2.67 ns, 2.71 ns, 20.5 ns, LAT fall 7.9 ns after; RST released 3.3 ns after that phi2 | met |
| whole circuit | wake, 1 MHz | slow_cold_low, fast_hot_low, ss_bcs, ff_wcs | wake_us 8.259, 8.256, 8.257, 8.257; reset 7.76 us; summer plates -1.71 to -0.41 mV from the tap | met (10 us) |
| whole circuit | wake, 4 MHz | slow_cold_low, fast_hot_low, ss_bcs, ff_wcs | wake_us 6.571, 6.568, 6.569, 6.570; reset 6.44 us; summer plates -0.65 to +0.38 mV from the tap | met |
| whole circuit | loop, 1 MHz | slow_cold_low, fast_hot_low, ss_bcs | mean_error_pct 0.0137, 0.0261, 0.0192; v1 peak up to 439.2 mV; DOUT equals therm in every cycle | met (0.5 % FS); v1 peak as at the corners (signoff/pending) |
| whole circuit | loop, 4 MHz | slow_cold_low, fast_hot_low, ss_bcs | mean_error_pct 0.0082, 0.0206, 0.0137; v1 peak up to 408.3 mV; DOUT equals therm in every cycle | met |
| whole circuit | loop, 1 MHz | ff_wcs | stopped at 8.507 us, 6.9 ns after the CLK rise that releases the integrators; with the 0.5 ns breakpoint train through that rise (commit c55bc9a) mean_error_pct 0.0206, v1 peak 401.7 mV, DOUT equals therm in every cycle | mended, met |
| whole circuit | loop, 4 MHz | ff_wcs | mean_error_pct 0.0192, v1 peak 442.9 mV, DOUT equals therm in every cycle (commit 29d8107) | met |

The threshold gain is the fitted slope of the seven thresholds against their ideal values, so 0.936
at ff_wcs means the thresholds sit 6% inside their design values there. The error is 0.20 LSB at the
summer output. No row of the specification holds it, and the quantizer is inside a second-order loop
that shapes it, but it is larger than any figure at the sign-off corners (20.1 mV at slow).

## Not run

The DAC has no bench of its own; the loop and wake benches hold it. The power bench, which holds the
whole circuit with the logic as standard cells and judges power at tt only, was not run at the
crossings. The logic's benches (dwa) have no analog corner.
