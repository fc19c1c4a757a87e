# Load-pull of the stage and the single switch beside the stack, on benches/stage_pull.sp.
# Usage: tclsh scripts/stage_records.tcl loadpull|single ?JOBS?   (from the project root, after make netlists
# extracted and the bias block benches of the corners it uses)

set root [pwd]
set plan [lindex $argv 0]
set jobs [expr {$argc > 1 ? [lindex $argv 1] : 4}]
set out build/$plan
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

source [file join [file dirname [info script]] textfile.tcl]

# PLANS
# corners: name, mos, hbt, cap, res, temperature, VPA
# cores: name and netlist source (drawn, stack or single)
# loads: resistance and reactance at TOP; the load branch leaves out the collector bus's reactance
set corner_table {
    tt        tt typ typ typ  27 0.76
    slow_hot  ss wcs wcs wcs  85 0.72
    fast_cold ff bcs bcs bcs -20 0.80
}
switch -- $plan {
    loadpull {
        set corners {slow_hot fast_cold}
        set cores {drawn}
        set loads {}
        foreach resistance {2 3 4 5.5} {
            foreach reactance {3 4.5 6} {
                lappend loads $resistance $reactance
            }
        }
    }
    single {
        set corners {tt fast_cold}
        set cores {stack single}
        set loads {}
        foreach resistance {1.5 2.5 4} {
            foreach reactance {3 4.5 6} {
                lappend loads $resistance $reactance
            }
        }
    }
    default {
        error "plan '$plan' is not loadpull or single"
    }
}

# BIAS LEVELS
# VB_SW and VB_CAS of pa_bias at the corner, from its block bench
proc bias_levels {corner} {
    set log build/blocks/bias_$corner.log
    if {![file exists $log]} {
        error "$log is missing: run make block-bias_$corner first"
    }
    set levels {}
    foreach line [split [read_file $log] \n] {
        if {[regexp {^vb_(sw|cas)_v = (\S+)$} $line -> node value]} {
            dict set levels $node $value
        }
    }
    foreach node {sw cas} {
        if {![dict exists $levels $node]} {
            error "$log holds no vb_${node}_v"
        }
    }
    return $levels
}

# BUSES
# the base and collector bus and the emitter return of the top level, renamed to the bench's nodes
proc buses {} {
    global bus_reactance
    set found {}
    foreach line [split [read_file spice/poppy_vband.spice] \n] {
        if {[regexp {^xlbb swb_bus swb (ind_q15 .*)$} $line -> rest]} {
            lappend found "xlbb swb_bus swb_in $rest"
        } elseif {[regexp {^xlcb top top_bus (ind_q15 .*)$} $line -> rest]} {
            if {![regexp {l=([0-9.]+)p} $rest -> inductance]} {
                error "collector bus '$line' has no inductance in pH"
            }
            set bus_reactance [expr {2.0 * acos(-1.0) * 60e9 * $inductance * 1e-12}]
            lappend found "xlcb top_in top_bus $rest"
        } elseif {[regexp {^xlcee core_vee (\S+) (ind_q15 .*)$} $line -> return rest]} {
            lappend found "xlcee vee [string map {GND 0} $return] $rest"
        } elseif {[regexp {^rlcee (\S+) GND (\S+)$} $line -> return value]} {
            lappend found "rlcee $return 0 $value"
        }
    }
    if {[llength $found] != 4} {
        error "spice/poppy_vband.spice does not hold the core buses xlbb, xlcb, xlcee and rlcee"
    }
    return $found
}

# CORES
# The stack and the single switch are the schematic with the drawn core's wiring capacitance.
# The single switch keeps the six switch instances of each unit and takes their collectors to TOP.
proc wiring {single} {
    set drawn build/extracted/pa_core_active.spice
    if {![file exists $drawn]} {
        error "$drawn is missing: run make extracted first"
    }
    set known {top swb vee vss casb cb1 cb2 cb3 cb4 mid1 mid2 mid3 mid4}
    set lines {}
    foreach line [split [read_file $drawn] \n] {
        if {![regexp -nocase {^(Cw\d+) (\S+) (\S+) (\S+)$} $line -> name first second value]} {
            continue
        }
        set nodes {}
        foreach node [list $first $second] {
            set node [string tolower $node]
            if {$single && [string match mid* $node]} {
                set node top
            }
            lappend nodes $node
        }
        if {[lindex $nodes 0] ni $known || [lindex $nodes 1] ni $known || [lindex $nodes 0] eq [lindex $nodes 1]} {
            continue
        }
        if {$single && ([string match cb* [lindex $nodes 0]] || [string match cb* [lindex $nodes 1]]
                || "casb" in $nodes)} {
            continue
        }
        lappend lines "$name [join $nodes] $value"
    }
    if {![llength $lines]} {
        error "$drawn holds no wiring capacitance"
    }
    return $lines
}

