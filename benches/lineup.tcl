# Tables of the line-up from the runs that scripts/lineup.tcl makes.
# Usage: tclsh benches/lineup.tcl CHAIN AC_LOG WAVES F0 W

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require rfmeas

namespace eval lineup {
    # networks get a loss, the other blocks a gain
    variable networks {pa_match_in pa_interstage pa_match_out}
    # largest change of a supply current between the operating point and 2 ns of transient from it
    variable drift_limit 0.01
    variable drift_floor 1e-6
    variable names {pre pre-driver drv driver stage stage bias bias}
}

# CHAIN

proc lineup::read_chain {path} {
    set path [rfmeas::run_file $path]
    if {![file isfile $path]} {
        error "no such file $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set elements {}
    set supplies {}
    set number 0
    foreach line $lines {
        incr number
        if {[catch {llength $line} count]} {
            error "$path line $number is garbled"
        }
        set pattern {^[a-z][a-z0-9_.]*$}
        if {[lindex $line 0] eq "element" && $count == 6} {
            lassign $line - name cell block from to
            foreach word [list $name $cell $block $from $to] {
                if {![regexp $pattern $word]} {
                    error "$path line $number holds '$word', not a name"
                }
            }
            if {[llength $elements] && [dict get [lindex $elements end] to] ne $from} {
                error "$path line $number: $name starts at $from, the element before it ends at [dict get [lindex $elements end] to]"
            }
            lappend elements [dict create name $name cell $cell block $block from $from to $to]
        } elseif {[lindex $line 0] eq "supply" && $count == 4} {
            lassign $line - name pin cell
            foreach word [list $name $pin $cell] {
                if {![regexp $pattern $word]} {
                    error "$path line $number holds '$word', not a name"
                }
            }
            if {$name in [lmap supply $supplies {dict get $supply name}]} {
                error "$path line $number repeats the supply $name"
            }
            lappend supplies [dict create name $name pin $pin cell $cell]
        } else {
            error "$path line $number is not an element or supply line: $line"
        }
    }
    if {![llength $elements] || ![llength $supplies]} {
        error "$path lists [llength $elements] elements and [llength $supplies] supplies, it needs both"
    }

    # blocks, each a run of consecutive elements
    set blocks {}
    foreach element $elements {
        set block [dict get $element block]
        if {[llength $blocks] && [dict get [lindex $blocks end] name] eq $block} {
            set last [lindex $blocks end]
            dict set last to [dict get $element to]
            dict lappend last elements [dict get $element name]
            lset blocks end $last
            continue
        }
        if {$block in [lmap entry $blocks {dict get $entry name}]} {
            error "$path: the elements of $block are not consecutive"
        }
        lappend blocks [dict create name $block from [dict get $element from] to [dict get $element to] \
            elements [list [dict get $element name]]]
    }
    set boundaries [lmap element $elements {dict get $element from}]
    lappend boundaries [dict get [lindex $elements end] to]
    if {[llength [lsort -unique $boundaries]] != [llength $boundaries]} {
        error "$path: the RF path passes a boundary twice"
    }
    return [dict create elements $elements blocks $blocks boundaries $boundaries supplies $supplies]
}

# PRINTED VALUES

# name = number lines of a log: each name asked for must stand exactly once, with a number
proc lineup::printed {path names} {
    set path [rfmeas::run_file $path]
    if {![file isfile $path]} {
        error "no such file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {$name ni $names} {
                continue
            }
            if {[dict exists $found $name]} {
                error "$path prints $name twice"
            }
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "$path prints $name = '$value', not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path does not print $name"
        }
    }
    return $found
}

# POWERS

# Gain in dB from the power a block takes to the power it delivers; both must flow towards RFOUT
proc lineup::gain_db {taken delivered what} {
    if {![string is double -strict $taken] || ![string is double -strict $delivered]} {
        error "$what: powers '$taken' and '$delivered' are not numbers"
    }
    if {$taken <= 0.0} {
        error "$what takes no power from the block before it ([format %.4g $taken] W)"
    }
    if {$delivered <= 0.0} {
        error "$what delivers no power to the block after it ([format %.4g $delivered] W)"
    }
    return [expr {10.0 * log10($delivered / $taken)}]
}

# Fundamental power that crosses each boundary towards RFOUT over rows first to last
proc lineup::boundary_powers {table boundaries first last samples} {
    set powers {}
    foreach boundary $boundaries {
        set voltage [rfmeas::table_column $table v_$boundary $first $last]
        set current [rfmeas::table_column $table i_$boundary $first $last]
        dict set powers $boundary [rfmeas::cross_power $voltage $current $samples]
    }
    return $powers
}

