# STAGE PULL POST SCRIPT
# Two levels of 3 periods at 16 samples: the top current is 30 and 50 mA at 0.6 rad behind 0.5 V,
# and the supply current sets which level has the best efficiency.

proc stage_top_power {current} {
    return [expr {0.5 * 0.5 * $current * cos(0.6)}]
}

test stage_pull_best_level_last {
    lassign [post stage_pull.tcl stage_rising.txt 60e9 3] code figures lines
    same $code 0 "exit code"
    set top [stage_top_power 0.05]
    set base [expr {0.5 * 0.2 * 0.01 * cos(0.5)}]
    foreach {name expected tolerance} [list \
            ptop_sat_dbm [rfmeas::dbm $top] 0.001 ptop_dbm [rfmeas::dbm $top] 0.001 \
            eff_top_pct [expr {100.0 * $top / (0.76 * 0.05)}] 0.001 pdc_mw 38.0 0.001 \
            pin_mw [expr {1e3 * $base}] 0.0001 stage_gain_db [expr {10.0 * log10($top / $base)}] 0.001 \
            stack_min_v 0.2 0.0001 i1_idc 1.2 0.0001 \
            ztop_re_ohm [expr {10.0 * cos(0.6)}] 0.001 ztop_im_ohm [expr {10.0 * sin(0.6)}] 0.001 \
            vce_sw_v 1.1 0.0001 vce_cas_v 1.3 0.0001] {
        if {![dict exists $figures $name]} {
            error "stage_pull printed no $name"
        }
        near [dict get $figures $name] $expected $tolerance $name
    }
}

test stage_pull_best_level_first {
    lassign [post stage_pull.tcl stage_falling.txt 60e9 3] code figures lines
    same $code 0 "exit code"
    set low [stage_top_power 0.03]
    near [dict get $figures ptop_sat_dbm] [rfmeas::dbm [stage_top_power 0.05]] 0.001 ptop_sat_dbm
    near [dict get $figures ptop_dbm] [rfmeas::dbm $low] 0.001 ptop_dbm
    near [dict get $figures eff_top_pct] [expr {100.0 * $low / (0.76 * 0.02)}] 0.001 eff_top_pct
    near [dict get $figures ztop_re_ohm] [expr {0.5 / 0.03 * cos(0.6)}] 0.001 ztop_re_ohm
    near [dict get $figures vce_sw_v] 1.1 0.0001 vce_sw_v
}

test stage_pull_missing_column_fails {
    post_fails stage_pull.tcl stage_novtop.txt 60e9 3
}

test stage_pull_garbled_fails {
    post_fails stage_pull.tcl table_garbled.txt 60e9 1
    post_fails stage_pull.tcl no_such_run.txt 60e9 3
}

test stage_pull_too_few_periods_fails {
    post_fails stage_pull.tcl stage_rising.txt 60e9 4
}
