# DEVICE SIZES
# These must agree with xschem/pa_core.sch, and LVS holds them to it.
set switch_nx 6
set cascode_nx 6
set rbase_w 80
set rbase_l 0.5
set rfeed_w 1.5
set rfeed_l 1
set cbase_w 14
set cbase_l 14
set cbase_count 4
set cshunt_w 7
set cshunt_l 7
set mim_feed 5

# FLOORPLAN
set slot_pitch 16.7                       ;# one slice: a cascode and two switches, outlines 0.75 um apart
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

# TOPMETAL1 AND THE PLANE
# SWB, TOP and the emitter landings share TopMetal1, and the VEE plane on
# TopMetal2 covers the whole cell. Landings and bands are given in the frame
# of their device, from the emitter (0) towards the collector side.
set tm1_space 1.64
set landing {0.4 2.3}                     ;# TopMetal1 over a near switch: one row of TopVia2
set near_m5 1.8                           ;# Metal5 of a near switch, 0.5 um short of the MID stubs
set far_reach 4.0                         ;# a far switch's Metal5 and landing run to the slice edge
set top_band {1.3 4.0}                    ;# cascode collector stack, Metal2 to TopVia1
set base_edge 1.6                         ;# outer edge of the base band, where the TOP rows stop
set swb_pad 4.0                           ;# stack from the base pads up to the SWB row
set top_spine_width 18.2
set swb_halo 8.0                          ;# SWB rows end this far from the TOP spine
set hole 3.0                              ;# plane openings, which keep every metal under 30 um (Slt.c)
set cb_width 0.7                          ;# per-unit cascode base stubs on Metal3
set mid_width 0.5                         ;# per-unit MID stubs on Metal5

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
# one device for each of their emitters unless all have the same Nx.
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

# TOP: one stack over the whole collector side, from the collector band up
# to the TopMetal1 row. Metal2 starts 0.53 um from the emitter bar, which is
# MID, to keep the two apart.
proc collector_up {x0 y sign} {
    set left [expr {$x0 - 0.925}]
    set right [expr {$x0 + [span $::cascode_nx] + 0.925}]
    lassign $::top_band low high
    vrect m1 $y $sign $left 1.02 $right 3.42
    vstack 1 2 $y $sign $left $low $right 3.42
    vstack 2 6 $y $sign $left $low $right $high
}

# VEE: Via2 over the kit's whole emitter bar, Via3 and Via4 in three stacks
# between the MID straps, then Metal5 out to the landing and TopVia1 into it.
# A far switch takes its Metal5 and TopVia1 over its collector side as well.
proc emitter_up {x0 y sign reach} {
    set left [expr {$x0 - 0.925}]
    set right [expr {$x0 + [span $::switch_nx] + 0.925}]
    vstack 2 3 $y $sign $left -0.785 $right 0.77
    foreach {a b} {-0.925 1.3 3.3 5.95 7.95 10.175} {
        vstack 3 5 $y $sign [expr {$x0 + $a}] -0.785 [expr {$x0 + $b}] 0.77
    }
    vrect m5 $y $sign $left -0.785 $right $reach
    lassign $::landing low high
    set top [expr {$reach > $high ? $reach : min($reach, $high - 0.32)}]
    vrect via5 $y $sign $left [expr {$low + 0.32}] $right $top
}

# SWB: Metal1 pads at both ends of the base band, each with a field of Via1,
# and a stack from there up to the TopMetal1 row. The facing switch shares
# the stack, so it is drawn once for the slice.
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

proc switch_device {x0 y sign reach} {
    device qswitch $x0 $y $sign
    side_tap $x0 $y $sign
    bands $::switch_nx $x0 $y $sign
    emitter_up $x0 $y $sign $reach
    base_down $x0 $y $sign
}

