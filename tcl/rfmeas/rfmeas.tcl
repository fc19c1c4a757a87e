package require Tcl 8.6
package provide rfmeas 1.0

namespace eval rfmeas {
    variable pi [expr {acos(-1.0)}]
    variable uniformity 1e-3      ;# time step, relative
    variable whole 1e-6           ;# samples per period, relative
    variable trig
}

# TABLES

proc rfmeas::table_read {path {columns {}} {ranges {}}} {
    if {![file exists $path]} {
        error "no such file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -buffersize 1048576
    try {
        return [ReadRows $channel $path $columns $ranges]
    } finally {
        close $channel
    }
}

proc rfmeas::ReadRows {channel path columns ranges} {
    variable uniformity

    # header
    if {[gets $channel header] < 0} {
        error "$path is empty"
    }
    if {[catch {llength $header} width] || $width == 0} {
        error "$path has no header line"
    }
    set names [lrange $header 0 end]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line (its first line holds numbers)"
        }
    }
    if {[lindex $names 0] ne "time"} {
        error "$path starts with column [lindex $names 0], not time"
    }
    if {[llength [lsort -unique $names]] != $width} {
        error "$path repeats a column name"
    }
    if {![llength $columns]} {
        set columns $names
    }
    set indexes {}
    foreach name $columns {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        lappend indexes $index
    }

    # row ranges to keep
    set kept [KeptRanges $ranges]
    set pending $kept
    lassign [lindex $pending 0] keep_first keep_last
    set pending [lrange $pending 1 end]
    set slots [lsearch -all $indexes *]
    foreach slot $slots {
        set data($slot) {}
    }

    # rows
    set row 0
    set line_number 1
    set blank 0
    set start 0.0
    set previous 0.0
    set step 0.0
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[catch {llength $line} count]} {
            error "$path line $line_number is garbled"
        }
        if {$count == 0} {
            incr blank
            continue
        }
        if {$blank} {
            error "$path has a blank line before line $line_number"
        }
        if {$count != $width} {
            error "$path line $line_number is garbled or truncated (expected $width fields)"
        }
        if {[catch {::tcl::mathop::+ {*}$line} sum] || abs($sum) > 1e300} {
            error "$path line $line_number holds a field that is not a finite number"
        }

        set time [lindex $line 0]
        if {$row == 0} {
            set start $time
        } elseif {$row == 1} {
            set step [expr {$time - $start}]
            if {$step <= 0.0} {
                error "$path time does not increase at line $line_number"
            }
        } elseif {$time <= $previous} {
            error "$path time does not increase at line $line_number"
        } elseif {abs($time - $previous - $step) > $uniformity * $step} {
            error "$path time is not uniform at line $line_number (step [expr {$time - $previous}], first step $step)"
        }
        set previous $time

        if {$row >= $keep_first && $row <= $keep_last} {
            foreach slot $slots index $indexes {
                lappend data($slot) [lindex $line $index]
            }
            if {$row == $keep_last && [llength $pending]} {
                lassign [lindex $pending 0] keep_first keep_last
                set pending [lrange $pending 1 end]
            }
        }
        incr row
    }

    if {$row < 2} {
        error "$path holds $row rows, too few to give a time step"
    }
    if {[llength $ranges] == 0} {
        set kept [list [list 0 [expr {$row - 1}] 0]]
    }
    set last [lindex $kept end 1]
    if {$last >= $row} {
        error "$path holds $row rows, rows up to $last were asked for"
    }

    set table [dict create path $path names $names rows $row start $start \
        step [expr {($previous - $start) / ($row - 1)}] ranges $kept columns {}]
    foreach slot $slots name $columns {
        dict set table columns $name $data($slot)
    }
    return $table
}

# Sort and merge requested ranges and give each its offset in the kept data
proc rfmeas::KeptRanges {ranges} {
    if {![llength $ranges]} {
        return [list [list 0 [expr {1 << 62}] 0]]
    }
    set merged {}
    foreach range [lsort -integer -index 0 $ranges] {
        lassign $range first last
        if {![string is integer -strict $first] || ![string is integer -strict $last] \
                || $first < 0 || $last < $first} {
            error "bad row range $range"
        }
        if {[llength $merged] && $first <= [lindex $merged end 1] + 1} {
            if {$last > [lindex $merged end 1]} {
                lset merged end 1 $last
            }
        } else {
            lappend merged [list $first $last]
        }
    }
    set kept {}
    set offset 0
    foreach range $merged {
        lassign $range first last
        lappend kept [list $first $last $offset]
        incr offset [expr {$last - $first + 1}]
    }
    return $kept
}

