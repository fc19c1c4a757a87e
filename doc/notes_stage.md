# Output stage notes (pa_core, pa_match_out)

The output stage is a cascode of npn13G2 devices in a 2x2 array of unit cells, drawn over a VEE ground plane. It is biased in class AB from pa_bias and driven with a near-sine at its bases, so the bases' exponential squares the switch current. The top node carries about 0.45 pF at 60 GHz, most of it the devices' own, which is far more than a Class-E shunt at 30 mW allows. The feed coil of pa_match_out therefore resonates it, and the stage runs as a saturated tuned stage with its top node swinging between about 0.25 V and 1.4 V at 0.76 V. Every device stays far below the 1.5 V limit.

## pa_core

Each unit holds a switch of six npn13G2 instances with Nx = 6 and a cascode of three instances with Nx = 6. Every instance draws its own mismatch, and no instance uses m.

| Item | Instances | Value | Why |
|---|---|---|---|
| Switch | QS1_1 to QS4_6 | 4 x 6 x npn13G2 Nx=6, 144 emitters | Pout at the slow corners |
| Cascode | QC1_1 to QC4_3 | 4 x 3 x npn13G2 Nx=6, 72 emitters | the smallest that carries the peak current; less capacitance and stored charge at TOP |
| Cascode base resistor | RB1 to RB4 | rppd 80 x 0.5 um, 2.5 ohm each | damps the base loop |
| Base feed | RFEED | rppd 1.5 x 1 um, about 220 ohm | CASREF to CASB; with RISCAS in pa_bias, a kick on CASB rings down in 1.1 to 1.6 ns |
| C_base | CBASE1 to CBASE4 | 4 x cap_rfcmim 14 x 14 um to VEE | holds CASB near RF ground, so k is set by the cascode's own Cbc |
| MIM shunt | CSH | cap_rfcmim 7 x 7 um, TOP to VEE | smallest rfcmim; the devices already exceed the shunt |

The per-unit nodes are MID1 to MID4 (switch collector and cascode emitter) and CB1 to CB4 (cascode base after RB). A bench reaches them as `v(xcore.mid1)`. The switch emitters and every MIM's bottom plate go to VEE, the plane. VSS is the substrate.

There is no MIM from TOP to CASB. With one (k about 0.27 at Psat) the cascode sat deep in saturation while TOP was low, and every larger k cost efficiency (`doc/failures.rst`, "Switching stage on the ground plane").

## pa_match_out

| Item | Value | Why |
|---|---|---|
| LFEED (VPA to IN) | ind_q15 15 pH, rdc 0.05 ohm | DC feed; through the 5.5 pH TOP bus it resonates the core with a little inductance to spare |
| CS1, CS2 (IN to RFOUT) | 2 x cap_rfcmim 7.5 x 7.5 um | series arm and DC block; Q near 60 at f0, far below self-resonance |
| LOUT (RFOUT to VSS) | ind_q15 40 pH, rdc 0.1 ohm | shunt arm of the high-pass L-section at 50 ohm |
| CDEC (VPA to VSS) | cap_cmim 70 x 70 um, 7.4 pF | VPA decoupling |
| RDAMP, CDAMP | rppd 40 x 0.5 um (5 ohm), 2 x cap_cmim 70 x 70 um | damp the bench's 0.3 nH with CDEC |
| Wire loads | 3 fF on IN and on RFOUT | |

The old network used a 40 um rfcmim above its own resonance as the series element, which lost 17% of the power at TOP by itself.

## Figures at the corners

The psat bench prints the stage's figures at the Psat level of every corner (pa_core extracted, the other blocks schematic). The budgets are the plan's.

| Figure | tt | slow_hot | slow_cold | fast_cold | fast_cold, 85 C | Budget |
|---|---|---|---|---|---|---|
| Psat at RFOUT (dBm) | 9.37 | 6.48 | 8.06 | 11.17 | 10.19 | 8 |
| eff_stage_pct (%) | 32.3 | 24.2 | 28.3 | 31.4 | 33.2 | 40 |
| stage_gain_db (dB) | 5.51 | 3.68 | 4.22 | 6.73 | 6.14 | 6 at tt, 3 at slow_hot |
| stack_min_v (V) | 0.261 | 0.298 | 0.241 | 0.256 | 0.277 | at most 0.25 |
| i1_idc | 1.16 | 1.18 | 1.17 | 1.08 | 1.15 | at least 1.35 |
| net_loss_db (dB) | 1.65 | 1.73 | 1.73 | 1.62 | 1.63 | at most 1.5 |

