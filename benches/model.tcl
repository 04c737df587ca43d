#!/usr/bin/env tclsh
# sakmod model bench

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable binary [file join $root build model sakmod_model]
    variable boltzmann 1.380649e-23
    variable record_length 16384
    variable signal_bin 31
    variable osr 64
    variable skip 256
    variable amplitudes_dbfs {-12 -6 -4 -3 -2.5 -2 -1.5 -1}

    # Phase timing: the clock generator's longest non-overlap and P2D delay (slow corner, clkgen
    # bench). They take 2 % of the settling time, so the worst case stands for every corner.
    variable nonoverlap 3.09e-9
    variable phi2d_delay 27.9e-9
    variable cells {sakmod_bias sakmod_ota1 sakmod_int1_array sakmod_int1_switches sakmod_dac
        sakmod_ota2 sakmod_int2_network sakmod_summer sakmod_ladder sakmod_comparator}
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc model::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Subcircuit names that a netlist defines
proc model::subckts {path} {
    set names {}
    set channel [open $path]
    foreach line [split [read $channel] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    close $channel
    return $names
}

# Includes for a deck: the header, the netlist under test and the schematic of each other cell
proc model::includes {} {
    variable root
    variable cells
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set defined [subckts $netlist]
    set result [list $header $netlist]
    set flat [expr {"sakmod_int1" in $defined}]
    foreach cell $cells {
        if {$cell ni $defined && !($flat && $cell in {sakmod_ota1 sakmod_int1_array sakmod_int1_switches sakmod_dac})} {
            lappend result [file join $root build xschem $cell.spice]
        }
    }
    if {!$flat} {
        lappend result [file join $root spice sakmod_int1.spice]
    }
    return $result
}

# Extracted wiring capacitance on INT1's summing node and top plate (VG and TP), mean of the sides
proc model::vg_wiring {} {
    set channel [open [environment SIGNOFF_NETLIST]]
    set lines [split [read $channel] "\n"]
    close $channel
    set inside 0
    set total 0.0
    set found 0
    set scale [dict create f 1e-15 a 1e-18 p 1e-12]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+sakmod_int1\s} $line]} {set inside 1; continue}
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} break
        if {!$inside || ![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        set sides [lmap node [list $a $b] {expr {[string tolower $node] in {vgp tpp vgn tpn}}}]
        if {[lindex $sides 0] == [lindex $sides 1]} continue
        if {[regexp -nocase {^([0-9.e+-]+)([fap]?)$} $value -> number unit] && [string is double -strict $number]} {
            set factor [expr {$unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]]}]
            set total [expr {$total + $number * $factor}]
            incr found
        } else {
            error "vg_wiring: unparsed capacitor '$line'"
        }
    }
    if {!$inside} { return "" }
    if {$found == 0} { error "vg_wiring: no extracted wiring on VG and TP in sakmod_int1" }
    return [expr {$total / 2}]
}

# Write a deck from a bench file with the includes in front, run it and return its output
proc model::run_deck {dir name source} {
    variable root
    global env
    set channel [open $source]
    set lines [split [read $channel] "\n"]
    close $channel
    set text "[lindex $lines 0]\n"
    foreach path [includes] {
        append text ".include $path\n"
    }
    foreach line [lrange $lines 1 end] {
        append text [string map [list {$ROOT} $root] $line] "\n"
    }
    set channel [open [file join $dir $name.sp] w]
    puts -nonewline $channel $text
    close $channel

    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    foreach osdi {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$osdi.osdi"
    }
    close $channel

    puts "model: ngspice on $name.sp"
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set channel [open [file join $dir $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp, see $dir/$name.log"
    }
    return $output
}

# Figures printed as "name = value"
proc model::figures {output names source} {
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "$source printed no $name"
        }
        dict set result $name $value
    }
    return $result
}

