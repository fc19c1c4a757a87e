# Macro benches at corners and netlist variants that CI leaves out, with their figures in one table.
# Usage: tclsh scripts/corner_runs.tcl PLAN ?JOBS?   (from the project root, after make netlists)
# PLAN is crossings, absmax or classf.

set root [pwd]
set plan [lindex $argv 0]
set jobs [expr {$argc > 1 ? [lindex $argv 1] : 4}]
set out build/$plan
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

source [file join [file dirname [info script]] textfile.tcl]

# PLANS
# corners: name, mos, hbt, cap, res, temperature, VPA, VDRV, VBIAS
# benches: name, deck, parameter overrides, post command (empty for none)
# variants: name, cell, lines to drop (regexp), lines to add
set fast_cold {fast_cold ff bcs bcs bcs -20 0.80 0.68 3.6}
switch -- $plan {
    crossings {
        set corners {
            slow_cold_vbias3  ss wcs wcs wcs -20 0.72 0.62 3.0
            fast_hot_low      ff bcs bcs bcs  85 0.72 0.62 3.0
            ff_passives_cold  ff bcs wcs wcs -20 0.80 0.68 3.6
            ff_passives_hot   ff bcs wcs wcs  85 0.80 0.68 3.6
            ss_passives_cold  ss wcs bcs bcs -20 0.80 0.68 3.6
            ss_passives_hot   ss wcs bcs bcs  85 0.80 0.68 3.6
        }
        set benches {
            drive     benches/absmax.sp    {pdrive=6} {}
            off       benches/off.sp       {}         {}
            stability benches/stability.sp {}         {}
        }
        set variants {designed {} {} {}}
    }
    absmax {
        set corners [concat $fast_cold {fast_hot ff bcs bcs bcs 85 0.80 0.68 3.6}]
        set benches {
            absmax_6  benches/absmax.sp {pdrive=6}  {}
            absmax_8  benches/absmax.sp {pdrive=8}  {}
            absmax_10 benches/absmax.sp {pdrive=10} {}
        }
        set variants {designed {} {} {}}
    }
    classf {
        set corners {tt tt typ typ typ 27 0.76 0.65 3.3}
        set benches {psat benches/psat.sp {} {tclsh benches/psat.tcl psat.txt 60e9 60}}
        set variants {
            designed  {}          {}            {}
            no_trap   pa_driver   {^XLTRAP |^XCTRAP } {}
            short_3f0 pa_driver   {}            {XLSHORT COL SHORT ind_q15 l=3p rdc=0 srf=600g
XCSHORT SHORT VSS VSS cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6}
        }
    }
    default {
        error "plan '$plan' is not crossings, absmax or classf"
    }
}

# OSDI models, as the kit's .spiceinit loads them
set init [list "set num_threads=1" "set ng_nomodcheck" "set numdgt=10"]
foreach osdi [lsort [glob -nocomplain $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
    lappend init "osdi $osdi"
}

# NETLIST VARIANTS
# pa_core is drawn, so its extraction without the shorted dummies stands in for its schematic, as in signoff
proc variant_cells {dir cell drop add} {
    global root
    set drawn build/extracted/pa_core_active.spice
    if {![file exists $drawn]} {
        error "$drawn is missing: run make extracted first"
    }
    set lines {}
    foreach netlist [lsort [concat [lsearch -all -inline -not [glob build/xschem/*.spice] */pa_core.spice] $drawn]] {
        if {$netlist eq $drawn || [file rootname [file tail $netlist]] ne $cell} {
            lappend lines ".include $root/$netlist"
            continue
        }
        set kept {}
        set dropped 0
        foreach line [split [read_file $netlist] \n] {
            if {$drop ne "" && [regexp $drop $line]} {
                incr dropped
                continue
            }
            if {[string match -nocase ".ends*" $line] && $add ne ""} {
                lappend kept {*}[split $add \n]
            }
            lappend kept $line
        }
        if {$drop ne "" && !$dropped} {
            error "variant drops nothing from $netlist with '$drop'"
        }
        write_file $dir/$cell.spice [join $kept \n]
        lappend lines ".include $root/$dir/$cell.spice"
    }
    return $lines
}

# DECKS
set pending {}
foreach {corner mos hbt cap res temp vpa vdrv vbias} $corners {
    foreach {variant cell drop add} $variants {
        foreach {bench deck overrides post} $benches {
            set name $corner
            if {[llength $variants] > 4} {
                append name /$variant
            }
            set dir $out/$name/$bench
            file mkdir $dir
            write_file $dir/.spiceinit "[join $init \n]\n"
            set header [list "* $bench at $name" \
                ".lib $models/cornerMOSlv.lib mos_$mos" ".lib $models/cornerMOShv.lib mos_$mos" \
                ".lib $models/cornerHBT.lib hbt_$hbt" ".lib $models/cornerCAP.lib cap_$cap" \
                ".lib $models/cornerRES.lib res_$res" ".lib $models/cornerDIO.lib dio_tt" \
                ".option seed=1 reltol=1e-4 method=gear" ".temp $temp" \
                ".param vdd=$vpa vdrv=$vdrv vbias=$vbias" ".include $root/spice/ind_q15.spice" \
                {*}[variant_cells $dir $cell $drop $add]]
            set body [lrange [split [read_file $deck] \n] 1 end]
            set body [string map [list ".include spice/" ".include $root/spice/" ".include benches/" ".include $root/benches/"] [join $body \n]]
            foreach override $overrides {
                lassign [split $override =] parameter value
                set body [regsub "(\\.param\[^\n\]* $parameter=)\\S+" $body "\\1$value"]
            }
            write_file $dir/run.sp "[join $header \n]\n$body"
            lappend pending [list $name $bench $dir $post]
        }
    }
}

# RUNS
set commands {}
foreach job $pending {
    lassign $job name bench dir post
    set command "cd $dir && ngspice -b run.sp > run.log 2>&1"
    if {$post ne ""} {
        append command " && cd $root && SIGNOFF_DIR=$dir $post >> $dir/run.log 2>&1"
    }
    lappend commands $command
}
run_commands $commands $jobs

# FIGURES
set lines {}
foreach job $pending {
    lassign $job name bench dir post
    set figures [log_figures [read_file $dir/run.log]]
    if {![dict size $figures]} {
        lappend lines "$name $bench failed: see $dir/run.log"
        continue
    }
    set text {}
    dict for {figure value} $figures {
        lappend text "$figure=$value"
    }
    lappend lines "$name $bench: [join $text {, }]"
}
write_file $out/figures.txt "[join $lines \n]\n"
puts [join $lines \n]
