# Loop bench measurement
source [file join [file dirname [info script]] loop_decode.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VREF SIGNOFF_VDD} {
    if {![info exists env($name)]} { puts stderr "loop_post: $name is not set"; exit 1 }
}

# decode the record
if {[catch {loop::decode [file join $env(SIGNOFF_DIR) loop.dat] $env(SIGNOFF_VREF) $env(SIGNOFF_VDD)} result]} {
    puts stderr "loop_post: $result"
    exit 1
}

# print levels and figures
set number 0
foreach level [dict get $result levels] {
    incr number
    puts [format "level %d: input %+.3f%% FS, decoded %+.3f%% FS" $number \
        [dict get $level input_pct] [dict get $level decoded_pct]]
    puts [format "level_%d_error_pct = %.4f" $number [dict get $level error_pct]]
}
puts [format "mean_error_pct = %.4f" [dict get $result mean_error_pct]]
puts [format "v1p_peak_mv = %.1f" [expr {1000.0 * [dict get $result v1p_peak]}]]
puts [format "v1n_peak_mv = %.1f" [expr {1000.0 * [dict get $result v1n_peak]}]]
puts [format "dout_mismatch_cycles = %d" [dict get $result mismatches]]

# INT1 steps against their equation: the simulator's step control shows here
if {[catch {loop::int1_steps $result} fit]} {
    puts stderr "loop_post: $fit"
    exit 1
}
puts [format "int1_gain = %.4f" [dict get $fit gain]]
puts [format "int1_leak = %.5f" [dict get $fit leak]]
puts [format "int1_step_residual_pct = %.4f" [expr {100.0 * [dict get $fit residual]}]]

# Model at the same three levels, with the capacitors of this run's own netlist
# A deck's run folder holds its header inside run.sp, so the header is cut from there.
source [file join [file dirname [info script]] .. benches model.tcl]
set folder [file join $env(SIGNOFF_DIR) model]
if {[catch {
    file mkdir $folder
    set channel [open [file join $env(SIGNOFF_DIR) run.sp]]
    set header {}
    foreach line [lrange [split [read $channel] "\n"] 1 end] {
        if {[regexp -nocase {^\.include\s+cells\.spice} $line]} break
        lappend header $line
    }
    close $channel
    if {![regexp -line {^\.temp } [join $header "\n"]]} { error "no corner header at the top of run.sp" }
    set channel [open [file join $folder header.spice] w]
    puts $channel [join $header "\n"]
    close $channel
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $env(SIGNOFF_DIR) cells.spice]
    set caps [model::capacitors $folder]
    set inputs {}
    foreach level [dict get $result levels] { lappend inputs [expr {[dict get $level input_pct] / 100.0}] }
    set fast [expr {round($env(SIGNOFF_FAST))}]
    set parameters [model::dc_parameters $caps $fast $env(SIGNOFF_VREF) $env(SIGNOFF_TEMP)]
    model::levels $folder $parameters $inputs
} decoded]} {
    # The transistor figures above stand; model_agreement is left without a figure, so it fails.
    puts stderr "loop_post: model: $decoded"
    exit 0
}
set worst 0.0
foreach level [dict get $result levels] value $decoded {
    set difference [expr {abs($value - [dict get $level decoded_pct])}]
    puts [format "model level: input %+.3f%% FS, decoded %+.3f%% FS, transistors %+.3f%% FS" \
        [dict get $level input_pct] $value [dict get $level decoded_pct]]
    set worst [expr {max($worst, $difference)}]
}
puts [format "model_diff_pct = %.4f" $worst]
