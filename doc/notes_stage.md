# Output stage notes (pa_core, pa_match_out)

The output stage is a cascode of npn13G2 switches in a 2x2 array of unit cells. It drives a finite-DC-feed load network into 50 ohm. The top node carries about 0.5 pF at 60 GHz, most of it from the devices. This is about five times the Class-E shunt allowed at 30 mW, so the stage runs as a tuned, saturated stage with a sub-optimum Class-E load. Its top node peaks at 1.8 times VPA instead of 3.56 times, and both devices stay far below the Vce limit.

All figures below are from the schematic (xschem netlists with wire loads), simulated in ngspice.

## pa_core

Each unit holds a switch of six separate npn13G2 instances with Nx = 6 and a cascode of three instances with Nx = 8. Every instance draws its own mismatch, and no instance uses m. The cascode was six instances of Nx = 4 in the first circuit. Its mismatch barely moves the unit current, and halving its instance count cuts the simulation time of every bench.

| Item | Instances | Value | Why |
|---|---|---|---|
| Switch | QS1_1 to QS4_6 | 4 x 6 x npn13G2 Nx=6, 144 emitters | Pout at slow_hot, see below |
| Cascode | QC1_1 to QC4_3 | 4 x 3 x npn13G2 Nx=8, 96 emitters | saturates in the on-phase at any size, and the smaller one loads TOP less |
| Cascode base resistor | RB1 to RB4 | rppd 80 x 0.5 um, 2.5 ohm each | damps the base loop, costs little Pout |
| Base feed | RFEED | rppd 1 x 1 um, about 330 ohm | CASREF to CASB, lets CASB sag with the rectified base current |
| C_top | CTOP | cap_rfcmim 7 x 7 um, 82 fF at 60 GHz | smallest rfcmim |
| C_base | CBASE1 to CBASE4 | 4 x cap_rfcmim 12 x 12 um, 330 fF each at 60 GHz | holds CASB near RF ground |
| MIM shunt | CSH | cap_rfcmim 7 x 7 um | smallest rfcmim, the devices already exceed the shunt |
| Wire loads | CWTOP, CWSWB, CWCASB, CW1 to CW4 | 5, 5, 3 and 2 fF | TOP, SWB, CASB, MID1 to MID4 |

The per-unit nodes are MID1 to MID4 (switch collector and cascode emitter) and CB1 to CB4 (cascode base after RB). A bench reaches them as `v(xcore.mid1)`. The switch emitters go to VEE. Substrate pins and MIM grounds go to VSS.

C_base is split into four 12 um MIMs because a single rfcmim above about 14 um self-resonates below 60 GHz. A 30 um part resonates near 33 GHz and looks inductive at the carrier.

The MIMs alone set k = C_top / (C_top + C_base + C_in) near 0.05. The measured fundamental ratio of CASB to TOP at Psat is 0.26, because the cascode's own Cbc and its saturation charge couple the base to the top node. A large k is not needed here, because the top node peaks at only 1.37 V.

## pa_match_out

| Item | Value | Why |
|---|---|---|
| LFEED (VPA to IN) | ind_q15 16 pH, rdc 0.1 ohm, srf 300 GHz | finite DC feed, resonates the top node with the series branch |
| C0 (IN to N1) | cap_rfcmim 12 x 12 um | series L0-C0, also the DC block |
| L0 | ind_q15 21 pH, rdc 0.1 ohm, srf 300 GHz | resonates C0 at 60 GHz |
| LMATCH | ind_q15 44 pH, rdc 0.2 ohm, srf 300 GHz | series arm of the L-section |
| CMATCH (RFOUT to VSS) | cap_rfcmim 8 x 8 um | shunt arm of the L-section at 50 ohm |
| CDEC (VPA to VSS) | cap_cmim 70 x 70 um, 7.4 pF | VPA decoupling |
| Wire loads | 3 fF on IN and on RFOUT | |

C0 doubles as the DC block, because a separate large rfcmim in series would be inductive at 60 GHz. From IN, the network with a 50 ohm load looks like 10.1 ohm in parallel with +j5.1 ohm at 60 GHz, and it delivers 64% of its input power to the load in a small-signal AC run. The large-signal loss from TOP to RFOUT is 1.75 dB. The feed coil's DC resistance drops 6 mV at the stage's 58 mA.

