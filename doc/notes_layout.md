# pa_core layout notes

pa_core is drawn by layout/pa_core.tcl, a Magic script that places the kit's devices and wires them with rectangles and via stacks. The kit's GDS holds only an Nx=1 npn13G2, and Magic's own npn generator gives GDS that the kit's deck refuses. The script therefore calls layout/devices.py, which runs the kit's KLayout PCells one at a time through `$PYTHON_EXE` and writes build/layout/devices.gds. Magic reads that file after `gds readonly true`, so every device keeps the kit's layers. Every device size is a variable at the top of the script, and LVS holds them to xschem/pa_core.sch.

    make layout        # build/layout/pa_core.gds
    make extracted     # build/extracted/pa_core_active.spice, the netlist that signoff simulates
    make layout-png    # doc/pa_core_layout.png

![pa_core](pa_core_layout.png)

The core is drawn on a ground plane. A VEE plane on TopMetal2 covers the whole cell (the hatching over everything in the picture). Every switch emitter reaches it through a via stack at the switch, and the base MIMs and the MIM shunt take their ground from it. SWB and TOP run on TopMetal1 under the plane, so each bus and the plane above it form a microstrip line, and the bus's return current flows in the plane right over it. What the base loop and the collector loop share is then only the emitter stacks, about 0.33 pH against a budget of 2 pH. VSS is the substrate alone: the taps' Metal1 mesh and the devices' and MIMs' substrate terminals.

## Floorplan

The cell is 150.1 um wide and 147.2 um high (22,100 um²). The transistor array sits in the middle, with the origin at its centre. The four cascode base resistors stand upright left of the array under the SWB spine, and SWB enters at the left edge. TOP leaves at the right edge, where its spine stands beside the array. Two base MIMs of 14 um form a band above the array and two a band below, and the MIM shunt sits above the TOP spine.

A slice holds one third of a unit: a cascode, the near switch under it and the far switch beyond that, all three npn13G2 with Nx=6. The two switches of a slice face each other with their bases, so both share one SWB row. The middle slice row is flipped, so its cascodes face those of the bottom slice row across one shared TOP row. Slots sit on a 16.7 um pitch in x and 23.6 um in y, and device rows on 7.8 um. Neighbouring device outlines are 0.75 um apart in x, and the extra 0.2 um of a slice keeps the pSD spacing where two collector sides meet.

| Device row | y (um) | Contents |
|---|---|---|
| dummy | 39.2 | dummy row |
| slice row 1 | 31.4, 23.6, 15.8 | cascode, near switch, far switch |
| slice row 2 (flipped) | 7.8, 0, -7.8 | far switch, near switch, cascode |
| slice row 3 | -15.8, -23.6, -31.4 | cascode, near switch, far switch |
| dummy | -39.2 | dummy row |

Five columns by three rows of slots hold the twelve slices and three dummy slices. A dummy row above, a dummy row below and a dummy column on either side close the ring, so every active device has a device on each side. All 41 dummies are the same Nx=6 cell as the active devices, with collector, base and emitter tied to their own ring and so to VSS, which LVS drops as shorted dummies.

## Common centroid

The units (1 to 4) take the slots as below, viewed from above. 0 is a dummy slice.

| Slice row | x = -33.4 | -16.7 | 0 | 16.7 | 33.4 |
|---|---|---|---|---|---|
| y = 23.6 | 2 | 3 | 1 | 4 | 0 |
| y = 0 | 1 | 4 | 0 | 2 | 3 |
| y = -23.6 | 0 | 3 | 4 | 2 | 1 |

Each unit has exactly one slice in each slice row, and the x of its three slices sums to zero. The switches of every unit therefore have their centroid at (0, -1.3) and the cascodes at (0, 2.6). No full 12-slot grid can do this with three slices a unit, because one side of such a grid is even and its centre falls between slots, so the three dummies sit on the diagonal of a 5 by 3 grid.

## Ground plane

