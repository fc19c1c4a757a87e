# AMPLITUDE AND PHASE

test sine_into_50_ohm_dbm {
    set values [wave 64 3 0.0 {0.7 1 0.4}]
    near [rfmeas::dbm [rfmeas::fundamental_power $values 64]] [expr {10.0 * log10(0.49 / 100.0 * 1e3)}] 0.01 dBm
    near [rfmeas::dbm [rfmeas::fundamental_power $values 64 100.0]] [expr {10.0 * log10(0.49 / 200.0 * 1e3)}] 0.01 "dBm into 100 ohm"
}

test third_harmonic_phase {
    set values [wave 64 2 0.3 {1.0 1 0.0} {0.2 3 0.7} {0.05 2 -1.0}]
    lassign [rfmeas::harmonic $values 64 3] amplitude phase
    near $amplitude 0.2 1e-9 amplitude
    near $phase 0.7 1e-9 phase
    lassign [rfmeas::harmonic $values 64 0] mean
    near $mean 0.3 1e-9 "DC"
}

test sine_phase_sign {
    set pi [expr {acos(-1.0)}]
    set values [lmap k [lsearch -all [lrepeat 64 x] x] {expr {sin(2.0 * $pi * $k / 64)}}]
    lassign [rfmeas::harmonic $values 64 1] amplitude phase
    near $amplitude 1.0 1e-9 amplitude
    near $phase [expr {-$pi / 2}] 1e-9 "phase of a sine"
}

test harmonic_window_not_whole_fails {
    fails {rfmeas::harmonic [lrange [wave 64 2 0.0 {1 1 0}] 0 100] 64 1} "*not a whole number of periods*"
    fails {rfmeas::harmonic {} 64 1} "*not a whole number of periods*"
    fails {rfmeas::harmonic [wave 8 1 0.0 {1 1 0}] 8 4} "*Nyquist*"
}

test cross_power_phase_and_sign {
    set voltage [wave 64 2 0.76 {2.0 1 0.0}]
    set current [wave 64 2 0.03 {0.1 1 -0.5}]
    near [rfmeas::cross_power $voltage $current 64] [expr {0.1 * cos(0.5)}] 1e-9 "in phase"
    set reversed [wave 64 2 0.03 {-0.1 1 0.0}]
    near [rfmeas::cross_power $voltage $reversed 64] -0.1 1e-9 "reversed current"
}

# ENVELOPE AND SETTLING

test envelope_per_period {
    set values [concat [wave 16 1 0.0 {1.0 1 0.2}] [wave 16 1 0.0 {0.5 1 0.0}] [wave 16 1 0.1 {2.0 1 1.0}]]
    set powers [rfmeas::envelope $values 16]
    same [llength $powers] 3 periods
    near [lindex $powers 0] 0.01 1e-12 "period 0"
    near [lindex $powers 1] 0.0025 1e-12 "period 1"
    near [lindex $powers 2] 0.04 1e-12 "period 2"
}

test settling_both_directions {
    set low [wave 16 3 0.0 {1.0 1 0.0}]
    set high [wave 16 3 0.0 [list [expr {pow(10.0, 0.2 / 20.0)}] 1 0.0]]
    near [rfmeas::settling [concat $low $high] 16 3] 0.2 1e-9 rising
    near [rfmeas::settling [concat $high $low] 16 3] 0.2 1e-9 falling
    near [rfmeas::settling [concat $high $high $low] 16 3] 0.2 1e-9 "last two windows"
    fails {rfmeas::settling [concat $low $high] 16 4} "*too few*"
}