# Capacitances of the loop: each plate's coupling into the held plates
proc model::capacitors {dir} {
    variable root
    set output [run_deck $dir caps [file join $root benches model_caps.sp]]
    set coupling [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^coupling (\S+) (.*)$} $line -> plate rest]} {
            foreach {sense value} $rest {
                if {![string is double -strict $value]} { error "caps: '$value' is not a number" }
                dict set coupling $plate $sense $value
            }
        }
    }
    foreach plate {tpp tpn bsp bsn dp0 dp6 dn0 dn6 v1p v1n b2p b2n v2p v2n bxp bxn bv1p bv1n bv2p bv2n} {
        if {![dict exists $coupling $plate]} { error "caps printed nothing for plate $plate" }
    }

    # average the two sides, which the differential loop sees
    set c [dict create]
    dict set c cs1 [expr {([dict get $coupling bsp vg1p] + [dict get $coupling bsn vg1n]) / 2}]
    dict set c ci1 [expr {([dict get $coupling v1p vg1p] + [dict get $coupling v1n vg1n]) / 2}]
    dict set c ctp1 [expr {([dict get $coupling tpp self] + [dict get $coupling tpn self]) / 2}]
    for {set i 0} {$i < 7} {incr i} {
        dict set c cu$i [expr {([dict get $coupling dp$i vg1p] + [dict get $coupling dn$i vg1n]) / 2}]
    }
    dict set c cs2 [expr {([dict get $coupling b2p vg2p] + [dict get $coupling b2n vg2n]) / 2}]
    dict set c ci2 [expr {([dict get $coupling v2p vg2p] + [dict get $coupling v2n vg2n]) / 2}]
    dict set c cx [expr {([dict get $coupling bxp sp] + [dict get $coupling bxn sn]) / 2}]
    dict set c cv1 [expr {([dict get $coupling bv1p sp] + [dict get $coupling bv1n sn]) / 2}]
    dict set c cv2 [expr {([dict get $coupling bv2p sp] + [dict get $coupling bv2n sn]) / 2}]

    # A plate that a source missed reads as nothing: stop rather than model an open capacitor.
    dict for {name value} $c {
        if {$value < 10e-15} {
            error "caps: $name is [format %.2f [expr {$value * 1e15}]] fF, so a plate was not reached"
        }
    }
    return $c
}

# Quantizer thresholds referred to the input: each comparator's offset against its ladder tap,
# through the ladder's gain, which the summer's attenuation matches by design
proc model::thresholds {dir vref} {
    variable root
    set output [run_deck $dir offsets [file join $root benches model_offsets.sp]]
    set names {ladder_gain}
    for {set j 0} {$j < 7} {incr j} { lappend names comparator_${j}_offset_mv }
    set figures [figures $output $names offsets]
    set thresholds [dict create]
    for {set j 0} {$j < 7} {incr j} {
        set ideal [expr {(2.0 * $j - 6.0) / 7.0 * $vref * 1e3}]
        dict set thresholds threshold_${j}_mv [expr {$ideal + [dict get $figures comparator_${j}_offset_mv] / [dict get $figures ladder_gain]}]
    }
    return $thresholds
}

# Integrator figures of one mode from the stability bench in a folder of its own
proc model::integrators {dir fast} {
    variable root
    global env
    set folder [file join $dir stability_fast$fast]
    file mkdir $folder
    set saved [array get env SIGNOFF_*]

    # the header of this corner and sample with the mode
    set channel [open [environment SIGNOFF_HEADER]]
    set header [read $channel]
    close $channel
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts -nonewline $channel $header
    puts $channel ".param fast=$fast"
    close $channel
    set env(SIGNOFF_HEADER) $path
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_FAST) $fast
    puts "model: stability bench at fast=$fast"
    set status [catch {exec tclsh [file join $root benches stability.tcl] 2>@1} output]
    array set env $saved
    set channel [open [file join $folder model.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "stability bench failed at fast=$fast, see $folder/model.log"
    }
    return [figures $output {int1_a0_db int1_unity_mhz int1_beta int1_slew_v_per_us
        int1_noise_white_out_uv int1_noise_gain int1_flicker_in_nv int1_ota_noise_1k_nv int1_cvg_ff
        int2_a0_db int2_gbw_mhz int2_beta int2_slew_v_per_us} stability]
}

