#!/usr/bin/env tclsh
# sakmod_logic SPICE wrappers

set ports {PD FAST LCLK T0 T1 T2 T3 T4 T5 T6 HOLD S0 S1 S2 S3 S4 S5 S6 D0 D1 D2 VDD VSS}
set inputs {PD FAST LCLK T6 T5 T4 T3 T2 T1 T0}
set outputs {HOLD S6 S5 S4 S3 S2 S1 S0 D2 D1 D0}

proc fail {message} {
    puts stderr "logic_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# map a bit of the d_cosim vectors to its port (vectors are MSB first)
proc port_of {net} {
    global inputs outputs
    if {[regexp {^in\[(\d+)\]$} $net -> bit]} {
        return [lindex $inputs [expr {9 - $bit}]]
    }
    if {[regexp {^out\[(\d+)\]$} $net -> bit]} {
        return [lindex $outputs [expr {10 - $bit}]]
    }
    return ""
}

# read subcircuit pin orders of the kit cells
proc cell_pins {spice} {
    set pins [dict create]
    foreach line [split [read_text $spice] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set pins $name [regexp -all -inline {\S+} $rest]
        }
    }
    return $pins
}

proc cosim {library stdcell} {
    global ports inputs outputs
    set buffered_in {}
    set digital_in {}
    set digital_out {}
    set analog_out {}
    set driven_out {}
    set input_buffers {}

    # LCLK comes from the clock generator's own inverter at full swing and goes to the bridge
    # as it is: a kit buffer on it made the fastest edge at the start of phi1, where loop runs
    # stopped (see the note on whole-circuit stops).
    foreach name $inputs {
        set lower [string tolower $name]
        if {$name eq "LCLK"} {
            lappend buffered_in $name
        } else {
            lappend buffered_in ${lower}_b
            lappend input_buffers "xin_$lower ${lower}_b $name VDD VSS sg13g2_buf_1"
        }
        lappend digital_in ${lower}_d
    }
    foreach name $outputs {
        lappend digital_out [string tolower $name]_d
        lappend analog_out [string tolower $name]_a
        lappend driven_out [string tolower $name]_g
    }

    lappend lines "* sakmod_logic through d_cosim (Verilator)"
    lappend lines ".include $stdcell"
    lappend lines ""
    lappend lines ".subckt sakmod_logic $ports"
    lappend lines ""
    lappend lines "* kit buffers take the analog inputs"
    lappend lines {*}$input_buffers
    lappend lines ""
    lappend lines "* bridges and the logic"
    # The kit buffers switch at their own levels and give full swing, so one threshold at VDD/2
    # on their outputs passes no unknown state.
    lappend lines ".model sakmod_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}"
    lappend lines ".model sakmod_logic_rtl d_cosim simulation=\"$library\""
    lappend lines ".model sakmod_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
    lappend lines "ain \[$buffered_in\] \[$digital_in\] sakmod_logic_in"
    lappend lines "artl \[$digital_in\] \[$digital_out\] sakmod_logic_rtl"
    lappend lines "aout \[$digital_out\] \[$analog_out\] sakmod_logic_out"
    lappend lines ""
    lappend lines "* kit buffers drive the analog side"
    # The bridge ramps reach the buffer gates through 2 kohm, about a kit cell's output
    # resistance, so no ideal ramp drives a capacitive node.
    # HOLD also takes PD through a kit OR2: at the operating point the d_cosim outputs still read 0,
    # and the phases must rest parked there as they do behind the reset standard-cell logic.
    foreach name $outputs node $analog_out gate $driven_out {
        lappend lines "rbuf_[string tolower $name] $node $gate 2k"
        if {$name eq "HOLD"} {
            lappend lines "xbuf_hold HOLD $gate pd_b VDD VSS sg13g2_or2_2"
        } else {
            lappend lines "xbuf_[string tolower $name] $name $gate VDD VSS sg13g2_buf_1"
        }
    }
    lappend lines ".ends sakmod_logic"
    return [join $lines "\n"]
}

proc spice_net {net} {
    set net [string trim $net]
    if {[regexp {^\d+'[bhd]} $net]} {
        fail "constant $net left in the netlist (missing tie cell)"
    }
    set port [port_of $net]
    if {$port ne ""} {
        return $port
    }
    set net [string trimleft $net "\\"]
    return "n_[regsub -all {[^A-Za-z0-9]+} $net _]"
}

proc cells {netlist stdcell} {
    global ports
    set pins [cell_pins $stdcell]
    set text [read_text $netlist]
    if {[regexp {\n\s*assign\s} $text]} {
        fail "$netlist has assign statements; buffer them in synthesis"
    }

    lappend lines "* sakmod_logic as kit standard cells (synthesised)"
    lappend lines ".include $stdcell"
    lappend lines ""
    lappend lines ".subckt sakmod_logic $ports"
    set count 0
    foreach statement [split $text ";"] {
        if {![regexp {^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*)\)\s*$} $statement -> cell instance body]} {
            continue
        }
        if {![dict exists $pins $cell]} {
            fail "$cell is not in $stdcell"
        }
        set connections [dict create VDD VDD VSS VSS]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            dict set connections $pin [spice_net $net]
        }
        set name [regsub -all {[^A-Za-z0-9]+} [string trimleft $instance "\\"] _]
        set nodes {}
        foreach pin [dict get $pins $cell] {
            if {[dict exists $connections $pin]} {
                lappend nodes [dict get $connections $pin]
            } elseif {[regexp {^(Q_N|Q|X|Y|L_HI|L_LO)$} $pin]} {
                lappend nodes "n_open_${name}_$pin"
            } else {
                fail "input $pin of $instance ($cell) is unconnected"
            }
        }
        lappend lines "x$name [join $nodes] $cell"
        incr count
    }
    if {$count == 0} {
        fail "no kit cells found in $netlist"
    }
    lappend lines ".ends sakmod_logic"
    return [join $lines "\n"]
}

# write the wrapper
if {[llength $argv] != 4} {
    fail "usage: logic_spice.tcl cosim|cells SOURCE STDCELL.spice OUT.spice"
}
lassign $argv mode source stdcell output
switch -- $mode {
    cosim   { set text [cosim $source $stdcell] }
    cells   { set text [cells $source $stdcell] }
    default { fail "unknown mode $mode" }
}
set channel [open $output w]
puts $channel $text
close $channel
puts "logic_spice: wrote $output"
