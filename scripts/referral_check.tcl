#!/usr/bin/env tclsh
# sakmod OTA1 offset referral check
#
# Usage: tclsh scripts/referral_check.tcl RUN_FOLDER
# RUN_FOLDER is a stability bench run on the flat extraction of sakmod_int1 (stability.sp,
# cells.spice, header.spice, .spiceinit). The settling transient of that deck runs three times:
# as it is, with a 10 mV differential source in series with OTA1's input gates, and with 10 mV more
# differential input. Each clock an offset at the gates moves v1 by Ctp/Ci1 times the offset, and
# the input by Cs1/Ci1 times the input, so the ratio of the two steps is the referral Ctp/Cs1 that
# the model bench prints as flicker_referral_*.

proc fail {message} {
    puts stderr "referral_check: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[llength $argv] != 1} { fail "usage: referral_check.tcl RUN_FOLDER" }
set run [file normalize [lindex $argv 0]]
set work [file join $run referral]
file mkdir $work

# mode of the run
if {![regexp -line {^\.param fast\s*=\s*(\S+)} [slurp [file join $run header.spice]] -> fast]} {
    fail "no .param fast in $run/header.spice"
}
set period [expr {1e-6 / (1 + 3 * $fast)}]
set release [expr {(6 + 18 * $fast) * $period}]

# netlist: OTA1's input gates behind a source on each side
set cells {}
set inside 0
set gates 0
foreach line [split [slurp [file join $run cells.spice]] "\n"] {
    if {[regexp -nocase {^\.subckt\s+sakmod_int1\s} $line]} { set inside 1 }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        lappend cells "voffp vgp_g vgp dc {goff / 2}" "voffn vgn_g vgn dc {-goff / 2}"
        set inside 0
    }
    set words [regexp -all -inline {\S+} $line]
    if {$inside && [llength $words] > 5 && "sg13_lv_pmos" in $words && [lindex $words 2] in {vgp vgn}} {
        lset words 2 "[lindex $words 2]_g"
        set line [join $words " "]
        incr gates
    }
    lappend cells $line
}
if {$gates == 0} { fail "no pmos gate on vgp or vgn in sakmod_int1: not a flat extraction" }
spit [file join $work cells.spice] [join $cells "\n"]

# deck: the stability bench up to its settling run
set deck {}
foreach line [split [slurp [file join $run stability.sp]] "\n"] {
    if {[regexp {^\.include (.*cells\.spice)$} $line]} { set line ".include [file join $work cells.spice]" }
    set line [string map {"{cm + xin / 2}" "{cm + (xin + dx) / 2}" "{cm - xin / 2}" "{cm - (xin + dx) / 2}"} $line]
    lappend deck $line
    if {[string trim $line] eq "run"} break
}
if {[string trim [lindex $deck end]] ne "run"} { fail "no settling run in $run/stability.sp" }
set deck [linsert $deck 3 ".param goff = 0 dx = 0"]

set cases {base {0 0} gates {10m 0} input {0 10m}}
set commands {}
dict for {name values} $cases {
    lassign $values goff dx
    set text [lreplace $deck 3 3 ".param goff = $goff dx = $dx"]
    lappend text "let vd = v(v1p) - v(v1n)" "wrdata $name.txt vd" ".endc" ".end"
    spit [file join $work $name.sp] [join $text "\n"]
    lappend commands "ngspice -b $name.sp > $name.log 2>&1"
}
file copy -force [file join $run .spiceinit] [file join $work .spiceinit]
puts "referral_check: three settling runs in $work ($gates gate terminals behind the sources)"
set here [pwd]
cd $work
set status [catch {exec sh -c "[join $commands { & }] & wait"} message]
cd $here
if {$status} { fail "ngspice: $message" }

# v1 at the end of each phi1 after the release
proc samples {path release period} {
    set times {}
    set values {}
    foreach line [split [slurp $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]} {
            fail "$path: unparsed line '$line'"
        }
        lappend times [lindex $words 0]
        lappend values [lindex $words 1]
    }
    set result {}
    for {set k 2} {$k < 10} {incr k} {
        set t [expr {$release + $k * $period + $period / 2 - 3e-9}]
        set j [lsearch -bisect -real $times $t]
        if {$j < 0 || $j + 1 >= [llength $times]} { fail "$path ends before clock $k" }
        set t0 [lindex $times $j]
        set t1 [lindex $times [expr {$j + 1}]]
        set v0 [lindex $values $j]
        set v1 [lindex $values [expr {$j + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

foreach name {base gates input} {
    set v($name) [samples [file join $work $name.txt] $release $period]
}
set ratios {}
for {set k 1} {$k < [llength $v(base)]} {incr k} {
    set step {}
    foreach name {gates input} {
        lappend step [expr {([lindex $v($name) $k] - [lindex $v($name) [expr {$k - 1}]]) -
            ([lindex $v(base) $k] - [lindex $v(base) [expr {$k - 1}]])}]
    }
    lappend ratios [expr {abs([lindex $step 0] / [lindex $step 1])}]
}
puts "referral_check: per-clock ratios [join [lmap r $ratios {format %.3f $r}] { }]"
puts [format "referral_transient = %.3f" [lindex $ratios 0]]
