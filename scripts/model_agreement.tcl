# Usage: tclsh scripts/model_agreement.tcl ?SPEC?   (from the project root, after make model-amam)
# Compares the model's AM-AM (build/model/amam_CORNER.txt) with the psat bench's table of a whole
# run (SPEC/psat/CORNER/post.log) at every level that the psat bench ran.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts textfile.tcl]
set spec [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/poppy_vband/spec"}]

proc model_table {path} {
    set rows {}
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 0]]} {
            error "$path: line '$line' is not five numbers"
        }
        dict set rows [format %.2f [lindex $line 0]] $line
    }
    return $rows
}

set corners {}
foreach path [lsort [glob -nocomplain build/model/amam_*.txt]] {
    lappend corners [string range [file rootname [file tail $path]] 5 end]
}
if {![llength $corners]} {
    puts stderr "no build/model/amam_CORNER.txt: run make model-amam first"
    exit 1
}
puts [format "%-10s %7s %12s %12s %12s %12s" corner levels "worst dB" "at dBm" "Psat model" "Psat psat"]
foreach corner $corners {
    set model [model_table build/model/amam_$corner.txt]
    set worst 0.0
    set worst_pav {}
    set count 0
    foreach row [am_am [file join $spec psat $corner post.log]] {
        lassign $row pav pout
        set key [format %.2f $pav]
        if {![dict exists $model $key]} {
            error "the model table of $corner has no level $pav dBm"
        }
        set error [expr {[lindex [dict get $model $key] 1] - $pout}]
        if {abs($error) >= abs($worst)} {
            set worst $error
            set worst_pav $pav
        }
        set psat_bench $pout
        set psat_model [lindex [dict get $model $key] 1]
        incr count
    }
    puts [format "%-10s %7d %+12.3f %12.2f %12.3f %12.3f" $corner $count $worst $worst_pav $psat_model $psat_bench]
}
