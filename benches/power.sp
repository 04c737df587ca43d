* sakmod power: supply and reference power while converting
.include $ROOT/spice/sakmod.spice
.include $ROOT/spice/sakmod_int1.spice
.include $ROOT/spice/sakmod_int2.spice
.include $ROOT/spice/sakmod_quantizer.spice
.include $ROOT/build/logic/sakmod_logic_cells.spice

* released a quarter period after a clock rise; 12 clocks after the reset ends, 8 of them measured
.param period = {1u / (1 + 3 * fast)}
.param release = {period / 2 + ceil((2.2u - period / 2) / period) * period + period / 4}
.param stop = {release + (8 + 18 * fast) * period + 13 * period}
.param cm = 0.5
.param x0 = 0.08

* supply, reference and input (50 ohm each), ramped together from zero
vdd vdd 0 pwl(0 0 1n 0 200n {vdd})
vss vss 0 0
vrefp refp_source 0 pwl(0 0 1n 0 200n {cm + vref / 2})
rrefp refp_source vrefp 50
vrefn refn_source 0 pwl(0 0 1n 0 200n {cm - vref / 2})
rrefn refn_source vrefn 50
vinp inp_source 0 pwl(0 0 1n 0 200n {cm + x0 * vref / 2})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 0 1n 0 200n {cm - x0 * vref / 2})
rinn inn_source inn 50

* clock and control
vclk clk_source 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 0 220n 0 221n {vdd} {release} {vdd} {release + 1n} 0)
rpd pd_source pd 50
vfast fast_source 0 {fast * vdd}
rfast fast_source fast 50

* modulator, logic as standard-cell transistors
xdut inp inn vrefp vrefn clk pd fast d0 d1 d2 vdd vss sakmod
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f

* timing constants for the measurements
vtime_period time_period 0 {period}
vtime_stop time_stop 0 {stop}
vhalf half 0 {vdd / 2}

* The standard-cell flops need reltol = 1e-4 and trtol = 1. With the default trtol of 7 (this
* deck has no XSPICE device to lower it) the wake counter dropped counts in the whole circuit,
* because steps across the LCLK edges were too long (see the note on flop tolerance).
.option reltol=1e-4 trtol=1
* KLU: power_uw as with Sparse to the printed digit, 0.87 of its time (tt, 4 MHz)
.options klu

* start from zero with a supply ramp, as the loop does
.tran {period / 20} {stop} uic

.control
set num_threads=1
save i(vdd) v(vdd) v(vrefp) v(refp_source) v(vrefn) v(refn_source) v(xdut.hold)
+ v(time_period) v(time_stop) v(half) v(d0) v(d1) v(d2)
run
let tcycle = v(time_period)[0]
let tend = v(time_stop)[0]
let threshold = v(half)[0]

* window: 8 clocks, starting 4 clocks after the reset ends
meas tran thold when v(xdut.hold)=threshold fall=1
let tfrom = thold + 4 * tcycle
let tto = tfrom + 8 * tcycle

* supply power, then reference power at the pins
let psupply = -i(vdd) * v(vdd)
let irefp = (v(refp_source) - v(vrefp)) / 50
let irefn = (v(refn_source) - v(vrefn)) / 50
let preference = irefp * v(vrefp) + irefn * v(vrefn)
meas tran supply avg psupply from=tfrom to=tto
meas tran reference avg preference from=tfrom to=tto
meas tran current avg irefp from=tfrom to=tto
let total = (supply + reference) * 1e6
let supply_uw = supply * 1e6
let reference_uw = reference * 1e6
let current_ua = current * 1e6

* the logic must convert: DOUT is not stuck over the window
meas tran d0_min min v(d0) from=tfrom to=tto
meas tran d0_max max v(d0) from=tfrom to=tto
meas tran d1_min min v(d1) from=tfrom to=tto
meas tran d1_max max v(d1) from=tfrom to=tto
let moving = ((d0_max - d0_min) + (d1_max - d1_min)) / v(vdd)[length(v(vdd)) - 1]

* print figures only when the run reached its end
let reached = time[length(time) - 1]
if reached < tend - 1n
  echo "Error: the transient stopped at $&reached s, before its end"
else
  echo "dout_swing = $&moving"
  echo "supply_uw = $&supply_uw"
  echo "reference_uw = $&reference_uw"
  echo "reference_current_ua = $&current_ua"
  echo "power_uw = $&total"
end
.endc
.end
