# Class-F driver notes

The driver is a common-emitter stage of ten npn13G2 instances (Nx=5, 50 emitters) in deep class AB. Its collector is fed from VDRV through a coil, a 2f0 series trap goes from the collector to VSS, and a 3f0 parallel tank sits in series between the collector and OUT, following the Class-F driver of "A 65nm CMOS 60 GHz Class F-E Power Amplifier for WPAN applications", Section III. pa_match_in brings 50 ohms to the driver base. pa_interstage blocks DC, steps the switch bases of pa_core (144 emitters) up to the driver's fundamental load and feeds the switch bias.

We size everything in the chain testbench benches/blocks/chain_tt.sp, which drives the real pa_core and pa_match_out with the top level's lines and emitter buses in place (15 pH from the driver to the interstage, 6 pH to SWB, 6 pH from TOP to pa_match_out, 3 pH on the core's VEE and 4 pH on the driver's VEE).

## How the emitter buses change the loads

The output stage's own testbench gives 0.99 - j2.32 ohm at SWB. In the chain the 3 pH core emitter bus adds about ωT·L of real part, and the switch bases measure 2.0 to 2.6 ohm real with -1.2 to -1.3 ohm at 0.80 V of bias. The 6 pH line from the interstage (+j2.3 ohm) more than cancels that reactance, so the interstage works into about 2.4 + j1 ohm. The 4 pH driver bus does the same to the driver base, which now looks like 5 ohm at the IN pin with LBASE in place. Both networks were re-derived for these values, not for the unbussed ones.

## Interstage

A low-pass L-section steps the bases up. LSER is the series arm on the low side and the CSH bank is the shunt arm at MID. The DC block sits on the high side, where its 0.45 ohm of series resistance costs little, and its reactance cancels most of the 15 pH line to the driver. The base bias enters through LCH, a 40 pH feed coil that is 15 ohm at f0 across the 2.4 ohm base node, to a bypassed node and RFEED.

Every cap_rfcmim has 0.4 to 0.5 ohm of series resistance at 60 GHz whatever its size, so its Q falls as it grows (about 70 for 7 um, 38 for 9 um, 16 for 12 um, 9 for 14 um). The shunt arm is therefore a bank of 7 um cells, and the DC block four 9 um cells in parallel. The 20 um bypasses use a 20 um feed and work near their own series resonance.

The driver collector sees about 13 ohm at f0 (AC of the passive chain with the measured base), and the passive path from the collector to the bases delivers 69% of its power. In the chain at Psat, the interstage and the 6 pH line lose 1.1 dB. A 7 ohm collector load lost 0.3 dB less in the passives but gave 0.3 dB less gain, because the driver is current limited.

## Class-F network

The old tank (4 pH with a 7 um MIM) resonated near 163 GHz with a peak of only 15 ohm. The 7 um MIM carries about 7.6 pH of feed inductance and self-resonates near 200 GHz, so at 3f0 it looks like 0.4 pF and no tank built from a kit MIM can peak high at 180 GHz. We therefore open the collector at 3f0 with the trap. LTRAP (6 pH) with a 9 um MIM is series resonant at 2f0 and inductive above it, so it resonates the collector capacitance near 3f0. AC of the collector node, with 0.14 pF standing in for the devices, gives about 1.1 ohm at 2f0 and 22 ohm (nearly real) at 3f0, against 13 ohm at f0. The tank is 3 pH with the 7 um MIM, resonant at 180 GHz once the MIM's feed inductance is counted.

## Operating point

| Item | Value | Note |
|---|---|---|
| VDRV, VPA | 0.65 V, 0.76 V | each through 0.3 nH and 0.1 ohm |
| VB_DRV | 0.83 V through 30 ohm | one Vbe, raised from 0.79 V |
| VB_SW | 0.80 V through 30 ohm | one Vbe, raised from 0.71 V |
| VB_CAS | 1.50 V through 30 ohm | two Vbe, unchanged |
| Driver supply current at -10 dBm | 16.5 mA | rises to 32 mA at +6 dBm |
| Stage supply current at -10 dBm | 23 mA | rises to 57 mA at +6 dBm |
| SWB DC at -10 dBm, at +6 dBm | 0.799 V, 0.765 V | the bases draw more current as drive rises |

