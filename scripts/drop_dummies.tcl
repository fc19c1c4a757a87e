proc fail {message} {
    puts stderr "drop_dummies: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/drop_dummies.tcl EXTRACTED.spice OUT.spice"
}
lassign $argv input output
set ground VSS

# READ
# Binary translation keeps every kept line exactly as Magic wrote it.
if {[catch {open $input r} channel]} { fail "cannot read $input" }
fconfigure $channel -translation binary
set text [read $channel]
close $channel
if {$text eq ""} { fail "$input is empty" }

# UNIT NAMES
# The benches probe the units by their schematic names (XQSu_k switches, XQCu_k cascodes), so an
# active device on a unit's MIDu net takes that name in the order the extraction lists it.
array set count {}
proc unit_name {line nodes} {
    global count
    lassign $nodes collector base emitter
    if {[regexp -nocase {^mid(\d+)$} $collector -> unit] && [string equal -nocase $base SWB]} {
        set kind QS
    } elseif {[regexp -nocase {^mid(\d+)$} $emitter -> unit] && [string equal -nocase $collector TOP]} {
        set kind QC
    } else {
        return $line
    }
    set index [incr count($kind$unit)]
    return [regsub {^\S+} $line "X${kind}${unit}_$index"]
}

# FILTER
# A shorted dummy is an npn13g2 whose four terminals are all on VSS.
set kept {}
set dropped 0
set number 0
foreach line [split $text \n] {
    incr number
    set body [string trimright $line \r]
    set words [regexp -all -inline {\S+} $body]
    set first [string tolower [string index [lindex $words 0] 0]]
    if {$body eq "" || $first eq "*"} {
        lappend kept $line
        continue
    }
    switch -regexp -- [string tolower [lindex $words 0]] {
        {^\.subckt$} - {^\.ends$} {}
        {^[cr]} {
            if {[llength $words] != 4} { fail "$input:$number: unparsed line: $body" }
        }
        {^x} {
            set params [lsearch -all -inline -regexp $words =]
            set position [expr {[llength $words] - [llength $params] - 1}]
            if {$position < 2 || [llength [lsearch -all -inline -regexp [lrange $words $position end] =]] != [llength $params]} {
                fail "$input:$number: unparsed line: $body"
            }
            set model [string tolower [lindex $words $position]]
            set nodes [lrange $words 1 [expr {$position - 1}]]
            if {$model eq "npn13g2"} {
                if {[llength $nodes] != 4} { fail "$input:$number: npn13g2 without four terminals: $body" }
                if {[lsort -unique $nodes] eq [list $ground]} {
                    incr dropped
                    continue
                }
                set line [unit_name $line $nodes]
            }
        }
        default { fail "$input:$number: unparsed line: $body" }
    }
    lappend kept $line
}
if {$dropped == 0} { fail "no npn13g2 with every terminal on $ground in $input" }

# WRITE
set channel [open $output w]
fconfigure $channel -translation binary
puts -nonewline $channel [join $kept \n]
close $channel
puts "drop_dummies: $dropped shorted npn13g2 dropped, [expr {[llength $kept] - 1}] lines kept in $output, [array size count] units named"
