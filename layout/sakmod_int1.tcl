# sakmod_int1 layout

set root [file dirname [file dirname [file normalize [info script]]]]

# Paint a rectangle in um, corners in any order, snapped to the 5 nm grid
proc layout_rect {layer x1 y1 x2 y2} {
    set values {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend values [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }
    box {*}$values
    paint $layer
}

# Paint one via cut centred on a point
proc layout_cut {layer x y} {
    layout_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Label a Metal3 pin and make it a port
proc layout_pin {name x1 y1 x2 y2} {
    layout_rect metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    port make
}

# OTA1 with switched-capacitor CMFB

# Paint a rectangle in half coordinates
proc ota1_rect {layer x1 y1 x2 y2} {
    global ota1_sign ota1_y0
    set ya [expr {$ota1_y0 + $ota1_sign * $y1}]
    set yb [expr {$ota1_y0 + $ota1_sign * $y2}]
    if {$ya > $yb} {lassign [list $yb $ya] ya yb}
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    box [format %.3fum $x1] [format %.3fum $ya] [format %.3fum $x2] [format %.3fum $yb]
    paint $layer
}

# Paint a rectangle about the axis, unmirrored
proc ota1_abs {layer x1 y1 x2 y2} {
    global ota1_sign
    set keep $ota1_sign
    set ota1_sign 1
    ota1_rect $layer $x1 $y1 $x2 $y2
    set ota1_sign $keep
}

# Paint a square via with both metal pads
proc ota1_via {layer x y {pad 0.15} {cut 0.1}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5} via5 {metal5 metal6}}
    foreach metal [dict get $metals $layer] {
        ota1_rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    ota1_rect $layer [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Swap P and N nets below the axis
proc ota1_net {net} {
    global ota1_sign
    set swap {INP INN INN INP DA DB DB DA XP XN XN XP OUTP OUTN OUTN OUTP
        GAP GAN GAN GAP OAP OAN OAN OAP GBP GBN GBN GBP OBP OBN OBN OBP}
    if {$ota1_sign < 0 && [dict exists $swap $net]} {return [dict get $swap $net]}
    return $net
}

# Place a kit transistor, flipped below the axis
proc ota1_mos {name kind w l nf x y joined} {
    global ota1_sign ota1_defs ota1_y0
    set key "$kind $w $l $nf $joined"
    if {![info exists ota1_defs($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_${kind}mos ota1_scratch w $w l $l nf $nf m 1 \
            topc 1 botc 0 conn_gates $joined viasrc 0 viadrn 0 viagate 0
        set ota1_defs($key) [instance list celldef ota1_scratch]
        select cell ota1_scratch
        delete
    }
    set yy [expr {$ota1_y0 + $ota1_sign * $y}]
    box [format %.3fum $x] [format %.3fum $yy] [format %.3fum $x] [format %.3fum $yy]
    if {$ota1_sign > 0} {
        select cell [getcell $ota1_defs($key) child 0 0]
    } else {
        select cell [getcell $ota1_defs($key) v child 0 0]
    }
    identify $name
    select clear
}

# Pack net spans into tracks, left edge first
proc ota1_pack {spans} {
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set slot -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.45 < $x1} {set slot $k; break}
        }
        if {$slot < 0} {
            set slot [llength $ends]
            lappend ends $x2
        } else {
            lset ends $slot $x2
        }
        lappend result [list $net $x1 $x2 $slot]
    }
    return [list [llength $ends] $result]
}

# Check whether a bar lands on a tap strip of its own net
proc ota1_onrail {rail net x} {
    foreach segment $rail {
        lassign $segment railnet xa xb
        if {$railnet eq $net && $x > $xa && $x < $xb} {return 1}
    }
    return 0
}

# List the source/drain bars of a device as net and x
proc ota1_bars {device} {
    lassign $device name kind w l nf xc pitch gates sds
    set bars {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend bars [lindex $sds $j] [expr {$xc + ($j - $nf / 2.0) * $pitch}]
    }
    return $bars
}

# List the gate taps of a device as net and x
proc ota1_gates {device} {
    lassign $device name kind w l nf xc pitch gates sds tie
    if {$tie} {return {}}
    if {[llength $gates] == 1} {
        return [list [lindex $gates 0] [expr {$xc + (($nf - 1) / 2 - ($nf - 1) / 2.0) * $pitch}]]
    }
    set taps {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend taps [lindex $gates $j] [expr {$xc + ($j - ($nf - 1) / 2.0) * $pitch}]
    }
    return $taps
}

# Draw a row of devices with its tap strip, tracks and stubs
proc ota1_row {base rail items} {
    global ota1_sign ota1_riser ota1_points ota1_x0

    # place devices left to right
    set x $ota1_x0
    set wmax 0
    set devices {}
    foreach item $items {
        switch -- [lindex $item 0] {
            gap {set x [expr {$x + [lindex $item 1]}]; continue}
            at {set x [lindex $item 1]; continue}
        }
        lassign $item nameup namelo kind w l nf gates sds option
        set pitch [expr {$l + 0.38}]
        set width [expr {$nf * $pitch + 0.3}]
        set xc [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + 0.7}]
        set name [expr {$ota1_sign > 0 ? $nameup : $namelo}]
        if {$name eq "-"} continue
        if {$ota1_sign < 0 && [llength $option] == 2} {lassign $option gates sds}
        set gates [lmap net $gates {ota1_net $net}]
        set sds [lmap net $sds {ota1_net $net}]
        set wmax [expr {max($wmax, $w)}]
        lappend devices [list $name $kind $w $l $nf $xc $pitch $gates $sds [expr {$option eq "tie"}]]
    }

    # collect taps and pack tracks
    foreach side {sd gate} {
        set taps [dict create]
        foreach device $devices {
            if {$side eq "sd"} {
                foreach {net bx} [ota1_bars $device] {
                    if {![ota1_onrail $rail $net $bx]} {dict lappend taps $net $bx}
                }
            } else {
                foreach {net gx} [ota1_gates $device] {dict lappend taps $net $gx}
            }
        }
        set spans {}
        dict for {net xs} $taps {
            if {[info exists ota1_riser($net)]} {lappend xs $ota1_riser($net)}
            set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $lo + 0.6)}]
            lappend spans [list $net $lo $hi]
        }
        set tap($side) $taps
        set pack($side) [ota1_pack $spans]
    }

    # stack rail, bar tracks, devices and gate tracks
    set railY [expr {$base + 0.45}]
    set nsd [lindex $pack(sd) 0]
    set ngate [lindex $pack(gate) 0]
    set bottom [expr {$nsd > 0 ? $base + 1.3 + 0.55 * $nsd - 0.05 : $base + 1.2}]
    set top [expr {$bottom + $wmax}]

    # draw the tracks
    foreach side {sd gate} {
        foreach span [lindex $pack($side) 1] {
            lassign $span net lo hi slot
            if {$side eq "sd"} {
                set ty [expr {$base + 1.3 + 0.55 * $slot}]
            } else {
                set ty [expr {$top + 0.85 + 0.55 * $slot}]
            }
            ota1_rect metal2 $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
            foreach tx [dict get $tap($side) $net] {ota1_via via1 $tx $ty}
            if {[info exists ota1_riser($net)]} {lappend ota1_points($net) [expr {$ota1_sign * $ty}]}
            set track($side,$net) $ty
        }
    }

    # draw devices and stubs
    foreach device $devices {
        lassign $device name kind w l nf xc pitch gates sds tie
        # The kit generator puts the gate centre 0.095 um below the cell origin
        ota1_mos $name $kind $w $l $nf $xc [expr {$top - $w / 2.0 + 0.095}] [expr {[llength $gates] == 1}]
        set barlo [expr {$top - $w + 0.07}]
        foreach {net bx} [ota1_bars $device] {
            set end [expr {[ota1_onrail $rail $net $bx] ? $railY : $track(sd,$net) - 0.15}]
            ota1_rect metal1 [expr {$bx - 0.13}] $end [expr {$bx + 0.13}] [expr {$barlo + 0.1}]
        }
        foreach {net gx} [ota1_gates $device] {
            ota1_rect metal1 [expr {$gx - 0.13}] [expr {$top + 0.15}] [expr {$gx + 0.13}] [expr {$track(gate,$net) + 0.15}]
        }
        if {$tie} {
            # Tie the dummy gate to its outer bar, which already sits on the strip
            set fx [expr {$xc + ($nf - 1) / 2.0 * $pitch}]
            set bx [expr {$xc + $nf / 2.0 * $pitch}]
            ota1_rect metal1 $fx [expr {$top - 0.3}] [expr {$bx + 0.13}] [expr {$top + 0.3}]
        }
    }

    # draw the tap strips
    foreach segment $rail {
        lassign $segment net xa xb
        if {$net eq "VSS"} {
            ota1_rect psd $xa [expr {$railY - 0.25}] $xb [expr {$railY + 0.25}]
            ota1_rect psc [expr {$xa + 0.07}] [expr {$railY - 0.18}] [expr {$xb - 0.07}] [expr {$railY + 0.18}]
        } else {
            ota1_rect nwell [expr {$xa - 0.5}] [expr {$railY - 0.65}] [expr {$xb + 0.5}] [expr {$top + 0.5}]
            ota1_rect nsd $xa [expr {$railY - 0.25}] $xb [expr {$railY + 0.25}]
            ota1_rect nsc [expr {$xa + 0.07}] [expr {$railY - 0.18}] [expr {$xb - 0.07}] [expr {$railY + 0.18}]
        }
        ota1_rect metal1 $xa [expr {$railY - 0.3}] $xb [expr {$railY + 0.3}]
        if {[info exists ota1_riser($net)] && $ota1_riser($net) > $xa && $ota1_riser($net) < $xb} {
            lappend ota1_points($net) [expr {$ota1_sign * $railY}]
            ota1_via via1 $ota1_riser($net) $railY 0.2 0.15
        }
    }

    if {$ngate == 0} {return [expr {$top + 0.8}]}
    return [expr {$top + 0.85 + 0.55 * $ngate - 0.05}]
}

