# Usage: tclsh scripts/model_records.tcl amam|bursts ?PARAMS?   (from the project root)
# PARAMS holds one CORNER/params.txt per corner, build/signoff/poppy_vband/spec/model by default.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require rfmeas
source [file join $root scripts textfile.tcl]

set mode [lindex $argv 0]
if {$argc < 1 || $argc > 2 || $mode ni {amam bursts}} {
    puts stderr "usage: tclsh scripts/model_records.tcl amam|bursts ?PARAMS?"
    exit 2
}
set params_root [expr {$argc > 1 ? [lindex $argv 1] : "build/signoff/poppy_vband/spec/model"}]
set out build/model

set corners {}
foreach folder [lsort [glob -nocomplain -types d -directory $params_root *]] {
    if {[file exists [file join $folder params.txt]]} {
        lappend corners [file tail $folder]
    }
}
if {![llength $corners]} {
    puts stderr "no CORNER/params.txt under $params_root: run the model bench first, or name a folder that has them"
    exit 1
}

# The supplies of the fit, for the DC power
proc supplies {path} {
    set values {}
    foreach line [split [read_file $path] \n] {
        regsub {#.*} $line "" line
        if {[llength $line] == 2 && [lindex $line 0] in {vpa_v vdrv_v vbias_v}} {
            dict set values [lindex $line 0] [lindex $line 1]
        }
    }
    if {[dict size $values] != 3} {
        error "$path lacks one of vpa_v, vdrv_v, vbias_v"
    }
    return $values
}

proc simulate {image args} {
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        error "model run failed: $output"
    }
    return [split $output \n]
}

# SIMULATOR
file mkdir $out
set image [file join $out model_run.vvp]
exec iverilog -g2012 -o $image [file join $root rtl poppy_vband_model.sv] [file join $root benches model_run.sv]

# AM-AM
proc amam {corner params image out} {
    set levels {}
    for {set step 0} {$step <= 112} {incr step} {
        lappend levels [format %.2f [expr {-20.0 + 0.25 * $step}]]
    }
    set supply [supplies $params]
    set rows {}
    foreach line [simulate $image +params=$params +levels=[join $levels ,]] {
        if {[regexp {^level (\S+) pout_dbm (\S+) ipa_ma (\S+) idrv_ma (\S+) ibias_ma (\S+)$} $line -> \
                pav pout ipa idrv ibias]} {
            set pdc_mw [expr {$ipa * [dict get $supply vpa_v] + $idrv * [dict get $supply vdrv_v] \
                + $ibias * [dict get $supply vbias_v]}]
            set pae [rfmeas::pae $pout $pav [expr {1e-3 * $pdc_mw}]]
            lappend rows [list $pav $pout [expr {$pout - $pav}] $pae $pdc_mw]
        }
    }
    if {[llength $rows] != [llength $levels]} {
        error "$corner: [llength $rows] of [llength $levels] levels came back"
    }

    set text "pav_dbm pout_dbm gain_db pae_pct pdc_mw\n"
    foreach row $rows {
        append text [format "%.2f %.4f %.4f %.4f %.4f" {*}$row] \n
    }
    write_file [file join $out amam_$corner.txt] $text

    # Psat at +6 dBm, then the gain where Pout first reaches Psat - 1 dB, interpolated
    set psat [lindex [lsearch -inline -exact -real -index 0 $rows 6.0] 1]
    set pae_peak [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 3}]]
    set previous {}
    set gain_1db {}
    foreach row $rows {
        lassign $row pav pout gain
        if {$pout >= $psat - 1.0} {
            if {$previous eq {}} {
                set gain_1db $gain
            } else {
                lassign $previous pav0 pout0 gain0
                set fraction [expr {($psat - 1.0 - $pout0) / ($pout - $pout0)}]
                set gain_1db [expr {$gain0 + $fraction * ($gain - $gain0)}]
            }
            break
        }
        set previous $row
    }
    puts [format "%-10s psat_dbm %.3f  gain_db %.3f (1 dB below Psat)  pae_peak_pct %.2f  -> %s" \
        $corner $psat $gain_1db $pae_peak [file join $out amam_$corner.txt]]
}

# EN BURSTS
# 200 bursts of 100 ns on and 900 ns off at +6 dBm
proc bursts {corner params image out} {
    set lines [simulate $image +params=$params +levels=6 +bursts=200 +on_ns=100 +off_ns=900]
    set line [lsearch -inline $lines "bursts *"]
    if {$line eq ""} {
        error "$corner: no bursts line from the model"
    }
    set text ""
    foreach {name value} $line {
        append text "$name $value\n"
    }
    write_file [file join $out bursts_$corner.txt] $text
    puts [format "%-10s %s" $corner $line]
}

foreach corner $corners {
    $mode $corner [file join $params_root $corner params.txt] $image $out
}
