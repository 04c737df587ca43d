* sakmod stability: Tian loop-gain probes on both integrators
.include $ROOT/spice/sakmod_int1.spice
.include $ROOT/spice/sakmod_int2.spice

.param fast = 0
.param period = {1u / (1 + 3 * fast)}
.param cm = 0.5
.param xin = {vref / 7}
.param resets = {6 + 18 * fast}
.param runs = {4 + 16 * fast}
.param release = {resets * period}
.param stop = {(resets + runs) * period + period / 2 - 5n}

* Gear for the settling transient before the held phase, kept from the first landing: a tt 4 MHz copy
* at trapezoidal gave the same margins within 0.2 deg, and other corners were not rerun without it.
* 1 Tohm from every node to ground: without it the first operating point failed in 3 of 10 mismatch
* samples at slow (the model bench runs this bench under mismatch).
.option method=gear rshunt=1e12

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias generator in the mode of the run, and the ladder centre tap through its own resistance
vfast fast_s 0 {fast * vdd}
rfast fast_s fast 50
xbias pd fast vbp vcmi vcmo vdd vss sakmod_bias
vrc_source rc_s 0 {cm}
rrc rc_s rc 50k

* reference, 50 ohm each
vrefp_source refp_s 0 {cm + vref / 2}
rrefp refp_s vrefp 50
vrefn_source refn_s 0 {cm - vref / 2}
rrefn refn_s vrefn 50

* input equal to the DAC level of k = 4, so v1 holds still
vinp_source inp_s 0 {cm + xin / 2}
rinp inp_s inp 50
vinn_source inn_s 0 {cm - xin / 2}
rinn inn_s inn 50

* DAC selection k = 4
vs0 s0_s 0 {vdd}
rs0 s0_s s0 50
vs1 s1_s 0 {vdd}
rs1 s1_s s1 50
vs2 s2_s 0 {vdd}
rs2 s2_s s2 50
vs3 s3_s 0 {vdd}
rs3 s3_s s3 50
vs4 s4_s 0 0
rs4 s4_s s4 50
vs5 s5_s 0 0
rs5 s5_s s5 50
vs6 s6_s 0 0
rs6 s6_s s6 50

* power-down for the first 20 ns, which parks every node for the initial operating point
vpd pd_s 0 pulse({vdd} 0 20n 1n 1n 1 2)
rpd pd_s pd 50

* phases, the CMFB ones from the start and the integrator ones after the reset
vp1 p1_s 0 pulse(0 {vdd} {release + 2n} 1n 1n {period / 2 - 5n} {period})
rp1 p1_s p1 50
vp1b p1b_s 0 pulse({vdd} 0 {release + 2n} 1n 1n {period / 2 - 5n} {period})
rp1b p1b_s p1b 50
vp1e p1e_s 0 pulse(0 {vdd} {release + 2n} 1n 1n {period / 2 - 6n} {period})
rp1e p1e_s p1e 50
vp2 p2_s 0 pulse(0 {vdd} {release + period / 2 + 2n} 1n 1n {period / 2 - 5n} {period})
rp2 p2_s p2 50
vp2b p2b_s 0 pulse({vdd} 0 {release + period / 2 + 2n} 1n 1n {period / 2 - 5n} {period})
rp2b p2b_s p2b 50
vp2e p2e_s 0 pulse(0 {vdd} {release + period / 2 + 2n} 1n 1n {period / 2 - 6n} {period})
rp2e p2e_s p2e 50
vp2eb p2eb_s 0 pulse({vdd} 0 {release + period / 2 + 2n} 1n 1n {period / 2 - 6n} {period})
rp2eb p2eb_s p2eb 50
vp2d p2d_s 0 pulse(0 {vdd} {release + period / 2 + 22n} 1n 1n {period / 2 - 25n} {period})
rp2d p2d_s p2d 50
vp2db p2db_s 0 pulse({vdd} 0 {release + period / 2 + 22n} 1n 1n {period / 2 - 25n} {period})
rp2db p2db_s p2db 50
vc1 c1_s 0 pulse(0 {vdd} 2n 1n 1n {period / 2 - 5n} {period})
rc1 c1_s c1 50
vc1b c1b_s 0 pulse({vdd} 0 2n 1n 1n {period / 2 - 5n} {period})
rc1b c1b_s c1b 50
vc2 c2_s 0 pulse(0 {vdd} {period / 2 + 2n} 1n 1n {period / 2 - 5n} {period})
rc2 c2_s c2 50
vc2b c2b_s 0 pulse({vdd} 0 {period / 2 + 2n} 1n 1n {period / 2 - 5n} {period})
rc2b c2b_s c2b 50
vrst rst_s 0 pulse({vdd} 0 {release - 6n} 1n 1n 1 2)
rrst rst_s rst 50
vrstb rstb_s 0 pulse(0 {vdd} {release - 6n} 1n 1n 1 2)
rrstb rstb_s rstb 50

