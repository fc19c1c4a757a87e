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
set slot_pitch 20.4                       ;# one slice: a cascode and two switches
set row_pitch 7.8                         ;# device rows
set slice_pitch 23.6                      ;# three rows and 0.2 um, so that facing collector sides keep pSD.b
set emitter_pitch 1.85

# Unit of each slot, by slice row (top first) and column (left first).
# Every unit owns one slot in each slice row, and its three slots sum to the array's centre.
set slots {
    {2 3 1 4 0}
    {1 4 0 2 3}
    {0 3 4 2 1}
}

# BUS WIDTHS
# Set for series resistance at 60 GHz, which is far stricter than the DC
# limits (2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1).
set swb_width 4.2                         ;# TopMetal1 rows, as wide as the VEE bands beside them allow
set swb_spine_width 5.4                   ;# TopMetal1
set swb_pad 4.0                           ;# stack from the base jumpers up to the row
set vee_spine_width 5.0                   ;# TopMetal2, like the slice plates
set top_width 3.4                         ;# TopMetal1 and TopMetal2 over one cascode row
set top_shared_width 3.8                  ;# the same between two cascode rows
set top_spine_width 6.0
set top_lead_width 1.7                    ;# TopMetal1 up to C_top and the MIM shunt
set stub_width 0.5                        ;# per-unit MID and cascode base stubs

# TOP keeps 8.2 um from the VEE plates, just beyond the 8 um over which the
# extraction couples edges. At 7 um the plates put about 10 fF on TOP.
set top_gap 8.2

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
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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

# Stack of vias from metal `from` to `to` (1 = Metal1, 7 = TopMetal2) over
# one box, with every metal between them painted first. A box narrower than
# 1.5 um takes TopVia1 over its whole area. TopVia2 also takes the whole
# box, because Magic's output rule already keeps its cuts 0.5 um inside.
proc stack {from to x1 y1 x2 y2} {
    set metals {- m1 m2 m3 m4 m5 m6 m7}
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    set narrow [expr {min($right - $left, $top - $bottom) < 1.5}]
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals $level] $left $bottom $right $top
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level < 5 ? 0.1 : ($narrow || $level == 6 ? 0.0 : 0.45)}]
        rect via$level [expr {$left + $inset}] [expr {$bottom + $inset}] [expr {$right - $inset}] [expr {$top - $inset}]
    }
}

# DEVICE FRAME
# Every device is drawn in its own frame: v runs from the base side (-) to
# the collector side (+), and a device with sign -1 is flipped upside down.
proc world {y sign v} { return [expr {$y + $sign * $v}] }

proc vrect {layer y sign x1 v1 x2 v2} {
    rect $layer $x1 [world $y $sign $v1] $x2 [world $y $sign $v2]
}

proc vstack {from to y sign x1 v1 x2 v2} {
    stack $from $to $x1 [world $y $sign $v1] $x2 [world $y $sign $v2]
}

# NPN13G2 PINS
# The PCell origin is the first emitter. Collector, base and emitter bands
# below are in the device frame.
proc span {nx} { return [expr {($nx - 1) * $::emitter_pitch}] }
set cband {1.02 2.1}                      ;# collector Metal1, widened away from the emitter
set cascode_cband {1.02 2.6}              ;# carries a quarter of the cascode current to each stack
set bband {-1.6 -1.02}                    ;# base Metal1, widened away from the emitter

proc device {cell x0 y sign} {
    place $cell $x0 $y [expr {$sign > 0 ? 0 : "v"}]
}

# substrate contact on the left side of the device's own ring
proc side_tap {x0 y sign} {
    vrect m1 $y $sign [expr {$x0 - 3.15}] -3.13 [expr {$x0 - 2.65}] 3.58
    vrect psc $y $sign [expr {$x0 - 3.05}] -2.3 [expr {$x0 - 2.75}] 2.75
}

# Dummy: collector, base and emitter each tied to the left side of its ring.
proc tie_collector {x0 y sign} {
    vrect m1 $y $sign [expr {$x0 - 3.15}] 1.02 [expr {$x0 - 0.6}] 1.46
}

