package require pamodel

# LAW

test law_known_points {
    set law {gain_db 10.0 expansion_db 0.0 sat_dbm 10.0 knee 1.0}
    # 10 mW of small-signal output against 10 mW of saturation: 10/(1 + 1) = 5 mW
    near [pamodel::pout_dbm $law 0.0] 6.989700 1e-6 "Pout at 0 dBm, knee 1"
    near [pamodel::pout_dbm $law -30.0] -20.004341 1e-6 "Pout at -30 dBm"
    near [pamodel::drive_state $law 0.0] 0.5 1e-12 "drive state"
    dict set law knee 2.0
    # 10/sqrt(1 + 1) = 7.071 mW
    near [pamodel::pout_dbm $law 0.0] 8.494850 1e-6 "Pout at 0 dBm, knee 2"
}

test law_expansion_sign {
    # r = 1, so y = 10 * 10^(+-0.15) mW, then y/(1 + y/10)
    set law {gain_db 10.0 expansion_db 3.0 sat_dbm 10.0 knee 1.0}
    near [pamodel::pout_dbm $law 0.0] 7.675259 1e-6 "Pout with 3 dB of expansion"
    dict set law expansion_db -3.0
    near [pamodel::pout_dbm $law 0.0] 6.175259 1e-6 "Pout with 3 dB of droop"
}

# FIT

test fit_law_recovers_a_known_law {
    set known {gain_db 14.5 expansion_db -4.0 sat_dbm 9.35 knee 1.6}
    set points {}
    foreach pav {-20 -8 -2 2 8} {
        lappend points $pav [pamodel::pout_dbm $known $pav]
    }
    set law [pamodel::fit_law $points]
    foreach name {gain_db sat_dbm} {
        near [dict get $law $name] [dict get $known $name] 0.01 $name
    }
    near [pamodel::pout_dbm $law 6.0] [pamodel::pout_dbm $known 6.0] 0.01 "Pout at +6 dBm"
}

test fit_law_order_of_points {
    set known {gain_db 6.2 expansion_db -6.0 sat_dbm 6.45 knee 1.8}
    set points {}
    foreach pav {8 2 -2 -8 -20} {
        lappend points $pav [pamodel::pout_dbm $known $pav]
    }
    near [pamodel::pout_dbm [pamodel::fit_law $points] 6.0] [pamodel::pout_dbm $known 6.0] 0.01 "Pout at +6 dBm"
}

test fit_law_bad_input {
    fails {pamodel::fit_law {-20 -5 -8 3 -2 7 2 8.7}} "*at least five points*"
    fails {pamodel::fit_law {-20 -5 -8 3 -2 7 2 8.7 8}} "*at least five points*"
    fails {pamodel::fit_law {-20 -5 -8 3 -2 nan 2 8.7 8 9.2}} "*not numeric*"
}

test fit_current_known_answer {
    set points {}
    foreach u {0.05 0.2 0.5 0.8 0.95} {
        lappend points $u [expr {20.0 + 40.0 * pow($u, 0.8)}]
    }
    lassign [pamodel::fit_current 20.0 $points] rise power
    near $rise 40.0 1e-6 rise
    near $power 0.8 1e-9 power
    set reversed {}
    foreach {u current} $points {
        set reversed [linsert $reversed 0 $u $current]
    }
    lassign [pamodel::fit_current 20.0 $reversed] rise power
    near $rise 40.0 1e-6 "rise, points reversed"
    near $power 0.8 1e-9 "power, points reversed"
}

test fit_current_falling_current {
    set points {}
    foreach u {0.1 0.4 0.9} {
        lappend points $u [expr {5.0 - 2.0 * pow($u, 1.5)}]
    }
    lassign [pamodel::fit_current 5.0 $points] rise power
    near $rise -2.0 1e-6 "rise of a falling current"
    near $power 1.5 1e-9 power
}

test fit_current_bad_input {
    fails {pamodel::fit_current 20.0 {0.5 40}} "*at least two points*"
    fails {pamodel::fit_current 20.0 {0.5 40 0.0 20}} "*not a positive drive state*"
    fails {pamodel::fit_current 20.0 {0.5 40 0.7 x}} "*not a positive drive state*"
}

# PARAMETER FILE

proc model_parameters {} {
    return {corner tt vpa_v 0.76 vdrv_v 0.65 vbias_v 3.3 gain_db 14.5 expansion_db -4 sat_dbm 9.35 knee 1.6
        ipa_idle_ma 18.2 ipa_rise_ma 46 ipa_power 0.84 idrv_idle_ma 23.5 idrv_rise_ma 28 idrv_power 1.5
        ibias_idle_ma 0.98 ibias_rise_ma 0.67 ibias_power 1.5 ipa_off_ma 2.8e-08 idrv_off_ma 6.7e-07
        ibias_off_ma 3.3e-06 wake_ns 10.2}
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test params_round_trip {
    set path [file join $::root build tests pamodel round_trip.txt]
    file mkdir [file dirname $path]
    pamodel::write_params $path [model_parameters]
    set back [pamodel::read_params $path]
    dict for {name value} [model_parameters] {
        if {$name eq "corner"} {
            same [dict get $back $name] $value $name
        } else {
            near [dict get $back $name] $value [expr {1e-5 * abs($value)}] $name
        }
    }
}

test params_bad_files {
    set folder [file join $::root build tests pamodel]
    file mkdir $folder
    fails {pamodel::read_params [file join $folder none.txt]} "*can't read*"
    set good [pamodel::write_params [file join $folder good.txt] [model_parameters]]
    set channel [open [file join $folder good.txt]]
    set text [read $channel]
    close $channel
    write_text [file join $folder garbled.txt] [string map {"knee 1.6" "knee 1,6"} $text]
    fails {pamodel::read_params [file join $folder garbled.txt]} "*knee is '1,6'*"
    write_text [file join $folder nan.txt] [string map {"knee 1.6" "knee NaN"} $text]
    fails {pamodel::read_params [file join $folder nan.txt]} "*not a finite number*"
    write_text [file join $folder missing.txt] [string map {"wake_ns 10.2" ""} $text]
    fails {pamodel::read_params [file join $folder missing.txt]} "*no wake_ns*"
    write_text [file join $folder unknown.txt] "$text\nheat_ns 5\n"
    fails {pamodel::read_params [file join $folder unknown.txt]} "*unknown name heat_ns*"
    write_text [file join $folder twice.txt] "$text\nknee 1.7\n"
    fails {pamodel::read_params [file join $folder twice.txt]} "*knee given twice*"
    fails {pamodel::write_params [file join $folder short.txt] [dict remove [model_parameters] knee]} "*no knee*"
}
