# Line-up of the whole macro at one corner, each block between its real neighbours.
# Usage: tclsh scripts/lineup.tcl ?CORNER? ?--post?   (from the project root, after make netlists extracted)

namespace eval lineup_build {
    # RF input and output port of every element that may stand in the chain, in chain order for
    # the blocks. Lines and buses are symmetric and may face either way.
    variable blocks {pa_match_in pa_predriver pa_driver pa_interstage pa_core pa_match_out}
    variable rf_ports {
        pa_match_in {RFIN OUT} pa_predriver {IN OUT} pa_driver {IN OUT} pa_interstage {IN OUT}
        pa_core {SWB TOP} pa_match_out {IN RFOUT} line_q15 {a b} ind_q15 {p n} resistor {a b}
    }
    variable passives {line_q15 ind_q15 resistor}

    # A line or bus joins the block that it feeds, except that the buses into pa_core join the
    # interstage (pa_core is its drawn ports, SWB to TOP) and the lines after pa_match_out join it.
    variable joins_previous {pa_core}

    # Supply pins of the macro: the cells that each feeds, the cell's port and the name of the
    # figure. Each pin must feed exactly these ports.
    variable supplies {
        VDRV {pa_predriver VDRV pre pa_driver VDRV drv}
        VPA {pa_match_out VPA stage}
        VBIAS {pa_bias VBIAS bias}
    }
}

# TEXT

proc lineup_build::read_text {path} {
    if {![file isfile $path]} {
        error "no such file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc lineup_build::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CONFIGURATION
# The few TOML forms that the corners and [spice] use: strings, numbers, one-line arrays and inline
# tables. Only the tables asked for are read, and a line in them that does not parse is an error.

proc lineup_build::toml_value {text where} {
    set text [string trim $text]
    set rest ""
    set value [TomlParse $text rest $where]
    if {[string trim $rest] ne ""} {
        error "$where: cannot read '$text'"
    }
    return $value
}

proc lineup_build::TomlParse {text restName where} {
    upvar 1 $restName rest
    set text [string trimleft $text]
    if {[regexp {^"([^"\\]*)"(.*)$} $text -> value rest]} {
        return $value
    }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)(.*)$} $text -> value rest]} {
        set value [string map {_ ""} $value]
        if {![string is double -strict $value]} {
            error "$where: '$value' is not a number"
        }
        return $value
    }
    if {[regexp {^(true|false)(.*)$} $text -> value rest]} {
        return $value
    }
    set open [string index $text 0]
    if {$open in {[ \{}} {
        set close [expr {$open eq "\[" ? "\]" : "\}"}]
        set text [string range $text 1 end]
        set items {}
        while 1 {
            set text [string trimleft $text]
            if {[string index $text 0] eq $close} {
                set rest [string range $text 1 end]
                return $items
            }
            if {$open eq "\{"} {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_-]*)\s*=(.*)$} $text -> key text]} {
                    error "$where: cannot read the inline table at '$text'"
                }
                lappend items $key
            }
            lappend items [TomlParse $text text $where]
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string range $text 1 end]
            } elseif {[string index $text 0] ne $close} {
                error "$where: cannot read '$text'"
            }
        }
    }
    error "$where: cannot read '$text'"
}

# Every table of one of the names, in file order, as {name dict}
proc lineup_build::toml_tables {path names} {
    set tables {}
    set current ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?$} $line -> name]} {
            if {$current ne ""} {
                lappend tables [list $current $fields]
            }
            set current [expr {$name in $names ? $name : ""}]
            set fields {}
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        dict set fields $key [toml_value $value "$path line $number"]
    }
    if {$current ne ""} {
        lappend tables [list $current $fields]
    }
    return $tables
}

