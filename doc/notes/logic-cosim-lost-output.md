# d_cosim logic lost select-line changes in the loop

## What failed

A tt 4 MHz copy of the loop deck (12 us, outside CI, with the integrator reset of
loop-first-decision.md) ran away: from 8.0 us every code was 0, v1 ran to -1 V and v2 to -1.2 V.
With code 0 every select line must be low, but S1 and S2 stayed at 1.2 V for the rest of the run,
so the DAC fed back two elements and the integrators stepped by -0.12 of full scale a clock where
+0.45 was due.

## Cause

`eprint` of the logic's digital nodes showed the fault inside the logic model. At 8.0038 us and
8.0040 us therm fell from 1110000 to 0000000 in two input events 130 ps apart; the d_cosim outputs
s1_d and s2_d stayed 1 from then on, while DOUT took the new code 0 on the next LCLK. d_cosim
runs Verilator and cannot take back a step of it ("no support for abandoning the current
timestep" in the code model's header). When the analog step that carries an output change is cut
or rejected, XSPICE drops the pending output event, but Verilator has already moved on, computes
no new change and posts nothing again. The same lost events explain the earlier loop decks whose
DAC level did not follow their codes, so those decks' decoded levels do not judge the circuit.

## Fix

The loop and wake benches take the logic as XSPICE gates and d_dff flops, generated from the
Yosys generic-gate netlist of rtl/sakmod_logic.sv (`make logic`, sakmod_logic_gates.spice).
XSPICE backs up the events of its own primitives with a rejected analog step. The same 16 us deck
with the gate netlist held the select lines on their codes in all 34 P2D windows, and the
integrator steps followed x - y within 0.03 of full scale (see loop-first-decision.md for the
runs).