# Parameter set of one mode from the block figures
proc model::parameters {caps thresholds integrators fast vref temperature} {
    variable nonoverlap
    variable phi2d_delay
    variable boltzmann
    set p [dict create fast $fast vref $vref temperature [expr {$temperature + 273.15}]]
    set period [expr {1e-6 / (1 + 3 * $fast)}]
    dict set p period $period

    # time each integrator settles: phi2 less the non-overlap, INT1 from P2D on
    dict set p settle_int1 [expr {$period / 2 - 2 * $nonoverlap - $phi2d_delay}]
    dict set p settle_int2 [expr {$period / 2 - 2 * $nonoverlap}]

    # capacitors
    foreach name {cs1 ci1 cu0 cu1 cu2 cu3 cu4 cu5 cu6 cs2 ci2} {
        dict set p $name [dict get $caps $name]
    }
    set dac 0.0
    for {set i 0} {$i < 7} {incr i} { set dac [expr {$dac + [dict get $caps cu$i]}] }
    set ci1 [dict get $caps ci1]
    set ci2 [dict get $caps ci2]
    # INT1's phase 2 feedback factor from the capacitance on VG, which the stability bench drives
    # with OTA1 biased and its outputs held
    set cvg [expr {[dict get $integrators int1_cvg_ff] * 1e-15}]
    dict set p cp1 [expr {max(0.0, $cvg - $ci1 - [dict get $caps cs1] - $dac)}]
    set beta1 [expr {$ci1 / ($ci1 + [dict get $caps cs1] + $dac + [dict get $p cp1])}]
    dict set p beta1 $beta1
    dict set p cp2 [expr {max(0.0, $ci2 / [dict get $integrators int2_beta] - $ci2 - [dict get $caps cs2])}]

    # summer weights and attenuation
    set cx [dict get $caps cx]
    dict set p weight_v1 [expr {[dict get $caps cv1] / $cx}]
    dict set p weight_v2 [expr {[dict get $caps cv2] / $cx}]
    set attenuation [expr {$cx / ($cx + [dict get $caps cv1] + [dict get $caps cv2])}]
    dict set p attenuation $attenuation

    # Comparator offsets are taken from the thresholds referred to u and carried through the
    # summer's own divider. The decisions do not depend on that divider, since taps and offsets
    # scale with it alike.
    for {set j 0} {$j < 7} {incr j} {
        set ideal [expr {(2.0 * $j - 6.0) / 7.0 * $vref}]
        set measured [expr {[dict get $thresholds threshold_${j}_mv] * 1e-3}]
        dict set p offset$j [expr {$attenuation * ($measured - $ideal)}]
    }

    # OTAs; OTA1's gain-bandwidth is the unity frequency of INT1's loop over that feedback factor
    foreach stage {1 2} {
        dict set p a0_$stage [expr {pow(10.0, [dict get $integrators int${stage}_a0_db] / 20.0)}]
        dict set p slew_$stage [expr {[dict get $integrators int${stage}_slew_v_per_us] * 1e6}]
    }
    dict set p gbw_1 [expr {[dict get $integrators int1_unity_mhz] * 1e6 / $beta1}]
    dict set p gbw_2 [expr {[dict get $integrators int2_gbw_mhz] * 1e6}]

    # noise referred to the input: kT/C of both phases and OTA1's white noise a sample, flicker apart
    set kt [expr {$boltzmann * [dict get $p temperature]}]
    set switches [expr {8.0 * $kt / [dict get $caps cs1]}]
    set ota [expr {pow([dict get $integrators int1_noise_white_out_uv] * 1e-6 / [dict get $integrators int1_noise_gain], 2)}]
    dict set p sigma_sample [expr {sqrt($switches + $ota)}]

    # OTA1's flicker is its own input noise at 1 kHz with its feedback opened. Flicker moves slower
    # than the clock, so it acts as an offset of VG. Each clock the top plates (Cs1, the DAC units and
    # their wiring) swing between VCMI and VG and carry it into Ci1, which refers it to the input by
    # the top plate's own capacitance over Cs1.
    set flicker_ota [expr {[dict get $integrators int1_ota_noise_1k_nv] * 1e-9}]
    dict set p referral [expr {[dict get $caps ctp1] / [dict get $caps cs1]}]
    dict set p flicker_1k [expr {$flicker_ota * [dict get $p referral]}]
    dict set p flicker_ota_nv [expr {$flicker_ota * 1e9}]
    dict set p flicker_held_nv [expr {[dict get $integrators int1_flicker_in_nv] * [dict get $integrators int1_noise_gain] * [dict get $integrators int1_beta]}]
    dict set p ktc_uv [expr {sqrt($switches) * 1e6}]
    dict set p ota_noise_uv [expr {sqrt($ota) * 1e6}]
    return $p
}

# Parameter set for DC levels: the capacitors, with ideal OTAs and thresholds
# A DC mean is set by the input and DAC charges; the model bench prints how far the OTA
# figures move it (dc_ota_effect_*_pct).
proc model::dc_parameters {caps fast vref temperature} {
    set integrators [dict create int1_a0_db 200 int1_unity_mhz 1e6 int1_beta 1.0 int1_slew_v_per_us 1e6 \
        int1_noise_white_out_uv 0 int1_noise_gain 1 int1_flicker_in_nv 0 int1_ota_noise_1k_nv 0 int1_cvg_ff 0 \
        int2_a0_db 200 int2_gbw_mhz 1e6 int2_beta 1.0 int2_slew_v_per_us 1e6]
    set thresholds [dict create]
    for {set j 0} {$j < 7} {incr j} {
        dict set thresholds threshold_${j}_mv [expr {(2.0 * $j - 6.0) / 7.0 * $vref * 1e3}]
    }
    return [parameters $caps $thresholds $integrators $fast $vref $temperature]
}

