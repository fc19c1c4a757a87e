# DEVICE SIZES
# These must agree with xschem/pa_core.sch, and LVS holds them to it.
set switch_nx 6
set cascode_nx 8
set rbase_w 80
set rbase_l 0.5
set rfeed_w 1
set rfeed_l 1
set ctop_w 7
set ctop_l 7
set cbase_w 12
set cbase_l 12
set cshunt_w 7
set cshunt_l 7
set mim_feed 5

# FLOORPLAN
set slot_pitch 20.4                       ;# one slice: a cascode over two switches
set row_pitch 7.8                         ;# device rows
set slice_pitch [expr {3 * $row_pitch}]
set emitter_pitch 1.85

# Unit of each slot, by slice row (top first) and column (left first).
# Every unit owns one slot in each slice row, and its three slots sum to the array's centre.
set slots {
    {2 3 1 4 0}
    {1 4 0 2 3}
    {0 3 4 2 1}
}
set mid_stub {-6.0 -4.4 -2.8 -1.2}        ;# M5 stubs, per unit, from the slice centre
set cb_stub {0.4 2.0 3.6 5.2}
set cb_jog {31.0 32.6 34.2 35.8}          ;# cascode base tracks to the resistors

set build build/layout
file mkdir $build

# DEVICE CELLS
# Magic's own npn generator gives GDS that the kit's deck refuses, so every
# device comes from the kit's PCells and is read back read-only.
proc um {value} { return [format %.3fum $value] }
set specs [list \
    "qswitch npn13G2 Nx=$switch_nx" \
    "qcascode npn13G2 Nx=$cascode_nx" \
    "rbase rppd w=${rbase_w}u l=${rbase_l}u" \
    "rfeed rppd w=${rfeed_w}u l=${rfeed_l}u" \
    "ctop rfcmim w=${ctop_w}u l=${ctop_l}u wfeed=${mim_feed}u" \
    "cbase rfcmim w=${cbase_w}u l=${cbase_l}u wfeed=${mim_feed}u" \
    "cshunt rfcmim w=${cshunt_w}u l=${cshunt_l}u wfeed=${mim_feed}u"]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python layout/devices.py $build/devices.gds {*}$specs