## Operating point at Psat, typical

The bench drives SWB from a 50 ohm source through an ideal L-section (374 fF shunt, 24.6 pH series) with 9 dBm available. The pa_bias followers are modelled as sources through 30 ohm: VB_SW 0.71 V into a 1 nH choke, and VB_CAS 1.40 V into CASREF. VPA comes through 0.3 nH and 0.1 ohm.

| Quantity | Value |
|---|---|
| SWB DC | 0.683 V |
| CASB DC | 1.156 V |
| CASREF pin | 1.380 V, so the cascode bases draw 0.68 mA |
| SWB DC current | 0.91 mA |
| VPA pin | 0.753 V |
| Top node | 0.21 to 1.35 V |

Over one carrier period the switch base swings from 0.28 to 0.95 V. The top node reaches its low (0.21 V) about 3 ps after the switch base crest and starts to rise while SWB is still above 0.75 V. The core then sinks its largest current (about 190 mA) while TOP rises through 0.3 to 1.0 V, which is where most of the loss is. Both devices are saturated in the on-phase.

## Bias levels

The stage needs these levels from pa_bias, each from a follower of about 30 ohm that tracks Vbe.

| Node | Typical, 27 C | Range used in the corner runs |
|---|---|---|
| VB_SW | 0.71 V | 0.64 V (fast, 85 C) to 0.75 V (fast, -20 C) |
| VB_CAS (to CASREF) | 1.40 V, two Vbe less 0.13 V | 1.26 V (fast, 85 C) to 1.49 V (fast, -20 C) |

The corner levels are the typical ones moved by the Vbe shift of a diode-connected npn13G2 at 40 uA, which is -54 mV at slow and 85 C, +43 mV at fast and -20 C and -71 mV at fast and 85 C. VB_CAS moves by twice that.

## Results

The runs of this section and the next two are from the first circuit, whose cascode was six Nx=4 instances a unit. The sweep below uses the present three Nx=8 instances.

