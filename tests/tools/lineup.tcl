# LINE-UP
# scripts/lineup.tcl (the instrumented top level, the corners) and benches/lineup.tcl (the tables)

source [file join $root scripts lineup.tcl]
source [file join $root benches lineup.tcl]

set lineup_ports {
    pa_bias {IREF EN VBIAS VB_PRE VB_DRV VB_SW VB_CAS VSS}
    pa_match_in {RFIN OUT VSS} pa_predriver {IN OUT VB VDRV VEE VSS} pa_driver {IN OUT VB VDRV VEE VSS}
    pa_interstage {IN OUT VB VSS} pa_core {SWB CASREF TOP VEE VSS} pa_match_out {IN RFOUT VPA VSS}
    line_q15 {a b ref} ind_q15 {p n}
}

proc lineup_top {{from ""} {to ""}} {
    global cases
    set text [lineup_build::read_text [file join $cases lineup_top.spice]]
    if {$from ne ""} {
        if {[string first $from $text] < 0} {
            error "the synthetic top level holds no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# INSTRUMENTED TOP LEVEL

test lineup_instrument_chain_and_senses {
    lassign [lineup_build::instrument [lineup_top] $::lineup_ports] copy description
    same $description [join {
        {element xlin line_q15 pa_match_in rfin rfin_m}
        {element xin pa_match_in pa_match_in rfin_m pre_b}
        {element xpre pa_predriver pa_predriver pre_b pre_out}
        {element xdrv pa_driver pa_driver pre_out drv_out}
        {element xis pa_interstage pa_interstage drv_out swb_bus}
        {element xlbb ind_q15 pa_interstage swb_bus swb}
        {element xcore pa_core pa_core swb top}
        {element xout pa_match_out pa_match_out top rf_m}
        {element xlout line_q15 pa_match_out rf_m rfout}
        {supply pre vdrv pa_predriver}
        {supply drv vdrv pa_driver}
        {supply stage vpa pa_match_out}
        {supply bias vbias pa_bias}} \n] "chain"
    set lines [split $copy \n]
    foreach line {
        "xlin lu_rfin rfin_m GND line_q15 len=30"
        "xlbb swb lu_swb_bus ind_q15 l=10p rdc=0.13"
        "xcore lu_swb vb_cas top core_vee GND pa_core"
        "xpre lu_pre_b pre_out vb_pre lu_dc_pre pre_vee GND pa_predriver"
        "xout lu_top rf_m lu_dc_stage GND pa_match_out"
        "xlout lu_rf_m lu_rfout GND line_q15 len=30"
        "xbias IREF EN lu_dc_bias vb_pre vb_drv vb_sw vb_cas GND pa_bias"
        "vlu_rfin RFIN lu_rfin 0"
        "vlu_swb_bus swb_bus lu_swb_bus 0"
        "vlu_rfout lu_rfout RFOUT 0"
        "vlu_dc_drv VDRV lu_dc_drv 0"
        "xlpee pre_vee GND ind_q15 l=2p"} {
        if {[lsearch -exact $lines $line] < 0} {
            error "the copy holds no line '$line'"
        }
    }
    same [llength [lsearch -all -regexp $lines {^vlu_}]] 14 "senses"
    set ends [lsearch -exact $lines ".ends poppy_vband"]
    if {[lindex [lsearch -all -regexp $lines {^vlu_}] end] > $ends || [lsearch -regexp $lines {^vlu_}] < [lsearch -glob $lines ".subckt*"]} {
        error "senses outside the .subckt"
    }
}

test lineup_instrument_missing_block_fails {
    fails {lineup_build::instrument [lineup_top "xis drv_out swb_bus vb_sw GND pa_interstage" \
        "xis drv_out swb_bus GND line_q15 len=40"] $::lineup_ports} "*runs through*expected*pa_interstage*"
}

test lineup_instrument_shunt_on_boundary_fails {
    fails {lineup_build::instrument [lineup_top "xpre pre_b" "cx pre_b GND 1f\nxpre pre_b"] $::lineup_ports} \
        "*boundary pre_b*connects 2 elements*"
}

test lineup_instrument_block_turned_round_fails {
    fails {lineup_build::instrument [lineup_top "xcore swb vb_cas top" "xcore top vb_cas swb"] $::lineup_ports} \
        "*reaches xcore at its port TOP, not at its input SWB*"
}

test lineup_instrument_open_output_fails {
    fails {lineup_build::instrument [lineup_top "xlout rf_m RFOUT" "xlout rf_m rf_x"] $::lineup_ports} \
        "*boundary rf_x*connects 0 elements*"
}

test lineup_instrument_supply_elsewhere_fails {
    fails {lineup_build::instrument [lineup_top "xbias IREF" "rvd VDRV GND 1k\nxbias IREF"] $::lineup_ports} \
        "*supply VDRV*feeds rvd*"
    fails {lineup_build::instrument [lineup_top "xout top rf_m VPA" "xout top rf_m VDRV"] $::lineup_ports} \
        "*supply VDRV*feeds xout*"
}

test lineup_instrument_garbled_fails {
    fails {lineup_build::instrument [lineup_top ".subckt poppy_vband" "+ x\n.subckt poppy_vband"] $::lineup_ports} \
        "*follows no card*"
    fails {lineup_build::instrument [lineup_top ".ends poppy_vband" ""] $::lineup_ports} "*no .ends*"
    fails {lineup_build::instrument [lineup_top "rcee core_vee GND 0.1" "ecee core_vee GND a b 1"] $::lineup_ports} \
        "*cannot read the card*"
    fails {lineup_build::instrument [lineup_top "poppy_vband RFIN" "other RFIN"] $::lineup_ports} "*no .subckt poppy_vband*"
}

# DECKS

test lineup_psat_parts {
    set deck "* psat\n.include spice/poppy_vband.spice\n.param f0=60g\n.include benches/fixture.inc\n* STAIRCASE\nvpav pav 0 pwl(0 -20 3n -20)\n.tran 1p 3n\n.control\nrun\n.endc"
    lassign [lineup_build::psat_parts $deck /copy.spice] head stimulus
    same [split $head \n] [list ".include /copy.spice" ".param f0=60g" ".include [file normalize benches/fixture.inc]"] head
    same [split $stimulus \n] {{* STAIRCASE} {vpav pav 0 pwl(0 -20 3n -20)} {.tran 1p 3n}} stimulus
    fails {lineup_build::psat_parts [string map {".tran 1p 3n" ""} $deck] /copy.spice} "*0 of its tran line*"
    fails {lineup_build::psat_parts [string map {".include spice/poppy_vband.spice" ""} $deck] /copy.spice} "*0 of its top line*"
    fails {lineup_build::psat_parts [string map {".control" ""} $deck] /copy.spice} "*0 of its control line*"
}

test lineup_decks_give_what_the_post_reads {
    set description [string trim [lineup_build::read_text [file join $::cases lineup_chain.txt]]]
    set lines [split [lineup_build::ac_deck title head $description] \n]
    foreach name {op_pre ac_available ac_a ac_b ac_c ac_d tr_pre} {
        same [llength [lsearch -all -exact $lines "print $name"]] 1 "print $name"
    }
    set lines [split [lineup_build::staircase_deck title head stimulus $description out.txt] \n]
    same [lsearch -inline -glob $lines "wrdata *"] "wrdata out.txt pav v_a i_a v_b i_b v_c i_c v_d i_d vdc_pre idc_pre" wrdata
}

# CORNERS

test lineup_corner_of_the_limits {
    set corner [lineup_build::corner [file join $::cases lineup_limits.toml] slow_hot]
    foreach {key value} {process ss res wcs cap wcs hbt wcs vdd 0.72 temp 85} {
        same [dict get $corner $key] $value $key
    }
    same [dict get $corner params] {vdrv 0.62 vbias 3.0} params
    set typical [lineup_build::corner [file join $::cases lineup_limits.toml] tt]
    same [list [dict get $typical hbt] [dict get $typical res] [dict get $typical cap]] {typ typ typ} "passives at tt"
    same [lineup_build::model_lines $corner /m] [list ".lib /m/cornerMOSlv.lib mos_ss" ".lib /m/cornerMOShv.lib mos_ss" \
        ".lib /m/cornerRES.lib res_wcs" ".lib /m/cornerCAP.lib cap_wcs" ".lib /m/cornerHBT.lib hbt_wcs" \
        ".lib /m/cornerDIO.lib dio_ss" ".include /m/sg13g2_bondpad.lib"] "model lines"
}

test lineup_corner_missing_or_garbled_fails {
    fails {lineup_build::corner [file join $::cases lineup_limits.toml] fast_cold} "*no corner 'fast_cold'*"
    fails {lineup_build::corner [file join $::cases lineup_limits.toml] no_vdrv} "*sets no vdrv*"
    fails {lineup_build::corner [file join $::cases lineup_limits_garbled.toml] tt} "*line 4*"
    fails {lineup_build::corner [file join $::cases no_such_limits.toml] tt} "*no such file*"
}

test lineup_log_errors {
    same [lineup_build::log_errors "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ntr_pre = 1.0e-02"] {} "clean log"
    same [llength [lineup_build::log_errors "Error: no such vector meas_pre\ndoAnalyses: TRAN:  Timestep too small\nmeas_pre failed!"]] 3 "errors"
}

# MEASUREMENTS

# A table as rfmeas::table_read gives it, from columns of equal length
proc lineup_table {columns} {
    set count [llength [lindex $columns 1]]
    return [dict create path synthetic names [dict keys $columns] rows $count start 0.0 step 1.0 \
        ranges [list [list 0 [expr {$count - 1}] 0]] columns $columns]
}

test lineup_gain_known_and_both_orders {
    near [lineup::gain_db 0.010 0.0025 block] [expr {-10.0 * log10(4.0)}] 1e-9 "loss of 4"
    near [lineup::gain_db 0.0025 0.010 block] [expr {10.0 * log10(4.0)}] 1e-9 "gain of 4"
    fails {lineup::gain_db 0.0 0.01 block} "*block takes no power*"
    fails {lineup::gain_db 0.01 -0.01 block} "*block delivers no power*"
    fails {lineup::gain_db 0.01 x block} "*not numbers*"
}

test lineup_boundary_power_known {
    set voltage [wave 64 2 0.5 {1.0 1 0.3}]
    set current [wave 64 2 0.01 {0.02 1 -0.3} {0.005 3 0.0}]
    set table [lineup_table [list v_a $voltage i_a $current v_b $voltage i_b [lmap i $current {expr {-$i}}]]]
    set powers [lineup::boundary_powers $table {a b} 0 127 64]
    near [dict get $powers a] [expr {0.5 * 1.0 * 0.02 * cos(0.6)}] 1e-12 "power towards RFOUT"
    near [dict get $powers b] [expr {-0.5 * 1.0 * 0.02 * cos(0.6)}] 1e-12 "power of a reversed sense"
    fails {lineup::gain_db [dict get $powers a] [dict get $powers b] xb} "*delivers no power*"
    fails {lineup::boundary_powers $table {a c} 0 127 64} "*column v_c*"
}

test lineup_supply_power_known {
    set voltage [wave 64 2 0.65 {0.01 1 0.0}]
    set current [wave 64 2 0.02 {0.004 1 0.0} {0.002 2 0.5}]
    set table [lineup_table [list vdc_pre $voltage idc_pre $current]]
    near [dict get [lineup::supply_powers $table pre 0 127] pre] [expr {0.65 * 0.02 + 0.5 * 0.01 * 0.004}] 1e-12 "DC power"
    fails {lineup::supply_powers $table {pre drv} 0 127} "*column vdc_drv*"
}

test lineup_drift_worst_both_orders {
    lassign [lineup::drift {a 0.010 b 0.020} {a 0.0101 b 0.021}] name change
    same $name b "worst second"
    near $change [expr {0.001 / 0.021}] 1e-12 "its change"
    lassign [lineup::drift {b 0.020 a 0.010} {b 0.021 a 0.0101}] name change
    same $name b "worst first"
    near $change [expr {0.001 / 0.021}] 1e-12 "its change"
    near [lindex [lineup::drift {a 0.010} {a 0.0105} 1e-4] 1] [expr {0.0004 / 0.0105}] 1e-12 "change beyond the floor"
    same [lindex [lineup::drift {a 0.010 b 0.020} {a 0.012 b 0.0201}] 0] a "the other worst"
    same [lindex [lineup::drift {a 0.010 b 0.020} {a 0.008 b 0.0201}] 0] a "a fall"
    fails {lineup::drift {a 0.01 b 0.02} {a 0.01}} "*no second value of b*"
}

test lineup_printed_values {
    set values [lineup::printed [file join $::cases lineup_ac.log] {ac_a ac_d op_pre tr_pre}]
    same [dict get $values ac_d] 8.0000000000e-03 ac_d
    same [dict get $values tr_pre] 1.2005000000e-02 "tr_pre, not the measure's own line"
    fails {lineup::printed [file join $::cases lineup_ac_missing.log] {ac_a ac_c}} "*does not print ac_c*"
    fails {lineup::printed [file join $::cases lineup_ac_garbled.log] {ac_b}} "*ac_b = 'nan', not a number*"
    fails {lineup::printed [file join $::cases lineup_chain.txt] {ac_a}} "*does not print ac_a*"
}

test lineup_printed_twice_fails {
    set path [file join $::root build tests lineup twice.log]
    file mkdir [file dirname $path]
    lineup_build::write_text $path "ac_a = 1e-3\nac_a = 2e-3\n"
    fails {lineup::printed $path {ac_a}} "*prints ac_a twice*"
}

test lineup_chain_read {
    set chain [lineup::read_chain [file join $::cases lineup_chain.txt]]
    same [dict get $chain boundaries] {a b c d} boundaries
    same [lmap block [dict get $chain blocks] {list [dict get $block name] [dict get $block from] [dict get $block to]}] \
        {{pa_match_in a c} {pa_predriver c d}} blocks
    fails {lineup::read_chain [file join $::cases lineup_chain_gap.txt]} "*starts at c*ends at b*"
    fails {lineup::read_chain [file join $::cases lineup_chain_garbled.txt]} "*line 2*"
    fails {lineup::read_chain [file join $::cases no_such_chain.txt]} "*no such file*"
}

# TABLES FROM SYNTHETIC RUNS

# wrdata table of a staircase over the chain a-b-c-d and the supply pre, 16 samples a period at
# 60 GHz, 4 periods a level; each level gives the power at a, b, c, d in W, each carried by a current
# at its own phase to the voltage; flip negates the current at one boundary
proc lineup_waves {name levels {flip ""} {drop ""}} {
    global root
    set path [file join $root build tests lineup $name]
    file mkdir [file dirname $path]
    set pi [expr {acos(-1.0)}]
    set step [expr {1.0 / (16 * 60e9)}]
    set columns {time pav v_a i_a v_b i_b v_c i_c v_d i_d vdc_pre idc_pre}
    set columns [lsearch -all -inline -not -exact $columns $drop]
    set lines [list $columns]
    set row 0
    foreach {pav powers} $levels {
        for {set k 0} {$k < 64} {incr k} {
            set angle [expr {2.0 * $pi * $k / 16}]
            set values [dict create time [expr {$row * $step}] pav $pav]
            foreach boundary {a b c d} power $powers phase {0.2 -0.4 0.9 0.0} {
                set amplitude [expr {2.0 * $power / cos($phase)}]
                set sign [expr {$boundary eq $flip ? -1.0 : 1.0}]
                dict set values v_$boundary [expr {cos($angle)}]
                dict set values i_$boundary [expr {$sign * $amplitude * cos($angle - $phase)}]
            }
            dict set values vdc_pre [expr {0.65 + 0.01 * cos($angle)}]
            dict set values idc_pre [expr {0.02 + 0.004 * cos($angle + 0.5)}]
            lappend lines [join [lmap column $columns {format %.10e [dict get $values $column]}]]
            incr row
        }
    }
    lineup_build::write_text $path "[join $lines \n]\n"
    return $path
}

set lineup_levels {-10 {0.002 0.0016 0.001 0.004} 0 {0.02 0.016 0.01 0.02}}

proc lineup_cells {lines first} {
    set line [lsearch -inline -glob $lines "| $first |*"]
    if {$line eq ""} {
        error "no table row starts with $first"
    }
    return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
}

test lineup_post_known_tables {
    set waves [lineup_waves known.txt $::lineup_levels]
    lassign [post lineup.tcl lineup_chain.txt lineup_ac.log $waves 60e9 2] code figures lines
    same $code 0 "exit code"
    # small signal: match_in 2.0 to 1.0 mW, pre-driver 1.0 to 8.0 mW, 8.0 mW out of 2.5 available
    same [lindex [lineup_cells $lines pa_match_in] 2] -3.01 "pa_match_in gain"
    same [lindex [lineup_cells $lines pa_predriver] 2] 9.03 "pa_predriver gain"
    same [lindex [lineup_cells $lines "macro, operating gain"] 2] 6.02 "operating gain"
    same [lindex [lineup_cells $lines "macro, transducer gain"] 2] 5.05 "transducer gain"
    same [lindex [lineup_cells $lines xa] 3] -0.46 "line gain"
    # large signal: into match_in, into the pre-driver, into the load, pre-driver gain, DC, loss
    set dc [format %.2f [expr {1e3 * (0.65 * 0.02 + 0.5 * 0.01 * 0.004 * cos(0.5))}]]
    same [lineup_cells $lines -10.0] [list -10.0 3.01 0.00 6.02 6.02 $dc 3.01] "level -10 dBm"
    same [lineup_cells $lines 0.0] [list 0.0 13.01 10.00 13.01 3.01 $dc 3.01] "level 0 dBm"
    same [lsearch -all -inline -glob $lines "| -10.0 |*"] [list "| -10.0 | 3.01 | 0.00 | 6.02 | 6.02 | $dc | 3.01 |" \
        "| -10.0 | 0.97 |"] "rows at -10 dBm"
    if {![string match "*pre-driver 12.00 mA from VDRV*" [join $lines]]} {
        error "no operating point line"
    }
}

test lineup_post_reversed_sense_fails {
    set waves [lineup_waves reversed.txt $::lineup_levels c]
    set line [post_fails lineup.tcl lineup_chain.txt lineup_ac.log $waves 60e9 2]
    if {![string match "*no power crosses c towards RFOUT at -10 dBm*" $line]} {
        error "unexpected message: $line"
    }
}

test lineup_post_missing_column_fails {
    set waves [lineup_waves nocolumn.txt $::lineup_levels "" i_b]
    set line [post_fails lineup.tcl lineup_chain.txt lineup_ac.log $waves 60e9 2]
    if {![string match "*no column i_b*" $line]} {
        error "unexpected message: $line"
    }
}

test lineup_post_bad_inputs_fail {
    set waves [lineup_waves good.txt $::lineup_levels]
    set line [post_fails lineup.tcl lineup_chain.txt lineup_ac_drift.log $waves 60e9 2]
    if {![string match "*no steady state: the pre current moves by 8.3?%*" $line]} {
        error "unexpected message: $line"
    }
    post_fails lineup.tcl lineup_chain.txt lineup_ac_missing.log $waves 60e9 2
    post_fails lineup.tcl lineup_chain.txt lineup_ac.log table_garbled.txt 60e9 2
    post_fails lineup.tcl lineup_chain.txt lineup_ac.log table_truncated.txt 60e9 2
    post_fails lineup.tcl lineup_chain.txt lineup_ac.log no_such_run.txt 60e9 2
    post_fails lineup.tcl lineup_chain.txt lineup_ac.log $waves 60e9 3
    post_fails lineup.tcl lineup_chain.txt lineup_ac.log $waves 61e9 2
    post_fails lineup.tcl lineup_chain.txt lineup_ac.log $waves 60e9
}
