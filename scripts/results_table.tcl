#!/usr/bin/env tclsh
# usage: tclsh scripts/results_table.tcl NAME VALUES_CSV > table.md   (NAME is the configuration, as poppy_vband)

proc spec_rows {files} {
    set rows {}
    foreach file $files {
        set channel [open $file]
        set name ""
        foreach line [split [read $channel] \n] {
            set line [string trim $line]
            if {$line eq {[[spec]]}} {
                set name ""
                set inside 1
                continue
            }
            if {[string match {\[*} $line]} {
                set inside 0
                continue
            }
            if {![info exists inside] || !$inside} continue
            if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                set value [string trim $value {"}]
                if {$key eq "name"} {
                    set name $value
                    dict set rows $name {}
                } elseif {$name ne "" && $key in {min max stretch unit}} {
                    dict set rows $name $key $value
                }
            }
        }
        close $channel
    }
    return $rows
}

proc pending_rows {file name} {
    set open {}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp "^$name:spec:(\\w+)" $line -> row]} {
            lappend open $row
        }
    }
    close $channel
    return $open
}

lassign $argv name csv
if {$csv eq ""} {
    puts stderr "usage: tclsh scripts/results_table.tcl NAME VALUES_CSV"
    exit 2
}
set rows [spec_rows [list signoff/$name.limits.toml signoff/$name.toml]]
set open [pending_rows signoff/pending $name]

# VALUES
set channel [open $csv]
set lines [lrange [split [string trim [read $channel]] \n] 1 end]
close $channel
set places {tt slow_hot slow_cold fast_cold {fast_cold temp=85}}
foreach line $lines {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        puts stderr "error: $csv: unreadable line '$line'"
        exit 1
    }
    lassign $fields row where value unit netlist
    # off_current runs at 85 C at every corner, so its hot runs fill the corner columns
    if {[regexp {^(\w+) temp=85$} $where -> corner] && $corner ne "fast_cold"} {
        set where $corner
        set hot($row) 1
    }
    if {[string match "tt sample*" $where]} {
        set where tt
        # the worst sample stands for the mismatch run
        if {[info exists value_of($row,$where)] && $value_of($row,$where) >= $value} continue
    }
    set value_of($row,$where) [format %.5g $value]
    set netlist_of($row) $netlist
}

# TABLE
puts "| Row | Limit | [join $places { | }] | Netlist | Status |"
puts "|[string repeat {---|} [expr {[llength $places] + 4}]]"
dict for {row facts} $rows {
    set limit [expr {[dict exists $facts min] ? ">= [dict get $facts min]" : "<= [dict get $facts max]"}]
    if {[dict exists $facts unit]} {
        append limit " [dict get $facts unit]"
    }
    if {[info exists hot($row)]} {
        append limit ", at 85 C"
    }
    set cells {}
    foreach place $places {
        lappend cells [expr {[info exists value_of($row,$place)] ? $value_of($row,$place) : "-"}]
    }
    if {[dict exists $facts stretch]} {
        set status "stretch, printed only"
    } elseif {$row in $open} {
        set status "pending"
    } elseif {[info exists netlist_of($row)]} {
        set status "met"
    } else {
        set status "not run"
    }
    set netlist [expr {[info exists netlist_of($row)] ? $netlist_of($row) : "-"}]
    puts "| $row | $limit | [join $cells { | }] | $netlist | $status |"
}
