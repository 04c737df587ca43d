sakmod_clkgen testbench

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* 4 MHz bench clock through 50 ohm, rising every 250 ns and running through power-down
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src CLK 50

* PD: low 20 ns, then high until a release at 2.02 us while CLK is high; a second power-down
* from 4.30 us to 4.52 us starts and ends while CLK is high
vpd pd_src 0 pwl(0 0 20n 0 21n {vdd} 2.02u {vdd} 2.021u 0 4.3u 0 4.301u {vdd} 4.52u {vdd} 4.521u 0)
rpd pd_src PD 50

* HOLD: high through the first power-down and the wake, and released 20 ns after the clock
* edge at 3.0 us, after LCLK has risen, as the logic does; high again with the second power-down
* and released with it, as if the wake count were zero
vhold hold_src 0 pwl(0 {vdd} 3.02u {vdd} 3.021u 0 4.3u 0 4.301u {vdd} 4.52u {vdd} 4.521u 0)
rhold hold_src HOLD 50

xdut CLK PD HOLD P1 P1B P1E P1EB P2 P2B P2E P2EB P2D P2DB C1 C1B C2 C2B LCLK LAT RST RSTB VDD VSS
+ sakmod_clkgen

* phase loads: switch gates of INT1, DAC, INT2, summer, OTA CMFB and comparators, plus wiring
cl_p1 P1 VSS 80f
cl_p1b P1B VSS 105f
cl_p1e P1E VSS 20f
cl_p1eb P1EB VSS 5f
cl_p2 P2 VSS 50f
cl_p2b P2B VSS 40f
cl_p2e P2E VSS 15f
cl_p2eb P2EB VSS 20f
cl_p2d P2D VSS 50f
cl_p2db P2DB VSS 20f
cl_c1 C1 VSS 30f
cl_c1b C1B VSS 55f
cl_c2 C2 VSS 30f
cl_c2b C2B VSS 55f
cl_lclk LCLK VSS 30f
cl_lat LAT VSS 290f
cl_rst RST VSS 20f
cl_rstb RSTB VSS 20f

.control
set num_threads=1
save v(VDD) v(CLK) v(PD) v(HOLD) v(P1) v(P1E) v(P2) v(P2E) v(P2D) v(LAT) v(LCLK) v(C2) v(RST) i(vdd)
echo "clkgen: running 5 us at 4 MHz"
tran 0.2n 5u

* take thresholds from the supply
let supply = v(VDD)
let supply_level = supply[0]
let low_level = 0.1*supply_level
let mid_level = 0.5*supply_level
echo "clkgen: measuring at supply $&supply_level V"

* measure gaps around the phi1 that starts at 3.5 us, at the 10% level where the switches are off
meas tran t_p1_fall when v(P1)=$&low_level fall=1 td=3.55u > /dev/null
meas tran t_p2_rise when v(P2)=$&low_level rise=1 td=3.55u > /dev/null
meas tran t_p2_fall when v(P2)=$&low_level fall=1 td=3.55u > /dev/null
meas tran t_p2d_fall when v(P2D)=$&low_level fall=1 td=3.55u > /dev/null
meas tran t_p1_next when v(P1)=$&low_level rise=1 td=3.55u > /dev/null
let gap12 = (t_p2_rise - t_p1_fall)*1e9
let gap21 = (t_p1_next - t_p2_fall)*1e9
let nonoverlap = (gap12 + gap21 - abs(gap12 - gap21))/2
let phi2d_gap = (t_p1_next - t_p2d_fall)*1e9

* measure delays at the 50% level
meas tran t_p2_mid when v(P2)=$&mid_level rise=1 td=3.55u > /dev/null
meas tran t_p2d_mid when v(P2D)=$&mid_level rise=1 td=3.55u > /dev/null
meas tran t_p1e_fall when v(P1E)=$&mid_level fall=1 td=3.55u > /dev/null
meas tran t_p1_mid when v(P1)=$&mid_level fall=1 td=3.55u > /dev/null
meas tran t_p2e_fall when v(P2E)=$&mid_level fall=1 td=3.55u > /dev/null
meas tran t_p2_midf when v(P2)=$&mid_level fall=1 td=3.55u > /dev/null
meas tran t_lat_rise when v(LAT)=$&mid_level rise=1 td=3.55u > /dev/null
let phi2d_delay = (t_p2d_mid - t_p2_mid)*1e9
let lat_after = (t_lat_rise - t_p1e_fall)*1e9
let p1e_lead = (t_p1_mid - t_p1e_fall)*1e9
let p2e_lead = (t_p2_midf - t_p2e_fall)*1e9

* time the LAT fall against P2D and look for a LAT pulse between the P2D fall and phi1
meas tran t_lat_fall when v(LAT)=$&mid_level fall=1 td=3.55u > /dev/null
let lat_fall_after_p2d = (t_lat_fall - t_p2d_mid)*1e9
meas tran lat_gap_max max v(LAT) from=$&t_p2d_fall to=$&t_p1_next > /dev/null
let lat_gap_peak = lat_gap_max*1e3

* average the supply power over three clocks and the power-down current with the clock running
meas tran i_supply avg i(vdd) from=3.5u to=4.25u > /dev/null
let power = -i_supply*supply_level*1e6
meas tran i_pd avg i(vdd) from=1u to=2u > /dev/null
let idd_pd = -i_pd*1e9

* time the first LCLK after the release at 2.02 us, which must wait for the clock edge at 2.25 us
meas tran t_release when v(PD)=$&mid_level fall=1 td=1.9u > /dev/null
meas tran t_clk_next when v(CLK)=$&mid_level rise=1 td=2.03u > /dev/null
meas tran t_lclk_first when v(LCLK)=$&mid_level rise=1 td=2.0u > /dev/null
let release_to_clk = (t_clk_next - t_release)*1e9
let release_to_lclk = (t_lclk_first - t_release)*1e9

