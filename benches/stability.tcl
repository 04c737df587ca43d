#!/usr/bin/env tclsh
# sakmod stability on the netlist under test

# The loop-gain probes of benches/stability.sp open single capacitor instances inside the first
# integrator. An extracted leaf renames its devices, so every such instance is found again here
# by its two terminals before the deck runs.

set root [pwd]
set dir $env(SIGNOFF_DIR)
set leaves {xota sakmod_ota1 xarray sakmod_int1_array xsw sakmod_int1_switches xdac sakmod_dac}
set leaf_cells [dict values $leaves]
set cells {sakmod_bias sakmod_ota1 sakmod_int1_array sakmod_int1_switches sakmod_dac
    sakmod_ota2 sakmod_int2_network sakmod_summer}

proc fail {message} {
    puts stderr "stability: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set lines {}
    foreach line [split [read $channel] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Read subcircuits: ports and instance lines, names lower case
proc read_subckts {path} {
    set subckts [dict create]
    set current ""
    foreach line [read_lines $path] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[llength $words] == 0 || [string match "\\**" [lindex $words 0]]} continue
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set subckts $current ports [lrange $words 2 end]
                dict set subckts $current devices {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current ne ""} {
                    dict with subckts $current {lappend devices $words}
                }
            }
        }
    }
    return $subckts
}

# Split an instance line into name, nodes and model
proc device_parts {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} break
        lappend nodes $word
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# Capacitor instances of a subcircuit whose terminals are the given pair, in order of appearance
proc capacitors {subckts cell top bottom} {
    set found {}
    foreach words [dict get $subckts $cell devices] {
        lassign [device_parts $words] name nodes model
        if {$model eq "cap_cmim" && $nodes eq [list $top $bottom]} {
            lappend found $name
        }
    }
    return $found
}

# Load the netlist under test and the schematic of every leaf
set tested [read_subckts $env(SIGNOFF_NETLIST)]
set flat [dict exists $tested sakmod_int1]
set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
foreach cell $cells {
    if {![dict exists $tested $cell] && !($flat && $cell in $leaf_cells)} {
        lappend includes $root/build/xschem/$cell.spice
    }
}
if {!$flat} {
    lappend includes $root/spice/sakmod_int1.spice
}
lappend includes $root/spice/sakmod_int2.spice
set join [read_subckts $root/spice/sakmod_int1.spice]
puts "stability: first integrator [expr {$flat ? {flat, as drawn} : {by leaf}}]"

# Name of a leaf net as the tested netlist has it
proc net_name {leaf cell net} {
    global join flat schematic
    if {!$flat} {
        return $net
    }
    set ports [dict get $schematic $cell ports]
    set index [lsearch -exact $ports $net]
    if {$index < 0} {
        return ${leaf}_$net
    }
    foreach words [dict get $join sakmod_int1 devices] {
        lassign [device_parts $words] name nodes model
        if {$name eq $leaf} {
            return [lindex $nodes $index]
        }
    }
    fail "no instance $leaf in spice/sakmod_int1.spice"
}

# Map each schematic capacitor of a leaf onto a tested instance
set schematic [dict create]
set renamed [dict create]
foreach {leaf cell} $leaves {
    set schematic [dict merge $schematic [read_subckts $root/build/xschem/$cell.spice]]
    set tested_cell [expr {$flat ? "sakmod_int1" : $cell}]
    if {![dict exists $tested $tested_cell]} {
        if {$flat} {
            fail "$tested_cell is missing from $env(SIGNOFF_NETLIST)"
        }
        set tested [dict merge $tested [read_subckts $root/build/xschem/$cell.spice]]
    }
    set pairs [dict create]
    foreach words [dict get $schematic $cell devices] {
        lassign [device_parts $words] name nodes model
        if {$model ne "cap_cmim"} continue
        dict lappend pairs $nodes $name
    }
    dict for {nodes names} $pairs {
        lassign $nodes top bottom
        if {$top eq $bottom} continue
        set found [capacitors $tested $tested_cell [net_name $leaf $cell $top] [net_name $leaf $cell $bottom]]
        if {[llength $found] != [llength $names]} {
            fail "$cell has [llength $names] capacitors from $top to $bottom, the tested netlist [llength $found]"
        }
        foreach name $names other $found {
            set path [expr {$flat ? "xint1.$other" : "xint1.$leaf.$other"}]
            dict set renamed "xint1.$leaf.$name" $path
        }
    }
}

