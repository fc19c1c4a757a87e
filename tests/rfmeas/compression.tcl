# GAIN AT PSAT - 1 DB

# Compression curve whose Psat - 1 dB drive is 0.1 dB above the 0 dBm level
set above_pavs {-10 -8 -6 -4 -2 0 2 4 6}
set above_pouts {1.0 3.0 5.0 7.0 9.0 10.95 11.95 12.0 11.9}

# and 0.1 dB below it
set below_pavs {-10 -8 -6 -4 -2 0 2 4 6}
set below_pouts [list 1.0 3.0 5.0 7.0 9.0 [expr {9.0 + 2.0 / 0.95}] 11.8 12.0 11.95]

test gain_point_above_grid_level {
    set result [rfmeas::compression_gain $::above_pavs $::above_pouts]
    near [dict get $result pav] 0.1 1e-9 "drive at Psat - 1 dB"
    near [dict get $result gain] 10.9 1e-9 gain
    near [dict get $result psat] 12.0 1e-12 Psat
}

test gain_point_above_grid_level_descending {
    set result [rfmeas::compression_gain [lreverse $::above_pavs] [lreverse $::above_pouts]]
    near [dict get $result gain] 10.9 1e-9 gain
}

test gain_point_below_grid_level {
    set result [rfmeas::compression_gain $::below_pavs $::below_pouts]
    near [dict get $result pav] -0.1 1e-9 "drive at Psat - 1 dB"
    near [dict get $result gain] 11.1 1e-9 gain
}

test gain_point_below_grid_level_descending {
    set result [rfmeas::compression_gain [lreverse $::below_pavs] [lreverse $::below_pouts]]
    near [dict get $result gain] 11.1 1e-9 gain
}

test gain_past_at_first_level_fails {
    fails {rfmeas::compression_gain {-10 -8 -6 -4} {11.2 11.8 12.0 11.9}} "*lowest level*already past*"
    fails {rfmeas::compression_gain {-4 -6 -8 -10} {11.9 12.0 11.8 11.2}} "*lowest level*already past*"
}

test gain_needs_two_distinct_levels {
    fails {rfmeas::compression_gain {0} {10}} "*two or more*"
    fails {rfmeas::compression_gain {0 0 2} {5 6 7}} "*share*"
}

# LEVELS

test levels_split_staircase {
    set pav [concat [lrepeat 40 -10] {-9 -8} [lrepeat 32 -6] [lrepeat 50 6]]
    set levels [rfmeas::levels $pav 16]
    same [llength $levels] 3 levels
    same [lindex $levels 0] {-10 0 39} "first level"
    same [lindex $levels 1] {-6 42 73} "second level"
    same [lindex $levels 2] {6 74 123} "third level"
}

test levels_ignore_interpolation_jitter {
    set pav [concat [lrepeat 20 -6.0] {-5.9999999999} [lrepeat 20 -6.0] {-6.0000000001} [lrepeat 30 -6.0] {-4.5} [lrepeat 40 -3.0]]
    set levels [rfmeas::levels $pav 16]
    same [llength $levels] 2 levels
    same [lindex $levels 0] {-6.0 0 71} "jittered level"
    same [lindex $levels 1] {-3.0 73 112} "next level"
}

test windows_of_a_level {
    same [rfmeas::windows 100 299 64 2] {{172 235} {236 299}} windows
    fails {rfmeas::windows 100 200 64 2} "*fewer than 2 windows*"
}

# STAIRCASE

# A time and pav table at 16 samples a period of 60 GHz, in a file of its own
proc staircase_file {pav} {
    set channel [file tempfile path staircase.txt]
    puts $channel " time pav"
    set step [expr {1.0 / (16 * 60e9)}]
    set row 0
    foreach value $pav {
        puts $channel [format " %.12e %.6f" [expr {$row * $step}] $value]
        incr row
    }
    close $channel
    return $path
}

test staircase_levels_and_windows {
    set path [staircase_file [concat [lrepeat 80 -10] {-8 -6} [lrepeat 70 -4]]]
    set staircase [rfmeas::staircase $path 60e9 2]
    file delete $path
    same [dict get $staircase samples] 16 samples
    same [llength [dict get $staircase levels]] 2 levels
    same [lrange [lindex [dict get $staircase levels] 1] 1 2] {82 151} "second level"
    same [dict get $staircase windows -10.000000] {{16 47} {48 79}} "first level's windows"
    same [dict get $staircase windows -4.000000] {{88 119} {120 151}} "second level's windows"
}

test staircase_broken_fails {
    foreach {pav pattern} [list \
        [lrepeat 100 -10] "*1 drive level*" \
        [concat [lrepeat 70 -10] [lrepeat 70 -4] [lrepeat 70 -10]] "*two levels at -10 dBm*" \
        [concat [lrepeat 70 -10] [lrepeat 40 -4]] "*level -4 dBm*too short*"] {
        set path [staircase_file $pav]
        set code [catch {rfmeas::staircase $path 60e9 2} message]
        file delete $path
        if {!$code || ![string match $pattern $message]} {
            error "expected '$pattern', got '$message'"
        }
    }
    fails {rfmeas::staircase [file join $::cases no_such_table.txt] 60e9 2} "no such file*"
}
