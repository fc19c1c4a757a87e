lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

proc measure {arguments} {
    lassign [rfmeas::post_arguments $arguments stage.txt "tclsh benches/stage_pull.tcl ?FILE? F0 W"] \
        file frequency periods
    set path [rfmeas::run_file $file]

    # LEVELS
    set table [rfmeas::table_read $path {time pav vswb iswb vtop itop vstack ipa vpav isw
        vce_sw1 vce_sw2 vce_sw3 vce_sw4 vce_cas1 vce_cas2 vce_cas3 vce_cas4}]
    set samples [rfmeas::samples_per_period [dict get $table step] $frequency]
    set levels [rfmeas::levels [rfmeas::table_column $table pav] $samples]
    if {[llength $levels] < 2} {
        error "$path holds [llength $levels] drive level, a staircase needs two or more"
    }

    # PER LEVEL
    # the last window of each level
    set lines [list "# stage of $file" \
        [format "# %7s %8s %8s %7s %7s %7s %7s %7s %7s %7s %7s" \
            pav_dbm ptop_dbm pin_mw gain_db eff_pct pdc_mw stack_v i1_idc vce_sw vce_cas ztop_ohm]]
    set rows {}
    foreach level $levels {
        lassign $level pav first last
        if {[catch {rfmeas::windows $first $last [expr {$periods * $samples}] 1} windows]} {
            error "level [format %g $pav] dBm of $path is too short for a window of $periods periods"
        }
        lassign [lindex $windows 0] first last
        foreach name {vswb iswb vtop itop vstack ipa vpav isw} {
            set $name [rfmeas::table_column $table $name $first $last]
        }
        set top [rfmeas::cross_power $vtop $itop $samples]
        set base [rfmeas::cross_power $vswb $iswb $samples]
        set pdc [rfmeas::dc_power $vpav $ipa]
        if {$top <= 0.0 || $pdc <= 0.0} {
            error "level [format %g $pav] dBm: power at TOP $top W or DC $pdc W is not positive"
        }
        set mean [rfmeas::mean $isw]
        if {$mean <= 0.0} {
            error "level [format %g $pav] dBm: mean switch current $mean A is not positive"
        }

        # load at TOP from the fundamentals, with the current out of the core
        lassign [rfmeas::harmonic $vtop $samples 1] voltage voltage_phase
        lassign [rfmeas::harmonic $itop $samples 1] current current_phase
        set magnitude [expr {$voltage / $current}]
        set angle [expr {$voltage_phase - $current_phase}]

        set peaks {}
        foreach kind {sw cas} {
            set pairs {}
            foreach unit {1 2 3 4} {
                lappend pairs $unit [rfmeas::extreme max [rfmeas::table_column $table vce_${kind}$unit $first $last]]
            }
            lappend peaks [lindex [rfmeas::worst $pairs max] 1]
        }
        # a load can make the bases give power back, which leaves the stage with no gain figure
        set gain [expr {$base > 0.0 ? 10.0 * log10($top / $base) : "nan"}]
        set row [dict create pav $pav ptop [rfmeas::dbm $top] pin [expr {1e3 * $base}] \
            gain $gain eff [expr {100.0 * $top / $pdc}] pdc [expr {1e3 * $pdc}] \
            stack [rfmeas::extreme min $vstack] ratio [expr {[lindex [rfmeas::harmonic $isw $samples 1] 0] / $mean}] \
            vce_sw [lindex $peaks 0] vce_cas [lindex $peaks 1] \
            zre [expr {$magnitude * cos($angle)}] zim [expr {$magnitude * sin($angle)}]]
        lappend rows $row
        dict with row {
            lappend lines [format "# %7.2f %8.3f %8.3f %7s %7.2f %7.2f %7.3f %7.3f %7.3f %7.3f %7.2f%+.2fj" \
                $pav $ptop $pin [expr {$gain eq "nan" ? "-" : [format %.3f $gain]}] $eff $pdc $stack $ratio $vce_sw $vce_cas $zre $zim]
        }
    }

    # FIGURES
    # Psat at TOP over all levels, the rest at the level of the best efficiency, Vce over all levels
    set saturated [lindex $rows 0]
    set best [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row ptop] > [dict get $saturated ptop]} {
            set saturated $row
        }
        if {[dict get $row eff] > [dict get $best eff]} {
            set best $row
        }
    }
    set figures [list ptop_sat_dbm [dict get $saturated ptop]]
    foreach {figure key} {ptop_dbm ptop eff_top_pct eff pin_mw pin pdc_mw pdc stack_min_v stack i1_idc ratio \
            ztop_re_ohm zre ztop_im_ohm zim} {
        lappend figures $figure [dict get $best $key]
    }
    if {[dict get $best gain] ne "nan"} {
        lappend figures stage_gain_db [dict get $best gain]
    }
    set peak_vce_sw 0.0
    set peak_vce_cas 0.0
    foreach row $rows {
        set peak_vce_sw [expr {max($peak_vce_sw, [dict get $row vce_sw])}]
        set peak_vce_cas [expr {max($peak_vce_cas, [dict get $row vce_cas])}]
    }
    lappend figures vce_sw_v $peak_vce_sw vce_cas_v $peak_vce_cas
    return [concat $lines [rfmeas::figure_lines $figures]]
}

rfmeas::post_main {measure $argv}