# Every dummy is the cascode cell. The extracted netlist keeps shorted dummies,
# one device for each of their emitters unless all have the same Nx, and
# 278 such devices made the core's transient seven times slower.
proc dummy {x y sign {outer 0}} {
    set x0 [expr {$x - [span $::cascode_nx] / 2.0}]
    device qcascode $x0 $y $sign
    side_tap $x0 $y $sign
    if {$outer != 0} {
        set right [expr {$x0 + [span $::cascode_nx]}]
        set band [expr {$outer > 0 ? {3.08 3.58} : {-3.13 -2.63}}]
        vrect psc $y $sign [expr {$x0 - 3.05}] [expr {[lindex $band 0] + 0.1}] [expr {$right + 3.05}] [expr {[lindex $band 1] - 0.1}]
    }
    tie_collector $x0 $y $sign
    vrect m1 $y $sign [expr {$x0 - 3.15}] -1.26 [expr {$x0 - 0.6}] -1.02
    vrect m1 $y $sign [expr {$x0 - 3.15}] -0.3 [expr {$x0 + 0.35}] 0.3
}

proc bands {nx x0 y sign} {
    set right [expr {$x0 + [span $nx]}]
    vrect m1 $y $sign [expr {$x0 - 0.925}] [lindex $::cband 0] [expr {$right + 0.925}] [lindex $::cband 1]
    vrect m1 $y $sign [expr {$x0 - 0.975}] [lindex $::bband 0] [expr {$right + 0.975}] [lindex $::bband 1]
}

# TOP: two narrow stacks from the collector band up to the TopMetal1 row,
# which runs over the gap beside the device, clear of its emitter. Every
# stack costs about 0.5 fF on TOP, and a TopMetal2 row with its 1.9 um
# TopVia2 pads cost about 1 fF more for each.
set top_stack {2.6 3.42}
proc collector_up {x0 y sign} {
    lassign $::top_stack low high
    set right [expr {$x0 + [span $::cascode_nx]}]
    vrect m1 $y $sign [expr {$x0 - 0.925}] [lindex $::cascode_cband 0] [expr {$right + 0.925}] [lindex $::cascode_cband 1]
    foreach offset {0.25 0.75} {
        set x [expr {$x0 + $offset * [span $::cascode_nx]}]
        vstack 1 6 $y $sign [expr {$x - 1.15}] $low [expr {$x + 1.15}] $high
    }
}

# VEE: three stacks from the kit's Metal2 emitter bar up to a TopMetal1
# band and into the slice's TopMetal2 plate. The stacks keep 0.6 um from
# the two MID straps, and the band is shifted to the collector side to make
# room for the SWB row.
set vee_band {-0.1 1.8}
proc emitter_up {x0 y sign} {
    lassign $::vee_band low high
    foreach {a b} {-0.925 1.3 3.3 5.95 7.95 10.175} {
        set left [expr {$x0 + $a}]
        set right [expr {$x0 + $b}]
        vstack 2 5 $y $sign $left -0.785 $right 0.77
        vrect m5 $y $sign $left -0.785 $right 1.1
        vrect m6 $y $sign $left $low $right $high
        vrect via5 $y $sign [expr {$left + 0.32}] [expr {$low + 0.32}] [expr {$right - 0.32}] 1.1
    }
    vrect via6 $y $sign [expr {$x0 - 0.925}] $low [expr {$x0 + [span $::switch_nx] + 0.925}] $high
}

