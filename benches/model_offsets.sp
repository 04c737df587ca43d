* sakmod comparator thresholds for the model: seven servos at once

* Each comparator of the quantizer gets its own input, so all seven thresholds settle in one
* 3 us window. The summer is left out, so its kickback and its gain against the ladder are not in
* these figures.

* supply and reference, reference through 50 ohm each
vdd VDD 0 {vdd}
vss VSS 0 0
vrefp vrefp_src 0 {vref}
rrefp vrefp_src VREFP 50
vrefn vrefn_src 0 0
rrefn vrefn_src VREFN 50
vpd pd_src 0 0
rpd pd_src PD 50

* ladder and comparators as the quantizer joins them
xlad VREFP VREFN PD R0 R1 R2 R3 R4 R5 R6 VDD VSS sakmod_ladder
xcmp0 INP0 INN0 R0 R6 LAT PD T0 VDD VSS sakmod_comparator
xcmp1 INP1 INN1 R1 R5 LAT PD T1 VDD VSS sakmod_comparator
xcmp2 INP2 INN2 R2 R4 LAT PD T2 VDD VSS sakmod_comparator
xcmp3 INP3 INN3 R3 R3 LAT PD T3 VDD VSS sakmod_comparator
xcmp4 INP4 INN4 R4 R2 LAT PD T4 VDD VSS sakmod_comparator
xcmp5 INP5 INN5 R5 R1 LAT PD T5 VDD VSS sakmod_comparator
xcmp6 INP6 INN6 R6 R0 LAT PD T6 VDD VSS sakmod_comparator

* wiring
cw_inp0 INP0 VSS 15f
cw_inn0 INN0 VSS 15f
cw_t0 T0 VSS 5f
cw_inp1 INP1 VSS 15f
cw_inn1 INN1 VSS 15f
cw_t1 T1 VSS 5f
cw_inp2 INP2 VSS 15f
cw_inn2 INN2 VSS 15f
cw_t2 T2 VSS 5f
cw_inp3 INP3 VSS 15f
cw_inn3 INN3 VSS 15f
cw_t3 T3 VSS 5f
cw_inp4 INP4 VSS 15f
cw_inn4 INN4 VSS 15f
cw_t4 T4 VSS 5f
cw_inp5 INP5 VSS 15f
cw_inn5 INN5 VSS 15f
cw_t5 T5 VSS 5f
cw_inp6 INP6 VSS 15f
cw_inn6 INN6 VSS 15f
cw_t6 T6 VSS 5f
cw_lat LAT VSS 20f

* latch clock at 4 MHz
vlat lat_src 0 pulse(0 {vdd} 100n 1n 1n 24n 250n)
rlat lat_src LAT 50

