proc read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Shell commands, at most jobs of them at once; returns when the last has ended
proc run_commands {commands jobs} {
    set ::running_commands 0
    foreach command $commands {
        while {$::running_commands >= $jobs} {
            vwait ::running_commands
        }
        set channel [open "|sh -c {$command}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list command_output $channel]
        incr ::running_commands
    }
    while {$::running_commands > 0} {
        vwait ::running_commands
    }
}

proc command_output {channel} {
    if {[eof $channel]} {
        catch {close $channel}
        incr ::running_commands -1
    } else {
        read $channel
    }
}

# Lines "name = value" of a run's log as a dict
proc log_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# Rows {pav pout gain pae pdc} of the last AM-AM table that the psat post script printed
proc am_am {log} {
    set rows {}
    set reading 0
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[string match "# AM-AM*" $line]} {
            set rows {}
            set reading 1
            continue
        }
        if {!$reading || ![string match "#*" $line]} continue
        set fields [string range $line 1 end]
        if {[llength $fields] == 5 && [string is double -strict [lindex $fields 0]]} {
            lappend rows $fields
        }
    }
    close $channel
    if {[llength $rows] < 2} {
        error "$log holds no AM-AM table"
    }
    return $rows
}