# SWB: Metal1 pads at both ends of the base band, each with a field of Via1,
# and a stack from there up to the TopMetal1 row. The facing switch shares
# the stack, so it is drawn once for the slice.
set swb_row [list [expr {-3.9 - $swb_width / 2}] [expr {-3.9 + $swb_width / 2}]]
proc base_down {x0 y sign} {
    set right [expr {$x0 + [span $::switch_nx] + 0.375}]
    foreach {a b} [list [expr {$x0 - 2.4}] [expr {$x0 - 0.375}] $right [expr {$right + 2.4}]] {
        vrect m1 $y $sign $a -3.0 $b [lindex $::bband 1]
        vstack 1 2 $y $sign $a -3.0 $b [lindex $::bband 0]
    }
}
proc swb_pads {x0 row} {
    set half [expr {$::swb_pad / 2}]
    set right [expr {$x0 + [span $::switch_nx] + 0.375}]
    stack 2 6 [expr {$x0 - 0.375 - $::swb_pad}] [expr {$row - $half}] [expr {$x0 - 0.375}] [expr {$row + $half}]
    stack 2 6 $right [expr {$row - $half}] [expr {$right + $::swb_pad}] [expr {$row + $half}]
}

proc cascode {x0 y sign} {
    device qcascode $x0 $y $sign
    side_tap $x0 $y $sign
    bands $::cascode_nx $x0 $y $sign
    collector_up $x0 $y $sign
}

proc switch_device {x0 y sign} {
    device qswitch $x0 $y $sign
    side_tap $x0 $y $sign
    bands $::switch_nx $x0 $y $sign
    emitter_up $x0 $y $sign
    base_down $x0 $y $sign
}

# PER-UNIT STUBS
# Between each cascode and its near switch, in the cascode's frame: the
# cascode base stubs on Metal3 run right to the resistors, the MID stubs on
# Metal5 run left to the unit tracks. Unit u takes the u-th of each.
proc cb_stub {unit} { return [expr {-2.0 - ($unit - 1) * 1.0}] }
proc mid_stub {unit} { return [expr {-2.5 - ($unit - 1) * 1.0}] }
set mid_straps {2.3 6.95}                 ;# MID strap centres from the PCell origin, Metal4, 1.6 um wide

# ARRAY
# Slice rows from the top. The middle one is flipped, so that the cascodes
# of the lower two face each other across one TOP row, and the two switches
# of every slice face each other across one SWB row.
set columns [llength [lindex $slots 0]]
set half_columns [expr {($columns - 1) / 2}]
set edge [expr {($half_columns + 1.5) * $slot_pitch}]
set top_row [expr {$slice_pitch + 2 * $row_pitch}]
set cascode_span [span $cascode_nx]

set swb_rows {}
set vee_rows {}
set cb_ends {}                            ;# unit, y and left end of each cascode base stub
set mid_ends {}                           ;# unit, y and right end of each MID stub
set top_left {}                           ;# left end of each TOP row

