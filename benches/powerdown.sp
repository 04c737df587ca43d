* sakmod power-down: supply current with the bench clock running
.include $ROOT/spice/sakmod.spice
.include $ROOT/spice/sakmod_int1.spice
.include $ROOT/spice/sakmod_int2.spice
.include $ROOT/spice/sakmod_quantizer.spice
.include $ROOT/build/logic/sakmod_logic_cells.spice

* 4 MHz clock, PD from 20 ns on
.param period = 250n
.param from = 8u
.param stop = 10u
.param cm = 0.5

* supply, reference and input, 50 ohm each
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 {cm + vref / 2}
rrefp refp_source vrefp 50
vrefn refn_source 0 {cm - vref / 2}
rrefn refn_source vrefn 50
vinp inp_source 0 {cm}
rinp inp_source inp 50
vinn inn_source 0 {cm}
rinn inn_source inn 50

* clock and control
vclk clk_source 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 50
rpd pd_source pd 50
rfast fast 0 50

* PD for the clocked run, or held high for the latch operating point
.param latch_start = 0
.if (latch_start == 1)
vpd pd_source 0 {vdd}
.else
vpd pd_source 0 pwl(0 0 20n 0 21n {vdd})
.endif

* Latch and flop nodes start at mid-supply for the second operating point, so that a latch that
* can rest in a state drawing current is found. ngspice rejects the deck if a .nodeset names a
* missing node, so only the latch outputs (ol, or) that every comparator version has are named,
* and the SR latches start from their outputs (the therm lines).
.if (latch_start == 1)
.nodeset v(xdut.t0)={vdd / 2} v(xdut.xquant.xcmp0.ol)={vdd / 2} v(xdut.xquant.xcmp0.or)={vdd / 2}
.nodeset v(xdut.t1)={vdd / 2} v(xdut.xquant.xcmp1.ol)={vdd / 2} v(xdut.xquant.xcmp1.or)={vdd / 2}
.nodeset v(xdut.t2)={vdd / 2} v(xdut.xquant.xcmp2.ol)={vdd / 2} v(xdut.xquant.xcmp2.or)={vdd / 2}
.nodeset v(xdut.t3)={vdd / 2} v(xdut.xquant.xcmp3.ol)={vdd / 2} v(xdut.xquant.xcmp3.or)={vdd / 2}
.nodeset v(xdut.t4)={vdd / 2} v(xdut.xquant.xcmp4.ol)={vdd / 2} v(xdut.xquant.xcmp4.or)={vdd / 2}
.nodeset v(xdut.t5)={vdd / 2} v(xdut.xquant.xcmp5.ol)={vdd / 2} v(xdut.xquant.xcmp5.or)={vdd / 2}
.nodeset v(xdut.t6)={vdd / 2} v(xdut.xquant.xcmp6.ol)={vdd / 2} v(xdut.xquant.xcmp6.or)={vdd / 2}
.nodeset v(xdut.xlogic.n_run)={vdd / 2} v(xdut.xlogic.n_pointer_0_)={vdd / 2}
.nodeset v(xdut.xlogic.n_pointer_1_)={vdd / 2} v(xdut.xlogic.n_pointer_2_)={vdd / 2}
.nodeset v(xdut.xlogic.n_wake_count_0_)={vdd / 2} v(xdut.xlogic.n_wake_count_1_)={vdd / 2}
.nodeset v(xdut.xlogic.n_wake_count_2_)={vdd / 2} v(xdut.xlogic.n_wake_count_3_)={vdd / 2}
.nodeset v(xdut.xlogic.n_wake_count_4_)={vdd / 2}
.nodeset v(d0)={vdd / 2} v(d1)={vdd / 2} v(d2)={vdd / 2}
.endif

xdut inp inn vrefp vrefn clk pd fast d0 d1 d2 vdd vss sakmod
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f

* measurement window
vtime_from time_from 0 {from}
vtime_stop time_stop 0 {stop}
vsupply supply_level 0 {vdd}

.tran 5n {stop}

.control
set num_threads=1
save i(vdd) v(refp_source) v(vrefp) v(time_from) v(time_stop) v(supply_level)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
run
let tfrom = v(time_from)[0]
let tend = v(time_stop)[0]
let supply = v(supply_level)[0]

* supply and reference current
meas tran idd avg i(vdd) from=tfrom to=tend
let irefp = (v(refp_source) - v(vrefp)) / 50
meas tran iref avg irefp from=tfrom to=tend
let idd_ua = -idd * 1e6
let iref_ua = iref * 1e6

* largest distance of a therm line from its nearer rail at the end
let worst = 0
foreach line t0 t1 t2 t3 t4 t5 t6
  let level = v(xdut.$line)[length(v(xdut.$line)) - 1]
  let distance = (supply - abs(2 * level - supply)) / 2
  let worst = (worst + distance + abs(worst - distance)) / 2
end
let therm_mv = worst * 1000
* print figures only when the run reached its end
let reached = time[length(time) - 1]
if reached < tend - 1n
  echo "Error: the transient stopped at $&reached s, before its end"
else
  echo "reference_current_ua = $&iref_ua"
  echo "therm_rail_mv = $&therm_mv"
  echo "idd_ua = $&idd_ua"
end

* reload with PD held high and the latch nodes at mid-supply
* This operating point adds a 1 Tohm path from every node to ground, which adds a few nA to its
* current. Without it gmin and source stepping failed at slow, and the transient operating point
* had not ended after 20 minutes. The option is set here because an .option card applies to both
* loads even inside .if.
alterparam latch_start = 1
reset
option rshunt=1e12
op
if length(i(vdd)) = 1
  let supply = v(supply_level)
  let idd_nodeset_ua = -i(vdd) * 1e6
  let worst = 0
  foreach line t0 t1 t2 t3 t4 t5 t6
    let level = v(xdut.$line)
    let distance = (supply - abs(2 * level - supply)) / 2
    let worst = (worst + distance + abs(worst - distance)) / 2
  end
  let therm_nodeset_mv = worst * 1000
  echo "therm_nodeset_mv = $&therm_nodeset_mv"
  echo "idd_nodeset_ua = $&idd_nodeset_ua"
else
  echo "Error: no operating point from the latch nodes at mid-supply"
end
.endc
.end