* servos: ud_j starts at the ideal threshold g (2j - 6)/7 VREF through 1 Gohm, and each decision
* steps it toward the comparator's threshold, 9.5 mV first and shrinking by 0.7 a clock
.param gdesign = 0.1182
.param vcm = 0.5
videal0 ideal0 0 {-6/7*gdesign*vref}
cservo0 ud0 0 1n
rservo0 ud0 ideal0 1G
bservo0 0 ud0 i = (time > 90n ? 37.8u*exp(-(time - 90n)/0.701u)*(1 - 2*v(T0)/{vdd}) : 0)
binp0 inp0_src 0 v = {vcm} + v(ud0)/2
rinp0 inp0_src INP0 50
binn0 inn0_src 0 v = {vcm} - v(ud0)/2
rinn0 inn0_src INN0 50
videal1 ideal1 0 {-4/7*gdesign*vref}
cservo1 ud1 0 1n
rservo1 ud1 ideal1 1G
bservo1 0 ud1 i = (time > 90n ? 37.8u*exp(-(time - 90n)/0.701u)*(1 - 2*v(T1)/{vdd}) : 0)
binp1 inp1_src 0 v = {vcm} + v(ud1)/2
rinp1 inp1_src INP1 50
binn1 inn1_src 0 v = {vcm} - v(ud1)/2
rinn1 inn1_src INN1 50
videal2 ideal2 0 {-2/7*gdesign*vref}
cservo2 ud2 0 1n
rservo2 ud2 ideal2 1G
bservo2 0 ud2 i = (time > 90n ? 37.8u*exp(-(time - 90n)/0.701u)*(1 - 2*v(T2)/{vdd}) : 0)
binp2 inp2_src 0 v = {vcm} + v(ud2)/2
rinp2 inp2_src INP2 50
binn2 inn2_src 0 v = {vcm} - v(ud2)/2
rinn2 inn2_src INN2 50
videal3 ideal3 0 {0/7*gdesign*vref}
cservo3 ud3 0 1n
rservo3 ud3 ideal3 1G
bservo3 0 ud3 i = (time > 90n ? 37.8u*exp(-(time - 90n)/0.701u)*(1 - 2*v(T3)/{vdd}) : 0)
binp3 inp3_src 0 v = {vcm} + v(ud3)/2
rinp3 inp3_src INP3 50
binn3 inn3_src 0 v = {vcm} - v(ud3)/2
rinn3 inn3_src INN3 50
videal4 ideal4 0 {2/7*gdesign*vref}
cservo4 ud4 0 1n
rservo4 ud4 ideal4 1G
bservo4 0 ud4 i = (time > 90n ? 37.8u*exp(-(time - 90n)/0.701u)*(1 - 2*v(T4)/{vdd}) : 0)
binp4 inp4_src 0 v = {vcm} + v(ud4)/2
rinp4 inp4_src INP4 50
binn4 inn4_src 0 v = {vcm} - v(ud4)/2
rinn4 inn4_src INN4 50
videal5 ideal5 0 {4/7*gdesign*vref}
cservo5 ud5 0 1n
rservo5 ud5 ideal5 1G
bservo5 0 ud5 i = (time > 90n ? 37.8u*exp(-(time - 90n)/0.701u)*(1 - 2*v(T5)/{vdd}) : 0)
binp5 inp5_src 0 v = {vcm} + v(ud5)/2
rinp5 inp5_src INP5 50
binn5 inn5_src 0 v = {vcm} - v(ud5)/2
rinn5 inn5_src INN5 50
videal6 ideal6 0 {6/7*gdesign*vref}
cservo6 ud6 0 1n
rservo6 ud6 ideal6 1G
bservo6 0 ud6 i = (time > 90n ? 37.8u*exp(-(time - 90n)/0.701u)*(1 - 2*v(T6)/{vdd}) : 0)
binp6 inp6_src 0 v = {vcm} + v(ud6)/2
rinp6 inp6_src INP6 50
binn6 inn6_src 0 v = {vcm} - v(ud6)/2
rinn6 inn6_src INN6 50

* Gear and reltol 1e-4 as in the thresholds bench; 1 Tohm from every node to ground
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* inputs at the centre tap
op
let centre = v(R3)
alterparam vcm = $&centre
reset

save v(ud0) v(ud1) v(ud2) v(ud3) v(ud4) v(ud5) v(ud6) v(R0) v(R1) v(R2) v(R3) v(R4) v(R5) v(R6) v(VREFP) v(VREFN)
tran 0.5n 3.2u

* offset: mean of ud at the last three decisions against the comparator's own ladder tap
let ladder_gain = (v(R6)[0] - v(R0)[0])/(6/7*(v(VREFP)[0] - v(VREFN)[0]))
echo "ladder_gain = $&ladder_gain"
let j = 0
while j < 7
  let sum = 0
  let k = 9
  while k < 12
    let t_decision = 100.5n + k*250n
    meas tran s_at find v(ud{$&j}) at=$&t_decision > /dev/null
    let sum = sum + s_at
    let k = k + 1
  end
  let other = 6 - j
  let tap = v(R{$&j})[0] - v(R{$&other})[0]
  let offset = (sum/3 - tap)*1e3
  echo "comparator_{$&j}_offset_mv = $&offset"
  let j = j + 1
end
.endc
.end