The figures are from the whole clean-clone `.ci/run` of dc3fc2b (`build/signoff/poppy_vband/spec/psat/CORNER/post.log`). The stage gain meets its budget at slow_hot and misses it by 0.5 dB at tt, and efficiency, I1/IDC and the network loss miss theirs at every corner. These stand in `signoff/pending` (stage_efficiency, output_network). The load-pull and the single switch below show how far the stack itself can go.

- eff_stage_pct is the fundamental power at the core's TOP over the DC power from VPA.
- net_loss_db is TOP to RFOUT: the TOP bus, pa_match_out and the output line. The slow corners carry the wcs MIMs.
- stage_gain_db is the power at TOP over the power into the core's SWB.
- stack_min_v is the lowest of TOP less VEE over a carrier period.
- i1_idc is the fundamental of the switches' collector current over its mean.

## Load-pull

`make loadpull` runs the drawn core alone at pa_bias's own levels for the corner (from the bias block benches), driven through an ideal L-section at 0 to 14 dBm available and ended in an ideal termination: an ideal VPA through a 100 pH feed and a series resonator detuned to the load, so that every harmonic sees the core's own capacitance. The buses are the top level's. P at TOP, efficiency, gain, stack and I1/IDC are at the drive level of the best efficiency, Psat at TOP is the highest over the staircase, and Vce is the highest of every core HBT over all levels.

