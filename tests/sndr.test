# SNDR measurement tests on synthetic records of known SNDR and SFDR
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts sndr.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Gaussian samples from a fixed seed (Box-Muller)
proc gaussian {} {
    set u [expr {max(rand(), 1e-300)}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}]
}

# n samples of sines {bin amplitude ...} plus white noise of rms sigma
proc record {n tones {sigma 0.0} {seed 7}} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set x 0.0
        foreach {bin amplitude} $tones {
            set x [expr {$x + $amplitude * sin(2.0 * $pi * $bin * $i / $n + 0.3)}]
        }
        if {$sigma > 0.0} { set x [expr {$x + $sigma * [gaussian]}] }
        lappend samples $x
    }
    return $samples
}

# expected SNDR of a sine of amplitude a over white noise of rms sigma, in band at an OSR
# Noise lies evenly over the n/2 bins; the band loses the 15 bins of the signal's lobe.
proc expected_sndr {n osr a sigma} {
    set band [expr {int($n / (2.0 * $osr))}]
    set noise [expr {$sigma * $sigma * ($band - 15) / ($n / 2.0)}]
    return [expr {10.0 * log10($a * $a / 2.0 / $noise)}]
}

test sine-white-noise {a sine in white noise of known power reads its SNDR within 0.5 dB} -body {
    set result [sndr::measure [record 8192 {101 0.5} 1e-3] 4]
    set error [expr {[dict get $result sndr_db] - [expected_sndr 8192 4 0.5 1e-3]}]
    list [dict get $result signal_bin] [expr {abs($error) < 0.5}]
} -result {101 1}

test sine-osr64 {at OSR 64 a sine in white noise reads its SNDR within 1.5 dB (128 bins)} -body {
    set result [sndr::measure [record 16384 {31 0.5} 1e-4] 64]
    set error [expr {[dict get $result sndr_db] - [expected_sndr 16384 64 0.5 1e-4]}]
    expr {abs($error) < 1.5}
} -result 1

test harmonic {a third harmonic 62 dB down reads an SFDR within 0.5 dB of 62} -body {
    set result [sndr::measure [record 8192 [list 41 0.5 123 [expr {0.5 * pow(10, -62 / 20.0)}]] 1e-6] 4]
    list [dict get $result spur_bin] [expr {abs([dict get $result sfdr_db] - 62.0) < 0.5}]
} -result {123 1}

test signal-below-spur {signal in the lower bin, smaller spur above} -body {
    set result [sndr::measure [record 4096 {12 0.5 25 0.05} 1e-6] 64]
    list [dict get $result signal_bin] [dict get $result spur_bin] \
        [expr {abs([dict get $result sfdr_db] - 20.0) < 0.1}]
} -result {12 25 1}

test signal-above-spur {signal in the upper bin, smaller spur below} -body {
    set result [sndr::measure [record 4096 {12 0.05 25 0.5} 1e-6] 64]
    list [dict get $result signal_bin] [dict get $result spur_bin] \
        [expr {abs([dict get $result sfdr_db] - 20.0) < 0.1}]
} -result {25 12 1}

test other-bin {a non-coherent signal at bin 57.4 is found and read within 0.5 dB} -body {
    set result [sndr::measure [record 8192 {57.4 0.25} 1e-3] 4]
    set error [expr {[dict get $result sndr_db] - [expected_sndr 8192 4 0.25 1e-3]}]
    list [dict get $result signal_bin] [expr {abs($error) < 0.5}]
} -result {57 1}

test full-scale {a coherent full-scale sine reads 0 dBFS in its own bin} -body {
    set spectrum [sndr::spectrum [record 4096 {20 1.0}]]
    format %.2f [lindex $spectrum 20]
} -result 0.00

test truncated {a truncated code record fails} -body {
    sndr::read_codes [file join $cases sndr_truncated.codes] 1024
} -returnCodes error -match glob -result {*truncated*}

test empty {an empty code record fails} -body {
    sndr::read_codes [file join $cases sndr_empty.codes] 1024
} -returnCodes error -match glob -result {*holds no codes*}

test garbled {a garbled code record fails} -body {
    sndr::read_codes [file join $cases sndr_garbled.codes] 1024
} -returnCodes error -match glob -result {*not an integer code*}

test out-of-range {a code outside 0..7 fails} -body {
    sndr::read_codes [file join $cases sndr_range.codes] 4
} -returnCodes error -match glob -result {*outside 0..7*}

test missing {a missing code record fails} -body {
    sndr::read_codes [file join $cases sndr_missing.codes] 1024
} -returnCodes error -match glob -result {*missing*}

test short-record {a record that is no power of two fails} -body {
    sndr::measure [lrange [record 4096 {12 0.5} 1e-3] 0 4000] 64
} -returnCodes error -match glob -result {*power of two*}

test constant-record {a constant record fails} -body {
    sndr::measure [lrepeat 4096 0.25] 64
} -returnCodes error -match glob -result {*constant*}

test not-a-number {a sample that is not a number fails} -body {
    sndr::measure [lreplace [record 4096 {12 0.5} 1e-3] 100 100 nan] 64
} -returnCodes error -match glob -result {*not a finite number*}

test codes-known {a code record of a quantized sine reads its levels} -body {
    set codes [sndr::read_codes [file join $cases sndr_sine.codes] 1024]
    list [llength $codes] [lindex [sndr::levels $codes] 0]
} -result {1024 0.14285714285714285}

cleanupTests