* integrators, summer as their load
xint1 inp inn v1p v1n vrefp vrefn vbp vcmi vcmo s0 s1 s2 s3 s4 s5 s6
+ p1 p1b p1e p2 p2d p2db c1 c1b c2 c2b rst rstb pd vdd vss sakmod_int1
xint2 v1p v1n v2p v2n vbp vcmi vcmo p1 p1b p1e p2 p2b c1 c1b c2 c2b rst rstb pd vdd vss sakmod_int2
xsum inp inn v1p v1n v2p v2n sp sn rc p1 p1b p2 p2b p2e p2eb vdd vss sakmod_summer

* comparator inputs and wiring on the summer top plates
cw_sp sp vss 35f
cw_sn sn vss 35f

* ties from each capacitor-only node to its settled voltage
* They are 1 Tohm in the transient and 10 Mohm in the held phase for .op and .ac. Off-switch
* leakage (up to 1 nA at fast, 85 C) would pull a node on a 1 Tohm tie volts away, while 10 Mohm
* stays over 1000 times the node impedance at the loop's unity-gain frequency.
rt0 xint1.vgp t0 1T noisy=0
vt0 t0 0 dc 0.3 ac 0
rt1 xint1.vgn t1 1T noisy=0
vt1 t1 0 dc 0.3 ac 0
rt2 xint1.bsp t2 1T noisy=0
vt2 t2 0 {cm}
rt3 xint1.bsn t3 1T noisy=0
vt3 t3 0 {cm}
rt4 xint1.dp0 t4 1T noisy=0
vt4 t4 0 {cm}
rt5 xint1.dp1 t5 1T noisy=0
vt5 t5 0 {cm}
rt6 xint1.dp2 t6 1T noisy=0
vt6 t6 0 {cm}
rt7 xint1.dp3 t7 1T noisy=0
vt7 t7 0 {cm}
rt8 xint1.dp4 t8 1T noisy=0
vt8 t8 0 {cm}
rt9 xint1.dp5 t9 1T noisy=0
vt9 t9 0 {cm}
rt10 xint1.dp6 t10 1T noisy=0
vt10 t10 0 {cm}
rt11 xint1.dn0 t11 1T noisy=0
vt11 t11 0 {cm}
rt12 xint1.dn1 t12 1T noisy=0
vt12 t12 0 {cm}
rt13 xint1.dn2 t13 1T noisy=0
vt13 t13 0 {cm}
rt14 xint1.dn3 t14 1T noisy=0
vt14 t14 0 {cm}
rt15 xint1.dn4 t15 1T noisy=0
vt15 t15 0 {cm}
rt16 xint1.dn5 t16 1T noisy=0
vt16 t16 0 {cm}
rt17 xint1.dn6 t17 1T noisy=0
vt17 t17 0 {cm}
rt18 xint1.xota.cmg t18 1T noisy=0
vt18 t18 t18r 0
bt18 t18r 0 v = v(vbp) + (v(v1p) + v(v1n)) / 2 - v(vcmo)
rt19 xint2.vgp t19 1T noisy=0
vt19 t19 0 0.3
rt20 xint2.vgn t20 1T noisy=0
vt20 t20 0 0.3
rt21 xint2.xnet.bsp t21 1T noisy=0
vt21 t21 0 0.45
rt22 xint2.xnet.bsn t22 1T noisy=0
vt22 t22 0 0.45
rt23 xint2.xota.cmg t23 1T noisy=0
vt23 t23 t23r 0
bt23 t23r 0 v = v(vbp) + (v(v2p) + v(v2n)) / 2 - v(vcmo)
rt24 xsum.bxp t24 1T noisy=0
vt24 t24 0 {cm}
rt25 xsum.bxn t25 1T noisy=0
vt25 t25 0 {cm}
rt26 xsum.bv1p t26 1T noisy=0
vt26 t26 0 0.45
rt27 xsum.bv1n t27 1T noisy=0
vt27 t27 0 0.45
rt28 xsum.bv2p t28 1T noisy=0
vt28 t28 0 0.45
rt29 xsum.bv2n t29 1T noisy=0
vt29 t29 0 0.45
rt30 sp t30 1T noisy=0
vt30 t30 0 {cm}
rt31 sn t31 1T noisy=0
vt31 t31 0 {cm}
rt32 xint1.tpp t32 1T noisy=0
vt32 t32 0 0.3
rt33 xint1.tpn t33 1T noisy=0
vt33 t33 0 0.3
rt34 xint2.xnet.tsp t34 1T noisy=0
vt34 t34 0 0.3
rt35 xint2.xnet.tsn t35 1T noisy=0
vt35 t35 0 0.3