for {set column [expr {-$half_columns - 1}]} {$column <= $half_columns + 1} {incr column} {
    set x [expr {$column * $slot_pitch}]
    set x0 [expr {$x - $cascode_span / 2.0}]
    dummy $x $top_row 1 1
    dummy $x [expr {-$top_row}] -1 1

    foreach slice {1 0 -1} {
        set centre [expr {$slice * $slice_pitch}]
        set flip [expr {$slice == 0 ? -1 : 1}]
        set y_cascode [expr {$centre + $flip * $row_pitch}]
        set y_far [expr {$centre - $flip * $row_pitch}]
        set unit 0
        if {abs($column) <= $half_columns} {
            set unit [lindex $slots [expr {1 - $slice}] [expr {$column + $half_columns}]]
        }
        if {$unit == 0} {
            dummy $x $y_cascode $flip
            dummy $x $centre $flip
            dummy $x $y_far [expr {-$flip}]
            continue
        }

        cascode $x0 $y_cascode $flip
        switch_device $x0 $centre $flip
        switch_device $x0 $y_far [expr {-$flip}]
        set row [world $centre $flip -3.9]
        swb_pads $x0 $row
        set right [expr {$x0 + [span $switch_nx] + 0.375 + $swb_pad}]
        if {![dict exists $swb_rows $row] || [dict get $swb_rows $row] < $right} {
            dict set swb_rows $row $right
        }
        set right [expr {$x0 + [span $switch_nx] + 0.925}]
        if {![dict exists $vee_rows $row] || [dict get $vee_rows $row] < $right} {
            dict set vee_rows $row $right
        }

        # MID straps: far switch collector, near switch collector, cascode emitter
        foreach offset $::mid_straps {
            set xs [expr {$x0 + $offset}]
            rect m4 [expr {$xs - 0.4}] [world $y_far [expr {-$flip}] 2.1] [expr {$xs + 0.4}] [world $centre $flip 2.0]
            rect m4 [expr {$xs - 0.8}] [world $centre $flip 1.1] [expr {$xs + 0.8}] [world $y_cascode $flip 0.77]
            vstack 1 4 $y_far [expr {-$flip}] [expr {$xs - 0.4}] 1.1 [expr {$xs + 0.4}] 2.0
            vstack 1 4 $centre $flip [expr {$xs - 0.8}] 1.1 [expr {$xs + 0.8}] 2.0
            vstack 2 4 $y_cascode $flip [expr {$xs - 0.8}] -0.7 [expr {$xs + 0.8}] 0.7
        }
        set v [mid_stub $unit]
        set low [expr {$v - $stub_width / 2}]
        set high [expr {$v + $stub_width / 2}]
        set xs [expr {$x0 + [lindex $::mid_straps 0]}]
        vstack 4 5 $y_cascode $flip [expr {$xs - 0.8}] $low [expr {$xs + 0.8}] $high
        lappend mid_ends $unit [world $y_cascode $flip $v] [expr {$xs + 0.8}]

        # cascode base: Metal2 jumpers at both ends of the base band down to the unit's stub
        set v [cb_stub $unit]
        set low [expr {$v - $stub_width / 2}]
        set high [expr {$v + $stub_width / 2}]
        set left [expr {$x0 - 1.6}]
        set right [expr {$x0 + $cascode_span + 1.6}]
        vrect m1 $y_cascode $flip $left [lindex $bband 0] $right [lindex $bband 1]
        foreach xj [list $left [expr {$right - 0.6}]] {
            vstack 1 2 $y_cascode $flip $xj [lindex $bband 0] [expr {$xj + 0.6}] [lindex $bband 1]
            vrect m2 $y_cascode $flip $xj $low [expr {$xj + 0.6}] [lindex $bband 1]
            vstack 2 3 $y_cascode $flip $xj $low [expr {$xj + 0.6}] $high
        }
        lappend cb_ends $unit [world $y_cascode $flip $v] $left

        # left end of the TOP row: the upper one, or the one shared by the lower two
        set row [expr {$slice == 1 ? "upper" : "shared"}]
        if {![dict exists $top_left $row] || [dict get $top_left $row] > $x0 - 0.95} {
            dict set top_left $row [expr {$x0 - 0.95}]
        }
    }
}

# SUBSTRATE TIES
# Metal1 down the left side of every column joins the side taps to the
# outer taps of the dummy rows. It stays clear of the RF rows.
set vss_bottom [expr {-$top_row - 3.58}]
set vss_top [expr {$top_row + 3.58}]
for {set column [expr {-$half_columns - 1}]} {$column <= $half_columns + 1} {incr column} {
    set x0 [expr {$column * $slot_pitch - $cascode_span / 2.0}]
    rect m1 [expr {$x0 - 3.15}] $vss_bottom [expr {$x0 - 2.65}] $vss_top
}
set vss_left [expr {-$edge + 0.575}]
set vss_right [expr {$edge - 0.575}]
rect m1 $vss_left [expr {$top_row + 3.08}] $vss_right $vss_top
rect m1 $vss_left $vss_bottom $vss_right [expr {-$top_row - 3.08}]
tag VSS m1 [expr {$vss_left}] [expr {$top_row + 3.08}] [expr {$vss_left + 2}] [expr {$top_row + 3.58}]

# LEFT SIDE
# MID tracks over the dummy column, then the SWB spine on TopMetal1 under
# the VEE spine on TopMetal2
set array_left [expr {-$edge}]
set mid_track_x [expr {$array_left + 12.0}]
set swb_spine_x [expr {$array_left + 0.5}]
set vee_spine_x [expr {$array_left + 0.5}]

