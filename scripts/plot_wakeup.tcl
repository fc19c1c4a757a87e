#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

# Fundamental power of every carrier period in dBm, against the end of that period from the
# first EN rising edge in ns, up to the end of that edge's final window. The window is the
# last W periods before the next falling edge, or before the end of the data when EN stays high.
proc envelope {path frequency periods} {
    set table [rfmeas::table_read $path {time en vout}]
    set step [dict get $table step]
    set samples [rfmeas::samples_per_period $step $frequency]
    set en [rfmeas::table_column $table en]
    set vout [rfmeas::table_column $table vout]

    # first rising EN edge at half swing
    set low [rfmeas::extreme min $en]
    set high [rfmeas::extreme max $en]
    if {$high <= $low} {
        error "EN never moves in $path"
    }
    set rise ""
    set fall ""
    foreach crossing [rfmeas::crossings $en [expr {0.5 * ($low + $high)}]] {
        lassign $crossing position direction
        if {$rise eq ""} {
            if {$direction eq "rising"} {
                set rise $position
            }
        } elseif {$direction eq "falling"} {
            set fall $position
            break
        }
    }
    if {$rise eq ""} {
        error "$path has no rising EN edge"
    }

    # final power
    set whole [expr {[llength $vout] / $samples}]
    set powers [rfmeas::envelope [lrange $vout 0 [expr {$whole * $samples - 1}]] $samples]
    set first_period [expr {int(floor($rise / $samples))}]
    if {$fall eq ""} {
        set last_period [expr {$whole - 1}]
    } else {
        set last_period [expr {int(floor($fall / $samples)) - 1}]
    }
    set final_first [expr {$last_period - $periods + 1}]
    if {$final_first <= $first_period} {
        error "$path holds too few whole periods after the first EN edge for a final window of $periods"
    }
    set final [rfmeas::mean [lrange $powers $final_first $last_period]]
    if {$final <= 0.0} {
        error "no output power in the final window of $path"
    }

    set points {}
    set period 0
    foreach power [lrange $powers 0 $last_period] {
        incr period
        if {$power <= 0.0} continue
        lappend points [expr {1e9 * ($period * $samples - $rise) * $step}] [rfmeas::dbm $power]
    }
    set end [expr {1e9 * (($last_period + 1) * $samples - $rise) * $step}]
    return [list $points [rfmeas::dbm $final] $end]
}

# t_on figures that the wakeup bench printed beside its tables
proc printed_times {log} {
    if {![file readable $log]} {
        error "no post log $log beside the tables"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set times {}
    foreach line [split $text \n] {
        if {[regexp {^t_on_(lo|mid|hi)_ns = (\S+)} $line -> drive value]} {
            dict set times $drive $value
        }
    }
    foreach drive {lo mid hi} {
        if {![dict exists $times $drive] || ![string is double -strict [dict get $times $drive]]} {
            error "$log has no figure t_on_${drive}_ns"
        }
    }
    return $times
}

# Band edge that a curve crosses at t_on, from the last period that ends outside the band
proc entry_level {points final time} {
    if {$time <= 0.0} {
        return $final
    }
    set nearest ""
    foreach {end power} $points {
        if {$nearest eq "" || abs($end - $time) < $nearest} {
            set nearest [expr {abs($end - $time)}]
            set level [expr {$power < $final ? $final - 1.0 : $final + 1.0}]
        }
    }
    return $level
}

lassign $argv file_lo file_mid file_hi png title
set folder build/signoff/poppy_vband/spec/wakeup/tt
if {$file_lo eq ""} {
    set file_lo $folder/wakeup_lo.txt
}
if {$file_mid eq ""} {
    set file_mid $folder/wakeup_mid.txt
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
set drives {lo mid hi}
set labels {"-20 dBm" "-10 dBm" "+6 dBm"}
set colors {"#1f77b4" "#2ca02c" "#d62728"}

# ENVELOPES
set curves {}
foreach drive $drives path [list $file_lo $file_mid $file_hi] {
    if {[catch {envelope $path 60e9 60} result]} {
        puts stderr "error: $result"
        exit 1
    }
    dict set curves $drive $result
}
if {[catch {printed_times [file join [file dirname $file_lo] post.log]} times]} {
    puts stderr "error: $times"
    exit 1
}

set data [file rootname $png].dat
set channel [open $data w]
set right 0.0
set bottom 0.0
foreach drive $drives {
    lassign [dict get $curves $drive] points final end
    set right [expr {max($right, $end)}]
    puts $channel "# $drive"
    foreach {time power} $points {
        puts $channel "$time $power"
        if {$time >= -1.0} {
            set bottom [expr {min($bottom, $power)}]
        }
    }
    puts $channel "\n"
}
close $channel
set right [expr {ceil($right)}]
set bottom [expr {10.0 * floor($bottom / 10.0)}]

# MARKS
# the 1 dB band around each final power, the limit and the bench's own t_on figures
set marks {}
foreach drive $drives color $colors {
    lassign [dict get $curves $drive] points final end
    foreach offset {-1 1} {
        set level [expr {$final + $offset}]
        lappend marks "set arrow from -1,$level to $end,$level nohead dt 2 lc rgb \"$color\""
    }
}
lappend marks "set arrow from 10, graph 0 to 10, graph 1 nohead lw 2 lc rgb \"gray30\""
lappend marks "set label \"10 ns limit\" at 10.1, graph 0.06 left"
foreach drive $drives color $colors {
    lassign [dict get $curves $drive] points final end
    set time [dict get $times $drive]
    set level [entry_level $points $final $time]
    lappend marks "set label \"\" at $time,$level point pt 7 ps 1.3 lc rgb \"$color\""
}

set plots {}
foreach drive $drives label $labels color $colors index {0 1 2} {
    set key "$label, t_on [format %.2f [dict get $times $drive]] ns"
    lappend plots "\"$data\" index $index using 1:2 with lines lw 2 lc rgb \"$color\" title \"$key\""
}
set script [string map [list @PNG@ $png @TITLE@ $title @RIGHT@ $right @BOTTOM@ $bottom @MARKS@ [join $marks \n] \
    @PLOTS@ [join $plots ", "]] {
set terminal pngcairo size 800,500 font ",10" noenhanced
set output "@PNG@"
set title "@TITLE@"
set xlabel "time from first EN rising edge (ns)"
set ylabel "Pout per carrier period (dBm)"
set xrange [-1:@RIGHT@]
set yrange [@BOTTOM@:15]
set grid
set key below horizontal samplen 3
@MARKS@
plot @PLOTS@
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "error: gnuplot: $message"
    exit 1
}
file delete $data
puts "wrote $png"
