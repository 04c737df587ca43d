# sakmod_logic constraints

# ports
set clock_port [get_ports {in[7]}]
set powerdown [get_ports {in[9]}]
set fast [get_ports {in[8]}]
set therm [get_ports {in[0] in[1] in[2] in[3] in[4] in[5] in[6]}]
set select [get_ports {out[3] out[4] out[5] out[6] out[7] out[8] out[9]}]
set registered [get_ports {out[0] out[1] out[2] out[10]}]

# register clock, 4 MHz at most
create_clock -name LCLK -period 250 $clock_port
set_clock_uncertainty -setup 0.2 LCLK
set_clock_uncertainty -hold 0.05 LCLK

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clock_port
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [list $powerdown $fast $therm]
set_load 0.01 [all_outputs]

# comparator outputs settle 2.3 to 5.8 ns after the phase 2 start (LCLK fall)
set_input_delay -clock LCLK -clock_fall -max 6.0 $therm
set_input_delay -clock LCLK -clock_fall -min 2.0 $therm

# The clock generator holds LCLK low through power-down and until the first full CLK high after
# the release, so PD falls while LCLK is low and is timed from the LCLK fall.
set_input_delay -clock LCLK -clock_fall -max 5.0 $powerdown
set_input_delay -clock LCLK -clock_fall -min 0.0 $powerdown

# DOUT and HOLD settle 5 ns ahead of the LCLK fall, the selection by the fall
set_output_delay -clock LCLK -clock_fall -max 5.0 $registered
set_output_delay -clock LCLK -clock_fall -max 0.0 $select
set_output_delay -clock LCLK -min 0.0 -add_delay [list $registered $select]

# FAST is quasi-static (a mode pin), so its paths are not timed.
set_input_delay -clock LCLK -clock_fall 0.0 $fast
set_false_path -from $fast

# The DAC takes the selection about 20 ns into phase 2. The 10 ns count from the LCLK fall, because
# an SDC path delay includes the 6 ns therm arrival, which leaves under 4 ns to the logic.
set_max_delay 10.0 -from $therm -to $select

# 5% on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