At VB_DRV 0.79 V the driver sits near class B. Its quiescent current is 7 mA, the power into the interstage at 0 dBm is only 1.5 dB above the available input, and the chain gave 4.9 dBm at +6 dBm. At VB_SW 0.71 V the switches barely conduct at small drive and the chain gain starts near -11 dB. Raising VB_SW from 0.75 to 0.78 V added 0.6 dB of gain at Psat - 1 dB and 0.6 points of PAE, and going on to 0.80 V added another 0.5 dB and 0.3 points. Raising VB_DRV from 0.83 to 0.85 V added 0.35 dB of gain for about 4 mW more of driver power and no PAE.

## Sizes

| Cell | Part | Value | Reason |
|---|---|---|---|
| pa_match_in | LIN | ind_q15 56 pH, srf 300 GHz | shunt arm at the 50 ohm side |
| pa_match_in | CBLK | cap_rfcmim 8 x 8 um | DC block and series arm, about -23 ohm at f0 |
| pa_driver | Q1 to Q10 | npn13G2 Nx=5 | 50 emitters, about 2 mA peak per emitter at Psat |
| pa_driver | RB | rppd 4 x 0.5 um, 50 ohm | base feed behind LBASE, low so the base does not sag with drive |
| pa_driver | LBASE | ind_q15 18 pH, srf 400 GHz | resonates the base capacitance and carries the bias |
| pa_driver | CFEED1, CFEED2 | cap_rfcmim 20 x 20 um, wfeed 20 um | bypass at the foot of LBASE |
| pa_driver | LFEED | ind_q15 35 pH, rdc 0.1 ohm, srf 400 GHz | collector feed, tunes out the collector and trap capacitance at f0 |
| pa_driver | LTRAP, CTRAP | ind_q15 6 pH, srf 500 GHz, cap_rfcmim 9 x 9 um | 2f0 trap, resonates the collector capacitance near 3f0 |
| pa_driver | LTANK, CTANK | ind_q15 3 pH, srf 600 GHz, cap_rfcmim 7 x 7 um | 3f0 tank |
| pa_driver | CDEC, RDAMP, CDAMP | unchanged | VDRV decoupling and damping of the 0.3 nH feed |
| pa_interstage | CBLK1 to CBLK4 | cap_rfcmim 9 x 9 um | DC block, about -4.5 ohm at f0 |
| pa_interstage | CSH1 to CSH4 | cap_rfcmim 7 x 7 um, 0.33 pF at f0 | shunt arm |
| pa_interstage | LSER | ind_q15 10 pH, srf 600 GHz | series arm |
| pa_interstage | LCH | ind_q15 40 pH, srf 400 GHz | switch base feed |
| pa_interstage | CBYP1, CBYP2 | cap_rfcmim 20 x 20 um, wfeed 20 um | bypass at the foot of LCH |
| pa_interstage | RFEED | rppd 10 x 0.5 um, 20 ohm | the bases draw up to 0.8 mA, so a larger feed starves the switches |

Coils with rdc = 0 use the model's floor of 0.05 ohm per nH. Every net that will be routed carries 5 fF of cparasitic. The rppd values are from a DC operating point.

## Results

Typical corner (tt, 27 C), schematic netlists of the five cells. pa_core had its cascode at 4 x 6 x Nx=4 and pa_match_out a 16 pH feed. The failures in the first three rows of the table below were met with the earlier core (cascode Nx=6, 13 pH feed). Command:

    make block-chain_tt

The run takes 4.4 minutes on one thread for 38 ns (8 ns at the first level, 3 ns at each other). Every figure is a DFT over the last 60 carrier periods of a level, and PAE counts the available input power, VPA, VDRV and 8 mW for the bias.

