#!/usr/bin/env tclsh

lassign $argv png
if {$png eq ""} {
    set png doc/block_diagram.png
}

# SIGNAL CHAIN
# name, caption, left and right edge
set chain {
    pa_match_in   "input match"                  6 17
    pa_predriver  "class A"                     20 31
    pa_driver     "Class-F driver"              34 45
    pa_interstage "step-down,\nbase feed"       48 59
    pa_core       "cascode Class-E,\n2x2 on a plane" 62 76
    pa_match_out  "feed coil,\nhigh-pass"      78 91
}
set bottom 28
set top 42
set commands {}
set index 0
foreach {name caption left right} $chain {
    incr index
    lappend commands "set object $index rectangle from $left,$bottom to $right,$top fc rgb \"#eef3fa\" fs solid border lc rgb \"black\" lw 1.5"
    set middle [expr {($left + $right) / 2.0}]
    lappend commands "set label \"$name\" at $middle,[expr {$top - 3}] center font \",10\""
    lappend commands "set label \"[string map {\n \\n} $caption]\" at $middle,[expr {$bottom + 7}] center font \",9\""
    set edge($name) [list $left $right $middle]
}
set signal [expr {($bottom + $top) / 2.0}]
set previous -5
foreach {name caption left right} $chain {
    lappend commands "set arrow from $previous,$signal to $left,$signal head size 1,20 lw 1.5"
    set previous $right
}
lappend commands "set arrow from $previous,$signal to 99,$signal head size 1,20 lw 1.5"
lappend commands "set label \"RFIN\" at -5,[expr {$signal + 2}] left font \",10\""
lappend commands "set label \"RFOUT\" at 99,[expr {$signal + 2}] right font \",10\""

# SUPPLIES
set rail 52
foreach {supply cells} {VDRV {pa_predriver pa_driver} VPA {pa_match_out}} {
    set xs {}
    foreach cell $cells {
        set x [lindex $edge($cell) 2]
        lappend xs $x
        lappend commands "set arrow from $x,$rail to $x,$top head size 1,20 lw 1.2 lc rgb \"#b03030\""
    }
    set left [expr {[lindex $xs 0] - 3}]
    set right [expr {[lindex $xs end] + 3}]
    lappend commands "set arrow from $left,$rail to $right,$rail nohead lw 1.2 lc rgb \"#b03030\""
    lappend commands "set label \"$supply\" at $left,[expr {$rail + 2.5}] left tc rgb \"#b03030\" font \",10\""
}

# BIAS
incr index
lappend commands "set object $index rectangle from 20,6 to 76,16 fc rgb \"#f4f4f4\" fs solid border lc rgb \"black\" lw 1.5"
lappend commands "set label \"pa_bias\" at 48,12.5 center font \",10\""
lappend commands "set label \"npn13G2 mirrors of IREF, followers, EN switches\" at 48,9 center font \",9\""
foreach {cell node} {pa_predriver vb_pre pa_driver vb_drv pa_interstage vb_sw pa_core vb_cas} {
    set x [lindex $edge($cell) 2]
    lappend commands "set arrow from $x,16 to $x,$bottom head size 1,20 lw 1.2 lc rgb \"#2060a0\""
    lappend commands "set label \"$node\" at [expr {$x + 0.8}],21 left tc rgb \"#2060a0\" font \",9\""
}
foreach {pin height} {IREF 13.5 EN 8.5} {
    lappend commands "set arrow from 11,$height to 20,$height head size 1,20 lw 1.2"
    lappend commands "set label \"$pin\" at 10,$height right font \",10\""
}
lappend commands "set arrow from 85,11 to 76,11 head size 1,20 lw 1.2 lc rgb \"#b03030\""
lappend commands "set label \"VBIAS\" at 86,11 left tc rgb \"#b03030\" font \",10\""

set script [string map [list @PNG@ $png @COMMANDS@ [join $commands \n]] {
set terminal pngcairo size 900,480 font ",10" noenhanced
set output "@PNG@"
set title "poppy_vband block diagram"
unset border
unset tics
unset key
set xrange [-6:100]
set yrange [0:60]
set lmargin 1
set rmargin 1
set bmargin 1
@COMMANDS@
plot NaN
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "error: gnuplot: $message"
    exit 1
}
puts "wrote $png"
