# pa_core layout notes

pa_core is drawn by layout/pa_core.tcl, a Magic script that places the kit's devices and wires them with rectangles and via stacks. The kit's GDS holds only an Nx=1 npn13G2, and Magic's own npn generator gives GDS that the kit's deck refuses. The script therefore calls layout/devices.py, which runs the kit's KLayout PCells one at a time through `$PYTHON_EXE` and writes build/layout/devices.gds. Magic reads that file after `gds readonly true`, so every device keeps the kit's layers. Every device size is a variable at the top of the script, and LVS holds them to xschem/pa_core.sch.

    make layout        # build/layout/pa_core.gds
    make extracted     # build/extracted/pa_core_active.spice, the netlist that signoff simulates
    make layout-png    # doc/pa_core_layout.png

![pa_core](pa_core_layout.png)

The layout was redrawn because the first version lost 1.9 dB of Pout to its wiring. Most of that loss came from capacitance on TOP, so the second version keeps TOP on TopMetal1, away from SWB, and replaces full-width Metal3 bands and Metal4 straps with short local connections.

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

Bus widths are set for 75 mA of stage DC current (58 mA at tt) against the DC limits of the SG13G2 process specification (2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA for each Via1 to Via4 and 1.4 mA for each TopVia1).

| Net | Rows | Spine | Port |
|---|---|---|---|
| SWB | Metal3, 0.8 um, at y = 19.7, 3.9 and -27.5, from the spine at x = -65.4 to the last switch (89.6 um for the top row, 110.0 um for the others) | Metal4, 0.8 um, x = -65.4, 48.0 um long | Metal4, on the spine at y = 3.9 |
| VEE | TopMetal1, 1.64 um, over every switch row, from x = -70.9 to the last switch (95.1 um for the two upper rows, 115.5 um for the others) | TopMetal1, 5.0 um, x = -70.9, 56.6 um long | TopMetal1, on the spine at y = 3.9 |
| TOP | TopMetal1, 1.7 um at y = 34.4 (slice row 1) and 3.4 um at y = -11.8 (shared by slice rows 2 and 3), both from x = -48.2 to the spine, 111.0 um long | TopMetal1, 3.4 um, x = 59.4, 48.8 um between the rows and 9.4 um more to the MIM shunt | TopMetal1, where the spine meets the upper row (61.1, 34.4) |

From its port, the farthest switch is 141 um of SWB away (31 um of spine and 110 um of row) and 151 um of VEE away. The farthest cascode is 153 um of TOP away (46 um of spine and 107 um of the shared row), and the upper row reaches 107 um. These lengths replace the bar and strap lengths of the first layout in the top level's bus estimates.

Every connection into a device is local:

- TOP. The cascode collector Metal1 is widened to 1.6 um, and two stacks of 2.3 by 0.82 um go from it to the TopMetal1 row over the gap beside the device. A TopMetal2 row was tried first, but its 1.9 um TopVia2 pads put about 1 fF more on TOP for every stack.
- VEE. Three stacks go from each switch's emitter bar straight up to the TopMetal1 row over it.
- SWB. Metal2 jumpers at both ends of each base band drop to the Metal3 row between the two switches of the slice.
- MID. Two Metal4 straps in every slice run from the far switch's collector over the near switch to the cascode emitter. They are 0.8 um wide up to the near switch and 1.6 um beyond it, where they carry both switches' current.

TOP has no segment over or beside SWB. The rows of the two nets alternate in y, and their spines are on opposite sides of the array.

The per-unit nets run in the channel between each cascode and its near switch. Every slice sends a 0.5 um Metal5 MID stub left to its unit's Metal4 track over the left dummy column, and a 0.5 um Metal3 cascode base stub right to its unit's rppd. The MID stubs only carry the units' mismatch current. The rppd are turned upright with their cascode base strip on the left, and their right strips join CASB through a Metal2 bar and a stack to the CASB bar (TopMetal1, 3 um wide). The base MIMs hang their top plate feeds on that bar, and their bottom plate feeds go down to their own guard rings. C_top and the MIM shunt are turned so that their top plate feeds point down onto TOP. C_top's bottom plate reaches the CASB bar through a TopMetal1 line along the top edge. RFEED sits under the CASB bar with CASREF on its lower strip.

Every device ring has a substrate contact on its left side only. A Metal1 line down the left side of every column joins these contacts to the outer taps of the two dummy rows. The RF rows cross this mesh but never run over it.

