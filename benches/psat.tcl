lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

proc columns_like {names pattern} {
    return [lsearch -all -inline -regexp $names $pattern]
}

proc measure {arguments} {
    lassign [rfmeas::post_arguments $arguments psat.txt "tclsh benches/psat.tcl ?FILE? F0 W"] \
        file frequency periods
    set path [rfmeas::run_file $file]

    # LEVELS
    set staircase [rfmeas::staircase $path $frequency $periods]
    set samples [dict get $staircase samples]
    set levels [dict get $staircase levels]
    set level_windows [dict get $staircase windows]
    set ranges {}
    foreach level $levels {
        set windows [dict get $level_windows [lindex $level 0]]
        lappend ranges [list [lindex $windows 0 0] [lindex $windows 1 1]]
    }

    # COLUMNS
    set names [dict get $staircase names]
    set groups [columns_like $names {^vce_.+$}]
    set units [lsort -dictionary [columns_like $names {^vmid[0-9]+$}]]
    if {![llength $groups]} {
        error "$path has no vce_ column"
    }
    if {![llength $units]} {
        error "$path has no vmid column"
    }
    set columns [list time pav vout vpa ipa vdrv idrv vbias ibias vdrvc vtop itop isw vcasb \
        vbpre vbdrv vbsw vbcas ie_pre ie_drv ie_core icdrv vswb iswb vstack {*}$units {*}$groups]
    set table [rfmeas::table_read $path $columns $ranges]

    # PER LEVEL
    set pavs {}
    set pouts {}
    foreach group $groups {
        set vce_peak($group) -1e9
    }
    set settle 0.0
    set spur -1e9
    foreach level $levels {
        set pav [lindex $level 0]
        lassign [dict get $level_windows $pav] previous last
        lassign $previous previous_first previous_last
        lassign $last first last_row
        set vout [rfmeas::table_column $table vout $first $last_row]
        set pout [rfmeas::dbm [rfmeas::fundamental_power $vout $samples]]
        lappend pavs $pav
        lappend pouts $pout
        set pout_of($pav) $pout
        set window_of($pav) [list $first $last_row]

        set pdc 0.0
        foreach {voltage current} {vpa ipa vdrv idrv vbias ibias} {
            set pdc [expr {$pdc + [rfmeas::dc_power \
                [rfmeas::table_column $table $voltage $first $last_row] \
                [rfmeas::table_column $table $current $first $last_row]]}]
        }
        set pdc_of($pav) $pdc
        set pae_of($pav) [rfmeas::pae $pout $pav $pdc]

        set both [rfmeas::table_column $table vout $previous_first $last_row]
        set settle [expr {max($settle, [rfmeas::settling $both $samples $periods])}]
        set spur [expr {max($spur, [lindex [rfmeas::spur $both $samples] 0])}]

        foreach group $groups {
            set peak [rfmeas::extreme max [rfmeas::table_column $table $group $previous_first $last_row]]
            set vce_peak($group) [expr {max($vce_peak($group), $peak)}]
        }
    }

    # SATURATION
    set pairs {}
    foreach pav $pavs pout $pouts {
        lappend pairs $pav $pout
    }
    lassign [rfmeas::worst $pairs max] pav_sat psat
    set compression [rfmeas::compression_gain $pavs $pouts 1.0]
    set pae_pairs {}
    foreach pav $pavs {
        lappend pae_pairs $pav $pae_of($pav)
    }
    set pae_peak [lindex [rfmeas::worst $pae_pairs max] 1]
    set pav_low [tcl::mathfunc::min {*}$pavs]

    # PSAT LEVEL
    lassign $window_of($pav_sat) first last_row
    foreach name [list vdrvc icdrv vdrv isw vtop itop vpa ipa vcasb vbpre vbdrv vbsw vbcas vswb iswb vstack {*}$units] {
        set sat($name) [rfmeas::table_column $table $name $first $last_row]
    }
    lassign [rfmeas::harmonic $sat(vdrvc) $samples 1] drive_first
    lassign [rfmeas::harmonic $sat(vdrvc) $samples 3] drive_third
    if {$drive_first <= 0.0 || $drive_third <= 0.0} {
        error "vdrvc has no fundamental or no third harmonic at Psat"
    }
    set h3 [expr {20.0 * log10($drive_third / $drive_first)}]

    set edge [expr {100.0 * [rfmeas::mean [rfmeas::rise_times $sat(isw) $samples]]}]
    set vdrv_min [rfmeas::extreme min $sat(vdrvc)]

    # driver collector efficiency, fundamental out of the collectors over their DC from VDRV
    set driver_power [expr {-[rfmeas::cross_power $sat(vdrvc) $sat(icdrv) $samples]}]
    set driver_dc [rfmeas::dc_power $sat(vdrv) $sat(icdrv)]
    if {$driver_dc <= 0.0} {
        error "driver DC power $driver_dc W is not positive"
    }
    set driver_efficiency [expr {100.0 * $driver_power / $driver_dc}]

    set top_power [rfmeas::cross_power $sat(vtop) $sat(itop) $samples]
    set stage_power [rfmeas::dc_power $sat(vpa) $sat(ipa)]
    if {$stage_power <= 0.0 || $top_power <= 0.0} {
        error "stage DC power $stage_power W or power out of TOP $top_power W is not positive"
    }
    set stage_efficiency [expr {100.0 * $top_power / $stage_power}]
    set network_loss [expr {10.0 * log10($top_power / [rfmeas::watts $psat])}]

    # STAGE
    # power gain from the switch bases to TOP, the stack's low point above the emitters,
    # and the switch current's fundamental over its mean
    set base_power [rfmeas::cross_power $sat(vswb) $sat(iswb) $samples]
    if {$base_power <= 0.0} {
        error "power into the switch bases $base_power W is not positive"
    }
    set stage_gain [expr {10.0 * log10($top_power / $base_power)}]
    set stack_min [rfmeas::extreme min $sat(vstack)]
    set switch_mean [rfmeas::mean $sat(isw)]
    if {$switch_mean <= 0.0} {
        error "mean switch current $switch_mean A is not positive"
    }
    set switch_ratio [expr {[lindex [rfmeas::harmonic $sat(isw) $samples 1] 0] / $switch_mean}]

    set on_phase [rfmeas::above $sat(isw) [expr {0.5 * [rfmeas::extreme max $sat(isw)]}]]
    set headroom_pairs {}
    foreach unit $units {
        set margin [lmap base $sat(vcasb) middle $sat($unit) {expr {$base - $middle}}]
        lappend headroom_pairs $unit [rfmeas::extreme min $margin $on_phase]
    }
    set headroom [lindex [rfmeas::worst $headroom_pairs min] 1]

    # BIAS NODES
    lassign $window_of($pav_low) low_first low_last
    set shift 0.0
    foreach {node name} {vbpre pre vbdrv drv vbsw sw vbcas cas} {
        set low [rfmeas::mean [rfmeas::table_column $table $node $low_first $low_last]]
        set high [rfmeas::mean $sat($node)]
        lappend bias vb_${name}_low_v $low vb_${name}_sat_v $high
        set shift [expr {max($shift, abs($high - $low))}]
    }

    # IDLE CURRENTS
    # emitter current of each stage at the lowest drive, which stays in the stages' linear range
    set idle {}
    foreach {column name} {ie_pre pre ie_drv drv ie_core sw} {
        lappend idle idle_${name}_ma [expr {1e3 * [rfmeas::mean [rfmeas::table_column $table $column $low_first $low_last]]}]
    }

    # FIGURES
    set figures [list psat_dbm $psat gain_db [dict get $compression gain] \
        pae_peak_pct $pae_peak pae_sat_pct $pae_of($pav_sat) pdc_mw [expr {1e3 * $pdc_of($pav_sat)}]]
    set peaks {}
    foreach group $groups {
        lappend peaks $group $vce_peak($group)
    }
    lappend figures vce_peak_v [lindex [rfmeas::worst $peaks max] 1]
    foreach group $groups {
        lappend figures vce_peak_[string range $group 4 end]_v $vce_peak($group)
    }
    lappend figures settle_db $settle spur_dbc $spur h3_drv_db $h3 edge_pct $edge \
        vdrv_min_v $vdrv_min eff_drv_pct $driver_efficiency eff_stage_pct $stage_efficiency net_loss_db $network_loss \
        stage_gain_db $stage_gain stack_min_v $stack_min i1_idc $switch_ratio \
        cas_headroom_v $headroom {*}$bias vb_shift_mv [expr {1e3 * $shift}] {*}$idle \
        vpa_pin_v [rfmeas::mean $sat(vpa)]

    set lines [list "# AM-AM of $file" \
        [format "# %9s %9s %9s %9s %9s" pav_dbm pout_dbm gain_db pae_pct pdc_mw]]
    foreach pav [lsort -real $pavs] {
        lappend lines [format "# %9.3f %9.3f %9.3f %9.3f %9.3f" $pav $pout_of($pav) \
            [expr {$pout_of($pav) - $pav}] $pae_of($pav) [expr {1e3 * $pdc_of($pav)}]]
    }
    return [concat $lines [rfmeas::figure_lines $figures]]
}

rfmeas::post_main {measure $argv}
