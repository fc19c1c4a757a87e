# Macro benches at the crossings of process, passives, supply and temperature that the locked corners leave out.
# Usage: tclsh scripts/crossings.tcl ?JOBS? ?BENCH ...?   (from the project root, after make netlists)

set root [pwd]
set jobs [expr {$argc > 0 ? [lindex $argv 0] : 4}]
set wanted [lrange $argv 1 end]
set out build/crossings
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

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

# CROSSINGS
# name, mos, hbt, cap, res, temperature, VPA, VDRV, VBIAS
set crossings {
    slow_cold_vbias3  ss wcs wcs wcs -20 0.72 0.62 3.0
    fast_hot_low      ff bcs bcs bcs  85 0.72 0.62 3.0
    ff_passives_cold  ff bcs wcs wcs -20 0.80 0.68 3.6
    ff_passives_hot   ff bcs wcs wcs  85 0.80 0.68 3.6
    ss_passives_cold  ss wcs bcs bcs -20 0.80 0.68 3.6
    ss_passives_hot   ss wcs bcs bcs  85 0.80 0.68 3.6
}

# BENCHES
# name, deck, post command (empty for none)
set benches {
    psat      benches/psat.sp      {tclsh benches/psat.tcl psat.txt 60e9 60}
    off       benches/off.sp       {}
    stability benches/stability.sp {}
}
if {[llength $wanted]} {
    set chosen {}
    foreach {name deck post} $benches {
        if {$name in $wanted} {
            lappend chosen $name $deck $post
        }
    }
    set benches $chosen
}

# OSDI models, as the kit's .spiceinit loads them
set init [list "set num_threads=1" "set ng_nomodcheck" "set numdgt=10"]
foreach osdi [lsort [glob -nocomplain $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
    lappend init "osdi $osdi"
}

set cells {}
foreach netlist [lsort [glob build/xschem/*.spice]] {
    lappend cells ".include $root/$netlist"
}

# DECKS
set pending {}
foreach {crossing mos hbt cap res temp vpa vdrv vbias} $crossings {
    foreach {bench deck post} $benches {
        set dir $out/$crossing/$bench
        file mkdir $dir
        write_file $dir/.spiceinit "[join $init \n]\n"
        set header [list "* $bench at $crossing" \
            ".lib $models/cornerMOSlv.lib mos_$mos" ".lib $models/cornerMOShv.lib mos_$mos" \
            ".lib $models/cornerHBT.lib hbt_$hbt" ".lib $models/cornerCAP.lib cap_$cap" \
            ".lib $models/cornerRES.lib res_$res" ".lib $models/cornerDIO.lib dio_tt" \
            ".option seed=1 reltol=1e-4 method=gear" ".temp $temp" \
            ".param vdd=$vpa vdrv=$vdrv vbias=$vbias" ".include $root/spice/ind_q15.spice" {*}$cells]
        set body [lrange [split [read_file $deck] \n] 1 end]
        set body [string map [list ".include spice/" ".include $root/spice/" ".include benches/" ".include $root/benches/"] [join $body \n]]
        write_file $dir/run.sp "[join $header \n]\n$body"
        lappend pending [list $crossing $bench $dir $post]
    }
}

# RUNS
set running 0
proc finished {channel} {
    global running
    if {[eof $channel]} {
        catch {close $channel}
        incr running -1
    } else {
        read $channel
    }
}

foreach job $pending {
    lassign $job crossing bench dir post
    while {$running >= $jobs} {
        vwait running
    }
    set command "cd $dir && ngspice -b run.sp > run.log 2>&1"
    if {$post ne ""} {
        append command " && cd $root && SIGNOFF_DIR=$dir $post >> $dir/run.log 2>&1"
    }
    set channel [open "|sh -c {$command}" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finished $channel]
    incr running
}
while {$running > 0} {
    vwait running
}

# FIGURES
set lines {}
foreach job $pending {
    lassign $job crossing bench dir post
    set figures {}
    foreach line [split [read_file $dir/run.log] \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {![dict size $figures]} {
        lappend lines "$crossing $bench failed: see $dir/run.log"
        continue
    }
    set text {}
    dict for {name value} $figures {
        lappend text "$name=$value"
    }
    lappend lines "$crossing $bench: [join $text {, }]"
}
write_file $out/figures.txt "[join $lines \n]\n"
puts [join $lines \n]