Commands (the Makefile netlists the cells and runs each deck in build/blocks with the kit's models):

    make block-stage_tt
    make block-stage_kick

stage_tt.sp at typical (27 C, VPA 0.76 V, 9 dBm available), 12 ns of carrier:

| Figure | Value | Budget |
|---|---|---|
| Pout at RFOUT | 9.91 dBm | 9.8 dBm |
| Settling, last two 60-period windows | 0.0001 dB | 0.05 dB |
| Stage DC power (VPA pin) | 43.8 mW | 30 mW |
| Collector efficiency, RFOUT / DC | 22.4% | 45% |
| Efficiency at the top node (fundamental) | 33.5% | |
| Network loss, TOP to RFOUT | 1.75 dB | 1.5 dB |
| Base drive, all harmonics | 8.51 mW | 6 mW |
| Base drive, fundamental | 7.92 mW | |
| SWB input impedance at 60 GHz | 1.01 - j2.40 ohm | |
| Peak Vce, switch (worst unit) | 0.74 V | 1.40 V |
| Peak Vce, cascode (worst unit) | 0.74 V | 1.40 V |

The run takes 71 s of CPU for 12 ns.

The corners below use the same cells and bench with the kit's corner libraries, temperature, VPA and the bias levels above, at 9 dBm available. The slow_hot row is 12 ns, and the fast rows are 6 ns runs of the same netlist (settled to under 0.01 dB).

| Case | Models, temperature, VPA | Pout | Pdc | Vce switch / cascode | Top node peak |
|---|---|---|---|---|---|
| slow_hot | hbt, cap, res wcs, 85 C, 0.72 V | 7.51 dBm | 33.8 mW | 0.68 / 0.57 V | 1.12 V |
| fast_cold | hbt, cap, res bcs, -20 C, 0.80 V | 11.24 dBm | 54.6 mW | 0.83 / 0.89 V | 1.57 V |
| fast_hot | hbt, cap, res bcs, 85 C, 0.80 V | 10.26 dBm | 45.5 mW | 0.77 / 0.86 V | 1.45 V |

## Sweep of k, the cascode reference and the load

`make stage-sweep` runs `scripts/stage_sweep.tcl`, which varies the core's MIMs, the cascode reference, the switch bias, the feed coil and the L-section of pa_match_out on the stage testbench (stage_tt.sp at tt, 9 dBm available through the ideal input match, schematic, cascode of 3 x Nx=8 per unit). Each case writes its netlists and deck under build/stage_sweep/ and the table to build/stage_sweep/table.md. C_top is a count of 7 um rfcmim, C_base a count of 12 um rfcmim. k is the measured fundamental ratio of CASB to TOP. TOP C is the large-signal capacitance of the core at TOP, from the fundamental current and voltage there. The peak per finger is the largest collector current of one switch unit over a period, divided by its 36 emitters.

| C_top | C_base | VCAS (V) | VB_SW (V) | LFEED (pH) | CMATCH (um) | LMATCH (pH) | Pout (dBm) | Pdc (mW) | Eff. at TOP (%) | Eff. at RFOUT (%) | k | TOP C (fF) | Peak per finger (mA) | TOP peak (V) | Cascode Vce (V) | Switch Vce (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 x 7 um | 4 x 12 um | 1.40 | 0.80 | 13 | 8 | 44 | 10.4 | 52.7 | 32.3 | 20.7 | 0.275 | 524 | 1.2 | 1.41 | 0.797 | 0.753 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.80 | 16 | 8 | 44 | 10.5 | 53.2 | 31.7 | 21.2 | 0.272 | 414 | 1.19 | 1.42 | 0.785 | 0.743 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.80 | 20 | 8 | 44 | 10.4 | 55.7 | 28.8 | 19.9 | 0.269 | 321 | 1.22 | 1.42 | 0.915 | 0.737 |
| 1 x 7 um | 1 x 12 um | 1.40 | 0.80 | 13 | 8 | 44 | 9.48 | 53.7 | 25.7 | 16.5 | 0.611 | 524 | 1.23 | 1.33 | 0.481 | 0.943 |
| 1 x 7 um | 1 x 12 um | 1.40 | 0.80 | 16 | 8 | 44 | 9.75 | 52.3 | 27 | 18.1 | 0.606 | 414 | 1.23 | 1.33 | 0.464 | 0.94 |
| 1 x 7 um | 1 x 12 um | 1.40 | 0.80 | 20 | 8 | 44 | 9.84 | 53.5 | 26.1 | 18 | 0.601 | 320 | 1.28 | 1.32 | 0.559 | 0.934 |
| 2 x 7 um | 2 x 12 um | 1.40 | 0.80 | 13 | 8 | 44 | 9.86 | 53.1 | 28.4 | 18.2 | 0.468 | 524 | 1.26 | 1.32 | 0.577 | 0.86 |
| 2 x 7 um | 2 x 12 um | 1.40 | 0.80 | 16 | 8 | 44 | 10 | 53.6 | 28 | 18.7 | 0.464 | 414 | 1.31 | 1.3 | 0.621 | 0.844 |
| 2 x 7 um | 2 x 12 um | 1.40 | 0.80 | 20 | 8 | 44 | 10 | 56.3 | 25.7 | 17.8 | 0.463 | 321 | 1.38 | 1.3 | 0.718 | 0.835 |
| 2 x 7 um | 1 x 12 um | 1.40 | 0.80 | 13 | 8 | 44 | 9.45 | 52.8 | 26 | 16.7 | 0.639 | 524 | 1.22 | 1.32 | 0.45 | 0.96 |
| 2 x 7 um | 1 x 12 um | 1.40 | 0.80 | 16 | 8 | 44 | 9.69 | 52.1 | 26.7 | 17.8 | 0.636 | 414 | 1.24 | 1.32 | 0.444 | 0.959 |
| 2 x 7 um | 1 x 12 um | 1.40 | 0.80 | 20 | 8 | 44 | 9.74 | 54 | 25.2 | 17.4 | 0.633 | 320 | 1.3 | 1.31 | 0.539 | 0.954 |
| 4 x 7 um | 2 x 12 um | 1.40 | 0.80 | 13 | 8 | 44 | 9.77 | 53.8 | 27.4 | 17.6 | 0.529 | 524 | 1.32 | 1.29 | 0.495 | 0.889 |
| 4 x 7 um | 2 x 12 um | 1.40 | 0.80 | 16 | 8 | 44 | 9.82 | 55.9 | 25.7 | 17.2 | 0.527 | 414 | 1.4 | 1.27 | 0.604 | 0.877 |
| 4 x 7 um | 2 x 12 um | 1.40 | 0.80 | 20 | 8 | 44 | 9.73 | 59.7 | 22.8 | 15.7 | 0.527 | 321 | 1.49 | 1.27 | 0.67 | 0.866 |
| 4 x 7 um | 1 x 12 um | 1.40 | 0.80 | 13 | 8 | 44 | 9.42 | 52 | 26.3 | 16.8 | 0.687 | 524 | 1.23 | 1.3 | 0.404 | 0.992 |
| 4 x 7 um | 1 x 12 um | 1.40 | 0.80 | 16 | 8 | 44 | 9.61 | 52.8 | 25.9 | 17.3 | 0.686 | 414 | 1.28 | 1.31 | 0.423 | 0.997 |
| 4 x 7 um | 1 x 12 um | 1.40 | 0.80 | 20 | 8 | 44 | 9.61 | 55.8 | 23.7 | 16.4 | 0.686 | 321 | 1.35 | 1.3 | 0.49 | 0.994 |
| 1 x 7 um | 4 x 12 um | 1.30 | 0.75 | 16 | 8 | 44 | 10.2 | 46.1 | 33.7 | 22.5 | 0.257 | 414 | 1.13 | 1.37 | 0.772 | 0.738 |
| 2 x 7 um | 2 x 12 um | 1.30 | 0.75 | 16 | 8 | 44 | 9.63 | 46.5 | 29.6 | 19.8 | 0.444 | 414 | 1.14 | 1.28 | 0.589 | 0.834 |
| 1 x 7 um | 4 x 12 um | 1.50 | 0.75 | 16 | 8 | 44 | 10.3 | 51.3 | 31.4 | 21 | 0.296 | 414 | 1.18 | 1.4 | 0.708 | 0.818 |
| 2 x 7 um | 2 x 12 um | 1.50 | 0.75 | 16 | 8 | 44 | 9.88 | 50.5 | 28.8 | 19.3 | 0.495 | 414 | 1.26 | 1.31 | 0.534 | 0.921 |
| 1 x 7 um | 4 x 12 um | 1.60 | 0.75 | 16 | 8 | 44 | 10.3 | 53.4 | 29.7 | 19.9 | 0.316 | 414 | 1.22 | 1.41 | 0.716 | 0.851 |
| 2 x 7 um | 2 x 12 um | 1.60 | 0.75 | 16 | 8 | 44 | 9.86 | 52.2 | 27.7 | 18.5 | 0.522 | 414 | 1.33 | 1.31 | 0.504 | 0.958 |
| 1 x 7 um | 4 x 12 um | 1.20 | 0.75 | 16 | 8 | 44 | 9.84 | 43.1 | 33.5 | 22.4 | 0.239 | 414 | 1.1 | 1.34 | 0.802 | 0.696 |
| 1 x 7 um | 4 x 12 um | 1.10 | 0.75 | 16 | 8 | 44 | 9 | 38.5 | 30.9 | 20.6 | 0.224 | 414 | 1.05 | 1.26 | 0.807 | 0.637 |
| 1 x 7 um | 4 x 12 um | 1.30 | 0.72 | 16 | 8 | 44 | 9.98 | 43.9 | 33.9 | 22.7 | 0.258 | 414 | 1.1 | 1.36 | 0.756 | 0.749 |
| 1 x 7 um | 4 x 12 um | 1.20 | 0.72 | 16 | 8 | 44 | 9.69 | 41.2 | 33.8 | 22.6 | 0.24 | 414 | 1.08 | 1.33 | 0.789 | 0.707 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.80 | 16 | 8 | 44 | 10.5 | 53.2 | 31.7 | 21.2 | 0.272 | 414 | 1.19 | 1.42 | 0.785 | 0.743 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.75 | 16 | 8 | 44 | 10.3 | 49.2 | 32.7 | 21.9 | 0.276 | 414 | 1.16 | 1.39 | 0.724 | 0.775 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.80 | 16 | 7 | 44 | 9.97 | 46.9 | 31 | 21.1 | 0.253 | 398 | 1.15 | 1.5 | 0.885 | 0.716 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.75 | 16 | 7 | 44 | 9.83 | 43.4 | 32.5 | 22.1 | 0.256 | 398 | 1.12 | 1.48 | 0.816 | 0.744 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.80 | 16 | 7 | 30 | 9.4 | 45.7 | 28.8 | 19.1 | 0.246 | 366 | 1.14 | 1.54 | 0.992 | 0.703 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.75 | 16 | 7 | 30 | 9.32 | 42.3 | 30.6 | 20.2 | 0.248 | 366 | 1.1 | 1.52 | 0.933 | 0.727 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.80 | 16 | 6 | 44 | 9.21 | 41.9 | 30 | 19.9 | 0.243 | 409 | 1.12 | 1.55 | 0.913 | 0.699 |
| 1 x 7 um | 4 x 12 um | 1.40 | 0.75 | 16 | 6 | 44 | 9.13 | 38.9 | 31.8 | 21 | 0.245 | 409 | 1.09 | 1.54 | 0.887 | 0.724 |

What the sweep shows:

- A larger k never helps. Raising C_top or cutting C_base takes k from 0.27 to 0.44 to 0.69 and costs 3 to 7 points at TOP, because the switch then takes the larger share of the swing (up to 1.0 V) while the cascode still saturates in the on-phase.
- The cascode reference is best near 1.30 V at the source (CASB 1.15 V). A higher CASB deepens the cascode's saturation, and below 1.2 V the stack no longer carries its peak current, so Pout drops by 1 dB at 1.10 V.
- A lower switch bias trims the DC power by 4 to 7 mW for 0.2 to 0.5 dB of Pout and gains about one point.
- A lighter load (CMATCH 6 or 7 um, up to 20 ohm at TOP) raises the top node's peak to 1.55 V and cuts Pout by up to 1.3 dB, with the efficiency unchanged. The top node's peak stays far below the 2.6 V allowed, so the load is not set by stress.
- The feed coil moves the effective capacitance at TOP (321 to 524 fF) with the load phase, and 13 to 16 pH is best.

Efficiency at TOP stays between 31 and 34% in every case, against the 40% budget. The collector current over a period is close to a raised sine (class A to AB), not a switched pulse, so the stage works as a saturated tuned amplifier whose top node swings from 0.21 to 1.4 V. We keep the MIMs (k = 0.26), the 16 pH feed and the 8 um and 44 pH L-section, and set the cascode reference to 1.30 V and the switch bias lower, to about 0.75 V.

## Stability

stage_kick.sp adds the buses that the top level carries (6 pH ind_q15 in the SWB and TOP buses, 3 pH from VEE to ground). With the stage enabled and no drive, 20 fC is injected into CASB, and the same run without the kick is subtracted.

| Figure | Value |
|---|---|
| First peak at CASB | 27.2 mV |
| kick_decay_ns, to 10% of the first peak | 0.66 ns |
| Largest non-harmonic tone at RFOUT at Psat drive, 120-period DFT | -61.9 dBc at 63 GHz |
| Tone at f0/2 | -100 dBc |

The kicked node returns to within 10% of its first peak in 0.66 ns, about the RC recovery of CASB through RFEED and C_base. The waveform was not inspected for a small residual ring.

## Design failures

- Large base MIMs. A first cut used a 20 um C_top and a 30 um C_base. Both are self-resonant near or below 60 GHz, so the path from TOP through them to ground was almost a series resonance, and it loaded the top node with about 20 ohm. We now use the smallest C_top and four 12 um C_base MIMs in parallel.
- Classic Class-E feed. With a 35 to 80 pH feed the top node stayed capacitive at 60 GHz, and the switch turned on near the top node's crest. Efficiency at the top node was below 25%. A 13 pH feed that resonates the top node, with an inductive series branch, fixed the timing.
- Cascode base resistance. With 20 ohm per unit the stage lost about 1.5 dB of Pout and 7 points of efficiency, because the saturated cascode pulls its stored charge through its base. At 2 and 5 ohm per unit we found no negative real part at the unit's base with 60 pH of bus inductance (AC runs with the switches at 13 and 66 mA). The stability bench must still confirm this with the real buses.
- Stack efficiency. Under the same ideal drive, a single switch with no cascode reached 55% at the top node against 23 to 30% for the stack. The stack's on-voltage (0.25 V out of 0.76 V) saturates both devices, and the cascode's saturation charge leaves through the collector while the top node rises. This is still the main loss, see the next item.
- Turn-off overlap. Over a carrier period the core sinks up to 190 mA while TOP rises from 0.3 to 1.0 V, because the intrinsic switch base lags SWB by a few ps and the saturated devices still hold charge. The collector current and voltage overlap for about a third of the period. Moving the load phase does not cure it. LFEED of 8, 10, 16 and 20 pH gave 25, 30, 29 and 25% at the top node against 32% at 13 pH (144-emitter cascode). Lowering VB_SW to 0.65 and 0.60 V cut the overlap but cost 1 and 4 dB of Pout and efficiency too. It is not fixed.
- Cascode size. At an unchanged network a cascode of 72 emitters lost 0.8 dB and 2.6 points, and one of 216 emitters lost 1.7 points. A cascode of 96 emitters with LFEED retuned to 16 pH gained 1 point and 4 mW of DC power, because it adds less capacitance and stored charge to TOP and the network loss falls from 1.93 to 1.75 dB.
- Cascode base level. CASB higher than 1.25 V deepens the cascode's saturation (1.65 V at CASREF cost 2.5 points). A stiffer or larger C_base (eight 12 um MIMs) changed efficiency by under 1 point. The chosen 1.40 V reference with a 330 ohm feed leaves CASB at 1.16 V at Psat and gains about 1 point over 1.50 V with 199 ohm.
- Slow-hot bias. The first cut quoted 8.4 dBm at slow_hot with the typical bias of 0.70 V. A Vbe-tracking bias gives only 0.656 and 1.29 V there, and the stage then reaches 7.5 dBm, below the specification's 8 dBm. It is not fixed, see the open points.

- Too small a stage. With 4 x 6 x Nx=3 per device (72 emitters) the stage gave 8.8 dBm at typical with 8.6 mW of drive from a 2 ohm source. With 96 emitters the bench gave 9.0 dBm at typical with 6 mW of drive and 7.5 dBm at slow_hot, below the specification's 8 dBm. 144 emitters give 10.2 dBm at typical and 8.4 dBm at slow_hot, at 49 mW.
- Operating point. ngspice stops at the first time point with "timestep too small" in npn13G2 when the transient starts from an operating point, and the DC sweep of unit_dc does not converge. stage_tt.sp starts from uic, and unit_dc.sp ramps CASREF in a 100 ns transient.

## Open points

- Pout at slow_hot is 7.5 dBm with Vbe-tracking bias, below the specification's 8 dBm. Raising VB_SW at the hot corners, or a bias that tracks less than one Vbe, is the likely fix and has not been run.
- The stage draws 43.8 mW against a 30 mW budget, and its collector efficiency is 22% against 45%. The turn-off overlap above sets this, and none of the knobs left to this stage (cascode, k, CASB, feed and load) moved it by more than about 2 points.
- The bases need 8.5 mW and present 1.01 - j2.40 ohm with 0.91 mA DC at Psat.
- In stage_kick.sp the 6 pH SWB bus detunes the bench's ideal input match, so its 9 dBm run gives only 6.2 dBm at RFOUT. The spur figure is taken at that drive, not at Psat. The 63 GHz tone sits at the 3.4 GHz resonance of the VPA feed (0.3 nH with CDEC) and is likely its residual modulation.
- unit_dc.sp was not rerun for the 96-emitter cascode. Mismatch sharing and the slow_cold crossing of the full stage were not run.
