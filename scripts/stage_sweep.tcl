# Sweep of the cascode base divider k, the cascode reference and the feed coil on the stage testbench.
# Usage: tclsh scripts/stage_sweep.tcl ?JOBS?   (from the project root, after make netlists and build/blocks/.spiceinit)

set root [pwd]
set jobs [expr {$argc > 0 ? [lindex $argv 0] : 3}]
set out build/stage_sweep
file mkdir $out

source [file join [file dirname [info script]] textfile.tcl]

# CASES
# name, C_top count (7 um), C_base count (12 um), cascode reference (V), feed coil (pH), switch bias (V),
# load shunt MIM side (um), load series coil (pH)
set cases {}
foreach {ntop nbase} {1 4  1 1  2 2  2 1  4 2  4 1} {
    foreach lfeed {13 16 20} {
        lappend cases [list t${ntop}b${nbase}_l${lfeed} $ntop $nbase 1.40 $lfeed 0.80 8 44]
    }
}
foreach vcas {1.30 1.50 1.60} {
    foreach {ntop nbase} {1 4  2 2} {
        lappend cases [list c${vcas}_t${ntop}b${nbase} $ntop $nbase $vcas 16 0.75 8 44]
    }
}
foreach {vcas vsw} {1.20 0.75  1.10 0.75  1.30 0.72  1.20 0.72} {
    lappend cases [list d${vcas}_b${vsw} 1 4 $vcas 16 $vsw 8 44]
}
foreach {cmatch lmatch} {8 44  7 44  7 30  6 44} {
    foreach vsw {0.80 0.75} {
        lappend cases [list m${cmatch}_${lmatch}_b$vsw 1 4 1.40 16 $vsw $cmatch $lmatch]
    }
}
if {[info exists env(STAGE_CASES)]} {
    set cases [lsearch -all -inline -regexp $cases $env(STAGE_CASES)]
}

# NETLIST VARIANTS
proc core_variant {ntop nbase} {
    set lines {}
    foreach line [split [read_file build/xschem/pa_core.spice] \n] {
        if {[regexp {^XCBASE(\d+) } $line -> index] && $index > $nbase} {
            continue
        }
        lappend lines $line
        if {[regexp {^XCTOP } $line]} {
            for {set copy 2} {$copy <= $ntop} {incr copy} {
                lappend lines [regsub {^XCTOP } $line "XCTOP$copy "]
            }
        }
    }
    return [join $lines \n]
}

proc match_variant {lfeed cmatch lmatch} {
    set text [read_file build/xschem/pa_match_out.spice]
    set text [regsub {(XLFEED VPA IN ind_q15 l=)[0-9.]+p} $text "\\1${lfeed}p"]
    set text [regsub {(XCMATCH RFOUT VSS VSS cap_rfcmim w=)\S+ l=\S+} $text "\\1${cmatch}e-6 l=${cmatch}e-6"]
    return [regsub {(XLMATCH N2 RFOUT ind_q15 l=)[0-9.]+p} $text "\\1${lmatch}p"]
}

# RUNS
set bench [read_file benches/blocks/stage_tt.sp]
set pending {}
foreach case $cases {
    lassign $case name ntop nbase vcas lfeed vsw cmatch lmatch
    set dir $out/$name
    file mkdir $dir
    file copy -force build/blocks/.spiceinit $dir/.spiceinit
    write_file $dir/pa_core.spice [core_variant $ntop $nbase]
    write_file $dir/pa_match_out.spice [match_variant $lfeed $cmatch $lmatch]
    set deck $bench
    set deck [string map [list \
        ../../build/xschem/pa_core.spice $root/$dir/pa_core.spice \
        ../../build/xschem/pa_match_out.spice $root/$dir/pa_match_out.spice \
        ../../ $root/] $deck]
    set deck [regsub {\.param pav_dbm=9 vsw=[0-9.]+ vcas=[0-9.]+} $deck ".param pav_dbm=9 vsw=$vsw vcas=$vcas"]
    write_file $dir/stage.sp $deck
    lappend pending $name
}

set running {}
set done {}
proc finished {name channel} {
    global running done
    if {[eof $channel]} {
        catch {close $channel}
        set index [lsearch $running $name]
        set running [lreplace $running $index $index]
        lappend done $name
    } else {
        read $channel
    }
}

while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] < $jobs} {
        set pending [lassign $pending name]
        set channel [open "|sh -c {cd $out/$name && ngspice -b stage.sp > stage.log 2>&1}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $name $channel]
        lappend running $name
    }
    vwait done
}

# TABLE
set columns {pout_dbm pdc_mw eff_top_pct eff_pct net_loss_db k_base ctop_ff ipk_finger_ma vtop_pk_v vtop_min_v vce_cas_pk_v vce_sw_pk_v vcasb_v pbase_mw settle_db}
set table "| case | C_top | C_base | VCAS (V) | LFEED (pH) | VB_SW (V) | CMATCH (um) | LMATCH (pH) | [join $columns { | }] |\n"
append table "|[string repeat ---| [expr {[llength $columns] + 8}]]\n"
foreach case $cases {
    lassign $case name ntop nbase vcas lfeed vsw cmatch lmatch
    set values {}
    set log [read_file $out/$name/stage.log]
    foreach column $columns {
        if {[regexp -line "^$column = (\\S+)\$" $log -> value]} {
            lappend values [format %.3g $value]
        } else {
            lappend values failed
        }
    }
    append table "| $name | $ntop x 7 um | $nbase x 12 um | $vcas | $lfeed | $vsw | $cmatch | $lmatch | [join $values { | }] |\n"
}
write_file $out/table.md $table
puts $table