# Run the Verilator model once and return its codes
proc model::simulate {dir name parameters run} {
    variable binary
    variable record_length
    variable signal_bin
    variable skip
    if {![file executable $binary]} { error "the model is not built: $binary (make model)" }
    set path [file join $dir $name.params]
    set channel [open $path w]
    dict for {key value} [dict merge [dict create record_length $record_length signal_bin $signal_bin skip $skip] $parameters $run] {
        if {$key in {ktc_uv ota_noise_uv flicker_ota_nv flicker_held_nv referral beta1}} continue
        puts $channel "$key $value"
    }
    close $channel
    set codes [file join $dir $name.codes]
    if {[catch {exec $binary +params=$path +codes=$codes 2>@1} output]} {
        error "model run $name failed: $output"
    }
    if {![regexp {sakmod_model: cycles (\d+) v1_peak (\S+) dout_mismatches (\d+)} $output -> cycles peak mismatches]} {
        error "model run $name printed no summary"
    }
    if {$mismatches != 0} { error "model run $name: DOUT differs from the decision in $mismatches cycles" }
    return [dict create codes $codes v1_peak $peak]
}

# Peak SNDR over the amplitude sweep of one mode
proc model::sweep {dir parameters label} {
    variable amplitudes_dbfs
    variable record_length
    variable osr
    set best {}
    set v1_peak 0.0
    set table [open [file join $dir sweep_$label.dat] w]
    puts $table "# amplitude_dbfs sndr_db sfdr_db"
    foreach dbfs $amplitudes_dbfs {
        set amplitude [expr {pow(10.0, $dbfs / 20.0)}]
        set name ${label}_[string map {- m . p} $dbfs]
        set run [simulate $dir $name $parameters [dict create sine 1 amplitude $amplitude seed [seed]]]
        set samples [sndr::levels [sndr::read_codes [dict get $run codes] $record_length]]
        set result [sndr::measure $samples $osr]
        puts $table [format "%.2f %.3f %.3f" $dbfs [dict get $result sndr_db] [dict get $result sfdr_db]]
        puts [format "model: %s %+.1f dBFS: SNDR %.2f dB, SFDR %.2f dB, v1 peak %.1f mV" $label $dbfs \
            [dict get $result sndr_db] [dict get $result sfdr_db] [expr {1e3 * [dict get $run v1_peak]}]]
        set v1_peak [expr {max($v1_peak, [dict get $run v1_peak])}]
        if {$best eq "" || [dict get $result sndr_db] > [dict get $best sndr_db]} {
            set best [dict merge $result [dict create amplitude_dbfs $dbfs samples $samples]]
        }
    }
    close $table

    # keep the spectrum at peak SNDR for the datasheet plot
    set channel [open [file join $dir spectrum_$label.dat] w]
    puts $channel "# bin dbfs"
    set bin 0
    foreach value [sndr::spectrum [dict get $best samples]] {
        puts $channel [format "%d %.2f" $bin $value]
        incr bin
    }
    close $channel
    dict unset best samples
    dict set best v1_peak $v1_peak
    return $best
}

# Noise seed: the mismatch sample's, else a fixed one
proc model::seed {} {
    global env
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        return [expr {$env(SIGNOFF_SEED) + 1}]
    }
    return 1
}

# Decoded means of the three DC levels of the loop bench
proc model::levels {dir parameters levels} {
    set run [dict create sine 0 level0 [lindex $levels 0] level1 [lindex $levels 1] level2 [lindex $levels 2] \
        level_cycles $loop::cycles_per_level sigma_sample 0 flicker_1k 0 seed 1]
    set result [simulate $dir levels $parameters $run]
    set codes [sndr::read_codes [dict get $result codes] [expr {3 * $loop::cycles_per_level}]]
    set weights [loop::weights $loop::window]
    set decoded {}
    for {set level 0} {$level < 3} {incr level} {
        set first [expr {$level * $loop::cycles_per_level + $loop::settle}]
        set outputs {}
        foreach k [lrange $codes $first [expr {$first + $loop::window - 1}]] {
            lappend outputs [expr {(2.0 * $k - 7.0) / 7.0}]
        }
        lappend decoded [expr {100.0 * [loop::weighted_mean $outputs $weights]}]
    }
    return $decoded
}