* time the gate at the second power-down and the first P1 and LCLK after its release
meas tran t_pd_rise when v(PD)=$&mid_level rise=1 td=4.2u > /dev/null
meas tran t_lclk_gate when v(LCLK)=$&mid_level fall=1 td=4.2u > /dev/null
meas tran t_release_second when v(PD)=$&mid_level fall=1 td=4.4u > /dev/null
meas tran t_p1_first when v(P1)=$&mid_level rise=1 td=4.5u > /dev/null
meas tran t_lclk_second when v(LCLK)=$&mid_level rise=1 td=4.5u > /dev/null
let pd_gate = (t_lclk_gate - t_pd_rise)*1e9
let release_to_p1 = (t_p1_first - t_release_second)*1e9
let second_release_to_lclk = (t_lclk_second - t_release_second)*1e9

* count edges from 0.1 us to the HOLD release: parked phases must not move, C2 and LCLK run on
let t = time
let last = length(t) - 1
let parked_window = (t gt 0.1u) * (t lt 3.015u)
let parked_now = parked_window[1,last]
let hold_window = (t gt 2.03u) * (t lt 3.015u)
let hold_now = hold_window[1,last]
let lclk_on = v(LCLK) gt mid_level
let c2_on = v(C2) gt mid_level
let lclk_edges = mean(hold_now * (lclk_on[1,last] gt lclk_on[0,last - 1])) * last
let c2_edges = mean(hold_now * (c2_on[1,last] gt c2_on[0,last - 1])) * last
let parked_edges = 0
foreach phase P1 P1E P2 P2E P2D LAT
  let level = v($phase) gt mid_level
  let moved = level[1,last] ne level[0,last - 1]
  let parked_edges = parked_edges + mean(parked_now * moved) * last
end

* find the largest distance of a parked phase from its rail: P1, P1E, P2E high, P2, P2D, LAT low
let park_high = v(P1) * (v(P1) lt v(P1E)) + v(P1E) * (v(P1E) le v(P1))
let park_high = park_high * (park_high lt v(P2E)) + v(P2E) * (v(P2E) le park_high)
let park_low = v(P2) * (v(P2) gt v(P2D)) + v(P2D) * (v(P2D) ge v(P2))
let park_low = park_low * (park_low gt v(LAT)) + v(LAT) * (v(LAT) ge park_low)
let high_drop = vecmax(parked_window * (supply_level - park_high))
let low_rise = vecmax(parked_window * park_low)
let park_rail = (high_drop + low_rise + abs(high_drop - low_rise))/2*1e3

* follow the phi1 in which HOLD falls: P2E falls at once, LAT rises before P1 falls
meas tran t_lclk_hold when v(LCLK)=$&mid_level rise=1 td=2.99u > /dev/null
meas tran t_hold_fall when v(HOLD)=$&mid_level fall=1 td=2.99u > /dev/null
meas tran t_p2e_release when v(P2E)=$&mid_level fall=1 td=2.99u > /dev/null
meas tran t_lat_release when v(LAT)=$&mid_level rise=1 td=2.99u > /dev/null
meas tran t_p1_release when v(P1)=$&mid_level fall=1 td=2.99u > /dev/null
let hold_after_lclk = (t_hold_fall - t_lclk_hold)*1e9
let hold_to_p2e = (t_p2e_release - t_hold_fall)*1e9
let lat_before_p1_end = (t_p1_release - t_lat_release)*1e9

* the integrators stay in reset through the first phi2 after HOLD falls (its decision came from
* a summer reset at the input) and are released at the next phi1
meas tran t_p2_first when v(P2)=$&mid_level fall=1 td=2.99u > /dev/null
meas tran t_rst_release when v(RST)=$&mid_level fall=1 td=2.99u > /dev/null
meas tran t_p1_second when v(P1)=$&mid_level rise=1 td=2.99u > /dev/null
let rst_after_p2_ns = (t_rst_release - t_p2_first)*1e9
let rst_after_p1_ns = (t_rst_release - t_p1_second)*1e9

echo "nonoverlap_ns = $&nonoverlap"
echo "phi2d_gap_ns = $&phi2d_gap"
echo "phi2d_delay_ns = $&phi2d_delay"
echo "lat_after_p1e_ns = $&lat_after"
echo "lat_fall_after_p2d_ns = $&lat_fall_after_p2d"
echo "lat_gap_peak_mv = $&lat_gap_peak"
echo "p1e_lead_ns = $&p1e_lead"
echo "p2e_lead_ns = $&p2e_lead"
echo "power_clk_uw = $&power"
echo "idd_pd_na = $&idd_pd"
echo "release_to_clk_ns = $&release_to_clk"
echo "release_to_lclk_ns = $&release_to_lclk"
echo "release_to_p1_ns = $&release_to_p1"
echo "second_release_to_lclk_ns = $&second_release_to_lclk"
echo "pd_gate_ns = $&pd_gate"
echo "parked_edges = $&parked_edges"
echo "park_rail_mv = $&park_rail"
echo "hold_lclk_edges = $&lclk_edges"
echo "hold_c2_edges = $&c2_edges"
echo "hold_after_lclk_ns = $&hold_after_lclk"
echo "hold_to_p2e_ns = $&hold_to_p2e"
echo "lat_before_p1_end_ns = $&lat_before_p1_end"
echo "rst_after_p2_ns = $&rst_after_p2_ns"
echo "rst_after_p1_ns = $&rst_after_p1_ns"
.endc
.end
