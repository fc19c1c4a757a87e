lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

# Time from the EN rising edge until the output stays within 1 dB of its final power, ns
proc wakeup_time {table samples periods} {
    set path [dict get $table path]
    set step [dict get $table step]
    set en [rfmeas::table_column $table en]
    set vout [rfmeas::table_column $table vout]

    # EN edges
    if {[catch {rfmeas::pulse_edges $en} edges]} {
        error "EN in $path: $edges"
    }
    lassign $edges rise fall

    # final power over the periods before EN falls
    set first_period [expr {int(floor($rise / $samples))}]
    set last_period [expr {int(floor($fall / $samples)) - 1}]
    set final_first [expr {$last_period - $periods + 1}]
    if {$final_first <= $first_period} {
        error "$path holds too few whole periods between the EN edges for a final window of $periods"
    }
    set powers [rfmeas::envelope [lrange $vout 0 [expr {($last_period + 1) * $samples - 1}]] $samples]
    set final [rfmeas::mean [lrange $powers $final_first $last_period]]
    if {$final <= 0.0} {
        error "no output power before EN falls in $path"
    }
    set lower [expr {$final * pow(10.0, -0.1)}]
    set upper [expr {$final * pow(10.0, 0.1)}]

    # last period outside the band
    set outside ""
    for {set period $last_period} {$period >= $first_period} {incr period -1} {
        set power [lindex $powers $period]
        if {$power < $lower || $power > $upper} {
            set outside $period
            break
        }
    }
    if {$outside eq ""} {
        return 0.0
    }
    if {$outside >= $final_first} {
        error "output of $path never settles within 1 dB before EN falls"
    }
    return [expr {1e9 * (($outside + 1) * $samples - $rise) * $step}]
}

proc measure {arguments} {
    lassign [rfmeas::post_arguments $arguments {wakeup_lo.txt wakeup_hi.txt} \
        "tclsh benches/wakeup.tcl ?FILE_LO FILE_HI? F0 W"] file_lo file_hi frequency periods

    set times {}
    set peaks {}
    foreach drive {lo hi} file [list $file_lo $file_hi] {
        set table [rfmeas::table_read [rfmeas::run_file $file]]
        set path [dict get $table path]
        set samples [rfmeas::samples_per_period [dict get $table step] $frequency]
        foreach name {en vout} {
            if {$name ni [dict get $table names]} {
                error "$path has no column $name"
            }
        }
        set groups [lsearch -all -inline -glob [dict get $table names] vce_*]
        if {![llength $groups]} {
            error "$path has no vce_ column"
        }
        foreach group $groups {
            set peak [rfmeas::extreme max [rfmeas::table_column $table $group]]
            lappend peaks $drive.$group $peak
            if {![info exists group_peak($group)] || $peak > $group_peak($group)} {
                set group_peak($group) $peak
            }
        }
        set t_on($drive) [wakeup_time $table $samples $periods]
        lappend times $drive $t_on($drive)
        unset table
    }

    set figures [list t_on_lo_ns $t_on(lo) t_on_hi_ns $t_on(hi) \
        t_on_ns [lindex [rfmeas::worst $times max] 1] \
        vce_peak_v [lindex [rfmeas::worst $peaks max] 1]]
    foreach group [lsort [array names group_peak]] {
        lappend figures vce_peak_[string range $group 4 end]_v $group_peak($group)
    }
    return [rfmeas::figure_lines $figures]
}

rfmeas::post_main {measure $argv}