proc rfmeas::table_column {table name {first {}} {last {}}} {
    if {![dict exists $table columns $name]} {
        error "column $name was not read from [dict get $table path]"
    }
    set values [dict get $table columns $name]
    if {$first eq ""} {
        return $values
    }
    foreach range [dict get $table ranges] {
        lassign $range kept_first kept_last offset
        if {$first >= $kept_first && $last <= $kept_last} {
            return [lrange $values [expr {$first - $kept_first + $offset}] \
                [expr {$last - $kept_first + $offset}]]
        }
    }
    error "rows $first to $last of $name were not read"
}

proc rfmeas::samples_per_period {step frequency} {
    variable whole
    if {$step <= 0.0 || $frequency <= 0.0} {
        error "time step $step and carrier $frequency must be positive"
    }
    set exact [expr {1.0 / ($step * $frequency)}]
    set samples [expr {round($exact)}]
    if {$samples < 2 || abs($exact - $samples) > $whole * $exact} {
        error "a carrier period holds [format %.6f $exact] samples, not a whole number"
    }
    return $samples
}

# Relative names are looked up in the run folder
proc rfmeas::run_file {name} {
    if {[file pathtype $name] ne "relative"} {
        return $name
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return [file join [pwd] $name]
}

proc rfmeas::check_arguments {frequency periods} {
    if {![string is double -strict $frequency] || $frequency <= 0.0} {
        error "F0 must be a positive frequency in Hz, not '$frequency'"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "W must be a whole number of periods, not '$periods'"
    }
}

# Files, then F0 and W. With only F0 and W the defaults name the files.
proc rfmeas::post_arguments {arguments defaults usage} {
    set count [llength $arguments]
    if {$count == 2} {
        set arguments [concat $defaults $arguments]
    } elseif {$count != [llength $defaults] + 2} {
        error "usage: $usage"
    }
    rfmeas::check_arguments {*}[lrange $arguments end-1 end]
    return $arguments
}

proc rfmeas::figure_lines {pairs} {
    set lines {}
    foreach {name value} $pairs {
        lappend lines [format "%s = %.4f" $name $value]
    }
    return $lines
}

# A post script's last step: its figures, or one error line and exit code 1.
proc rfmeas::post_main {command} {
    if {[catch {uplevel #0 $command} lines]} {
        puts "error: $lines"
        exit 1
    }
    puts [join $lines \n]
}

# LEVELS AND WINDOWS

# Runs shorter than the given number of rows are ramps between levels and are dropped.
# Values within the tolerance count as one level, because linearize leaves about 1e-10 of jitter on a flat PWL.
proc rfmeas::levels {values {shortest 1} {tolerance 1e-6}} {
    set levels {}
    set count [llength $values]
    if {!$count} {
        error "no rows to split into levels"
    }
    set first 0
    set current [lindex $values 0]
    for {set row 1} {$row <= $count} {incr row} {
        if {$row < $count && abs([lindex $values $row] - $current) <= $tolerance} {
            continue
        }
        if {$row - $first >= $shortest} {
            lappend levels [list $current $first [expr {$row - 1}]]
        }
        set first $row
        set current [lindex $values $row]
    }
    return $levels
}

proc rfmeas::windows {first last length {count 2}} {
    if {$length < 1 || $count < 1} {
        error "window length $length and count $count must be positive"
    }
    set rows [expr {$last - $first + 1}]
    if {$rows < $length * $count} {
        error "rows $first to $last hold $rows samples, fewer than $count windows of $length"
    }
    set windows {}
    for {set index $count} {$index > 0} {incr index -1} {
        set end [expr {$last - ($index - 1) * $length}]
        lappend windows [list [expr {$end - $length + 1}] $end]
    }
    return $windows
}

# A drive staircase in a run's table: its levels and the last two windows of each level
proc rfmeas::staircase {path frequency periods} {
    set scan [rfmeas::table_read $path {time pav}]
    set samples [rfmeas::samples_per_period [dict get $scan step] $frequency]
    set length [expr {$periods * $samples}]
    set levels [rfmeas::levels [rfmeas::table_column $scan pav] $samples]
    if {[llength $levels] < 2} {
        error "$path holds [llength $levels] drive level, a staircase needs two or more"
    }
    set windows {}
    foreach level $levels {
        lassign $level pav first last
        if {[dict exists $windows $pav]} {
            error "$path holds two levels at [format %g $pav] dBm"
        }
        if {[catch {rfmeas::windows $first $last $length 2} pair]} {
            error "level [format %g $pav] dBm of $path is too short for two windows of $periods periods"
        }
        dict set windows $pav $pair
    }
    return [dict create names [dict get $scan names] samples $samples levels $levels windows $windows]
}

proc rfmeas::Periods {values samples} {
    set count [llength $values]
    if {$samples < 1 || $count == 0 || $count % $samples} {
        error "$count samples are not a whole number of periods of $samples"
    }
    return [expr {$count / $samples}]
}

# HARMONICS

proc rfmeas::Trig {samples harmonic} {
    variable trig
    variable pi
    set key $samples,$harmonic
    if {![info exists trig($key)]} {
        set cosines {}
        set sines {}
        for {set k 0} {$k < $samples} {incr k} {
            set angle [expr {2.0 * $pi * (($harmonic * $k) % $samples) / $samples}]
            lappend cosines [expr {cos($angle)}]
            lappend sines [expr {sin($angle)}]
        }
        set trig($key) [list $cosines $sines]
    }
    return $trig($key)
}

# Amplitude and cosine phase, x = A cos(2 pi n k / samples + phase), k from the first sample
proc rfmeas::harmonic {values samples {harmonic 1}} {
    set periods [Periods $values $samples]
    if {$harmonic < 0 || 2 * $harmonic >= $samples} {
        error "harmonic $harmonic is not below the Nyquist limit of $samples samples a period"
    }
    lassign [Trig $samples $harmonic] cosines sines
    set cosines [concat {*}[lrepeat $periods $cosines]]
    set sines [concat {*}[lrepeat $periods $sines]]
    set real 0.0
    set imaginary 0.0
    foreach x $values c $cosines s $sines {
        set real [expr {$real + $x * $c}]
        set imaginary [expr {$imaginary - $x * $s}]
    }
    set count [llength $values]
    if {$harmonic == 0} {
        return [list [expr {$real / $count}] 0.0]
    }
    return [list [expr {2.0 * hypot($real, $imaginary) / $count}] [expr {atan2($imaginary, $real)}]]
}

proc rfmeas::fundamental_power {values samples {resistance 50.0}} {
    set amplitude [lindex [harmonic $values $samples 1] 0]
    return [expr {$amplitude * $amplitude / (2.0 * $resistance)}]
}

proc rfmeas::cross_power {voltage current samples {harmonic 1}} {
    if {[llength $voltage] != [llength $current]} {
        error "voltage and current differ in length"
    }
    lassign [harmonic $voltage $samples $harmonic] voltage_amplitude voltage_phase
    lassign [harmonic $current $samples $harmonic] current_amplitude current_phase
    return [expr {0.5 * $voltage_amplitude * $current_amplitude * cos($voltage_phase - $current_phase)}]
}

proc rfmeas::dbm {watts} {
    if {$watts <= 0.0} {
        error "power $watts W has no level in dBm"
    }
    return [expr {10.0 * log10($watts * 1e3)}]
}

proc rfmeas::watts {dbm} {
    return [expr {1e-3 * pow(10.0, $dbm / 10.0)}]
}

# Fundamental power of every carrier period
proc rfmeas::envelope {values samples {resistance 50.0}} {
    set periods [Periods $values $samples]
    set powers {}
    for {set period 0} {$period < $periods} {incr period} {
        set first [expr {$period * $samples}]
        lappend powers [fundamental_power [lrange $values $first [expr {$first + $samples - 1}]] \
            $samples $resistance]
    }
    return $powers
}

# Change of fundamental power between the last two windows, dB
proc rfmeas::settling {values samples periods {resistance 50.0}} {
    set available [Periods $values $samples]
    if {$periods < 1 || $available < 2 * $periods} {
        error "$available periods are too few for two windows of $periods"
    }
    set length [expr {$periods * $samples}]
    set previous [lrange $values end-[expr {2 * $length - 1}] end-$length]
    set last [lrange $values end-[expr {$length - 1}] end]
    set before [dbm [fundamental_power $previous $samples $resistance]]
    set after [dbm [fundamental_power $last $samples $resistance]]
    return [expr {abs($after - $before)}]
}

# SPECTRUM

# Mixed-radix FFT of real samples, returns real and imaginary parts
proc rfmeas::Fourier {values} {
    variable pi
    set count [llength $values]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $k / $count)}]
    }
    return [FourierStep $values [lrepeat $count 0.0] $cosines $sines 1]
}

