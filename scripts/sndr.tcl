# SNDR measurement

namespace eval sndr {
    # 7-term Blackman-Harris, sidelobes near -180 dB
    variable terms {0.27105140069342 0.43329793923448 0.21812299954311 0.06592544638803
        0.01081174209837 0.00077658482522 0.00001388721735}

    # A coherent tone fills 6 bins either side of its peak and a non-coherent one reaches 7.
    variable lobe 7
    variable tables
    array set tables {}
}

# Read a model code record of exactly count codes
proc sndr::read_codes {path count} {
    if {![string is integer -strict $count] || $count < 1} { error "code count '$count' is not a positive integer" }
    if {![file exists $path]} { error "code record $path is missing" }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd

    set codes {}
    set number 0
    foreach line $lines {
        incr number
        set field [string trim $line]
        if {$field eq ""} continue
        if {[string index $field 0] eq "#"} {
            if {[llength $codes] > 0} { error "code record $path line $number: header line after the codes" }
            continue
        }
        if {![regexp {^[+-]?[0-9]+$} $field]} {
            error "code record $path line $number: '$field' is not an integer code"
        }
        scan $field %d code
        if {$code < 0 || $code > 7} { error "code record $path line $number: code $code is outside 0..7" }
        if {[llength $codes] == $count} { error "code record $path is too long: more than $count codes" }
        lappend codes $code
    }

    if {[llength $codes] == 0} { error "code record $path holds no codes" }
    if {[llength $codes] < $count} { error "code record $path is truncated: [llength $codes] codes, expected $count" }
    return $codes
}

# Convert codes to levels in full scale
proc sndr::levels {codes} {
    set result {}
    foreach code $codes { lappend result [expr {(2.0 * $code - 7.0) / 7.0}] }
    return $result
}

# Build the window, twiddles and bit-reversal order for length n
proc sndr::prepare {n} {
    variable terms
    variable tables
    if {[info exists tables($n,window)]} return
    set pi [expr {acos(-1.0)}]

    # window and its sums
    set window {}
    set energy 0.0
    for {set i 0} {$i < $n} {incr i} {
        set w 0.0
        set sign 1.0
        set k 0
        foreach a $terms {
            set w [expr {$w + $sign * $a * cos(2.0 * $pi * $k * $i / $n)}]
            set sign [expr {-$sign}]
            incr k
        }
        lappend window $w
        set energy [expr {$energy + $w * $w}]
    }

    # twiddles of the n-point transform, used at every other step by the n/2-point one
    set half [expr {$n / 2}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $half} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $n)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $n)}]
    }

    # bit-reversed order of the n/2 points
    set reverse {0}
    for {set size 1} {$size < $half} {incr size $size} {
        set upper {}
        set lower {}
        foreach r $reverse {
            lappend lower [expr {2 * $r}]
            lappend upper [expr {2 * $r + 1}]
        }
        set reverse [concat $lower $upper]
    }

    set tables($n,window) $window
    set tables($n,sum) [expr {$n * [lindex $terms 0]}]
    set tables($n,energy) $energy
    set tables($n,cosines) $cosines
    set tables($n,sines) $sines
    set tables($n,reverse) $reverse
}

# Check that samples are a usable record
proc sndr::check_samples {samples} {
    set n [llength $samples]
    if {$n < 1024 || ($n & ($n - 1)) != 0} { error "record of $n samples: length must be a power of two, 1024 or more" }
    set index 0
    foreach x $samples {
        if {![string is double -strict $x] || [catch {expr {abs($x) < Inf}} finite] || !$finite} {
            error "sample $index '$x' is not a finite number"
        }
        incr index
    }
}

# Transform the packed samples in place (radix 2, decimation in time)
proc sndr::fft {realName imaginaryName cosines sines} {
    upvar 1 $realName re $imaginaryName im
    set m [llength $re]
    set n [expr {2 * $m}]
    for {set half 1} {$half < $m} {set half $size} {
        set size [expr {2 * $half}]
        set step [expr {$n / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [lindex $cosines [expr {$j * $step}]]
            set wi [lindex $sines [expr {$j * $step}]]
            for {set i $j} {$i < $m} {incr i $size} {
                set k [expr {$i + $half}]
                set br [lindex $re $k]
                set bi [lindex $im $k]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $i]
                set ai [lindex $im $i]
                lset re $k [expr {$ar - $tr}]
                lset im $k [expr {$ai - $ti}]
                lset re $i [expr {$ar + $tr}]
                lset im $i [expr {$ai + $ti}]
            }
        }
    }
}