# DC power into each supply port over rows first to last, W
proc lineup::supply_powers {table supplies first last} {
    set powers {}
    foreach supply $supplies {
        set voltage [rfmeas::table_column $table vdc_$supply $first $last]
        set current [rfmeas::table_column $table idc_$supply $first $last]
        dict set powers $supply [rfmeas::dc_power $voltage $current]
    }
    return $powers
}

# Largest relative change between two sets of currents, as {name change}
proc lineup::drift {before after {floor 0.0}} {
    set pairs {}
    foreach name [dict keys $before] {
        if {![dict exists $after $name]} {
            error "no second value of $name"
        }
        set a [dict get $before $name]
        set b [dict get $after $name]
        if {$a == 0.0 && $b == 0.0} {
            lappend pairs $name 0.0
            continue
        }
        lappend pairs $name [expr {max(0.0, abs($b - $a) - $floor) / max(abs($a), abs($b))}]
    }
    return [rfmeas::worst $pairs max]
}

# TABLES

proc lineup::row {cells} {
    return "| [join $cells { | }] |"
}

proc lineup::rule {count} {
    return "|[string repeat ---| $count]"
}

proc lineup::block_kind {block} {
    variable networks
    return [expr {$block in $networks ? "loss" : "gain"}]
}

proc lineup::small_signal {chain values} {
    variable names
    set lines {}
    set boundaries [dict get $chain boundaries]
    set first [lindex $boundaries 0]
    set last [lindex $boundaries end]

    # OPERATING POINT
    set op {}
    set tr {}
    foreach supply [dict get $chain supplies] {
        set name [dict get $supply name]
        dict set op $name [dict get $values op_$name]
        dict set tr $name [dict get $values tr_$name]
    }
    variable drift_limit
    variable drift_floor
    lassign [drift $op $tr $drift_floor] worst change
    if {$change > $drift_limit} {
        error [format "the operating point is no steady state: the %s current moves by %.2f%% in 2 ns of transient from it" \
            $worst [expr {100.0 * $change}]]
    }
    set currents {}
    foreach supply [dict get $chain supplies] {
        set name [dict get $supply name]
        set label [expr {[dict exists $names $name] ? [dict get $names $name] : $name}]
        lappend currents [format "%s %.2f mA from %s" $label [expr {1e3 * [dict get $op $name]}] \
            [string toupper [dict get $supply pin]]]
    }
    lappend lines "## Small signal at 60 GHz" "" \
        "Power that each block delivers into the next over the power it takes from the one before, from an AC analysis of the enabled macro with pa_bias at its operating point (no drive): [join $currents {, }]. A transient of 2 ns from that point moves no supply current by more than [format %.3f [expr {100.0 * $change}]]% ($worst)." "" \
        [row {Block Elements {Gain (dB)}}] [rule 3]
    foreach block [dict get $chain blocks] {
        set gain [gain_db [dict get $values ac_[dict get $block from]] [dict get $values ac_[dict get $block to]] \
            [dict get $block name]]
        lappend lines [row [list [dict get $block name] [join [dict get $block elements] {, }] [format %.2f $gain]]]
    }
    set operating [gain_db [dict get $values ac_$first] [dict get $values ac_$last] "the macro"]
    set transducer [gain_db [dict get $values ac_available] [dict get $values ac_$last] "the macro from its source"]
    lappend lines [row [list "macro, operating gain" "RFIN to RFOUT" [format %.2f $operating]]] \
        [row [list "macro, transducer gain" "50 ohm source to 50 ohm load" [format %.2f $transducer]]] "" \
        "Each element:" "" [row {Element Cell Block {Gain (dB)}}] [rule 4]
    foreach element [dict get $chain elements] {
        set gain [gain_db [dict get $values ac_[dict get $element from]] [dict get $values ac_[dict get $element to]] \
            [dict get $element name]]
        lappend lines [row [list [dict get $element name] [dict get $element cell] [dict get $element block] \
            [format %.2f $gain]]]
    }
    return $lines
}

