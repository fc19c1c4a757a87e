# Pre-driver notes

The pre-driver is a common-emitter stage of eight npn13G2 instances (Nx=5, 40 emitters) in class A at 12 mA from VDRV. LBASE takes the base to a feed node bypassed by a 20 um rfcmim, and the bias enters that node from VB through RB, as in pa_driver. LFEED feeds the collector from VDRV and tunes out its capacitance, and CBLK carries the signal through the top level's 12 pH line to the driver base. The VDRV decoupling and the damping of the bench's 0.3 nH feed are the same as in pa_driver. pa_match_in brings the 50 ohm source to the pre-driver base.

In the top level the pre-driver sits between pa_match_in and pa_driver, with 30 um lines on both sides and its emitters returned to GND through 2 pH.

## Pins

| Pin | Connects to | Note |
|---|---|---|
| IN | pa_match_in OUT | base, DC path to VB through LBASE and RB |
| OUT | 30 um line to pa_driver IN | DC blocked |
| VB | pre-driver bias of pa_bias | 0.828 V through 30 ohm in the testbench for 12 mA |
| VDRV | VDRV | shared with pa_driver |
| VEE | 2 pH bus to GND | |
| VSS | GND | substrate, MIM grounds |

## Device size

We kept the planned device. Smaller banks at the same 12 mA have more gain, because the gain is set by gm over the feedback capacitance and Cbc scales with the emitter count. The figures below are short-circuit Y-parameters at 60 GHz with the collector at 0.65 V and the 2 pH bus in place.

| Bank | Vbe for 12 mA | MSG | K | Zin, output shorted | Cbc |
|---|---|---|---|---|---|
| 8 x Nx=5, 40 emitters | 0.826 V | 10.4 dB | 0.67 | 3.6 - j10.2 ohm | 75 fF |
| 4 x Nx=5, 20 emitters | 0.854 V | 12.1 dB | 0.63 | 6.2 - j17.6 ohm | 38 fF |
| 4 x Nx=3, 12 emitters | 0.880 V | 13.2 dB | 0.61 | 9.0 - j26.0 ohm | 23 fF |

    make block-front_device

The 40-emitter bank keeps the density that pa_bias is being designed for (0.3 mA an emitter) and stays well below ikf when the current doubles under drive. The 20-emitter bank would give about 1.8 dB more gain and an easier input match, which is the first change to make if the slow corners need gain, but it also doubles the density that the bias reference must copy.

## Matching

We sized the networks from AC runs of the whole chain (the front testbench, `benches/blocks/front_runs.sp`, with the staircase removed) and confirmed each candidate with the staircase.

The driver and output stage set the shape of the small-signal response. Their power gain from the driver IN pin peaks near 48 GHz and falls by about 0.65 dB/GHz above 60 GHz. We take this to come from the deep class-AB stages, which idle far from their driven operating point. The first cut, tuned for the most gain at 60 GHz, put the chain's S21 peak at 52 to 53 GHz (S21 12.5 dB at 60 GHz, Psat 9.64 dBm, gain at Psat - 1 dB 12.3 dB). We therefore tilt the front upward:

- LBASE is 10 pH, far below the 30 pH that would resonate the base capacitance at f0. The base node is then inductive at f0, and the front's gain falls steeply below 56 GHz (table below).
- LFEED is 20 pH and CBLK a 10 um rfcmim, which leave about 10 + j8 ohm at the collector at f0. The first cut had about 20 + j7 ohm there (LFEED 29 pH, CBLK 9 um and a 6 pH series coil).
- pa_match_in keeps its form (shunt LIN at RFIN, series CBLK), with LIN 47 pH and CBLK 8.5 um for the pre-driver base.

With LBASE near 40 pH and LFEED near 60 pH the chain was unstable at 12 mA (mu of -1.2 at 39 GHz), so the collector load is kept low.

pa_driver is unchanged. Its base side was not retuned, because the small-signal shape comes from the driver's collector side and the stage.

| At 60 GHz unless noted | Value |
|---|---|
| Power gain of driver and stage, 48 / 56 / 60 / 64 GHz | 11.8 / 9.8 / 7.8 / 5.3 dB |
| Front gain to the driver base, 48 / 56 / 60 / 64 GHz | -16.0 / 3.9 / 5.3 / 4.7 dB |
| Collector load of the pre-driver (scratch AC run with a probe in the collector) | 10.1 + j8.0 ohm |
| Driver IN impedance, small signal (same run) | 4.8 + j0.2 ohm |

