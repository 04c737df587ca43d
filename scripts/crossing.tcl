# Bench run at a crossing of the corners
#
# Usage: tclsh scripts/crossing.tcl RUN_FOLDER CROSSING
# RUN_FOLDER holds run.sp and cells.spice from a `signoff sim` run of the bench at any corner,
# or, for a command bench, its header.spice, cells.spice, .spiceinit and the one deck that the
# command wrote there. The deck is copied to build/crossings/, its model sections, temperature
# and supply are set for the crossing, and it is run with the same start-up file. Figures are
# printed as the bench prints them. This is a run outside CI; signoff judges only its own corners.

set crossings {
    slow_cold_low {process ss vdd 1.08 temp -40 passives wcs}
    fast_hot_low  {process ff vdd 1.08 temp 85  passives bcs}
    ss_bcs        {process ss vdd 1.08 temp -40 passives bcs}
    ff_wcs        {process ff vdd 1.32 temp 85  passives wcs}
}

if {[llength $argv] != 2 || ![dict exists $crossings [lindex $argv 1]]} {
    puts stderr "usage: tclsh scripts/crossing.tcl RUN_FOLDER [join [dict keys $crossings] |]"
    exit 2
}
lassign $argv source name
set crossing [dict get $crossings $name]
set command [expr {![file exists [file join $source run.sp]]}]
if {$command} {
    set decks [glob -nocomplain -directory $source *.sp]
    if {[llength $decks] != 1} { puts stderr "crossing: no run.sp and not one command deck in $source"; exit 1 }
    set deck [file tail [lindex $decks 0]]
    set header header.spice
    set spice [file normalize $source]
} else {
    set deck run.sp
    set header run.sp
    # find the start-up file that signoff wrote for this run
    set spice [file normalize [file join $source .. .. .. spice]]
}
foreach file [lsort -unique [list $deck $header cells.spice]] {
    if {![file exists [file join $source $file]]} { puts stderr "crossing: no $file in $source"; exit 1 }
}
if {![file exists [file join $spice .spiceinit]]} { puts stderr "crossing: no .spiceinit in $spice"; exit 1 }

# copy the run
set bench [file tail [file dirname $source]]
set target [file normalize [file join build crossings ${bench}_[file tail $source]_$name]]
file delete -force $target
file mkdir $target
file copy [file join $source cells.spice] $target

# point a command deck at the copied files
if {$command} {
    set input [open [file join $source $deck]]
    set text [string map [list [file normalize $source]/ $target/] [read $input]]
    close $input
    set output [open [file join $target $deck] w]
    puts -nonewline $output $text
    close $output
}

# rewrite the header for the crossing
set process [dict get $crossing process]
set passives [dict get $crossing passives]
set sections [dict create MOSlv mos_$process MOShv mos_$process RES res_$passives CAP cap_$passives \
    HBT hbt_$passives DIO dio_$process]
set input [open [file join $source $header]]
set output [open [file join $target $header] w]
set first 1
while {[gets $input line] >= 0} {
    if {$first} {
        set line "* run at crossing $name: $process, [dict get $crossing vdd] V, [dict get $crossing temp] C, passives $passives"
        set first 0
    } elseif {[regexp {^\.lib\s+(\S+/corner(\w+)\.lib)\s+\S+$} $line -> path kind]} {
        if {![dict exists $sections $kind]} { puts stderr "crossing: unknown model section $kind"; exit 1 }
        set line ".lib $path [dict get $sections $kind]"
    } elseif {[regexp {^\.temp\s} $line]} {
        set line ".temp [dict get $crossing temp]"
    } elseif {[regexp {^\.param vdd=} $line]} {
        set line ".param vdd=[dict get $crossing vdd]"
    }
    puts $output $line
}
close $input
close $output

# run ngspice as signoff does
puts "crossing: running $bench ([file tail $source]) at $name in $target"
set env(SPICE_USERINIT_DIR) $spice
set env(PDK) ihp-sg13g2
set status [catch {exec -ignorestderr sh -c "cd '$target' && ngspice -b $deck > run.log 2>&1"} message]
set log [read [set channel [open [file join $target run.log]]]]
close $channel

# report figures and errors
set failed [expr {$status != 0}]
foreach line [split $log \n] {
    if {[regexp -nocase {timestep too small|^\s*error|simulation\(s\) aborted} $line]} {
        puts "crossing: $line"
        set failed 1
    } elseif {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> figure value] && [string is double -strict $value]} {
        puts "$figure = $value"
    }
}
if {$failed} { puts "crossing: $bench at $name failed, see $target/run.log"; exit 1 }
puts "crossing: $bench at $name done"