proc lineup::large_signal {chain path frequency periods} {
    variable names
    set path [rfmeas::run_file $path]
    set staircase [rfmeas::staircase $path $frequency $periods]
    set samples [dict get $staircase samples]
    set levels [dict get $staircase levels]
    set ranges [lmap level $levels {lindex [dict get $staircase windows [lindex $level 0]] 1}]
    set boundaries [dict get $chain boundaries]
    set supplies [lmap supply [dict get $chain supplies] {dict get $supply name}]
    set columns {time pav}
    foreach boundary $boundaries {
        lappend columns v_$boundary i_$boundary
    }
    foreach supply $supplies {
        lappend columns vdc_$supply idc_$supply
    }
    set table [rfmeas::table_read $path $columns $ranges]

    # HEADER
    set blocks [dict get $chain blocks]
    set header [list {Pav (dBm)}]
    foreach block $blocks {
        lappend header "into [dict get $block name] (dBm)"
    }
    lappend header "into the load (dBm)"
    foreach block $blocks {
        if {[block_kind [dict get $block name]] eq "gain"} {
            lappend header "gain [dict get $block name] (dB)"
        }
    }
    foreach supply $supplies {
        set label [expr {[dict exists $names $supply] ? [dict get $names $supply] : $supply}]
        lappend header "DC $label (mW)"
    }
    foreach block $blocks {
        if {[block_kind [dict get $block name]] eq "loss"} {
            lappend header "loss [dict get $block name] (dB)"
        }
    }
    set lines [list "## Large signal over the psat staircase" "" \
        "Fundamental power that crosses each block's input towards RFOUT, each stage's DC power and each network's loss, over the last window of $periods periods of each level." "" \
        [row $header] [rule [llength $header]]]

    # LEVELS
    set passives {}
    foreach element [dict get $chain elements] {
        if {[dict get $element name] ni [lmap block $blocks {dict get $block name}] \
                && [dict get $element cell] in {line_q15 ind_q15}} {
            lappend passives $element
        }
    }
    set detail [list "" "Loss of each line and bus in dB, at the same windows:" "" \
        [row [concat {{Pav (dBm)}} [lmap element $passives {format "%s (%s)" [dict get $element name] [dict get $element block]}]]] \
        [rule [expr {[llength $passives] + 1}]]]
    foreach level $levels range $ranges {
        set pav [lindex $level 0]
        lassign $range first last
        set powers [boundary_powers $table $boundaries $first $last $samples]
        set dc [supply_powers $table $supplies $first $last]
        set cells [list [format %.1f $pav]]
        foreach boundary [concat [lmap block $blocks {dict get $block from}] [list [lindex $boundaries end]]] {
            set power [dict get $powers $boundary]
            if {$power <= 0.0} {
                error [format "no power crosses %s towards RFOUT at %g dBm (%.4g W)" $boundary $pav $power]
            }
            lappend cells [format %.2f [rfmeas::dbm $power]]
        }
        set gains {}
        set losses {}
        foreach block $blocks {
            set gain [gain_db [dict get $powers [dict get $block from]] [dict get $powers [dict get $block to]] \
                "[dict get $block name] at [format %g $pav] dBm"]
            if {[block_kind [dict get $block name]] eq "gain"} {
                lappend gains [format %.2f $gain]
            } else {
                lappend losses [format %.2f [expr {-$gain}]]
            }
        }
        set cells [concat $cells $gains]
        foreach supply $supplies {
            lappend cells [format %.2f [expr {1e3 * [dict get $dc $supply]}]]
        }
        lappend lines [row [concat $cells $losses]]
        set row [list [format %.1f $pav]]
        foreach element $passives {
            set gain [gain_db [dict get $powers [dict get $element from]] [dict get $powers [dict get $element to]] \
                "[dict get $element name] at [format %g $pav] dBm"]
            lappend row [format %.2f [expr {-$gain}]]
        }
        lappend detail [row $row]
    }
    return [concat $lines $detail]
}

proc lineup::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: tclsh benches/lineup.tcl CHAIN AC_LOG WAVES F0 W"
    }
    lassign $arguments chain_file ac_log waves frequency periods
    rfmeas::check_arguments $frequency $periods
    set chain [read_chain $chain_file]
    set names {ac_available}
    foreach boundary [dict get $chain boundaries] {
        lappend names ac_$boundary
    }
    foreach supply [dict get $chain supplies] {
        lappend names op_[dict get $supply name] tr_[dict get $supply name]
    }
    set values [printed $ac_log $names]
    set lines [small_signal $chain $values]
    lappend lines ""
    return [concat $lines [large_signal $chain $waves $frequency $periods]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rfmeas::post_main {lineup::main $argv}
}