# The corner's models, temperature and supplies, as the configuration gives them to signoff
proc lineup_build::corner {limits name} {
    foreach table [toml_tables $limits corner] {
        set fields [lindex $table 1]
        if {[dict get $fields name] ne $name} {
            continue
        }
        foreach key {process vdd temp} {
            if {![dict exists $fields $key]} {
                error "corner $name of $limits has no $key"
            }
        }
        set corner [dict create name $name process [dict get $fields process] \
            vdd [dict get $fields vdd] temp [dict get $fields temp]]
        foreach part {res cap hbt} {
            dict set corner $part [expr {[dict exists $fields $part] ? [dict get $fields $part] : "typ"}]
        }
        set parameters [expr {[dict exists $fields params] ? [dict get $fields params] : {}}]
        foreach key {vdrv vbias} {
            if {![dict exists $parameters $key]} {
                error "corner $name of $limits sets no $key"
            }
        }
        dict set corner params $parameters
        return $corner
    }
    error "$limits has no corner '$name'"
}

proc lineup_build::spice_settings {config} {
    foreach table [toml_tables $config spice] {
        set fields [lindex $table 1]
        foreach key {options include} {
            if {![dict exists $fields $key]} {
                error "\[spice\] of $config has no $key"
            }
        }
        return $fields
    }
    error "$config has no \[spice\] table"
}

# The lines that load the kit's models at the corner, in the order signoff writes them
proc lineup_build::model_lines {corner models} {
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_[dict get $corner res] \
            CAP cap_[dict get $corner cap] HBT hbt_[dict get $corner hbt] DIO dio_$diode] {
        lappend lines ".lib $models/corner$file.lib $section"
    }
    lappend lines ".include $models/sg13g2_bondpad.lib"
    return $lines
}

proc lineup_build::describe {corner} {
    set parameters [dict get $corner params]
    return [format "mos %s, hbt %s, res %s, cap %s, %s C, VPA %s V, VDRV %s V, VBIAS %s V" \
        [dict get $corner process] [dict get $corner hbt] [dict get $corner res] [dict get $corner cap] \
        [dict get $corner temp] [dict get $corner vdd] [dict get $parameters vdrv] [dict get $parameters vbias]]
}

# NETLISTS

# Cards with their continuation lines joined, comments and blank lines as they stand
proc lineup_build::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $cards] || [string index [lindex $cards end] 0] eq "*"} {
                error "continuation line '$line' follows no card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Ports of every .subckt in a netlist, names as written
proc lineup_build::subckt_ports {text} {
    set ports {}
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        set names {}
        foreach word [lrange $words 2 end] {
            if {[string match *=* $word]} {
                break
            }
            lappend names $word
        }
        dict set ports [string tolower [lindex $words 1]] $names
    }
    return $ports
}

# Element cards of one .subckt: name, nodes and, for a subcircuit call, its cell
proc lineup_build::elements {cards top} {
    set inside 0
    set found 0
    set elements {}
    set index -1
    foreach card $cards {
        incr index
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $top} {
            set inside 1
            set found 1
            set header $words
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match .ends* $first]} {
            set inside 0
            continue
        }
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        switch -glob -- $first {
            x* {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} {
                        break
                    }
                    lappend nodes $word
                }
                if {[llength $nodes] < 2} {
                    error "cannot read the call '$card' in $top"
                }
                set cell [string tolower [lindex $nodes end]]
                set nodes [lrange $nodes 0 end-1]
            }
            [rclvi]* {
                set cell [expr {[string match r* $first] ? "resistor" : ""}]
                set nodes [lrange $words 1 2]
            }
            default {
                error "cannot read the card '$card' in $top"
            }
        }
        lappend elements [dict create name $first card $index cell $cell nodes $nodes words $words]
    }
    if {!$found} {
        error "the top level holds no .subckt $top"
    }
    if {$inside} {
        error ".subckt $top has no .ends"
    }
    set ports {}
    foreach word [lrange $header 2 end] {
        if {[string match *=* $word]} {
            break
        }
        lappend ports $word
    }
    return [list $ports $elements]
}

