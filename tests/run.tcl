set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require rfmeas

set cases [file join $root tests cases]
set passed 0
set failures {}

# CHECKS

proc test {name body} {
    global passed failures
    if {[catch {apply [list {} $body]} message]} {
        lappend failures $name $message
        puts "FAIL $name: $message"
    } else {
        incr passed
    }
}

proc near {actual expected tolerance {what value}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc same {actual expected {what value}} {
    if {$actual ne $expected} {
        error "$what is '$actual', expected '$expected'"
    }
}

# The script must raise an error whose message matches the pattern
proc fails {script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: $script"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# WAVEFORMS

# Samples of a sum of cosines {amplitude harmonic phase} plus an offset over whole periods
proc wave {samples periods offset args} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set k 0} {$k < $samples * $periods} {incr k} {
        set value $offset
        foreach tone $args {
            lassign $tone amplitude harmonic phase
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $harmonic * $k / $samples + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# POST SCRIPTS

# Runs a post script in the cases folder, returns exit code, figures and every line
proc post {script args} {
    global root cases
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
    set code [catch {exec [info nameofexecutable] [file join $root benches $script] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures [split $output \n]]
}

proc post_fails {script args} {
    lassign [post $script {*}$args] code figures lines
    if {!$code} {
        error "$script exited 0"
    }
    if {[dict size $figures]} {
        error "$script printed figures before failing: [dict keys $figures]"
    }
    if {![string match "error: *" [lindex $lines end]]} {
        error "$script did not end with an error line: [lindex $lines end]"
    }
    return [lindex $lines end]
}

# A post that must fail with a message matching the pattern
proc post_fails_with {pattern script args} {
    set line [post_fails $script {*}$args]
    if {![string match $pattern $line]} {
        error "unexpected message: $line"
    }
}

# RUN

foreach folder {rfmeas tools pamodel model} {
    lappend test_files {*}[glob -directory [file join $root tests $folder] *.tcl]
}
foreach file [lsort $test_files] {
    source $file
}

set listed {}
set misses_file [file join $root tests misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            dict set listed [lindex [split $line] 0] [string trim [join [lrange [split $line] 1 end]]]
        }
    }
    close $channel
}

set unlisted 0
foreach {name message} $failures {
    if {[dict exists $listed $name]} {
        puts "known miss $name: [dict get $listed $name]"
    } else {
        incr unlisted
    }
}
dict for {name reason} $listed {
    if {$name ni [dict keys $failures]} {
        puts "note: $name is listed in tests/misses but passed or does not exist"
    }
}

puts "$passed passed, [expr {[llength $failures] / 2}] failed"
exit [expr {$unlisted ? 1 : 0}]
