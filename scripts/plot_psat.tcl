#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

lassign $argv log png title
if {$log eq "" || $png eq ""} {
    puts stderr "usage: tclsh scripts/plot_psat.tcl RUN_LOG OUT.png ?TITLE?"
    exit 2
}
if {[catch {am_am $log} rows]} {
    puts stderr "error: $rows"
    exit 1
}

# DATA AND PLOT
set data [file rootname $png].dat
set channel [open $data w]
foreach row $rows {
    puts $channel [join $row " "]
}
close $channel

set script [string map [list @DATA@ $data @PNG@ $png @TITLE@ $title] {
set terminal pngcairo size 800,520 font ",10" noenhanced
set output "@PNG@"
set title "@TITLE@"
set xlabel "available input power (dBm)"
set ylabel "Pout (dBm), gain (dB)"
set y2label "PAE (%)"
set ytics nomirror
set y2tics
set grid
set key bottom right
plot "@DATA@" using 1:2 with linespoints lw 2 title "Pout", \
     "@DATA@" using 1:3 with linespoints lw 2 title "gain", \
     "@DATA@" using 1:4 axes x1y2 with linespoints lw 2 title "PAE"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "error: gnuplot: $message"
    exit 1
}
file delete $data
puts "wrote $png"
