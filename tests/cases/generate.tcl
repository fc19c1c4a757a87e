# This script generated the synthetic tables in this folder (tclsh tests/cases/generate.tcl).
# They follow the wrdata layout of the decks (wr_vecnames, wr_singlescale) with 16 samples a
# period at 60 GHz to keep them small.

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]
set frequency 60e9
set samples 16
set step [expr {1.0 / ($samples * $frequency)}]

# WRITERS

proc write_table {name names rows} {
    set channel [open [file join $::folder $name] w]
    set header " "
    foreach column $names {
        append header [format %-16s $column]
    }
    puts $channel $header
    foreach row $rows {
        set line " "
        foreach value $row {
            append line [format "% .8e " $value]
        }
        puts $channel $line
    }
    close $channel
}

proc amplitude_of {dbm} {
    return [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# PSAT

set psat_names {time pav vout vpa ipa vdrv idrv vbias ibias vdrvc vtop itop isw vcasb
    vmid1 vmid2 vmid3 vmid4 vbpre vbdrv vbsw vbcas ie_pre ie_drv ie_core icdrv vce_drv vce_sw1 vce_cas1
    vswb iswb vstack}

# isw over one period: rise over 4 samples, fall over 6
set switch_shape {0 0 0 0 0 0.25 0.5 0.75 1 1}
for {set j 10} {$j < 16} {incr j} {
    lappend switch_shape [expr {(15 - $j) / 6.0}]
}
set middle_on {0.30 0.45 0.35 0.40}

# Each level is {pav pout options}, periods per level include one start-up period
proc psat_rows {levels periods skip} {
    global pi samples step switch_shape middle_on
    set rows {}
    set row 0
    set saturated [lindex $levels end 0]
    set lowest [lindex $levels 0 0]
    foreach level $levels {
        lassign $level pav pout options
        set options [dict merge {settle 0.0 spur {} sat 0 spike {}} $options]
        set amplitude [amplitude_of $pout]
        for {set index 0} {$index < $periods * $samples} {incr index} {
            set period [expr {$index / $samples}]
            set j [expr {$index % $samples}]
            set theta [expr {2.0 * $pi * $j / $samples}]
            set sat [dict get $options sat]

            # output, with a step between the windows or a tone at f0/2
            set a $amplitude
            if {$period <= ($periods - 1) / 2} {
                set a [expr {$amplitude * pow(10.0, -[dict get $options settle] / 20.0)}]
            }
            set vout [expr {$a * cos($theta)}]
            if {[dict get $options spur] ne ""} {
                set tone [expr {$amplitude * pow(10.0, [dict get $options spur] / 20.0)}]
                set vout [expr {$vout + $tone * cos($pi * $index / $samples)}]
            }

            # supplies
            set vpa [expr {0.76 + 0.01 * cos($theta)}]
            set ipa [expr {0.04 + 0.004 * cos($theta)}]
            set idrv [expr {0.03 + 0.005 * cos(2.0 * $theta)}]

            # driver, top node and switch
            set vdrvc [expr {0.65 - 0.5 * cos($theta) - 0.1 * cos(3.0 * $theta)}]
            set vtop [expr {0.76 + 1.2 * cos($theta)}]
            set itop [expr {0.03 + 0.04 * cos($theta - 0.3)}]
            set isw [expr {0.1 * [lindex $switch_shape $j]}]
            set middles {}
            foreach value $middle_on {
                lappend middles [expr {$j >= 6 && $j <= 12 ? $value : 1.3}]
            }

            # bias nodes move at the Psat level only
            set vbdrv [expr {$sat ? 0.86 : 0.85}]
            set vbsw [expr {$sat ? 0.785 : 0.80}]
            set vbcas [expr {$sat ? 1.404 : 1.40}]
            set vbpre [expr {$sat ? 0.825 : 0.83}]

            # emitter currents, idle at the lowest level only
            set low [expr {$pav == $lowest}]
            set ie_pre [expr {$low ? 0.012 : 0.015}]
            set ie_drv [expr {$low ? 0.008 : 0.020}]
            set ie_core [expr {$low ? 0.010 : 0.050}]

            # driver collectors, in phase with the collector's low point
            set icdrv [expr {0.02 + 0.03 * cos($theta)}]

            # stress, with a start-up spike outside the windows
            set vce_drv [expr {0.65 + 0.6 * cos($theta)}]
            set vce_sw1 [expr {0.4 + ($sat ? 0.55 : 0.5) * cos($theta)}]
            set vce_cas1 [expr {0.7 + ($sat ? 0.6 : 0.5) * cos($theta)}]
            if {$period == 0 && $j == 3 && [dict get $options spike] ne ""} {
                set vce_cas1 [dict get $options spike]
            }

            # switch bases, and the stack above its emitters, lowest at the Psat level
            set vswb [expr {0.8 + 0.2 * cos($theta)}]
            set iswb [expr {0.001 + 0.05 * cos($theta - 0.5)}]
            set vstack [expr {($sat ? 0.5 : 0.55) + 0.3 * cos($theta)}]

            set values [list [expr {$row * $step}] $pav $vout $vpa $ipa 0.65 $idrv 3.3 0.0005 \
                $vdrvc $vtop $itop $isw 1.4 {*}$middles $vbpre $vbdrv $vbsw $vbcas $ie_pre $ie_drv $ie_core $icdrv \
                $vce_drv $vce_sw1 $vce_cas1 $vswb $iswb $vstack]
            if {$skip ne ""} {
                set values [lreplace $values $skip $skip]
            }
            lappend rows $values
            incr row
        }
    }
    return $rows
}

set small {
    {-10 1.0 {spike 2.0}}
    {-4 7.0 {}}
    {0 10.2 {}}
    {2 10.8 {spur -35.0}}
    {4 11.6 {settle 0.03}}
    {6 12.0 {sat 1 spike 1.8}}
}
write_table psat_small.txt $psat_names [psat_rows $small 5 ""]

set past {
    {-10 11.5 {}}
    {-5 12.0 {}}
    {0 11.8 {sat 1}}
}
write_table psat_past.txt $psat_names [psat_rows $past 3 ""]
write_table psat_novout.txt [lreplace $psat_names 2 2] [psat_rows $past 3 2]

# WAKEUP

# EN ramps over one period at each edge {period rising|falling}, starting low unless the first
# edge falls. vout follows a per-period amplitude, and each spike {column period step} lifts the
# first sample of one period.
proc wakeup_rows {periods edges shape spikes {skip ""}} {
    global pi samples step
    set amplitude [amplitude_of 0.0]
    set rows {}
    for {set row 0} {$row < $periods * $samples} {incr row} {
        set period [expr {$row / $samples}]
        set theta [expr {2.0 * $pi * ($row % $samples) / $samples}]

        # enable
        set en [expr {[lindex $edges 0 1] eq "falling" ? 3.3 : 0.0}]
        foreach edge $edges {
            lassign $edge edge_period direction
            set fraction [expr {min(($row - $edge_period * $samples) / double($samples), 1.0)}]
            if {$fraction > 0.0} {
                set en [expr {3.3 * ($direction eq "rising" ? $fraction : 1.0 - $fraction)}]
            }
        }

        # stress
        set column(vce_drv) [expr {0.6 + 0.5 * cos($theta)}]
        set column(vce_sw1) [expr {0.5 + 0.6 * cos($theta)}]
        set column(vce_cas1) [expr {0.6 + 0.6 * cos($theta)}]
        foreach spike $spikes {
            lassign $spike name spike_period lift
            if {$period == $spike_period && $row % $samples == 0} {
                set column($name) [expr {$column($name) + $lift}]
            }
        }

        set values [list [expr {$row * $step}] $en [expr {[apply $shape $period] * $amplitude * cos($theta)}] \
            $column(vce_drv) $column(vce_sw1) $column(vce_cas1)]
        if {$skip ne ""} {
            set values [lreplace $values $skip $skip]
        }
        lappend rows $values
    }
    return $rows
}

set wakeup_names {time en vout vce_drv vce_sw1 vce_cas1}
proc wakeup_table {name periods edges shape spikes {skip ""}} {
    set names $::wakeup_names
    if {$skip ne ""} {
        set names [lreplace $names $skip $skip]
    }
    write_table $name $names [wakeup_rows $periods $edges $shape $spikes $skip]
}

# Settling ends with period 8 (lo), 10 (mid), 13 (hi) and 47 (re-enable after EN rises over
# period 44). Power steps by +0.3 dB at period 32 (mid), -0.1 dB at period 30 (hi) and -0.2 dB
# at period 72 (re-enable), so each drift is one step.
set lo_shape {{period} {
    expr {$period < 4 ? 0.01 : $period < 7 ? 0.5 : $period < 9 ? 0.85 : $period < 11 ? 0.9 : 1.0}
}}
set mid_shape {{period} {
    expr {$period < 4 ? 0.01 : $period < 8 ? 0.6 : $period < 11 ? 0.8 : $period < 32 ? 1.0 : pow(10.0, 0.3 / 20.0)}
}}
set hi_shape {{period} {
    expr {$period < 4 ? 0.01 : $period < 9 ? 0.5 : $period < 14 ? 1.15 : $period < 30 ? 1.0
        : $period < 34 ? pow(10.0, -0.1 / 20.0) : $period < 45 ? 0.01 : $period < 48 ? 0.7
        : $period < 72 ? 1.0 : pow(10.0, -0.2 / 20.0)}
}}
set rise {{3 rising}}
wakeup_table wakeup_lo.txt 40 $rise $lo_shape {{vce_cas1 20 0.22}}
wakeup_table wakeup_mid.txt 40 $rise $mid_shape {{vce_sw1 25 0.22}}
wakeup_table wakeup_hi.txt 80 {{3 rising} {34 falling} {44 rising}} $hi_shape \
    {{vce_cas1 40 0.28} {vce_drv 60 0.25}}

# slower than every edge above, settled after period 16
wakeup_table wakeup_slow.txt 40 $rise {{period} {
    expr {$period < 4 ? 0.01 : $period < 17 ? 0.6 : 1.0}
}} {}

# alternates by 2.4 dB up to the end
wakeup_table wakeup_unsettled.txt 40 $rise {{period} {
    expr {$period < 4 ? 0.01 : $period < 11 ? 0.5 : pow(10.0, ($period % 2 ? 1.2 : -1.2) / 20.0)}
}} {}

# EN high from the start and falls once
wakeup_table wakeup_noedge.txt 40 {{34 falling}} {{period} {expr {1.0}}} {}

# broken tables
wakeup_table wakeup_novout.txt 40 $rise $mid_shape {} 2
wakeup_table wakeup_nosw1.txt 40 $rise $mid_shape {} 4
set channel [open [file join $folder wakeup_lo.txt]]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
foreach {name edited} [list \
        wakeup_garbled.txt [lreplace $lines 200 200 [regsub {^(\s*\S+\s+\S+\s+)\S+} [lindex $lines 200] {\10.1.2}]] \
        wakeup_truncated.txt [lreplace $lines end end [string range [lindex $lines end] 0 40]]] {
    set channel [open [file join $folder $name] w]
    puts $channel [join $edited \n]
    close $channel
}

# SHARE

set rows {}
for {set row 0} {$row < 6 * $samples} {incr row} {
    set theta [expr {2.0 * $pi * ($row % $samples) / $samples}]
    set ic1 [expr {$row < 2 * $samples ? 0.05 : 0.010 + 0.004 * cos($theta)}]
    lappend rows [list [expr {$row * $step}] $ic1 [expr {0.011 + 0.003 * cos(2.0 * $theta)}] 0.0095 \
        [expr {0.0098 + 0.001 * sin($theta)}]]
}
write_table share_small.txt {time ic1 ic2 ic3 ic4} $rows

# SMALL TABLES

set rows {}
for {set row 0} {$row < 32} {incr row} {
    set theta [expr {2.0 * $pi * $row / $samples}]
    lappend rows [list [expr {$row * $step}] [expr {0.5 * cos($theta)}] [expr {1.0 + 0.1 * $row}]]
}
write_table table_good.txt {time a b} $rows

set channel [open [file join $folder table_good.txt]]
set good [split [string trimright [read $channel] \n] \n]
close $channel

proc write_lines {name lines} {
    set channel [open [file join $::folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# STAGE PULL
# Two drive levels of 3 periods each. Each level is {pav top_current efficiency_weight}: the
# supply current sets the efficiency, so one file has its best level first and the other last.
set stage_names {time pav vswb iswb vtop itop vstack ipa vpav isw
    vce_sw1 vce_sw2 vce_sw3 vce_sw4 vce_cas1 vce_cas2 vce_cas3 vce_cas4}
proc stage_rows {levels skip} {
    global pi samples step
    set rows {}
    set row 0
    foreach level $levels {
        lassign $level pav current supply
        for {set index 0} {$index < 3 * $samples} {incr index} {
            set theta [expr {2.0 * $pi * ($index % $samples) / $samples}]
            set vtop [expr {0.76 + 0.5 * cos($theta)}]
            set itop [expr {$current * cos($theta - 0.6)}]
            set vswb [expr {0.8 + 0.2 * cos($theta)}]
            set iswb [expr {0.01 * cos($theta - 0.5)}]
            set vstack [expr {0.5 + 0.3 * cos($theta)}]
            set isw [expr {0.05 + 0.06 * cos($theta)}]
            set units {}
            foreach unit {1 2 3 4} {
                lappend units [expr {0.4 + 0.1 * $unit * $current / 0.05 + 0.3 * cos($theta)}]
            }
            foreach unit {1 2 3 4} {
                lappend units [expr {0.7 + 0.05 * (5 - $unit) + 0.4 * cos($theta)}]
            }
            set values [list [expr {$row * $step}] $pav $vswb $iswb $vtop $itop $vstack $supply 0.76 $isw {*}$units]
            if {$skip ne ""} {
                set values [lreplace $values $skip $skip]
            }
            lappend rows $values
            incr row
        }
    }
    return $rows
}
write_table stage_rising.txt $stage_names [stage_rows {{4 0.03 0.05} {8 0.05 0.05}} ""]
write_table stage_falling.txt $stage_names [stage_rows {{4 0.03 0.02} {8 0.05 0.05}} ""]
write_table stage_novtop.txt [lreplace $stage_names 4 4] [stage_rows {{4 0.03 0.05} {8 0.05 0.05}} 4]

# each garbled table breaks one rule of the layout
write_lines table_truncated.txt [lreplace $good end end [string range [lindex $good end] 0 24]]
write_lines table_ragged.txt [lreplace $good 10 10 "[lindex $good 10] 1.00000000e+00"]
write_lines table_garbled.txt [lreplace $good 12 12 [string map {e-01 e-0x} [lindex $good 12]]]
write_lines table_nan.txt [lreplace $good 7 7 [regsub {^(\s*\S+\s+)\S+} [lindex $good 7] {\1nan}]]
write_lines table_blank.txt [linsert $good 15 ""]
write_lines table_noheader.txt [lrange $good 1 end]
proc move_time {lines index time} {
    return [lreplace $lines $index $index [regsub {^\s*\S+} [lindex $lines $index] [format " % .8e" $time]]]
}
write_lines table_backwards.txt [move_time $good 10 [expr {7 * $step}]]
write_lines table_nonuniform.txt [move_time $good 21 [expr {20.1 * $step}]]
write_lines table_header_only.txt [lrange $good 0 0]
close [open [file join $folder table_empty.txt] w]
