# Whole-circuit runs stop at switching edges

## What failed

Every whole-circuit transient could stop with "Timestep too small ... cause unrecorded" (or "trouble
with node vrefp"). A rerun of the same deck stops at the same instant. Options only moved the stop
(see the note "Loop runs stop at phi2d" and the toolnotes section on whole-circuit transients).
Before this fix, on the loop bench at tt:

| deck | stop |
|---|---|
| 4 MHz, xtrtol 7, logic bridges straight onto the kit buffers (`signoff sim ... loop --corner tt --at fast=1`) | 30.02 us, 27 ns after a CLK fall |
| the same deck with kit buffers on the logic inputs and 2 kohm after each output bridge | 26.77 us, 25 ns after a CLK fall ("trouble with node vrefp") |
| 1 MHz, same deck, from the supply ramp | 79 ns, inside the supply ramp |
| 1 MHz, from the power-down operating point | 96.02 us, 18 ns after a CLK fall |
| slow, 4 MHz (`signoff sim ... loop --corner slow --at fast=1`) | 9.53 us ("trouble with node vrefp") |

## Cause

The kit's MOS model is PSP103, compiled by OpenVAF and loaded through ngspice's OSDI interface. This
model has no voltage limiting, unlike SPICE's own MOS models, so a Newton iterate is not held near the
last solution. ngspice's OSDI load evaluates every device at the previous Newton iterate, and after a
failed step the retry at one eighth of the step starts from the iterate that failed.

When one step of a few nanoseconds crosses a fast internal edge, the first Newton iterates on the small
nodes of that edge overshoot. Once an iterate runs to hundreds of volts, the model's exponentials
overflow, the retry starts from that state, and every retry fails down to the smallest step, so the
solver names no node or only the first free node (vrefp).

This was found with the kit's PSP103 Verilog-A recompiled outside the repository with a strobe that
prints every device whose terminal voltages exceed 5 V in an iterate (a diagnostic build, never used
for a figure). In the 26.77 us run above, 1030 time points had such an iterate, and most recovered:

| block | time points whose first overshoot lay there |
|---|---|
| comparator 6 (self-timed DONE chain, NOR3 latch) | 296 |
| DAC (middle nodes of the series switch stacks, P2D enable) | 240 |
| summer | 111 |
| kit buffer on LCLK at the logic input | 65 |
| other comparators | 202 |

The fatal cascade started in the DAC, 27 ns after the CLK fall where P2D rises: the enable inverter
and the enable switches of all seven elements reached 5 to 20 V in the first iterate, and the next
iterate put 322 V on the HOLD buffer. The large cascades that recovered (2047 strobes at 12.78 us,
1786 at 21.52 us, 1765 at 26.28 us) all lay 24 to 27 ns after a CLK fall, at P2D as well. The 1 MHz
run stopped at P2D too. In the supply ramp the comparators' self-timed gates and the logic input
buffers ran away while every device was still below threshold (iterates of 1e13 V).

## First fix: circuit and benches

The circuit and the benches were first changed so that no small node swings within one step of a quiet
stretch:

- The DAC plate switches are single devices, each gated by a static NAND or NOR of its select line and
  P2D, with no series stack and no floating middle node (see the DAC guide).
- The comparator has 26 devices instead of 60. Its self-timed DONE chain is gone: the latch clock from
  the clock generator falls at the P2D rise, while P2E still holds the summer at reset, so the
  comparators return to precharge in the same state as before.
- The loop and wake benches start from the power-down operating point instead of a supply ramp. In
  power-down the phases rest in phi1 and no plate floats, so the operating point exists at every
  corner, and no run passes through a ramp where every device is below threshold.
- The logic's inputs pass through kit buffers, so the bridge sees full-swing edges, and each output
  bridge drives its kit buffer through 2 kohm, so no ideal ramp meets a gate.
- HOLD takes PD through a kit OR2. At the first operating point from power-down the d_cosim outputs
  still read 0, so HOLD was low and the phases were not parked there (tt runs, commit d6e6c82); the
  standard-cell logic, reset by PD, holds HOLD high, and the OR2 makes the d_cosim wrapper do the same.
  It alone did not let the slow operating point converge; the 1 Tohm shunt did.

## Runs after the first fix

The DAC change alone, with the old comparator, took the tt 4 MHz loop to its end for the first time
(mean_error_pct 0.1222, 33 minutes, see the note on the DAC series stacks). With every change above
(commit d6e6c82, `signoff sim signoff/sakmod.toml loop --corner C --at fast=0,1`, schematic) the runs
still stop:

| corner | 1 MHz | 4 MHz |
|---|---|---|
| tt | 43.03 us, 28 ns after a CLK fall | 13.28 us, 27 ns after a CLK fall |
| slow | operating point failed (before the 1 Tohm shunt) | operating point failed (before the 1 Tohm shunt) |
| fast | 41.03 us, 26 ns after a CLK fall | 19.78 us, 26 ns after a CLK fall |

With the shunt the slow 4 MHz run starts and stops at 8.03 us. The failed slow operating point shows
the mechanism directly: ngspice's last iterate holds NaN on the reference, input and analog nodes.

The stops have moved from the DAC to other edges of the same instants. The tt 4 MHz run took steps of
0.04 to 0.2 ns for 3 ns after the CLK fall, then doubled them to 3.4 to 4 ns during the quiet 20 ns
before P2D, where the LAT fall, the DAC gates and the summer reset meet. The DAC runs stopped at the C1
and LCLK edge instead, where the clock generator, the logic's input buffer on LCLK and the d_cosim
logic switch. Breakpoints every 2 ns from 12 to 42 ns after each CLK fall (four pulse sources in a copy
of the deck) only moved the stops again (tt 4 MHz at 9.25 us, fast 1 MHz at 53.5 us, a CLK rise), so
the long step is not confined to one window, and the fault stays open in signoff/pending.

The same decks at commit f2e0939, which also feed LCLK to the logic's bridge without a kit buffer,
stop at tt 1 MHz 65.02 us, tt 4 MHz 30.02 us, slow 13.03 us and 18.28 us, fast 9.03 us in both modes.
The two tt stops come where the step has doubled to 4.2 to 4.7 ns, 24 to 25 ns after a CLK fall. The
wake bench reaches its end in five of six runs and stops at slow, 4 MHz (7.78 us).

A copy of the tt decks of commit d6e6c82 with `.option reltol=1e-4` had not stopped after 51 minutes
of CPU in either mode and was ended unfinished, so that tolerance is both unproven and over the
run-time budget. The power bench, which carries the logic as standard cells at reltol 1e-4 and trtol 1,
reaches its end at tt in both modes, over 13 and 29 clocks.

## Loop function with the lean comparator

Two copies of the tt decks of commit c58ed03 with a largest step of 2 ns or 1 ns, run outside CI,
show that the largest step moves the stops too (4 MHz at 2 ns: 35.00 us, 2.2 ns after a CLK fall;
1 MHz at 2 ns: 275.03 us), but the 4 MHz copy at 1 ns reached its end in 1747 s of CPU. Its codes did
not follow the input: the decoded levels were -0.90, -0.65 and +0.88 of full scale for inputs of
-0.55, +0.08 and +0.62, with v1 up to 0.83 V. The same deck cut to 22 us decoded -0.691 with the
lean comparator and -0.549 with the former 60-device comparator.

The comparator was not the cause. The same 22 us deck, with v1, v2, the summer, the taps and the
select lines saved, showed three faults, each with its own note:

| fault | note | fix |
|---|---|---|
| first decision after the wake taken on u = 0 and integrated | loop-first-decision.md | RST held through the first phi2 |
| d_cosim lost select-line changes, so the DAC did not follow the code | logic-cosim-lost-output.md | logic as XSPICE gates |
| xtrtol 7 gave integrator steps 0.03 of full scale off, in step with the code | loop-runtime.md | loop at trtol 1 |

With all three fixes the tt 4 MHz deck decoded -0.543 over its first 10 settled clocks (12 us, v1
up to 0.42 V in the first clocks), 13 of its 18 decisions matched an ideal quantizer of
x + 2 v1 + v2 and the other 5 came out one code lower with u within 0.083 of full scale of a
threshold, and the integrators followed their equations within 0.009 of full scale. These decks ran outside CI; the loop bench in CI runs the same circuit.

## Stops after the first fix

A whole-loop run needs a step at each fast edge short enough that the first Newton iterate stays
near the solution. In the decks above the step grows to 4 ns in the quiet stretch before P2D and
meets the P2D, LAT and DAC edges there.

In the CI run of commit 8868dbb (gate-level logic, longer integrator reset, trtol 1) every loop run
still stops, 25 to 33 ns after a CLK fall: tt 168.0 us (1 MHz) and 92.0 us (4 MHz), slow 15.0 and
11.3 us, fast 61.0 and 78.8 us. Up to the stop they convert: the project's decoder on the partial
records gives -0.55 of full scale within 0.014 % at tt in both modes and at fast 4 MHz, and +0.08
within 0.0055 % at tt 4 MHz (README).

With the gate-level logic and the longer integrator reset (commit 3be0a5f) the slow 4 MHz wake run
stops at 8.03 us, 32 ns after a CLK fall, where LAT falls and P2D rises at slow; a copy of its deck
outside signoff stops at the same instant. The same copy with the diagnostic PSP103 build ran to
12.03 us instead (the diagnostic build moves the stop), and its last cascade lay in the second stages
of all seven comparators at the LAT fall: OR and the node between the DL-gated and the
cross-coupled pmos near -5 V in one iterate. That node is held only through a pmos passing a
low level while the comparator precharges. Two copies with the kit's antenna diodes (dantenna,
dpantenna) on every node of the clock generator and the DAC, or of every analog cell, as clamps
with limiting stopped at 1.50 us or failed their operating point, so clamps are no fix either. A copy
whose comparators hold that node low through an nmos on DL (and DR) while they precharge ran past
8.03 us and stopped at 15.03 us, 30 ns after a CLK fall ("trouble with node vrefp"): the stop moved
again, so that change was not taken.

