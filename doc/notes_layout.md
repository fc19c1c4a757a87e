# pa_core layout notes

pa_core is drawn by layout/pa_core.tcl, a Magic script that places the kit's devices and wires them with rectangles and via stacks. The kit's GDS holds only an Nx=1 npn13G2, and Magic's own npn generator gives GDS that the kit's deck refuses. The script therefore calls layout/devices.py, which runs the kit's KLayout PCells one at a time through `$PYTHON_EXE` and writes build/layout/devices.gds. Magic reads that file after `gds readonly true`, so every device keeps the kit's layers. Every device size is a variable at the top of the script, and LVS holds them to xschem/pa_core.sch.

    make layout        # build/layout/pa_core.gds
    make extracted     # build/extracted/pa_core_active.spice, the netlist that signoff simulates
    make layout-png    # doc/pa_core_layout.png

![pa_core](pa_core_layout.png)

The layout was redrawn because the first version lost 1.9 dB of Pout to its wiring. Most of that loss came from capacitance on TOP, so the second version keeps TOP on TopMetal1, away from SWB, and replaces full-width Metal3 bands and Metal4 straps with short local connections. The third version, described here, moves the buses to the thick top metals for their series resistance, which the extraction does not see. SWB went from about 2.3 ohm to 0.09 ohm, TOP from 0.27 ohm to 0.05 ohm and VEE from 0.095 ohm to 0.017 ohm.

## Floorplan

The cell is 196.4 um wide and 109.5 um high. The transistor array sits on the left, with the origin at its centre. SWB and VEE leave the array on the left, TOP on the right. The cascode base resistors, the CASB bar and the four base MIMs stand to the right of the array, and C_top and the MIM shunt sit above its right half.

A slice holds one third of a unit: a cascode (Nx=8), the near switch under it and the far switch beyond that (both Nx=6). The two switches of a slice face each other with their bases, so both share one SWB row. The middle slice row is flipped, so its cascodes face those of the bottom slice row across one shared TOP row. Slots sit on a 20.4 um pitch in x and 23.6 um in y, and device rows on 7.8 um. The extra 0.2 um of a slice keeps the pSD spacing where two collector sides meet. A switch shares the PCell origin of its cascode, so it sits 1.85 um left of the slot centre.

| Device row | y (um) | Contents |
|---|---|---|
| dummy | 39.2 | dummy row |
| slice row 1 | 31.4, 23.6, 15.8 | cascode, near switch, far switch |
| slice row 2 (flipped) | 7.8, 0, -7.8 | far switch, near switch, cascode |
| slice row 3 | -15.8, -23.6, -31.4 | cascode, near switch, far switch |
| dummy | -39.2 | dummy row |

Five columns by three rows of slots hold the twelve slices and three dummy slices. A dummy row above, a dummy row below and a dummy column on either side close the ring, so every active device has a device on each side. All 41 dummies are the Nx=8 cell with collector, base and emitter tied to their own ring and so to VSS, which LVS drops as shorted dummies.

## Common centroid

The units (1 to 4) take the slots as below, viewed from above. 0 is a dummy slice.

| Slice row | x = -40.8 | -20.4 | 0 | 20.4 | 40.8 |
|---|---|---|---|---|---|
| y = 23.6 | 2 | 3 | 1 | 4 | 0 |
| y = 0 | 1 | 4 | 0 | 2 | 3 |
| y = -23.6 | 0 | 3 | 4 | 2 | 1 |

Each unit has exactly one slice in each slice row, and the x of its three slices sums to zero. The switches of every unit therefore have their centroid at (-1.85, -1.3) and the cascodes at (0, 2.6). No full 12-slot grid can do this with three slices a unit, because one side of such a grid is even and its centre falls between slots, so the three dummies sit on the diagonal of a 5 by 3 grid.

## Wiring