proc lineup_build::port_index {ports cell port} {
    if {![dict exists $ports $cell]} {
        error "no netlist defines the cell $cell"
    }
    set index [lsearch -exact -nocase [dict get $ports $cell] $port]
    if {$index < 0} {
        error "cell $cell has no port $port"
    }
    return $index
}

# Every element terminal on a node, as {element index terminal}
proc lineup_build::terminals_on {elements node} {
    set found {}
    set index 0
    foreach element $elements {
        set terminal 0
        foreach name [dict get $element nodes] {
            if {[string equal -nocase $name $node]} {
                lappend found [list $index $terminal]
            }
            incr terminal
        }
        incr index
    }
    return $found
}

# Instrumented copy of the top level. Follows the RF path from RFIN to RFOUT through exactly the
# blocks in chain order and lines or buses between them, puts a 0 V sense at every boundary (the
# sense's current flows into the next element, or into the load at RFOUT) and one into each supply
# port. Returns the copy and the chain's description.
proc lineup_build::instrument {text ports {top poppy_vband}} {
    variable blocks
    variable rf_ports
    variable passives
    variable joins_previous
    variable supplies

    set cards [cards $text]
    set ports [dict merge $ports {resistor {a b}}]
    lassign [elements $cards $top] pins elements
    foreach pin {RFIN RFOUT VDRV VPA VBIAS} {
        if {[lsearch -exact -nocase $pins $pin] < 0} {
            error ".subckt $top has no pin $pin"
        }
    }

    # CHAIN
    set node RFIN
    set chain {}
    set previous ""
    set visited {}
    while {![string equal -nocase $node RFOUT]} {
        set key [string tolower $node]
        if {$key in $visited} {
            error "the RF path returns to $node"
        }
        lappend visited $key
        set users {}
        foreach terminal [terminals_on $elements $node] {
            if {$terminal ne $previous} {
                lappend users $terminal
            }
        }
        set names [lmap terminal $users {dict get [lindex $elements [lindex $terminal 0]] name}]
        if {[llength $users] != 1} {
            set from [expr {$previous eq "" ? "the pin" : [dict get [lindex $elements [lindex $previous 0]] name]}]
            error "boundary $node of $top connects [llength $users] elements after $from ([join $names {, }]), expected one"
        }
        lassign [lindex $users 0] index terminal
        set element [lindex $elements $index]
        set cell [dict get $element cell]
        if {![dict exists $rf_ports $cell]} {
            error "boundary $node of $top leads into [dict get $element name], a $cell, which is no block, line or bus"
        }
        lassign [dict get $rf_ports $cell] in_port out_port
        set in [port_index $ports $cell $in_port]
        set out [port_index $ports $cell $out_port]
        if {[llength [dict get $element nodes]] != [llength [dict get $ports $cell]]} {
            error "[dict get $element name] has [llength [dict get $element nodes]] nodes, $cell has [llength [dict get $ports $cell]] ports"
        }
        if {$terminal == $out && $cell in $passives} {
            lassign [list $out $in] in out
        }
        if {$terminal != $in} {
            error "boundary $node of $top reaches [dict get $element name] at its port [lindex [dict get $ports $cell] $terminal], not at its input $in_port"
        }
        lappend chain [list $index $in $out]
        set previous [list $index $out]
        set node [lindex [dict get $element nodes] $out]
    }
    set last [terminals_on $elements RFOUT]
    if {[llength $last] != 1} {
        error "RFOUT of $top connects [llength $last] elements, expected the last element of the chain alone"
    }

    # GROUPS
    set order {}
    set pending {}
    set groups {}
    foreach link $chain {
        set cell [dict get [lindex $elements [lindex $link 0]] cell]
        if {$cell in $passives} {
            lappend pending $link
            continue
        }
        lappend order $cell
        if {$cell in $joins_previous && [llength $groups]} {
            lset groups end 1 [concat [lindex $groups end 1] $pending]
            set pending {}
        }
        lappend groups [list $cell [concat $pending [list $link]]]
        set pending {}
    }
    if {$order ne $blocks} {
        error "the RF path of $top runs through [join $order {, }], expected [join $blocks {, }]"
    }
    lset groups end 1 [concat [lindex $groups end 1] $pending]

    # SENSES
    set added {}
    set description {}
    foreach group $groups {
        lassign $group block links
        foreach link $links {
            lassign $link index in out
            set element [lindex $elements $index]
            set from [string tolower [lindex [dict get $element nodes] $in]]
            set to [string tolower [lindex [dict get $element nodes] $out]]
            if {![regexp {^[a-z][a-z0-9_]*$} $from] || ![regexp {^[a-z][a-z0-9_]*$} $to]} {
                error "boundary $from or $to of $top is not a plain name"
            }
            set words [dict get $element words]
            lset words [expr {$in + 1}] lu_$from
            lappend added vlu_$from "vlu_$from [lindex [dict get $element nodes] $in] lu_$from 0"
            if {[string equal -nocase $to RFOUT]} {
                lset words [expr {$out + 1}] lu_$to
                lappend added vlu_$to "vlu_$to lu_$to [lindex [dict get $element nodes] $out] 0"
            }
            dict set elements_words $index $words
            lappend description [list element [dict get $element name] [dict get $element cell] $block $from $to]
        }
    }

    dict for {pin feeds} $supplies {
        set expected {}
        foreach {cell port name} $feeds {
            lappend expected $cell
        }
        set found {}
        foreach terminal [terminals_on $elements $pin] {
            lassign $terminal index position
            set element [lindex $elements $index]
            set cell [dict get $element cell]
            set match ""
            foreach {wanted port name} $feeds {
                if {$cell eq $wanted && $position == [port_index $ports $cell $port]} {
                    set match $name
                }
            }
            if {$match eq ""} {
                error "supply $pin of $top feeds [dict get $element name] at a port other than [join $expected { or }]"
            }
            if {[dict exists $elements_words $index]} {
                set words [dict get $elements_words $index]
            } else {
                set words [dict get $element words]
            }
            lset words [expr {$position + 1}] lu_dc_$match
            dict set elements_words $index $words
            lappend added vlu_dc_$match "vlu_dc_$match $pin lu_dc_$match 0"
            lappend found $cell
            lappend description [list supply $match [string tolower $pin] $cell]
        }
        if {[lsort $found] ne [lsort $expected]} {
            error "supply $pin of $top feeds [join [lsort $found] {, }], expected [join [lsort $expected] {, }]"
        }
    }

    # COPY
    set copy {}
    set inside 0
    set position 0
    set element_of_card {}
    set index 0
    foreach element $elements {
        dict set element_of_card [dict get $element card] $index
        incr index
    }
    foreach card $cards {
        if {[dict exists $element_of_card $position]} {
            set index [dict get $element_of_card $position]
            if {[dict exists $elements_words $index]} {
                set card [join [dict get $elements_words $index]]
            }
        }
        set words [regexp -all -inline {\S+} $card]
        if {[string tolower [lindex $words 0]] eq ".ends" && $inside} {
            lappend copy "* LINE-UP SENSES"
            foreach {name line} $added {
                lappend copy $line
            }
            set inside 0
        }
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string tolower [lindex $words 1]] eq $top} {
            set inside 1
        }
        lappend copy $card
        incr position
    }
    set lines [lmap entry $description {join $entry " "}]
    return [list [join $copy \n] [join $lines \n]]
}

