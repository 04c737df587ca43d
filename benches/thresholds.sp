sakmod_quantizer threshold testbench

* supply and reference, reference through 50 ohm each
vdd VDD 0 {vdd}
vss VSS 0 0
vrefp vrefp_src 0 {vref}
rrefp vrefp_src VREFP 50
vrefn vrefn_src 0 0
rrefn vrefn_src VREFN 50
vpd pd_src 0 0
rpd pd_src PD 50

* 4 MHz phases through 50 ohm with 1 ns edges, timed as the clock generator makes them at
* the slow corner: LAT rises 3.5 ns before phi1 ends, 2 ns non-overlap, P2E 3 ns early, LAT
* falls with phi2d, 27 ns after phi2 rises
vp1 p1_src 0 pulse(0 {vdd} 1.5n 1n 1n 124n 250n)
rp1 p1_src P1 50
vp1b p1b_src 0 pulse({vdd} 0 1.5n 1n 1n 124n 250n)
rp1b p1b_src P1B 50
vp2 p2_src 0 pulse(0 {vdd} 129.5n 1n 1n 118.5n 250n)
rp2 p2_src P2 50
vp2b p2b_src 0 pulse({vdd} 0 129.5n 1n 1n 118.5n 250n)
rp2b p2b_src P2B 50
vp2e p2e_src 0 pulse(0 {vdd} 129.5n 1n 1n 115.5n 250n)
rp2e p2e_src P2E 50
vp2eb p2eb_src 0 pulse({vdd} 0 129.5n 1n 1n 115.5n 250n)
rp2eb p2eb_src P2EB 50
vlat lat_src 0 pulse(0 {vdd} 123n 1n 1n 33n 250n)
rlat lat_src LAT 50

.include $ROOT/spice/sakmod_quantizer.spice
xq XP XN V1P V1N V2P V2N VREFP VREFN P1 P1B P2 P2B P2E P2EB LAT PD
+ T0 T1 T2 T3 T4 T5 T6 VDD VSS sakmod_quantizer

* integrator outputs held at the OTA output common mode
vv1p v1p_src 0 0.45
rv1p v1p_src V1P 50
vv1n v1n_src 0 0.45
rv1n v1n_src V1N 50
vv2p v2p_src 0 0.45
rv2p v2p_src V2P 50
vv2n v2n_src 0 0.45
rv2n v2n_src V2N 50

* servo per comparator: in its window of 12 clocks each decision steps u toward that
* comparator's threshold, 80 mV first and shrinking by 0.7 a clock; ud_j starts at the
* ideal threshold (2j - 6)/7 VREF through 1 Gohm
* (numbers are written out in the B sources: ngspice misreads braced sums inside them)
videal0 ideal0 0 {-6/7*vref}
cservo0 ud0 0 1n
rservo0 ud0 ideal0 1G
bservo0 0 ud0 i = (time > 1u && time < 4u ?
+ 320u*exp(-(time - 1u)/0.701u)*(1 - 2*v(T0)/{vdd}) : 0)

videal1 ideal1 0 {-4/7*vref}
cservo1 ud1 0 1n
rservo1 ud1 ideal1 1G
bservo1 0 ud1 i = (time > 4u && time < 7u ?
+ 320u*exp(-(time - 4u)/0.701u)*(1 - 2*v(T1)/{vdd}) : 0)

videal2 ideal2 0 {-2/7*vref}
cservo2 ud2 0 1n
rservo2 ud2 ideal2 1G
bservo2 0 ud2 i = (time > 7u && time < 10u ?
+ 320u*exp(-(time - 7u)/0.701u)*(1 - 2*v(T2)/{vdd}) : 0)

videal3 ideal3 0 {0/7*vref}
cservo3 ud3 0 1n
rservo3 ud3 ideal3 1G
bservo3 0 ud3 i = (time > 10u && time < 13u ?
+ 320u*exp(-(time - 10u)/0.701u)*(1 - 2*v(T3)/{vdd}) : 0)

videal4 ideal4 0 {2/7*vref}
cservo4 ud4 0 1n
rservo4 ud4 ideal4 1G
bservo4 0 ud4 i = (time > 13u && time < 16u ?
+ 320u*exp(-(time - 13u)/0.701u)*(1 - 2*v(T4)/{vdd}) : 0)

videal5 ideal5 0 {4/7*vref}
cservo5 ud5 0 1n
rservo5 ud5 ideal5 1G
bservo5 0 ud5 i = (time > 16u && time < 19u ?
+ 320u*exp(-(time - 16u)/0.701u)*(1 - 2*v(T5)/{vdd}) : 0)

