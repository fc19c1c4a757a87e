#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

# Fundamental power of every carrier period in dBm, against the end of that period from
# the EN rising edge in ns, and the final power over the periods before EN falls
proc envelope {path frequency periods} {
    set table [rfmeas::table_read $path {time en vout}]
    set step [dict get $table step]
    set samples [rfmeas::samples_per_period $step $frequency]
    set en [rfmeas::table_column $table en]
    set vout [rfmeas::table_column $table vout]

    # EN edges at half swing
    if {[catch {rfmeas::pulse_edges $en} edges]} {
        error "EN in $path: $edges"
    }
    lassign $edges rise fall

    set whole [expr {[llength $vout] / $samples}]
    set powers [rfmeas::envelope [lrange $vout 0 [expr {$whole * $samples - 1}]] $samples]
    set last [expr {int(floor($fall / $samples)) - 1}]
    set final [rfmeas::mean [lrange $powers [expr {$last - $periods + 1}] $last]]

    set points {}
    set period 0
    foreach power $powers {
        incr period
        if {$power <= 0.0} continue
        lappend points [expr {1e9 * ($period * $samples - $rise) * $step}] [rfmeas::dbm $power]
    }
    return [list $points [rfmeas::dbm $final]]
}

# t_on figures that the wakeup bench printed beside its tables, if any
proc printed_times {log} {
    set times {}
    if {![file readable $log]} {
        return $times
    }
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^t_on_(lo|hi)_ns = (\S+)} $line -> drive value]} {
            dict set times $drive $value
        }
    }
    close $channel
    return $times
}

lassign $argv file_lo file_hi png title
set folder build/signoff/poppy_vband/spec/wakeup/tt
if {$file_lo eq ""} {
    set file_lo $folder/wakeup_lo.txt
}
if {$file_hi eq ""} {
    set file_hi $folder/wakeup_hi.txt
}
if {$png eq ""} {
    set png doc/wakeup_tt.png
}
if {$title eq ""} {
    set title "poppy_vband wake-up, wakeup bench at tt\\nsignoff run, pa_core extracted, other blocks schematic"
}
set times [printed_times [file join [file dirname $file_lo] post.log]]

# ENVELOPES
set data [file rootname $png].dat
set channel [open $data w]
set finals {}
foreach drive {lo hi} path [list $file_lo $file_hi] {
    if {[catch {envelope $path 60e9 60} result]} {
        puts stderr "error: $result"
        exit 1
    }
    lassign $result points final
    lappend finals $final
    puts $channel "# $drive"
    foreach {time power} $points {
        puts $channel "$time $power"
    }
    puts $channel "\n"
}
close $channel

# MARKS
# the 1 dB band around each final power, the limit and the bench's own t_on figures
set marks {}
foreach final $finals color {"#1f77b4" "#d62728"} {
    foreach offset {-1 1} {
        set level [expr {$final + $offset}]
        lappend marks "set arrow from -1,$level to 11,$level nohead dt 2 lc rgb \"$color\""
    }
}
lappend marks "set arrow from 10, graph 0 to 10, graph 1 nohead lw 2 lc rgb \"gray30\""
lappend marks "set label \"10 ns limit\" at 9.9, graph 0.06 right"
foreach drive {lo hi} final $finals place {"offset 1,-1.2 left" "offset -1,1.2 right"} {
    if {[dict exists $times $drive]} {
        set time [dict get $times $drive]
        lappend marks "set label \"t_on [format %.2f $time] ns\" at $time,[expr {$final - 1}] point pt 7 ps 1.2 $place"
    }
}

set script [string map [list @DATA@ $data @PNG@ $png @TITLE@ $title @MARKS@ [join $marks \n]] {
set terminal pngcairo size 800,500 font ",10" noenhanced
set output "@PNG@"
set title "@TITLE@"
set xlabel "time from EN rising edge (ns)"
set ylabel "Pout per carrier period (dBm)"
set xrange [-1:11]
set yrange [-80:15]
set grid
set key left center
@MARKS@
plot "@DATA@" index 0 using 1:2 with lines lw 2 lc rgb "#1f77b4" title "-10 dBm drive", \
     "@DATA@" index 1 using 1:2 with lines lw 2 lc rgb "#d62728" title "+6 dBm drive"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "error: gnuplot: $message"
    exit 1
}
file delete $data
puts "wrote $png"
