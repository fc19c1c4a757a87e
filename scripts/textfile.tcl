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
