# First decision after the wake

## What failed

During the wake HOLD parks the phases in phi1 with the summer top plates reset to the centre tap
while their bottom plates sit on x, v1 and v2. When HOLD falls, the summer therefore holds u = 0
whatever the input, and the first decision is taken on that: a tt 4 MHz copy of the loop deck
(outside CI) decided code 4 at u = -8.7 mV for an input of -0.55 of full scale, and the DAC fed
it back. The integrators started from an error of -0.69 of full scale (v1 = -0.68 V), the
quantizer was overloaded for the next clocks, and the deck did not settle to its input within
50 clocks (decoded -0.691, v1 up to 0.82 V). Which code comes first depends on the comparators'
offsets at u = 0, so one comparator version could start cleanly and another not.

## Cause

The first phi1 after HOLD has no phi2 before it, so the summer never resets with its bottom
plates at the centre tap before it samples. The integrators were released with HOLD and
integrated the first decision.

## Fix

The clock generator keeps RST high for one clock more: a latch pair clocked by C2 and C1 holds
HOLD through the first phi2 after HOLD falls and releases RST at the next phi1
(`signoff sim signoff/sakmod.toml clkgen --corner tt`: rst_after_p2_ns 3.3, RST falls 0.2 ns
before that phi1, schematic). The first decision is still taken and reported on DOUT, but the
integrators discard it. The summer resets in that phi2 as in every clock, and the second
decision sees u = x. The wake takes one clock longer.

With the reset and the gate-level logic (logic-cosim-lost-output.md), the 16 us tt 4 MHz deck
(outside CI) started with codes 1, 3, 0, 3 and its integrators followed v1 + x - y and v2 + v1
within 0.03 of full scale.
