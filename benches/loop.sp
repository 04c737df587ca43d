* sakmod loop: three DC levels on the whole circuit
.include $ROOT/spice/sakmod.spice
.include $ROOT/spice/sakmod_int1.spice
.include $ROOT/spice/sakmod_int2.spice
.include $ROOT/spice/sakmod_quantizer.spice
.include $ROOT/build/logic/sakmod_logic_gates.spice

* timing: the wake sequencer releases the loop on the 7th (25th) clock after PD falls
.param period = {1u / (1 + 3 * fast)}
.param wake = {7 + 18 * fast}
.param release = 1.1u
.param first = {period / 2 + ceil((release - period / 2) / period) * period}
.param start = {first + (wake - 1) * period}
.param switch1 = {start + 150.75 * period}
.param switch2 = {start + 300.75 * period}
.param stop = {start + 452 * period}

* input levels, fractions of full scale
.param x0 = -0.55
.param x1 = 0.08
.param x2 = 0.62
.param cm = 0.5

* supply, reference and input settled; the run starts from the power-down operating point
vdd vdd 0 {vdd}
vss vss 0 0

* reference, 50 ohm each
vrefp refp_source 0 {cm + vref / 2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {cm - vref / 2}
rrefn refn_source vrefn 50

* input, 50 ohm each side, 10 ns steps mid-phi2
vinp inp_source 0 pwl(0 {cm + x0 * vref / 2} {switch1} {cm + x0 * vref / 2} {switch1 + 10n} {cm + x1 * vref / 2}
+ {switch2} {cm + x1 * vref / 2} {switch2 + 10n} {cm + x2 * vref / 2})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {cm - x0 * vref / 2} {switch1} {cm - x0 * vref / 2} {switch1 + 10n} {cm - x1 * vref / 2}
+ {switch2} {cm - x1 * vref / 2} {switch2 + 10n} {cm - x2 * vref / 2})
rinn inn_source inn 50

* clock, 50 ohm and 1 ns edges, low when PD falls
vclk clk_source 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50

* PD high from the start, released while CLK is low
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rpd pd_source pd 50
vfast fast_source 0 {fast * vdd}
rfast fast_source fast 50

* modulator, DOUT into the next stage's inputs
xdut inp inn vrefp vrefn clk pd fast d0 d1 d2 vdd vss sakmod
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f

* In power-down the phases rest in phi1 and no plate floats, so the operating point exists.
* A 1 Tohm path from every node to ground lets the operating point converge at slow, where gmin and
* source stepping and the transient operating point fail without it; it draws about 1 pA a node.
.option rshunt=1e12

* step windows: no step onto an internal edge exceeds 1 ns (doc/notes/loop-stop.md)
.include $ROOT/benches/step_windows.inc

* Integrator release: RST falls a few ns after the CLK rise one period after HOLD falls. At the
* ff_wcs crossing (outside CI) the loop stopped 6.9 ns after that rise on steps of 0.16 to 0.6 ns;
* a breakpoint every 0.5 ns through that one rise keeps its steps under 0.2 ns.
vrst rstwin 0 pwl({start + period - 2.5n} 0 {start + period - 2n} 0 {start + period - 1.5n} 0
+ {start + period - 1n} 0 {start + period - 0.5n} 0 {start + period + 0n} 0
+ {start + period + 0.5n} 0 {start + period + 1n} 0 {start + period + 1.5n} 0
+ {start + period + 2n} 0 {start + period + 2.5n} 0 {start + period + 3n} 0
+ {start + period + 3.5n} 0 {start + period + 4n} 0 {start + period + 4.5n} 0
+ {start + period + 5n} 0 {start + period + 5.5n} 0 {start + period + 6n} 0
+ {start + period + 6.5n} 0 {start + period + 7n} 0 {start + period + 7.5n} 0
+ {start + period + 8n} 0 {start + period + 8.5n} 0 {start + period + 9n} 0
+ {start + period + 9.5n} 0 {start + period + 10n} 0 {start + period + 10.5n} 0
+ {start + period + 11n} 0 {start + period + 11.5n} 0 {start + period + 12n} 0
+ {start + period + 12.5n} 0 {start + period + 13n} 0 {start + period + 13.5n} 0
+ {start + period + 14n} 0 {start + period + 14.5n} 0 {start + period + 15n} 0
+ {start + period + 15.5n} 0 {start + period + 16n} 0 {start + period + 16.5n} 0
+ {start + period + 17n} 0 {start + period + 17.5n} 0 {start + period + 18n} 0
+ {start + period + 18.5n} 0 {start + period + 19n} 0 {start + period + 19.5n} 0
+ {start + period + 20n} 0)
rrst rstwin 0 1k

* KLU: the same time points as Sparse, 0.91 of its time (tt, 4 MHz, 55 clocks)
.options klu

.tran {period / 20} {stop}

.control
set num_threads=1
* the usual trtol of 7 in place of the 1 that the XSPICE logic sets (doc/notes/loop-runtime.md)
set xtrtol=7
save v(clk) v(xdut.hold) v(d0) v(d1) v(d2) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(xdut.vcmo)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(clk) v(xdut.hold) v(d0) v(d1) v(d2) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
+ v(xdut.t4) v(xdut.t5) v(xdut.t6) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(xdut.vcmo)
.endc
.end