- The plane is TopMetal2 over the whole cell. It has 3 by 3 um openings in seven rows and in seven columns between the two spines, about 18 um apart, so that no metal is 30 um wide (Slt.c of the kit's deck). The rows lie over the channels between cascodes and near switches, over the landings of the far switches and over the MIM bands, never over SWB or TOP.
- Each switch has Via2 over its whole emitter bar (81 cuts), Via3 and Via4 in three stacks between the MID straps (48 cuts each), and Metal5 over the emitter with TopVia1 into a TopMetal1 landing. A near switch has 13 TopVia1. A far switch has 52, because its Metal5 also covers its collector side.
- The landings run along every slice row and join the plane through TopVia2: one row of 55 cuts over the near switches of each slice row, 126 cuts in three rows over the far switches of the upper two slice rows, which share one landing, and 294 cuts where the bottom far switches share a landing with the lower MIM band.
- The base MIMs are turned so that their bottom plate feeds point towards the array, onto a Metal5 and TopMetal1 strip along each band with 339 TopVia1. The upper strip joins the plane through 48 TopVia2, and the lower one is part of the bottom landing. Their top plate feeds point away from the array, onto a TopMetal1 CASB bar.
- The MIM shunt's top plate feed points down onto the TOP spine, and its bottom plate feed up onto a pad with 24 TopVia1 and 3 TopVia2.
- The MIM rings are VSS, and a Metal1 strap joins each to the dummy rows' outer taps.
- VEE is labelled on TopMetal2 at the left edge beside SWB and at the right edge beside TOP. The interstage and the output network must attach their ground to the plane there, over their signal, for the bus figures below to hold.

## Wiring

The buses are sized for their series resistance at 60 GHz, which is far stricter than the DC limits of the SG13G2 process specification (2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA for each Via1 to Via4 and 1.4 mA for each TopVia1). The stage works into about 2.4 + j4.8 ohm at TOP and the switch bases present about 1 to 2.5 ohm, so every 0.1 ohm in series costs a few percent of output power or drive. Capacitance on TOP costs far less at that load, and we traded it for width and vias.

| Net | Rows | Spine | Port |
|---|---|---|---|
| SWB | TopMetal1, 5.32 um, between the landings of each slice at y = 19.7, 3.9 and -27.5, from the spine to the last pad | TopMetal1, 19.5 um, x = -81.5 to -62.1, y = -30.2 to 22.4, over the resistors | TopMetal1, left edge, y = 3.9 |
| TOP | TopMetal1, 9.4 um over the top cascode row (y = 29.8 to 39.2) and 11.2 um over the two facing cascode rows (y = -17.4 to -6.2), each from its base bands' outer edge to the spine | TopMetal1, 18.2 um, x = 50.4 to 68.6, y = -17.4 to 39.2 | TopMetal1, right edge, y = -11.8 |
| VEE | TopMetal1 landings along every slice row | TopMetal2 plane over the whole cell | TopMetal2, left and right edges, beside SWB and TOP |

Each SWB row keeps 1.64 um (TM1.b) from the landings on either side, and a landing needs 1.9 um for one row of TopVia2, which sets the row's width. SWB rows end 8 um short of the TOP spine, and the SWB and TOP rows lie 7.4 um apart under the plane, where the extraction finds no capacitance between them. The TOP rows stop at the cascodes' base bands, clear of the channels that carry the per-unit stubs.

### Connections into the devices

- TOP. One stack covers the whole collector side of each cascode: Metal1 from the collector band to 3.42 um with 92 Via1, Metal2 to Metal5 from 1.3 to 4.0 um with 115 cuts a level, and 24 TopVia1 into the TOP row. The stacks of two facing cascodes meet at the slice edge. Metal2 starts 0.53 um from the emitter bar, which is MID.
- VEE. Described under the plane above.
- SWB. Each end of a switch's base band has a Metal1 pad with 12 Via1, and the two switches of a slice share a 4 um stack at each end (64 cuts a level, 12 TopVia1) up to their SWB row.
- MID. Two Metal4 straps in every slice run from the far switch's collector over the near switch to the cascode emitter. They are 0.8 um wide up to the near switch and 1.6 um beyond it, where they carry both switches' current.
- Cascode base. A Metal2 plate under each cascode runs from its whole base band (30 Via1) down to its unit's stub (30 Via2).
- Per-unit stubs. The channel between each cascode and its near switch holds four cascode base stubs on Metal3 (0.7 um) and four MID stubs on Metal5 (0.5 um), all running left. The MID stubs reach their unit's Metal4 track over the left dummy column and only carry the units' mismatch current. The base stubs reach their unit's resistor. The track next to the TOP row and the one next to the near switch's landing see more of those nets, so the units move one track on in each slice row and no unit takes either of them twice.
- Resistors. The rppd stand upright under the SWB spine. CB is on the right strip, widened and doubled on Metal2, where every stub lands through a row of 4 Via2. CASB is on the left strip, also doubled on Metal2. Metal2 bars join the CASB strips at both ends of the resistors, and stacks on the first strip above and below the SWB spine lead to TopMetal1 up the left edge and into a 4 um CASB bar over each MIM band. RFEED sits below the resistors at the left edge.
- Substrate. Every device ring has a substrate contact on its left side only. A Metal1 line down the left side of every column joins these contacts to the outer taps of the two dummy rows.

| Port | Layer | Place |
|---|---|---|
| SWB | TopMetal1 | left edge, y = 3.9 |
| CASREF | Metal1 | lower strip of RFEED, bottom left |
| TOP | TopMetal1 | right edge, y = -11.8 |
| VEE | TopMetal2 | left edge beside SWB, right edge beside TOP |
| VSS | Metal1 | top left of the substrate mesh |

## Bus resistance and inductance

We treat SWB and TOP as microstrip lines: a TopMetal1 strip 2.0 um thick under TopMetal2, with 2.8 um of oxide between them (oxTopMetal1 of the kit's stack, 4.8 um, less TopMetal1). Their inductance per length, return current in the plane included, follows from Wheeler's formula with Hammerstad's thickness correction, L' = μ0 / (u + 1.393 + 0.667 ln(u + 1.444)) with u the effective width over 2.8 um. Every segment between two taps is weighted by the square of the share of the bus current that it carries. A slice draws 1/12 at its slot's centre, and rows are measured from their spine's centre line. The SWB port sits on its middle row and the TOP port on its shared row, which carries two thirds of the current.

The DC resistance uses the kit's 18 mohm/sq for TopMetal1 (libs.tech/magic/ihp-sg13g2-extract.tech). At 60 GHz the skin depth in both top metals is about 0.4 um against 2 and 3 um of metal, so their surface resistance is 92 and 88 mohm/sq. Wheeler's incremental inductance rule on the same formula then gives a Q of about 8.4 for every width used here, so a line's resistance at 60 GHz is about ωL/8.4, three to four times its DC value. The vias use 9 ohm a cut for Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2 with the cut counts of the drawing, and the same figures at 60 GHz, because a cut is narrower than the skin depth.

The vertical stacks are bars from their metal up to their row or to the plane, each split into filaments along its length, with the partial self-inductance of every filament and the mutual inductance between all the stacks of a net. The opposite currents in the nearby stacks of the other nets would lower these figures, and we left them out.

The emitter return is what the base loop and the collector loop share. The return of each bus flows in the plane over it and is already in that bus's figure, and the two loops lie under different rows, so the shared part is the 24 emitter stacks from the Metal2 bars up to the plane.

| Net | Part | Width (um) | L' (pH/um) | L (pH) | R DC (mohm) | R 60 GHz (mohm) |
|---|---|---|---|---|---|---|
| SWB | row at y = 19.7 | 5.32 | 0.270 | 1.59 | 19.9 | 71 |
| SWB | row at y = 3.9 | 5.32 | 0.270 | 1.72 | 21.5 | 77 |
| SWB | row at y = -27.5 | 5.32 | 0.270 | 2.09 | 26.2 | 94 |
| SWB | spine, port to y = 19.7 (15.8 um) | 19.5 | 0.122 | 0.21 | 1.6 | 10 |
| SWB | spine, port to y = -27.5 (31.4 um) | 19.5 | 0.122 | 0.43 | 3.2 | 20 |
| SWB | pads and stacks, 24 stacks of 7 um | | | 0.28 | 40.8 | 41 |
| SWB | total | | | 6.3 | 113 | 312 |
| TOP | upper row | 9.4 | 0.199 | 1.27 | 12.2 | 57 |
| TOP | shared row | 11.2 | 0.179 | 3.35 | 30.2 | 151 |
| TOP | spine, port to the upper row (46.3 um) | 18.2 | 0.129 | 0.66 | 5.1 | 30 |
| TOP | collector stacks, 12 of 7 um | | | 0.26 | 35.4 | 35 |
| TOP | total | | | 5.5 | 83 | 272 |
| VEE | emitter stacks, 24 of 8.7 um | | | 0.33 | 28.4 | 28 |
| VEE | plane to the labels, DC only | | | | 3 | |
| VEE | total | | | 0.33 | 31 | 28 |

Per switch, the emitter's vias come to 0.79 ohm for a near switch and 0.60 ohm for a far one. Per cascode, the collector stack comes to 0.42 ohm. Per slice, the base pads and stacks come to 0.49 ohm.

The top level models each bus as an ind_q15 section with its DC resistance as rdc, so its resistance at 60 GHz is ωL/15 (0.16 ohm for SWB and 0.14 ohm for TOP), the Q that the specification sets for every line. The emitter stacks' 31 mohm is more than a 0.33 pH section can hold, so a plain resistor stands beside it. The bus figures include their return, so the emitter return carries only the VEE line. The skin-effect figure above would add 0.15 ohm to SWB and 0.13 ohm to TOP. With those resistors the macro gave 8.96 against 9.25 dBm at tt and 1.67 against 1.49 dB in the output network (a copy of the psat deck with a shortened staircase, tt, before the base MIMs went from eight 12 um to four 14 um parts), so the drawn buses' loss at 60 GHz is a risk that the figures do not carry.

Inside the core, the two MID straps of each slice run 6.7 um under the plane, 6.3 um from the near switch to the cascode and 10.9 um on to the far switch, and form a loop with the plane between each switch and its cascode. By the same formula (0.43 pH/um for the 1.6 um pair, 0.47 pH/um for the 0.8 um pair) this comes to 3.9 pH a slice, 0.33 pH for the twelve in parallel. It lies between the switches' collectors and the cascodes' emitters, where the netlist has no element for it, and is not part of TOP.

## Extracted netlist

Magic keeps the 41 shorted dummies as npn13G2 instances, which nearly doubles the core's transient time. `make extracted` runs `signoff extract` and then scripts/drop_dummies.tcl, which removes every npn13G2 instance with all four terminals on VSS and keeps every other line byte for byte. It names the active devices after the schematic (XQSu_k on SWB and a unit's MID, XQCu_k from TOP to a unit's MID), so the benches' probes such as `@q.xdut.xcore.xqs1_1.qnpn13g2[ic]` resolve, and the nets keep their schematic names (mid1 to mid4, casb, cb1 to cb4). The script stops with an error when it finds no shorted dummy or a line it cannot parse. signoff/pa_core.toml names its output as the netlist to sign off on. signoff refuses to extract while that file is missing, so the Makefile runs the extraction with the `extracted` entry emptied.

The wiring capacitance, summed by net pair over the four units where a net belongs to a unit, was measured on that netlist.

| Net pair | C (fF) |
|---|---|
| TOP - VEE | 61.8 |
| TOP - VSS | 57.3 |
| TOP - MIDu | 45.7 |
| TOP - CBu | 8.0 |
| TOP - SWB | 0.0 |
| SWB - VEE | 144.2 |
| SWB - VSS | 81.1 |
| SWB - MIDu | 15.8 |
| SWB - CBu | 8.4 |
| SWB - CASB | 3.9 |
| VEE - VSS | 131.5 |
| VEE - MIDu | 118.7 |
| VEE - CASB | 38.9 |
| VEE - CBu | 16.3 |
| MIDu - VSS | 50.4 |
| MIDu - MIDu | 48.2 |
| CBu - MIDu | 72.0 |
| CBu - VSS | 88.8 |
| CBu - CBu | 88.9 |
| CASB - VSS | 76.4 |
| CASB - CBu | 48.9 |
| resistor bodies, all | 31.3 |
| all wiring | 1238 |

TOP carries 173 fF in all. The plane over the TOP rows and spine accounts for most of TOP - VEE, and shields TOP from the substrate and the units' nets below. SWB carries 254 fF, mostly to the plane over its rows and to the landings 1.64 um on either side. Across the four units, MIDu - VEE runs from 26.2 to 31.4 fF, TOP - MIDu from 10.5 to 12.3 fF and CBu - VEE from 2.7 to 4.8 fF.

## Checks

The layout was checked with the commands below, from the project root after `make netlists extracted`.

    signoff run signoff/pa_core.toml -j 2
    signoff extract signoff/pa_core.toml pa_core

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks (main and maximal rule sets, slits included) | no violation |
| LVS | 50 devices and 5 ports match, 41 shorted dummies dropped |
| Own netlist (pex) | accepted, 1238 fF of wiring |
| Fault dummy_collector_tied | caught by LVS: one npn13g2 more than the schematic, its collector on TOP |

A whole run takes one to one and a half minutes (two to two and a half minutes of CPU), most of it the core bench at four corners. `make layout` takes about 3 s and `make extracted` about 5 s.

## Core bench

benches/core.sp drives the extracted core at its bases through pa_interstage from a 5 ohm source with 8 dBm available, into pa_match_out and 50 ohm, with the top level's buses (SWB 6.3 pH, TOP 5.5 pH, the plane's 0.33 pH and 31 mohm). Its corners are the core_vce_peak row's. The whole clean-clone `.ci/run` of dc3fc2b printed:

| Corner | vce_peak_v | vce_switch_v | vce_cascode_v | Pout (dBm) | Pin (mW) |
|---|---|---|---|---|---|
| tt | 0.838 | 0.463 | 0.838 | 8.87 | 3.80 |
| slow_hot | 0.811 | 0.430 | 0.811 | 7.00 | 4.16 |
| slow_cold | 0.748 | 0.433 | 0.748 | 6.82 | 4.07 |
| fast_cold | 0.940 | 0.475 | 0.940 | 10.21 | 3.68 |

Pin is the power that the source delivers past its 5 ohm. The source stands in for the driver, so these Pout figures are not the macro's, which the psat bench gives.

## Open points

- The cascode base stubs are 0.7 um of Metal3 and up to 119 um long, so each unit has about 4 ohm of wiring in series with its 2.5 ohm RB (three stubs in parallel, with their plates and landings). The channel leaves no room for wider stubs.
- The bus resistance at 60 GHz is about ωL/8.4, while the top level carries ωL/15 (see above).
- The vertical stacks are counted without the mutual coupling between nets, so SWB, TOP and VEE are upper bounds by a few tenths of a pH.
- The MID straps' 0.33 pH between the switches and the cascodes is not in the extracted netlist.