for {set unit 1} {$unit <= 4} {incr unit} {
    set track [expr {$mid_track_x - ($unit - 1) * 1.2}]
    set ys {}
    foreach {u y right} $mid_ends {
        if {$u != $unit} continue
        lappend ys $y
        rect m5 $track [expr {$y - $stub_width / 2}] $right [expr {$y + $stub_width / 2}]
        stack 4 5 $track [expr {$y - $stub_width / 2}] [expr {$track + $stub_width}] [expr {$y + $stub_width / 2}]
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - $stub_width / 2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $stub_width / 2}]
    rect m4 $track $low [expr {$track + $stub_width}] $high
    tag MID$unit m4 $track $low [expr {$track + $stub_width}] [expr {$low + $stub_width}]
}

# SWB rows run from their spine to the last pad of the row
dict for {y right} $swb_rows {
    rect m6 $swb_spine_x [expr {$y - $swb_width / 2}] $right [expr {$y + $swb_width / 2}]
}
set ys [lsort -real [dict keys $swb_rows]]
set swb_low [expr {[lindex $ys 0] - $swb_width / 2}]
set swb_high [expr {[lindex $ys end] + $swb_width / 2}]
rect m6 $swb_spine_x $swb_low [expr {$swb_spine_x + $swb_spine_width}] $swb_high
set swb_port [lindex $ys 1]
tag SWB m6 $swb_spine_x [expr {$swb_port - 1}] [expr {$swb_spine_x + $swb_spine_width}] [expr {$swb_port + 1}]

# VEE plates cover both switch bands of a slice and the SWB row between them
set reach [expr {[lindex $vee_band 1] + $row_pitch / 2}]
dict for {y right} $vee_rows {
    rect m7 $vee_spine_x [expr {$y - $reach}] $right [expr {$y + $reach}]
}
set ys [lsort -real [dict keys $vee_rows]]
set vee_low [expr {[lindex $ys 0] - $reach}]
set vee_high [expr {[lindex $ys end] + $reach}]
rect m7 $vee_spine_x $vee_low [expr {$vee_spine_x + $vee_spine_width}] $vee_high
set vee_port [lindex $ys 1]
tag VEE m7 $vee_spine_x [expr {$vee_port - 1}] [expr {$vee_spine_x + $vee_spine_width}] [expr {$vee_port + 1}]

# RIGHT SIDE
# TOP spine over the dummy column, then the resistors, CASB and the MIMs
set top_spine_centre [expr {$edge - 10.3}]
set top_spine_x [expr {$top_spine_centre - $top_spine_width / 2}]
set top_upper [expr {max($slice_pitch + $row_pitch + 3.01, $slice_pitch - 3.9 + $reach + $top_gap + $top_width / 2)}]
set top_shared [expr {-$slice_pitch / 2}]
set shared_low [expr {$top_shared - $top_shared_width / 2}]
set shared_high [expr {$top_shared + $top_shared_width / 2}]
set upper_low [expr {$top_upper - $top_width / 2}]
set upper_high [expr {$top_upper + $top_width / 2}]
set top_right [expr {$top_spine_x + $top_spine_width}]
stack 6 7 [dict get $top_left shared] $shared_low $top_right $shared_high
stack 6 7 $top_spine_x $shared_low $top_right $upper_high
stack 6 7 [dict get $top_left upper] $upper_low $top_right $upper_high
tag TOP m7 $top_spine_x $shared_low $top_right $shared_high

