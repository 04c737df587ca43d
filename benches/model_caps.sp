* sakmod capacitors of the loop as the model sees them
.include $ROOT/spice/sakmod_int2.spice

* Every plate node is held by its own source with every switch open and the bias off, so the
* current that one driven plate sends into a held plate is that pair's capacitance, wiring and
* switch overlap included.
.param cm = 0.5
.param vg = 0.3
.param vout = 0.45

* supply, power-down, phases parked low
vdd vdd 0 {vdd}
vss vss 0 0
vpd_source pd_s 0 {vdd}
rpd pd_s pd 50
vfast_source fast_s 0 0
rfast fast_s fast 50
vlow low_s 0 0
rlow low_s low 50
vhigh high_s 0 {vdd}
rhigh high_s high 50
vrefp_source refp_s 0 {cm + vref / 2}
rrefp refp_s vrefp 50
vrefn_source refn_s 0 {cm - vref / 2}
rrefn refn_s vrefn 50

* blocks of the loop, switches open
xbias pd fast vbp vcmi vcmo vdd vss sakmod_bias
xint1 inp inn v1p v1n vrefp vrefn vbp vcmi vcmo low low low low low low low
+ low high low low low high low high low high low high pd vdd vss sakmod_int1
xint2 v1p v1n v2p v2n vbp vcmi vcmo low high low low high low high low high low high pd vdd vss sakmod_int2
xsum inp inn v1p v1n v2p v2n sp sn rc low high low high low high vdd vss sakmod_summer
vrc_source rc_s 0 {cm}
rrc rc_s rc 50

* held plates: first integrator
vh_inp inp 0 {cm}
vh_inn inn 0 {cm}
vh_tpp xint1.tpp 0 {vg}
vh_tpn xint1.tpn 0 {vg}
vh_vgp xint1.vgp 0 {vg}
vh_vgn xint1.vgn 0 {vg}
vh_bsp xint1.bsp 0 {cm}
vh_bsn xint1.bsn 0 {cm}
vh_dp0 xint1.dp0 0 {cm}
vh_dp1 xint1.dp1 0 {cm}
vh_dp2 xint1.dp2 0 {cm}
vh_dp3 xint1.dp3 0 {cm}
vh_dp4 xint1.dp4 0 {cm}
vh_dp5 xint1.dp5 0 {cm}
vh_dp6 xint1.dp6 0 {cm}
vh_dn0 xint1.dn0 0 {cm}
vh_dn1 xint1.dn1 0 {cm}
vh_dn2 xint1.dn2 0 {cm}
vh_dn3 xint1.dn3 0 {cm}
vh_dn4 xint1.dn4 0 {cm}
vh_dn5 xint1.dn5 0 {cm}
vh_dn6 xint1.dn6 0 {cm}
vh_v1p v1p 0 {vout}
vh_v1n v1n 0 {vout}

* held plates: second integrator
vh_tsp xint2.xnet.tsp 0 {vg}
vh_tsn xint2.xnet.tsn 0 {vg}
vh_vg2p xint2.vgp 0 {vg}
vh_vg2n xint2.vgn 0 {vg}
vh_b2p xint2.xnet.bsp 0 {vout}
vh_b2n xint2.xnet.bsn 0 {vout}
vh_v2p v2p 0 {vout}
vh_v2n v2n 0 {vout}

* held plates: summer
vh_sp sp 0 {cm}
vh_sn sn 0 {cm}
vh_bxp xsum.bxp 0 {cm}
vh_bxn xsum.bxn 0 {cm}
vh_bv1p xsum.bv1p 0 {vout}
vh_bv1n xsum.bv1n 0 {vout}
vh_bv2p xsum.bv2p 0 {vout}
vh_bv2n xsum.bv2n 0 {vout}

.control
set num_threads=1
op

* drive one plate at a time at 1 MHz and read the currents into the held plates
* TPP and TPN first: a top plate's own capacitance carries an offset of VG into Ci1 each clock

foreach plate tpp tpn bsp bsn dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 v1p v1n b2p b2n v2p v2n bxp bxn bv1p bv1n bv2p bv2n
  alter @vh_{$plate}[acmag] = 1
  ac lin 1 1e6 1e6
  let vg1p = abs(imag(i(vh_tpp) + i(vh_vgp))) / 6.283185307179586e6
  let vg1n = abs(imag(i(vh_tpn) + i(vh_vgn))) / 6.283185307179586e6
  let vg2p = abs(imag(i(vh_tsp) + i(vh_vg2p))) / 6.283185307179586e6
  let vg2n = abs(imag(i(vh_tsn) + i(vh_vg2n))) / 6.283185307179586e6
  let top_sp = abs(imag(i(vh_sp))) / 6.283185307179586e6
  let top_sn = abs(imag(i(vh_sn))) / 6.283185307179586e6
  let self = abs(imag(i(vh_{$plate}))) / 6.283185307179586e6
  echo "coupling $plate self $&self vg1p $&vg1p vg1n $&vg1n vg2p $&vg2p vg2n $&vg2n sp $&top_sp sn $&top_sn"
  alter @vh_{$plate}[acmag] = 0
  destroy
end
.endc
.end