drc off
crashbackups stop
gds readonly true
gds rescale false
gds read $build/devices.gds
load pa_core

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc tag {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Stack of vias from layer index `from` to `to` (1 = Metal1) over one box,
# with the metal between them painted first.
proc stack {from to x1 y1 x2 y2} {
    set metals {- m1 m2 m3 m4 m5 m6}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.45 : 0.1}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# NPN13G2 PINS
# Offsets from the PCell origin (first emitter centre) of an Nx device.
proc span {nx} { return [expr {($nx - 1) * $::emitter_pitch}] }

proc device {cell nx x y} {
    set origin [expr {$x - [span $nx] / 2.0}]
    place $cell $origin $y
    return $origin
}

# substrate contacts along the top and bottom of the device's own ring
proc ring_taps {nx origin y} {
    set right [expr {$origin + [span $nx]}]
    foreach {low high} {-3.13 -2.63 3.08 3.58} {
        rect m1 [expr {$origin - 3.15}] [expr {$y + $low}] [expr {$right + 3.15}] [expr {$y + $high}]
        rect psc [expr {$origin - 3.05}] [expr {$y + $low + 0.1}] [expr {$right + 3.05}] [expr {$y + $high - 0.1}]
    }
}

# Collector, base and emitter are brought up to Metal3 in three bands across
# the device. The base and collector bands keep 0.5 um from the emitter's
# to hold down the coupling between SWB, VEE and TOP.
proc band {pin y} {
    switch $pin {
        C { return [list [expr {$y + 1.3}] [expr {$y + 2.6}]] }
        E { return [list [expr {$y - 0.785}] [expr {$y + 0.77}]] }
        B { return [list [expr {$y - 2.4}] [expr {$y - 1.3}]] }
    }
}

proc pins_up {nx origin y} {
    set left [expr {$origin - 0.925}]
    set right [expr {$origin + [span $nx] + 0.925}]
    rect m1 $left [expr {$y + 1.02}] $right [expr {$y + 2.6}]
    rect m1 [expr {$left - 0.05}] [expr {$y - 2.4}] [expr {$right + 0.05}] [expr {$y - 1.02}]
    foreach {pin from} {C 1 B 1 E 2} {
        lassign [band $pin $y] low high
        stack $from 3 $left $low $right $high
    }
}

# Dummy: collector, base and emitter each tied to the left side of its ring.
proc tie_collector {origin y} {
    rect m1 [expr {$origin - 3.15}] [expr {$y + 1.02}] [expr {$origin - 0.6}] [expr {$y + 1.46}]
}

# Every dummy is the cascode cell. The extracted netlist keeps shorted dummies,
# one device for each of their emitters unless all have the same Nx, and
# 278 such devices made the core's transient seven times slower.
proc dummy {x y} {
    set nx $::cascode_nx
    set origin [device qcascode $nx $x $y]
    ring_taps $nx $origin $y
    rect m1 [expr {$origin - 3.15}] [expr {$y - 3.13}] [expr {$origin - 2.65}] [expr {$y + 3.58}]
    rect psc [expr {$origin - 3.05}] [expr {$y - 2.3}] [expr {$origin - 2.75}] [expr {$y + 2.75}]
    tie_collector $origin $y
    rect m1 [expr {$origin - 3.15}] [expr {$y - 1.26}] [expr {$origin - 0.6}] [expr {$y - 1.02}]
    rect m1 [expr {$origin - 3.15}] [expr {$y - 0.3}] [expr {$origin + 0.35}] [expr {$y + 0.3}]
}

proc active {cell nx x y} {
    set origin [device $cell $nx $x $y]
    ring_taps $nx $origin $y
    pins_up $nx $origin $y
}

# ARRAY
# Device rows from the top: a dummy row, three slices of cascode, switch,
# switch, and a dummy row, with a dummy column at either side.
set columns [llength [lindex $slots 0]]
set half_columns [expr {($columns - 1) / 2}]
set edge [expr {($half_columns + 1.5) * $slot_pitch}]
set active_edge [expr {($half_columns + 0.5) * $slot_pitch}]
set top_row [expr {5 * $row_pitch}]

for {set column [expr {-$half_columns - 1}]} {$column <= $half_columns + 1} {incr column} {
    set x [expr {$column * $slot_pitch}]
    dummy $x $top_row
    dummy $x [expr {-$top_row}]
    foreach slice {1 0 -1} {
        set y [expr {$slice * $slice_pitch}]
        set unit 0
        if {abs($column) <= $half_columns} {
            set unit [lindex $slots [expr {1 - $slice}] [expr {$column + $half_columns}]]
        }
        if {$unit == 0} {
            dummy $x [expr {$y + $row_pitch}]
            dummy $x $y
            dummy $x [expr {$y - $row_pitch}]
        } else {
            active qcascode $cascode_nx $x [expr {$y + $row_pitch}]
            active qswitch $switch_nx $x $y
            active qswitch $switch_nx $x [expr {$y - $row_pitch}]
        }
    }
}

# SUBSTRATE TIES
# Metal1 between every pair of device rows, closed at both sides
set vss_edge [expr {$edge + 1.1}]
for {set row -5} {$row < 5} {incr row} {
    set y [expr {$row * $row_pitch}]
    rect m1 [expr {-$vss_edge}] [expr {$y + 3.08}] $vss_edge [expr {$y + $row_pitch - 2.63}]
}
set vss_top [expr {$top_row + 3.58}]
set vss_bottom [expr {-$top_row - 3.13}]
rect m1 [expr {-$vss_edge - 1}] $vss_bottom [expr {-$vss_edge}] $vss_top
rect m1 $vss_edge $vss_bottom [expr {$vss_edge + 1}] $vss_top
rect m1 [expr {-$vss_edge - 1}] [expr {$top_row + 3.08}] [expr {$vss_edge + 1}] $vss_top
rect m1 [expr {-$vss_edge - 1}] $vss_bottom [expr {$vss_edge + 1}] [expr {-$top_row - 2.63}]
tag VSS m1 [expr {-$vss_edge - 1}] -1 [expr {-$vss_edge}] 1

# ROW LINES
# Metal3 across the active columns for the nets that every slot shares
foreach slice {1 0 -1} {
    set y [expr {$slice * $slice_pitch}]
    lassign [band C [expr {$y + $row_pitch}]] low high
    rect m3 [expr {-$active_edge}] $low $active_edge $high
    foreach row [list $y [expr {$y - $row_pitch}]] {
        foreach pin {B E} {
            lassign [band $pin $row] low high
            rect m3 [expr {-$active_edge}] $low $active_edge $high
        }
    }
}

# STRAPS
# Metal4 in every column, from slot centre: VEE, SWB, the unit's MID and
# cascode base, and TOP.
set strap_vee {-9.9 -7.9}
set strap_swb {-7.3 -5.9}
set strap_mid {-4.8 -3.8}
set strap_cb {3.8 4.8}
set strap_top {6.4 9.4}
set swb_bar {-47.0 -45.0}
set vee_bar {-54.0 -49.0}
set top_bar {46.0 51.0}
set switch_rows {}
set cascode_rows {}
foreach slice {1 0 -1} {
    set y [expr {$slice * $slice_pitch}]
    lappend cascode_rows [expr {$y + $row_pitch}]
    lappend switch_rows $y [expr {$y - $row_pitch}]
}

proc via3_at {xs pin row} {
    lassign $xs x1 x2
    lassign [band $pin $row] low high
    stack 3 4 $x1 $low $x2 $high
}

proc shift {pair dx} { return [list [expr {[lindex $pair 0] + $dx}] [expr {[lindex $pair 1] + $dx}]] }

for {set column -$half_columns} {$column <= $half_columns} {incr column} {
    set x [expr {$column * $slot_pitch}]

    set vee [shift $strap_vee $x]
    rect m4 [lindex $vee 0] [expr {[lindex $vee_bar 0] + 0.5}] [lindex $vee 1] [expr {[lindex $switch_rows 0] + 1}]
    foreach row $switch_rows { via3_at $vee E $row }
    stack 4 6 [lindex $vee 0] [expr {[lindex $vee_bar 0] + 0.5}] [lindex $vee 1] [expr {[lindex $vee_bar 1] - 0.5}]

    set swb [shift $strap_swb $x]
    rect m4 [lindex $swb 0] [lindex $swb_bar 0] [lindex $swb 1] [expr {[lindex $switch_rows 0] - 1}]
    foreach row $switch_rows { via3_at $swb B $row }
    stack 4 5 [lindex $swb 0] [lindex $swb_bar 0] [lindex $swb 1] [lindex $swb_bar 1]

    set top [shift $strap_top $x]
    rect m4 [lindex $top 0] [expr {[lindex $cascode_rows end] + 1}] [lindex $top 1] [expr {[lindex $top_bar 1] - 0.5}]
    foreach row $cascode_rows { via3_at $top C $row }
    stack 4 6 [lindex $top 0] [expr {[lindex $top_bar 0] + 0.5}] [lindex $top 1] [expr {[lindex $top_bar 1] - 0.5}]

    foreach slice {1 0 -1} {
        set unit [lindex $slots [expr {1 - $slice}] [expr {$column + $half_columns}]]
        if {$unit == 0} continue
        set y [expr {$slice * $slice_pitch}]
        set cascode [expr {$y + $row_pitch}]
        set lower [expr {$y - $row_pitch}]

        # MID: both switch collectors and the cascode emitter, out to the unit's track
        set mid [shift $strap_mid $x]
        set stub [expr {$y + [lindex $mid_stub [expr {$unit - 1}]]}]
        rect m4 [lindex $mid 0] [expr {$lower + 1.05}] [lindex $mid 1] [expr {$cascode + 0.77}]
        via3_at $mid C $y
        via3_at $mid C $lower
        via3_at $mid E $cascode
        stack 4 5 [lindex $mid 0] [expr {$stub - 0.4}] [lindex $mid 1] [expr {$stub + 0.4}]
        set track [expr {-$edge + 1.5 + 2.2 * ($unit - 1)}]
        rect m5 $track [expr {$stub - 0.4}] [lindex $mid 1] [expr {$stub + 0.4}]

        # cascode base, out to the unit's track
        set cb [shift $strap_cb $x]
        set stub [expr {$y + [lindex $cb_stub [expr {$unit - 1}]]}]
        rect m4 [lindex $cb 0] [expr {$stub - 0.4}] [lindex $cb 1] [expr {$cascode - 1.04}]
        via3_at $cb B $cascode
        stack 4 5 [lindex $cb 0] [expr {$stub - 0.4}] [lindex $cb 1] [expr {$stub + 0.4}]
        set track [expr {$edge - 9.5 + 2.2 * ($unit - 1)}]
        rect m5 [lindex $cb 0] [expr {$stub - 0.4}] [expr {$track + 1}] [expr {$stub + 0.4}]
    }
}

# UNIT TRACKS
# Metal4 over the dummy columns, one for each unit's MID and cascode base
for {set unit 1} {$unit <= 4} {incr unit} {
    set offset [lindex $mid_stub [expr {$unit - 1}]]
    set track [expr {-$edge + 1.5 + 2.2 * ($unit - 1)}]
    set low [expr {-$slice_pitch + $offset - 0.4}]
    set high [expr {$slice_pitch + $offset + 0.4}]
    rect m4 $track $low [expr {$track + 1}] $high
    foreach slice {1 0 -1} {
        set stub [expr {$slice * $slice_pitch + $offset}]
        stack 4 5 $track [expr {$stub - 0.4}] [expr {$track + 1}] [expr {$stub + 0.4}]
    }
    tag MID$unit m4 $track [expr {$offset - 0.4}] [expr {$track + 1}] [expr {$offset + 0.4}]

    set offset [lindex $cb_stub [expr {$unit - 1}]]
    set track [expr {$edge - 9.5 + 2.2 * ($unit - 1)}]
    set jog [lindex $cb_jog [expr {$unit - 1}]]
    rect m4 $track [expr {-$slice_pitch + $offset - 0.4}] [expr {$track + 1}] [expr {$jog + 0.4}]
    foreach slice {1 0 -1} {
        set stub [expr {$slice * $slice_pitch + $offset}]
        stack 4 5 $track [expr {$stub - 0.4}] [expr {$track + 1}] [expr {$stub + 0.4}]
    }
    stack 4 5 $track [expr {$jog - 0.4}] [expr {$track + 1}] [expr {$jog + 0.4}]
}

# CASCODE BASE RESISTORS
# rppd turned upright beside the array, the unit's base on the left strip
# and CASB on the right
set rbase_x [expr {$edge + 5.5}]
set rbase_pitch [expr {$rbase_l + 4.9}]
set ctop_y [expr {[lindex $top_bar 0] - ($ctop_l - $mim_feed) / 2.0}]
set rbase_y [expr {$ctop_y - 6.6 - $rbase_w}]
for {set unit 1} {$unit <= 4} {incr unit} {
    set x [expr {$rbase_x + ($unit - 1) * $rbase_pitch}]
    place rbase $x $rbase_y 270
    set top [expr {$rbase_y + $rbase_w - 0.02}]
    set strip [expr {$x - $rbase_l - 0.13}]
    rect m1 [expr {$strip - 1.8}] [expr {$rbase_y + 0.02}] $strip $top
    rect m1 [expr {$x + 0.13}] [expr {$rbase_y + 0.02}] [expr {$x + 1.93}] $top
    set jog [lindex $cb_jog [expr {$unit - 1}]]
    set track [expr {$edge - 9.5 + 2.2 * ($unit - 1)}]
    rect m5 $track [expr {$jog - 0.4}] $strip [expr {$jog + 0.4}]
    stack 1 5 [expr {$strip - 1.8}] [expr {$jog - 0.4}] $strip [expr {$jog + 0.4}]
    tag CB$unit m1 [expr {$strip - 1.8}] $jog $strip [expr {$jog + 0.4}]
    stack 1 2 [expr {$x + 0.13}] [expr {$rbase_y + 1}] [expr {$x + 1.93}] [expr {$rbase_y + 2.5}]
}

# CASB
# Metal2 under the resistors, then a TopMetal1 bar that the base MIMs hang from
set casb_x [expr {$rbase_x + 3 * $rbase_pitch + 4.5}]
rect m2 $rbase_x [expr {$rbase_y + 1}] [expr {$casb_x + 3}] [expr {$rbase_y + 2.5}]
stack 1 6 $casb_x [expr {$rbase_y + 0.5}] [expr {$casb_x + 3}] [expr {$rbase_y + 3}]

set cbase_x [expr {$casb_x + 3 + 5.6 + 1.5}]
set cbase_pitch [expr {$cbase_l + 12}]
set casb_top [lindex $top_bar 1]
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$rbase_y - 1 + $k * $cbase_pitch}]
    place cbase $cbase_x $y
    set feed_low [expr {$y + ($cbase_l - $mim_feed) / 2.0}]
    set casb_top [expr {max($casb_top, $feed_low + $mim_feed)}]
    rect m6 [expr {$casb_x + 2}] $feed_low [expr {$cbase_x - 4.6}] [expr {$feed_low + $mim_feed}]

    # bottom plate to VSS: its feed goes up over the guard ring and down to it
    set ring_x [expr {$cbase_x + $cbase_w + 3.6}]
    set ring_y [expr {$feed_low + $mim_feed}]
    rect m5 [expr {$ring_x + 0.2}] $feed_low [expr {$ring_x + 1.8}] [expr {$ring_y + 1.8}]
    stack 1 5 [expr {$ring_x + 0.2}] [expr {$ring_y + 0.2}] [expr {$ring_x + 1.8}] [expr {$ring_y + 1.8}]
}
rect m6 $casb_x [expr {$rbase_y + 0.5}] [expr {$casb_x + 3}] $casb_top
tag CASB m6 $casb_x [expr {$rbase_y + 0.5}] [expr {$casb_x + 3}] [expr {$rbase_y + 3}]