# PER-UNIT STUBS
# Between each cascode and its near switch, in the cascode's frame: the
# cascode base stubs on Metal3 and the MID stubs on Metal5 both run left,
# to the resistors and to the unit tracks. The track next to the TOP row
# and the one next to the near switch's landing see more of those nets, so
# the units move one track on in each slice row and no unit takes either
# of them twice.
proc track {unit slice} { return [expr {($unit - $slice) % 4}] }
proc cb_stub {unit slice} { return [expr {-2.0 - [track $unit $slice] * 1.0}] }
proc mid_stub {unit slice} { return [expr {-2.25 - [track $unit $slice] * 1.0}] }
set mid_straps {2.3 6.95}                 ;# MID strap centres from the PCell origin, Metal4, 1.6 um wide

# OUTLINE
# The resistors stand left of the array under the SWB spine, and the MIM
# bands above and below it.
set columns [llength [lindex $slots 0]]
set half_columns [expr {($columns - 1) / 2}]
set edge [expr {($half_columns + 1.5) * $slot_pitch}]
set top_row [expr {$slice_pitch + 2 * $row_pitch}]
set cascode_span [span $cascode_nx]
set array_left [expr {-$edge}]

set rbase_pitch [expr {$rbase_l + 4.9}]
set swb_spine_right [expr {$array_left - 3.6}]
set rbase_right [expr {$array_left - 2.35}]
set rbase_first [expr {$rbase_right - 2.13 - 3 * $rbase_pitch}]
set cell_left [expr {$rbase_first - 2.4}]

set band_inner [expr {$top_row + 3.78 + 2.0}]            ;# MIM cells keep 2 um from the array's outline
set band_left [expr {$cell_left + 5.6}]
set mim_cell [expr {$cbase_w + 11.26}]                   ;# outline of one base MIM with its ring
set mim_pitch [expr {$mim_cell + 0.94}]
set casb_width 4.0                                      ;# TopMetal1 bars over the top plate feeds
set band_top [expr {$band_inner + $cbase_w + 5.63 + 5.0 + $casb_width}]
set strip_low [expr {$top_row + $tm1_space}]
set strip_high [expr {$band_inner - 0.5}]

# PLANE OPENINGS
# Rows of openings lie over the channels between cascodes and near switches,
# over the landings of the far switches and over the MIM bands, in seven
# columns between the two spines, so that no TopMetal2 is 30 um wide.
set channel [expr {([lindex $landing 1] + $row_pitch - $base_edge) / 2}]
set bottom_landing [expr {-($strip_high + $slice_pitch + $row_pitch + [lindex $landing 0]) / 2}]
set hole_rows [list \
    [expr {$band_inner + 2.0}] \
    [expr {$slice_pitch + $channel}] \
    [expr {$slice_pitch / 2}] \
    [expr {-$channel}] \
    [expr {-$slice_pitch + $channel}] \
    $bottom_landing \
    [expr {-$band_inner - $mim_cell / 2}]]

# TopMetal1 with TopVia2 into the plane, which stops short of every opening
proc vee_row {x1 y1 x2 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect m6 $x1 $low $x2 $high
    set cuts [list $x1]
    foreach yh $::hole_rows {
        if {$yh + $::hole / 2 + 0.1 <= $low || $yh - $::hole / 2 - 0.1 >= $high} continue
        foreach xh $::hole_columns {
            lappend cuts [expr {$xh - $::hole / 2 - 0.1}] [expr {$xh + $::hole / 2 + 0.1}]
        }
    }
    lappend cuts $x2
    foreach {a b} [lsort -real $cuts] {
        set a [expr {max($a, $x1)}]
        set b [expr {min($b, $x2)}]
        if {$b - $a >= 1.9} { rect via6 $a $low $b $high }
    }
}

