# Loop decoder tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts loop_decode.tcl]
source [file join [file dirname [info script]] record.tcl]

set scratch [makeDirectory loop_records]

proc decode_levels {levels_fs inputs_fs args} {
    global scratch
    lassign [modulated_codes $levels_fs] codes ignored
    set inputs {}
    foreach x $inputs_fs { for {set i 0} {$i < 150} {incr i} { lappend inputs $x } }
    set path [file join $scratch record.dat]
    write_record $path $codes $inputs {*}$args
    return [loop::decode $path 1.0 1.2]
}

test known-mean {decoded levels match a known mean within 0.05% FS} -body {
    set result [decode_levels {-0.55 0.08 0.62} {-0.55 0.08 0.62}]
    set decoded {}
    foreach level [dict get $result levels] { lappend decoded [format %.1f [dict get $level decoded_pct]] }
    list $decoded [expr {[dict get $result mean_error_pct] < 0.05}]
} -result {{-55.0 8.0 62.0} 1}

test factor-two {an input half the code's mean gives a large error} -body {
    set result [decode_levels {-0.55 0.08 0.62} {-0.275 0.04 0.31}]
    expr {abs([dict get $result mean_error_pct] - 31.0) < 0.1}
} -result 1

test swapped-sign {an input of opposite sign gives twice the level} -body {
    set result [decode_levels {-0.55 0.08 0.62} {0.55 -0.08 -0.62}]
    expr {abs([dict get $result mean_error_pct] - 124.0) < 0.1}
} -result 1

test worst-first {the worst level is picked when it comes first} -body {
    set result [decode_levels {-0.55 0.08 0.62} {-0.54 0.081 0.62}]
    expr {abs([dict get $result mean_error_pct] - 1.0) < 0.1}
} -result 1

test worst-last {the worst level is picked when it comes last} -body {
    set result [decode_levels {-0.55 0.08 0.62} {-0.551 0.08 0.63}]
    expr {abs([dict get $result mean_error_pct] - 1.0) < 0.1}
} -result 1

test therm-agrees {no mismatch when DOUT follows therm} -body {
    dict get [decode_levels {0.1 0.2 0.3} {0.1 0.2 0.3}] mismatches
} -result 0

test therm-differs {every cycle counts when therm is one above DOUT} -body {
    dict get [decode_levels {0.1 0.2 -0.3} {0.1 0.2 -0.3} therm_offset 1] mismatches
} -result 450

test excursion {OTA1 excursion is read per side} -body {
    set result [decode_levels {0.1 0.2 0.3} {0.1 0.2 0.3} excursion 0.15]
    list [format %.3f [dict get $result v1p_peak]] [format %.3f [dict get $result v1n_peak]]
} -result {0.150 0.150}

test int1-fit {the INT1 step fit recovers a known gain, leak and offset} -body {
    set fit [loop::int1_steps [decode_levels {-0.55 0.08 0.62} {-0.55 0.08 0.62} int1 {0.98 -0.01 0.0005}]]
    list [format %.4f [dict get $fit gain]] [format %.4f [dict get $fit leak]] \
        [format %.5f [dict get $fit offset]] [expr {[dict get $fit residual] < 1e-6}]
} -result {0.9800 -0.0100 0.00050 1}

test int1-miss {one step off by 0.01 of full scale shows in the residual} -body {
    lassign [modulated_codes {-0.55 0.08 0.62}] codes ignored
    set inputs {}
    foreach x {-0.55 0.08 0.62} { for {set i 0} {$i < 150} {incr i} { lappend inputs $x } }
    lset inputs 200 [expr {[lindex $inputs 200] + 0.01}]
    set path [file join $scratch miss.dat]
    write_record $path $codes $inputs int1 {1.0 0.0 0.0}
    set result [loop::decode $path 1.0 1.2]
    set inputs [dict get $result inputs]
    lset inputs 200 [expr {[lindex $inputs 200] - 0.01}]
    dict set result inputs $inputs
    set residual [dict get [loop::int1_steps $result] residual]
    expr {$residual > 0.008 && $residual < 0.011}
} -result 1

test int1-still {a record whose v1 never moves cannot be fitted} -body {
    loop::int1_steps [decode_levels {-0.55 0.08 0.62} {-0.55 0.08 0.62}]
} -returnCodes error -match glob -result {INT1 steps cannot be fitted*}

test truncated {a record cut short fails} -body {
    set path [file join $scratch short.dat]
    lassign [modulated_codes {0.1 0.2 0.3}] codes inputs
    write_record $path [lrange $codes 0 399] [lrange $inputs 0 399]
    loop::decode $path 1.0 1.2
} -returnCodes error -match glob -result {record is truncated*}

test empty {an empty record fails} -body {
    loop::decode [file join [file dirname [info script]] cases empty.dat] 1.0 1.2
} -returnCodes error -match glob -result {*no header*}

test header-only {a record with a header and no data fails} -body {
    loop::decode [file join [file dirname [info script]] cases header_only.dat] 1.0 1.2
} -returnCodes error -match glob -result {*holds no data*}

test garbled {a record with a garbled field fails} -body {
    loop::decode [file join [file dirname [info script]] cases garbled.dat] 1.0 1.2
} -returnCodes error -match glob -result {*is not a number*}

test cut-line {a record whose last line was cut fails} -body {
    loop::decode [file join [file dirname [info script]] cases cut_line.dat] 1.0 1.2
} -returnCodes error -match glob -result {*fields, expected 18}

test missing-column {a record without DOUT fails} -body {
    loop::decode [file join [file dirname [info script]] cases no_dout.dat] 1.0 1.2
} -returnCodes error -match glob -result {*no column v(d0)*}

test missing-file {a missing record fails} -body {
    loop::decode [file join $scratch absent.dat] 1.0 1.2
} -returnCodes error -match glob -result {*is missing}

test never-released {a record where HOLD never falls fails} -body {
    loop::decode [file join [file dirname [info script]] cases held.dat] 1.0 1.2
} -returnCodes error -match glob -result {HOLD never falls*}

test bad-reference {a missing reference value fails} -body {
    loop::decode [file join [file dirname [info script]] cases held.dat] "" 1.2
} -returnCodes error -match glob -result {reference*}

cleanupTests
