# Output stage notes (pa_core, pa_match_out)

The output stage is a cascode of npn13G2 devices in a 2x2 array of unit cells, drawn over a VEE ground plane. It is biased in class AB from pa_bias and driven with a near-sine at its bases, so the bases' exponential squares the switch current. The top node carries about 0.45 pF at 60 GHz, most of it the devices' own, which is far more than a Class-E shunt at 30 mW allows. The feed coil of pa_match_out therefore resonates it, and the stage runs as a saturated tuned stage with its top node swinging between about 0.25 V and 1.4 V at 0.76 V. Every device stays far below the 1.5 V limit.

## pa_core

Each unit holds a switch of six npn13G2 instances with Nx = 6 and a cascode of three instances with Nx = 6. Every instance draws its own mismatch, and no instance uses m.

| Item | Instances | Value | Why |
|---|---|---|---|
| Switch | QS1_1 to QS4_6 | 4 x 6 x npn13G2 Nx=6, 144 emitters | Pout at the slow corners |
| Cascode | QC1_1 to QC4_3 | 4 x 3 x npn13G2 Nx=6, 72 emitters | the smallest that carries the peak current; less capacitance and stored charge at TOP |
| Cascode base resistor | RB1 to RB4 | rppd 80 x 0.5 um, 2.5 ohm each | damps the base loop |
| Base feed | RFEED | rppd 1.5 x 1 um, about 220 ohm | CASREF to CASB; lets CASB sag with the rectified base current, and recovers a kick within 1.2 ns |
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

The psat bench prints the stage's figures at the Psat level of every corner (`signoff run`, pa_core extracted, the other blocks schematic). The budget is the plan's.

FIGURES_TABLE

- eff_stage_pct is the fundamental power at the core's TOP over the DC power from VPA.
- net_loss_db is TOP to RFOUT: the TOP bus, pa_match_out and the output line. The slow corners carry the wcs MIMs.
- stage_gain_db is the power at TOP over the power into the core's SWB.
- stack_min_v is the lowest of TOP less VEE over a carrier period.
- i1_idc is the fundamental of the switches' collector current over its mean.

## Load-pull

`make loadpull` runs the drawn core alone at pa_bias's own levels for the corner (from the bias block benches), driven through an ideal L-section at 0 to 14 dBm available and ended in an ideal termination: an ideal VPA through a 100 pH feed and a series resonator detuned to the load, so that every harmonic sees the core's own capacitance. The buses are the top level's. P at TOP, efficiency, gain, stack and I1/IDC are at the drive level of the best efficiency, Psat at TOP is the highest over the staircase, and Vce is the highest of every core HBT over all levels.

LOADPULL_TABLE

SINGLE_SECTION