# DECKS

# The deck lines of benches/psat.sp: up to its fixture, and from there up to .control
proc lineup_build::psat_parts {text copy} {
    set head {}
    set stimulus {}
    set part head
    set seen {}
    foreach line [lrange [split $text \n] 1 end] {
        set trimmed [string trim $line]
        if {$trimmed eq ".control"} {
            lappend seen control
            break
        }
        if {$trimmed eq ".include spice/poppy_vband.spice"} {
            lappend seen top
            set line ".include $copy"
        } elseif {[regexp {^\.include benches/(\S+)$} $trimmed -> file]} {
            lappend seen fixture
            lappend head ".include [file normalize benches/$file]"
            set part stimulus
            continue
        } elseif {[regexp {^vpav } $trimmed]} {
            lappend seen staircase
        } elseif {[regexp {^\.tran } $trimmed]} {
            lappend seen tran
        }
        lappend $part $line
    }
    foreach piece {top fixture staircase tran control} {
        if {[llength [lsearch -all -exact $seen $piece]] != 1} {
            error "benches/psat.sp holds [llength [lsearch -all -exact $seen $piece]] of its $piece line, the line-up expects one"
        }
    }
    return [list [join $head \n] [join $stimulus \n]]
}

proc lineup_build::chain_of {description} {
    set boundaries {}
    set supplies {}
    foreach line [split $description \n] {
        switch -- [lindex $line 0] {
            element {
                lassign $line - name cell block from to
                if {$from ni $boundaries} {
                    lappend boundaries $from
                }
                set last $to
            }
            supply {
                lappend supplies [lindex $line 1]
            }
        }
    }
    lappend boundaries $last
    return [list $boundaries $supplies]
}