# Rewrite the deck: includes, mode and the first integrator's inner names
set deck {}
foreach line [read_lines $root/benches/stability.sp] {
    if {[regexp -nocase {^\.include} $line]} continue
    if {[regexp -nocase {^\.param fast\s*=} $line] && [info exists env(SIGNOFF_FAST)]} continue
    set out ""
    set start 0
    foreach {match} [regexp -all -indices -inline {xint1\.x[a-z]+\.[a-z0-9_]+} [string tolower $line]] {
        lassign $match first last
        set token [string tolower [string range $line $first $last]]
        if {[dict exists $renamed $token]} {
            set token [dict get $renamed $token]
        } elseif {$flat} {
            lassign [split $token .] top leaf net
            set cell [dict get $leaves $leaf]
            set token xint1.[net_name $leaf $cell $net]
        }
        append out [string range $line $start [expr {$first - 1}]] $token
        set start [expr {$last + 1}]
    }
    append out [string range $line $start end]
    lappend deck $out
}
set body [lrange $deck 1 end]
set text [lindex $deck 0]\n
foreach path $includes {
    append text ".include $path\n"
}
append text [join $body \n]
set channel [open $dir/stability.sp w]
puts $channel $text
close $channel

# Run ngspice with the kit's device models
set channel [open $dir/.spiceinit w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $channel "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
}
close $channel
puts "stability: ngspice on $dir/stability.sp"
cd $dir
set status [catch {exec ngspice -b stability.sp 2>@1} output]
set channel [open $dir/stability.log w]
puts $channel $output
close $channel
puts $output
if {$status || ![regexp {int1_pm_cm_deg\s*=} $output]} {
    fail "ngspice gave no margins, see $dir/stability.log"
}

# Model figures of INT1's noise from the phase 2 .noise run (the model bench reads them)
# The input-referred density is fitted as W^2 + F^2 (1 kHz / f) at 1 kHz and 1 MHz. The white
# output noise is the output density less that flicker part, integrated from 1 kHz to 1 GHz.
if {[regexp {int1_a0_db\s*=} $output]} {
    if {[catch {open $dir/int1_noise.txt} channel]} {
        fail "no INT1 noise spectrum in $dir"
    }
    set points {}
    foreach line [split [read $channel] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 0]]} {
            fail "int1_noise.txt: unparsed line '$line'"
        }
        lassign $words f out - in
        lappend points [list $f $out $in]
    }
    close $channel
    if {[llength $points] < 100} {
        fail "int1_noise.txt holds [llength $points] points"
    }
    set low [lindex $points 0]
    set high ""
    foreach point $points {
        if {[lindex $point 0] >= 0.999e6} {
            set high $point
            break
        }
    }
    lassign $low f_low out_low in_low
    lassign $high f_high out_high in_high
    if {abs($f_low - 1e3) > 1 || $high eq ""} {
        fail "int1_noise.txt does not span 1 kHz to 1 MHz"
    }
    set ratio [expr {$f_low / $f_high}]
    set flicker2 [expr {max(0.0, ($in_low ** 2 - $in_high ** 2) / (1.0 - $ratio))}]
    set white2 [expr {max(0.0, $in_low ** 2 - $flicker2)}]

    # integrate the white output density
    set total 0.0
    set previous ""
    foreach point $points {
        lassign $point f out in
        set gain [expr {$out / $in}]
        set density [expr {max(0.0, $out ** 2 - $flicker2 * $f_low / $f * $gain ** 2)}]
        if {$previous ne ""} {
            lassign $previous f0 density0
            set total [expr {$total + ($density + $density0) / 2 * ($f - $f0)}]
        }
        set previous [list $f $density]
    }
    puts [format "int1_noise_white_out_uv = %.4f" [expr {sqrt($total) * 1e6}]]
    puts [format "int1_noise_gain = %.5f" [expr {$out_high / $in_high}]]
    puts [format "int1_noise_white_in_nv = %.3f" [expr {sqrt($white2) * 1e9}]]
    puts [format "int1_flicker_in_nv = %.3f" [expr {sqrt($flicker2) * 1e9}]]
}