## Results at the typical corner

Schematic netlists of all six cells, tt models, 27 C, VPA 0.76 V and VDRV 0.65 V each through 0.3 nH and 0.1 ohm. The stand-in biases are sources through 30 ohm: VB_PRE 0.828 V, VB_DRV 0.83 V, VB_SW 0.80 V, VB_CAS 1.50 V. Command:

    make block-front_tt

The run takes about 5.2 minutes of one thread for 41 ns of staircase (314 s of analysis). PAE uses the available input power and the DC power of VPA and VDRV at the pins, with no allowance for the bias. Each level is a DFT over its last 60 carrier periods.

| Pav (dBm) | Pout (dBm) | Gain (dB) | PAE (%) | Pre-driver current (mA) | Pre-driver peak Vce (V) | Pre-driver gain (dB) | Into driver (dBm) | VDRV DC (mW) | VPA DC (mW) | Settling (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| -20 | -6.11 | 13.89 | 0.7 | 11.95 | 0.68 | 7.00 | -14.71 | 18.2 | 15.8 | 0.012 |
| -12 | 2.13 | 14.13 | 3.7 | 12.46 | 0.74 | 6.98 | -6.72 | 19.6 | 23.1 | 0.018 |
| -8 | 6.13 | 14.13 | 7.3 | 13.28 | 0.79 | 6.89 | -2.81 | 21.9 | 32.6 | 0.009 |
| -5 | 8.40 | 13.40 | 10.0 | 14.61 | 0.85 | 6.71 | 0.02 | 25.2 | 41.0 | 0.007 |
| -3 | 9.03 | 12.03 | 10.4 | 16.30 | 0.90 | 6.51 | 1.85 | 28.4 | 44.1 | 0.002 |
| -2 | 9.21 | 11.21 | 10.2 | 17.58 | 0.93 | 6.38 | 2.73 | 30.3 | 45.0 | 0.000 |
| -1 | 9.34 | 10.34 | 10.0 | 19.20 | 0.96 | 6.22 | 3.60 | 32.4 | 45.7 | 0.000 |
| 0 | 9.44 | 9.44 | 9.7 | 21.17 | 1.01 | 6.05 | 4.45 | 34.6 | 46.0 | 0.000 |
| 1 | 9.52 | 8.52 | 9.3 | 23.36 | 1.06 | 5.82 | 5.22 | 37.1 | 46.0 | 0.000 |
| 2 | 9.57 | 7.57 | 8.7 | 25.55 | 1.11 | 5.47 | 5.87 | 39.5 | 46.1 | 0.000 |
| 3 | 9.61 | 6.61 | 8.2 | 27.57 | 1.16 | 4.99 | 6.38 | 41.7 | 45.8 | 0.001 |
| 4 | 9.63 | 5.63 | 7.5 | 29.45 | 1.22 | 4.44 | 6.81 | 43.8 | 45.6 | 0.001 |

| Figure | Value | Aim |
|---|---|---|
| S21 at 60 GHz, small signal | 13.18 dB | |
| S21 peak, small signal | 14.31 dB at 57.5 GHz | 60 +/- 3 GHz |
| S11 at 60 GHz, small signal | -18.3 dB | -10 dB |
| Lowest mu, 1 to 200 GHz | 1.0003 at 1 GHz, 1.009 at 5.25 GHz | above 1 |
| Psat | 9.63 dBm at +4 dBm | 9.5 dBm |
| Gain at Psat - 1 dB | 12.91 dB | 11 dB |
| Peak PAE | 10.35% at -3 dBm | 12% for the whole macro |
| Pre-driver idle current, DC power | 12.06 mA, 7.8 mW | 8 mW |
| Pre-driver gain compression at Psat (+4 dBm), at 0 dBm | 2.56 dB, 0.94 dB | 1 dB |
| Peak Vce, pre-driver / driver / switch / cascode | 1.22 / 1.30 / 0.68 / 1.04 V | 1.40 V |
| Settling between the last two windows, worst level | 0.018 dB | 0.05 dB |
| Largest non-harmonic tone at RFOUT, first level / last level | -62.6 / -72.9 dBc | |

The mu factor is lowest at the bottom of the sweep, where LIN and the feed coils make both ports almost lossless reflections, and it rises above 1.03 everywhere from 30 to 200 GHz. The largest tone sits in the bin next to the carrier (60.5 GHz) and falls from the first level to the last, so nothing grows.

The chain is within 0.2 dB of Psat at 0 dBm, where the pre-driver compresses by 0.94 dB. The last four levels only overdrive it. The pre-driver current rises with drive (12 to 29 mA), because VB holds its base voltage and the exponential rectifies the swing. This is what lets it deliver 4.5 dBm into the driver at 0 dBm, and the driver needs about that much for the stage to saturate.

## Slow models at 85 C

The same testbench with corner_ss models at 85 C, VDRV 0.62 V and VPA 0.72 V. In the first case the stand-in biases keep their typical levels, so every stage idles much hotter than it will behind pa_bias. In the second case each level is lowered to give the stage its typical idle current, as a density-holding mirror would (VB_PRE 0.790 V, VB_DRV 0.792 V, VB_SW 0.755 V, VB_CAS 1.41 V).

    make block-front_slow_hot
    make block-front_slow_hot_density

| Figure | Typical bias levels | Typical idle currents |
|---|---|---|
| Idle current, pre-driver / driver / stage | 23.1 / 30.9 / 49.3 mA | 11.9 / 15.9 / 18.7 mA |
| S21 at 60 GHz, peak | 7.30 dB, 10.2 dB at 54 GHz | 6.38 dB, 8.8 dB at 55.5 GHz |
| Driver and stage, front, at 60 GHz | 3.4, 3.9 dB | 3.3, 3.1 dB |
| S11 at 60 GHz | -15.7 dB | -14.8 dB |
| Lowest mu above 5 GHz | 1.012 | 1.009 |
| Psat | 7.89 dBm | 7.42 dBm |
| Gain at Psat - 1 dB | 8.23 dB | 5.66 dB |
| Peak PAE | 5.5% | 5.3% |
| Pre-driver compression at Psat | 1.38 dB | 1.24 dB |
| Peak Vce, pre-driver / driver | 1.01 / 1.13 V | 0.94 / 1.12 V |

Most of the gain lost at the slow corner is in the driver and stage, whose small-signal power gain at 60 GHz falls from 7.8 to 3.3 dB. The front loses 2.2 dB at the same current. The largest non-harmonic tone at the first level is at 3 GHz (-57.7 dBc with typical idle currents), the ring of the 0.3 nH supply feeds after the start from zero, and it is gone by the last level (-69.9 dBc, next to the carrier).

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Chain S21 peak at 52 to 53 GHz | the driver and stage roll off by 0.65 dB/GHz above 60 GHz in small signal | front tilted upward with a 10 pH LBASE and a 10 ohm collector load, peak at 57.5 GHz |
| mu of -1.2 at 39 GHz and -1.7 at 45 GHz | LBASE of 30 to 42 pH with LFEED of 30 to 60 pH and a 7 to 9 um DC block left the pre-driver too much gain below f0 | lower collector load and a small LBASE |
| S11 read as +6 dB and mu as -5 | the AC source in series with the drive was reversed, so the stimulus was -1 V | AC source turned round (chain_tt.sp has the same orientation, which its peak search does not notice) |
| 9.6 mA instead of 12 mA at VB 0.826 V | a 580 ohm base feed dropped 8 mV of base current | RB of 100 ohm, VB_PRE 0.828 V |
| 4.57 dBm in the core testbench at tt with the drawn buses (5.42 dBm untouched) | LFEED and L0 cut by the extra 6 pH of the TOP bus, which left the top node at about 40 ohm in parallel | output network searched for its admittance at TOP behind the bus |
| LMATCH of 8 pH with rdc 0.2 ohm | rdc above ωL/15, so ind_q15's parallel loss came out negative (about -1.3 kohm) | rdc 0.1 ohm |
| Gain at Psat - 1 dB of 7.00 dB with Psat 9.30 dBm (psat, tt) | interstage tuned in the core testbench, whose fixed 13 ohm source hides the driver's load, small-signal S21 12.85 dB | interstage set for the chain's S21 at 60 GHz |

## Open points

- The pre-driver's current rises from 12 to 29 mA over the staircase, so it draws 19 mW at +4 dBm against an 8 mW budget, and it compresses by 2.6 dB at the last level. At a fixed 12 mA it cannot deliver the 3 to 4 mW that the driver needs for the stage to saturate, so Psat of 9.5 dBm, the 8 mW budget and class A up to Psat cannot all hold with this driver.
- Peak PAE is 10.35% without the bias. The stage's 44 mW sets most of it.
- The S21 peak at 57.5 GHz sits 0.5 GHz inside the aim and moves down to 54 to 55.5 GHz at the slow corner.
- At slow models and 85 C with typical idle currents the chain gives 7.42 dBm and 5.7 dB of gain at Psat - 1 dB, against 8 dBm and 8 dB. Most of the loss is in the driver and stage. The 20-emitter bank would add about 1.8 dB to the front.
- Only tt and the slow, hot corner were run. Mismatch, the fast corners and the top level were not run.

## With the drawn core and the drawn buses

The top level now carries the buses estimated from the drawn core (pa_core layout notes, "Bus resistance and inductance", vias included), and pa_match_out and pa_interstage were retuned for them. Every figure in this section is on the extracted pa_core.

| Section | Before the layout | Drawn |
|---|---|---|
| SWB bus (xlbb) | 6 pH, 0.02 ohm | 10 pH, 0.13 ohm |
| TOP bus (xlcb) | 6 pH, 0.02 ohm | 12 pH, 0.25 ohm |
| Emitter return (xlcee) | 3 pH, 0.01 ohm | 7 pH, 0.07 ohm |

| Element | Before | Now |
|---|---|---|
| pa_match_out LFEED | 16 pH | 48 pH |
| pa_match_out C0 | 12 um | 40 um |
| pa_match_out L0 | 21 pH | removed |
| pa_match_out LMATCH | 44 pH, rdc 0.2 ohm | 8 pH, rdc 0.1 ohm |
| pa_match_out CMATCH | 8 um | 10.25 um |
| pa_interstage CBLK1 to CBLK4 | 9 um | 10 um |
| pa_interstage shunt arm | 4 x 7 um | 4 x 7 um (3 x 7 um in the runs below, see the driver peak) |
| pa_interstage LSER | 10 pH | 4 pH |

### Output network

The TOP bus sits between the core and both branches of pa_match_out, so it carries the feed's current that resonates the top node as well as the load current. At Q = 15 its loss at f0 follows its inductance, not its rdc. We first kept the reactances seen from the top node (LFEED 10 pH, L0 15 pH, LSER 6 pH). That lightens the top node to about 40 ohm in parallel and gave 4.57 dBm in the core testbench at tt, less than the untouched networks (5.42 dBm).

We then modelled ind_q15 and the kit's rfcmim at f0 (a nodal script outside the project, checked against ngspice AC) and searched the network for its admittance at TOP behind the bus. The old network gave 18.8 ohm in parallel with +j8.3 ohm at 63.5% efficiency, the 6 pH bus included. Behind the 12 pH bus the same admittance costs about 58%. The core testbench prefers a heavier load now, and the kept network gives about 10 ohm in parallel with +j9 ohm at 61%:

- C0 is a 40 um rfcmim, self-resonant near 21 GHz. At f0 it is 0.8 + j7.8 ohm and takes over the series inductance of L0.
- The feed is close to a choke. The series branch now holds the inductive part of the top node's tuning, so the early failure with a 35 to 80 pH feed (top node capacitive) does not come back. Any LFEED from 34 to 64 pH is within 0.1 dB in the core testbench.
- Pout falls fast on the heavy side. CMATCH 11 um instead of 10.25 um cost 0.7 dB in the core testbench before the interstage was retuned.
- LMATCH keeps its rdc below ωL/15 (0.1 ohm at 8 pH), see Design failures.

    make extracted block-buses_ac

| At 60 GHz, small signal, tt | Value |
|---|---|
| Load at TOP, through the 12 pH bus | 10.0 ohm in parallel with +j9.0 ohm |
| Network efficiency, TOP to the 50 ohm load | 61.2% |
| Interstage input at the line's end | 7.1 - j0.6 ohm |
| Peak of the switch base voltage | 51.75 GHz |

### Interstage

The core testbench drives the interstage from a fixed 13 ohm source, so it cannot see the driver's load. Tuned there, the interstage went to LSER 7 pH and four 7.5 um DC blocks, and the whole macro lost its gain (second column of the results). We then set the interstage for the chain's small-signal S21 at 60 GHz from the stability deck at tt, with the new output network. The drawn buses alone cut S21 from 15.40 to 9.60 dB (about 2.2 to 2.7 dB for each bus), the new output network brings it to 12.17 dB, and the new interstage to 15.36 dB with the peak at 60 GHz.

### Results

| psat, tt, 27 C (whole macro) | Before, estimated buses | Core-testbench tune | Three shunt MIMs |
|---|---|---|---|
| Psat | 8.72 dBm | 9.30 dBm | 8.86 dBm |
| Gain at Psat - 1 dB | 11.83 dB | 7.00 dB | 9.38 dB |
| Small-signal gain at -20 dBm | 15.2 dB | 12.6 dB | 15.1 dB |
| Peak PAE | 7.81% | 7.15% | 7.74% |
| DC power at Psat | 86.3 mW | 88.5 mW | 81.0 mW |
| Peak Vce, every HBT | 1.276 V | 1.247 V | 1.223 V |

The first column is the whole run on a clean clone before the retune. The others come from

    signoff sim signoff/poppy_vband.toml psat --corner tt

on each netlist. The same command also runs tt at 85 C, which gave 7.83 dBm and 6.59 dB of gain at Psat - 1 dB with the kept networks.

| Pav (dBm) | -20 | -10 | -6 | -4 | -2 | 0 | 2 | 4 | 6 |
|---|---|---|---|---|---|---|---|---|---|
| Pout (dBm), three shunt MIMs | -4.92 | 3.73 | 6.20 | 7.16 | 7.75 | 8.18 | 8.48 | 8.71 | 8.86 |
| Gain (dB), three shunt MIMs | 15.08 | 13.73 | 12.20 | 11.16 | 9.75 | 8.18 | 6.48 | 4.71 | 2.86 |
| PAE (%), three shunt MIMs | 0.92 | 4.83 | 6.73 | 7.46 | 7.73 | 7.66 | 7.19 | 6.23 | 4.58 |

Psat - 1 dB falls near -1.5 dBm of drive, where the gain has already dropped to 9.4 dB. Before the layout the output was flat within 0.6 dB from -2 dBm up, so Psat - 1 dB fell near -4 dBm at 11.8 dB of gain. The kept networks lose about 0.6 dB of output from -6 to 0 dBm and still gain 0.4 dB from +2 to +6 dBm. A lighter load did not sharpen the curve: 13.5 and 16.4 ohm at TOP (LFEED 32 pH, LMATCH 12 pH, CMATCH 10 um, and LFEED 20 pH, C0 52 um, CMATCH 9.5 um) gave 8.63 and 8.44 dBm with 9.48 and 9.47 dB of gain in copies of the same deck run by plain ngspice and benches/psat.tcl.

| core, pa_core extracted | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Pout, estimated buses and old networks | 8.31 dBm | 6.88 dBm | 6.52 dBm | 9.04 dBm |
| Pout, drawn buses and old networks | 5.42 dBm | | | |
| Pout, three shunt MIMs | 7.38 dBm | 6.30 dBm | 4.21 dBm | 7.56 dBm |
| Peak Vce, three shunt MIMs | 0.610 V | 0.734 V | 0.602 V | 0.730 V |
| Top node peak, three shunt MIMs | 1.20 V | | | 1.20 V |

    signoff sim signoff/pa_core.toml core --corner tt    # and slow_hot, slow_cold, fast_cold

The core deck does not print the top node, so its peak comes from a copy of the deck that also measures v(top) over the same window.

At fast_cold (`signoff sim signoff/poppy_vband.toml psat --corner fast_cold`) the kept networks give 10.97 dBm, 13.07 dB of gain at Psat - 1 dB, 9.94% peak PAE and 120.5 mW, against 10.03 dBm and 16.77 dB in the whole run before the retune. The driver's collector now peaks at 1.506 V, above the 1.5 V row, which that run met at 1.496 V. The core's devices stay at 0.645 V (switch) and 0.832 V (cascode). The same command's fast_cold run at 85 C gives 9.74 dBm, 8.06 dB and 1.278 V.

In a shortened copy of the fast_cold deck (one step from -20 to +6 dBm, peak over the last 3 ns) a fourth shunt MIM in the interstage lowered the driver's peak from 1.489 to 1.436 V, and 9 um DC blocks to 1.470 V. The fourth MIM costs 0.7 dB of small-signal S21 at tt (14.64 dB). The absmax deck at fast_cold and +6 dBm (`signoff sim` with the deck as a bench) gave the same 1.436 and 1.470 V. Through the psat deck at tt the two give:

| psat, tt | Fourth shunt MIM | 9 um DC blocks |
|---|---|---|
| Psat | 9.18 dBm | 9.04 dBm |
| Gain at Psat - 1 dB | 8.64 dB | 8.95 dB |
| Peak PAE | 7.75% | 7.70% |
| DC power at Psat | 85.4 mW | 83.9 mW |

The fourth MIM raises the output at the top levels and the DC power with it, past the 85 mW row. The 9 um DC blocks meet that row but let the driver reach 1.508 V at the fast_cold enable edge with +6 dBm present (`signoff sim signoff/poppy_vband.toml wakeup --corner fast_cold`), over the 1.5 V row. The fourth MIM is kept, because the driver's breakdown margin comes first, and pdc stays open at 85.4 mW. The whole run gives the figures of the kept cell at every corner (README).

The stability deck (`signoff sim signoff/poppy_vband.toml stability --corner tt`) gives mu_min 1.0166 at 1 GHz, S21 15.36 dB at 60 GHz with its peak there, S11 -38.1 dB and kick_decay_ns 3.62 with the cascode reference of that time (3.74 ns in the last whole run); the cascode reference was changed afterwards and the row is met (bias notes).

The core testbench gives 7.38 dBm at tt with the kept networks against 8.03 dBm with the core-testbench tune. Its fixed 13 ohm source no longer matches the interstage input (7.1 - j0.6 ohm in small signal), so its Pout no longer follows the macro's Psat.

The emitter return costs the most at the slow corners. In the core testbench at slow_cold the 7 pH return took 1 dB of Pout and 6 mW of DC power against 3 pH (core-testbench tune), and no setting of the interstage won any of it back. The testbench holds the switch bias at a fixed 0.80 V, which starves the stage at -20 C, while pa_bias tracks Vbe in the macro. A shorter emitter return needs a second ground connection of the VEE spine (pa_core layout notes, open points).

The kept cell (four shunt MIMs, 10 um DC blocks) gives in the last whole run (README): Psat 9.18 dBm, 8.64 dB of gain at Psat - 1 dB, 7.75% peak PAE and 85.4 mW at tt, and S21 of 14.6 dB at 60 GHz with its peak there. The core bench, with its 7 ohm source at 10.5 dBm and the tt bias levels, gives 9.14 dBm at tt (layout notes).

### First attempt

An earlier retune used the drawn core's extraction with SWB 10 pH, TOP 12 pH and a 3 pH emitter return, and mirror-like biases at each corner. It was not kept, because it left Psat below 8 dBm at tt. Figures from the front testbenches of that attempt (`make block-front_tt` and its corner copies, extracted core):

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| S21 at 60 GHz, peak | 15.07 dB, 61.25 GHz | 8.25 dB, 58.5 GHz | 13.85 dB, 58.5 GHz | 16.17 dB, 64 GHz |
| S11 at 60 GHz | -11.3 dB | -10.9 dB | -10.6 dB | -6.2 dB |
| Psat | 7.59 dBm | 4.16 dBm | 5.56 dBm | 9.29 dBm |
| Gain at Psat - 1 dB | 11.86 dB | 5.28 dB | 9.94 dB | 11.86 dB |
| Peak PAE, every supply | 5.67% | 2.24% | 3.73% | 6.51% |
| Peak Vce, driver | 1.33 V | 1.13 V | 1.25 V | 1.45 V |

In that attempt the loss split at tt into the drawn core 0.85 dB (73 fF more at TOP, 190 fF at SWB), the 12 pH TOP bus 2.2 dB and the 10 pH SWB bus 0.3 dB. Retuning pa_match_out (LFEED 14 pH, C0 16 um, L0 5 pH, LMATCH 30 pH, CMATCH 10 um) and the interstage (LSER 4 pH, three shunt MIMs) brought back about 1.5 dB, and raising the driver and stage idle currents to 24 and 28 mA another 0.2 dB. Its output network gives 6.71 dBm in today's core testbench at tt.