* INT1 differential probe
* The plate resistor of each Ci1 unit is opened and replaced by one of these sources, so together
* they split VG (the x side) from the Ci1 bank.
vd1p0 xint1.vgp xint1.xarray.xcip0.1 dc 0 ac 0
vd1p1 xint1.vgp xint1.xarray.xcip1.1 dc 0 ac 0
vd1p2 xint1.vgp xint1.xarray.xcip2.1 dc 0 ac 0
vd1p3 xint1.vgp xint1.xarray.xcip3.1 dc 0 ac 0
vd1p4 xint1.vgp xint1.xarray.xcip4.1 dc 0 ac 0
vd1p5 xint1.vgp xint1.xarray.xcip5.1 dc 0 ac 0
vd1p6 xint1.vgp xint1.xarray.xcip6.1 dc 0 ac 0
vd1n0 xint1.vgn xint1.xarray.xcin0.1 dc 0 ac 0
vd1n1 xint1.vgn xint1.xarray.xcin1.1 dc 0 ac 0
vd1n2 xint1.vgn xint1.xarray.xcin2.1 dc 0 ac 0
vd1n3 xint1.vgn xint1.xarray.xcin3.1 dc 0 ac 0
vd1n4 xint1.vgn xint1.xarray.xcin4.1 dc 0 ac 0
vd1n5 xint1.vgn xint1.xarray.xcin5.1 dc 0 ac 0
vd1n6 xint1.vgn xint1.xarray.xcin6.1 dc 0 ac 0
id1p 0 xint1.vgp dc 0 ac 0
id1n 0 xint1.vgn dc 0 ac 0

* model figures: holds on INT1's VG for the noise run, test sources across the sampling plates
* The 1 GH holds take over the VG ties with the same DC value and open above a few hertz, so the
* held phase integrates down to 1 kHz in the noise run. A test source drives its plates through
* 50 ohm only while used.
rh0 xint1.vgp h0 1T noisy=0
lh0 h0 t0 1G
rh1 xint1.vgn h1 1T noisy=0
lh1 h1 t1 1G
vx1 xint1.bsp x1 dc 0 ac 0 pulse(0 0 0 1n 1n 1 2)
rx1 x1 xint1.bsn 1e15 noisy=0
vx2 xint2.xnet.bsp x2 dc 0 ac 0 pulse(0 0 0 1n 1n 1 2)
rx2 x2 xint2.xnet.bsn 1e15 noisy=0

* OTA1 output holds for the capacitance run on VG, 1 Tohm in every other run
rv1p v1p tv1p 1T noisy=0
vv1p tv1p 0 0.45
rv1n v1n tv1n 1T noisy=0
vv1n tv1n 0 0.45

* INT2 differential probe
vd2p xint2.vgp xint2.xnet.xcip.1 dc 0 ac 0
vd2n xint2.vgn xint2.xnet.xcin.1 dc 0 ac 0
id2p 0 xint2.vgp dc 0 ac 0
id2n 0 xint2.vgn dc 0 ac 0

