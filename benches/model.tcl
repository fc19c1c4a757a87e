#!/usr/bin/env tclsh
# Model bench: block runs give the parameters, the fit writes them, the model runs in Icarus,
# and a whole-macro run at a drive that the fit does not use is compared with it.

set root [pwd]
lappend auto_path [file join $root tcl]
package require pamodel

proc fail {message} {
    puts "error: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDRV SIGNOFF_VBIAS} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the model bench runs under signoff"
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# RUNS

# A deck in the run folder: the corner's header and cells, a few parameters, then the bench body
proc deck {name {lines {}}} {
    global dir root env
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel "* model bench, $name run at $env(SIGNOFF_CORNER)"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".include [file join $root benches model $name.sp]"
    puts $channel ".end"
    close $channel
    return $path
}

# ngspice in the run folder; a non-zero exit, an error line or a failed measure stops the bench
proc simulate {name} {
    global dir
    set log [file join $dir $name.log]
    set code [catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$code} {
        fail "ngspice $name run failed ($message), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|failed|timestep too small|singular matrix} $line]} {
            fail "ngspice $name run: '$line', see $log"
        }
    }
    return [split $text \n]
}

proc number {value what} {
    if {![pamodel::Finite $value]} {
        fail "$what is '$value', not a number"
    }
    return $value
}

# Lines "KEY pav pout P early P ipa I idrv I ibias I" of a run, as lists of the six numbers
proc drive_levels {lines key} {
    set levels {}
    foreach line $lines {
        if {[regexp "^$key (\\S+) pout (\\S+) early (\\S+) ipa (\\S+) idrv (\\S+) ibias (\\S+)\$" $line -> pav pout early ipa idrv ibias]} {
            set level {}
            foreach value [list $pav $pout $early $ipa $idrv $ibias] {
                lappend level [number $value "$key line '$line'"]
            }
            lappend levels $level
        }
    }
    return $levels
}

# BIAS RUN
# levels and draws of the four bias outputs, idle and disabled currents, wake-up

deck bias
set bias {}
foreach line [simulate bias] {
    if {[regexp {^bias_(pre|drv|sw|cas) (\S+) (\S+)$} $line -> output level draw]} {
        dict set bias $output [list [number $level "bias $output level"] [number $draw "bias $output draw"]]
    } elseif {[regexp {^(\w+_(off|idle)_ma|wake_ns) (\S+)$} $line -> name - value]} {
        dict set bias $name [number $value $name]
    }
}
foreach name {pre drv sw cas ipa_off_ma idrv_off_ma ibias_off_ma ipa_idle_ma idrv_idle_ma ibias_idle_ma wake_ns} {
    if {![dict exists $bias $name]} {
        fail "the bias run printed no $name"
    }
}

# CHAIN RUN
# The bias outputs move less than 5 mV between idle and Psat in the whole macro (psat bench, every
# corner), so each stand-in holds its idle level and draw behind a few ohms.

set stand_in_ohms 5.0
set stand_ins {}
set idle_draw 0.0
foreach output {pre drv sw cas} {
    lassign [dict get $bias $output] level draw
    lappend stand_ins [format ".param vth_%s=%.6g rth_%s=%.6g" $output [expr {$level + $stand_in_ohms * $draw}] \
        $output $stand_in_ohms]
    set idle_draw [expr {$idle_draw + 1e3 * $draw}]
}
deck chain $stand_ins
set levels [drive_levels [simulate chain] level]
if {[llength $levels] != 5} {
    fail "the chain run printed [llength $levels] levels, expected 5"
}

# FIT

set points {}
set fit_settle 0.0
foreach level $levels {
    lassign $level pav pout early
    lappend points $pav $pout
    set fit_settle [expr {max($fit_settle, abs($pout - $early))}]
}
set law [pamodel::fit_law $points]

