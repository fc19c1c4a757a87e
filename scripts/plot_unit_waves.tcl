#!/usr/bin/env tclsh

lassign $argv data png title
if {$data eq ""} {
    set data build/blocks/unit_waves_tt.txt
}
if {$png eq ""} {
    set png doc/unit_waves_tt.png
}
if {$title eq ""} {
    set title "pa_core unit 1 at Psat drive, tt (make block-unit_waves_tt), pa_core extracted"
}
if {![file readable $data]} {
    puts stderr "error: no waveform table $data (make block-unit_waves_tt writes it)"
    exit 1
}

# LAST THREE CARRIER PERIODS
set names {time v_swb v_mid v_casb v_top v_vee ic_sw}
set channel [open $data]
gets $channel header
if {[lrange $header 0 end] ne $names} {
    puts stderr "error: $data has columns [lrange $header 0 end], not $names"
    exit 1
}
set rows [split [string trim [read $channel]] \n]
close $channel
set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
set samples [expr {round(1.0 / ($step * 60e9))}]
set window [lrange $rows end-[expr {3 * $samples}] end]
set start [lindex $window 0 0]

set trimmed [file rootname $png].dat
set channel [open $trimmed w]
foreach row $window {
    lassign $row time swb mid casb top vee current
    puts $channel [format "%.4f %.5f %.5f %.5f %.5f %.5f %.4f" [expr {1e12 * ($time - $start)}] \
        $swb $mid $casb $top $vee [expr {1e3 * $current}]]
}
close $channel

# PLOT
set script [string map [list @DATA@ $trimmed @PNG@ $png @TITLE@ $title] {
set terminal pngcairo size 800,600 font ",10" noenhanced
set output "@PNG@"
set multiplot layout 2,1 title "@TITLE@"
set grid
set xrange [0:50]
set lmargin 9
set key outside right top vertical
set rmargin 24
set ylabel "node voltage (V)"
set format x ""
set bmargin 0.5
set tmargin 2
plot "@DATA@" using 1:5 with lines lw 2 lc rgb "#d62728" title "top (cascode collector)", \
     "@DATA@" using 1:4 with lines lw 2 lc rgb "#ff7f0e" title "cascode base (cb1)", \
     "@DATA@" using 1:3 with lines lw 2 lc rgb "#1f77b4" title "switch collector (mid1)", \
     "@DATA@" using 1:2 with lines lw 2 lc rgb "#2ca02c" title "switch base (swb)", \
     "@DATA@" using 1:6 with lines lw 1 dt 2 lc rgb "gray40" title "emitter (vee)"
set format x "%g"
set xlabel "time over the last three carrier periods (ps)"
set ylabel "collector current (mA)"
set bmargin 3.5
set tmargin 0.5
plot "@DATA@" using 1:7 with lines lw 2 lc rgb "#1f77b4" title "switch collectors, unit 1"
unset multiplot
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "error: gnuplot: $message"
    exit 1
}
file delete $trimmed
puts "wrote $png"
