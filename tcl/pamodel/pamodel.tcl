package provide pamodel 1.0

# AM-AM law, current laws and their fit, as rtl/poppy_vband_model.sv evaluates them.
# Powers are in mW and dBm, currents in mA.

namespace eval pamodel {
    variable names {
        corner vpa_v vdrv_v vbias_v gain_db expansion_db sat_dbm knee
        ipa_idle_ma ipa_rise_ma ipa_power idrv_idle_ma idrv_rise_ma idrv_power
        ibias_idle_ma ibias_rise_ma ibias_power ipa_off_ma idrv_off_ma ibias_off_ma wake_ns
    }
    variable law_names {gain_db expansion_db sat_dbm knee}
}

# LAW

# Output power in mW at an available input power in dBm, and at the fitted VPA
proc pamodel::output_mw {law pin_dbm} {
    dict with law {}
    set x [expr {pow(10.0, $pin_dbm / 10.0)}]
    set saturation [expr {pow(10.0, $sat_dbm / 10.0)}]
    set y0 [expr {$x * pow(10.0, $gain_db / 10.0)}]
    set ratio [expr {$y0 / $saturation}]
    set y [expr {$y0 * pow(10.0, ($expansion_db / 10.0) * $ratio / (1.0 + $ratio))}]
    return [expr {$y / pow(1.0 + pow($y / $saturation, $knee), 1.0 / $knee)}]
}

proc pamodel::pout_dbm {law pin_dbm} {
    return [expr {10.0 * log10([output_mw $law $pin_dbm])}]
}

# Drive state u = P/S, from 0 at no drive towards 1 in saturation
proc pamodel::drive_state {law pin_dbm} {
    return [expr {[output_mw $law $pin_dbm] / pow(10.0, [dict get $law sat_dbm] / 10.0)}]
}

# FIT OF THE LAW

# Least squares of the law's dBm against points {pav_dbm pout_dbm ...}, from several starts
proc pamodel::fit_law {points} {
    if {[llength $points] < 10 || [llength $points] % 2} {
        error "fit_law needs at least five points as pav pout pairs, got '$points'"
    }
    set pairs {}
    foreach {pav pout} $points {
        if {![Finite $pav] || ![Finite $pout]} {
            error "fit_law: point '$pav $pout' is not numeric"
        }
        lappend pairs [list $pav $pout]
    }
    set pairs [lsort -real -index 0 $pairs]
    lassign [lindex $pairs 0] low_pav low_pout
    lassign [lindex $pairs end] high_pav high_pout
    set best {}
    foreach expansion {-4.0 0.0 3.0} {
        foreach knee {0.7 1.5 3.0} {
            set start [list [expr {$low_pout - $low_pav}] $expansion [expr {$high_pout + 0.5}] $knee]
            lassign [Simplex [list pamodel::Cost $points] $start {1.0 1.0 1.0 0.3} 4000] vertex value
            if {$best eq {} || $value < [lindex $best 1]} {
                set best [list $vertex $value]
            }
        }
    }
    lassign $best vertex value
    return [Law $vertex]
}

proc pamodel::Law {vertex} {
    variable law_names
    set law {}
    foreach name $law_names value $vertex {
        dict set law $name $value
    }
    return $law
}

# Sum of squared dB errors; the knee and the expansion are held in a physical range by a penalty
proc pamodel::Cost {points vertex} {
    lassign $vertex gain expansion saturation knee
    if {$knee < 0.1 || $knee > 20.0 || abs($expansion) > 20.0} {
        return 1e9
    }
    set law [Law $vertex]
    set sum 0.0
    foreach {pav pout} $points {
        set sum [expr {$sum + pow([pout_dbm $law $pav] - $pout, 2)}]
    }
    return $sum
}

