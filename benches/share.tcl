lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

proc measure {arguments} {
    lassign [rfmeas::post_arguments $arguments share.txt "tclsh benches/share.tcl ?FILE? F0 W"] \
        file frequency periods

    set table [rfmeas::table_read [rfmeas::run_file $file]]
    set path [dict get $table path]
    set samples [rfmeas::samples_per_period [dict get $table step] $frequency]
    set units [lsort -dictionary [lsearch -all -inline -regexp [dict get $table names] {^ic[0-9]+$}]]
    if {[llength $units] < 2} {
        error "$path holds [llength $units] ic column, two or more units are needed"
    }
    set rows [dict get $table rows]
    set length [expr {$periods * $samples}]
    if {$rows < $length} {
        error "$path holds [expr {$rows / $samples}] periods, fewer than the window of $periods"
    }

    # unit means over the window
    set means {}
    foreach unit $units {
        lappend means [rfmeas::mean [lrange [rfmeas::table_column $table $unit] end-[expr {$length - 1}] end]]
    }
    set average [rfmeas::mean $means]
    if {$average <= 0.0} {
        error "mean collector current $average A of $path is not positive"
    }
    set deviations {}
    foreach unit $units current $means {
        lappend deviations $unit [expr {100.0 * abs($current - $average) / $average}]
    }
    return [rfmeas::figure_lines [list dev_pct [lindex [rfmeas::worst $deviations max] 1]]]
}

rfmeas::post_main {measure $argv}