videal6 ideal6 0 {6/7*vref}
cservo6 ud6 0 1n
rservo6 ud6 ideal6 1G
bservo6 0 ud6 i = (time > 19u && time < 22u ?
+ 320u*exp(-(time - 19u)/0.701u)*(1 - 2*v(T6)/{vdd}) : 0)

* input u: the servo node of the comparator whose window is open, x only, 50 ohm each
bu u 0 v = time < 4u ? v(ud0) : time < 7u ? v(ud1) : time < 10u ? v(ud2) :
+ time < 13u ? v(ud3) : time < 16u ? v(ud4) : time < 19u ? v(ud5) : v(ud6)
bxp xp_src 0 v = 0.5 + v(u)/2
rxp xp_src XP 50
bxn xn_src 0 v = 0.5 - v(u)/2
rxn xn_src XN 50

* Gear and reltol 1e-4: the default tolerance moved the outer thresholds by up to 40 mV and stopped
* samples near a metastable decision. 1 Tohm from every node to ground: the summer bottom plates
* float in phi2 at the operating point (bench-operating-point.md, quantizer.md).
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(u) v(ud0) v(ud1) v(ud2) v(ud3) v(ud4) v(ud5) v(ud6) v(ideal6)
save v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(LAT) v(VDD) v(VREFP) i(vdd) i(vrefp)
save v(xq.SP) v(xq.SN) v(xq.R3)
tran 5n 22u
let summer_cm = (v(xq.SP) + v(xq.SN))/2
let summer_dm = v(xq.SP) - v(xq.SN)
let summer_cm_off = summer_cm - v(xq.R3)

* threshold: mean of u at the last three decisions of each window
let vref_level = v(ideal6)[0]*7/6
let worst = 0
let fit_num = 0
let fit_den = 0
let j = 0
while j < 7
  let sum = 0
  let k = 9
  while k < 12
    let t_decision = 1u + j*3u + k*250n + 123.5n
    meas tran u_at find v(u) at=$&t_decision > /dev/null
    let sum = sum + u_at
    let k = k + 1
  end
  let threshold = sum/3*1e3
  let ideal_mv = (2*j - 6)/7*vref_level*1e3
  let error = threshold - ideal_mv
  if abs(error) > abs(worst)
    let worst = error
  end
  let fit_num = fit_num + threshold*ideal_mv
  let fit_den = fit_den + ideal_mv*ideal_mv
  echo "threshold_{$&j}_mv = $&threshold"
  let j = j + 1
end
let gain = fit_num/fit_den
echo "threshold_error_mv = $&worst"
echo "threshold_gain = $&gain"

* kickback: change of the summer common mode and difference from just before LAT rises to the
* end of phi1, at the last decision of each window; the common mode before the decision is
* taken against the centre tap
let kick_cm = 0
let kick_dm = 0
let cm_offset = 0
let j = 0
while j < 7
  let t_before = 1u + j*3u + 11*250n + 122.5n
  let t_after = t_before + 4n
  meas tran cm_before find summer_cm at=$&t_before > /dev/null
  meas tran cm_after find summer_cm at=$&t_after > /dev/null
  meas tran dm_before find summer_dm at=$&t_before > /dev/null
  meas tran dm_after find summer_dm at=$&t_after > /dev/null
  meas tran off_before find summer_cm_off at=$&t_before > /dev/null
  let cm_change = (cm_after - cm_before)*1e3
  let dm_change = (dm_after - dm_before)*1e3
  let off_mv = off_before*1e3
  if abs(cm_change) > abs(kick_cm)
    let kick_cm = cm_change
  end
  if abs(dm_change) > abs(kick_dm)
    let kick_dm = dm_change
  end
  if abs(off_mv) > abs(cm_offset)
    let cm_offset = off_mv
  end
  let j = j + 1
end
echo "kick_cm_mv = $&kick_cm"
echo "kick_dm_mv = $&kick_dm"
echo "summer_cm_mv = $&cm_offset"

* comparator supply and ladder reference power over the run
meas tran i_supply avg i(vdd) from=1u to=22u > /dev/null
meas tran i_reference avg i(vrefp) from=1u to=22u > /dev/null
let supply_level = v(VDD)[0]
let power = -(i_supply*supply_level + i_reference*vref_level)*1e6
echo "power_quantizer_uw = $&power"
.endc
.end