# Nelder-Mead simplex with a fixed number of steps
proc pamodel::Simplex {cost start steps iterations} {
    set count [llength $start]
    set vertices [list $start]
    for {set i 0} {$i < $count} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend vertices $vertex
    }
    set values {}
    foreach vertex $vertices {
        lappend values [{*}$cost $vertex]
    }
    for {set step 0} {$step < $iterations} {incr step} {
        set order [lsort -real -indices $values]
        set sorted {}
        set sorted_values {}
        foreach i $order {
            lappend sorted [lindex $vertices $i]
            lappend sorted_values [lindex $values $i]
        }
        set vertices $sorted
        set values $sorted_values
        set worst [lindex $vertices end]
        set centroid [lrepeat $count 0.0]
        foreach vertex [lrange $vertices 0 end-1] {
            for {set i 0} {$i < $count} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $vertex $i] / $count}]
            }
        }
        set reflected [Along $centroid $worst -1.0]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [Along $centroid $worst -2.0]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset vertices end $expanded
                lset values end $expanded_value
            } else {
                lset vertices end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset vertices end $reflected
            lset values end $reflected_value
        } else {
            set contracted [Along $centroid $worst 0.5]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset vertices end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $vertices 0]
                for {set k 1} {$k <= $count} {incr k} {
                    set shrunk [Along $best [lindex $vertices $k] 0.5]
                    lset vertices $k $shrunk
                    lset values $k [{*}$cost $shrunk]
                }
            }
        }
    }
    set i [lindex [lsort -real -indices $values] 0]
    return [list [lindex $vertices $i] [lindex $values $i]]
}

# centroid + factor * (vertex - centroid)
proc pamodel::Along {centroid vertex factor} {
    set point {}
    foreach c $centroid v $vertex {
        lappend point [expr {$c + $factor * ($v - $c)}]
    }
    return $point
}

# FIT OF A CURRENT

# I = idle + rise * u^power with idle held; power searched from 0.2 to 3 in steps of 0.01,
# rise by least squares at each. Points are {u current ...} with u > 0.
proc pamodel::fit_current {idle points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "fit_current needs at least two points as u current pairs, got '$points'"
    }
    foreach {u current} $points {
        if {![Finite $u] || ![Finite $current] || $u <= 0.0} {
            error "fit_current: point '$u $current' is not a positive drive state and a current"
        }
    }
    set best {}
    for {set step 20} {$step <= 300} {incr step} {
        set power [expr {$step / 100.0}]
        set upper 0.0
        set lower 0.0
        foreach {u current} $points {
            set term [expr {pow($u, $power)}]
            set upper [expr {$upper + $term * ($current - $idle)}]
            set lower [expr {$lower + $term * $term}]
        }
        set rise [expr {$upper / $lower}]
        set sum 0.0
        foreach {u current} $points {
            set sum [expr {$sum + pow($idle + $rise * pow($u, $power) - $current, 2)}]
        }
        if {$best eq {} || $sum < [lindex $best 2]} {
            set best [list $rise $power $sum]
        }
    }
    return [lrange $best 0 1]
}

# PARAMETER FILE

proc pamodel::write_params {path parameters} {
    variable names
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "write_params: no $name"
        }
    }
    set channel [open $path w]
    puts $channel "# poppy_vband_model parameters, written by benches/model.tcl from the model bench's runs"
    foreach name $names {
        set value [dict get $parameters $name]
        if {$name ne "corner"} {
            set value [format %.6g $value]
        }
        puts $channel "$name $value"
    }
    close $channel
}

proc pamodel::read_params {path} {
    variable names
    if {![file readable $path]} {
        error "read_params: can't read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set parameters {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[llength $line] != 2} {
            error "read_params: $path: line '$line' is not a name and a value"
        }
        lassign $line name value
        if {$name ni $names} {
            error "read_params: $path: unknown name $name"
        }
        if {[dict exists $parameters $name]} {
            error "read_params: $path: $name given twice"
        }
        if {$name ne "corner" && ![Finite $value]} {
            error "read_params: $path: $name is '$value', not a finite number"
        }
        dict set parameters $name $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "read_params: $path: no $name"
        }
    }
    return $parameters
}

proc pamodel::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < 1e300}} finite]} {
        return 0
    }
    return $finite
}
