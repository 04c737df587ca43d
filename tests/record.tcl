# Synthetic loop records

# Write a record whose cycle m carries code k(m) and input x(m) (fraction of vref); with
# int1 {b a c} the differential v1 follows v1(m+1) = v1(m) + b (x - y) + a v1(m) + c
proc write_record {path codes inputs args} {
    set options [dict merge {period 1e-6 vdd 1.2 vref 1.0 release_cycles 3 therm_offset 0 excursion 0.1 int1 {}} $args]
    dict with options {}
    set fd [open $path w]
    puts $fd "time v(clk) v(xdut.hold) v(d0) v(d1) v(d2) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(xdut.vcmo)"
    set edge 1e-9
    set count [llength $codes]
    set dout 0
    set therm 0
    set x [lindex $inputs 0]
    set v1 [expr {2.0 * $excursion}]
    for {set m -$release_cycles} {$m < $count + 2} {incr m} {
        set start [expr {($m + $release_cycles + 1) * $period}]
        set hold [expr {$m < 0 ? $vdd : 0.0}]
        if {$m == 0} { set hold_at_start $vdd } else { set hold_at_start $hold }

        # decision of this cycle: therm at the end of phi1, DOUT at the next rise
        set k [expr {$m >= 0 && $m < $count ? [lindex $codes $m] : 0}]
        if {$m >= 0 && $m < $count} { set x [lindex $inputs $m] }
        set points [list \
            [list 0 0 $hold_at_start $dout $therm] \
            [list $edge $vdd $hold_at_start $dout $therm] \
            [list 0.01 $vdd $hold $dout $therm] \
            [list 0.3 $vdd $hold $dout $therm] \
            [list 0.5 $vdd $hold $dout $therm] \
            [list [expr {0.5 + $edge / $period}] 0 $hold $dout [expr {$k + $therm_offset}]] \
            [list 0.75 0 $hold $dout [expr {$k + $therm_offset}]] \
            [list 0.99 0 $hold $dout [expr {$k + $therm_offset}]]]
        foreach point $points {
            lassign $point fraction clock level code fired
            if {$fraction < 1e-3 && $fraction > 0} { set t [expr {$start + $fraction}] } else { set t [expr {$start + $fraction * $period}] }
            if {$fraction == $edge} { set t [expr {$start + $edge}] }
            set row [list [format %.9e $t] $clock $level]
            foreach bit {0 1 2} { lappend row [expr {($code >> $bit) & 1 ? $vdd : 0.0}] }
            for {set j 0} {$j < 7} {incr j} { lappend row [expr {$j < $fired ? $vdd : 0.0}] }
            lappend row [expr {0.5 + $x * $vref / 2}] [expr {0.5 - $x * $vref / 2}]
            lappend row [expr {0.45 + $v1 / 2}] [expr {0.45 - $v1 / 2}] 0.45
            puts $fd [join $row " "]
        }
        if {[llength $int1] == 3 && $m >= 0 && $m < $count} {
            lassign $int1 b a c
            set y [expr {$vref * (2.0 * $k - 7.0) / 7.0}]
            set v1 [expr {$v1 + $b * ($x * $vref - $y) + $a * $v1 + $c}]
        }
        set dout $k
        set therm [expr {$k + $therm_offset}]
    }
    close $fd
}

# Codes whose sinc2 mean over every window is y (fraction of full scale), first-order modulated
proc modulated_codes {levels_fs {cycles 150}} {
    set codes {}
    set inputs {}
    set state 0.0
    foreach y $levels_fs {
        for {set i 0} {$i < $cycles} {incr i} {
            set u [expr {$y + $state}]
            set k [expr {int(floor(($u * 7.0 + 7.0) / 2.0 + 0.5))}]
            if {$k < 0} { set k 0 }
            if {$k > 7} { set k 7 }
            set out [expr {(2.0 * $k - 7.0) / 7.0}]
            set state [expr {$state + $y - $out}]
            lappend codes $k
            lappend inputs $y
        }
    }
    return [list $codes $inputs]
}
