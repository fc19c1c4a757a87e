# CORE BUSES
# The core, share, bias, unit waveform and model benches drive the drawn core without the top
# level, so they carry copies of its three bus sections and their resistors, which must stay
# equal to the top level's.

proc bus_lines {path} {
    global root
    set channel [open [file join $root $path]]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^x(lbb|lcb|lcee)\s+\S+\s+\S+\s+ind_q15\s+(.*)$} $line -> bus values]} {
            dict set lines $bus [regexp -all -inline {\S+} $values]
        } elseif {[regexp {^r(lbb|lcb|lcee)\s+\S+\s+\S+\s+(\S+)$} $line -> bus value]} {
            dict set lines r$bus $value
        }
    }
    close $channel
    return $lines
}

proc same_buses {path} {
    set top [bus_lines spice/poppy_vband.spice]
    same [lsort [dict keys $top]] {lbb lcb lcee rlcee} "bus sections of the top level"
    set copy [bus_lines $path]
    foreach bus {lbb lcb lcee rlcee} {
        if {![dict exists $copy $bus]} {
            error "$path has no x$bus section"
        }
        same [dict get $copy $bus] [dict get $top $bus] "x$bus of $path"
    }
}

test buses_core_bench {same_buses benches/core.sp}
test buses_share_bench {same_buses benches/share.sp}
test buses_bias_fixture {same_buses benches/blocks/bias_fixture.sp}
test buses_unit_waves {same_buses benches/blocks/unit_waves_tt.sp}
test buses_model_bias {same_buses benches/model/bias.sp}
test buses_model_chain {same_buses benches/model/chain.sp}
