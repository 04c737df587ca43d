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

# map a bit of the logic vectors to its port (vectors are MSB first)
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

# XSPICE primitive for each Yosys gate: model, input pins (~ inverts), output pin
set gate_map {
    $_BUF_    {g_buf  {A}    Y}
    $_NOT_    {g_not  {A}    Y}
    $_AND_    {g_and  {A B}  Y}
    $_NAND_   {g_nand {A B}  Y}
    $_OR_     {g_or   {A B}  Y}
    $_NOR_    {g_nor  {A B}  Y}
    $_XOR_    {g_xor  {A B}  Y}
    $_XNOR_   {g_xnor {A B}  Y}
    $_ANDNOT_ {g_and  {A ~B} Y}
    $_ORNOT_  {g_or   {A ~B} Y}
}

# digital node of a Yosys net: vector bits are the bridge nodes, the rest internal
proc digital_net {net} {
    set net [string trim $net]
    if {$net eq "1'b0"} {
        return g_zero
    }
    if {$net eq "1'b1"} {
        return g_one
    }
    if {[regexp {^\d+'} $net]} {
        fail "constant $net left in the netlist"
    }
    set port [port_of $net]
    if {$port ne ""} {
        return "[string tolower $port]_d"
    }
    return "g_[regsub -all {[^A-Za-z0-9]+} [string trimleft $net "\\"] _]"
}

# the synthesised gates as XSPICE digital primitives
proc gate_lines {netlist} {
    global gate_map
    set text [regsub -all {/\*.*?\*/} [read_text $netlist] ""]
    if {[regexp {\n\s*assign\s} $text]} {
        fail "$netlist has assign statements; buffer them in synthesis"
    }
    set lines {}
    set constants {}
    set count 0
    foreach statement [split $text ";"] {
        if {![regexp {^\s*\\(\$_\w+_)\s+(\S+)\s*\((.*)\)\s*$} $statement -> cell instance body]} {
            continue
        }
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            set node [digital_net $net]
            if {$node in {g_zero g_one}} {
                dict set constants $node 1
            }
            dict set pins $pin $node
        }
        set name "a[regsub -all {[^A-Za-z0-9]+} [string trimleft $instance "\\"] _]"
        if {$cell eq {$_DFF_PP0_}} {
            foreach pin {C D Q R} {
                if {![dict exists $pins $pin]} {
                    fail "pin $pin of $instance ($cell) is unconnected"
                }
            }
            lappend lines "$name [dict get $pins D] [dict get $pins C] NULL [dict get $pins R]\
                [dict get $pins Q] NULL g_dff"
        } elseif {[dict exists $gate_map $cell]} {
            lassign [dict get $gate_map $cell] model inputs output
            set nodes {}
            foreach pin $inputs {
                set invert [string match ~* $pin]
                set pin [string trimleft $pin ~]
                if {![dict exists $pins $pin]} {
                    fail "pin $pin of $instance ($cell) is unconnected"
                }
                lappend nodes [expr {$invert ? "~" : ""}][dict get $pins $pin]
            }
            if {![dict exists $pins $output]} {
                fail "output $output of $instance ($cell) is unconnected"
            }
            if {[llength $nodes] == 1} {
                lappend lines "$name [lindex $nodes 0] [dict get $pins $output] $model"
            } else {
                lappend lines "$name \[[join $nodes]\] [dict get $pins $output] $model"
            }
        } else {
            fail "no XSPICE primitive for $cell ($instance)"
        }
        incr count
    }
    if {$count == 0} {
        fail "no gates found in $netlist"
    }
    if {[dict exists $constants g_zero]} {
        lappend lines "azero g_zero g_low"
    }
    if {[dict exists $constants g_one]} {
        lappend lines "aone g_one g_high"
    }
    return $lines
}

proc gates {netlist stdcell} {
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

    lappend lines "* sakmod_logic as XSPICE gates (generated by rtl/logic_spice.tcl from the Yosys"
    lappend lines "* generic-gate netlist of rtl/sakmod_logic.sv; do not edit)"
    lappend lines ".include $stdcell"
    lappend lines ""
    lappend lines ".subckt sakmod_logic $ports"
    lappend lines ""
    lappend lines "* kit buffers take the analog inputs"
    lappend lines {*}$input_buffers
    lappend lines ""
    lappend lines "* input bridges"
    # The kit buffers switch at their own levels and give full swing, so one threshold at VDD/2
    # on their outputs passes no unknown state.
    lappend lines ".model sakmod_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}"
    lappend lines "ain \[$buffered_in\] \[$digital_in\] sakmod_logic_in"
    lappend lines ""
    # near the typical Liberty's delays at light load: nand2 0.02 to 0.09 ns, xor2 0.07 to
    # 0.21 ns, dfrbpq_1 0.16 to 0.22 ns clock to Q (its two lightest load points)
    lappend lines "* gates: 0.1 ns a gate, 0.2 ns clock to Q, a fixed estimate of the kit cells"
    lappend lines ".model g_buf d_buffer rise_delay=0.1n fall_delay=0.1n"
    lappend lines ".model g_not d_inverter rise_delay=0.1n fall_delay=0.1n"
    foreach model {and nand or nor xor xnor} {
        lappend lines ".model g_$model d_$model rise_delay=0.1n fall_delay=0.1n"
    }
    lappend lines ".model g_dff d_dff clk_delay=0.2n reset_delay=0.2n rise_delay=0.1n fall_delay=0.1n"
    lappend lines ".model g_low d_pulldown"
    lappend lines ".model g_high d_pullup"
    lappend lines {*}[gate_lines $netlist]
    lappend lines ""
    lappend lines "* output bridges"
    lappend lines ".model sakmod_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
    lappend lines "aout \[$digital_out\] \[$analog_out\] sakmod_logic_out"
    lappend lines ""
    lappend lines "* kit buffers drive the analog side"
    # The bridge ramps reach the buffer gates through 2 kohm, about a kit cell's output
    # resistance, so no ideal ramp drives a capacitive node.
    # HOLD also takes PD through a kit OR2: at the operating point the digital outputs still read
    # 0, and the phases must rest parked there as they do behind the reset standard-cell logic.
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
    fail "usage: logic_spice.tcl gates|cells NETLIST.v STDCELL.spice OUT.spice"
}
lassign $argv mode source stdcell output
switch -- $mode {
    gates   { set text [gates $source $stdcell] }
    cells   { set text [cells $source $stdcell] }
    default { fail "unknown mode $mode" }
}
set channel [open $output w]
puts $channel $text
close $channel
puts "logic_spice: wrote $output"
