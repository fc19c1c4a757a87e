lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

# Rising EN edges at half swing, each with the next falling edge or "" where EN stays high
proc enable_pulses {table} {
    set path [dict get $table path]
    set en [rfmeas::table_column $table en]
    set low [rfmeas::extreme min $en]
    set high [rfmeas::extreme max $en]
    if {$high <= $low} {
        error "EN never moves in $path"
    }
    set pulses {}
    set rise ""
    foreach crossing [rfmeas::crossings $en [expr {0.5 * ($low + $high)}]] {
        lassign $crossing position direction
        if {$direction eq "rising"} {
            set rise $position
        } elseif {$rise ne ""} {
            lappend pulses [list $rise $position]
            set rise ""
        }
    }
    if {$rise ne ""} {
        lappend pulses [list $rise ""]
    }
    return $pulses
}

# 1 dB settling time in ns and drift in dB after one rising edge, from the power of every period
proc settle_edge {powers samples step rise fall window path} {
    set at [format %.3f [expr {1e9 * $rise * $step}]]
    set first_period [expr {int(floor($rise / $samples))}]
    if {$fall eq ""} {
        set last_period [expr {[llength $powers] - 1}]
    } else {
        set last_period [expr {int(floor($fall / $samples)) - 1}]
    }

    # final power
    set final_first [expr {$last_period - $window + 1}]
    if {$final_first <= $first_period} {
        error "$path holds too few whole periods after the EN edge at $at ns for a final window of $window"
    }
    set final [rfmeas::mean [lrange $powers $final_first $last_period]]
    if {$final <= 0.0} {
        error "no output power in the final window after the EN edge at $at ns in $path"
    }

    # drift against the window that ends three windows earlier
    set reference_last [expr {$last_period - 3 * $window}]
    set reference_first [expr {$reference_last - $window + 1}]
    if {$reference_first <= $first_period} {
        error "$path holds too few whole periods after the EN edge at $at ns for the drift over four windows of $window"
    }
    set reference [rfmeas::mean [lrange $powers $reference_first $reference_last]]
    if {$reference <= 0.0} {
        error "no output power in the drift reference window after the EN edge at $at ns in $path"
    }
    set drift [expr {10.0 * log10($final / $reference)}]

    # last period outside the band
    set lower [expr {$final * pow(10.0, -0.1)}]
    set upper [expr {$final * pow(10.0, 0.1)}]
    set outside ""
    for {set period $last_period} {$period >= $first_period} {incr period -1} {
        set power [lindex $powers $period]
        if {$power < $lower || $power > $upper} {
            set outside $period
            break
        }
    }
    if {$outside eq ""} {
        return [list 0.0 $drift]
    }
    if {$outside >= $final_first} {
        error "output of $path never settles within 1 dB after the EN edge at $at ns"
    }
    return [list [expr {1e9 * (($outside + 1) * $samples - $rise) * $step}] $drift]
}

proc measure {arguments} {
    lassign [rfmeas::post_arguments $arguments {wakeup_lo.txt wakeup_mid.txt wakeup_hi.txt} \
        "tclsh benches/wakeup.tcl ?FILE_LO FILE_MID FILE_HI? F0 W"] \
        file_lo file_mid file_hi frequency window

    set groups {}
    foreach run {lo mid hi} file [list $file_lo $file_mid $file_hi] edges {lo mid {hi re}} {
        set table [rfmeas::table_read [rfmeas::run_file $file]]
        set path [dict get $table path]
        set names [dict get $table names]
        set step [dict get $table step]
        set samples [rfmeas::samples_per_period $step $frequency]

        # columns
        foreach name {en vout} {
            if {$name ni $names} {
                error "$path has no column $name"
            }
        }
        set run_groups [lsort [lsearch -all -inline -glob $names vce_*]]
        if {![llength $run_groups]} {
            error "$path has no vce_ column"
        }
        if {![llength $groups]} {
            set groups $run_groups
            set groups_path $path
        }
        foreach group $groups {
            if {$group ni $run_groups} {
                error "$path has no column $group, which $groups_path holds"
            }
        }
        foreach group $run_groups {
            if {$group ni $groups} {
                error "$groups_path has no column $group, which $path holds"
            }
        }

        # settling of every rising edge
        set pulses [enable_pulses $table]
        if {![llength $pulses]} {
            error "$path has no rising EN edge"
        }
        if {[llength $pulses] != [llength $edges]} {
            error "$path holds [llength $pulses] rising EN edges, [llength $edges] expected"
        }
        set vout [rfmeas::table_column $table vout]
        set whole [expr {[llength $vout] / $samples * $samples}]
        set powers [rfmeas::envelope [lrange $vout 0 [expr {$whole - 1}]] $samples]
        foreach edge $edges pulse $pulses {
            lassign $pulse rise fall
            lassign [settle_edge $powers $samples $step $rise $fall $window $path] t_on($edge) drift($edge)
        }

        # collector-emitter peaks, and in the saturated run from the re-enable edge on
        set reenable [expr {int(ceil([lindex $pulses end 0]))}]
        foreach group $groups {
            set values [rfmeas::table_column $table $group]
            set peak [rfmeas::extreme max $values]
            if {![info exists group_peak($group)] || $peak > $group_peak($group)} {
                set group_peak($group) $peak
            }
            if {$run eq "hi"} {
                lappend reenabled $group [rfmeas::extreme max [lrange $values $reenable end]]
            }
        }
        unset table vout powers
    }

    set times {}
    foreach edge {lo mid hi re} {
        lappend times $edge $t_on($edge)
    }
    set figures [list t_on_lo_ns $t_on(lo) t_on_mid_ns $t_on(mid) t_on_hi_ns $t_on(hi) \
        t_on_re_ns $t_on(re) t_on_ns [lindex [rfmeas::worst $times max] 1] \
        drift_lo_db $drift(lo) drift_mid_db $drift(mid) drift_hi_db $drift(hi) drift_re_db $drift(re) \
        vce_peak_v [lindex [rfmeas::worst [array get group_peak] max] 1] \
        vce_peak_re_v [lindex [rfmeas::worst $reenabled max] 1]]
    foreach group $groups {
        lappend figures vce_peak_[string range $group 4 end]_v $group_peak($group)
    }
    return [rfmeas::figure_lines $figures]
}

rfmeas::post_main {measure $argv}