* common-mode probes at each CMFB gate node CMG (the x side)
* They open the sense caps and the switched caps of both banks. Only the bank that is across the
* sense caps in the held phase is driven.
vc1cp xint1.xota.cmg xint1.xota.xccp.1 dc 0 ac 0
vc1cn xint1.xota.cmg xint1.xota.xccn.1 dc 0 ac 0
vc1ap xint1.xota.gap xint1.xota.xcsap.1 dc 0 ac 0
vc1an xint1.xota.gan xint1.xota.xcsan.1 dc 0 ac 0
vc1bp xint1.xota.gbp xint1.xota.xcsbp.1 dc 0 ac 0
vc1bn xint1.xota.gbn xint1.xota.xcsbn.1 dc 0 ac 0
ic1 0 xint1.xota.cmg dc 0 ac 0
vc2cp xint2.xota.cmg xint2.xota.xccp.1 dc 0 ac 0
vc2cn xint2.xota.cmg xint2.xota.xccn.1 dc 0 ac 0
vc2ap xint2.xota.gap xint2.xota.xcsap.1 dc 0 ac 0
vc2an xint2.xota.gan xint2.xota.xcsan.1 dc 0 ac 0
vc2bp xint2.xota.gbp xint2.xota.xcsbp.1 dc 0 ac 0
vc2bn xint2.xota.gbn xint2.xota.xcsbn.1 dc 0 ac 0
ic2 0 xint2.xota.cmg dc 0 ac 0

* settling transient, steps up to 5 ns: at tt, 4 MHz every printed figure within 0.01 % of 2 ns
* steps, in 0.64 of the run time (doc/notes/loop-runtime.md)
.tran 0.5n {stop} 0 5n

.control
set num_threads=1

* turn off the transient fallback, so a failed operating point stops the run
optran 1 1 1 0 10u 0

* open the plate resistors that the probe sources replace
foreach cap xint1.xarray.xcip0 xint1.xarray.xcip1 xint1.xarray.xcip2 xint1.xarray.xcip3 xint1.xarray.xcip4 xint1.xarray.xcip5 xint1.xarray.xcip6 xint1.xarray.xcin0 xint1.xarray.xcin1 xint1.xarray.xcin2 xint1.xarray.xcin3 xint1.xarray.xcin4 xint1.xarray.xcin5 xint1.xarray.xcin6 xint2.xnet.xcip xint2.xnet.xcin xint1.xota.xccp xint1.xota.xccn xint1.xota.xcsap xint1.xota.xcsan xint1.xota.xcsbp xint1.xota.xcsbn xint2.xota.xccp xint2.xota.xccn xint2.xota.xcsap xint2.xota.xcsan xint2.xota.xcsbp xint2.xota.xcsbn
  alter r.{$cap}.r1 r=1e15
end

* settle the clocked circuit, first in reset for the wake time with the CMFB running
set ties = ( xint1.vgp xint1.vgn xint1.bsp xint1.bsn xint1.dp0 xint1.dp1 xint1.dp2 xint1.dp3 xint1.dp4 xint1.dp5 xint1.dp6 xint1.dn0 xint1.dn1 xint1.dn2 xint1.dn3 xint1.dn4 xint1.dn5 xint1.dn6 xint1.xota.cmg xint2.vgp xint2.vgn xint2.xnet.bsp xint2.xnet.bsn xint2.xota.cmg xsum.bxp xsum.bxn xsum.bv1p xsum.bv1n xsum.bv2p xsum.bv2n sp sn xint1.tpp xint1.tpn xint2.xnet.tsp xint2.xnet.tsn )
run
set settled = $curplot

* take the settled values at the end of the last phi1 and of the phi2 before it
let points = length(time)
let end1 = points - 1
let period = @vp1[pulse][6]
let end2 = points - mean(time ge time[$&end1] - period / 2) * points
let hi = vdd[$&end1]
let ties1 = vector(36)
let ties2 = vector(36)
let k = 0
foreach node $ties
  let ties1[k] = v($node)[$&end1]
  let ties2[k] = v($node)[$&end2]
  let k = k + 1
end

