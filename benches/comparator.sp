sakmod_comparator offset testbench

* supply and reference, reference through 50 ohm each
vdd VDD 0 {vdd}
vss VSS 0 0
vrefp vrefp_src 0 {vref}
rrefp vrefp_src VREFP 50
vrefn vrefn_src 0 0
rrefn vrefn_src VREFN 50
vpd pd_src 0 0
rpd pd_src PD 50

* ladder and the comparator on its outermost tap
xlad VREFP VREFN PD R0 R1 R2 R3 R4 R5 R6 VDD VSS sakmod_ladder
xcmp INP INN R6 R0 LAT PD Q VDD VSS sakmod_comparator
cw_inp INP VSS 15f
cw_inn INN VSS 15f

* output wire to the logic, as each T line in the quantizer
cw_q Q VSS 5f

* latch clock, 4 MHz through 50 ohm, evaluates from 100 ns on and falls about 20 ns into
* phi2, as the clock generator makes it
vlat lat_src 0 pulse(0 {vdd} 100n 1n 1n 24n 250n)
rlat lat_src LAT 50

* ladder design attenuation; the ideal R6 - R0 is 6/7 of it times VREF
.param gdesign = 0.1182
.param ideal = {6/7*gdesign*vref}
.param vcm = 0.5
videal ideal 0 {ideal}

* servo: each decision steps the input toward the threshold, with a shrinking step
* (8 mV first, about 0.1 mV after 36 decisions)
.param cservo = 1n
.param kservo = {8m*cservo/250n}
* (the servo is off until the first decision; 1 Gohm gives ud its operating point at the ideal)
cservo ud 0 {cservo}
rservo ud ideal 1G
bservo 0 ud i = (time > 90n ? {kservo}*exp(-time/2.05u)*(1 - 2*v(Q)/{vdd}) : 0)

* input pair around the summer common mode, 50 ohm each
binp inp_src 0 v = {vcm} + v(ud)/2
rinp inp_src INP 50
binn inn_src 0 v = {vcm} - v(ud)/2
rinn inn_src INN 50

* Gear and reltol 1e-4: without them a few mismatch samples stopped with "timestep too small" near a
* metastable decision. 1 Tohm from every node to ground: the summer plates float in phi2 at the
* operating point (bench-operating-point.md).
.option method=gear reltol=1e-4 rshunt=1e12

* start the set-reset latch cleared, as PD leaves it: an operating point at the latch's
* metastable midpoint stalled one slow mismatch sample in its first 12 ns
.nodeset v(xcmp.Q)=0 v(xcmp.QB)=1

.control
set num_threads=1

* common mode from the ladder centre tap
op
let centre = v(R3)
echo "comparator: centre tap at $&centre V"
alterparam vcm = $&centre
reset

save v(ud) v(Q) v(LAT) v(ideal) v(VDD) v(xcmp.DL)
save @n.xcmp.xmip.nsg13_lv_nmos[vgt] @n.xcmp.xmin.nsg13_lv_nmos[vgt]
tran 0.5n 9.35u

* average the input over the last eight decisions
let sum = 0
let k = 0
while k < 8
  let t_decision = 100.5n + (29 + k)*250n
  meas tran u_at find v(ud) at=$&t_decision > /dev/null
  let sum = sum + u_at
  let k = k + 1
end
let threshold = sum/8
let ideal_level = v(ideal)[0]
let offset = (threshold - ideal_level)*1e3
echo "comparator: threshold $&threshold V, ideal $&ideal_level V"
echo "offset_mv = $&offset"

* overdrive of the signal pair at its common mode, when the first-stage drain crosses
* mid-supply in the last decision
let t_last = 100n + 36*250n
let mid = v(VDD)[0]/2
meas tran t_cross when v(xcmp.DL)=$&mid fall=1 td=$&t_last > /dev/null
meas tran vgt_p find @n.xcmp.xmip.nsg13_lv_nmos[vgt] at=t_cross > /dev/null
meas tran vgt_n find @n.xcmp.xmin.nsg13_lv_nmos[vgt] at=t_cross > /dev/null
let overdrive = (vgt_p + vgt_n)/2*1e3
echo "overdrive_mv = $&overdrive"
.endc
.end