proc model::main {} {
    variable root
    set dir [environment SIGNOFF_DIR]
    set vref [environment SIGNOFF_VREF]
    set temperature [environment SIGNOFF_TEMP]
    file mkdir $dir

    # block figures at this corner and sample
    set caps [capacitors $dir]
    puts [format "model: Cs1 %.1f fF, Ci1 %.1f fF, DAC units %s fF" [expr {[dict get $caps cs1] * 1e15}] \
        [expr {[dict get $caps ci1] * 1e15}] [join [lmap i {0 1 2 3 4 5 6} {format %.2f [expr {[dict get $caps cu$i] * 1e15}]}] " "]]
    set thresholds [thresholds $dir $vref]
    set wiring [vg_wiring]
    if {$wiring eq ""} {
        puts "model: sakmod_int1 is not extracted here, so vg_wiring_ff is not printed"
    } else {
        puts [format "vg_wiring_ff = %.1f" [expr {$wiring * 1e15}]]
    }

    # OTA2's DC gain comes from the 1 MHz held phase in both modes. The stability bench runs the
    # integrators open loop, and over the 20 clocks of its 4 MHz run OTA offsets under mismatch can
    # integrate OTA2's outputs to a rail, where its gain reads 4 to 100 instead of about 170.
    foreach fast {0 1} mode {1mhz 4mhz} {
        set integrators [integrators $dir $fast]
        if {$fast == 0} {
            set ota2_gain_db [dict get $integrators int2_a0_db]
        } else {
            puts [format "model: OTA2 gain %.1f dB at 4 MHz, %.1f dB at 1 MHz taken" [dict get $integrators int2_a0_db] $ota2_gain_db]
            dict set integrators int2_a0_db $ota2_gain_db
        }
        set p [parameters $caps $thresholds $integrators $fast $vref $temperature]
        set best [sweep $dir $p $mode]
        puts [format "model: %s peak SNDR at %+.1f dBFS" $mode [dict get $best amplitude_dbfs]]
        puts [format "sndr_%s_db = %.2f" $mode [dict get $best sndr_db]]
        puts [format "sfdr_%s_db = %.2f" $mode [dict get $best sfdr_db]]
        puts [format "v1_peak_%s_mv = %.1f" $mode [expr {1e3 * [dict get $best v1_peak] / 2}]]
        puts [format "int1_noise_%s_uv = %.1f" $mode [dict get $p ota_noise_uv]]
        puts [format "ktc_%s_uv = %.1f" $mode [dict get $p ktc_uv]]
        puts [format "int1_flicker_%s_nv = %.1f" $mode [expr {[dict get $p flicker_1k] * 1e9}]]

        # OTA1's flicker and Cp1 that the model takes, beside their sources
        set open [dict get $integrators int1_ota_noise_1k_nv]
        puts [format "ota1_noise_open_%s_nv = %.1f" $mode $open]
        puts [format "ota1_flicker_model_%s_nv = %.1f" $mode [dict get $p flicker_ota_nv]]
        puts [format "ota1_flicker_held_%s_nv = %.1f" $mode [dict get $p flicker_held_nv]]
        puts [format "flicker_model_over_open = %.4f" [expr {[dict get $p flicker_ota_nv] / $open}]]
        puts [format "flicker_referral_%s = %.3f" $mode [dict get $p referral]]
        puts [format "cp1_%s_ff = %.1f" $mode [expr {[dict get $p cp1] * 1e15}]]
        puts [format "beta1_%s = %.4f" $mode [dict get $p beta1]]

        # how far the OTA figures move the DC means of the loop bench
        set levels {-0.55 0.08 0.62}
        set full [levels $dir $p $levels]
        set ideal [levels $dir [dc_parameters $caps $fast $vref $temperature] $levels]
        set effect 0.0
        foreach a $full b $ideal { set effect [expr {max($effect, abs($a - $b))}] }
        puts [format "dc_ota_effect_%s_pct = %.4f" $mode $effect]
    }
    for {set j 0} {$j < 7} {incr j} {
        set ideal [expr {(2.0 * $j - 6.0) / 7.0 * $vref * 1e3}]
        puts [format "threshold_%d_error_mv = %.2f" $j [expr {[dict get $thresholds threshold_${j}_mv] - $ideal}]]
    }
}

source [file join $model::root scripts sndr.tcl]
source [file join $model::root scripts loop_decode.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        model::fail $message
    }
}