The buses are sized for their series resistance at 60 GHz, which is far stricter than the DC limits of the SG13G2 process specification (2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA for each Via1 to Via4 and 1.4 mA for each TopVia1). The switch bases present about 1 to 2.5 ohm at 60 GHz, and the stage works into about 10 ohm at TOP, so every 0.1 ohm of bus costs a few percent of drive or of output power. The buses therefore use the two thick top metals, and the thin metals only carry the current up from the devices.

| Net | Rows | Spine | Port |
|---|---|---|---|
| SWB | TopMetal1, 4.2 um, at y = 19.7, 3.9 and -27.5, from the spine to the last pad (98.5 um for the top row, 118.9 um for the others) | TopMetal1, 5.4 um, x = -70.9, 51.4 um long | TopMetal1, on the spine at y = 3.9 |
| VEE | TopMetal2 plates, 11.4 um, one for each slice row, centred on its SWB row (95.0 um for the top plate, 115.4 um for the others) | TopMetal2, 5.0 um, x = -70.9, 58.6 um long | TopMetal2, on the spine at y = 3.9 |
| TOP | TopMetal1 doubled by TopMetal2, 3.4 um at y = 35.3 (slice row 1) and 3.8 um at y = -11.8 (slice rows 2 and 3), both from x = -48.2 to the spine | TopMetal1 doubled by TopMetal2, 6.0 um, centred at x = 61.1, 50.7 um long, then 3.4 um of TopMetal1 up to the MIM shunt | TopMetal2, where the spine meets the lower row (61.1, -11.8) |