| Pav (dBm) | Pout (dBm) | Gain (dB) | PAE (%) | Driver DC (mW) | Stage DC (mW) | Base drive (dBm) | Into interstage (mW) | h3 (dB) | Vcol min (V) | Return loss (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| -10 | -2.72 | 7.28 | 1.2 | 10.7 | 17.4 | -5.42 | 0.36 | -52.4 | 0.54 | 11.6 |
| -6 | 1.55 | 7.55 | 2.9 | 11.4 | 21.8 | -1.45 | 0.89 | -43.9 | 0.48 | 11.5 |
| -3 | 4.72 | 7.72 | 5.1 | 12.4 | 27.6 | 1.47 | 1.74 | -37.8 | 0.41 | 11.4 |
| -2 | 5.73 | 7.73 | 6.1 | 12.9 | 30.2 | 2.42 | 2.17 | -35.7 | 0.38 | 11.3 |
| -1 | 6.71 | 7.71 | 7.1 | 13.5 | 33.1 | 3.35 | 2.70 | -33.8 | 0.35 | 11.3 |
| 0 | 7.60 | 7.60 | 8.2 | 14.3 | 36.0 | 4.28 | 3.35 | -32.1 | 0.32 | 11.1 |
| 1 | 8.24 | 7.24 | 8.8 | 15.1 | 38.3 | 5.19 | 4.16 | -30.3 | 0.28 | 11.0 |
| 2 | 8.69 | 6.69 | 9.1 | 16.2 | 39.9 | 6.06 | 5.12 | -28.3 | 0.24 | 10.8 |
| 3 | 8.99 | 5.99 | 8.9 | 17.4 | 41.2 | 6.84 | 6.17 | -25.3 | 0.20 | 10.6 |
| 4 | 9.20 | 5.20 | 8.5 | 18.6 | 42.1 | 7.48 | 7.18 | -22.0 | 0.18 | 10.5 |
| 6 | 9.47 | 3.47 | 6.8 | 21.1 | 43.0 | 8.40 | 8.94 | -17.3 | 0.13 | 10.4 |

| Figure | Value | Limit or target |
|---|---|---|
| Psat | 9.47 dBm | 8 dBm, 10 dBm wanted |
| Gain at Psat - 1 dB | 6.95 dB | 8 dB (missed) |
| Peak PAE | 9.05% at +2 dBm | 12% (missed) |
| DC power at Psat | 72.1 mW (21.1 driver, 43.0 stage, 8 bias) | 85 mW |
| Peak Vce, driver | 1.16 V | 1.40 V |
| Peak Vce, switches (every unit) | 0.65 V | 1.40 V |
| Peak Vce, cascodes (every unit) | 1.03 V | 1.40 V |
| h3 of the driver collector at Psat, at 0 dBm | -17.3, -32.1 dB | |
| Settling between the last two windows | 0.009 dB | 0.05 dB |
| Small-signal peak of SWB (from RFIN) | 51.5 GHz | 60 +/- 3 GHz (missed) |

The units of pa_core carry no mismatch at tt, so the four units print the same peak.

## Class-F effect

The same run with the tank replaced by a plain 3.4 pH coil (the same reactance at f0) gives Psat 9.47 dBm, gain 6.96 dB, peak PAE 9.06% and h3 of -31.7 dB at 0 dBm. The tank still has no measurable effect. Its peak is at most about 15 ohm, while the 15 pH line already puts +j17 ohm in series at 3f0, so the path to the bases is open at 3f0 with or without it. The collector also stays close to a sine (h3 of -32 dB at 0 dBm), because the driver is in current-limited class AB and its collector only flattens by clipping at the bottom above +1 dBm.

## Block testbench

benches/blocks/driver_tt.sp runs the driver, the interstage and the lines into a stand-in of the switch array (144 emitters on a 3 pH bus, collectors held at 0.35 V), at the same bias levels. It prints the driver's own figures and reruns with the tank MIM at 1 fF.

    make block-driver_tt

| Figure | Tank in place | Tank MIM at 1 fF |
|---|---|---|
| Base drive at 0 dBm, at +6 dBm | 4.77, 8.76 dBm | 4.77 dBm at 0 dBm |
| Driver collector efficiency at 0 dBm | 22.9% | 22.9% |
| h3 of the collector at 0 dBm | -25.1 dB | -24.7 dB |
| Driver DC power at 0 dBm, at +6 dBm | 17.6, 27.2 mW | |
| Lowest collector voltage at 0 dBm, at +6 dBm | 0.37, 0.22 V | |
| Switch current 10 to 90% rise at 0 dBm | 31% of the period | |
| Input return loss at 0 dBm, worst level | 12.7, 11.1 dB | |
| Settling between the last two windows | 0.001 dB | 0.002 dB |

The stand-in loads the driver differently from the real stage, so the driver draws more here than in the chain (27.2 against 21.1 mW at +6 dBm).

## Small-signal check of SWB

The chain testbench ends with an AC sweep from RFIN (1 V through 50 ohm, 30 to 90 GHz) at the undriven operating point and prints the frequency of the largest SWB voltage. It peaks at 51.5 GHz. The peak follows the input network, because the driver's small-signal base differs from its driven one. The SWB voltage divided by the driver OUT voltage has no peak between 40 and 80 GHz. Shortening LBASE to 10 pH and LIN to 45 pH moves the peak to 59 GHz but costs 1.3 dB of gain at Psat - 1 dB and 1 point of PAE, and LBASE 12 pH with LIN 50 pH gives 56.5 GHz for 0.4 dB. We kept the large-signal match.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The first cut gave -2.0 dBm at +6 dBm into the real stage, with 2.9 dBm at the bases and the driver collector down to 0.04 V | the interstage was designed for a 72-emitter stand-in with no buses, and its 100 ohm feed dropped the switch bias | new interstage for the measured base, 20 ohm feed |
| An interstage designed for 0.99 - j2.32 ohm left the driver collector at about 5 - j1 ohm | with the 3 pH emitter bus the switch bases are 2.0 to 2.6 ohm real in the chain | L-section re-derived for 2.2 - j1.6 ohm, taken from the chain |
| Input return loss of 5.4 to 6.3 dB | the 4 pH driver emitter bus raised the base's real part, so the old match was off | LIN 56 pH and CBLK 8 um, from an AC of the biased chain, 10.4 to 11.6 dB |
| Power into the interstage only 1.5 dB above the available input at 0 dBm with VB_DRV 0.79 V | 7 mA of quiescent current, near class B | VB_DRV 0.83 V, RB from 300 to 50 ohm |
| The 3f0 tank did nothing | the 7 um MIM is near its own resonance at 3f0, and the collector capacitance shorted 3f0 | trap retuned to open the collector near 3f0, tank retuned to 180 GHz (still no effect, see above) |
| Unit 2 to 4 peak Vce printed as 1, 2 and 3 V | ngspice's vector(n) holds 0 to n-1, not zeros | initialised with 0*vector(4) |
| 0.13 dB settling at the first level | 5 ns was too short for self-heating and the supply feeds after a start from zero | 8 ns first level |

## Known problems

- Gain at Psat - 1 dB is 6.95 dB against the 8 dB limit, and peak PAE is 9.05% against 12%. In the chain the stage gives about 1 dB of gain at Psat (9.47 dBm with 8.4 dBm at the bases) and 2 dB at Psat - 1 dB, and the driver chain from RFIN to SWB gives about 4 dB at +2 dBm. The emitter buses cost the most. The 4 pH driver bus degenerates the driver, and the 3 pH core bus raises the base drive the stage needs.
- Psat is 9.47 dBm, below the 10 dBm wanted at tt. The stage saturates in the chain, so more drive adds little (8.4 dBm at the bases gives 9.47 dBm, 7.5 dBm gives 9.20 dBm).
- The driver collector falls below the model's 0.4 V range from 0 dBm up (0.13 V at +6 dBm).
- The SWB small-signal peak is at 51.5 GHz, outside 60 +/- 3 GHz (finding R11), as described above.
- The feed coil LCH resonates the switch bases near 20 to 30 GHz (an AC current into the driver output peaks below 30 GHz at SWB). The 2.4 ohm base damps it, but the stability testbench should look there.
- The 3f0 tank shows no Class-F benefit, as described above.
- VB_DRV 0.83 V and VB_SW 0.80 V are higher than pa_bias gives now (0.79 and 0.71 V). Both are one Vbe, so the bias cell's diode density or follower offset must change. The stage's idle current rises to 23 mA with VB_SW 0.80 V.
- Only the typical corner was run. slow_hot was not run.