* refer the CMG ties to VBP + (output common mode - VCMO)
* This is the balance that the switched caps keep. A fixed CMG tie would need 0.1 mV, because CMG
* reaches the outputs with a gain near 200.
let ties1[18] = ties1[18] - vbp[$&end1] - (v1p[$&end1] + v1n[$&end1]) / 2 + vcmo[$&end1]
let ties2[18] = ties2[18] - vbp[$&end2] - (v1p[$&end2] + v1n[$&end2]) / 2 + vcmo[$&end2]
let ties1[23] = ties1[23] - vbp[$&end1] - (v2p[$&end1] + v2n[$&end1]) / 2 + vcmo[$&end1]
let ties2[23] = ties2[23] - vbp[$&end2] - (v2p[$&end2] + v2n[$&end2]) / 2 + vcmo[$&end2]
let v1held = vector(2)
let v1held[0] = v1p[$&end2]
let v1held[1] = v1n[$&end2]
let cm1 = vector(3)
let cm2 = vector(3)
let cm1[1] = (v1p[$&end1] + v1n[$&end1]) / 2
let cm1[2] = (v1p[$&end2] + v1n[$&end2]) / 2
let cm2[1] = (v2p[$&end1] + v2n[$&end1]) / 2
let cm2[2] = (v2p[$&end2] + v2n[$&end2]) / 2
let margins = vector(8) * 0 - 1000
let a0s = vector(8) * 0 - 1000
let gains = vector(8) * 0 - 1000
let unity = vector(8) * 0 - 1000
let slews = vector(2) * 0 - 1000
let opens = vector(2) * 0 - 1000

* mark the phase in which each tie holds a capacitor-only node (3 for both, 0 for neither)
* In the other phase the node is driven, and a stiff tie there would only load the OTA.
compose held values 3 3 2 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 3 3 3 2 2 3 2 2 2 2 2 2 1 1 0 0 0 0
set failed = 0