proc rfmeas::Factor {count} {
    for {set factor 2} {$factor * $factor <= $count} {incr factor} {
        if {$count % $factor == 0} {
            return $factor
        }
    }
    return $count
}

proc rfmeas::FourierStep {real imaginary cosines sines stride} {
    set count [llength $real]
    if {$count == 1} {
        return [list $real $imaginary]
    }
    set total [llength $cosines]
    set radix [Factor $count]

    # direct transform of a prime length
    if {$radix == $count} {
        set out_real {}
        set out_imaginary {}
        for {set q 0} {$q < $count} {incr q} {
            set sum_real 0.0
            set sum_imaginary 0.0
            for {set r 0} {$r < $count} {incr r} {
                set index [expr {($r * $q * $stride) % $total}]
                set c [lindex $cosines $index]
                set s [lindex $sines $index]
                set x [lindex $real $r]
                set y [lindex $imaginary $r]
                set sum_real [expr {$sum_real + $x * $c + $y * $s}]
                set sum_imaginary [expr {$sum_imaginary + $y * $c - $x * $s}]
            }
            lappend out_real $sum_real
            lappend out_imaginary $sum_imaginary
        }
        return [list $out_real $out_imaginary]
    }

    # decimate in time
    set length [expr {$count / $radix}]
    for {set r 0} {$r < $radix} {incr r} {
        set part_real {}
        set part_imaginary {}
        for {set i $r} {$i < $count} {incr i $radix} {
            lappend part_real [lindex $real $i]
            lappend part_imaginary [lindex $imaginary $i]
        }
        lassign [FourierStep $part_real $part_imaginary $cosines $sines [expr {$stride * $radix}]] \
            sub_real($r) sub_imaginary($r)
    }

    # butterflies
    if {$radix == 2} {
        set low_real {}
        set low_imaginary {}
        set high_real {}
        set high_imaginary {}
        set k 0
        foreach a $sub_real(0) b $sub_imaginary(0) x $sub_real(1) y $sub_imaginary(1) {
            set index [expr {($k * $stride) % $total}]
            set c [lindex $cosines $index]
            set s [lindex $sines $index]
            set t_real [expr {$x * $c + $y * $s}]
            set t_imaginary [expr {$y * $c - $x * $s}]
            lappend low_real [expr {$a + $t_real}]
            lappend low_imaginary [expr {$b + $t_imaginary}]
            lappend high_real [expr {$a - $t_real}]
            lappend high_imaginary [expr {$b - $t_imaginary}]
            incr k
        }
        return [list [concat $low_real $high_real] [concat $low_imaginary $high_imaginary]]
    }
    set out_real [lrepeat $count 0.0]
    set out_imaginary [lrepeat $count 0.0]
    for {set k 0} {$k < $length} {incr k} {
        for {set r 0} {$r < $radix} {incr r} {
            set index [expr {($r * $k * $stride) % $total}]
            set c [lindex $cosines $index]
            set s [lindex $sines $index]
            set x [lindex $sub_real($r) $k]
            set y [lindex $sub_imaginary($r) $k]
            set t_real($r) [expr {$x * $c + $y * $s}]
            set t_imaginary($r) [expr {$y * $c - $x * $s}]
        }
        for {set q 0} {$q < $radix} {incr q} {
            set sum_real 0.0
            set sum_imaginary 0.0
            for {set r 0} {$r < $radix} {incr r} {
                set index [expr {($r * $q * $length * $stride) % $total}]
                set c [lindex $cosines $index]
                set s [lindex $sines $index]
                set sum_real [expr {$sum_real + $t_real($r) * $c + $t_imaginary($r) * $s}]
                set sum_imaginary [expr {$sum_imaginary + $t_imaginary($r) * $c - $t_real($r) * $s}]
            }
            set position [expr {$k + $q * $length}]
            lset out_real $position $sum_real
            lset out_imaginary $position $sum_imaginary
        }
    }
    return [list $out_real $out_imaginary]
}