proc lineup_build::ac_deck {title head description} {
    lassign [chain_of $description] boundaries supplies
    set lines [list "* $title" $head \
        "" "* SMALL-SIGNAL SOURCE" "* 1 V EMF behind 50 ohm, no drive in the operating point and the transient" \
        "vrf rf_emf 0 dc 0 ac 1" "rsrc rf_emf rfin 50" "" ".control" \
        "* OPERATING POINT" "* supply currents of every stage, enabled, no drive" "op"]
    foreach supply $supplies {
        lappend lines "let op_$supply = i(v.xdut.vlu_dc_$supply)" "print op_$supply"
    }
    lappend lines "" "* 60 GHZ" "* power that crosses every boundary towards RFOUT, in W for 1 V of EMF" \
        "ac lin 1 60g 60g" "let ac_available = 1/(8*50)" "print ac_available"
    foreach boundary $boundaries {
        lappend lines "let ac_$boundary = 0.5*real(v(xdut.lu_$boundary)*conj(i(v.xdut.vlu_$boundary)))" \
            "print ac_$boundary"
    }
    lappend lines "" "* SAME STATE IN A TRANSIENT" \
        "* 2 ns from the operating point with no drive; an operating point that is no DC solution drifts" \
        "tran 1p 2n 0 1p"
    foreach supply $supplies {
        lappend lines "meas tran meas_$supply avg i(v.xdut.vlu_dc_$supply) from=1.5n to=2n" \
            "let tr_$supply = meas_$supply" "print tr_$supply"
    }
    lappend lines "rusage time" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc lineup_build::staircase_deck {title head stimulus description output} {
    lassign [chain_of $description] boundaries supplies
    set saves {pav}
    set lets {}
    set columns {pav}
    foreach boundary $boundaries {
        lappend saves xdut.lu_$boundary v.xdut.vlu_$boundary#branch
        lappend lets "let v_$boundary = v(xdut.lu_$boundary)" "let i_$boundary = i(v.xdut.vlu_$boundary)"
        lappend columns v_$boundary i_$boundary
    }
    foreach supply $supplies {
        lappend saves xdut.lu_dc_$supply v.xdut.vlu_dc_$supply#branch
        lappend lets "let vdc_$supply = v(xdut.lu_dc_$supply)" "let idc_$supply = i(v.xdut.vlu_dc_$supply)"
        lappend columns vdc_$supply idc_$supply
    }
    set lines [list "* $title" $head $stimulus ".control" "save $saves" "run" "rusage time" "linearize" \
        "set wr_singlescale" "set wr_vecnames" {*}$lets "wrdata $output $columns" ".endc" ".end"]
    return "[join $lines \n]\n"
}

# RUNS

# The lines of an ngspice log that make its results worthless
proc lineup_build::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|failed!|^\s*warning: .*(singular|gmin|source stepping)|transient op|undefined|unable to open} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc lineup_build::run_deck {dir deck} {
    set log [file rootname $deck].log
    set times [file rootname $deck].cpu
    file delete -force $dir/$log $dir/$times
    set status [catch {exec sh -c "cd '$dir' && /usr/bin/time -f '%U %S %e' -o '$times' ngspice -b '$deck' > '$log' 2>&1"} message]
    set text [read_text $dir/$log]
    set errors [log_errors $text]
    if {$status || [llength $errors]} {
        set shown [lrange $errors 0 4]
        if {![llength $shown]} {
            set shown [list $message]
        }
        error "ngspice failed on $dir/$deck: [join $shown {; }]"
    }
    return [cpu_of $dir/$times]
}