set parameters [dict create corner $corner vpa_v $env(SIGNOFF_VDD) vdrv_v $env(SIGNOFF_VDRV) vbias_v $env(SIGNOFF_VBIAS)]
set parameters [dict merge $parameters $law]
foreach supply {ipa idrv ibias} column {3 4 5} {
    set idle [dict get $bias ${supply}_idle_ma]
    set currents {}
    foreach level $levels {
        set current [lindex $level $column]
        # VBIAS passes the followers' extra draw under drive on top of its own idle current
        if {$supply eq "ibias"} {
            set current [expr {$idle + $current - $idle_draw}]
        }
        lappend currents [pamodel::drive_state $law [lindex $level 0]] $current
    }
    lassign [pamodel::fit_current $idle $currents] rise power
    dict set parameters ${supply}_idle_ma $idle
    dict set parameters ${supply}_rise_ma $rise
    dict set parameters ${supply}_power $power
    dict set parameters ${supply}_off_ma [dict get $bias ${supply}_off_ma]
}
dict set parameters wake_ns [dict get $bias wake_ns]
set params [file join $dir params.txt]
pamodel::write_params $params $parameters

# WHOLE RUN

deck whole [list ".include [file join $root spice poppy_vband.spice]"]
set whole [lindex [drive_levels [simulate whole] whole] 0]
if {$whole eq {}} {
    fail "the whole run printed no level"
}
lassign $whole whole_pav whole_pout whole_early whole_ipa whole_idrv whole_ibias
foreach {pav pout} $points {
    if {abs($pav - $whole_pav) < 0.01} {
        fail "the whole run's drive $whole_pav dBm is one of the fitted levels"
    }
}

# MODEL IN ICARUS

set fitted [join [dict keys $points] ,]
set build [file join $dir model_run.vvp]
if {[catch {exec iverilog -g2012 -o $build [file join $root rtl poppy_vband_model.sv] \
        [file join $root benches model_run.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $build +params=$params +levels=$fitted,$whole_pav 2>@1} output]} {
    fail "vvp: $output"
}
set model {}
foreach line [split $output \n] {
    if {[regexp {^level (\S+) pout_dbm (\S+) ipa_ma (\S+) idrv_ma (\S+) ibias_ma (\S+)$} $line -> pav pout ipa idrv ibias]} {
        set values {}
        foreach value [list $pout $ipa $idrv $ibias] {
            lappend values [number $value "model line '$line'"]
        }
        dict set model [format %.2f [number $pav "model line '$line'"]] $values
    }
}
set fit_error 0.0
foreach {pav pout} $points {
    set key [format %.2f $pav]
    if {![dict exists $model $key]} {
        fail "the model printed no level $pav"
    }
    set fit_error [expr {max($fit_error, abs([lindex [dict get $model $key] 0] - $pout))}]
}
set key [format %.2f $whole_pav]
if {![dict exists $model $key]} {
    fail "the model printed no level $whole_pav"
}
lassign [dict get $model $key] model_pout model_ipa model_idrv model_ibias

# FIGURES

set vpa $env(SIGNOFF_VDD)
set vdrv $env(SIGNOFF_VDRV)
set vbias $env(SIGNOFF_VBIAS)
set pdc_model [expr {$vpa * $model_ipa + $vdrv * $model_idrv + $vbias * $model_ibias}]
set pdc_whole [expr {$vpa * $whole_ipa + $vdrv * $whole_idrv + $vbias * $whole_ibias}]
foreach {name value} [list \
        psat_model_dbm $model_pout \
        psat_transistor_dbm $whole_pout \
        psat_error_db [expr {abs($model_pout - $whole_pout)}] \
        psat_settle_db [expr {abs($whole_pout - $whole_early)}] \
        fit_error_db $fit_error \
        fit_settle_db $fit_settle \
        gain_ss_db [dict get $law gain_db] \
        expansion_db [dict get $law expansion_db] \
        sat_dbm [dict get $law sat_dbm] \
        knee [dict get $law knee] \
        wake_ns [dict get $bias wake_ns] \
        pdc_model_mw $pdc_model \
        pdc_transistor_mw $pdc_whole] {
    puts [format "%s = %.4f" $name $value]
}