# Squared magnitudes of the windowed record, bins 0 to n/2
# The real record is packed as n/2 complex points (even samples real, odd imaginary) and the
# two half transforms are separated afterwards, which halves the FFT's cost.
proc sndr::squared_spectrum {samples offset} {
    variable tables
    set n [llength $samples]
    set m [expr {$n / 2}]
    prepare $n
    set cosines $tables($n,cosines)
    set sines $tables($n,sines)

    # window and pack in bit-reversed order
    set re [lrepeat $m 0.0]
    set im [lrepeat $m 0.0]
    foreach {x0 x1} $samples {w0 w1} $tables($n,window) r $tables($n,reverse) {
        lset re $r [expr {($x0 - $offset) * $w0}]
        lset im $r [expr {($x1 - $offset) * $w1}]
    }

    fft re im $cosines $sines

    # separate the even and odd transforms and join them
    set mirror_re [concat [lindex $re 0] [lreverse [lrange $re 1 end]]]
    set mirror_im [concat [lindex $im 0] [lreverse [lrange $im 1 end]]]
    set result {}
    foreach ar $re ai $im br $mirror_re bi $mirror_im c $cosines s $sines {
        set even_re [expr {0.5 * ($ar + $br)}]
        set even_im [expr {0.5 * ($ai - $bi)}]
        set odd_re [expr {0.5 * ($ai + $bi)}]
        set odd_im [expr {0.5 * ($br - $ar)}]
        set xr [expr {$even_re + $c * $odd_re - $s * $odd_im}]
        set xi [expr {$even_im + $c * $odd_im + $s * $odd_re}]
        lappend result [expr {$xr * $xr + $xi * $xi}]
    }
    set nyquist [expr {[lindex $re 0] - [lindex $im 0]}]
    lappend result [expr {$nyquist * $nyquist}]
    return $result
}

# Windowed power spectrum in dB of full scale, bins 0 to n/2
# A coherent tone reads its amplitude in its own bin, so a full-scale sine reads 0 dB. Bins 0 and
# n/2 have no mirror image and are scaled by the whole window sum. The record's mean is kept.
proc sndr::spectrum {samples} {
    variable tables
    check_samples $samples
    set n [llength $samples]
    set squares [squared_spectrum $samples 0.0]
    set full [expr {$tables($n,sum) * $tables($n,sum)}]
    set last [expr {$n / 2}]
    set result {}
    set k 0
    foreach square $squares {
        set scale [expr {$k == 0 || $k == $last ? $full : $full / 4.0}]
        # floor at -300 dB so that an empty bin still has a logarithm
        lappend result [expr {10.0 * log10(max($square / $scale, 1e-30))}]
        incr k
    }
    return $result
}

# Sum of bins first to last, skipping bins inside a lobe
proc sndr::band_sum {powers first last {skip_first 1} {skip_last 0}} {
    set sum 0.0
    for {set k $first} {$k <= $last} {incr k} {
        if {$k >= $skip_first && $k <= $skip_last} continue
        set sum [expr {$sum + [lindex $powers $k]}]
    }
    return $sum
}

# Largest bin from first to last, skipping bins inside a lobe
proc sndr::peak_bin {powers first last {skip_first 1} {skip_last 0}} {
    set best -1
    set largest -1.0
    for {set k $first} {$k <= $last} {incr k} {
        if {$k >= $skip_first && $k <= $skip_last} continue
        set p [lindex $powers $k]
        if {$p > $largest} {
            set largest $p
            set best $k
        }
    }
    return $best
}

# SNDR, SFDR and signal level of a record at an oversampling ratio
proc sndr::measure {samples osr} {
    variable lobe
    variable tables
    check_samples $samples
    set n [llength $samples]
    if {![string is double -strict $osr] || $osr < 1} { error "oversampling ratio '$osr' must be a number of 1 or more" }
    set band [expr {int($n / (2.0 * $osr))}]
    if {$band < 4 * $lobe} { error "band of $band bins at OSR $osr is too narrow for the window lobe of [expr {2 * $lobe + 1}] bins" }
    if {[tcl::mathfunc::min {*}$samples] == [tcl::mathfunc::max {*}$samples]} { error "record is constant: no signal" }
    prepare $n

    # remove the windowed mean
    # The plain mean is not used because it holds a share of a non-coherent tone, which would
    # then show in bins 1 to 6 (-67 dBFS for a -6 dBFS tone at bin 40.37). The windowed mean
    # is exactly what the window passes from DC, so an offset leaves no trace in band.
    set weighted 0.0
    foreach x $samples w $tables($n,window) { set weighted [expr {$weighted + $x * $w}] }
    set offset [expr {$weighted / $tables($n,sum)}]

    # one-sided power per bin, a full-scale sine summing to 0.5 over its lobe
    set scale [expr {2.0 / ($n * $tables($n,energy))}]
    set powers {}
    foreach square [squared_spectrum $samples $offset] { lappend powers [expr {$scale * $square}] }
    set last [expr {$n / 2 - 1}]

    # find the signal
    set signal_bin [peak_bin $powers 1 $band]
    if {$signal_bin <= $lobe} { error "largest in-band tone at bin $signal_bin lies in the DC lobe" }
    set signal_first [expr {$signal_bin - $lobe}]
    set signal_last [expr {min($signal_bin + $lobe, $last)}]
    set signal [band_sum $powers $signal_first $signal_last]
    if {$signal < 1e-20} { error "record holds no signal" }

    # noise and distortion in band
    set noise [band_sum $powers 1 $band $signal_first $signal_last]
    if {$noise <= 0.0} { error "record holds no noise or distortion in band" }

    # largest other tone, its lobe clear of the signal's
    set spur_bin [peak_bin $powers 1 $band $signal_first $signal_last]
    set spur [band_sum $powers [expr {max($spur_bin - $lobe, 1)}] [expr {min($spur_bin + $lobe, $last)}] $signal_first $signal_last]

    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        signal_bin $signal_bin \
        spur_bin $spur_bin \
        signal_dbfs [expr {10.0 * log10($signal / 0.5)}] \
        noise_dbfs [expr {10.0 * log10($noise / 0.5)}] \
        band_bins $band]
}
