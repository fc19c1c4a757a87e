# PSAT

test psat_post_small_staircase {
    lassign [post psat.tcl psat_small.txt 60e9 2] code figures lines
    same $code 0 "exit code"
    set pdc [expr {0.76 * 0.04 + 0.01 * 0.004 / 2 + 0.65 * 0.03 + 3.3 * 0.0005}]
    set stage [expr {0.76 * 0.04 + 0.01 * 0.004 / 2}]
    set top [expr {0.5 * 1.2 * 0.04 * cos(0.3)}]
    set pae_sat [expr {100.0 * ([rfmeas::watts 12.0] - [rfmeas::watts 6.0]) / $pdc}]
    set pae_peak [expr {100.0 * ([rfmeas::watts 11.6] - [rfmeas::watts 4.0]) / $pdc}]
    set base [expr {0.5 * 0.2 * 0.05 * cos(0.5)}]

    # switch current of the generator, one period of 16 samples
    set shape {0 0 0 0 0 0.25 0.5 0.75 1 1 0.833333 0.666667 0.5 0.333333 0.166667 0}
    set pi [expr {acos(-1.0)}]
    lassign {0.0 0.0 0.0} mean cosine sine
    foreach value $shape k [lsearch -all $shape *] {
        set mean [expr {$mean + 0.1 * $value / 16.0}]
        set cosine [expr {$cosine + 0.1 * $value * cos(2.0 * $pi * $k / 16.0) / 8.0}]
        set sine [expr {$sine + 0.1 * $value * sin(2.0 * $pi * $k / 16.0) / 8.0}]
    }
    set ratio [expr {hypot($cosine, $sine) / $mean}]
    foreach {name expected tolerance} [list \
            psat_dbm 12.0 0.001 gain_db 8.5 0.001 pae_peak_pct $pae_peak 0.001 \
            pae_sat_pct $pae_sat 0.001 pdc_mw [expr {1e3 * $pdc}] 0.001 \
            vce_peak_v 1.3 0.0001 vce_peak_drv_v 1.25 0.0001 vce_peak_sw1_v 0.95 0.0001 \
            vce_peak_cas1_v 1.3 0.0001 settle_db 0.03 0.0002 spur_dbc -35.0 0.01 \
            h3_drv_db [expr {20.0 * log10(0.2)}] 0.001 edge_pct 20.0 0.001 vdrv_min_v 0.05 0.0001 \
            eff_drv_pct [expr {100.0 * 0.5 * 0.5 * 0.03 / (0.65 * 0.02)}] 0.001 \
            eff_stage_pct [expr {100.0 * $top / $stage}] 0.001 \
            net_loss_db [expr {10.0 * log10($top / [rfmeas::watts 12.0])}] 0.001 \
            stage_gain_db [expr {10.0 * log10($top / $base)}] 0.001 stack_min_v 0.2 0.0001 i1_idc $ratio 0.0001 \
            cas_headroom_v 0.95 0.0001 vb_drv_low_v 0.85 0.0001 vb_drv_sat_v 0.86 0.0001 \
            vb_sw_low_v 0.80 0.0001 vb_sw_sat_v 0.785 0.0001 vb_cas_low_v 1.40 0.0001 \
            vb_cas_sat_v 1.404 0.0001 vb_pre_low_v 0.83 0.0001 vb_pre_sat_v 0.825 0.0001 \
            vb_shift_mv 15.0 0.001 idle_pre_ma 12.0 0.0001 idle_drv_ma 8.0 0.0001 \
            idle_sw_ma 10.0 0.0001 vpa_pin_v 0.76 0.0001] {
        if {![dict exists $figures $name]} {
            error "psat printed no $name"
        }
        near [dict get $figures $name] $expected $tolerance $name
    }
    same [llength [lsearch -all $lines "#*"]] 8 "AM-AM comment lines"
}

test psat_post_run_folder_default {
    global root cases
    set here [pwd]
    cd $cases
    set code [catch {exec [info nameofexecutable] [file join $root benches psat.tcl] psat_small.txt 60e9 2} output]
    cd $here
    same $code 0 "exit code from the current folder"
    if {![string match "*psat_dbm = 12.0000*" $output]} {
        error "no psat_dbm from the current folder"
    }
}

test psat_post_past_at_first_level_fails {
    post_fails psat.tcl psat_past.txt 60e9 1
}

test psat_post_missing_column_fails {
    set line [post_fails psat.tcl psat_novout.txt 60e9 1]
    if {![string match "*no column vout*" $line]} {
        error "unexpected message: $line"
    }
}

test psat_post_too_few_periods_fails {
    post_fails psat.tcl psat_small.txt 60e9 3
}

test psat_post_wrong_carrier_fails {
    post_fails psat.tcl psat_small.txt 61e9 2
}

test psat_post_missing_file_fails {
    post_fails psat.tcl no_such_run.txt 60e9 2
}

test psat_post_garbled_fails {
    post_fails psat.tcl table_garbled.txt 60e9 1
    post_fails psat.tcl table_truncated.txt 60e9 1
}

