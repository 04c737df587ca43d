# Loop record decoder

namespace eval loop {
    variable levels 3
    variable cycles_per_level 150
    variable settle 16
    variable window 128
}

# Read a wrdata record with one scale column and a header of vector names
proc loop::read_record {path} {
    if {![file exists $path]} { error "record $path is missing" }
    set fd [open $path]
    set header [gets $fd]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} { close $fd; error "record $path has no header" }
    set columns [dict create]
    foreach name $names { dict set columns [string tolower $name] {} }
    set width [llength $names]
    set rows 0
    set last -1e99
    while {[gets $fd line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $width} {
            close $fd
            error "record $path line [expr {$rows + 2}]: [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                close $fd
                error "record $path line [expr {$rows + 2}]: '$value' is not a number"
            }
            dict lappend columns [string tolower $name] $value
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            close $fd
            error "record $path line [expr {$rows + 2}]: time runs backwards"
        }
        set last $time
        incr rows
    }
    close $fd
    if {$rows < 2} { error "record $path holds no data" }
    return $columns
}

# Fetch a column by name, failing when it is absent
proc loop::column {record name} {
    set key [string tolower $name]
    if {![dict exists $record $key]} { error "record has no column $name" }
    return [dict get $record $key]
}

# Index of the last sample at or before t (binary search)
proc loop::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return 0 }
    if {$t >= [lindex $times $high]} { return $high }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    return $low
}

# Linear interpolation of a column at time t
proc loop::value_at {times values t} {
    set i [index_at $times $t]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i + 1 >= [llength $times]} { return $v0 }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times where a column crosses a threshold in one direction (rise or fall)
proc loop::crossings {times values threshold direction {from -1e99}} {
    set result {}
    set previous [lindex $values 0]
    set previous_time [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t >= $from} {
            set up [expr {$previous < $threshold && $v >= $threshold}]
            set down [expr {$previous >= $threshold && $v < $threshold}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend result [expr {$previous_time + ($threshold - $previous) * ($t - $previous_time) / ($v - $previous)}]
            }
        }
        set previous $v
        set previous_time $t
    }
    return $result
}

# Triangular (sinc2) weights of a window
proc loop::weights {length} {
    set result {}
    for {set i 0} {$i < $length} {incr i} {
        lappend result [expr {min($i + 1, $length - $i)}]
    }
    return $result
}

# Weighted mean of a list
proc loop::weighted_mean {values weights} {
    set sum 0.0
    set total 0.0
    foreach v $values w $weights {
        set sum [expr {$sum + $w * $v}]
        set total [expr {$total + $w}]
    }
    return [expr {$sum / $total}]
}

# Decode a loop record: codes per cycle, levels, errors and OTA1 excursion
proc loop::decode {path vref vdd} {
    variable levels
    variable cycles_per_level
    variable settle
    variable window
    if {![string is double -strict $vref] || $vref <= 0} { error "reference '$vref' is not a positive number" }
    if {![string is double -strict $vdd] || $vdd <= 0} { error "supply '$vdd' is not a positive number" }
    set record [read_record $path]
    set names {time v(clk) v(xdut.hold) v(d0) v(d1) v(d2) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(xdut.vcmo)}
    for {set j 0} {$j < 7} {incr j} { lappend names "v(xdut.t$j)" }
    foreach name $names { column $record $name }
    set times [column $record time]
    set threshold [expr {$vdd / 2.0}]
    set clock [column $record v(clk)]
    set hold [column $record v(xdut.hold)]

    # find the release: the last fall of HOLD
    set falls [crossings $times $hold $threshold fall]
    if {[llength $falls] == 0} { error "HOLD never falls: the modulator was not released" }
    set release [lindex $falls end]

    # find cycle starts: clock rises from just before the release
    set rises [crossings $times $clock $threshold rise]
    if {[llength $rises] < 3} { error "record has fewer than three clock edges" }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    set starts {}
    foreach t $rises {
        if {$t >= $release - 0.25 * $period} { lappend starts $t }
    }
    set needed [expr {$levels * $cycles_per_level + 1}]
    if {[llength $starts] < $needed} {
        error "record is truncated: [llength $starts] cycles after the release, $needed needed"
    }

    # read codes at the clock fall of the next cycle, therm mid-phi2
    set bits {}
    foreach name {v(d0) v(d1) v(d2)} { lappend bits [column $record $name] }
    set therm {}
    for {set j 0} {$j < 7} {incr j} { lappend therm [column $record "v(xdut.t$j)"] }
    set inp [column $record v(inp)]
    set inn [column $record v(inn)]
    set v1p [column $record v(xdut.v1p)]
    set v1n [column $record v(xdut.v1n)]
    set v1 {}
    set codes {}
    set inputs {}
    set mismatches 0
    for {set m 0} {$m < $needed - 1} {incr m} {
        set start [lindex $starts $m]
        set next [lindex $starts [expr {$m + 1}]]
        set read [expr {$next + 0.5 * $period - 0.05 * $period}]
        set code 0
        set weight 1
        foreach column $bits {
            if {[value_at $times $column $read] > $threshold} { incr code $weight }
            set weight [expr {$weight * 2}]
        }
        set fired 0
        foreach column $therm {
            if {[value_at $times $column [expr {$start + 0.75 * $period}]] > $threshold} { incr fired }
        }
        if {$fired != $code} { incr mismatches }
        lappend codes $code
        set sample [expr {$start + 0.45 * $period}]
        lappend inputs [expr {[value_at $times $inp $sample] - [value_at $times $inn $sample]}]
        lappend v1 [expr {[value_at $times $v1p $sample] - [value_at $times $v1n $sample]}]
    }

    # take each level's sinc2-weighted mean after the settling cycles
    set w [weights $window]
    set results {}
    set worst 0.0
    for {set level 0} {$level < $levels} {incr level} {
        set first [expr {$level * $cycles_per_level + $settle}]
        set last [expr {$first + $window - 1}]
        set outputs {}
        foreach k [lrange $codes $first $last] { lappend outputs [expr {(2.0 * $k - 7.0) / 7.0}] }
        set y [weighted_mean $outputs $w]
        set x [expr {[weighted_mean [lrange $inputs $first $last] $w] / $vref}]
        set error [expr {100.0 * abs($y - $x)}]
        lappend results [dict create input_pct [expr {100.0 * $x}] decoded_pct [expr {100.0 * $y}] error_pct $error]
        if {$error > $worst} { set worst $error }
    }

    # find the peak OTA1 output excursion per side after the release
    set vcmo [column $record v(xdut.vcmo)]
    set peaks {}
    foreach name {v(xdut.v1p) v(xdut.v1n)} {
        set peak 0.0
        foreach t $times v [column $record $name] c $vcmo {
            if {$t > $release && abs($v - $c) > $peak} { set peak [expr {abs($v - $c)}] }
        }
        lappend peaks $peak
    }

    return [dict create levels $results mean_error_pct $worst period $period release $release \
        mismatches $mismatches v1p_peak [lindex $peaks 0] v1n_peak [lindex $peaks 1] codes $codes \
        inputs $inputs v1 $v1 vref $vref]
}