| Corner | Aimed R, X at TOP (ohm) | Load at TOP (ohm) | Psat at TOP (dBm) | P at TOP (dBm) | Efficiency at TOP (%) | Stage gain (dB) | Stack low (V) | I1/IDC | Vce switch (V) | Vce cascode (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 2, 3 | 2.04 +3.38j | 10.10 | 10.10 | 25.3 | -3.0 | 0.352 | 1.13 | 0.596 | 0.687 |
| slow_hot | 2, 4.5 | 1.92 +4.72j | 10.18 | 10.18 | 28.2 | -2.94 | 0.197 | 1.12 | 0.595 | 0.931 |
| slow_hot | 2, 6 | 1.81 +5.99j | 9.06 | 9.06 | 21.7 | -4.08 | 0.116 | 1.14 | 0.572 | 1.171 |
| slow_hot | 3, 3 | 2.97 +3.49j | 10.03 | 10.03 | 24.2 | -3.08 | 0.334 | 1.14 | 0.600 | 0.796 |
| slow_hot | 3, 4.5 | 2.78 +4.82j | 10.08 | 10.08 | 25.6 | -3.04 | 0.233 | 1.13 | 0.597 | 0.954 |
| slow_hot | 3, 6 | 2.62 +6.07j | 9.28 | 9.28 | 21.6 | -3.86 | 0.171 | 1.14 | 0.582 | 1.111 |
| slow_hot | 4, 3 | 3.88 +3.64j | 9.71 | 9.71 | 22.0 | -3.41 | 0.327 | 1.15 | 0.599 | 0.868 |
| slow_hot | 4, 4.5 | 3.63 +4.96j | 9.76 | 9.76 | 22.8 | -3.37 | 0.257 | 1.14 | 0.598 | 0.973 |
| slow_hot | 4, 6 | 3.41 +6.18j | 9.17 | 9.17 | 20.3 | -3.96 | 0.209 | 1.15 | 0.587 | 1.082 |
| slow_hot | 5.5, 3 | 5.22 +3.95j | 9.11 | 9.11 | 18.8 | -4.01 | 0.326 | 1.16 | 0.596 | 0.933 |
| slow_hot | 5.5, 4.5 | 4.88 +5.23j | 9.15 | 9.15 | 19.3 | -3.97 | 0.281 | 1.16 | 0.595 | 0.997 |
| slow_hot | 5.5, 6 | 4.58 +6.42j | 8.79 | 8.79 | 18.0 | -4.34 | 0.245 | 1.16 | 0.588 | 1.065 |
| fast_cold | 2, 3 | 2.04 +3.38j | 13.95 | 13.02 | 36.2 | 10.41 | 0.274 | 1.17 | 0.695 | 0.995 |
| fast_cold | 2, 4.5 | 1.92 +4.72j | 13.11 | 12.28 | 40.0 | 9.58 | 0.174 | 1.13 | 0.684 | 1.143 |
| fast_cold | 2, 6 | 1.88 +5.90j | 11.87 | 10.18 | 36.5 | 11.2 | 0.158 | 1.31 | 0.677 | 1.388 |
| fast_cold | 3, 3 | 2.97 +3.48j | 13.91 | 12.95 | 35.0 | 10.22 | 0.311 | 1.20 | 0.711 | 1.075 |
| fast_cold | 3, 4.5 | 2.78 +4.81j | 13.32 | 12.45 | 36.5 | 9.66 | 0.227 | 1.18 | 0.708 | 1.227 |
| fast_cold | 3, 6 | 2.70 +6.00j | 12.37 | 10.30 | 34.3 | 11.33 | 0.212 | 1.34 | 0.695 | 1.385 |
| fast_cold | 4, 3 | 3.88 +3.63j | 13.65 | 12.70 | 32.7 | 9.89 | 0.322 | 1.22 | 0.715 | 1.167 |
| fast_cold | 4, 4.5 | 3.63 +4.95j | 13.22 | 12.33 | 33.2 | 9.48 | 0.254 | 1.21 | 0.713 | 1.273 |
| fast_cold | 4, 6 | 3.51 +6.13j | 12.47 | 10.14 | 31.6 | 11.19 | 0.248 | 1.36 | 0.704 | 1.393 |
| fast_cold | 5.5, 3 | 5.22 +3.96j | 13.15 | 12.21 | 28.8 | 9.32 | 0.317 | 1.24 | 0.712 | 1.260 |
| fast_cold | 5.5, 4.5 | 4.88 +5.24j | 12.86 | 11.96 | 28.9 | 9.05 | 0.271 | 1.23 | 0.713 | 1.327 |
| fast_cold | 5.5, 6 | 4.69 +6.40j | 12.33 | 9.73 | 27.6 | 10.78 | 0.283 | 1.37 | 0.707 | 1.403 |

Run: `make loadpull` on the circuits of e7bdd53, pa_core extracted (on c9f7a1d, before RISCAS, every figure was within 0.03 dB, 0.1 point and 0.002 V of these). The best efficiency is 28.2% at slow_hot and 40.0% at fast_cold, both near 1.9 + j4.7 ohm at TOP, and it falls on either side of X near 4.7 ohm, because a larger X leaves part of the core's capacitance unresonated and a smaller one overcompensates it. The network gives the core 2.78 + j4.83 ohm at tt and 2.27 + j4.98 ohm at slow_hot at Psat (the line-up's staircase at +6 dBm), close to the stage's best load and a little higher in resistance, which the network itself prefers (`doc/failures.rst`, "Output network against the stage"). At slow_hot the stage saturates at about 10 dBm at TOP, so a front end that gives it more drive cannot by itself carry slow_hot's Psat far past 8 dBm. The cascode peaks at 1.39 to 1.40 V at fast_cold and X of 6 ohm, the highest of the grid, and at most 1.27 V near the chosen load. The stage gain at slow_hot is taken at the 14 dBm level where the efficiency peaks, with the bases overdriven.

## The cascode's cost

`make single-switch` runs the stack and a single switch made of the same 24 switch instances (collectors on TOP, no cascode) on the load-pull bench, over one grid of loads, at pa_bias's levels for tt and fast_cold. Both are the schematic with the drawn core's wiring capacitance between the same nets, so that neither carries the other's drawing.

