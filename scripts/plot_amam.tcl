#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

set corners {tt slow_hot slow_cold fast_cold}
lassign $argv spec png title model
if {$spec eq ""} {
    set spec build/signoff/poppy_vband/spec
}
if {$png eq ""} {
    set png doc/amam_corners.png
}
if {$title eq ""} {
    set title "poppy_vband AM-AM, psat bench at four corners\\nsignoff run, pa_core extracted, other blocks schematic"
}

# ONE TABLE PER CORNER
set data [file rootname $png].dat
set channel [open $data w]
foreach corner $corners {
    if {[catch {am_am [file join $spec psat $corner post.log]} rows]} {
        puts stderr "error: $rows"
        exit 1
    }
    puts $channel "# $corner"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    puts $channel "\n"
}

# the model's curves, when a folder of make model-amam tables is given
if {$model ne ""} {
    foreach corner $corners {
        set path [file join $model amam_$corner.txt]
        if {![file readable $path]} {
            puts stderr "error: no model table $path (make model-amam writes it)"
            exit 1
        }
        puts $channel "# model $corner"
        foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
            puts $channel $line
        }
        puts $channel "\n"
    }
}
close $channel

# PLOT
set curves {}
set efficiency {}
foreach corner $corners index {0 1 2 3} color {black "#d62728" "#1f77b4" "#2ca02c"} {
    lappend curves "\"$data\" index $index using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb \"$color\" title \"Pout $corner\""
    lappend curves "\"$data\" index $index using 1:3 with linespoints lw 2 dt 2 pt 6 ps 0.6 lc rgb \"$color\" title \"gain $corner\""
    lappend efficiency "\"$data\" index $index using 1:4 with linespoints lw 2 pt 7 ps 0.6 lc rgb \"$color\" title \"$corner\""
}
if {$model ne ""} {
    foreach index {4 5 6 7} color {black "#d62728" "#1f77b4" "#2ca02c"} {
        set label [expr {$index == 4 ? "title \"model\"" : "notitle"}]
        lappend curves "\"$data\" index $index using 1:2 with lines lw 1 lc rgb \"$color\" $label"
        lappend curves "\"$data\" index $index using 1:3 with lines lw 1 lc rgb \"$color\" notitle"
        lappend efficiency "\"$data\" index $index using 1:4 with lines lw 1 lc rgb \"$color\" $label"
    }
}
set script [string map [list @PNG@ $png @TITLE@ $title @CURVES@ [join $curves ", \\\n  "] \
    @EFFICIENCY@ [join $efficiency ", \\\n  "]] {
set terminal pngcairo size 800,640 font ",10" noenhanced
set output "@PNG@"
set multiplot layout 2,1 title "@TITLE@"
set grid
set xrange [-21:7]
set key outside right top
set lmargin 9
set rmargin 22
set ylabel "Pout (dBm), gain (dB)"
set format x ""
set bmargin 0.5
set tmargin 2
plot @CURVES@
set format x "%g"
set xlabel "available input power (dBm)"
set ylabel "PAE (%)"
set bmargin 3.5
set tmargin 0.5
plot @EFFICIENCY@
unset multiplot
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "error: gnuplot: $message"
    exit 1
}
file delete $data
puts "wrote $png"