# CASCODE BASE RESISTORS
# rppd turned upright beside the array, the unit's stubs on the left strip
# and CASB on the right
set rbase_x [expr {$edge + 5.5}]
set rbase_pitch [expr {$rbase_l + 4.9}]
set rbase_y [expr {-$top_row - 1.0}]
for {set unit 1} {$unit <= 4} {incr unit} {
    set x [expr {$rbase_x + ($unit - 1) * $rbase_pitch}]
    place rbase $x $rbase_y 270
    set top [expr {$rbase_y + $rbase_w - 0.02}]
    set strip [expr {$x - $rbase_l - 0.13}]
    rect m1 [expr {$strip - 0.6}] [expr {$rbase_y + 0.02}] $strip $top
    rect m1 [expr {$x + 0.13}] [expr {$rbase_y + 0.02}] [expr {$x + 0.73}] $top
    set tagged 0
    foreach {u y left} $cb_ends {
        if {$u != $unit} continue
        rect m3 $left [expr {$y - $stub_width / 2}] $strip [expr {$y + $stub_width / 2}]
        stack 1 3 [expr {$strip - 0.6}] [expr {$y - $stub_width / 2}] $strip [expr {$y + $stub_width / 2}]
        if {!$tagged} {
            tag CB$unit m3 [expr {$strip - 0.6}] [expr {$y - $stub_width / 2}] $strip [expr {$y + $stub_width / 2}]
            set tagged 1
        }
    }
    stack 1 2 [expr {$x + 0.13}] [expr {$rbase_y + 1}] [expr {$x + 0.73}] [expr {$rbase_y + 2.5}]
}

# CASB
# Metal2 under the resistors, then a TopMetal1 bar that the base MIMs hang from
set casb_x [expr {$rbase_x + 3 * $rbase_pitch + 4.5}]
rect m2 $rbase_x [expr {$rbase_y + 1}] [expr {$casb_x + 3}] [expr {$rbase_y + 2.5}]
stack 1 6 $casb_x [expr {$rbase_y + 0.5}] [expr {$casb_x + 3}] [expr {$rbase_y + 3}]

set cbase_x [expr {$casb_x + 3 + 5.6 + 1.5}]
set cbase_pitch [expr {$cbase_l + 12}]
set casb_top $upper_high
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

# C_TOP AND THE MIM SHUNT
# Both sit above the array, turned so that their top plate feeds point down
# onto TOP. C_top's bottom plate feed reaches the CASB bar over the top.
set mim_y [expr {$top_row + 10.0}]
set feed_left [expr {$top_spine_x + ($top_spine_width - $mim_feed) / 2.0}]
set cshunt_x [expr {$feed_left + ($cshunt_l + $mim_feed) / 2.0}]
place cshunt $cshunt_x $mim_y 270
rect m6 [expr {$top_spine_centre - 1.7}] $upper_high [expr {$top_spine_centre + 1.7}] [expr {$mim_y - 4.6}]
set ring_y [expr {$mim_y + $cshunt_w + 3.6}]
rect m5 [expr {$feed_left + $mim_feed}] [expr {$ring_y + 0.2}] [expr {$feed_left + $mim_feed + 1.8}] [expr {$ring_y + 1.8}]
rect m5 $feed_left [expr {$ring_y - 1}] [expr {$feed_left + $mim_feed + 1.8}] [expr {$ring_y + 1.8}]
stack 1 5 [expr {$feed_left + $mim_feed + 0.2}] [expr {$ring_y + 0.2}] [expr {$feed_left + $mim_feed + 1.8}] [expr {$ring_y + 1.8}]

set ctop_x [expr {$cshunt_x - 19.0}]
place ctop $ctop_x $mim_y 270
set feed_left [expr {$ctop_x - ($ctop_l + $mim_feed) / 2.0}]
set feed_centre [expr {$feed_left + $mim_feed / 2.0}]
rect m6 [expr {$feed_centre - $top_lead_width / 2}] $upper_high [expr {$feed_centre + $top_lead_width / 2}] [expr {$mim_y - 4.6}]
set casb_y [expr {$mim_y + $ctop_w + 3.6}]
stack 5 6 $feed_left $casb_y [expr {$feed_left + $mim_feed}] [expr {$casb_y + 2}]
rect m6 $feed_left $casb_y [expr {$casb_x + 3}] [expr {$casb_y + 2}]
rect m6 $casb_x $casb_top [expr {$casb_x + 3}] [expr {$casb_y + 2}]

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