## Fix: step windows

The circuit cannot supply the voltage limiting that the model lacks, so the loop and wake benches
keep the step short wherever an internal edge can come. Every internal edge follows a CLK edge within
a fixed delay: phi2, P2D, LAT and the DAC plates within about 35 ns of a CLK fall at every corner, and
phi1, LCLK, the logic and the select lines a few ns after a CLK rise (the non-overlap of 1.9 to 3.1 ns
and the gate delays). A PWL source that drives
only its own resistor (benches/step_windows.inc, included by both decks) puts a breakpoint every 2.5 ns from 2.5 ns before each CLK fall to 47.5 ns
after it, and from 2.5 ns before each CLK rise to 30 ns after it. After a breakpoint ngspice takes a
tenth of the spacing and doubles the step, so no step in a window exceeds 1 ns, and the first step
into an edge starts from a solution a fraction of a nanosecond old. Between the windows nothing
switches, and the step grows as before. The runs kept trtol 1, which the XSPICE logic sets, until
the 0.5 ns trains (doc/notes/loop-runtime.md).

| deck (copies outside CI, tt unless named) | result |
|---|---|
| tt, 4 MHz, largest step 1 ns everywhere | ran past 22.5 us (ended unfinished to free the core) |
| slow, 4 MHz, largest step 1 ns | ran past 23.5 us; the CI run of commit 8868dbb stopped at 11.3 us |
| windows to 57.5 ns after both edges, trtol 1, all six corners and modes | ended unfinished after 27 minutes at tt 181.5 and 48.3 us (1 MHz, 4 MHz), slow 189.5 and 51.8 us, fast 183.5 and 50.9 us, past the CI stops of tt 1 MHz and of slow and fast 1 MHz and slow 4 MHz |
| the same windows, 15 us | the v1 samples of 30 clocks within 0.025 mV of the deck without windows, every code the same |
| windows as in the benches, xtrtol 7 (`signoff sim ... loop --corner C --at fast=0,1` on a copy) | stopped at tt 1 MHz 88.03 us, fast 4 MHz 20.78 us and fast 1 MHz 98.03 us, each 26 to 27 ns after a CLK fall, inside a window |
| wake bench with the windows (`signoff sim signoff/sakmod.toml wake --corner slow --at fast=0,1`, and tt) | reached its end in all four runs: slow 4 MHz wake_us 6.571 (it stopped at 8.03 us before), slow 1 MHz 8.259, tt 6.569 and 8.257 |