foreach phase 2 1
  setplot $settled
  echo "phi$phase: static phases, ties at the settled values"

  * hold the phase levels
  if $phase = 1
    let on1 = hi
    let on2 = 0
    set bank1 = ( vc1ap vc1an )
    set bank2 = ( vc2ap vc2an )
    set bankp1 = vc1ap
    set bankn1 = vc1an
    set bankp2 = vc2ap
    set bankn2 = vc2an
  else
    let on1 = 0
    let on2 = hi
    set bank1 = ( vc1bp vc1bn )
    set bank2 = ( vc2bp vc2bn )
    set bankp1 = vc1bp
    set bankn1 = vc1bn
    set bankp2 = vc2bp
    set bankn2 = vc2bn
  end
  let off1 = hi - on1
  let off2 = hi - on2
  alter @vp1[pulse] = [ $&on1 $&on1 0 1n 1n 1 2 ]
  alter @vp1e[pulse] = [ $&on1 $&on1 0 1n 1n 1 2 ]
  alter @vc1[pulse] = [ $&on1 $&on1 0 1n 1n 1 2 ]
  alter @vp1b[pulse] = [ $&off1 $&off1 0 1n 1n 1 2 ]
  alter @vc1b[pulse] = [ $&off1 $&off1 0 1n 1n 1 2 ]
  alter @vp2[pulse] = [ $&on2 $&on2 0 1n 1n 1 2 ]
  alter @vp2e[pulse] = [ $&on2 $&on2 0 1n 1n 1 2 ]
  alter @vp2d[pulse] = [ $&on2 $&on2 0 1n 1n 1 2 ]
  alter @vc2[pulse] = [ $&on2 $&on2 0 1n 1n 1 2 ]
  alter @vp2b[pulse] = [ $&off2 $&off2 0 1n 1n 1 2 ]
  alter @vp2eb[pulse] = [ $&off2 $&off2 0 1n 1n 1 2 ]
  alter @vp2db[pulse] = [ $&off2 $&off2 0 1n 1n 1 2 ]
  alter @vc2b[pulse] = [ $&off2 $&off2 0 1n 1n 1 2 ]
  alter @vrst[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter @vrstb[pulse] = [ $&hi $&hi 0 1n 1n 1 2 ]
  alter @vpd[pulse] = [ 0 0 0 1n 1n 1 2 ]

  * tie the capacitor-only nodes
  let k = 0
  foreach node $ties
    if $phase = 1
      let value = ties1[k]
    else
      let value = ties2[k]
    end
    alter vt$&k dc = $&value
    let stiff = (held[k] = $phase) + (held[k] = 3)
    if stiff > 0
      alter rt$&k r=10Meg
    else
      alter rt$&k r=1T
    end
    let k = k + 1
  end
  let tran1 = cm1[$phase]
  let tran2 = cm2[$phase]

  * check the operating point against the transient
  op
  let op1 = (v(v1p) + v(v1n)) / 2
  let op2 = (v(v2p) + v(v2n)) / 2
  let tran1 = {$settled}.tran1
  let tran2 = {$settled}.tran2
  echo "phi$phase output common mode, INT1: $&op1 V (transient $&tran1 V), INT2: $&op2 V (transient $&tran2 V)"
  if abs(op1 - tran1) > 0.02
    set failed = 1
  end
  if abs(op2 - tran2) > 0.02
    set failed = 1
  end
  if $failed = 1
    echo "Error: the phi$phase operating point lost the settled output common mode"
    break
  end

  * INT1 differential loop, voltage injection and then current injection
  foreach source vd1p0 vd1p1 vd1p2 vd1p3 vd1p4 vd1p5 vd1p6
    alter $source acmag=1
  end
  foreach source vd1n0 vd1n1 vd1n2 vd1n3 vd1n4 vd1n5 vd1n6
    alter $source acmag=-1
  end
  ac dec 20 1k 2g
  set voltage = $curplot
  let tv = -(v(xint1.xarray.xcip0.1) - v(xint1.xarray.xcin0.1)) / (v(xint1.vgp) - v(xint1.vgn))
  let gain = db((v(v1n) - v(v1p)) / (v(xint1.vgp) - v(xint1.vgn)))
  meas ac int1_ota_gain_phi{$phase}_db find gain at=1k
  foreach source vd1p0 vd1p1 vd1p2 vd1p3 vd1p4 vd1p5 vd1p6 vd1n0 vd1n1 vd1n2 vd1n3 vd1n4 vd1n5 vd1n6
    alter $source acmag=0
  end
  alter id1p acmag=1
  alter id1n acmag=-1
  ac dec 20 1k 2g
  let ip = i(vd1p0) + i(vd1p1) + i(vd1p2) + i(vd1p3) + i(vd1p4) + i(vd1p5) + i(vd1p6)
  let in = i(vd1n0) + i(vd1n1) + i(vd1n2) + i(vd1n3) + i(vd1n4) + i(vd1n5) + i(vd1n6)
  let ic = (ip - in) / 2
  let ti = ic / (1 - ic)
  let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
  let loop_db = db(loop)
  let margin = 180 - 180 / pi * abs(ph(loop))
  alter id1p acmag=0
  alter id1n acmag=0
  meas ac int1_loop_dm_phi{$phase}_db max loop_db
  meas ac int1_unity_dm_phi{$phase}_hz when loop_db=0 fall=last
  meas ac int1_pm_dm_phi{$phase}_deg find margin when loop_db=0 fall=last
  set current = $curplot
  setplot $settled
  let slot = 0 + 4 * ($phase - 1)
  let margins[$&slot] = {$current}.int1_pm_dm_phi{$phase}_deg
  let a0s[$&slot] = {$voltage}.int1_ota_gain_phi{$phase}_db
  let unity[$&slot] = {$current}.int1_unity_dm_phi{$phase}_hz
  let fm = unity[$&slot] / 100
  set fm = "$&fm"
  setplot $current
  meas ac int1_loop_mid_phi{$phase}_db find loop_db at=$fm
  setplot $voltage
  meas ac int1_gain_mid_phi{$phase}_db find gain at=$fm
  setplot $settled
  let gains[$&slot] = {$current}.int1_loop_mid_phi{$phase}_db - {$voltage}.int1_gain_mid_phi{$phase}_db
  setplot $current

  * INT1 common-mode loop, voltage injection and then current injection
  foreach source vc1cp vc1cn $bank1
    alter $source acmag=1
  end
  ac dec 20 1k 2g
  set voltage = $curplot
  let tv = -v(xint1.xota.xccp.1) / v(xint1.xota.cmg)
  foreach source vc1cp vc1cn $bank1
    alter $source acmag=0
  end
  alter ic1 acmag=1
  ac dec 20 1k 2g
  let ic = i(vc1cp) + i(vc1cn) + i($bankp1) + i($bankn1)
  let ti = ic / (1 - ic)
  let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
  let loop_db = db(loop)
  let margin = 180 - 180 / pi * abs(ph(loop))
  alter ic1 acmag=0
  meas ac int1_loop_cm_phi{$phase}_db max loop_db
  meas ac int1_unity_cm_phi{$phase}_hz when loop_db=0 fall=last
  meas ac int1_pm_cm_phi{$phase}_deg find margin when loop_db=0 fall=last
  set current = $curplot
  setplot $settled
  let slot = 1 + 4 * ($phase - 1)
  let margins[$&slot] = {$current}.int1_pm_cm_phi{$phase}_deg
  setplot $current

  * INT2 differential loop, voltage injection and then current injection
  foreach source vd2p
    alter $source acmag=1
  end
  foreach source vd2n
    alter $source acmag=-1
  end
  ac dec 20 1k 2g
  set voltage = $curplot
  let tv = -(v(xint2.xnet.xcip.1) - v(xint2.xnet.xcin.1)) / (v(xint2.vgp) - v(xint2.vgn))
  let gain = db((v(v2n) - v(v2p)) / (v(xint2.vgp) - v(xint2.vgn)))
  meas ac int2_ota_gain_phi{$phase}_db find gain at=1k
  foreach source vd2p vd2n
    alter $source acmag=0
  end
  alter id2p acmag=1
  alter id2n acmag=-1
  ac dec 20 1k 2g
  let ip = i(vd2p)
  let in = i(vd2n)
  let ic = (ip - in) / 2
  let ti = ic / (1 - ic)
  let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
  let loop_db = db(loop)
  let margin = 180 - 180 / pi * abs(ph(loop))
  alter id2p acmag=0
  alter id2n acmag=0
  meas ac int2_loop_dm_phi{$phase}_db max loop_db
  meas ac int2_unity_dm_phi{$phase}_hz when loop_db=0 fall=last
  meas ac int2_pm_dm_phi{$phase}_deg find margin when loop_db=0 fall=last
  set current = $curplot
  setplot $settled
  let slot = 2 + 4 * ($phase - 1)
  let margins[$&slot] = {$current}.int2_pm_dm_phi{$phase}_deg
  let a0s[$&slot] = {$voltage}.int2_ota_gain_phi{$phase}_db
  let unity[$&slot] = {$current}.int2_unity_dm_phi{$phase}_hz
  let fm = unity[$&slot] / 100
  set fm = "$&fm"
  setplot $current
  meas ac int2_loop_mid_phi{$phase}_db find loop_db at=$fm
  setplot $voltage
  meas ac int2_gain_mid_phi{$phase}_db find gain at=$fm
  setplot $settled
  let gains[$&slot] = {$current}.int2_loop_mid_phi{$phase}_db - {$voltage}.int2_gain_mid_phi{$phase}_db
  setplot $current

  * INT2 common-mode loop, voltage injection and then current injection
  foreach source vc2cp vc2cn $bank2
    alter $source acmag=1
  end
  ac dec 20 1k 2g
  set voltage = $curplot
  let tv = -v(xint2.xota.xccp.1) / v(xint2.xota.cmg)
  foreach source vc2cp vc2cn $bank2
    alter $source acmag=0
  end
  alter ic2 acmag=1
  ac dec 20 1k 2g
  let ic = i(vc2cp) + i(vc2cn) + i($bankp2) + i($bankn2)
  let ti = ic / (1 - ic)
  let loop = ({$voltage}.tv * ti - 1) / ({$voltage}.tv + ti + 2)
  let loop_db = db(loop)
  let margin = 180 - 180 / pi * abs(ph(loop))
  alter ic2 acmag=0
  meas ac int2_loop_cm_phi{$phase}_db max loop_db
  meas ac int2_unity_cm_phi{$phase}_hz when loop_db=0 fall=last
  meas ac int2_pm_cm_phi{$phase}_deg find margin when loop_db=0 fall=last
  set current = $curplot
  setplot $settled
  let slot = 3 + 4 * ($phase - 1)
  let margins[$&slot] = {$current}.int2_pm_cm_phi{$phase}_deg
  setplot $settled

  * model figures in the integrating phase 2: INT1 noise, then both integrators slewing
  if $phase = 2
    alter rt0 r=1T
    alter rt1 r=1T
    alter rh0 r=10Meg
    alter rh1 r=10Meg
    alter rx1 r=50
    noise v(v1p, v1n) vx1 dec 20 1k 1g
    setplot previous
    wrdata int1_noise.txt onoise_spectrum inoise_spectrum
    alter rh0 r=1T
    alter rh1 r=1T

    * OTA1 on its own: VG held on its ties through 1 ohm, which opens the feedback through Ci1
    * and shunts the leakage noise of the floating VG nodes. The noise is referred to the tie
    * source on VGP, so it is OTA1's differential input noise.
    alter rt0 r=1
    alter rt1 r=1
    noise v(v1p, v1n) vt0 dec 10 1k 10k
    setplot previous
    let ota1_noise = inoise_spectrum[0]
    set current = $curplot
    setplot $settled
    let opens[0] = {$current}.ota1_noise

    * capacitance on VG with OTA1 biased: VG driven against held outputs
    let value = v1held[0]
    alter vv1p dc = $&value
    let value = v1held[1]
    alter vv1n dc = $&value
    alter rv1p r=1
    alter rv1n r=1
    alter vt0 acmag=1
    alter vt1 acmag=-1
    ac lin 1 100k 100k
    let cvg = abs(imag(i(vt0))) / (2 * pi * 1e5)
    set current = $curplot
    alter vt0 acmag=0
    alter vt1 acmag=0
    alter rv1p r=1T
    alter rv1n r=1T
    alter rt0 r=10Meg
    alter rt1 r=10Meg
    setplot $settled
    let opens[1] = {$current}.cvg

    * a 1 V step across both sampling plates, slope after the edge
    alter rx2 r=50
    alter @vx1[pulse] = [ 0 1 5n 1n 1n 1 2 ]
    alter @vx2[pulse] = [ 0 1 5n 1n 1n 1 2 ]
    setplot $settled
    let tstop = 5n + period / 4
    tran 0.1n $&tstop 0 0.1n
    let s1 = abs(deriv(v(v1p) - v(v1n)))
    let s2 = abs(deriv(v(v2p) - v(v2n)))
    meas tran slew1 max s1 from=8n
    meas tran slew2 max s2 from=8n
    set current = $curplot
    alter rx1 r=1e15
    alter rx2 r=1e15
    alter @vx1[pulse] = [ 0 0 0 1n 1n 1 2 ]
    alter @vx2[pulse] = [ 0 0 0 1n 1n 1 2 ]
    setplot $settled
    let slews[0] = {$current}.slew1
    let slews[1] = {$current}.slew2

    * back to the phase 2 operating point, the start of the phase 1 one
    op
    setplot $settled
  end
end

* print the lower margin of the two phases, only when every run gave one
if vecmin(margins) < -999
  set failed = 1
end
if $failed = 0
  setplot $settled
  let pair = vector(2)
  let pair[0] = margins[0]
  let pair[1] = margins[4]
  let int1_pm_dm_deg = vecmin(pair)
  let pair[0] = margins[1]
  let pair[1] = margins[5]
  let int1_pm_cm_deg = vecmin(pair)
  let pair[0] = margins[2]
  let pair[1] = margins[6]
  let int2_pm_dm_deg = vecmin(pair)
  let pair[0] = margins[3]
  let pair[1] = margins[7]
  let int2_pm_cm_deg = vecmin(pair)
  print int1_pm_dm_deg int1_pm_cm_deg int2_pm_dm_deg int2_pm_cm_deg

  * model figures of phase 2: OTA gain at 1 kHz, loop gain over OTA gain at a hundredth of the
  * loop's unity frequency (int*_beta), that unity frequency (int1_unity_mhz), unity frequency
  * over that ratio (int2_gbw_mhz), slew rate;
  * OTA1's own input noise at 1 kHz and the capacitance on INT1's VG
  let found = vector(8)
  let found[0] = slews[0]
  let found[1] = slews[1]
  let found[2] = gains[4] + 900
  let found[3] = gains[6] + 900
  let found[4] = a0s[4] + 900
  let found[5] = a0s[6] + 900
  let found[6] = opens[0] + 900
  let found[7] = opens[1] + 900
  if vecmin(found) > 0
    let int1_a0_db = a0s[4]
    let int1_beta = 10^(gains[4] / 20)
    let int1_unity_mhz = unity[4] / 1e6
    let int1_slew_v_per_us = slews[0] / 1e6
    let int2_a0_db = a0s[6]
    let int2_beta = 10^(gains[6] / 20)
    let int2_gbw_mhz = unity[6] / int2_beta / 1e6
    let int2_slew_v_per_us = slews[1] / 1e6
    print int1_a0_db int1_beta int1_unity_mhz int1_slew_v_per_us
    print int2_a0_db int2_beta int2_gbw_mhz int2_slew_v_per_us
    let int1_ota_noise_1k_nv = opens[0] * 1e9
    let int1_cvg_ff = opens[1] * 1e15
    print int1_ota_noise_1k_nv int1_cvg_ff
  end
end
.endc
