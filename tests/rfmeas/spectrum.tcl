# SPURS

test spur_at_half_carrier {
    set pi [expr {acos(-1.0)}]
    set values [wave 64 8 0.2 {1.0 1 0.0} {0.3 3 0.5}]
    set values [lmap value $values k [lsearch -all $values *] {
        expr {$value + 0.01 * cos($pi * $k / 64 + 0.3)}
    }]
    lassign [rfmeas::spur $values 64] dbc ratio
    near $dbc -40.0 0.01 dBc
    near $ratio 0.5 1e-12 "frequency over f0"
}

test spur_ignores_harmonics {
    set values [wave 64 6 0.5 {1.0 1 0.0} {0.3 2 0.0} {0.2 5 1.0} {0.0316227766 1.5 0.0}]
    lassign [rfmeas::spur $values 64] dbc ratio
    near $dbc -30.0 0.01 dBc
    near $ratio 1.5 1e-12 "frequency over f0"
}

test spur_between_harmonics {
    set values [wave 64 10 0.0 {2.0 1 0.0} {0.02 2.3 1.0}]
    lassign [rfmeas::spur $values 64] dbc ratio
    near $dbc -40.0 0.01 dBc
    near $ratio 2.3 1e-12 "frequency over f0"
}

test spur_needs_even_periods {
    fails {rfmeas::spur [wave 64 3 0.0 {1.0 1 0.0}] 64} "*even number*"
    fails {rfmeas::spur [wave 64 2 0.0 {1.0 2 0.0}] 64} "*no carrier*"
}

test spectrum_matches_direct_sum {
    set values [wave 60 4 0.0 {1.0 1 0.3} {0.25 0.25 0.0} {0.1 7 2.0}]
    set amplitudes [rfmeas::spectrum $values]
    near [lindex $amplitudes 4] 1.0 1e-9 "bin 4"
    near [lindex $amplitudes 1] 0.25 1e-9 "bin 1"
    near [lindex $amplitudes 28] 0.1 1e-9 "bin 28"
    near [lindex $amplitudes 3] 0.0 1e-9 "bin 3"
}

# EDGES

# Trapezoid with its rise and fall in samples, starting its rise at the given sample
proc trapezoid {samples periods rise fall start} {
    set cycle [lrepeat $samples 0.0]
    for {set k 0} {$k <= $rise} {incr k} {
        lset cycle [expr {($start + $k) % $samples}] [expr {double($k) / $rise}]
    }
    set top [expr {$start + $rise}]
    lset cycle [expr {($top + 1) % $samples}] 1.0
    for {set k 0} {$k <= $fall} {incr k} {
        lset cycle [expr {($top + 1 + $k) % $samples}] [expr {1.0 - double($k) / $fall}]
    }
    return [concat {*}[lrepeat $periods [lmap value $cycle {expr {0.02 + 0.05 * $value}}]]]
}

test rise_time_not_fall_time {
    set times [rfmeas::rise_times [trapezoid 64 3 8 24 10] 64]
    same [llength $times] 3 periods
    foreach time $times {
        near $time [expr {0.8 * 8 / 64.0}] 1e-9 "10-90% rise"
    }
    set times [rfmeas::rise_times [trapezoid 64 2 24 8 10] 64]
    near [lindex $times 0] [expr {0.8 * 24 / 64.0}] 1e-9 "slow rise"
}

test rise_time_across_period_boundary {
    set times [rfmeas::rise_times [trapezoid 64 2 16 20 58] 64]
    near [lindex $times 0] [expr {0.8 * 16 / 64.0}] 1e-9 "straddling rise"
    near [lindex $times 1] [expr {0.8 * 16 / 64.0}] 1e-9 "second period"
}

test rise_time_flat_fails {
    fails {rfmeas::rise_times [lrepeat 64 0.5] 64} "*flat*"
}