At xtrtol 7 the step through the LAT fall and the P2D rise grew from 0.2 to 1.08 ns within the
window, and the run stopped on the 1.08 ns step; at trtol 1 the truncation-error control keeps the
same steps between 0.02 and 0.15 ns. The windows bound the step into an edge, and trtol 1 bounded
the step through it until 0.5 ns trains took that part: the benches now run at xtrtol 7 with a
breakpoint every 0.5 ns through P2D and LAT and for 5 ns after each CLK fall
(doc/notes/loop-runtime.md).

## Runs with the step windows

In the CI run of commit 29d8107 (`.ci/run`, schematic) every loop and wake run reached its end:

| corner | loop, 1 MHz | loop, 4 MHz | wake, 1 MHz | wake, 4 MHz |
|---|---|---|---|---|
| tt | mean_error_pct 0.0137, 3710 s | 0.0137, 3655 s | wake_us 8.257 | 6.569 |
| slow | 0.0137, 3509 s | 0.0082, 3500 s | 8.259 | 6.571 |
| fast | 0.0261, 3594 s | 0.0192, 3590 s | 8.255 | 6.568 |

The times are wall times on 8 shared cores. Before the windows these runs stopped at tt 168.0 and
92.0 us, slow 15.0 and 11.3 us and fast 61.0 and 78.8 us (loop), and at slow 4 MHz 8.03 us (wake).
The wake bench also reached its end at the four crossings in both modes (doc/crossings.md).

## The integrator release at ff_wcs

The loop bench at the crossing ff_wcs (ff, 1.32 V, 85 C, wcs passives; `tclsh scripts/crossing.tcl`
on a tt deck of commit 29d8107, outside CI) stopped at 1 MHz at 8.507 us, 6.9 ns after the CLK rise
where RST falls and the integrators leave reset. The truncation-error control had already cut the
steps there to 0.62, 0.26 and 0.16 ns. A copy whose rise windows put a breakpoint every 0.5 ns
(steps under 0.2 ns) ran through that edge to its 12 us end. The loop bench therefore adds a
breakpoint every 0.5 ns from 2.5 ns before to 20 ns after that one CLK rise, at the cost of less
than one clock's worth of points.

With that train (commit c55bc9a) the ff_wcs 1 MHz loop run reached its end: mean_error_pct 0.0206,
DOUT equal to therm in every cycle (doc/crossings.md).
