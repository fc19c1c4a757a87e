# pa_core layout notes

pa_core is drawn by layout/pa_core.tcl, a Magic script that places the kit's devices and wires them with rectangles and via stacks. The kit's GDS holds only an Nx=1 npn13G2, and Magic's own npn generator gives GDS that the kit's deck refuses. The script therefore calls layout/devices.py, which runs the kit's KLayout PCells one at a time through `$PYTHON_EXE` and writes build/layout/devices.gds. Magic reads that file after `gds readonly true`, so every device keeps the kit's layers. Every device size is a variable at the top of the script, and LVS holds them to xschem/pa_core.sch.

    make layout        # build/layout/pa_core.gds
    make layout-png    # doc/pa_core_layout.png

![pa_core](pa_core_layout.png)

## Floorplan

The cell is 198.8 um wide and 122.2 um high. The transistor array sits on the left, with the origin at its centre. The cascode base resistors, the CASB bar and the four base MIMs are stacked on its right. The TOP bar runs above the array with the MIM shunt over its middle and C_top at its right end. The SWB and VEE bars run below.

The array is built from slices. A slice is a cascode (Nx=8) over two switches (Nx=6), all of one unit, and holds one third of that unit. Slices sit on a 20.4 um pitch in x and 23.4 um in y, and device rows on a 7.8 um pitch. Five columns by three rows of slots hold the twelve slices and three dummy slices. A dummy row above, a dummy row below and a dummy column on either side close the ring, so every active device has a device on each side. All 41 dummies are the Nx=8 cell with collector, base and emitter tied to their own ring and so to VSS, which LVS drops as shorted dummies.

Every device ring carries substrate contacts along its top and bottom. Metal1 fills the gap between device rows and is closed at both sides of the array, so the rings form one VSS mesh.

## Common centroid

The units (1 to 4) take the slots as below, viewed from above. 0 is a dummy slice.

| Slice row | x = -40.8 | -20.4 | 0 | 20.4 | 40.8 |
|---|---|---|---|---|---|
| y = 23.4 | 2 | 3 | 1 | 4 | 0 |
| y = 0 | 1 | 4 | 0 | 2 | 3 |
| y = -23.4 | 0 | 3 | 4 | 2 | 1 |

Each unit has exactly one slice in each slice row, and the x of its three slices sums to zero. The switches of every unit therefore have their centroid at (0, -3.9) and the cascodes at (0, 7.8). No full 12-slot grid can do this with three slices a unit, because one side of such a grid is even and its centre falls between slots, so the three dummies sit on the diagonal of a 5 by 3 grid.

## Wiring

Each active device brings its collector, base and emitter up to Metal3 in three bands across its width. The base and collector bands keep 0.5 um from the emitter band to cut the coupling between SWB, VEE and TOP. Nets that every slot shares run as Metal3 lines along the rows, and a Metal4 strap for each of them runs down every column.

| Net | Row lines (Metal3) | Straps (Metal4, one a column) | Bar and port |
|---|---|---|---|
| VEE | 6 switch rows, 102 um long, 1.56 um wide | 5 straps, 2.0 um wide, 77.9 um long | TopMetal1, 87.6 by 5 um, 2 um below the SWB bar, port at x = 0 |
| SWB | 6 switch rows, 102 um long, 1.1 um wide | 5 straps, 1.4 um wide, 69.4 um long | Metal5, 87.6 by 2 um, 2.2 um below the array, port at x = 0 |
| TOP | 3 cascode rows, 102 um long, 1.3 um wide | 5 straps, 3.0 um wide, 65.1 um long | TopMetal1, 114.3 by 5 um, 3.2 um above the array, port at x = 0 |

The straps sit 20.4 um apart, so no device is more than about 10 um of row line from a strap. From the port, the farthest strap is 50 um along the VEE bar, 48 um along the SWB bar and 50 um along the TOP bar. C_top hangs from the TOP bar's right end, 78 um from the port, and the MIM shunt sits over the port.

The per-unit nets leave each slice on a local Metal4 strap and a Metal5 stub 0.8 um wide. MIDu stubs run left to a Metal4 track for each unit over the left dummy column, and CBu stubs run right to tracks over the right dummy column. The stubs are up to 107 um long. Each CBu track reaches its own rppd, which is turned upright and whose other strip joins CASB through a Metal2 bar and a stack to the CASB bar (TopMetal1, 3 um wide). The base MIMs hang their top-plate feeds on that bar, and their bottom-plate feeds go down to their own guard rings. RFEED sits under the CASB bar with CASREF on its lower strip.

| Port | Layer | Place |
|---|---|---|
| SWB | Metal5 | SWB bar, x = 0 |
| CASREF | Metal1 | lower strip of RFEED |
| TOP | TopMetal1 | TOP bar, x = 0 |
| VEE | TopMetal1 | VEE bar, x = 0 |
| VSS | Metal1 | left edge of the substrate mesh |

## Checks

The layout was checked with the commands below, from the project root after `make netlists layout`.

    signoff run signoff/pa_core.toml -j 2
    signoff extract signoff/pa_core.toml pa_core

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS | 47 devices and 5 ports match, 41 shorted dummies dropped |
| Wiring capacitance (pa_core.wiring_fF) | 1104 fF |
| Fault dummy_collector_tied | caught by LVS: one npn13g2 more than the schematic, its collector on TOP |

The largest wiring capacitances in the extracted netlist are VEE 321 fF, SWB 291 fF (145 fF of it to VEE), TOP 196 fF, CASB 107 fF, about 100 fF on each MIDu and about 83 fF on each CBu.

## Core bench

benches/core.sp drives the extracted core at its bases through pa_interstage, the top level's 40 um line and the 6 pH SWB bus, from a 13 ohm source (the collector load that the interstage presents to the driver) with 9.5 dBm available. The core works into pa_match_out through the 6 pH TOP bus, with the 3 pH VEE return, VPA through 0.3 nH and 0.1 ohm, VB_SW from 0.80 V and CASREF from 1.50 V, each through 30 ohm. The run is 6 ns from uic with a step of 1/(64 f0). Peaks are taken over the last 3 ns and power over the last 120 carrier periods.

| Corner | vce_peak_v | Switch | Cascode | Pout | Into the line |
|---|---|---|---|---|---|
| tt | 0.888 V | 0.561 V | 0.888 V | 7.46 dBm | 8.12 mW |
| slow_hot | 0.830 V | 0.485 V | 0.830 V | 6.16 dBm | 8.40 mW |
| slow_cold | 0.736 V | 0.577 V | 0.736 V | 5.50 dBm | 8.00 mW |
| fast_cold | 0.969 V | 0.631 V | 0.969 V | 8.02 dBm | 7.88 mW |

Each corner takes 44 to 57 s of CPU. The same bench on the schematic (`signoff sim signoff/pa_core.toml core --corner tt --schematic`) gives 9.35 dBm and 1.00 V, so the drawn core loses 1.9 dB at tt. Most of that is the wiring on TOP, which detunes pa_match_out.

## Open points

- pa_match_out and pa_interstage were tuned for the schematic's wire loads (5 fF on TOP and SWB). The drawn TOP carries about 200 fF and SWB 145 fF to VEE, so both networks need retuning with the extracted core.
- The extracted netlist keeps the 41 shorted dummies as npn13G2 instances, which about doubles the transient time of any bench that holds the drawn core.
- Magic extracts no wire resistance to an npn13G2, so the resistance of the row lines and straps is not simulated.