proc core_netlist {core dir} {
    global root
    if {$core eq "drawn"} {
        return ".include $root/build/extracted/pa_core_active.spice"
    }
    set lines {}
    set switches 0
    foreach line [split [read_file build/xschem/pa_core.spice] \n] {
        if {$core eq "single"} {
            if {[regexp {^X(QC|RB|CBASE|RFEED)} $line]} {
                continue
            }
            if {[regexp {^XQS} $line]} {
                set line [regsub {^(XQS\S+) MID\d } $line {\1 TOP }]
                incr switches
            }
        }
        if {[string match -nocase .ends* $line]} {
            lappend lines {*}[wiring [expr {$core eq "single"}]]
            if {$core eq "single"} {
                lappend lines "RCASREF CASREF VSS 1k"
                foreach unit {1 2 3 4} {
                    lappend lines "VMID$unit MID$unit TOP 0"
                }
            }
        }
        lappend lines $line
    }
    if {$core eq "single" && $switches != 24} {
        error "build/xschem/pa_core.spice holds $switches switch instances, not 24"
    }
    write_file $dir/pa_core.spice "[join $lines \n]\n"
    return ".include $dir/pa_core.spice"
}

# DECKS
set init [list "set num_threads=1" "set ng_nomodcheck"]
foreach osdi [lsort [glob -nocomplain $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
    lappend init "osdi $osdi"
}
set body [lrange [split [read_file benches/stage_pull.sp] \n] 1 end]
set pending {}
foreach corner $corners {
    set index [lsearch -exact $corner_table $corner]
    lassign [lrange $corner_table $index [expr {$index + 6}]] name mos hbt cap res temp vpa
    set bias [bias_levels $corner]
    foreach core $cores {
        foreach {resistance reactance} $loads {
            set case ${corner}/${core}/r${resistance}_x$reactance
            set dir $root/$out/$case
            file mkdir $dir
            write_file $dir/.spiceinit "[join $init \n]\n"
            set bus_lines [buses]
            set header [list "* stage_pull at $case" \
                ".lib $models/cornerMOSlv.lib mos_$mos" ".lib $models/cornerMOShv.lib mos_$mos" \
                ".lib $models/cornerHBT.lib hbt_$hbt" ".lib $models/cornerCAP.lib cap_$cap" \
                ".lib $models/cornerRES.lib res_$res" ".option reltol=1e-4 method=gear" ".temp $temp" \
                ".include $root/spice/ind_q15.spice" [core_netlist $core $dir] {*}$bus_lines]
            set text [join $body \n]
            foreach {parameter value} [list vdd $vpa vsw [dict get $bias sw] vcas [dict get $bias cas] \
                    rl $resistance xl [format %.3f [expr {$reactance - $bus_reactance}]]] {
                set text [regsub "(\\.param\[^\n\]* $parameter=)\\S+" $text "\\1$value"]
            }
            write_file $dir/run.sp "[join $header \n]\n$text"
            lappend pending [list $corner $core $resistance $reactance $dir]
        }
    }
}

# RUNS
set commands {}
foreach job $pending {
    set dir [lindex $job end]
    lappend commands "cd $dir && ngspice -b run.sp > run.log 2>&1 && SIGNOFF_DIR=$dir tclsh $root/benches/stage_pull.tcl stage.txt 60e9 60 > post.log 2>&1"
}
run_commands $commands $jobs

# TABLE
set columns {ztop_re_ohm ztop_im_ohm ptop_sat_dbm ptop_dbm eff_top_pct stage_gain_db stack_min_v i1_idc vce_sw_v vce_cas_v}
set lines [list "| Corner | Core | Aimed R, X at TOP (ohm) | Load at TOP (ohm) | Psat at TOP (dBm) | P at TOP (dBm) | Efficiency at TOP (%) | Stage gain (dB) | Stack low (V) | I1/IDC | Vce switch (V) | Vce cascode (V) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|"]
set failed 0
foreach job $pending {
    lassign $job corner core resistance reactance dir
    set figures [log_figures [expr {[file exists $dir/post.log] ? [read_file $dir/post.log] : ""}]]
    if {[dict exists $figures pin_mw] && ![dict exists $figures stage_gain_db]} {
        dict set figures stage_gain_db none
    }
    set missing [lmap column $columns {expr {[dict exists $figures $column] ? [continue] : $column}}]
    if {[llength $missing]} {
        lappend lines "| $corner | $core | $resistance, $reactance | failed: see $dir/run.log and post.log |"
        incr failed
        continue
    }
    dict with figures {
        # bases that give power back leave no gain
        set gain [expr {$stage_gain_db eq "none" ? "bases give power back" : [format %.2f $stage_gain_db]}]
        lappend lines [format "| %s | %s | %s, %s | %.2f %+.2fj | %.2f | %.2f | %.1f | %s | %.3f | %.2f | %.3f | %.3f |" \
            $corner $core $resistance $reactance $ztop_re_ohm $ztop_im_ohm $ptop_sat_dbm $ptop_dbm $eff_top_pct \
            $gain $stack_min_v $i1_idc $vce_sw_v $vce_cas_v]
    }
}
write_file $out/table.md "[join $lines \n]\n"
puts [join $lines \n]
if {$failed} {
    puts "$failed of [llength $pending] runs failed"
    exit 1
}