# ARRAY
# Slice rows from the top. The middle one is flipped, so that the cascodes
# of the lower two face each other across one TOP row, and the two switches
# of every slice face each other across one SWB row.
set swb_rows {}
set landings {}                           ;# y ranges of the switch landings, by slice row
set cb_ends {}                            ;# unit, y and right end of each cascode base stub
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
        switch_device $x0 $centre $flip $near_m5
        switch_device $x0 $y_far [expr {-$flip}] $far_reach
        set row [world $centre $flip -3.9]
        swb_pads $x0 $row
        set right [expr {$x0 + [span $switch_nx] + 0.375 + $swb_pad}]
        if {![dict exists $swb_rows $row] || [dict get $swb_rows $row] < $right} {
            dict set swb_rows $row $right
        }
        dict set landings $slice [list \
            [world $centre $flip [lindex $landing 0]] [world $centre $flip [lindex $landing 1]] \
            [world $y_far [expr {-$flip}] [lindex $landing 0]] [world $y_far [expr {-$flip}] $far_reach]]

        # MID straps: far switch collector, near switch collector, cascode emitter
        foreach offset $::mid_straps {
            set xs [expr {$x0 + $offset}]
            rect m4 [expr {$xs - 0.4}] [world $y_far [expr {-$flip}] 2.1] [expr {$xs + 0.4}] [world $centre $flip 2.0]
            rect m4 [expr {$xs - 0.8}] [world $centre $flip 1.1] [expr {$xs + 0.8}] [world $y_cascode $flip 0.77]
            vstack 1 4 $y_far [expr {-$flip}] [expr {$xs - 0.4}] 1.1 [expr {$xs + 0.4}] 2.0
            vstack 1 4 $centre $flip [expr {$xs - 0.8}] 1.1 [expr {$xs + 0.8}] 2.0
            vstack 2 4 $y_cascode $flip [expr {$xs - 0.8}] -0.7 [expr {$xs + 0.8}] 0.7
        }
        set v [mid_stub $unit $slice]
        set low [expr {$v - $mid_width / 2}]
        set high [expr {$v + $mid_width / 2}]
        set xs [expr {$x0 + [lindex $::mid_straps 0]}]
        vstack 4 5 $y_cascode $flip [expr {$xs - 0.8}] $low [expr {$xs + 0.8}] $high
        lappend mid_ends $unit [world $y_cascode $flip $v] [expr {$xs + 0.8}]

        # cascode base: a Metal2 plate from the whole base band down to the unit's stub
        set v [cb_stub $unit $slice]
        set low [expr {$v - $cb_width / 2}]
        set high [expr {$v + $cb_width / 2}]
        set left [expr {$x0 - $base_edge}]
        set right [expr {$x0 + $cascode_span + $base_edge}]
        vrect m1 $y_cascode $flip $left [lindex $bband 0] $right [lindex $bband 1]
        vstack 1 2 $y_cascode $flip $left [lindex $bband 0] $right -1.05
        vrect m2 $y_cascode $flip $left $low $right -1.05
        vstack 2 3 $y_cascode $flip $left $low $right $high
        lappend cb_ends $unit [world $y_cascode $flip $v] $right

        # left end of the TOP row: the upper one, or the one shared by the lower two
        set row [expr {$slice == 1 ? "upper" : "shared"}]
        if {![dict exists $top_left $row] || [dict get $top_left $row] > $x0 - 0.925} {
            dict set top_left $row [expr {$x0 - 0.925}]
        }
    }
}

# SUBSTRATE TIES
# Metal1 down the left side of every column joins the side taps to the
# outer taps of the dummy rows.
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

# SWB
# Rows between the landings of each slice, from the spine at the left edge
# to their last pad. The spine lies over the resistors.
set swb_rows_right 0
dict for {y right} $swb_rows { set swb_rows_right [expr {max($swb_rows_right, $right)}] }
set top_spine_left [expr {$swb_rows_right + $swb_halo}]
set cell_right [expr {$top_spine_left + $top_spine_width}]
set landing_left [expr {$swb_spine_right + $tm1_space}]
set landing_right [expr {$top_spine_left - $tm1_space}]

# plane openings in seven columns between the spines
set first [expr {$swb_spine_right + 2.0}]
set last [expr {$top_spine_left - 2.0}]
set hole_columns {}
for {set k 0} {$k < 7} {incr k} { lappend hole_columns [expr {$first + $k * ($last - $first) / 6}] }

