* sakmod wake: power-down release to settled bias and the first conversion
.include $ROOT/spice/sakmod.spice
.include $ROOT/spice/sakmod_int1.spice
.include $ROOT/spice/sakmod_int2.spice
.include $ROOT/spice/sakmod_quantizer.spice
.include $ROOT/build/logic/sakmod_logic_gates.spice

* release a quarter period after a clock rise, so CLK is high in both modes
.param period = {1u / (1 + 3 * fast)}
.param release = {period / 2 + ceil((1.2u - period / 2) / period) * period + period / 4}
.param stop = {release + 14u}
.param cm = 0.5
.param x0 = 0.08

* supply, reference and input (50 ohm each), settled; the run starts from the power-down operating point
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 {cm + vref / 2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {cm - vref / 2}
rrefn refn_source vrefn 50
vinp inp_source 0 {cm + x0 * vref / 2}
rinp inp_source inp 50
vinn inn_source 0 {cm - x0 * vref / 2}
rinn inn_source inn 50

* clock and control
vclk clk_source 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rpd pd_source pd 50
vfast fast_source 0 {fast * vdd}
rfast fast_source fast 50

xdut inp inn vrefp vrefn clk pd fast d0 d1 d2 vdd vss sakmod
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f

* bias probe: one more unit pmos on VBP, its drain held at mid-supply
xprobe probe_drain xdut.vbp vdd vdd sg13_lv_pmos w=5u l=1u
vprobe probe_drain probe_hold 0
vhold probe_hold 0 {vdd / 2}

* timing constants for the measurements
vtime_release time_release 0 {release}
vtime_stop time_stop 0 {stop}
vtime_period time_period 0 {period}
vhalf half 0 {vdd / 2}

* In power-down the phases rest in phi1 and no plate floats, so the operating point exists.
* A 1 Tohm path from every node to ground lets the operating point converge at slow, where gmin and
* source stepping and the transient operating point fail without it; it draws about 1 pA a node.
.option rshunt=1e12

* step windows: no step onto an internal edge exceeds 1 ns (doc/notes/loop-stop.md)
.include $ROOT/benches/step_windows.inc

* KLU and the usual trtol of 7, as in the loop bench (doc/notes/loop-runtime.md)
.options klu

.tran {period / 20} {stop}

.control
set num_threads=1
set xtrtol=7
save v(clk) v(xdut.p1) v(xdut.p2) v(xdut.rst) v(xdut.hold) i(vprobe) v(time_release) v(time_stop)
+ v(time_period) v(half) v(xdut.xquant.sp) v(xdut.xquant.sn) v(xdut.xquant.r3)
run

* keep the wake-up waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata wake.dat i(vprobe) v(xdut.hold) v(xdut.rst) v(xdut.p1)
let release = v(time_release)[0] + 0.5n
let tend = v(time_stop)[0]
let tfrom = tend - 2u
let threshold = v(half)[0]

* check that the release falls while CLK is high
meas tran clk_at_release find v(clk) at=release
let clk_high = clk_at_release / (2 * threshold)

* final bias current, then the end of the last clock period whose mean was outside 2% of it
meas tran ifinal avg i(vprobe) from=tfrom to=tend
let tcycle = v(time_period)[0]
let tstart = release
let tbias = release
while tstart + tcycle <= tend
  let tnext = tstart + tcycle
  meas tran icycle avg i(vprobe) from=tstart to=tnext
  if abs(icycle - ifinal) > 0.02 * abs(ifinal)
    let tbias = tnext
  end
  let tstart = tnext
end

* end of the integrator reset: the first conversion phase, then its phi2
meas tran trst when v(xdut.rst)=threshold fall=1 from=release
meas tran thold when v(xdut.hold)=threshold fall=1 from=release
meas tran tphi2 when v(xdut.p2)=threshold rise=1 from=trst

* summer top plates against the centre tap as the reset ends
meas tran sp_release find v(xdut.xquant.sp) at=trst
meas tran sn_release find v(xdut.xquant.sn) at=trst
meas tran tap_release find v(xdut.xquant.r3) at=trst
let summer_mv = ((sp_release + sn_release) / 2 - tap_release) * 1000
let summer_diff_mv = (sp_release - sn_release) * 1000

let reset = (trst - release) * 1e6
let phi1 = (thold - release) * 1e6
let phi2 = (tphi2 - release) * 1e6
let bias = (tbias - release) * 1e6
let wake = (phi2 + bias + abs(phi2 - bias)) / 2
let current = ifinal * 1e6

* print figures only when the run reached its end
let reached = time[length(time) - 1]
if reached < tend - 1n
  echo "Error: the transient stopped at $&reached s, before its end"
else
  echo "clk_high_at_release = $&clk_high"
  echo "bias_current_ua = $&current"
  echo "bias_settle_us = $&bias"
  echo "phi1_after_release_us = $&phi1"
  echo "reset_width_us = $&reset"
  echo "first_phi2_us = $&phi2"
  echo "summer_cm_to_tap_mv = $&summer_mv"
  echo "summer_diff_mv = $&summer_diff_mv"
  echo "wake_us = $&wake"
end
.endc
.end