# Place a MIM cap and bring both plates to Metal4
proc ota1_cap {name plate base xc yc} {
    global ota1_sign ota1_defs ota1_riser ota1_cappts ota1_y0
    if {![info exists ota1_defs(cap)]} {
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim ota1_scratch w 8.1 l 8.1
        set ota1_defs(cap) [instance list celldef ota1_scratch]
        select cell ota1_scratch
        delete
    }
    set yy [expr {$ota1_y0 + $ota1_sign * $yc}]
    box [format %.3fum $xc] [format %.3fum $yy] [format %.3fum $xc] [format %.3fum $yy]
    select cell [getcell $ota1_defs(cap) child 0 0]
    identify $name
    select clear

    # top plate through TopVia1
    set px [expr {$xc - 6.15}]
    set py [expr {$yc + 2.0}]
    ota1_rect metal6 [expr {$px - 0.9}] [expr {$py - 0.9}] [expr {$xc - 2.0}] [expr {$py + 0.9}]
    ota1_via via5 $px $py 0.6 0.45
    ota1_via via4 $px $py
    set rx $ota1_riser($plate)
    ota1_rect metal4 [expr {$rx - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
    lappend ota1_cappts($plate) [expr {$ota1_sign * $py}]

    # bottom plate tab
    set tx [expr {$xc - 5.7}]
    set ty [expr {$yc - 2.5}]
    ota1_rect metal5 [expr {$tx - 0.6}] [expr {$ty - 0.6}] [expr {$xc - 4.0}] [expr {$ty + 0.6}]
    ota1_via via4 $tx $ty
    set rx $ota1_riser($base)
    ota1_rect metal4 [expr {$rx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
    lappend ota1_cappts($base) [expr {$ota1_sign * $ty}]
}

# Put a labelled Metal3 port on an edge
proc ota1_port {name x1 y1 x2 y2} {
    ota1_abs metal3 $x1 $y1 $x2 $y2
    label $name c metal3
}

proc draw_sakmod_ota1 {} {
    global ota1_sign ota1_riser ota1_points ota1_cappts ota1_defs
    global ota1_x0 ota1_y0
    puts "ota1: drawing sakmod_ota1"
    load sakmod_ota1 -force
    foreach table {ota1_riser ota1_points ota1_cappts ota1_defs} {array unset $table}

    # outline
    set top 37.0
    set ota1_y0 $top
    set xl 1.6
    set xr 70.0
    set right [expr {$xr + 1.6}]
    set ota1_x0 5.4

    # risers beside the left edge
    foreach {nets x} {INP 2.6 INN 3.4 {OUTN OUTP} 4.2} {
        foreach net $nets {set ota1_riser($net) $x}
    }

    # risers between the core and the switches
    set ota1_riser(TAIL) 16.2
    set x 31.5
    foreach net {DA DB XP XN VCN PDB PD CMG VBP} {
        set ota1_riser($net) $x
        set x [expr {$x + 1.0}]
    }

    # risers to the top edge
    set x 51.5
    foreach net {VCMO C1 C2 C1B C2B VDD} {
        set ota1_riser($net) $x
        set x [expr {$x + 1.0}]
    }

    # Run each switch node riser over the middle bar of its switch pair to keep its track short
    set x 41.0
    foreach nets {{GAN GAP} {OAN OAP} {GBN GBP} {OBN OBP}} {
        foreach net $nets {set ota1_riser($net) [expr {$x + 0.83}]}
        set x [expr {$x + 2.36}]
    }

    # device rows above the axis: upper name, lower name, type, w, l, fingers, gates, bars, option
    set rowA {
        {MDA1 MDA2 p 6 0.5 2 TAIL {TAIL TAIL TAIL} tie}
        {M1A M2B p 6 0.5 8 INP {TAIL DA TAIL DA TAIL DA TAIL DA TAIL} {}}
        {M2A M1B p 6 0.5 8 INN {TAIL DB TAIL DB TAIL DB TAIL DB TAIL} {}}
        {MDA3 MDA4 p 6 0.5 2 TAIL {TAIL TAIL TAIL} tie}
        {gap 3.0}
        {MTA MTB p 5 1 3 VBP {TAIL VDD TAIL VDD} {}}
    }
    set rowB {
        {MDB1 MDB2 n 4 1.5 1 VSS {VSS VSS} tie}
        {M6A M5B n 4 1.5 1 DB {XN VSS} {}}
        {M4 M3 n 4 1.5 1 DB {DB VSS} {}}
        {M5A M6B n 4 1.5 1 DA {XP VSS} {}}
        {MDB3 MDB4 n 4 1.5 1 VSS {VSS VSS} tie}
        {gap 1.0}
        {M6C M5C n 4 0.5 2 VCN {OUTN XN OUTN} {}}
        {MKB MKA n 0.5 0.13 1 PD {DB VSS} {}}
        {MKN MKP n 0.5 0.13 1 PD {OUTN VSS} {}}
        {MKV MIN n 0.5 0.13 1 PD {VCN VSS} {PD {PDB VSS}}}
        {MBN - n 1 4 1 VCN {VCN VSS} {}}
        {at 41.0}
        {MNGAN MNGAP n 0.5 0.3 2 {C1 C2} {CMG GAN VBP} {}}
        {MNOAN MNOAP n 0.5 0.3 2 {C1 C2} {OUTN OAN VCMO} {}}
        {MNGBN MNGBP n 0.5 0.3 2 {C2 C1} {CMG GBN VBP} {}}
        {MNOBN MNOBP n 0.5 0.3 2 {C2 C1} {OUTN OBN VCMO} {}}
    }
    set rowC {
        {M8 M7 p 5 1 6 CMG {OUTN VDD OUTN VDD OUTN VDD OUTN} {}}
        {MBP - p 5 1 1 VBP {VCN VDD} {}}
        {- MKG p 0.5 0.13 1 PDB {CMG VBP} {}}
        {- MIP p 1 0.13 1 PD {PDB VDD} {}}
        {at 41.0}
        {MPGAN MPGAP p 1 0.3 2 {C1B C2B} {CMG GAN VBP} {}}
        {MPOAN MPOAP p 1 0.3 2 {C1B C2B} {OUTN OAN VCMO} {}}
        {MPGBN MPGBP p 1 0.3 2 {C2B C1B} {CMG GBN VBP} {}}
        {MPOBN MPOBP p 1 0.3 2 {C2B C1B} {OUTN OBN VCMO} {}}
    }
    # Keep the sense caps outermost so that the OUT risers stay clear of the input tracks
    set caps {{CSAN CSAP GAN OAN 6.5} {CSBN CSBP GBN OBN 18.0} {CCN CCP CMG OUTN 29.5}}

    # The input pair sits in its own well on TAIL, because its bulk is TAIL in the schematic
    set wellsA [list [list TAIL [expr {$xl + 1.2}] 27.0] [list VDD 29.0 [expr {$xr - 1.2}]]]
    set wellsB [list [list VSS [expr {$xl - 0.3}] [expr {$xr + 0.3}]]]
    set wellsC [list [list VDD [expr {$xl + 1.2}] [expr {$xr - 1.2}]]]

    # draw both halves
    foreach sign {1 -1} {
        set ota1_sign $sign
        set endA [ota1_row -0.45 $wellsA $rowA]
        set endB [ota1_row $endA $wellsB $rowB]
        set endC [ota1_row $endB $wellsC $rowC]
        puts [format "ota1: half %+d rows end at %.2f %.2f %.2f um" $sign $endA $endB $endC]
        foreach cap $caps {
            lassign $cap nameup namelo plate base yc
            set name [expr {$sign > 0 ? $nameup : $namelo}]
            ota1_cap $name [ota1_net $plate] [ota1_net $base] 64.5 $yc
        }
    }
    set ota1_sign 1

    # guard ring on VSS
    set yt [expr {$top - 1.6}]
    if {$yt < max($endC, 34.15) + 1.0} {error "ota1: rows overrun the guard ring"}
    set xo [expr {$xl - 0.6}]
    set xp [expr {$xr + 0.6}]
    set yo [expr {-$yt - 0.6}]
    set yp [expr {$yt + 0.6}]
    foreach {x1 y1 x2 y2} [list $xo $yo $xp -$yt $xo $yt $xp $yp $xo -$yt $xl $yt $xr -$yt $xp $yt] {
        ota1_abs psd $x1 $y1 $x2 $y2
        ota1_abs metal1 $x1 $y1 $x2 $y2
    }
    # Run the side contacts through the corners so that their cut arrays merge
    ota1_abs psc [expr {$xo + 0.07}] [expr {$yo + 0.07}] [expr {$xp - 0.07}] [expr {-$yt - 0.07}]
    ota1_abs psc [expr {$xo + 0.07}] [expr {$yt + 0.07}] [expr {$xp - 0.07}] [expr {$yp - 0.07}]
    ota1_abs psc [expr {$xo + 0.07}] [expr {$yo + 0.07}] [expr {$xl - 0.07}] [expr {$yp - 0.07}]
    ota1_abs psc [expr {$xr + 0.07}] [expr {$yo + 0.07}] [expr {$xp - 0.07}] [expr {$yp - 0.07}]

    # ports on the left edge
    set portA [expr {$endA + 0.2}]
    set portB [expr {$endA + 2.5}]
    foreach {net y} [list INP $portA INN -$portA OUTN $portB OUTP -$portB] {
        ota1_port $net 0 [expr {$y - 0.3}] [expr {$ota1_riser($net) + 0.15}] [expr {$y + 0.3}]
        lappend ends($net) $y
    }

    # ports on the top and bottom edges
    foreach net {VCMO VBP C1 C2 C1B C2B VDD} {
        set x $ota1_riser($net)
        ota1_port $net [expr {$x - 0.3}] [expr {$top - 0.8}] [expr {$x + 0.3}] $top
        lappend ends($net) [expr {$top - 0.15}]
    }
    set x $ota1_riser(PD)
    ota1_port PD [expr {$x - 0.3}] -$top [expr {$x + 0.3}] [expr {-$top + 0.8}]
    lappend ends(PD) [expr {-$top + 0.15}]

    # VSS ports on the ring
    foreach {x y} [list 10.0 [expr {-$yt - 0.3}] [expr {$xr + 0.3}] 0] {
        ota1_via via1 $x $y 0.2 0.15
        ota1_via via2 $x $y 0.2 0.15
    }
    ota1_port VSS 9.7 -$top 10.3 [expr {-$yt - 0.1}]
    ota1_port VSS [expr {$xr + 0.1}] -0.3 $right 0.3

    # risers
    foreach net [lsort [array names ota1_riser]] {
        set ys [expr {[info exists ota1_points($net)] ? $ota1_points($net) : {}}]
        set vs [expr {[info exists ota1_cappts($net)] ? $ota1_cappts($net) : {}}]
        set all [concat $ys $vs [expr {[info exists ends($net)] ? $ends($net) : {}}]]
        if {[llength $all] == 0} continue
        set x $ota1_riser($net)
        ota1_abs metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$all] - 0.15}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$all] + 0.15}]
        foreach y $ys {ota1_via via2 $x $y}
        foreach y $vs {ota1_via via3 $x $y}
    }

    port makeall
    puts "ota1: done, [format %.1f $right] x [format %.1f [expr {2 * $top}]] um"
}