set swb_near [expr {[lindex $landing 0] - $tm1_space}]
set swb_far [expr {-$row_pitch - [lindex $landing 0] + $tm1_space}]
set swb_half [expr {($swb_near - $swb_far) / 2}]
set ys [lsort -real [dict keys $swb_rows]]
dict for {y right} $swb_rows {
    rect m6 $cell_left [expr {$y - $swb_half}] $right [expr {$y + $swb_half}]
}
set spine_low [expr {[lindex $ys 0] - $swb_half}]
set spine_high [expr {[lindex $ys end] + $swb_half}]
rect m6 $cell_left $spine_low $swb_spine_right $spine_high
set swb_port [lindex $ys 1]
tag SWB m6 $cell_left [expr {$swb_port - 1}] [expr {$cell_left + 2}] [expr {$swb_port + 1}]

# TOP
# The upper row runs over the top cascode row and the shared row over the
# two facing ones, each from its base band's outer edge, into the spine at
# the right edge. The port is where the shared row meets the spine.
set top_upper [list [expr {$slice_pitch + $row_pitch - $base_edge}] $top_row]
set top_shared [list [expr {-$slice_pitch + $row_pitch - $base_edge}] [expr {-$row_pitch + $base_edge}]]
rect m6 [dict get $top_left upper] [lindex $top_upper 0] $cell_right [lindex $top_upper 1]
rect m6 [dict get $top_left shared] [lindex $top_shared 0] $cell_right [lindex $top_shared 1]
rect m6 $top_spine_left [lindex $top_shared 0] $cell_right [lindex $top_upper 1]
tag TOP m6 [expr {$cell_right - 2}] [lindex $top_shared 0] $cell_right [lindex $top_shared 1]

# MID TRACKS
# Over the left dummy column, one Metal4 track a unit
set mid_track_x [expr {$array_left + 12.0}]
for {set unit 1} {$unit <= 4} {incr unit} {
    set track [expr {$mid_track_x - ($unit - 1) * 1.2}]
    set ys {}
    foreach {u y right} $mid_ends {
        if {$u != $unit} continue
        lappend ys $y
        rect m5 $track [expr {$y - $mid_width / 2}] $right [expr {$y + $mid_width / 2}]
        stack 4 5 $track [expr {$y - $mid_width / 2}] [expr {$track + $mid_width}] [expr {$y + $mid_width / 2}]
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - $mid_width / 2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $mid_width / 2}]
    rect m4 $track $low [expr {$track + $mid_width}] $high
    tag MID$unit m4 $track $low [expr {$track + $mid_width}] [expr {$low + $mid_width}]
}

# CASCODE BASE RESISTORS
# rppd turned upright left of the array, under the SWB spine, CB on the
# right strip and CASB on the left. Each strip is widened and doubled on
# Metal2, so that a stub lands through a row of Via2 and not a single cut.
set rbase_y [expr {-$rbase_w / 2.0}]
set strap_low [expr {$rbase_y + 4.0}]
set strap_high [expr {$rbase_y + $rbase_w - 4.0}]
set casb_bars [list [expr {$rbase_y + 0.5}] [expr {$rbase_y + 3.0}] [expr {$rbase_y + $rbase_w - 3.0}] [expr {$rbase_y + $rbase_w - 0.5}]]
for {set unit 1} {$unit <= 4} {incr unit} {
    set x [expr {$rbase_first + ($unit - 1) * $rbase_pitch}]
    place rbase $x $rbase_y 270
    set top [expr {$rbase_y + $rbase_w - 0.02}]
    set bottom [expr {$rbase_y + 0.02}]
    rect m1 [expr {$x - 1.63}] $bottom [expr {$x - 0.63}] $top
    stack 1 2 [expr {$x - 1.63}] [lindex $casb_bars 0] [expr {$x - 0.63}] [lindex $casb_bars 3]
    rect m1 [expr {$x + 0.13}] $bottom [expr {$x + 1.13}] $top
    stack 1 2 [expr {$x + 0.13}] $strap_low [expr {$x + 1.13}] $strap_high
    rect m2 [expr {$x + 0.13}] $strap_low [expr {$x + 2.13}] $strap_high
    set tagged 0
    foreach {u y right} $cb_ends {
        if {$u != $unit} continue
        rect m3 [expr {$x + 0.13}] [expr {$y - $cb_width / 2}] $right [expr {$y + $cb_width / 2}]
        stack 2 3 [expr {$x + 0.13}] [expr {$y - $cb_width / 2}] [expr {$x + 2.13}] [expr {$y + $cb_width / 2}]
        if {!$tagged} {
            tag CB$unit m3 [expr {$x + 0.13}] [expr {$y - $cb_width / 2}] [expr {$x + 2.13}] [expr {$y + $cb_width / 2}]
            set tagged 1
        }
    }
}