# TOP
# TopMetal1 bar over the array, the MIM shunt above it and C_top at its end
set top_left [expr {-$half_columns * $slot_pitch + [lindex $strap_top 0] - 1}]
set ctop_x [expr {$casb_x - $ctop_w - 5.6 - 1.5}]
rect m6 $top_left [lindex $top_bar 0] [expr {$ctop_x - 4.6}] [lindex $top_bar 1]
place ctop $ctop_x $ctop_y
rect m5 [expr {$ctop_x + $ctop_w + 5.6}] [lindex $top_bar 0] [expr {$casb_x + 3}] [lindex $top_bar 1]
stack 5 6 $casb_x [lindex $top_bar 0] [expr {$casb_x + 3}] [lindex $top_bar 1]
tag TOP m6 -1 [lindex $top_bar 0] 1 [lindex $top_bar 1]

# shunt turned so that its top plate feed points down into the bar
set cshunt_x [expr {($cshunt_l + $mim_feed) / 2.0}]
set cshunt_y [expr {[lindex $top_bar 1] + 4.6}]
place cshunt $cshunt_x $cshunt_y 270
set feed_left [expr {$cshunt_x - ($cshunt_l + $mim_feed) / 2.0}]
set ring_y [expr {$cshunt_y + $cshunt_w + 3.6}]
rect m5 [expr {$feed_left + $mim_feed}] [expr {$ring_y + 0.2}] [expr {$feed_left + $mim_feed + 1.8}] [expr {$ring_y + 1.8}]
rect m5 $feed_left [expr {$ring_y - 1}] [expr {$feed_left + $mim_feed + 1.8}] [expr {$ring_y + 1.8}]
stack 1 5 [expr {$feed_left + $mim_feed + 0.2}] [expr {$ring_y + 0.2}] [expr {$feed_left + $mim_feed + 1.8}] [expr {$ring_y + 1.8}]

