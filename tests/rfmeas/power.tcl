# DC POWER AND PAE

test dc_power_of_known_v_and_i {
    set voltage [wave 64 2 0.76 {0.1 1 0.0}]
    set current [wave 64 2 0.04 {0.02 1 0.0} {0.01 2 0.3}]
    near [rfmeas::dc_power $voltage $current] [expr {0.76 * 0.04 + 0.1 * 0.02 / 2}] 1e-12 "DC power"
}

test dc_power_sign_convention {
    set voltage [wave 64 1 0.76]
    set into [wave 64 1 0.04]
    set out_of [wave 64 1 -0.04]
    near [rfmeas::dc_power $voltage $into] 0.0304 1e-12 "current into the pin"
    near [rfmeas::dc_power $voltage $out_of] -0.0304 1e-12 "current out of the pin"
    fails {rfmeas::pae 10.0 0.0 [rfmeas::dc_power $voltage $out_of]} "*not positive*"
}

test pae_of_constructed_case {
    near [rfmeas::pae 10.0 0.0 0.060] 15.0 1e-9 "PAE"
    near [rfmeas::pae 12.0 6.0 0.050] [expr {100.0 * (15.848931924611 - 3.981071705535) / 50.0}] 1e-6 "PAE at 6 dBm"
    fails {rfmeas::pae 10.0 0.0 0.0} "*not positive*"
}

test mean_and_dbm {
    near [rfmeas::mean {1 2 3 4}] 2.5 1e-12 mean
    near [rfmeas::dbm 0.01] 10.0 1e-12 dBm
    near [rfmeas::watts 10.0] 0.01 1e-15 watts
    fails {rfmeas::dbm 0.0} "*no level*"
    fails {rfmeas::mean {}} "*no samples*"
}

# WORST

test worst_unequal_both_orders {
    same [rfmeas::worst {lo 3.2 hi 7.5}] {hi 7.5} "max ascending"
    same [rfmeas::worst {hi 7.5 lo 3.2}] {hi 7.5} "max descending"
    same [rfmeas::worst {lo 3.2 hi 7.5} min] {lo 3.2} "min ascending"
    same [rfmeas::worst {hi 7.5 lo 3.2} min] {lo 3.2} "min descending"
    same [rfmeas::worst {a -1.0 b -4.0 c -2.0}] {a -1.0} "negative values"
    fails {rfmeas::worst {}} "*pairs*"
}

# CONDITIONS

test extreme_on_phase {
    set current {0.0 0.2 0.6 1.0 0.8 0.3 0.0}
    set margin {0.1 0.2 0.9 0.7 0.8 0.05 0.3}
    set on [rfmeas::above $current 0.5]
    same $on {0 0 1 1 1 0 0} mask
    near [rfmeas::extreme min $margin $on] 0.7 1e-12 "on-phase min"
    near [rfmeas::extreme min $margin] 0.05 1e-12 "plain min"
    near [rfmeas::extreme max $margin $on] 0.9 1e-12 "on-phase max"
    fails {rfmeas::extreme min $margin [rfmeas::above $current 2.0]} "*no sample*"
}

test pulse_edges_of_a_pulse {
    lassign [rfmeas::pulse_edges {0 0 1 2 3 3 2 1 0 1 3}] rise fall
    near $rise 2.5 1e-12 "rising edge"
    near $fall 6.5 1e-12 "falling edge"
    lassign [rfmeas::pulse_edges {3 0 2 4 4 0}] rise fall
    near $rise 2.0 1e-12 "rising edge after a falling one"
    near $fall 4.5 1e-12 "falling edge after it"
    fails {rfmeas::pulse_edges {1 1 1}} "*never moves*"
    fails {rfmeas::pulse_edges {0 1 2 3}} "*does not rise and then fall*"
    fails {rfmeas::pulse_edges {3 2 1 0}} "*does not rise and then fall*"
}

test crossings_of_a_ramp {
    set crossings [rfmeas::crossings {0 0 1 2 3 3 2 1 0} 1.5]
    same [llength $crossings] 2 count
    lassign [lindex $crossings 0] position direction
    near $position 2.5 1e-12 "rising position"
    same $direction rising direction
    lassign [lindex $crossings 1] position direction
    near $position 6.5 1e-12 "falling position"
    same $direction falling direction
}