The VEE plates lie over the SWB rows, so SWB runs under VEE for the whole length of its rows. TOP has no segment over or beside SWB, and its rows keep at least 8.2 um from the VEE plates. Magic couples edges only within 8 um (sidehalo in the kit's extraction rules), so the extracted netlist holds almost no TOP to VEE capacitance. The real coupling at that distance is small but not zero.

### Bus resistance and inductance

We took the sheet resistances from the kit's extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech, and the same values in libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs). They give 88 mohm/sq for Metal2 to Metal5, 18 mohm/sq for TopMetal1 and 11 mohm/sq for TopMetal2, so TopMetal1 doubled by TopMetal2 comes to 6.8 mohm/sq. The vias are 9 ohm for each Via1 to Via4 cut, 2.2 ohm for each TopVia1 and 1.1 ohm for each TopVia2.

Every segment of a bus is weighted by the square of the share of the bus current that it carries. Each row carries an equal current into each device along it, which makes a row worth about one third of its end-to-end value, and each spine segment carries the rows beyond it. The inductance is estimated the same way at 0.4 pH/um, without mutual coupling. The feed point is the spine's centre line for SWB and VEE and the TOP port for TOP. VEE is counted from its spine, which the top level ties to ground along its length.

| Net | Segment | Share | R (mohm) | L (pH) |
|---|---|---|---|---|
| SWB | row at y = 19.7 | 1/3 | 20.2 | 1.9 |
| SWB | row at y = 3.9 | 1/3 | 22.7 | 2.1 |
| SWB | row at y = -27.5 | 1/3 | 30.0 | 2.8 |
| SWB | spine, port to y = 19.7 (15.8 um) | 1/3 | 5.9 | 0.7 |
| SWB | spine, port to y = -27.5 (31.4 um) | 1/3 | 11.6 | 1.4 |
| SWB | total | | 90 | 8.9 |
| VEE | plates at y = 19.7, 3.9 and -27.5 | 1/3 each | 4.7, 5.2, 6.9 | 1.9, 2.2, 2.8 |
| VEE | total | | 17 | 6.9 |
| TOP | upper row | 1/3 | 13.0 | 2.6 |
| TOP | lower row | 2/3 | 31.7 | 7.1 |
| TOP | spine, port to the upper row (47.1 um) | 1/3 | 6.0 | 2.1 |
| TOP | total | | 51 | 11.7 |

The same arithmetic gives 2.3 ohm and 8.5 pH for SWB of the previous layout (Metal3 rows and a Metal4 spine, 0.8 um), 95 mohm and 3.5 pH for its six VEE rows, and 0.27 ohm and 17.9 pH for its TOP with the port at the upper row.

The TOP port sits on the lower row because that row carries two thirds of the current. Each VEE plate is one row in this count. Split into two strips, one over each switch row, the plates would count as six rows and come to about 3.6 pH and 22 mohm. The two strips would be only 4.2 um apart, so their mutual inductance would cancel most of that gain, and we kept the plates.

The vias between the buses and the devices are not in the table. They come to about 43 mohm for SWB (the Via1 fields of 12 cuts at the jumpers and the pads of 64 cuts a level and 9 TopVia1), 56 mohm for VEE (1.35 ohm in each switch, most of it in 6 TopVia1 and 5 TopVia2), and 0.2 ohm for TOP (two stacks of 10 cuts a level in each cascode). The TOP stacks are unchanged from the previous layout.

### Connections into the devices

Every connection into a device is local:

- TOP. The cascode collector Metal1 is widened to 1.6 um, and two stacks of 2.3 by 0.82 um go from it to the TopMetal1 row over the gap beside the device. A TopMetal2 row reached through a TopVia2 pad on every stack was tried first, but each pad put about 1 fF more on TOP, so TopMetal2 only doubles the TopMetal1 rows and spine through TopVia2 along their length.
- VEE. Three stacks go from the kit's Metal2 emitter bar up to Metal5, keeping 0.6 um from the MID straps, and TopVia1 joins them to a TopMetal1 band along the switch. The band is shifted 0.85 um to the collector side, which leaves room for the SWB row, and TopVia2 along it drops the current into the plate.
- SWB. Each end of a switch's base band has a Metal1 pad with a field of Via1. The two switches of a slice share one 4 um stack at each end, from Metal2 up to the TopMetal1 row between them.
- MID. Two Metal4 straps in every slice run from the far switch's collector over the near switch to the cascode emitter. They are 0.8 um wide up to the near switch and 1.6 um beyond it, where they carry both switches' current.

The per-unit nets run in the channel between each cascode and its near switch. Every slice sends a 0.5 um Metal5 MID stub left to its unit's Metal4 track over the left dummy column, and a 0.5 um Metal3 cascode base stub right to its unit's rppd. The MID stubs only carry the units' mismatch current. The rppd are turned upright with their cascode base strip on the left, and their right strips join CASB through a Metal2 bar and a stack to the CASB bar (TopMetal1, 3 um wide). The base MIMs hang their top plate feeds on that bar, and their bottom plate feeds go down to their own guard rings. C_top and the MIM shunt are turned so that their top plate feeds point down onto TOP. C_top's bottom plate reaches the CASB bar through a TopMetal1 line along the top edge. RFEED sits under the CASB bar with CASREF on its lower strip.

Every device ring has a substrate contact on its left side only. A Metal1 line down the left side of every column joins these contacts to the outer taps of the two dummy rows. The RF rows cross this mesh but never run over it.

| Port | Layer | Place |
|---|---|---|
| SWB | TopMetal1 | SWB spine, y = 3.9 |
| VEE | TopMetal2 | VEE spine, y = 3.9 |
| TOP | TopMetal2 | TOP spine at the lower row, y = -11.8 |
| CASREF | Metal1 | lower strip of RFEED |
| VSS | Metal1 | top left of the substrate mesh |

## Extracted netlist

Magic keeps the 41 shorted dummies as npn13G2 instances, which nearly doubles the core's transient time. `make extracted` runs `signoff extract` and then scripts/drop_dummies.tcl, which removes every npn13G2 instance with all four terminals on VSS and keeps every other line byte for byte. It stops with an error when it finds no such instance or a line it cannot parse. signoff/pa_core.toml names its output as the netlist to sign off on. signoff refuses to extract while that file is missing, so the Makefile runs the extraction with the `extracted` entry emptied.

## Checks

The layout was checked with the commands below, from the project root after `make netlists extracted`.

    signoff run signoff/pa_core.toml -j 2
    signoff extract signoff/pa_core.toml pa_core

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS | 47 devices and 5 ports match, 41 shorted dummies dropped |
| Own netlist (pex) | accepted, 881.0 fF of wiring |
| Fault dummy_collector_tied | caught by LVS: one npn13g2 more than the schematic, its collector on TOP |

The wiring capacitance, summed by net pair over the four units where a net belongs to a unit, was measured with `signoff extract signoff/pa_core.toml pa_core`.

| Net pair | First layout (fF) | Second layout (fF) | This layout (fF) |
|---|---|---|---|
| TOP - VSS | 87.4 | 55.9 | 72.7 |
| TOP - MIDu | 52.2 | 24.5 | 26.2 |
| TOP - VEE | 22.6 | 0.0 | 0.5 |
| TOP - SWB | 16.3 | 0 | 0 |
| TOP - CBu | 16.5 | 5.4 | 6.7 |
| SWB - VEE | 145.0 | 38.0 | 91.5 |
| SWB - VSS | 92.7 | 42.3 | 98.9 |
| SWB - MIDu | 31.0 | 12.0 | 16.3 |
| SWB - CBu | 6.0 | 0.8 | 1.5 |
| VEE - MIDu | 82.1 | 61.8 | 76.6 |
| VEE - VSS | 61.1 | 59.0 | 60.3 |
| VEE - CBu | 10.0 | 3.4 | 4.7 |
| MIDu - VSS | 87.7 | 70.2 | 69.0 |
| MIDu - MIDu | 40.1 | 57.1 | 57.1 |
| CBu - MIDu | 63.8 | 38.1 | 38.1 |
| CBu - VSS | 117.2 | 84.6 | 84.3 |
| CBu - CBu | 43.8 | 57.2 | 57.2 |
| CASB - VSS | 74.9 | 71.8 | 71.8 |
| CASB - CBu | 25.2 | 19.2 | 19.2 |
| all wiring | 1104 | 730 | 881 |

TOP carries 107 fF in all (87 fF in the second layout). About 16 fF of the increase is the fringe of the TopMetal2 that doubles the TOP rows and spine. SWB carries 208 fF (93 fF). Most of its increase comes from the TopMetal1 rows, which run 1.7 um from the VEE bands and over the substrate, and from the Metal1 and Metal2 pads at the jumpers. About 11 fF of TOP to VSS and 14 fF of TOP to MID, and about 21 fF of SWB to VEE, are the Metal1 and Metal2 inside the kit's npn13G2 cells and cannot be drawn away.

## Core bench

benches/core.sp drives the extracted core at its bases through pa_interstage, the top level's 40 um line and the SWB bus, from a 7 ohm source with 10.5 dBm available, which gives the macro's Psat at tt. The core works into pa_match_out through the TOP bus, with the VEE return. The bias nodes are held at pa_bias's tt levels (0.799 V and 1.30 V) through 30 ohm. The buses are the top level's sections from the drawn lengths, all ind_q15: SWB 10 pH and 0.13 ohm, TOP 12 pH and 0.25 ohm, VEE 7 pH and 0.07 ohm. A test (`make test`, tests/tools/buses.tcl) holds the bench's copies equal to the top level's.

The whole `.ci/run` on a clean clone (`signoff run signoff/pa_core.toml`) gives, with the present bench and networks:

| Corner | vce_peak_v | Pout |
|---|---|---|
| tt | 0.778 V | 9.14 dBm |
| slow_hot | 0.861 V | 7.42 dBm |
| slow_cold | 0.735 V | 6.62 dBm |
| fast_cold | 0.692 V | 9.79 dBm |

The bench holds the bias levels at their tt values at every corner, so its slow and fast figures show the core and its networks, not the macro.

Until the networks were retuned, the core bench carried the estimates made before the core was drawn (SWB 6 pH, TOP 6 pH, VEE 3 pH, 0.01 to 0.02 ohm each), a 13 ohm source at 9.5 dBm and a 1.50 V cascode level. The runs in the rest of this section used that bench.

The figures below come from the whole `.ci/run` on a clean clone made before the retune (`signoff run signoff/pa_core.toml`, the earlier bench), on the netlist without dummies.

| Corner | vce_peak_v | Pout |
|---|---|---|
| tt | 0.955 V | 8.31 dBm |
| slow_hot | 0.872 V | 6.88 dBm |
| slow_cold | 0.784 V | 6.52 dBm |
| fast_cold | 1.081 V | 9.04 dBm |

With the drawn bus values in the bench (SWB 10 pH, TOP 12 pH, VEE 3 pH) the same core gave 5.85 dBm at tt, because pa_interstage and pa_match_out were tuned with 6 pH SWB and TOP buses. The runs below are at tt with `signoff sim signoff/pa_core.toml core --corner tt`, the bus values changed in a copy of the deck.

| Core | Buses | Pout (dBm) |
|---|---|---|
| schematic | 6, 6 and 3 pH (before) | 9.35 |
| schematic | 10, 12 and 3 pH | 7.36 |
| second layout | 6, 6 and 3 pH | 8.67 |
| second layout | 10, 12 and 3 pH | 6.30 |
| this layout | 6, 6 and 3 pH | 8.31 |
| this layout | 10 pH SWB, 6 pH TOP, 3 pH VEE | 8.14 |
| this layout | 6 pH SWB, 12 pH TOP, 3 pH VEE | 6.03 |
| this layout | 10, 12 and 3 pH | 5.85 |
| this layout | 10, 12 and 7 pH | 5.64 |

The TOP inductance alone costs 2.3 dB until pa_match_out is tuned again. The layout change costs 0.36 dB with the old buses and 0.45 dB with the new ones, all of it through capacitance. The drawn resistance is not in these runs, because the rdc of the sections is the same for both layouts. With each layout's own bus resistance added in series (2.34, 0.27 and 0.095 ohm for the second layout, the bench values for this one), the second layout gives 4.40 dBm and this one 5.85 dBm. With the vias counted as well (2.71, 0.47 and 0.175 ohm against 0.133, 0.25 and 0.073 ohm) the two give 3.57 and 5.56 dBm. ind_q15 cannot hold an rdc above about ωL/15 (0.25 ohm for 10 pH), so these extra resistances were added as plain resistors beside the sections.

One tt run of the bench (`signoff sim signoff/pa_core.toml core --corner tt`) took 27.0 s of CPU on the netlist without dummies and 44.6 s on Magic's netlist with them (`-D extracted=`), with the same Pout and peaks within 0.3 mV.

We found the loss by replacing groups of capacitors in the extracted netlist with those of the second layout and rerunning the bench at tt with the old buses. TOP capacitance is worth about 0.008 dB per fF, because it adds directly to the shunt capacitance that pa_match_out was tuned for. SWB to VEE and MID to VEE are each worth about 0.0015 dB per fF.

## Open points

- pa_match_out and pa_interstage were tuned again for the drawn buses (predriver notes, "With the drawn core and the drawn buses").
- VEE comes to about 6.9 pH from its spine, which the top level now carries, and the return costs about 1 dB at slow_cold against 3 pH (predriver notes). A lower value needs a second ground connection, for example a VEE spine along the bottom edge under the lower dummy row.
- The collector stacks put about 0.2 ohm in series with TOP, four times the bus. Stacks 1.22 um high (15 cuts a level) bring this to about 0.13 ohm but add 2.3 fF on TOP, which the simulated Pout does not repay, so they were not kept.
- The 0.5 um cascode base stubs are sized for their DC current, and their series resistance at 60 GHz is not known.