# INT1 steps of a decoded record over each level's window, fitted to dv = b (x - y) + a v1 + c
proc loop::int1_steps {result} {
    variable levels
    variable cycles_per_level
    variable settle
    variable window
    set vref [dict get $result vref]
    set codes [dict get $result codes]
    set inputs [dict get $result inputs]
    set v1 [dict get $result v1]
    set rows {}
    for {set level 0} {$level < $levels} {incr level} {
        set first [expr {$level * $cycles_per_level + $settle}]
        for {set m $first} {$m < $first + $window - 1} {incr m} {
            set y [expr {$vref * (2.0 * [lindex $codes $m] - 7.0) / 7.0}]
            set v [lindex $v1 $m]
            lappend rows [list [expr {([lindex $inputs $m] - $y) / $vref}] [expr {$v / $vref}] 1.0 \
                [expr {([lindex $v1 [expr {$m + 1}]] - $v) / $vref}]]
        }
    }
    return [int1_fit $rows]
}

# Least-squares fit of the INT1 steps: rows of {x - y, v1, 1, dv}, all in full scale
proc loop::int1_fit {rows} {
    # normal equations
    for {set i 0} {$i < 3} {incr i} {
        lappend rhs 0.0
        set row {}
        for {set j 0} {$j < 3} {incr j} { lappend row 0.0 }
        lappend matrix $row
    }
    foreach r $rows {
        for {set i 0} {$i < 3} {incr i} {
            lset rhs $i [expr {[lindex $rhs $i] + [lindex $r $i] * [lindex $r 3]}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $r $i] * [lindex $r $j]}]
            }
        }
    }
    # Gaussian elimination with partial pivoting
    set scale 0.0
    for {set i 0} {$i < 3} {incr i} { set scale [expr {max($scale, abs([lindex $matrix $i $i]))}] }
    for {set c 0} {$c < 3} {incr c} {
        set pivot $c
        for {set i [expr {$c + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $matrix $i $c]) > abs([lindex $matrix $pivot $c])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $c]) <= 1e-12 * $scale} {
            error "INT1 steps cannot be fitted: v1 or the code does not vary"
        }
        if {$pivot != $c} {
            set swap [lindex $matrix $c]; lset matrix $c [lindex $matrix $pivot]; lset matrix $pivot $swap
            set swap [lindex $rhs $c]; lset rhs $c [lindex $rhs $pivot]; lset rhs $pivot $swap
        }
        for {set i [expr {$c + 1}]} {$i < 3} {incr i} {
            set f [expr {[lindex $matrix $i $c] / [lindex $matrix $c $c]}]
            for {set j $c} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $f * [lindex $matrix $c $j]}]
            }
            lset rhs $i [expr {[lindex $rhs $i] - $f * [lindex $rhs $c]}]
        }
    }
    set solution {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    # largest residual
    lassign $solution b a c
    set residual 0.0
    foreach r $rows {
        lassign $r u v one dv
        set residual [expr {max($residual, abs($dv - $b * $u - $a * $v - $c))}]
    }
    return [dict create gain $b leak $a offset $c residual $residual]
}
