# 90th percentile and worst of the share bench's dev_pct over the mismatch samples of one signoff sim run.
# Usage: tclsh scripts/share_stats.tcl OUT   (OUT is the --out folder of the run)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/share_stats.tcl OUT"
    exit 2
}
set runs [lsort -dictionary [glob -nocomplain -directory [file join [lindex $argv 0] spec share] -types d *]]
if {![llength $runs]} {
    puts stderr "no share runs under [lindex $argv 0]/spec/share"
    exit 1
}

# the post script prints dev_pct into post.log; a run that stopped has none
set values {}
set failed {}
foreach run $runs {
    set log [file join $run post.log]
    set found {}
    if {[file exists $log]} {
        set f [open $log]
        set found [regexp -all -inline -line {^dev_pct = (\S+)$} [read $f]]
        close $f
    }
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        lappend failed [file tail $run]
        continue
    }
    lappend values [lindex $found 1]
}
if {![llength $values]} {
    puts stderr "no share run printed dev_pct"
    exit 1
}

puts "samples = [llength $values]"
puts "dev_pct_p90 = [format %.3f [rfmeas::percentile $values 90]]"
puts "dev_pct_worst = [format %.3f [rfmeas::percentile $values 100]]"
puts "dev_pct_median = [format %.3f [rfmeas::percentile $values 50]]"
puts "failed = [llength $failed]"
if {[llength $failed]} {
    puts stderr "runs without dev_pct: [join $failed {, }]"
    exit 1
}
