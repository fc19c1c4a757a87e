# SHORTED DUMMIES

proc drop_dummies {input} {
    global root cases
    set output [file join [file dirname $cases] .. build tests [file rootname [file tail $input]].out.spice]
    file mkdir [file dirname $output]
    file delete $output
    set code [catch {exec [info nameofexecutable] [file join $root scripts drop_dummies.tcl] \
        [file join $cases $input] $output 2>@1} message]
    return [list $code $output $message]
}

proc dropped_lines {input} {
    lassign [drop_dummies $input] code output message
    same $code 0 "exit code"
    set channel [open $output]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

test drop_dummies_keeps_all_but_shorted {
    set lines [dropped_lines extracted_small.spice]
    same [llength [lsearch -all -regexp $lines {^X[13] }]] 0 "shorted dummies left"
    same [llength [lsearch -all -regexp $lines {^X[045] |^XQS1_1 |^C0 |^\.subckt|^\.ends}]] 7 "kept lines"
    same [lsearch -inline -regexp $lines {^X4 }] "X4 TOP VSS VSS VSS npn13g2 nx=8" "dummy with its collector on TOP"
}

test drop_dummies_names_units {
    set lines [dropped_lines extracted_small.spice]
    same [lsearch -inline -regexp $lines {^XQS1_1 }] "XQS1_1 MID1 SWB VEE VSS npn13g2 nx=6" "switch of unit 1"
    same [llength [lsearch -all -regexp $lines {^X2 }]] 0 "switch left under its extracted name"
}

test drop_dummies_without_dummy_fails {
    lassign [drop_dummies extracted_nodummy.spice] code output message
    same $code 1 "exit code"
    if {![string match "*no npn13g2 with every terminal on VSS*" $message]} {
        error "unexpected message: $message"
    }
}

test drop_dummies_garbled_fails {
    lassign [drop_dummies extracted_garbled.spice] code output message
    same $code 1 "exit code"
    if {![string match "*unparsed line*" $message]} {
        error "unexpected message: $message"
    }
    lassign [drop_dummies no_such_file.spice] code output message
    same $code 1 "exit code for a missing file"
}