# CASB
# Metal2 bars across both ends of the resistors, stacks up the first
# resistor's CASB strap above and below the SWB spine, then TopMetal1 up the
# left edge to a bar over the top plate feeds of each MIM band.
set casb_left $cell_left
set casb_right [expr {$band_left - $tm1_space}]
set last_strip [expr {$rbase_first + 3 * $rbase_pitch - 0.63}]
foreach {low high} $casb_bars {
    rect m2 $casb_left $low $last_strip $high
}
set riser [expr {$rbase_first - 0.63}]
set riser_top [expr {$spine_high + $tm1_space}]
set riser_bottom [expr {$spine_low - $tm1_space}]
stack 2 6 $casb_left $riser_top $riser [lindex $casb_bars 3]
stack 2 6 $casb_left [lindex $casb_bars 0] $riser $riser_bottom
set feeds_right [expr {$band_left + ($cbase_count / 2 - 1) * $mim_pitch + 5.63 + ($cbase_w + $mim_feed) / 2.0}]
rect m6 $casb_left $riser_top $casb_right $band_top
rect m6 $casb_left [expr {$band_top - $casb_width}] $feeds_right $band_top
rect m6 $casb_left [expr {-$band_top}] $casb_right $riser_bottom
rect m6 $casb_left [expr {-$band_top}] $feeds_right [expr {-$band_top + $casb_width}]
tag CASB m6 $casb_left $riser_top $casb_right [expr {$riser_top + 2}]

# BASE MIMS
# Two above the array and two below, each turned so that its top plate
# feed points away from the array onto the CASB bar and its bottom plate
# feed towards it, onto a VEE strip that TopVia2 joins to the plane. The
# rings reach the dummy rows' outer taps through Metal1.
set band_right [expr {$band_left + ($cbase_count / 2 - 1) * $mim_pitch + $mim_cell}]
for {set k 0} {$k < $cbase_count / 2} {incr k} {
    set cell [expr {$band_left + $k * $mim_pitch}]
    set y [expr {$band_inner + $cbase_w + 5.63}]
    place cbase [expr {$cell + 5.63}] $y 90
    place cbase [expr {$cell + 5.63 + $cbase_w}] [expr {-$y}] 270
    set strap [expr {min(max($cell + $mim_cell / 2, $vss_left + 0.5), $vss_right - 1.5)}]
    rect m1 $strap [expr {$top_row + 3.08}] [expr {$strap + 1.0}] [expr {$band_inner + 1.0}]
    rect m1 $strap [expr {-$band_inner - 1.0}] [expr {$strap + 1.0}] [expr {-$top_row - 3.08}]
}
rect m5 $band_left $strip_low $band_right [expr {$band_inner + 0.2}]
rect via5 [expr {$band_left + 0.32}] [expr {$strip_low + 0.32}] [expr {$band_right - 0.32}] [expr {$strip_high - 0.32}]
vee_row $band_left $strip_low $band_right $strip_high
rect m5 $band_left [expr {-$band_inner - 0.2}] $band_right [expr {-$strip_low}]
rect via5 [expr {$band_left + 0.32}] [expr {-$strip_high + 0.32}] [expr {$band_right - 0.32}] [expr {-$strip_low - 0.32}]

