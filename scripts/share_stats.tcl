# 90th percentile and worst of the share bench's dev_pct over the mismatch samples of one signoff sim run.
# Usage: tclsh scripts/share_stats.tcl OUT   (OUT is the --out folder of the run)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/share_stats.tcl OUT"
    exit 2
}
set logs [lsort -dictionary [glob -nocomplain -directory [lindex $argv 0] -types f spec/share/*/run.log]]
if {![llength $logs]} {
    puts stderr "no share run.log under [lindex $argv 0]/spec/share"
    exit 1
}

set values {}
foreach log $logs {
    set f [open $log]
    set text [read $f]
    close $f
    set found [regexp -all -inline -line {^dev_pct = (\S+)$} $text]
    if {[llength $found] != 2} {
        puts stderr "$log holds [expr {[llength $found] / 2}] dev_pct lines, one was expected"
        exit 1
    }
    lappend values [lindex $found 1]
}

puts "samples = [llength $values]"
puts "dev_pct_p90 = [format %.3f [rfmeas::percentile $values 90]]"
puts "dev_pct_worst = [format %.3f [rfmeas::percentile $values 100]]"
puts "dev_pct_median = [format %.3f [rfmeas::percentile $values 50]]"