# Tone amplitudes of every bin from DC to Nyquist
proc rfmeas::spectrum {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count samples give no spectrum"
    }
    lassign [Fourier $values] real imaginary
    set amplitudes {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set magnitude [expr {hypot([lindex $real $bin], [lindex $imaginary $bin])}]
        if {$bin == 0 || 2 * $bin == $count} {
            lappend amplitudes [expr {$magnitude / $count}]
        } else {
            lappend amplitudes [expr {2.0 * $magnitude / $count}]
        }
    }
    return $amplitudes
}

# Largest tone off the carrier's harmonics, dBc, and its frequency over f0
proc rfmeas::spur {values samples} {
    set periods [Periods $values $samples]
    if {$periods % 2} {
        error "$periods periods cannot resolve f0/2, an even number is needed"
    }
    set amplitudes [spectrum $values]
    set fundamental [lindex $amplitudes $periods]

    # A carrier at rounding level would turn noise into a large positive dBc
    if {$fundamental <= 1e-9 * [tcl::mathfunc::max {*}$amplitudes]} {
        error "no carrier to compare spurs with"
    }
    set largest -1.0
    set found 0
    set bin 0
    foreach amplitude $amplitudes {
        if {$bin % $periods && $amplitude > $largest} {
            set largest $amplitude
            set found $bin
        }
        incr bin
    }
    if {$largest <= 0.0} {
        error "spectrum holds no tone off the harmonics, not even rounding noise"
    }
    return [list [expr {20.0 * log10($largest / $fundamental)}] [expr {double($found) / $periods}]]
}

