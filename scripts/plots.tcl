# Datasheet plots
# Usage: tclsh scripts/plots.tcl MODEL_RUN_DIR WAKE_RUN_DIR OUTPUT_DIR LABEL
# MODEL_RUN_DIR holds sweep_*.dat and spectrum_*.dat of one model bench run, WAKE_RUN_DIR the
# wake.dat of one wake bench run; LABEL names those runs in each plot.

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: tclsh scripts/plots.tcl MODEL_RUN_DIR WAKE_RUN_DIR OUTPUT_DIR LABEL"
}
lassign $argv model_dir wake_dir output label
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed (Debian package gnuplot-nox)" }
foreach path [list $model_dir/sweep_1mhz.dat $model_dir/sweep_4mhz.dat $model_dir/spectrum_4mhz.dat $wake_dir/wake.dat] {
    if {![file exists $path]} { fail "$path is missing" }
}
file mkdir $output

# run one gnuplot script
proc plot {name script} {
    global output
    set path [file join $output $name]
    puts "plots: writing $path"
    set text "set terminal pngcairo size 720,420 font 'DejaVu Sans,10'\nset output '$path'\nset grid\n$script\n"
    if {[catch {exec gnuplot << $text 2>@1} message]} {
        fail "gnuplot failed on $name: $message"
    }
    if {![file exists $path] || [file size $path] == 0} { fail "gnuplot wrote no $path" }
}

# output spectrum near peak SNDR, 4 MHz
plot sakmod_spectrum.png "
set title 'Output spectrum at peak SNDR, 4 MHz, 16384 codes, model ($label)'
set xlabel 'frequency / sample rate'
set ylabel 'dBFS'
set logscale x
set xrange \[1.0/16384:0.5\]
set yrange \[-180:0\]
set arrow from 1.0/128, graph 0 to 1.0/128, graph 1 nohead dashtype 2
set label 'band edge, OSR 64' at 1.0/128, -20 offset 0.5,0
plot '$model_dir/spectrum_4mhz.dat' using (\$1/16384.0):2 with lines lw 1 notitle
"

# SNDR against input amplitude, both modes
plot sakmod_sndr.png "
set title 'SNDR against input amplitude, model ($label)'
set xlabel 'input amplitude (dBFS)'
set ylabel 'SNDR (dB)'
set key bottom right
set yrange \[40:100\]
plot '$model_dir/sweep_1mhz.dat' using 1:2 with linespoints pt 7 title '1 MHz, low bias', \\
     '$model_dir/sweep_4mhz.dat' using 1:2 with linespoints pt 5 title '4 MHz, raised bias', \\
     76 with lines dashtype 2 title 'limit 76 dB'
"

# wake-up: bias probe current and HOLD after the power-down release
plot sakmod_wake.png "
set title 'Wake-up after PD falls, 1 MHz, transistors ($label)'
set xlabel 'time (us)'
set ylabel 'bias probe current (uA)'
set y2label 'HOLD, RST (V)'
set y2tics
set ytics nomirror
set key center right
plot '$wake_dir/wake.dat' using (\$1*1e6):(\$2*1e6) with lines title 'bias probe current', \\
     '' using (\$1*1e6):3 axes x1y2 with lines title 'HOLD', \\
     '' using (\$1*1e6):4 axes x1y2 with lines dashtype 2 title 'RST'
"
puts "plots: done"
