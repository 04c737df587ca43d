#!/usr/bin/env tclsh
# sakmod_logic stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_dir [file join $root flow]
set config [file join $flow_dir config.mk]
set sdc [file join $flow_dir sakmod_logic.sdc]
set design sakmod_logic
set start_ms [clock milliseconds]

proc fail {message {log ""}} {
    puts stderr "flow: $message"
    if {$log ne "" && [file exists $log]} {
        set channel [open $log]
        set lines [split [read $channel] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-30 end] "\n"]
    }
    exit 1
}

# run a tool with its output in a log of the work folder
proc run {step log args} {
    puts "flow: $step"
    flush stdout
    if {[catch {exec -ignorestderr {*}$args >& $log}]} {
        fail "$step failed (log $log)" $log
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    return $output
}

proc need_file {path} {
    if {![file exists $path] || [file size $path] == 0} {
        fail "missing or empty: $path"
    }
}

# CPU seconds of the finished child processes
proc child_cpu_seconds {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 1}] end]] " "]
    set ticks 100
    catch {set ticks [exec getconf CLK_TCK]}
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# check the environment
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set liberty_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set liberty(slow) [file join $liberty_dir sg13g2_stdcell_slow_1p08V_125C.lib]
set liberty(fast) [file join $liberty_dir sg13g2_stdcell_fast_1p32V_m40C.lib]
foreach corner {slow fast} {
    need_file $liberty($corner)
}

# make a fresh work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set results [file join $work results ihp-sg13g2 $design base]

# Yosys's abc hangs with a long TMPDIR, and the machine is shared, so at most two threads.
set env(TMPDIR) /tmp
set cores 1
catch {set cores [exec nproc]}
if {$cores > 2} {
    set cores 2
}
set make_command [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=$cores]

# run the flow one stage at a time
foreach {target step} {
    synth "synthesis"
    floorplan "floorplan"
    place "placement"
    cts "clock tree"
    route "routing"
    finish "final layout and extraction"
} {
    run $step [file join $work make_$target.log] {*}$make_command $target
}
set odb [file join $results 6_final.odb]
set netlist [file join $results 6_final.v]
set spef [file join $results 6_final.spef]
foreach path [list $odb $netlist $spef] {
    need_file $path
}

# check routing rules and antennas on the final layout
set drc_report [file join $work final_drc.rpt]
set antenna_report [file join $work final_antenna.rpt]
set script [file join $work check_layout.tcl]
set channel [open $script w]
puts $channel [subst -nocommands {read_db {$odb}
drt::check_drc -output_file {$drc_report}
set category [[ord::get_db_block] findMarkerCategory DRC]
if {\$category ne "NULL"} {
    puts "DRC_MARKERS [\$category getMarkerCount]"
}
set antenna_nets [check_antennas -report_file {$antenna_report}]
puts "ANTENNA_NETS \$antenna_nets"
}]
close $channel
set log [file join $work check_layout.log]
set output [run "checking routing rules and antennas" $log \
    openroad -no_splash -exit -threads $cores $script]
if {![regexp {DRC_MARKERS (\d+)} $output -> drc_markers]} {
    fail "no routing rule count in $log" $log
}
if {![regexp {ANTENNA_NETS (\d+)} $output -> antenna_nets]} {
    fail "no antenna count in $log" $log
}

# The rule report is empty when the layout is clean, so it must agree with the marker count.
if {![file exists $drc_report]} {
    fail "missing: $drc_report"
}
set channel [open $drc_report]
set reported [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
if {$reported != $drc_markers} {
    fail "$drc_markers routing rule markers, but $reported in $drc_report"
}
puts "flow: $drc_markers routing rule markers, $antenna_nets nets with antenna violations"

# time each Liberty corner alone on the routed netlist and its extraction
foreach corner {slow fast} {
    set script [file join $work timing_$corner.tcl]
    set channel [open $script w]
    puts $channel [subst -nocommands {read_liberty {$liberty($corner)}
read_verilog {$netlist}
link_design $design
read_sdc {$sdc}
read_spef {$spef}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_checks -through [get_ports {out[3] out[4] out[5] out[6] out[7] out[8] out[9]}] \\
    -from [get_ports {in[0] in[1] in[2] in[3] in[4] in[5] in[6]}] -digits 3
puts "SLACK setup [worst_slack -max]"
puts "SLACK hold [worst_slack -min]"
}]
    close $channel
    set log [file join $work timing_$corner.log]
    set output [run "timing at the $corner corner" $log sta -no_splash -exit $script]
    if {![regexp {Found (\d+) unannotated drivers} $output -> unannotated]} {
        fail "no parasitic annotation count in $log"
    }
    if {$unannotated != 0} {
        fail "$unannotated drivers have no parasitics at the $corner corner" $log
    }
    if {[regexp -line {^(Warning|Error).*} $output problem]} {
        fail "the $corner corner timing says: $problem" $log
    }
    foreach check {setup hold} {
        if {![regexp "SLACK $check (\\S+)" $output -> value] || ![string is double -strict $value]
                || abs($value) > 1e6} {
            fail "no $check slack at the $corner corner" $log
        }
        set slack($corner,$check) $value
    }
    set worst($corner) [expr {min($slack($corner,setup), $slack($corner,hold))}]
    puts [format "flow: %s corner, worst setup slack %.3f ns, worst hold slack %.3f ns" \
        $corner $slack($corner,setup) $slack($corner,hold)]
}

# report the run time, then the figures
set cpu [child_cpu_seconds]
puts [format "flow: wall %.0f s, CPU %.0f s" [expr {([clock milliseconds] - $start_ms) / 1000.0}] $cpu]
puts "violations = [expr {$drc_markers + $antenna_nets}]"
puts [format "slack_slow_ns = %.4f" $worst(slow)]
puts [format "slack_fast_ns = %.4f" $worst(fast)]
