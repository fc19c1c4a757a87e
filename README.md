# poppy-vband

poppy-vband is a 60 GHz transmit power amplifier macro in IHP SG13G2 for a
duty-cycled short-range V-band radio. A Class-F driver drives a cascode
Class-E stage built from npn13G2 unit cells into 50 ohms, from a stage supply
of 0.72 to 0.80 V and a driver supply of 0.62 to 0.68 V. The Class-F-into-Class-E
drive follows "A 65nm CMOS 60 GHz Class F-E Power Amplifier for WPAN
applications" (Deltimple et al.), Sections II to IV, carried to SiGe HBTs
with lower supplies so that every device stays below 1.5 V.

```
 VBIAS  IREF  EN                 VDRV                          VPA
   |     |    |                   |                             |
 +-+-----+----+--+          +-----+-----+              +--------+-----+
 |   pa_bias     |- vb_drv ->| pa_driver |              | pa_match_out |
 | mirrors,      |- vb_sw  ------------------------+    | finite feed, |
 | followers,    |- vb_cas ----------------------+ |    | series L0C0, |
 | EN switches   |          |  Class-F   |       | |    | L-section    |
 +---------------+          |  2f0 trap, |       v v    +--------+-----+
 RFIN -> pa_match_in -----> |  series    |-> pa_interstage -> pa_core -> RFOUT
                            |  3f0 tank  |    step-down,      cascode Class-E,
                            +------------+    DC block,       2x2 unit array,
                                              base feed       MIM shunt and k MIMs
```

## Results

Every figure below is from one whole `signoff run signoff/poppy_vband.toml`
on the schematic netlists of every block, with the whole macro on transistors
in ngspice. The table is generated from that run's
`build/signoff/poppy_vband/spec/values.csv` by `make results`
(`scripts/results_table.tcl`). The share column at tt is the worst of 10
mismatch samples. No block is drawn yet, so nothing is extracted.

signoff is the project's sign-off, and only its last line SIGNOFF PASS means
signed off. This design is not signed off: the rows marked pending stand in
`signoff/pending` with their reasons, and the run ends SIGNOFF OPEN.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | fast_cold temp=85 | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| psat_typical | >= 8 dBm | 9.2554 | - | - | - | - | schematic | met |
| psat | >= 8 dBm | 9.2554 | 4.9979 | 7.3633 | 10.487 | - | schematic | pending |
| settle | <= 0.1 dB | 0.0024 | 0.0032 | 0.0065 | 0.0048 | - | schematic | met |
| pae_peak | >= 12 % | 8.3376 | - | - | - | - | schematic | pending |
| gain | >= 8 dB | 6.5309 | -1.1843 | 1.7684 | 9.6349 | - | schematic | pending |
| pdc | <= 85 mW | 73.422 | - | - | - | - | schematic | met |
| vce_peak | <= 1.5 V | 1.1505 | 1.0517 | 1.1129 | 1.3671 | - | schematic | met |
| vce_peak_wakeup | <= 1.5 V | 1.311 | 1.0614 | 1.1191 | 1.5045 | - | schematic | pending |
| wakeup | <= 10 ns | 7.1101 | 8.7104 | 7.327 | 6.093 | - | schematic | met |
| off_current | <= 2 uA, at 85 C | 0.0014939 | 0.0010797 | 0.0010797 | - | 0.0031957 | schematic | met |
| stability | >= 1 | 1.0004 | 1.0004 | 1.0004 | 1.0004 | - | schematic | met |
| share | <= 10 % | 5.2354 | - | - | - | - | schematic | met |
| model | <= 0.5 dB | - | - | - | - | - | - | pending |
| psat_stretch | >= 10 dBm | 9.2554 | 4.9979 | 7.3633 | 10.487 | - | schematic | stretch, printed only |
| pae_sat_stretch | >= 10 % | 6.0517 | -1.8134 | 2.8311 | 6.9307 | - | schematic | stretch, printed only |
| vce_peak_fast_hot | <= 1.5 V | - | - | - | - | 1.2922 | schematic | met |
| vce_peak_wakeup_fast_hot | <= 1.5 V | - | - | - | - | 1.4005 | schematic | met |
| spur | <= -30 dBc | -71.809 | -66.683 | -62.928 | -71.93 | - | schematic | met |
| kick_decay | <= 2 ns | 0.35372 | 0.68698 | 0.36401 | 0.31113 | - | schematic | met |

The AM-AM curve at tt is in `doc/psat_tt.png`, and the datasheet is
`doc/datasheet.md`.

### Simulation time

Times are read from the logs of the whole run above: ngspice's analysis time
where the deck prints it (`rusage`), else the run's wall time. Eight runs
went side by side on 8 cores.

| Bench | Circuit time a run | Time a run |
|---|---|---|
| psat | 66 ns | 784 to 1332 s of analysis (slow_hot to tt) |
| wakeup | 2 x 30 ns | 714 to 1301 s wall (slow_hot to slow_cold) |
| share | 12 ns | 273 to 287 s of analysis, 10 samples |
| stability | S-parameters and 8 ns | 61 to 87 s wall |
| off | 200 ns at 10 ps, no carrier | 29 to 48 s wall |

The psat bench takes 12 to 20 s of analysis per ns of circuit time (20 s at
tt), against the plan's 4 s, so the aim is missed. The spec check of the whole
run took 2523 s (42 minutes), about 3.8 CPU-hours in all, so a 2-core machine
would need close to 2 hours, near CI's limit.

## Commands

The main job runs the psat bench at the typical corner, prints the AM-AM
table and writes its plot to `doc/psat_tt.png`:

    make psat

The tests (rfmeas on synthetic waveforms with known answers):

    make test

CI (`.ci/run`) builds the netlists from source, runs `make test` and then
`signoff run signoff/poppy_vband.toml` whole.

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | leaf cells, netlisted by the Makefile |
| IHP SG13G2 PDK under `$PDK_ROOT` | models and symbols |
| tclsh 8.6 and tcllib | rfmeas and the bench post scripts |
| gnuplot | the datasheet plot |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells pa_bias, pa_match_in, pa_driver, pa_interstage, pa_core, pa_match_out, and the ind_q15 symbol |
| `spice/ind_q15.spice` | coil and line model with Q = 15 at 60 GHz |
| `spice/poppy_vband.spice` | top level with its lines, buses and emitter returns |
| `benches/` | psat, wakeup, off, stability and share decks, their post scripts, and block benches in `benches/blocks/` |
| `tcl/rfmeas/` | waveform measurement package |
| `signoff/` | configuration, the locked limits and the open items |
| `doc/` | datasheet notes, design review, failures, block notes |