# WAVEFORM FIGURES

proc rfmeas::mean {values} {
    if {![llength $values]} {
        error "mean of no samples"
    }
    return [expr {[::tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Mean of v*i, positive for current into the pin
proc rfmeas::dc_power {voltage current} {
    if {[llength $voltage] != [llength $current]} {
        error "voltage and current differ in length"
    }
    if {![llength $voltage]} {
        error "DC power of no samples"
    }
    set sum 0.0
    foreach v $voltage i $current {
        set sum [expr {$sum + $v * $i}]
    }
    return [expr {$sum / [llength $voltage]}]
}

proc rfmeas::pae {pout_dbm pav_dbm pdc} {
    if {$pdc <= 0.0} {
        error "DC power $pdc W is not positive (current into the pin counts positive)"
    }
    return [expr {100.0 * ([watts $pout_dbm] - [watts $pav_dbm]) / $pdc}]
}

# Worst of name value pairs, returns name and value
proc rfmeas::worst {pairs {mode max}} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "worst needs name value pairs"
    }
    if {$mode ni {max min}} {
        error "mode $mode is not max or min"
    }
    set best_name ""
    set best_value ""
    foreach {name value} $pairs {
        if {$best_value eq "" || ($mode eq "max" && $value > $best_value) \
                || ($mode eq "min" && $value < $best_value)} {
            set best_name $name
            set best_value $value
        }
    }
    return [list $best_name $best_value]
}

# Percentile by linear interpolation between the sorted values (the 90th of 1..11 is 10)
proc rfmeas::percentile {values percent} {
    if {![llength $values]} {
        error "percentile of no values"
    }
    if {![string is double -strict $percent] || $percent < 0.0 || $percent > 100.0} {
        error "percentile $percent is not between 0 and 100"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "value '$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set position [expr {$percent / 100.0 * ([llength $sorted] - 1)}]
    set below [expr {int(floor($position))}]
    set above [expr {min($below + 1, [llength $sorted] - 1)}]
    set fraction [expr {$position - $below}]
    return [expr {[lindex $sorted $below] + $fraction * ([lindex $sorted $above] - [lindex $sorted $below])}]
}

proc rfmeas::above {values threshold} {
    return [lmap value $values {expr {$value > $threshold}}]
}

# Min or max over the samples whose mask is true
proc rfmeas::extreme {mode values {mask {}}} {
    if {$mode ni {max min}} {
        error "mode $mode is not max or min"
    }
    if {[llength $mask] && [llength $mask] != [llength $values]} {
        error "mask and values differ in length"
    }
    set selected $values
    if {[llength $mask]} {
        set selected {}
        foreach value $values flag $mask {
            if {$flag} {
                lappend selected $value
            }
        }
    }
    if {![llength $selected]} {
        error "no sample meets the condition"
    }
    return [::tcl::mathfunc::$mode {*}$selected]
}

# Crossings of a level as fractional sample positions
proc rfmeas::crossings {values level} {
    set crossings {}
    set previous [lindex $values 0]
    set position 0
    foreach value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            lappend crossings [list [expr {$position + ($level - $previous) / ($value - $previous)}] rising]
        } elseif {$previous >= $level && $value < $level} {
            lappend crossings [list [expr {$position + ($previous - $level) / ($previous - $value)}] falling]
        }
        set previous $value
        incr position
    }
    return $crossings
}

# First rising edge at half swing and the first falling edge after it, as sample positions
proc rfmeas::pulse_edges {values} {
    set low [extreme min $values]
    set high [extreme max $values]
    if {$high <= $low} {
        error "the signal never moves"
    }
    set rise ""
    foreach crossing [crossings $values [expr {0.5 * ($low + $high)}]] {
        lassign $crossing position direction
        if {$rise eq "" && $direction eq "rising"} {
            set rise $position
        } elseif {$rise ne "" && $direction eq "falling"} {
            return [list $rise $position]
        }
    }
    error "the signal does not rise and then fall"
}

# 10-90% rise time of every period as a fraction of the period. Each period is taken as
# circular, so an edge that straddles the period boundary is still found whole.
proc rfmeas::rise_times {values samples} {
    set periods [Periods $values $samples]
    set times {}
    for {set period 0} {$period < $periods} {incr period} {
        set first [expr {$period * $samples}]
        set cycle [lrange $values $first [expr {$first + $samples - 1}]]
        set low [tcl::mathfunc::min {*}$cycle]
        set high [tcl::mathfunc::max {*}$cycle]
        if {$high <= $low} {
            error "period $period is flat, it has no edge"
        }
        set top [lsearch -exact -real $cycle $high]
        set level_90 [expr {$low + 0.9 * ($high - $low)}]
        set level_10 [expr {$low + 0.1 * ($high - $low)}]
        set crossing_90 [EdgeBack $cycle $top $level_90]
        set crossing_10 [EdgeBack $cycle [expr {int(floor($crossing_90))}] $level_10]
        lappend times [expr {($crossing_90 - $crossing_10) / $samples}]
    }
    return $times
}

# Walk back from a sample at or above the level to the upward crossing
proc rfmeas::EdgeBack {cycle from level} {
    set samples [llength $cycle]
    set j $from
    for {set steps 0} {$steps <= $samples} {incr steps} {
        set here [lindex $cycle [expr {$j % $samples}]]
        if {$here < $level} {
            set next [lindex $cycle [expr {($j + 1) % $samples}]]
            return [expr {$j + ($level - $here) / ($next - $here)}]
        }
        incr j -1
    }
    error "no rising edge through $level"
}

# COMPRESSION

# Transducer gain where the output is backoff dB below Psat. The drive there is interpolated in dB
# between the two levels that bracket it, because the nearest level can be up to a step away.
proc rfmeas::compression_gain {pavs pouts {backoff 1.0}} {
    if {[llength $pavs] != [llength $pouts] || [llength $pavs] < 2} {
        error "compression needs two or more levels with one output each"
    }
    set points [lsort -real -index 0 [lmap pav $pavs pout $pouts {list $pav $pout}]]
    if {[llength [lsort -unique -real -index 0 $points]] != [llength $points]} {
        error "two levels share one input power"
    }
    set psat [tcl::mathfunc::max {*}$pouts]
    set target [expr {$psat - $backoff}]

    set index 0
    foreach point $points {
        if {[lindex $point 1] >= $target} {
            break
        }
        incr index
    }
    if {$index == 0} {
        lassign [lindex $points 0] pav pout
        error [format "the lowest level (%.2f dBm in, %.2f dBm out) is already past Psat - %g dB (%.2f dBm)" \
            $pav $pout $backoff $target]
    }
    lassign [lindex $points [expr {$index - 1}]] pav_low pout_low
    lassign [lindex $points $index] pav_high pout_high
    set pav [expr {$pav_low + ($target - $pout_low) * ($pav_high - $pav_low) / ($pout_high - $pout_low)}]
    return [dict create gain [expr {$target - $pav}] pav $pav pout $target psat $psat]
}
