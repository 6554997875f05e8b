# datasheet plots from the waveforms of a signoff run, drawn by gnuplot
source [file join [file dirname [info script]] post common.tcl]

lassign $argv runs output
if {$runs eq "" || $output eq ""} {
    error "usage: tclsh scripts/plots.tcl RUN_FOLDER OUTPUT_FOLDER"
}
file mkdir $output

proc record {runs bench run name} {
    set path [file join $runs $bench $run $name]
    if {![file readable $path]} {
        error "no waveform $path: run signoff first"
    }
    return $path
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

set terminal "set terminal pngcairo size 720,420 font ',10'"

# calibration at +0.8 pF
set data [record $runs calibrate tt_baseline_0.8p calibrate.dat]
gnuplot "$terminal
set output '[file join $output calibration.png]'
set xlabel 'time (us)'
set ylabel 'OUTP - OUTN (mV)'
set y2label 'DONE (V)'
set y2tics
set yrange \[-800:800\]
set grid
set title 'Calibration at a +0.8 pF baseline, tt, schematic'
plot '$data' using (\$1*1e6):(\$2*1e3) with lines title 'OUTP - OUTN', \
     '' using (\$1*1e6):6 axes x1y2 with lines title 'DONE'"

# settling of the last -FS to +FS conversion
set data [record $runs settle tt settle_high.dat]
set waves [measure::read_waves $data {vod clk step}]
set times [dict get $waves time]
foreach start [clock_edges $waves 1.8 fall] {
    if {abs([measure::value_at $times [dict get $waves step] [expr {$start + 125e-9}]] - 16) < 0.01} {
        set begin $start
    }
}
set stop [measure::crossing $times [dict get $waves clk] 0.9 rise $begin]
set final [measure::value_at $times [dict get $waves vod] $stop]
gnuplot "$terminal
set output '[file join $output settling.png]'
set xlabel 'time from the falling clock edge (ns)'
set ylabel '|error| (mV)'
set logscale y
set yrange \[0.01:2000\]
set xrange \[0:250\]
set grid
set title '-FS to +FS conversion, both rest values 2.4 pF, tt, schematic'
plot '$data' using ((\$1-$begin)*1e9):(abs(\$2-($final))*1e3) with lines title 'distance from the held value', \\
     0.6 with lines dashtype 2 title '0.6 mV band'"