| Corner | Core | Aimed R, X at TOP (ohm) | Load at TOP (ohm) | Psat at TOP (dBm) | P at TOP (dBm) | Efficiency at TOP (%) | Stage gain (dB) | Stack low (V) | I1/IDC | Vce switch (V) | Vce cascode (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | stack | 1.5, 3 | 1.58 +3.53j | 12.07 | 10.80 | 31.1 | 7.97 | 0.299 | 1.22 | 0.633 | 0.901 |
| tt | stack | 1.5, 4.5 | 1.48 +4.73j | 11.55 | 10.76 | 35.9 | 3.78 | 0.172 | 1.14 | 0.638 | 1.013 |
| tt | stack | 1.5, 6 | 1.41 +5.99j | 10.28 | 9.49 | 27.7 | 2.41 | 0.111 | 1.18 | 0.630 | 1.309 |
| tt | stack | 2.5, 3 | 2.50 +3.45j | 12.43 | 11.63 | 32.0 | 4.69 | 0.329 | 1.18 | 0.660 | 0.807 |
| tt | stack | 2.5, 4.5 | 2.35 +4.80j | 11.98 | 11.19 | 34.1 | 4.19 | 0.237 | 1.17 | 0.657 | 1.009 |
| tt | stack | 2.5, 6 | 2.22 +6.06j | 10.99 | 10.21 | 28.5 | 3.14 | 0.166 | 1.18 | 0.644 | 1.246 |
| tt | stack | 4, 3 | 3.87 +3.67j | 12.14 | 11.32 | 28.7 | 4.33 | 0.335 | 1.20 | 0.667 | 0.968 |
| tt | stack | 4, 4.5 | 3.63 +4.99j | 11.85 | 11.05 | 29.4 | 4.03 | 0.267 | 1.19 | 0.663 | 1.088 |
| tt | stack | 4, 6 | 3.41 +6.23j | 11.17 | 10.38 | 26.2 | 3.33 | 0.215 | 1.19 | 0.651 | 1.221 |
| tt | single | 1.5, 3 | 1.57 +3.23j | 15.64 | 15.64 | 54.2 | 2.94 | 0.054 | 0.97 | 1.533 | 0.000 |
| tt | single | 1.5, 4.5 | 1.48 +4.60j | 13.41 | 13.41 | 36.1 | 0.56 | 0.016 | 0.97 | 1.607 | 0.000 |
| tt | single | 1.5, 6 | 1.40 +5.87j | 11.46 | 11.46 | 20.9 | -1.42 | 0.015 | 1.10 | 1.718 | 0.000 |
| tt | single | 2.5, 3 | 2.51 +3.34j | 15.97 | 15.97 | 46.6 | 3.16 | 0.090 | 1.02 | 1.473 | 0.000 |
| tt | single | 2.5, 4.5 | 2.35 +4.68j | 14.35 | 14.35 | 36.3 | 1.48 | 0.050 | 1.02 | 1.595 | 0.000 |
| tt | single | 2.5, 6 | 2.22 +5.94j | 12.73 | 12.73 | 25.0 | -0.16 | 0.038 | 1.09 | 1.690 | 0.000 |
| tt | single | 4, 3 | 3.89 +3.56j | 15.68 | 15.68 | 37.8 | 2.77 | 0.113 | 1.07 | 1.538 | 0.000 |
| tt | single | 4, 4.5 | 3.64 +4.88j | 14.64 | 14.64 | 32.8 | 1.73 | 0.082 | 1.08 | 1.612 | 0.000 |
| tt | single | 4, 6 | 3.42 +6.11j | 13.46 | 13.46 | 25.9 | 0.54 | 0.065 | 1.11 | 1.677 | 0.000 |
| fast_cold | stack | 1.5, 3 | 1.57 +3.36j | 13.72 | 12.84 | 35.3 | 10.32 | 0.241 | 1.16 | 0.667 | 1.058 |
| fast_cold | stack | 1.5, 4.5 | 1.48 +4.70j | 12.72 | 11.94 | 40.9 | 9.29 | 0.134 | 1.10 | 0.659 | 1.203 |
| fast_cold | stack | 1.5, 6 | 1.47 +5.87j | 11.34 | 9.87 | 36.8 | 10.89 | 0.123 | 1.29 | 0.664 | 1.398 |
| fast_cold | stack | 2.5, 3 | 2.51 +3.41j | 13.98 | 13.03 | 36.0 | 10.35 | 0.298 | 1.19 | 0.707 | 1.008 |
| fast_cold | stack | 2.5, 4.5 | 2.35 +4.75j | 13.28 | 12.43 | 38.4 | 9.68 | 0.206 | 1.16 | 0.700 | 1.191 |
| fast_cold | stack | 2.5, 6 | 2.30 +5.94j | 12.20 | 10.30 | 35.6 | 11.32 | 0.188 | 1.33 | 0.687 | 1.382 |
| fast_cold | stack | 4, 3 | 3.88 +3.63j | 13.65 | 12.70 | 32.7 | 9.89 | 0.322 | 1.22 | 0.716 | 1.168 |
| fast_cold | stack | 4, 4.5 | 3.63 +4.95j | 13.22 | 12.33 | 33.3 | 9.48 | 0.254 | 1.21 | 0.714 | 1.272 |
| fast_cold | stack | 4, 6 | 3.51 +6.13j | 12.47 | 10.15 | 31.6 | 11.19 | 0.248 | 1.36 | 0.704 | 1.391 |
| fast_cold | single | 1.5, 3 | 1.57 +3.26j | 16.72 | 15.08 | 55.8 | 9.39 | 0.097 | 1.18 | 1.696 | 0.000 |
| fast_cold | single | 1.5, 4.5 | 1.48 +4.60j | 14.37 | 13.65 | 38.3 | 4.21 | 0.033 | 0.94 | 1.808 | 0.000 |
| fast_cold | single | 1.5, 6 | 1.41 +5.88j | 12.39 | 11.60 | 22.2 | 2.11 | 0.034 | 1.05 | 1.932 | 0.000 |
| fast_cold | single | 2.5, 3 | 2.50 +3.38j | 17.10 | 15.15 | 47.9 | 8.84 | 0.134 | 1.20 | 1.676 | 0.000 |
| fast_cold | single | 2.5, 4.5 | 2.35 +4.69j | 15.39 | 14.59 | 38.0 | 5.09 | 0.066 | 1.00 | 1.812 | 0.000 |
| fast_cold | single | 2.5, 6 | 2.22 +5.95j | 13.72 | 12.90 | 26.2 | 3.36 | 0.057 | 1.06 | 1.914 | 0.000 |
| fast_cold | single | 4, 3 | 3.89 +3.57j | 16.82 | 15.97 | 38.8 | 6.32 | 0.130 | 1.07 | 1.771 | 0.000 |
| fast_cold | single | 4, 4.5 | 3.64 +4.88j | 15.73 | 14.87 | 34.0 | 5.25 | 0.099 | 1.06 | 1.841 | 0.000 |
| fast_cold | single | 4, 6 | 3.42 +6.12j | 14.52 | 13.64 | 26.9 | 4.04 | 0.084 | 1.08 | 1.908 | 0.000 |

Run: `make single-switch` on the circuits of e7bdd53, those of the whole run, pa_core extracted. Every case ran. The same target on c9f7a1d, before RISCAS, gave the same table within 0.1 point of efficiency and 0.003 V, but lost the stack at fast_cold and 4 + j4.5 ohm to "timestep too small" at its last time point, where the staircase's last breakpoint met the end of the run; the staircase now ends after the run (`benches/stage_pull.sp`).

- At its best load of the grid the single switch reaches 54.2% at tt and 55.8% at fast_cold, against 36.0% and 40.9% for the stack, so at 0.76 V the cascode costs about 15 to 18 points of efficiency at TOP. The single switch's best load lies on the grid's edge (1.5 + j3 ohm), so its own optimum may lie a little higher still.
- The single switch's low point is 0.05 to 0.13 V, the stack's 0.13 to 0.34 V. The second saturated device and its stored charge make the difference.
- The single switch's collector reaches 1.47 to 1.93 V, above the 1.5 V limit at almost every load and at every load at fast_cold. The cascode is what keeps the stage inside breakdown, as the specification says.

## What the stack reaches at 0.76 V

A tuned stage whose current flows in half-sine pulses and whose node swings down to a low point V_min reaches about pi/4 (1 - V_min/VPA) at TOP. With the stack's 0.25 V at 0.76 V that is 53%, and the single switch's 0.1 V gives 68%. The stack measures 36 to 41% at its best loads and the single switch 54 to 56%, so both lose about 15 points to the overlap of current and voltage as the devices come out of saturation and to the current that is not a clean half-sine (I1/IDC near 1.2 instead of 1.57). The budget of 40% at TOP is reached by the stack only at fast_cold and at its best load. In the macro, at the load that the network gives and with the drive that the front end gives, the stage reaches 32% at tt (figures above). Peak PAE still meets its 12% at tt, because the stage now has gain and the DC power at Psat fell from 85 to 76 mW.