# First integrator capacitor array

# Place a single via cut centred on a point
proc arr_via {type x y} {
    if {$type eq "via5"} {
        set half 0.31
    } else {
        set half 0.1
    }
    layout_rect $type [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Drop from TopMetal1 or Metal5 down to Metal3
proc arr_stack {x y top} {
    if {$top eq "m6"} {
        arr_via via5 $x $y
        layout_rect m6 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
    layout_rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    arr_via via4 $x $y
    arr_via via3 $x $y
    layout_rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    layout_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Short a dummy's plates outside its MIM, on the side given
proc arr_short {x y side} {
    switch $side {
        left   {set dx -1; set dy 0}
        right  {set dx 1; set dy 0}
        up     {set dx 0; set dy 1}
        down   {set dx 0; set dy -1}
    }
    set across_x [expr {$dy != 0 ? 1.0 : 0.0}]
    set across_y [expr {$dx != 0 ? 1.0 : 0.0}]

    # Keep the TopVia1 1.17 um clear of the Vmim field
    set via_x [expr {$x + $dx * 6.31}]
    set via_y [expr {$y + $dy * 6.31}]
    arr_via via5 $via_x $via_y
    layout_rect m5 [expr {$x + $dx * 5.0 - $across_x * 0.5}] \
        [expr {$y + $dy * 5.0 - $across_y * 0.5}] \
        [expr {$via_x + $dx * 0.31 + $across_x * 0.5}] \
        [expr {$via_y + $dy * 0.31 + $across_y * 0.5}]
    layout_rect m6 [expr {$x + $dx * 4.6 - $across_x * 1.0}] \
        [expr {$y + $dy * 4.6 - $across_y * 1.0}] \
        [expr {$via_x + $dx * 0.73 + $across_x * 1.0}] \
        [expr {$via_y + $dy * 0.73 + $across_y * 1.0}]
}

proc draw_sakmod_int1_array {} {
    load sakmod_int1_array -force
    box 0 0 0 0

    # Set the unit grid
    # The 5.4 um column gap fits one 1.7 um TopMetal1 line 1.64 um clear of both
    # top plates, and the 8 um row gap fits the two summing node buses.
    set pitch_x 15.4
    set pitch_y 18.0
    set gap_y 8.0
    set track_pitch 0.8
    set ring_x [expr {4 * $pitch_x}]
    set ring_y [expr {$gap_y / 2.0 + 5.0 + 3 * $pitch_y}]
    set stack_x [expr {$ring_x + 10.2}]
    set edge_x [expr {$ring_x + 12.4}]
    set edge_y [expr {$ring_y + 9.0}]

    # Lay out one half, outer row first, with the group of each unit
    # (S sampling, I integrating, D0 to D6 DAC units)
    set plan {
        {S D0 I D1 I S S}
        {I S D2 I D3 D4 I}
        {S D5 I S I D6 S}
    }

    # Route row 1 units to the gap above or below, and list each gap's tracks
    # from the centre outwards so that the DAC pins come out in order
    set row1_gap {outer outer outer inner outer inner inner}
    set gap_tracks {
        outer {BS FB D3 D2 D1 D0}
        inner {BS FB D6 D5 D4}
    }

    # Create the unit cell once, then place copies of it
    puts "array: generating the unit capacitor"
    magic::gencell sg13g2::cap_cmim xunit w 10 l 10
    set unit [lindex [lindex [cellname list children sakmod_int1_array] 0] 0]
    select cell xunit
    delete
    select clear

    set columns 7
    set column_x {}
    for {set column -1} {$column <= $columns} {incr column} {
        lappend column_x [expr {($column - 3) * $pitch_x}]
    }

    foreach sign {1 -1} side {P N} {
        puts "array: drawing the $side half"
        set top_net TP$side
        set sum_net VG$side
        set nets [dict create BS BS$side FB FB$side]
        for {set k 0} {$k < 7} {incr k} {
            dict set nets D$k D$side$k
        }

        # Find the track heights in the gaps between rows 0 and 1 and rows 1 and 2
        set row_y {}
        for {set row 0} {$row < 3} {incr row} {
            lappend row_y [expr {$gap_y / 2.0 + 5.0 + (2 - $row) * $pitch_y}]
        }
        set gap_center [dict create \
            outer [expr {([lindex $row_y 0] + [lindex $row_y 1]) / 2.0}] \
            inner [expr {([lindex $row_y 1] + [lindex $row_y 2]) / 2.0}]]
        set track_y [dict create]
        foreach gap {outer inner} {
            set names [dict get $gap_tracks $gap]
            set count [llength $names]
            set index 0
            foreach name $names {
                set offset [expr {($index - ($count - 1) / 2.0) * $track_pitch}]
                dict set track_y $gap $name \
                    [expr {$sign * ([dict get $gap_center $gap] + $offset)}]
                incr index
            }
        }

        # Place the active units and their top plate stubs
        set track_extent [dict create]
        set counts [dict create S 0 I 0]
        for {set row 0} {$row < 3} {incr row} {
            set y [expr {$sign * [lindex $row_y $row]}]
            for {set column 0} {$column < $columns} {incr column} {
                set group [lindex $plan $row $column]
                set x [lindex $column_x [expr {$column + 1}]]
                switch -glob $group {
                    S {set name CS$side}
                    I {set name CI$side}
                    D* {set name CD$side}
                }
                if {[string match D* $group]} {
                    set index [string range $group 1 end]
                } else {
                    set index [dict get $counts $group]
                    dict incr counts $group
                }
                box values ${x}um ${y}um ${x}um ${y}um
                getcell $unit child 0 0
                identify X$name$index

                # Stub the top plate into the gap line of its net
                # Even gaps carry the top plate net and odd gaps the summing node.
                set net_channel [expr {$group eq "I" ? 1 : 0}]
                if {($column % 2) == $net_channel} {
                    set direction -1
                } else {
                    set direction 1
                }
                layout_rect m6 [expr {$x + $direction * 4.6}] [expr {$y - 1.0}] \
                    [expr {$x + $direction * ($pitch_x / 2.0 + 0.85)}] [expr {$y + 1.0}]

                # Tab the bottom plate out to its Metal4 track
                if {$row == 0} {
                    set gap outer
                    set toward -1
                } elseif {$row == 2} {
                    set gap inner
                    set toward 1
                } else {
                    set gap [lindex $row1_gap $column]
                    set toward [expr {$gap eq "outer" ? 1 : -1}]
                }
                set tab_x [expr {$x + ($toward < 0 ? -2.5 : 2.5)}]
                set net_key [expr {[string match D* $group] ? $group : ($group eq "S" ? "BS" : "FB")}]
                set y_track [dict get $track_y $gap $net_key]
                set plate_edge [expr {$y + $sign * $toward * 5.0}]
                layout_rect m5 [expr {$tab_x - 0.5}] $plate_edge [expr {$tab_x + 0.5}] \
                    [expr {$y_track + $sign * $toward * 0.3}]
                arr_via via4 $tab_x $y_track

                set key $gap.$net_key
                if {[dict exists $track_extent $key]} {
                    set span [dict get $track_extent $key]
                    dict set track_extent $key [list [expr {min([lindex $span 0], $tab_x)}] \
                        [expr {max([lindex $span 1], $tab_x)}]]
                } else {
                    dict set track_extent $key [list $tab_x $tab_x]
                }
            }
        }

        # Run the Metal4 tracks out, DAC nets left and the rest right
        set join_x [dict create BS [expr {$ring_x + 8.0}] FB [expr {$ring_x + 8.9}]]
        dict for {gap names} $gap_tracks {
            foreach name $names {
                set y_track [dict get $track_y $gap $name]
                set span [dict get $track_extent $gap.$name]
                set net [dict get $nets $name]
                if {[string match D* $name]} {
                    layout_rect m4 [expr {-$stack_x - 0.3}] [expr {$y_track - 0.2}] \
                        [expr {[lindex $span 1] + 0.3}] [expr {$y_track + 0.2}]
                    arr_via via3 [expr {-$stack_x}] $y_track
                    layout_pin $net -$edge_x [expr {$y_track - 0.25}] \
                        [expr {-$stack_x + 0.2}] [expr {$y_track + 0.25}]
                } else {
                    set pin_gap [expr {$name eq "BS" ? "outer" : "inner"}]
                    if {$gap eq $pin_gap} {
                        set end [expr {$stack_x + 0.3}]
                    } else {
                        set end [expr {[dict get $join_x $name] + 0.3}]
                    }
                    layout_rect m4 [expr {[lindex $span 0] - 0.3}] [expr {$y_track - 0.2}] \
                        $end [expr {$y_track + 0.2}]
                    arr_via via3 [dict get $join_x $name] $y_track
                }
            }
        }

        # Join each bottom plate net's two tracks on Metal3 and pin it
        foreach name {BS FB} {
            set x_join [dict get $join_x $name]
            set upper [expr {abs([dict get $track_y outer $name])}]
            set lower [expr {abs([dict get $track_y inner $name])}]
            layout_rect m3 [expr {$x_join - 0.15}] [expr {$sign * ($upper + 0.15)}] \
                [expr {$x_join + 0.15}] [expr {$sign * ($lower - 0.15)}]
            set pin_gap [expr {$name eq "BS" ? "outer" : "inner"}]
            set y_pin [dict get $track_y $pin_gap $name]
            arr_via via3 $stack_x $y_pin
            layout_pin [dict get $nets $name] [expr {$stack_x - 0.2}] [expr {$y_pin - 0.25}] \
                $edge_x [expr {$y_pin + 0.25}]
        }

        # Draw the top plate verticals in the column gaps
        set outer_y [expr {$sign * ([lindex $row_y 0] + $pitch_y / 2.0)}]
        for {set channel 0} {$channel <= $columns} {incr channel} {
            set x [expr {[lindex $column_x $channel] + $pitch_x / 2.0}]
            if {$channel % 2 == 0} {
                layout_rect m6 [expr {$x - 0.85}] [expr {$outer_y}] [expr {$x + 0.85}] \
                    [expr {$sign * ([lindex $row_y 2] - 1.0)}]
            } else {
                layout_rect m6 [expr {$x - 0.85}] [expr {$sign * 0.85}] [expr {$x + 0.85}] \
                    [expr {$sign * ([lindex $row_y 0] + 1.0)}]
            }
        }

        # Run the top plate bus in the outer gap and the summing node bus in the centre gap
        set first_x [expr {[lindex $column_x 0] + $pitch_x / 2.0}]
        layout_rect m6 [expr {$first_x - 0.85}] [expr {$outer_y - 0.9}] \
            [expr {$stack_x + 0.8}] [expr {$outer_y + 0.9}]
        arr_stack $stack_x $outer_y m6
        layout_pin $top_net $stack_x [expr {$outer_y - 0.3}] $edge_x [expr {$outer_y + 0.3}]

        set sum_y [expr {$sign * 1.7}]
        layout_rect m6 [expr {$first_x + $pitch_x - 0.85}] [expr {$sign * 0.85}] \
            [expr {$stack_x + 0.8}] [expr {$sign * 2.55}]
        arr_stack $stack_x $sum_y m6
        layout_pin $sum_net $stack_x [expr {$sum_y - 0.3}] $edge_x [expr {$sum_y + 0.3}]

        # Shield the outer bus from below with grounded Metal5
        set left_x [lindex $column_x 0]
        set right_x [lindex $column_x end]
        layout_rect m5 $left_x [expr {$outer_y - 2.8}] $right_x [expr {$outer_y + 2.8}]
    }

    # Shield the centre buses and the column gap lines the same way
    layout_rect m5 [lindex $column_x 0] -2.8 [lindex $column_x end] 2.8
    set outer_y [expr {$gap_y / 2.0 + 5.0 + 2.5 * $pitch_y}]
    for {set channel 0} {$channel <= $columns} {incr channel} {
        set x [expr {[lindex $column_x $channel] + $pitch_x / 2.0}]
        layout_rect m5 [expr {$x - 1.5}] -$outer_y [expr {$x + 1.5}] $outer_y
    }

    # Place the dummy ring and short each dummy's plates
    puts "array: drawing the dummy ring"
    set dummy 0
    set ring_rows {}
    foreach sign {1 -1} {
        for {set row -1} {$row < 3} {incr row} {
            lappend ring_rows [expr {$sign * ($gap_y / 2.0 + 5.0 + (2 - $row) * $pitch_y)}]
        }
    }
    set ring_rows [lsort -real -decreasing $ring_rows]
    set top_y [lindex $ring_rows 0]
    set bottom_y [lindex $ring_rows end]
    set left_x [lindex $column_x 0]
    set right_x [lindex $column_x end]
    foreach x $column_x {
        foreach y $ring_rows {
            set on_side [expr {$x == $left_x || $x == $right_x}]
            set on_end [expr {$y == $top_y || $y == $bottom_y}]
            if {!$on_side && !$on_end} {
                continue
            }
            box values ${x}um ${y}um ${x}um ${y}um
            getcell $unit child 0 0
            identify XCX$dummy
            incr dummy
            if {$x == $left_x} {
                arr_short $x $y left
            } elseif {$x == $right_x} {
                arr_short $x $y right
            } elseif {$y == $top_y} {
                arr_short [expr {$x - 2.5}] $y up
            } else {
                arr_short [expr {$x - 2.5}] $y down
            }
        }
    }

    # Strap the dummy bottom plates into one ring
    foreach y [list $top_y $bottom_y] {
        layout_rect m5 $left_x [expr {$y - 2.0}] $right_x [expr {$y + 2.0}]
    }
    foreach x [list $left_x $right_x] {
        layout_rect m5 [expr {$x - 2.0}] $top_y [expr {$x + 2.0}] $bottom_y
    }

    # Bring ground out on the top and bottom edges
    foreach y [list $top_y $bottom_y] sign {1 -1} {
        set y_via [expr {$y + $sign * 7.25}]
        layout_rect m5 2.0 [expr {$y + $sign * 5.0}] 3.0 [expr {$y_via + $sign * 0.5}]
        arr_stack 2.5 $y_via m5
        layout_pin VSS 2.2 $y_via 2.8 [expr {$sign * $edge_y}]
    }
    puts "array: $dummy dummy units placed"

    select top cell
}

# First integrator switches

# Stack vias from one metal to another with small landing pads
proc sw_stack {x y from to} {
    set vias {via1 via2 via3}
    set metals {m1 m2 m3 m4}
    for {set level $from} {$level < $to} {incr level} {
        layout_cut [lindex $vias [expr {$level - 1}]] $x $y
    }
    for {set level $from} {$level <= $to} {incr level} {
        layout_rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] \
            [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc draw_sakmod_int1_switches {} {
    load sakmod_int1_switches -force
    box 0 0 0 0

    # Set the column and track grid
    set pitch 5.0
    set track_pitch 0.8
    set nmos_rail 5.4
    set pmos_rail 11.3
    set edge_left -5.0
    set edge_right [expr {7 * $pitch + 5.0}]
    set edge_y 19.0
    set pin_depth 1.4
    set vdd_x -3.0
    set vss_x [expr {7 * $pitch + 3.0}]

    # Stack the band tracks from the upper half down to the lower half
    set track_names {TPP BSP INP FBP VGP VCMI VGN FBN INN BSN TPN}
    set track_y [dict create]
    set index 0
    foreach name $track_names {
        dict set track_y $name [expr {(5 - $index) * $track_pitch}]
        incr index
    }

    # List the devices per column: name, type, w, l, gate, drain, source, half
    set devices {
        {0 MINP nmos 2 0.3 P1 BSP INP P}
        {0 MINN nmos 2 0.3 P1 BSN INN N}
        {1 MIPP pmos 3 0.3 P1B BSP INP P}
        {1 MIPN pmos 3 0.3 P1B BSN INN N}
        {2 MSN nmos 2 0.3 P2D BSP BSN P}
        {3 MSP pmos 3 0.3 P2DB BSP BSN P}
        {4 MCP nmos 2 0.2 P1E TPP VCMI P}
        {4 MCN nmos 2 0.2 P1E TPN VCMI N}
        {5 MRNP nmos 1 0.3 RST VGP FBP P}
        {5 MRNN nmos 1 0.3 RST VGN FBN N}
        {6 MRPP pmos 1 0.3 RSTB VGP FBP P}
        {6 MRPN pmos 1 0.3 RSTB VGN FBN N}
        {7 MGP nmos 2 0.2 P2 TPP VGP P}
        {7 MGN nmos 2 0.2 P2 TPN VGN N}
    }

    set cells [dict create]
    set track_span [dict create]
    set gate_span [dict create]
    set rail_span [dict create]
    foreach device $devices {
        lassign $device column name type width length gate drain source half
        set sign [expr {$half eq "P" ? 1 : -1}]
        set x [expr {$column * $pitch}]
        set rail [expr {$type eq "nmos" ? $nmos_rail : $pmos_rail}]
        set center [expr {$rail + 0.81 + $width / 2.0}]
        set y [expr {$sign * $center}]
        puts "switches: placing X$name"

        # Place the device with its guard ring
        set key "$type $width $length"
        if {![dict exists $cells $key]} {
            box values 0 0 0 0
            magic::gencell sg13g2::sg13_lv_$type xdevice w $width l $length nf 1 m 1 \
                guard 1
            select cell xdevice
            dict set cells $key [instance list celldef]
            delete
            select clear
        }
        box values ${x}um ${y}um ${x}um ${y}um
        if {$sign > 0} {
            getcell [dict get $cells $key] child 0 0
        } else {
            getcell [dict get $cells $key] v child 0 0
        }
        identify X$name

        # Note the guard ring span for its supply rail
        dict lappend rail_span $type.$half [expr {$x - 1.0}] [expr {$x + 1.0}]

        # Jog the drain and source strips outside the ring, then down to their tracks
        set strip_x [expr {$length / 2.0 + 0.19}]
        foreach net [list $drain $source] side {-1 1} {
            set stub_x [expr {$x + $side * 1.3}]
            set target [dict get $track_y $net]
            layout_rect m2 [expr {$x + $side * $strip_x}] [expr {$y - 0.15}] \
                [expr {$stub_x + $side * 0.1}] [expr {$y + 0.15}]
            layout_rect m2 [expr {$stub_x - 0.1}] $y \
                [expr {$stub_x + 0.1}] [expr {$target - $sign * 0.15}]
            layout_cut via2 $stub_x $target
            dict lappend track_span $net $stub_x
        }

        # Pad out the inner gate contact to meet the Metal2 minimum area
        set inner_pad [expr {$sign * ($center - $width / 2.0 - 0.075)}]
        layout_rect m2 [expr {$x - 0.1}] $inner_pad [expr {$x + 0.1}] \
            [expr {$inner_pad - $sign * 0.8}]

        # Lift the gate to its Metal4 line
        set gate_y [expr {$sign * ($center + $width / 2.0 + 1.1)}]
        layout_rect m2 [expr {$x - 0.15}] [expr {$sign * ($center + $width / 2.0 + 0.075)}] \
            [expr {$x + 0.15}] $gate_y
        sw_stack $x $gate_y 2 4
        dict lappend gate_span $gate $x $gate_y
    }

    # Draw the supply rails on Metal1 and join them with Metal4 verticals
    puts "switches: drawing the supplies"
    foreach half {P N} sign {1 -1} {
        set nmos_x [concat [dict get $rail_span nmos.$half] $vss_x]
        set pmos_x [concat [dict get $rail_span pmos.$half] $vdd_x]
        layout_rect m1 [expr {[tcl::mathfunc::min {*}$nmos_x] - 0.2}] [expr {$sign * $nmos_rail}] \
            [expr {[tcl::mathfunc::max {*}$nmos_x] + 0.2}] [expr {$sign * ($nmos_rail + 0.3)}]
        layout_rect m1 [expr {[tcl::mathfunc::min {*}$pmos_x] - 0.2}] [expr {$sign * $pmos_rail}] \
            [expr {[tcl::mathfunc::max {*}$pmos_x] + 0.2}] [expr {$sign * ($pmos_rail + 0.3)}]
        sw_stack $vss_x [expr {$sign * ($nmos_rail + 0.15)}] 1 4
        sw_stack $vdd_x [expr {$sign * ($pmos_rail + 0.15)}] 1 4
    }
    set pin_y [expr {$edge_y - $pin_depth + 0.25}]
    layout_rect m4 [expr {$vdd_x - 0.15}] [expr {-$pmos_rail - 0.15}] [expr {$vdd_x + 0.15}] $pin_y
    layout_rect m4 [expr {$vss_x - 0.15}] [expr {$nmos_rail + 0.15}] [expr {$vss_x + 0.15}] -$pin_y

    # Bring the gate lines to pins on the top edge
    puts "switches: drawing the gate lines"
    set pins_top [list VDD $vdd_x]
    set pins_bottom [list VSS $vss_x]
    dict for {gate points} $gate_span {
        set x [lindex $points 0]
        set low [tcl::mathfunc::min {*}[lmap {px py} $points {set py}]]
        layout_rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $pin_y
        lappend pins_top $gate $x
    }

    # Take the inputs to the top and bottom edges on Metal4
    puts "switches: drawing the band tracks"
    set input_x [expr {0.5 * $pitch}]
    set common_x [expr {4.5 * $pitch}]
    set verticals [dict create INP [list $input_x 1] INN [list $input_x -1] \
        VCMI [list $common_x 1]]
    dict for {net spec} $verticals {
        lassign $spec x sign
        dict lappend track_span $net $x
        set y [dict get $track_y $net]
        sw_stack $x $y 3 4
        layout_rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$sign * $pin_y}]
        if {$sign > 0} {
            lappend pins_top $net $x
        } else {
            lappend pins_bottom $net $x
        }
    }

    # Run the band tracks out to their side pins
    set left_pins {BSP TPP VGP FBP BSN TPN VGN FBN}
    set right_pins {VGP FBP VGN FBN}
    foreach net $track_names {
        set y [dict get $track_y $net]
        set points [dict get $track_span $net]
        set low [expr {[tcl::mathfunc::min {*}$points] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$points] + 0.25}]
        if {$net in $left_pins} {
            set low $edge_left
            layout_pin $net $edge_left [expr {$y - 0.25}] [expr {$edge_left + 0.6}] [expr {$y + 0.25}]
        }
        if {$net in $right_pins} {
            set high $edge_right
            layout_pin $net [expr {$edge_right - 0.6}] [expr {$y - 0.25}] $edge_right [expr {$y + 0.25}]
        }
        layout_rect m3 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    }

    # Label the top and bottom edge pins
    foreach {pins sign} [list $pins_top 1 $pins_bottom -1] {
        foreach {net x} $pins {
            set y [expr {$sign * ($pin_y - 0.1)}]
            layout_cut via3 $x $y
            layout_pin $net [expr {$x - 0.3}] [expr {$sign * ($edge_y - $pin_depth)}] \
                [expr {$x + 0.3}] [expr {$sign * $edge_y}]
        }
    }

    select top cell
}

# DAC reference switches

# Return the distance from the axis of a named row or track
#
# C_ tracks carry the NMOS gates beside the axis, T tracks the sources and drains
# between the rows and G tracks the PMOS gates. The lower half uses the same levels
# mirrored.
proc dac_level {name} {
    set levels {
        C_S 0.52 C_SB 1.04 C_HI 1.56 C_LO 2.08
        NROW 2.9
        VSS 3.6 VREFN 4.45 T1 5.27 T2 5.81 T3 6.35 T4 6.89
        P2DL 7.46 VREFP 8.31 VDD 9.16
        PROW 9.4 NTAP 11.95
        G0 11.8 G1 12.32 G2 12.84 G3 13.36
        OUT 14.4 OUTSTEP 1.0 EDGE 22.6
    }
    return [dict get $levels $name]
}

# Draw a vertical Metal2 wire with via end caps
#
# Short stubs are stretched to 0.62 um to meet the 0.144 um2 minimum area.
proc dac_m2 {x ys} {
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$hi - $lo < 0.62} {
        set mid [expr {($hi + $lo) / 2.0}]
        set lo [expr {$mid - 0.31}]
        set hi [expr {$mid + 0.31}]
    }
    layout_rect metal2 [expr {$x - 0.12}] $lo [expr {$x + 0.12}] $hi
}

# Draw a horizontal Metal3 track through the given x points
proc dac_track {y xs {width 0.24}} {
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$hi - $lo < 0.62} {
        set hi [expr {$lo + 0.62}]
    }
    set half [expr {$width / 2.0}]
    layout_rect metal3 $lo [expr {$y - $half}] $hi [expr {$y + $half}]
}

# Connect a terminal at y1 to Metal3 tracks at the other levels
proc dac_drop {x y1 args} {
    dac_m2 $x [concat $y1 $args]
    foreach y $args {
        layout_cut via2 $x $y
    }
}

# Connect two facing terminals and any tracks between them
proc dac_pair {x yn yp args} {
    dac_m2 $x [concat $yn $yp $args]
    foreach y $args {
        layout_cut via2 $x $y
    }
}

# Run a vertical lane through the given track levels
proc dac_lane {x args} {
    dac_m2 $x $args
    foreach y $args {
        layout_cut via2 $x $y
    }
}

# Place one transistor and open its terminals up to Metal2
proc dac_mos {name type w l xc v0 side face} {
    set ylo [expr {$side > 0 ? $v0 : -($v0 + $w)}]
    set up [expr {$side * $face > 0}]

    # Offset by the generator's margins, since it places a cell by its bounding box
    if {$type eq "nmos"} {
        set dx [expr {$l / 2.0 + 0.34}]
        set dy [expr {$up ? 0.18 : 0.37}]
    } else {
        set dx [expr {$l / 2.0 + 0.65}]
        set dy [expr {$up ? 0.31 : 0.37}]
    }
    box [format %.3fum [expr {$xc - $dx}]] [format %.3fum [expr {$ylo - $dy}]] \
        [format %.3fum [expr {$xc - $dx}]] [format %.3fum [expr {$ylo - $dy}]]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 \
        topc $up botc [expr {!$up}] viasrc 0 viadrn 0 viagate 0

    # Open source, drain and gate with Metal1 pads and Via1
    # On 0.3 um devices the contact pad sits lower so it still clears the gate pad.
    set vsd [expr {$v0 + ($w < 0.5 ? 0.21 : 0.25)}]
    set vg [expr {$face < 0 ? $v0 - 0.30 : $v0 + $w + 0.30}]
    set ysd [expr {$side * $vsd}]
    set yg [expr {$side * $vg}]
    set xl [expr {$xc - $l / 2.0 - 0.19}]
    set xr [expr {$xc + $l / 2.0 + 0.19}]
    foreach x [list $xl $xr] {
        layout_rect metal1 [expr {$x - 0.15}] [expr {$ysd - 0.16}] [expr {$x + 0.15}] [expr {$ysd + 0.16}]
        layout_cut via1 $x $ysd
    }
    layout_rect metal1 [expr {$xc - 0.15}] [expr {$yg - 0.16}] [expr {$xc + 0.15}] [expr {$yg + 0.16}]
    layout_cut via1 $xc $yg
    return [dict create l $xl r $xr g $xc sd $ysd gy $yg]
}

# Draw one slice: H path above the axis, L path mirrored below
proc dac_slice {k x} {
    set vn [dac_level NROW]
    set vp [dac_level PROW]
    # Keep each level as NAME above the axis and -NAME below it
    foreach name {C_S C_SB C_HI C_LO VSS VREFN T1 T2 T3 T4 P2DL VREFP VDD G0 G1 G2 G3} {
        set $name [dac_level $name]
        set -$name [expr {-[dac_level $name]}]
    }

    set c0 [expr {$x + 1.2}]
    set c1 [expr {$x + 3.0}]
    set c2 [expr {$x + 4.7}]
    set c3 [expr {$x + 6.4}]
    set c4 [expr {$x + 8.1}]
    set laneS [expr {$x + 0.3}]
    set laneSB [expr {$x + 2.1}]
    set laneHI [expr {$x + 3.85}]
    set laneLO [expr {$x + 5.55}]
    set laneBar [expr {$x + 7.25}]
    set laneOut [expr {$x + 8.95}]

    # Place the select inverter and the H path
    set msn [dac_mos MS${k}N nmos 0.5 0.13 $c0 $vn 1 -1]
    set msp [dac_mos MS${k}P pmos 1 0.13 $c0 $vp 1 1]
    set mhtn [dac_mos MH${k}TN nmos 0.3 0.13 $c1 $vn 1 -1]
    set mhtp [dac_mos MH${k}TP pmos 0.6 0.13 $c1 $vp 1 1]
    set mhz [dac_mos MH${k}Z nmos 0.5 0.13 $c2 $vn 1 -1]
    set mhin [dac_mos MHI${k}N nmos 0.5 0.13 $c3 $vn 1 -1]
    set mhip [dac_mos MHI${k}P pmos 1 0.13 $c3 $vp 1 1]
    set mpl [dac_mos MPL$k nmos 0.75 0.13 $c4 $vn 1 -1]
    set mph [dac_mos MPH$k pmos 1 0.13 $c4 $vp 1 1]

    # Place the shorting gate and the L path
    set mtn [dac_mos MTN$k nmos 1 0.3 $c0 $vn -1 -1]
    set mtp [dac_mos MTP$k pmos 1.5 0.3 $c0 $vp -1 1]
    set mltn [dac_mos ML${k}TN nmos 0.3 0.13 $c1 $vn -1 -1]
    set mltp [dac_mos ML${k}TP pmos 0.6 0.13 $c1 $vp -1 1]
    set mlz [dac_mos ML${k}Z nmos 0.5 0.13 $c2 $vn -1 -1]
    set mlin [dac_mos MLI${k}N nmos 0.5 0.13 $c3 $vn -1 -1]
    set mlip [dac_mos MLI${k}P pmos 1 0.13 $c3 $vp -1 1]
    set mnl [dac_mos MNL$k nmos 0.75 0.13 $c4 $vn -1 -1]
    set mnh [dac_mos MNH$k pmos 1 0.13 $c4 $vp -1 1]

    # Wire sources and drains of the upper half
    dac_drop [dict get $msn l] [dict get $msn sd] $VSS
    dac_drop [dict get $msp l] [dict get $msp sd] $VDD
    dac_pair [dict get $msn r] [dict get $msn sd] [dict get $msp sd] $T1
    dac_pair [dict get $mhtn l] [dict get $mhtn sd] [dict get $mhtp sd] $P2DL
    dac_pair [dict get $mhtn r] [dict get $mhtn sd] [dict get $mhtp sd] $T2
    dac_drop [dict get $mhz l] [dict get $mhz sd] $T2
    dac_drop [dict get $mhz r] [dict get $mhz sd] $VSS
    dac_drop [dict get $mhin l] [dict get $mhin sd] $VSS
    dac_drop [dict get $mhip l] [dict get $mhip sd] $VDD
    dac_pair [dict get $mhin r] [dict get $mhin sd] [dict get $mhip sd] $T3
    dac_drop [dict get $mpl l] [dict get $mpl sd] $VREFN
    dac_drop [dict get $mph l] [dict get $mph sd] $VREFP
    dac_pair [dict get $mpl r] [dict get $mpl sd] [dict get $mph sd] $T4

    # Wire sources and drains of the lower half
    dac_pair [dict get $mtn l] [dict get $mtn sd] [dict get $mtp sd] ${-T1}
    dac_pair [dict get $mtn r] [dict get $mtn sd] [dict get $mtp sd] ${-T4}
    dac_pair [dict get $mltn l] [dict get $mltn sd] [dict get $mltp sd] ${-P2DL}
    dac_pair [dict get $mltn r] [dict get $mltn sd] [dict get $mltp sd] ${-T2}
    dac_drop [dict get $mlz l] [dict get $mlz sd] ${-T2}
    dac_drop [dict get $mlz r] [dict get $mlz sd] ${-VSS}
    dac_drop [dict get $mlin l] [dict get $mlin sd] ${-VSS}
    dac_drop [dict get $mlip l] [dict get $mlip sd] ${-VDD}
    dac_pair [dict get $mlin r] [dict get $mlin sd] [dict get $mlip sd] ${-T3}
    dac_drop [dict get $mnl l] [dict get $mnl sd] ${-VREFN}
    dac_drop [dict get $mnh l] [dict get $mnh sd] ${-VREFP}
    dac_pair [dict get $mnl r] [dict get $mnl sd] [dict get $mnh sd] ${-T4}

    # Drop the gates onto their tracks
    dac_drop $c0 [dict get $msn gy] $C_S
    dac_drop $c0 [dict get $msp gy] $G0
    dac_drop $c1 [dict get $mhtn gy] $C_S
    dac_drop $c1 [dict get $mhtp gy] $G1
    dac_drop $c2 [dict get $mhz gy] $C_SB
    dac_drop $c3 [dict get $mhin gy] $C_HI
    dac_drop $c3 [dict get $mhip gy] $G2
    dac_drop $c4 [dict get $mpl gy] $C_LO
    dac_drop $c4 [dict get $mph gy] $G3
    dac_drop $c0 [dict get $mtn gy] 0
    dac_drop $c0 [dict get $mtp gy] ${-G0}
    dac_drop $c1 [dict get $mltn gy] ${-C_SB}
    dac_drop $c1 [dict get $mltp gy] ${-G1}
    dac_drop $c2 [dict get $mlz gy] ${-C_S}
    dac_drop $c3 [dict get $mlin gy] ${-C_LO}
    dac_drop $c3 [dict get $mlip gy] ${-G2}
    dac_drop $c4 [dict get $mnl gy] ${-C_HI}
    dac_drop $c4 [dict get $mnh gy] ${-G3}

    # Run the local tracks
    dac_track $C_S [list $laneS $c0 $c1]
    dac_track $C_SB [list $laneSB $c2]
    dac_track $C_HI [list $laneHI $c3]
    dac_track $C_LO [list $laneLO $c4]
    dac_track ${-C_S} [list $laneS $c2]
    dac_track ${-C_SB} [list $laneSB $c1]
    dac_track ${-C_HI} [list $laneHI $c4]
    dac_track ${-C_LO} [list $laneLO $c3]
    dac_track $T1 [list [dict get $msn r] $laneSB]
    dac_track $T2 [list [dict get $mhtn r] [dict get $mhz l]]
    dac_track $T3 [list [dict get $mhin r] $laneBar]
    dac_track $T4 [list [dict get $mpl r] $laneOut]
    dac_track ${-T1} [list [dict get $mtn l] $laneOut]
    dac_track ${-T2} [list [dict get $mltn r] $laneLO]
    dac_track ${-T3} [list [dict get $mlin r] $laneBar]
    dac_track ${-T4} [list [dict get $mtn r] $laneOut]
    dac_track $G0 [list $laneS $c0]
    dac_track $G1 [list $laneSB $c1]
    dac_track $G2 [list $laneHI $c3]
    dac_track $G3 [list $laneBar $c4]
    dac_track ${-G1} [list $laneS $c1]
    dac_track ${-G2} [list $laneLO $c3]
    dac_track ${-G3} [list $laneBar $c4]

    # Run the vertical lanes between the columns
    set edge [dac_level EDGE]
    set out [expr {[dac_level OUT] + [dac_level OUTSTEP] * $k}]
    set pad [expr {-$edge + 1.15}]
    dac_lane $laneS $G0 $C_S ${-C_S} ${-G1} $pad
    dac_lane $laneSB $G1 $T1 $C_SB ${-C_SB}
    dac_lane $laneHI $G2 $T2 $C_HI ${-C_HI}
    dac_lane $laneLO $C_LO ${-C_LO} ${-T2} ${-G2}
    dac_lane $laneBar $T3 $G3
    dac_lane $laneBar ${-T3} ${-G3}
    dac_lane $laneOut $out $T4 ${-T1}
    dac_lane $laneOut ${-T4} -$out

    # Bring the select input out at the bottom edge
    layout_pin S$k [expr {$laneS - 0.3}] -$edge [expr {$laneS + 0.3}] [expr {$pad + 0.15}]
}

# Draw the P2D buffer that makes P2DB and P2DL
proc dac_buffer {x} {
    set vn [dac_level NROW]
    set vp [dac_level PROW]
    foreach name {C_S C_SB VSS T1 P2DL VDD G0 G1} {
        set $name [dac_level $name]
    }
    set b0 [expr {$x + 1.2}]
    set b1 [expr {$x + 3.0}]
    set b2 [expr {$x + 4.7}]
    set laneIn [expr {$x + 0.3}]
    set laneMid [expr {$x + 2.1}]
    set laneOut [expr {$x + 3.85}]

    # Place both inverters, the wide PMOS as two halves
    set mb1n [dac_mos MB1N nmos 0.5 0.13 $b0 $vn 1 -1]
    set mb1p [dac_mos MB1P pmos 1 0.13 $b0 $vp 1 1]
    set mb2n [dac_mos MB2N nmos 1 0.13 $b1 $vn 1 -1]
    set mb2a [dac_mos MB2PA pmos 1 0.13 $b1 $vp 1 1]
    set mb2b [dac_mos MB2PB pmos 1 0.13 $b2 $vp 1 1]

    # Wire sources, drains and gates
    dac_drop [dict get $mb1n l] [dict get $mb1n sd] $VSS
    dac_drop [dict get $mb1p l] [dict get $mb1p sd] $VDD
    dac_pair [dict get $mb1n r] [dict get $mb1n sd] [dict get $mb1p sd] $T1
    dac_drop [dict get $mb2n l] [dict get $mb2n sd] $VSS
    dac_drop [dict get $mb2a l] [dict get $mb2a sd] $VDD
    dac_pair [dict get $mb2n r] [dict get $mb2n sd] [dict get $mb2a sd] $P2DL
    dac_drop [dict get $mb2b l] [dict get $mb2b sd] $VDD
    dac_drop [dict get $mb2b r] [dict get $mb2b sd] $P2DL
    dac_drop $b0 [dict get $mb1n gy] $C_S
    dac_drop $b0 [dict get $mb1p gy] $G0
    dac_drop $b1 [dict get $mb2n gy] $C_SB
    dac_drop $b1 [dict get $mb2a gy] $G1
    dac_drop $b2 [dict get $mb2b gy] $G1

    # Run the tracks and lanes, P2DL down to the lower strap
    dac_track $G0 [list $laneIn $b0]
    dac_track $T1 [list [dict get $mb1n r] $laneMid]
    dac_track $C_SB [list $laneMid $b1]
    dac_track $G1 [list $laneMid $b2]
    dac_lane $laneIn $C_S $G0
    dac_lane $laneMid $T1 $C_SB $G1
    dac_lane $laneOut $P2DL -$P2DL
}

# Draw a continuous tap rail with its contact row
proc dac_tap {tap contact x1 x2 y} {
    layout_rect $tap $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    layout_rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    layout_rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# Draw the whole cell
proc draw_sakmod_dac {} {
    puts "sakmod_dac: drawing"
    load sakmod_dac -force
    box 0 0 0 0
    set pitch 9.6
    set x0 10.5
    set buffer 4.6
    set right [expr {$x0 + 7 * $pitch + 1.4}]
    set end [expr {$right - 1.6}]
    set edge [dac_level EDGE]
    foreach name {VSS VREFN P2DL VREFP VDD NTAP G0 OUT OUTSTEP} {
        set $name [dac_level $name]
    }

    # Draw the buffer and the seven slices
    dac_buffer $buffer
    for {set k 0} {$k < 7} {incr k} {
        dac_slice $k [expr {$x0 + $k * $pitch}]
        puts "sakmod_dac: slice $k placed"
    }

    # Lay the wells and tap rails
    puts "sakmod_dac: drawing wells, straps and ports"
    foreach side {1 -1} {
        set y [expr {$side * $NTAP}]
        layout_rect nwell 3.4 [expr {$side * 9.05}] [expr {$end + 0.4}] [expr {$side * 12.5}]
        dac_tap ntap ntapc 3.8 $end $y
    }
    dac_tap ptap ptapc 3.1 $end 0

    # Run the shared straps across all slices
    foreach side {1 -1} {
        dac_track [expr {$side * $VSS}] [list 0.15 $end] 0.3
        dac_track [expr {$side * $VDD}] [list 0.15 $end] 0.3
        dac_track [expr {$side * $P2DL}] [list [expr {$buffer + 3.15}] $end] 0.3
    }
    dac_track $VREFN [list 0.15 $end] 0.8
    dac_track $VREFP [list 0.15 $end] 0.8
    dac_track -$VREFN [list 2.25 $end] 0.8
    dac_track -$VREFP [list 1.15 $end] 0.8
    dac_track 0 [list 0.15 $end] 0.3
    dac_track -$G0 [list 0.15 $end] 0.3
    dac_track [dac_level C_S] [list 0.15 [expr {$buffer + 1.2}]]
    for {set k 0} {$k < 7} {incr k} {
        set y [expr {$OUT + $OUTSTEP * $k}]
        dac_track $y [list $x0 [expr {$right - 0.15}]] 0.3
        dac_track -$y [list $x0 [expr {$right - 0.15}]] 0.3
    }

    # Shield every output track on both sides with VSS
    set tie [expr {$x0 - 0.4}]
    foreach side {1 -1} {
        set shields {}
        for {set j 0} {$j < 8} {incr j} {
            set y [expr {$side * ($OUT + $OUTSTEP * ($j - 0.5))}]
            dac_track $y [list $tie [expr {$right - 1.15}]]
            lappend shields $y
        }
        dac_lane $tie [expr {$side * $VSS}] {*}$shields
    }

    # Double the reference straps on Metal4
    foreach y [list $VREFN $VREFP -$VREFN -$VREFP] {
        layout_rect metal4 2.1 [expr {$y - 0.8}] $end [expr {$y + 0.8}]
        layout_rect via3 2.3 [expr {$y - 0.3}] [expr {$end - 0.2}] [expr {$y + 0.3}]
    }

    # Join the upper and lower supplies and references at the outer edge
    layout_rect metal2 1.0 -8.81 1.8 8.81
    layout_rect metal2 2.1 -4.95 2.9 4.95
    foreach side {1 -1} {
        layout_rect via2 1.1 [expr {$side * $VREFP - 0.3}] 1.7 [expr {$side * $VREFP + 0.3}]
        layout_rect via2 2.2 [expr {$side * $VREFN - 0.3}] 2.8 [expr {$side * $VREFN + 0.3}]
    }
    dac_lane 3.4 $VSS -$VSS
    layout_cut via1 3.4 0
    set pad [expr {$edge - 1.15}]
    dac_lane 4.1 $pad $VDD -$VDD -$pad
    layout_cut via1 4.1 $NTAP
    layout_cut via1 4.1 -$NTAP

    # Label the remaining ports in netlist order
    layout_pin P1 0 -0.5 0.6 0.15
    layout_pin P1B 0 [expr {-$G0 - 0.25}] 0.6 [expr {-$G0 + 0.25}]
    layout_pin P2D 0 0.4 0.6 0.9
    for {set k 0} {$k < 7} {incr k} {
        set y [expr {$OUT + $OUTSTEP * $k}]
        layout_pin DP$k [expr {$right - 0.6}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
    for {set k 0} {$k < 7} {incr k} {
        set y [expr {-$OUT - $OUTSTEP * $k}]
        layout_pin DN$k [expr {$right - 0.6}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
    layout_pin VREFP 0 [expr {$VREFP - 0.4}] 0.6 [expr {$VREFP + 0.4}]
    layout_pin VREFN 0 [expr {$VREFN - 0.4}] 0.6 [expr {$VREFN + 0.4}]
    foreach side {1 -1} {
        layout_pin VDD 0 [expr {$side * ($VDD - 0.2)}] 0.6 [expr {$side * ($VDD + 0.3)}]
        # Bring VDD out at the top and bottom edges too, so the outline stays symmetric
        layout_pin VDD 3.8 [expr {$side * ($edge - 1.3)}] 4.4 [expr {$side * $edge}]
        layout_pin VSS 0 [expr {$side * ($VSS - 0.3)}] 0.6 [expr {$side * ($VSS + 0.2)}]
    }
    select clear
    puts "sakmod_dac: done"
}

# Leaf order left to right, by instance of spice/sakmod_int1.spice
set int1_leaves {xdac sakmod_dac xarray sakmod_int1_array xsw sakmod_int1_switches xota sakmod_ota1}

proc int1_words {path} {
    set channel [open $path]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        lappend lines [regexp -all -inline {\S+} $line]
    }
    return $lines
}

# Read a leaf: bounding box and every labelled piece of the given ports
proc int1_read_leaf {cell names} {
    load $cell
    select top cell
    set bbox [box values]
    set labels {}
    foreach name $names {
        for {set k 0} {$k < 8} {incr k} {
            box -999um -999um -998um -998um
            findlabel $name $k
            set found [box values]
            if {[lindex $found 0] < -900 || [lsearch -exact $labels [list $name $found]] >= 0} break
            lappend labels [list $name $found]
        }
    }
    return [list $bbox $labels]
}

# Draw a wire along a horizontal or vertical centre line, as wide as a via pad by default
proc int1_wire {layer x1 y1 x2 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    if {abs($y1 - $y2) < 1e-6} {
        layout_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        layout_rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Stack vias between two metals at a point
proc int1_vias {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        layout_rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        layout_rect metal$upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        layout_rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc int1_label {name layer x1 y1 x2 y2} {
    layout_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Edge of a leaf that a port piece touches
proc int1_side {bbox box} {
    lassign $bbox x1 y1 x2 y2
    lassign $box a1 b1 a2 b2
    if {abs($a2 - $x2) < 0.01} {return right}
    if {abs($a1 - $x1) < 0.01} {return left}
    if {abs($b2 - $y2) < 0.01} {return top}
    if {abs($b1 - $y1) < 0.01} {return bottom}
    return inside
}

proc int1_centre {box} {
    lassign $box a1 b1 a2 b2
    return [list [expr {($a1 + $a2) / 2.0}] [expr {($b1 + $b2) / 2.0}]]
}

proc draw_sakmod_int1 {root} {
    global int1_leaves
    set margin 1.5
    set pitch 1.0
    set wide 1.2

    # read the join, the leaf schematics and the drawn leaves
    set join [dict create]
    foreach words [int1_words $root/spice/sakmod_int1.spice] {
        if {[lindex $words 0] eq ".subckt"} {
            set top_ports [lrange $words 2 end]
        } elseif {[string match -nocase x* [lindex $words 0]]} {
            dict set join [string tolower [lindex $words 0]] [lrange $words 1 end-1]
        }
    }
    set info [dict create]
    foreach {instance cell} $int1_leaves {
        foreach words [int1_words $root/build/xschem/$cell.spice] {
            if {[lindex $words 0] eq ".subckt"} {
                set leaf_ports [lrange $words 2 end]
            }
        }
        lassign [int1_read_leaf $cell $leaf_ports] bbox labels
        set pieces {}
        foreach item $labels {
            lassign $item name box
            set index [lsearch -exact $leaf_ports $name]
            if {$index < 0} {
                error "$cell: label $name is no port of its schematic"
            }
            lappend pieces [list [lindex [dict get $join $instance] $index] $box [int1_side $bbox $box]]
        }
        dict set info $instance [list $cell $bbox $pieces]
    }
    set instances [dict keys $info]

    # find the nets of each gap, top first
    set gaps {}
    foreach left [lrange $instances 0 end-1] right [lrange $instances 1 end] {
        set nets {}
        foreach piece [lindex [dict get $info $left] 2] {
            lassign $piece net box side
            if {$side ne "right" || [lsearch -index 0 $nets $net] >= 0} continue
            foreach match [lindex [dict get $info $right] 2] {
                lassign $match other other_box other_side
                if {$other eq $net && $other_side eq "left"} {
                    lappend nets [list $net [lindex [int1_centre $box] 1] $left $box $right $other_box]
                    break
                }
            }
        }
        lappend gaps [lsort -real -decreasing -index 1 $nets]
    }

    # place the leaves left to right, centred on the axis
    load sakmod_int1 -force
    set x 0.0
    set offsets [dict create]
    foreach instance $instances gap [concat $gaps {{}}] {
        lassign [dict get $info $instance] cell bbox
        lassign $bbox x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        set dy [expr {-($y1 + $y2) / 2.0}]
        box 0um 0um 0um 0um
        getcell $cell child ll parent ${x}um [expr {$y1 + $dy}]um
        dict set offsets $instance [list $dx $dy]
        set x [expr {$x + $x2 - $x1 + 2 * $margin + [llength $gap] * $pitch}]
    }

    # move boxes into the join's coordinates
    proc shift {box offset} {
        lassign $box a1 b1 a2 b2
        lassign $offset dx dy
        return [list [expr {$a1 + $dx}] [expr {$b1 + $dy}] [expr {$a2 + $dx}] [expr {$b2 + $dy}]]
    }
    set low 1e9
    set high -1e9
    set west 1e9
    set east -1e9
    dict for {instance item} $info {
        lassign $item cell bbox pieces
        set offset [dict get $offsets $instance]
        set bbox [shift $bbox $offset]
        set list {}
        foreach piece $pieces {
            lassign $piece net box side
            lappend list [list $net [shift $box $offset] $side]
        }
        dict set info $instance [list $cell $bbox $list]
        lassign $bbox x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        set west [expr {min($west, $x1)}]
        set east [expr {max($east, $x2)}]
    }

    # wire each gap: Metal3 from the left, Metal4 track, Metal5 into the right
    set routed [dict create]
    foreach gap $gaps left [lrange $instances 0 end-1] {
        set edge [lindex [dict get $info $left] 1 2]
        set track [expr {$edge + $margin}]
        foreach item $gap {
            lassign $item net y_left left_instance left_box right_instance right_box
            set left_box [shift $left_box [dict get $offsets $left_instance]]
            set right_box [shift $right_box [dict get $offsets $right_instance]]
            set start [expr {[lindex $left_box 2] - 0.25}]
            set y_left [lindex [int1_centre $left_box] 1]
            set end [expr {[lindex $right_box 0] + 0.25}]
            set y_right [lindex [int1_centre $right_box] 1]
            int1_wire metal3 $start $y_left $track $y_left
            int1_vias $track $y_left 3 4
            int1_wire metal4 $track $y_left $track $y_right
            int1_vias $track $y_right 4 5
            int1_wire metal5 $track $y_right $end $y_right
            int1_vias $end $y_right 3 5
            dict set routed $net [list $track [expr {($y_left + $y_right) / 2.0}]]
            set track [expr {$track + $pitch}]
        }
    }

    # collect the pieces that face no neighbour
    set outer [dict create]
    dict for {instance item} $info {
        lassign $item cell bbox pieces
        foreach piece $pieces {
            lassign $piece net box side
            if {[dict exists $routed $net] || $side eq "inside"} continue
            if {$side in {left right} && $instance ni [list [lindex $instances 0] [lindex $instances end]]} continue
            dict lappend outer $net [list $instance $box $side]
        }
    }

    # wire shared nets on Metal4 buses above and below, joined by Metal5 risers
    set top_track [expr {$high + 2.0}]
    set bottom_track [expr {$low - 2.0}]
    set riser_west [expr {$west - 2.0}]
    set riser_east [expr {$east + 2.0}]
    dict for {net list} $outer {
        if {[llength $list] < 2} {
            lassign [lindex $list 0] instance box side
            if {$net in $top_ports} {
                int1_label $net metal3 {*}$box
            }
            continue
        }
        set width [expr {$net in {VDD VSS} ? $wide : 0.4}]
        set step [expr {$width + 0.6}]
        set sides [lsort -unique [lmap piece $list {lindex $piece 2}]]
        set xs {}
        set top_used 0
        set bottom_used 0
        set top_y [expr {$top_track + $width / 2.0}]
        set bottom_y [expr {$bottom_track - $width / 2.0}]
        foreach piece $list {
            lassign $piece instance box side
            lassign [int1_centre $box] cx cy
            switch $side {
                top {
                    int1_wire metal3 $cx $cy $cx $top_y
                    int1_vias $cx $top_y 3 4
                    lappend xs [list top $cx]
                }
                bottom {
                    int1_wire metal3 $cx $cy $cx $bottom_y
                    int1_vias $cx $bottom_y 3 4
                    lappend xs [list bottom $cx]
                }
                left {
                    int1_wire metal3 [lindex $box 2] $cy $riser_west $cy
                    int1_vias $riser_west $cy 3 5
                    int1_wire metal5 $riser_west $cy $riser_west $top_y
                    int1_vias $riser_west $top_y 4 5
                    lappend xs [list top $riser_west]
                    set riser_west [expr {$riser_west - $pitch}]
                }
                right {
                    int1_wire metal3 [lindex $box 0] $cy $riser_east $cy
                    int1_vias $riser_east $cy 3 5
                    int1_wire metal5 $riser_east $cy $riser_east $top_y
                    int1_vias $riser_east $top_y 4 5
                    lappend xs [list top $riser_east]
                    set riser_east [expr {$riser_east + $pitch}]
                }
            }
        }
        set tops [lmap item $xs {if {[lindex $item 0] eq "top"} {lindex $item 1} else continue}]
        set bottoms [lmap item $xs {if {[lindex $item 0] eq "bottom"} {lindex $item 1} else continue}]
        if {[llength $tops] && [llength $bottoms]} {
            int1_wire metal5 $riser_east $top_y $riser_east $bottom_y
            int1_vias $riser_east $top_y 4 5
            int1_vias $riser_east $bottom_y 4 5
            lappend tops $riser_east
            lappend bottoms $riser_east
            set riser_east [expr {$riser_east + $pitch}]
        }
        if {[llength $tops]} {
            set a [tcl::mathfunc::min {*}$tops]
            set b [tcl::mathfunc::max {*}$tops]
            int1_wire metal4 $a $top_y $b $top_y $width
            if {$net in $top_ports} {
                int1_label $net metal4 $a [expr {$top_y - $width / 2.0}] [expr {$a + 0.5}] [expr {$top_y + $width / 2.0}]
            }
            set top_track [expr {$top_track + $step}]
        }
        if {[llength $bottoms]} {
            set a [tcl::mathfunc::min {*}$bottoms]
            set b [tcl::mathfunc::max {*}$bottoms]
            int1_wire metal4 $a $bottom_y $b $bottom_y $width
            if {$net in $top_ports && ![llength $tops]} {
                int1_label $net metal4 $a [expr {$bottom_y - $width / 2.0}] [expr {$a + 0.5}] [expr {$bottom_y + $width / 2.0}]
            }
            set bottom_track [expr {$bottom_track - $step}]
        }
    }

    # label the ports that the gaps carry
    dict for {net place} $routed {
        if {$net ni $top_ports} continue
        lassign $place x y
        int1_label $net metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }

    # check that every port of the join has a label
    foreach net $top_ports {
        box -999um -999um -998um -998um
        findlabel $net
        if {[lindex [box values] 0] < -900} {
            error "sakmod_int1: port $net has no label"
        }
    }
    select top cell
    port makeall
}

# draw the leaves and join them
puts "sakmod_int1: drawing the leaves"
draw_sakmod_ota1
draw_sakmod_int1_array
draw_sakmod_int1_switches
draw_sakmod_dac
puts "sakmod_int1: joining"
draw_sakmod_int1 $root

# write one GDS a cell
foreach cell {sakmod_ota1 sakmod_int1_array sakmod_int1_switches sakmod_dac sakmod_int1} {
    load $cell
    select top cell
    puts "sakmod_int1: $cell [box values] um"
    gds write $cell.gds
}
quit -noprompt