test psat_post_bad_arguments_fail {
    post_fails psat.tcl psat_small.txt 60e9
    post_fails psat.tcl psat_small.txt 60e9 two
}

# WAKEUP

test wakeup_post_three_runs {
    lassign [post wakeup.tcl 60e9 4] code figures lines
    same $code 0 "exit code"
    set period [expr {1e9 / 60e9}]
    foreach {name expected tolerance} [list \
            t_on_lo_ns [expr {5.5 * $period}] 0.0001 t_on_mid_ns [expr {7.5 * $period}] 0.0001 \
            t_on_hi_ns [expr {10.5 * $period}] 0.0001 t_on_re_ns [expr {3.5 * $period}] 0.0001 \
            t_on_ns [expr {10.5 * $period}] 0.0001 \
            drift_lo_db 0.0 0.001 drift_mid_db 0.3 0.001 drift_hi_db -0.1 0.001 drift_re_db -0.2 0.001 \
            vce_peak_v 1.48 0.0001 vce_peak_re_v 1.35 0.0001 vce_peak_drv_v 1.35 0.0001 \
            vce_peak_sw1_v 1.32 0.0001 vce_peak_cas1_v 1.48 0.0001] {
        if {![dict exists $figures $name]} {
            error "wakeup printed no $name"
        }
        near [dict get $figures $name] $expected $tolerance $name
    }
    same [dict size $figures] 14 "figure count"
}

test wakeup_post_worst_in_both_orders {
    set slow [expr {13.5 / 60.0}]
    lassign [post wakeup.tcl wakeup_slow.txt wakeup_mid.txt wakeup_hi.txt 60e9 4] code figures lines
    same $code 0 "exit code, slowest first"
    near [dict get $figures t_on_lo_ns] $slow 0.0001 t_on_lo_ns
    near [dict get $figures t_on_ns] $slow 0.0001 "t_on_ns, slowest first"
    lassign [post wakeup.tcl wakeup_lo.txt wakeup_slow.txt wakeup_hi.txt 60e9 4] code figures lines
    same $code 0 "exit code, slowest second"
    near [dict get $figures t_on_mid_ns] $slow 0.0001 t_on_mid_ns
    near [dict get $figures t_on_ns] $slow 0.0001 "t_on_ns, slowest second"
}

test wakeup_post_never_settles_fails {
    post_fails_with "*never settles*" wakeup.tcl wakeup_unsettled.txt wakeup_mid.txt wakeup_hi.txt 60e9 4
}

test wakeup_post_missing_file_fails {
    post_fails_with "*no such file*no_such_run.txt" wakeup.tcl wakeup_lo.txt no_such_run.txt wakeup_hi.txt 60e9 4
}

test wakeup_post_missing_column_fails {
    post_fails_with "*no column vout*" wakeup.tcl wakeup_lo.txt wakeup_novout.txt wakeup_hi.txt 60e9 4
    post_fails_with "*wakeup_nosw1.txt has no column vce_sw1*" wakeup.tcl wakeup_lo.txt wakeup_nosw1.txt wakeup_hi.txt 60e9 4
}

test wakeup_post_garbled_fails {
    post_fails_with "*wakeup_garbled.txt line 201*not a finite number*" wakeup.tcl wakeup_lo.txt wakeup_garbled.txt wakeup_hi.txt 60e9 4
    post_fails_with "*wakeup_truncated.txt line*truncated*" wakeup.tcl wakeup_lo.txt wakeup_mid.txt wakeup_truncated.txt 60e9 4
}

test wakeup_post_edge_count_fails {
    post_fails_with "*no rising EN edge*" wakeup.tcl wakeup_noedge.txt wakeup_mid.txt wakeup_hi.txt 60e9 4
    post_fails_with "*1 rising EN edges, 2 expected*" wakeup.tcl wakeup_lo.txt wakeup_mid.txt wakeup_lo.txt 60e9 4
    post_fails_with "*2 rising EN edges, 1 expected*" wakeup.tcl wakeup_hi.txt wakeup_mid.txt wakeup_hi.txt 60e9 4
}

test wakeup_post_too_few_periods_fails {
    post_fails_with "*wakeup_hi.txt*too few*drift*" wakeup.tcl 60e9 8
    post_fails_with "*wakeup_lo.txt*too few*final window*" wakeup.tcl 60e9 37
}

test wakeup_post_two_files_fail {
    post_fails_with "*usage*" wakeup.tcl wakeup_lo.txt wakeup_hi.txt 60e9 4
}

# SHARE

test share_post_units {
    lassign [post share.tcl share_small.txt 60e9 4] code figures lines
    same $code 0 "exit code"
    set average [expr {(0.010 + 0.011 + 0.0095 + 0.0098) / 4}]
    near [dict get $figures dev_pct] [expr {100.0 * (0.011 - $average) / $average}] 0.0001 dev_pct
}

test share_post_too_few_periods_fails {
    post_fails share.tcl share_small.txt 60e9 7
}

test share_post_nan_fails {
    post_fails share.tcl table_nan.txt 60e9 1
}