proc lineup_build::cpu_of {path} {
    set words [regexp -all -inline {\S+} [lindex [split [string trim [read_text $path]] \n] end]]
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]} {
        error "$path holds no CPU time"
    }
    lassign $words user system wall
    return [list [expr {$user + $system}] $wall]
}

proc lineup_build::git_state {path} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "outside git"
    }
    if {[catch {exec git status --porcelain -- {*}$path} changed] || $changed ne ""} {
        return "commit $commit with uncommitted changes to [join [lmap line [split $changed \n] {lindex $line end}] {, }]"
    }
    return "commit $commit"
}

# MAIN

proc lineup_build::main {arguments} {
    set post_only [expr {"--post" in $arguments}]
    set arguments [lsearch -all -inline -not -exact $arguments --post]
    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/lineup.tcl ?CORNER? ?--post?"
    }
    set name [expr {[llength $arguments] ? [lindex $arguments 0] : "tt"}]
    set root [pwd]
    set corner [corner signoff/poppy_vband.limits.toml $name]
    set settings [spice_settings signoff/poppy_vband.toml]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set dir build/lineup/$name
    file mkdir $dir
    set copy $root/$dir/poppy_vband_lineup.spice
    set title "line-up of poppy_vband at $name"
    set sources {spice benches/psat.sp benches/fixture.inc benches/lineup.tcl scripts/lineup.tcl xschem layout}
    set drawn build/extracted/pa_core_active.spice
    if {!$post_only} {
        # NETLISTS
        # the leaf cells' schematic netlists and the drawn core without its shorted dummies, as signoff simulates them
        set leaves {}
        foreach cell {pa_bias pa_match_in pa_predriver pa_driver pa_interstage pa_match_out} {
            lappend leaves build/xschem/$cell.spice
        }
        foreach netlist [concat $leaves [list $drawn]] {
            if {![file isfile $netlist]} {
                error "$netlist is missing: run make netlists extracted first"
            }
        }
        foreach source {layout/pa_core.tcl layout/devices.py build/layout/pa_core.gds} {
            if {[file exists $source] && [file mtime $source] > [file mtime $drawn]} {
                error "$drawn is older than $source: run make extracted first"
            }
        }
        set netlists [concat $leaves [list $drawn]]
        set ports {}
        foreach netlist [concat $netlists [dict get $settings include] [list spice/poppy_vband.spice]] {
            set ports [dict merge $ports [subckt_ports [read_text $netlist]]]
        }

        foreach file [glob -nocomplain -directory $dir *] {
            file delete -force $file
        }

        # what made the runs, and the state of their sources when they started
        if {[info exists ::env(MAKELEVEL)]} {
            set command "make lineup CORNER=$name"
        } else {
            set command "tclsh scripts/lineup.tcl $name"
        }
        set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        write_text $dir/run.txt "[list command $command]\n[list started $started]\n[list sources [git_state $sources]]\n"
        lassign [instrument [read_text spice/poppy_vband.spice] $ports] text description
        write_text $copy "* poppy_vband with 0 V senses at every block boundary, written by scripts/lineup.tcl\n$text\n"
        write_text $dir/chain.txt "$description\n"

        # HEADER AND START-UP FILE
        # as signoff writes them for the corner, with the netlists that it simulates
        set header [model_lines $corner $models]
        lappend header ".option seed=1 [dict get $settings options]" ".temp [dict get $corner temp]" \
            ".param vdd=[dict get $corner vdd]"
        dict for {key value} [dict get $corner params] {
            lappend header ".param $key=$value"
        }
        foreach file [concat [dict get $settings include] $netlists] {
            lappend header ".include $root/$file"
        }
        set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
        foreach osdi [lsort [glob -nocomplain $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
            lappend init "osdi $osdi"
        }
        write_text $dir/.spiceinit "[join $init \n]\n"

        lassign [psat_parts [read_text benches/psat.sp] $copy] head stimulus
        set head "[join $header \n]\n$head"
        write_text $dir/ac.sp [ac_deck "$title: enabled operating point and 60 GHz AC" $head $description]
        write_text $dir/staircase.sp [staircase_deck "$title: the psat staircase" $head $stimulus $description lineup.txt]

        puts "lineup $name: AC deck"
        flush stdout
        run_deck $dir ac.sp
        puts "lineup $name: staircase deck"
        flush stdout
        run_deck $dir staircase.sp
    }
    foreach file {run.txt chain.txt ac.log lineup.txt ac.cpu staircase.cpu} {
        if {![file isfile $dir/$file]} {
            error "$dir/$file is missing: run without --post"
        }
    }
    lassign [cpu_of $dir/ac.cpu] ac_cpu ac_wall
    lassign [cpu_of $dir/staircase.cpu] stair_cpu stair_wall

    # TABLES
    file delete -force $dir/lineup.md
    if {[catch {exec [info nameofexecutable] benches/lineup.tcl $dir/chain.txt $dir/ac.log $dir/lineup.txt 60e9 60 2>@1} tables]} {
        set shown [lsearch -inline -glob [split $tables \n] "error: *"]
        if {$shown eq ""} {
            set shown [lindex [split [string trim $tables] \n] end]
        }
        error "benches/lineup.tcl failed on the runs in $dir: [regsub {^error: } $shown {}]"
    }
    set run [read_text $dir/run.txt]
    foreach key {command started sources} {
        if {[catch {dict get $run $key} value]} {
            error "$dir/run.txt does not say the runs' $key"
        }
        set $key $value
    }
    if {![regexp {ngspice-\S+} [exec ngspice -v] version]} {
        set version ngspice
    }
    set finished [clock format [file mtime $dir/lineup.txt] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set made "Made by `$command` (scripts/lineup.tcl, tables by benches/lineup.tcl), $version runs from $started to $finished."
    if {$post_only} {
        append made " Tables read again from those runs by `tclsh scripts/lineup.tcl $name --post`."
    }
    set heading [list "# Line-up of poppy_vband at $name" "" $made \
        "Corner $name: [describe $corner]." \
        "Netlist: pa_core extracted ($drawn), other blocks schematic (build/xschem), top level spice/poppy_vband.spice with a 0 V sense at every boundary ($dir/poppy_vband_lineup.spice)." \
        "Sources when the runs started: $sources." \
        [format "CPU: %.0f s for the AC deck (%s/ac.sp), %.0f s for the staircase (%s/staircase.sp)." $ac_cpu $dir $stair_cpu $dir] ""]
    set text "[join $heading \n]\n[string trimright $tables]\n"
    write_text $dir/lineup.md $text
    puts -nonewline $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lineup_build::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