# SWB AND VEE
set bar_left [expr {-$half_columns * $slot_pitch + [lindex $strap_vee 0] - 1}]
set bar_right [expr {$half_columns * $slot_pitch + [lindex $strap_swb 1] + 1}]
rect m5 $bar_left [lindex $swb_bar 0] $bar_right [lindex $swb_bar 1]
rect m6 $bar_left [lindex $vee_bar 0] $bar_right [lindex $vee_bar 1]
tag SWB m5 -1 [lindex $swb_bar 0] 1 [lindex $swb_bar 1]
tag VEE m6 -1 [lindex $vee_bar 0] 1 [lindex $vee_bar 1]

# BASE FEED
# RFEED under the CASB bar, CASREF on its lower strip
set rfeed_x [expr {$casb_x + 1.5 - $rfeed_w / 2.0}]
set rfeed_y [expr {$rbase_y - 4 - $rfeed_l}]
place rfeed $rfeed_x $rfeed_y
rect m1 [expr {$rfeed_x + 0.02}] [expr {$rfeed_y + $rfeed_l + 0.13}] [expr {$rfeed_x + $rfeed_w - 0.02}] [expr {$rbase_y + 1}]
rect m1 [expr {$rfeed_x - 0.5}] [expr {$rfeed_y - 2.5}] [expr {$rfeed_x + $rfeed_w + 0.5}] [expr {$rfeed_y - 0.13}]
tag CASREF m1 [expr {$rfeed_x - 0.5}] [expr {$rfeed_y - 2.5}] [expr {$rfeed_x + $rfeed_w + 0.5}] [expr {$rfeed_y - 0.13}]

select top cell
gds write $build/pa_core.gds
quit -noprompt