# LANDINGS
# TopMetal1 over the switches' emitters along every slice row, the far
# switches of the two upper slice rows sharing one, and the bottom one
# running on into the lower MIM band's strip.
lassign [dict get $landings 1] upper_near upper_near_end upper_far
lassign [dict get $landings 0] middle_near middle_near_end middle_far
lassign [dict get $landings -1] lower_near lower_near_end lower_far
vee_row $landing_left $upper_near $landing_right $upper_near_end
vee_row $landing_left $middle_far $landing_right $upper_far
vee_row $landing_left $middle_near $landing_right $middle_near_end
vee_row $landing_left $lower_near $landing_right $lower_near_end
vee_row $band_left [expr {-$strip_high}] $landing_right $lower_far

# MIM SHUNT
# Above the TOP spine, top plate feed down onto it, bottom plate feed up to a
# VEE pad
set cshunt_x [expr {$cell_right - 5.63}]
set cshunt_y [expr {$band_inner + 5.63}]
place cshunt $cshunt_x $cshunt_y 270
set feed_left [expr {$cshunt_x - ($cshunt_w + $mim_feed) / 2.0}]
set feed_right [expr {$feed_left + $mim_feed}]
rect m6 $feed_left $top_row $feed_right [expr {$cshunt_y - 5.0}]
set pad_low [expr {$cshunt_y + $cshunt_w + 3.4}]
set pad_high [expr {$pad_low + 3.8}]
rect m5 $feed_left [expr {$cshunt_y + $cshunt_w + 0.6}] $feed_right $pad_high
rect via5 $feed_left [expr {$pad_low + 0.32}] $feed_right [expr {$pad_high - 0.32}]
vee_row [expr {$feed_left - 0.5}] $pad_low [expr {$feed_right + 0.5}] $pad_high
set strap [expr {$vss_right - 3.0}]
rect m1 $strap [expr {$top_row + 3.08}] [expr {$strap + 1.0}] [expr {$band_inner + 1.0}]

# BASE FEED
# RFEED below the resistors at the left edge, CASREF on its lower strip
set rfeed_x [expr {$cell_left + 0.7}]
set rfeed_y [expr {$rbase_y - 3.5}]
place rfeed $rfeed_x $rfeed_y
rect m1 [expr {$rfeed_x + 0.02}] [expr {$rfeed_y + $rfeed_l + 0.13}] [expr {$rfeed_x + $rfeed_w - 0.02}] [lindex $casb_bars 1]
stack 1 2 [expr {$rfeed_x + 0.02}] [lindex $casb_bars 0] [expr {$rfeed_x + $rfeed_w - 0.02}] [lindex $casb_bars 1]
rect m1 [expr {$rfeed_x - 0.5}] [expr {$rfeed_y - 2.5}] [expr {$rfeed_x + $rfeed_w + 0.5}] [expr {$rfeed_y - 0.13}]
tag CASREF m1 [expr {$rfeed_x - 0.5}] [expr {$rfeed_y - 2.5}] [expr {$rfeed_x + $rfeed_w + 0.5}] [expr {$rfeed_y - 0.13}]

# PLANE
# Painted last over the whole cell, where it merges with every TopVia2, then
# opened.
rect m7 $cell_left [expr {-$band_top}] $cell_right $band_top
foreach yh $hole_rows {
    foreach xh $hole_columns {
        box values [um [expr {$xh - $hole / 2}]] [um [expr {$yh - $hole / 2}]] [um [expr {$xh + $hole / 2}]] [um [expr {$yh + $hole / 2}]]
        erase m7
    }
}
tag VEE m7 $cell_left [expr {$swb_port + 1.5}] [expr {$cell_left + 2}] [expr {$swb_port + 3.5}]
tag VEE m7 [expr {$cell_right - 2}] [expr {[lindex $top_shared 1] + 0.5}] $cell_right [expr {[lindex $top_shared 1] + 2.5}]

select top cell
gds write $build/pa_core.gds
quit -noprompt