| Port | Layer | Place |
|---|---|---|
| SWB | Metal4 | SWB spine, y = 3.9 |
| VEE | TopMetal1 | VEE spine, y = 3.9 |
| TOP | TopMetal1 | TOP spine at the upper row |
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
| Own netlist (pex) | accepted, 729.8 fF of wiring |
| Fault dummy_collector_tied | caught by LVS: one npn13g2 more than the schematic, its collector on TOP |

The wiring capacitance, summed by net pair over the four units where a net belongs to a unit, was measured with `signoff extract signoff/pa_core.toml pa_core`.

| Net pair | First layout (fF) | This layout (fF) |
|---|---|---|
| TOP - VSS | 87.4 | 55.9 |
| TOP - MIDu | 52.2 | 24.5 |
| TOP - VEE | 22.6 | 0.0 |
| TOP - SWB | 16.3 | 0 |
| TOP - CBu | 16.5 | 5.4 |
| SWB - VEE | 145.0 | 38.0 |
| SWB - VSS | 92.7 | 42.3 |
| SWB - MIDu | 31.0 | 12.0 |
| SWB - CBu | 6.0 | 0.8 |
| VEE - MIDu | 82.1 | 61.8 |
| VEE - VSS | 61.1 | 59.0 |
| VEE - CBu | 10.0 | 3.4 |
| MIDu - VSS | 87.7 | 70.2 |
| MIDu - MIDu | 40.1 | 57.1 |
| CBu - MIDu | 63.8 | 38.1 |
| CBu - VSS | 117.2 | 84.6 |
| CBu - CBu | 43.8 | 57.2 |
| CASB - VSS | 74.9 | 71.8 |
| CASB - CBu | 25.2 | 19.2 |
| all wiring | 1104 | 730 |

TOP carries 87 fF in all (196 fF before) and SWB 93 fF (291 fF before). About 11 fF of TOP to VSS and 14 fF of TOP to MID, and about 21 fF of SWB to VEE, are the Metal1 and Metal2 inside the kit's npn13G2 cells and cannot be drawn away.

## Core bench

benches/core.sp drives the extracted core at its bases through pa_interstage, the top level's 40 um line and the 6 pH SWB bus, from a 13 ohm source with 9.5 dBm available. The core works into pa_match_out through the 6 pH TOP bus, with the 3 pH VEE return. The figures below come from `signoff run signoff/pa_core.toml -j 2` on the netlist without dummies.

| Corner | vce_peak_v | Switch | Cascode | Pout |
|---|---|---|---|---|
| tt | 1.002 V | 0.532 V | 1.002 V | 8.67 dBm |
| slow_hot | 0.897 V | 0.481 V | 0.897 V | 7.16 dBm |
| slow_cold | 0.826 V | 0.538 V | 0.826 V | 6.99 dBm |
| fast_cold | 1.156 V | 0.598 V | 1.156 V | 9.46 dBm |

The same bench on the schematic (`signoff sim signoff/pa_core.toml core --corner tt --schematic`) gives 9.35 dBm, so the drawn core now loses 0.69 dB at tt (1.9 dB before). One tt run of the bench (`signoff sim signoff/pa_core.toml core --corner tt`) took 27.0 s of CPU on the netlist without dummies and 44.6 s on Magic's netlist with them (`-D extracted=`), with the same Pout and peaks within 0.3 mV. An earlier pair of runs on a busier machine took 38.5 and 66.3 s.

We found the remaining loss by deleting groups of capacitors from the extracted netlist and rerunning the bench at tt. TOP to VSS alone is worth about 0.008 dB per fF, because it adds directly to the shunt capacitance that pa_match_out was tuned for. Everything other than TOP together costs about 0.16 dB. With the MIM shunt (7 um rfcmim) left out, the drawn core gives 9.32 dBm, and the schematic without it gives 9.72 dBm.

## Open points

- The drawn core misses the 0.5 dB target at tt by about 0.2 dB. Most of the rest is the 111 um TOP rows, their stacks and the collector Metal1 inside the cells. Removing the MIM shunt from the schematic would bring the drawn core within 0.4 dB of a schematic without it.
- Magic extracts no wire resistance to an npn13G2, so the resistance of the rows, spines and stubs is not simulated. The 0.5 um cascode base stubs and the 0.8 um SWB rows are sized for their DC current, and their series resistance at 60 GHz is not known.
- The paths from the ports to the farthest devices are longer than in the first layout (141 to 153 um against about 115 um), so the top level's bus inductances need to be estimated again.
