# Line-up notes

The line-up (`make lineup`, `scripts/lineup.tcl`) measures every block of the macro between its real neighbours: the small-signal power gain of each at 60 GHz, and over the psat staircase the fundamental power into and out of each, each stage's DC power and each network's loss. All figures below are from `make lineup CORNER=tt` and `make lineup CORNER=slow_hot`, two runs before the stage was rebuilt and two after, each named with its tables, with pa_core extracted and every other block schematic, the same netlists that signoff simulates.

## After the switching stage

The core now sits on its ground plane with the smaller cascode, the harder cascode base and the new output network, interstage and driver base resistor. Both runs are `make lineup` on commit cc0f5b0, whose circuits are those of the whole run in the README (pa_bias with RISCAS, MKCAS and the faster enable), pa_core extracted and every other block schematic. The same runs on a5612dd, before the enable change (RDLYD, CKPG, RESW and CMSW), gave the same small-signal gains within 0.01 dB. At slow_hot they gave 0.05 dB less power into the load and a stage that drew up to 0.37 mW less over the staircase. We have not traced that small shift to a part of the change. At tt no cell moved by more than 0.21 mW or 0.05 dB. The same runs on 891e847, before MKCAS, differed from those of a5612dd by at most 0.02 in any cell. The same runs on c9f7a1d, before RISCAS, gave the same small-signal gains and moved no figure at +6 dBm by more than 0.04 dB or 0.3 mW.

Small-signal gain of each block at 60 GHz (dB):

| Block | tt | slow_hot | tt before |
|---|---|---|---|
| pa_match_in (+RFIN line) | -1.39 | -1.32 | -1.36 |
| pa_predriver | 8.13 | 5.13 | 8.09 |
| pa_driver (+line) | 5.85 | 3.39 | 7.43 |
| pa_interstage (+line, SWB bus) | -2.32 | -1.84 | -0.94 |
| pa_core | 10.50 | 5.81 | 3.57 |
| pa_match_out (+TOP bus, line) | -1.65 | -1.72 | -2.15 |
| transducer gain | 19.12 | 9.29 | 14.64 |

At +6 dBm, the Psat level at both corners, beside the plan's budgets:

| Item | Budget | tt | slow_hot | tt before |
|---|---|---|---|---|
| Drive at the switch bases | 3 mW | 3.5 mW (5.50 dBm) | 2.8 mW (4.54 dBm) | 8.0 mW |
| Stage power gain | 6 dB tt, 3 dB slow_hot | 5.52 dB (10.50) | 3.73 dB (5.81) | 2.31 dB |
| Interstage loss | 1.0 dB | 2.38 dB (2.32) | 1.99 dB (1.84) | 0.92 dB |
| Output network loss | 1.5 dB | 1.65 dB (1.65) | 1.73 dB (1.72) | 2.17 dB |
| Driver DC power | 21 mW | 12.51 mW | 10.37 mW | 17.15 mW |
| Pre-driver DC power | 8 mW | 16.37 mW | 11.31 mW | 16.47 mW |
| Bias DC power (VBIAS) | 5.6 mW | 8.20 mW | 5.55 mW | 5.44 mW |
| Stage DC power (VPA) | 34 mW | 39.14 mW | 27.73 mW | 46.35 mW |
| Power into the load | | 9.37 dBm | 6.53 dBm | 9.18 dBm |

- The stage now has gain: 10.5 dB in small signal at tt and 5.5 dB at Psat, against 3.6 and 2.3 dB before, and 3.7 dB at slow_hot, within its budget there. It draws 39.1 mW at Psat instead of 46.4 mW.
- The interstage is now the chain's largest loss. The switch bases present 0.68 - j1.57 ohm, so the SWB bus and the 40 um line ahead of the interstage cost more than they did at the old 1.0 - j2.4 ohm.
- The driver delivers 7.9 dBm at tt and 6.5 dBm at slow_hot, so the bases get 5.5 and 4.5 dBm. At slow_hot the stage would need about 8.5 dBm at its bases for 8 dBm out, which the front end is sized for next.
- VBIAS gives 8.2 mW at +6 dBm at tt, over its 5.6 mW budget, because the class-AB switches draw more rectified base current than before.

## Before the switching stage: what the line-up showed

At +6 dBm, the top of the staircase and the level of Psat at both corners (tt run, slow_hot run):

| Boundary | tt (dBm) | slow_hot (dBm) |
|---|---|---|
| into pa_match_in (RFIN) | 5.75 | 5.52 |
| into pa_predriver | 3.72 | 4.08 |
| into pa_driver | 6.35 | 5.10 |
| into pa_interstage (driver output) | 9.96 | 8.01 |
| into pa_core (switch bases) | 9.04 | 7.03 |
| into pa_match_out (TOP) | 11.35 | 7.85 |
| into the load (RFOUT) | 9.18 | 5.23 |

- The output stage is the line-up's largest miss. At tt it takes 8.0 mW at its bases and gives 13.6 mW at TOP, a power gain of 2.31 dB (3.57 dB small-signal); at slow_hot it gives 0.82 dB (0.72 dB small-signal). Its gain moves little with drive (3.51 to 2.31 dB at tt, 0.63 to 0.86 dB at slow_hot): the stage does not switch. With 46.35 mW from VPA at tt its collector efficiency is 29%.
- The front end already delivers more drive than the budget asks: 8.0 mW at the switch bases at tt and 5.0 mW at slow_hot, against 3 mW. With the budgeted 6 dB of stage gain, the present drive at tt would put 32 mW at TOP. Drive is not what limits Psat; the stage's gain and the output network are.
- The pre-driver, planned as a fixed-current class-A stage, compresses first, and its DC power more than doubles under drive. Its gain falls from 8.03 dB at -20 dBm to 2.63 dB at +6 dBm at tt (5.36 to 1.01 dB at slow_hot), and it has lost 1 dB near -6 dBm of available drive at tt and near -4 dBm at slow_hot. Its DC power rises from 7.60 to 16.47 mW at tt (6.90 to 11.24 mW at slow_hot), against 8 mW at +6 dBm.
- The driver stays within its DC line: 17.15 mW at tt and 12.48 mW at slow_hot at +6 dBm, against 21 mW. It delivers 9.9 mW into the interstage at tt from that DC power (58%) and 6.3 mW at slow_hot.
- The interstage, with the driver's line and the SWB bus, loses 0.92 dB at tt and 0.98 dB at slow_hot, within 1.0 dB, at every level. Its parts (small signal): the driver line 0.23 and 0.20 dB, pa_interstage 0.40 and 0.44 dB, the SWB bus 0.30 and 0.32 dB.
- The output network, with the TOP bus and the output line, loses 2.17 dB at tt and 2.62 dB at slow_hot, against 1.5 dB, at every level: the TOP bus 0.31 and 0.40 dB, the output line 0.03 dB, pa_match_out 1.82 and 2.17 dB (small signal).
- The input network (the RFIN line and pa_match_in) has no budget and loses 1.36 dB small-signal at tt (1.26 dB at slow_hot), rising to 2.04 dB at +6 dBm (1.44 dB) as the pre-driver's base loads it harder.
- pa_bias takes 5.44 mW from VBIAS at +6 dBm at tt and 4.52 mW at slow_hot, within 5.6 mW.
- slow_hot loses 8.2 dB of small-signal transducer gain against tt: stage 2.85, pre-driver 2.66, driver 2.22, output network 0.44, the match at RFIN 0.12 and the interstage 0.03 dB, while the input network loses 0.10 dB less.

Checks of the instrument, from the same runs: the small-signal transducer gain (14.64 dB at tt, 6.42 dB at slow_hot) equals the stability bench's S21 at 60 GHz in the README (14.6 and 6.4 dB); the power into the load at +6 dBm (9.18 and 5.23 dBm) equals the psat bench's Psat of the whole run of 5a149e4 (9.1801 and 5.2342 dBm), so the senses change nothing; the four DC powers at +6 dBm at tt add up to 85.41 mW, the psat bench's pdc_mw. The AC analysis's operating point holds its supply currents within 0.001% over 2 ns of transient started from it, and they match the stability bench's idle currents (11.67, 11.75 and 18.16 mA here against 11.69, 11.77 and 18.20 mA emitter currents there, tt).

### Before the switching stage, against the budgets

The plan's budgets beside the line-up at +6 dBm, with the small-signal figure in brackets where there is one. tt run: `make lineup CORNER=tt`, 2026-12-21 14:44 to 15:00 UTC. slow_hot run: `make lineup CORNER=slow_hot`, 14:45 to 14:54 UTC.

| Item | Budget | tt | slow_hot |
|---|---|---|---|
| Drive at the switch bases | 3 mW | 8.0 mW (9.04 dBm) | 5.0 mW (7.03 dBm) |
| Stage power gain | 6 dB tt, 3 dB slow_hot | 2.31 dB (3.57) | 0.82 dB (0.72) |
| Interstage loss | 1.0 dB | 0.92 dB (0.94) | 0.98 dB (0.97) |
| Output network loss | 1.5 dB | 2.17 dB (2.15) | 2.62 dB (2.59) |
| Driver DC power | 21 mW | 17.15 mW | 12.48 mW |
| Pre-driver DC power | 8 mW | 16.47 mW | 11.24 mW |
| Bias DC power (VBIAS) | 5.6 mW | 5.44 mW | 4.52 mW |
| Stage DC power (VPA) | 34 mW | 46.35 mW | 30.58 mW |
| Input network loss | none | 2.04 dB (1.36) | 1.44 dB (1.26) |

Met: the drive at the switch bases (by 2.7 and 1.7 times), the interstage, the driver's and the bias's DC power at both corners, and the stage's DC power at slow_hot. Missed: the stage's gain by 3.7 dB at tt and 2.2 dB at slow_hot, the output network by 0.67 and 1.12 dB, the pre-driver's DC power by 8.5 and 3.2 mW, and the stage's DC power at tt by 12.35 mW.

## How the line-up is taken

`scripts/lineup.tcl` follows the RF path of `spice/poppy_vband.spice` from RFIN to RFOUT and stops with an error unless it runs through pa_match_in, pa_predriver, pa_driver, pa_interstage, pa_core and pa_match_out in that order with only lines and buses between them, and every boundary joins exactly two elements. It writes a copy under `build/lineup/CORNER/` with a 0 V sense at every boundary and in each supply feed (VDRV into the pre-driver and into the driver apart, VPA into pa_match_out, VBIAS into pa_bias), and runs two decks with plain ngspice, the corner's models and options as signoff writes them, and the corner of `signoff/poppy_vband.limits.toml`:

- an AC deck: the enabled operating point with pa_bias in place and no drive (EN high from the start, as in the stability bench), the power that crosses every boundary at 60 GHz, and a 2 ns transient from that operating point, whose supply currents must stay within 1% of it;
- a staircase deck: the fixture, source, staircase and time step of `benches/psat.sp`, copied from that file, with the senses' voltages and currents written out.

`benches/lineup.tcl` reads both through rfmeas: each level's last window of 60 periods, as the psat post script reads it, the fundamental power at each boundary (`cross_power`) and each supply's DC power (`dc_power`). A missing column or printed value, a garbled line, a failed measure, an ngspice error, or power that does not flow towards RFOUT at any boundary stops the run with an error.

Lines and buses are counted with the block they feed, with two exceptions: the SWB bus (xlbb) is counted with the interstage, so pa_core is its drawn ports, SWB to TOP, as in the budget's drive at the switch bases, and the output line after pa_match_out (xlout) is counted with it. So pa_match_in holds the RFIN line (xlin), pa_driver the line from the pre-driver (xlpd), pa_interstage the driver's line (xlis) and the SWB bus, and pa_match_out the TOP bus (xlcb) and the output line, which is how the psat bench's net_loss_db counts the output network. The element tables give every line and bus on its own.

The heading of each table before the switching stage lists the files of the checkout that differed from 55b2cc5 when the tables were written, after the runs. Apart from the line-up's own scripts, none of them entered the simulations: ngspice read `build/xschem/*.spice` and `build/extracted/pa_core_active.spice` of 14:19 UTC, made from 55b2cc5, at its start (14:44 and 14:45), before pa_bias was netlisted again (14:51) and the core extracted again (15:05); pa_core's schematic netlist is not simulated; and the change to `benches/psat.sp` lies after its staircase. The runs reproduce the psat bench's Psat of 5a149e4 at both corners. Later runs of `make lineup` record the sources' state when they start (`build/lineup/CORNER/run.txt`).

CPU: at tt 14 s for the AC deck and 917 s for the staircase; at slow_hot 9 s and 522 s (user and system time of each ngspice run, two runs at a time on a shared machine).

## Full tables before the switching stage

### Line-up of poppy_vband at tt

Made by `make lineup CORNER=tt` (scripts/lineup.tcl, tables by benches/lineup.tcl), ngspice-45 runs that ended 2026-12-21 15:00 UTC.
Corner tt: mos tt, hbt typ, res typ, cap typ, 27 C, VPA 0.76 V, VDRV 0.65 V, VBIAS 3.3 V.
Netlist: pa_core extracted (build/extracted/pa_core_active.spice), other blocks schematic (build/xschem), top level spice/poppy_vband.spice with a 0 V sense at every boundary (build/lineup/tt/poppy_vband_lineup.spice); sources at 55b2cc5, with uncommitted changes to benches/psat.sp, layout/pa_core.tcl, xschem/pa_bias.sch, xschem/pa_core.sch, benches/lineup.tcl, scripts/lineup.tcl.
CPU: 14 s for the AC deck (build/lineup/tt/ac.sp), 917 s for the staircase (build/lineup/tt/staircase.sp).

#### Small signal at 60 GHz

Power that each block delivers into the next over the power it takes from the one before, from an AC analysis of the enabled macro with pa_bias at its operating point (no drive): pre-driver 11.67 mA from VDRV, driver 11.75 mA from VDRV, stage 18.16 mA from VPA, bias 0.98 mA from VBIAS. A transient of 2 ns from that point moves no supply current by more than 0.000% (pre).

| Block | Elements | Gain (dB) |
|---|---|---|
| pa_match_in | xlin, xin | -1.36 |
| pa_predriver | xpre | 8.09 |
| pa_driver | xlpd, xdrv | 7.43 |
| pa_interstage | xlis, xis, xlbb | -0.94 |
| pa_core | xcore | 3.57 |
| pa_match_out | xlcb, xout, xlout | -2.15 |
| macro, operating gain | RFIN to RFOUT | 14.64 |
| macro, transducer gain | 50 ohm source to 50 ohm load | 14.64 |

Each element:

| Element | Cell | Block | Gain (dB) |
|---|---|---|---|
| xlin | line_q15 | pa_match_in | -0.03 |
| xin | pa_match_in | pa_match_in | -1.33 |
| xpre | pa_predriver | pa_predriver | 8.09 |
| xlpd | line_q15 | pa_driver | -0.19 |
| xdrv | pa_driver | pa_driver | 7.61 |
| xlis | line_q15 | pa_interstage | -0.23 |
| xis | pa_interstage | pa_interstage | -0.40 |
| xlbb | ind_q15 | pa_interstage | -0.30 |
| xcore | pa_core | pa_core | 3.57 |
| xlcb | ind_q15 | pa_match_out | -0.31 |
| xout | pa_match_out | pa_match_out | -1.82 |
| xlout | line_q15 | pa_match_out | -0.03 |

#### Large signal over the psat staircase

Fundamental power that crosses each block's input towards RFOUT, each stage's DC power and each network's loss, over the last window of 60 periods of each level.

| Pav (dBm) | into pa_match_in (dBm) | into pa_predriver (dBm) | into pa_driver (dBm) | into pa_interstage (dBm) | into pa_core (dBm) | into pa_match_out (dBm) | into the load (dBm) | gain pa_predriver (dB) | gain pa_driver (dB) | gain pa_core (dB) | DC pre-driver (mW) | DC driver (mW) | DC stage (mW) | DC bias (mW) | loss pa_match_in (dB) | loss pa_interstage (dB) | loss pa_match_out (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -20.0 | -20.01 | -21.36 | -13.32 | -6.01 | -6.95 | -3.44 | -5.62 | 8.03 | 7.31 | 3.51 | 7.60 | 7.94 | 15.01 | 3.26 | 1.34 | 0.94 | 2.18 |
| -10.0 | -10.03 | -11.40 | -3.76 | 3.04 | 2.10 | 5.39 | 3.21 | 7.63 | 6.80 | 3.28 | 8.04 | 10.49 | 23.34 | 3.49 | 1.37 | 0.94 | 2.18 |
| -6.0 | -6.05 | -7.52 | -0.58 | 5.87 | 4.94 | 7.96 | 5.79 | 6.94 | 6.44 | 3.02 | 8.81 | 13.00 | 30.63 | 3.90 | 1.47 | 0.93 | 2.17 |
| -4.0 | -4.08 | -5.62 | 0.81 | 7.08 | 6.16 | 9.05 | 6.88 | 6.43 | 6.27 | 2.89 | 9.49 | 14.42 | 34.79 | 4.18 | 1.54 | 0.92 | 2.17 |
| -2.0 | -2.11 | -3.73 | 2.09 | 8.08 | 7.16 | 9.91 | 7.73 | 5.82 | 5.99 | 2.74 | 10.43 | 15.68 | 38.66 | 4.45 | 1.63 | 0.92 | 2.17 |
| 0.0 | -0.14 | -1.87 | 3.27 | 8.79 | 7.88 | 10.49 | 8.32 | 5.14 | 5.52 | 2.61 | 11.66 | 16.51 | 41.64 | 4.71 | 1.73 | 0.92 | 2.17 |
| 2.0 | 1.83 | -0.01 | 4.44 | 9.33 | 8.41 | 10.89 | 8.72 | 4.44 | 4.89 | 2.48 | 13.23 | 16.97 | 43.93 | 4.95 | 1.83 | 0.92 | 2.17 |
| 4.0 | 3.79 | 1.86 | 5.52 | 9.72 | 8.80 | 11.18 | 9.01 | 3.66 | 4.20 | 2.38 | 14.99 | 17.13 | 45.43 | 5.22 | 1.93 | 0.92 | 2.17 |
| 6.0 | 5.75 | 3.72 | 6.35 | 9.96 | 9.04 | 11.35 | 9.18 | 2.63 | 3.61 | 2.31 | 16.47 | 17.15 | 46.35 | 5.44 | 2.04 | 0.92 | 2.17 |

Loss of each line and bus in dB, at the same windows:

| Pav (dBm) | xlin (pa_match_in) | xlpd (pa_driver) | xlis (pa_interstage) | xlbb (pa_interstage) | xlcb (pa_match_out) | xlout (pa_match_out) |
|---|---|---|---|---|---|---|
| -20.0 | 0.03 | 0.19 | 0.23 | 0.31 | 0.32 | 0.03 |
| -10.0 | 0.03 | 0.17 | 0.23 | 0.30 | 0.31 | 0.03 |
| -6.0 | 0.03 | 0.17 | 0.22 | 0.30 | 0.31 | 0.03 |
| -4.0 | 0.03 | 0.17 | 0.22 | 0.30 | 0.31 | 0.03 |
| -2.0 | 0.03 | 0.17 | 0.22 | 0.29 | 0.31 | 0.03 |
| 0.0 | 0.03 | 0.16 | 0.22 | 0.29 | 0.31 | 0.03 |
| 2.0 | 0.03 | 0.16 | 0.22 | 0.29 | 0.31 | 0.03 |
| 4.0 | 0.02 | 0.15 | 0.21 | 0.30 | 0.31 | 0.03 |
| 6.0 | 0.02 | 0.15 | 0.21 | 0.30 | 0.31 | 0.03 |

### Line-up of poppy_vband at slow_hot

Made by `make lineup CORNER=slow_hot` (scripts/lineup.tcl, tables by benches/lineup.tcl), ngspice-45 runs that ended 2026-12-21 14:53 UTC.
Corner slow_hot: mos ss, hbt wcs, res wcs, cap wcs, 85 C, VPA 0.72 V, VDRV 0.62 V, VBIAS 3.0 V.
Netlist: pa_core extracted (build/extracted/pa_core_active.spice), other blocks schematic (build/xschem), top level spice/poppy_vband.spice with a 0 V sense at every boundary (build/lineup/slow_hot/poppy_vband_lineup.spice); sources at 55b2cc5, with uncommitted changes to benches/psat.sp, xschem/pa_bias.sch, xschem/pa_core.sch, benches/lineup.tcl, scripts/lineup.tcl.
CPU: 9 s for the AC deck (build/lineup/slow_hot/ac.sp), 522 s for the staircase (build/lineup/slow_hot/staircase.sp).

#### Small signal at 60 GHz

Power that each block delivers into the next over the power it takes from the one before, from an AC analysis of the enabled macro with pa_bias at its operating point (no drive): pre-driver 11.15 mA from VDRV, driver 11.31 mA from VDRV, stage 17.54 mA from VPA, bias 1.04 mA from VBIAS. A transient of 2 ns from that point moves no supply current by more than 0.000% (pre).

| Block | Elements | Gain (dB) |
|---|---|---|
| pa_match_in | xlin, xin | -1.26 |
| pa_predriver | xpre | 5.43 |
| pa_driver | xlpd, xdrv | 5.21 |
| pa_interstage | xlis, xis, xlbb | -0.97 |
| pa_core | xcore | 0.72 |
| pa_match_out | xlcb, xout, xlout | -2.59 |
| macro, operating gain | RFIN to RFOUT | 6.54 |
| macro, transducer gain | 50 ohm source to 50 ohm load | 6.42 |

Each element:

| Element | Cell | Block | Gain (dB) |
|---|---|---|---|
| xlin | line_q15 | pa_match_in | -0.03 |
| xin | pa_match_in | pa_match_in | -1.23 |
| xpre | pa_predriver | pa_predriver | 5.43 |
| xlpd | line_q15 | pa_driver | -0.22 |
| xdrv | pa_driver | pa_driver | 5.43 |
| xlis | line_q15 | pa_interstage | -0.20 |
| xis | pa_interstage | pa_interstage | -0.44 |
| xlbb | ind_q15 | pa_interstage | -0.32 |
| xcore | pa_core | pa_core | 0.72 |
| xlcb | ind_q15 | pa_match_out | -0.40 |
| xout | pa_match_out | pa_match_out | -2.17 |
| xlout | line_q15 | pa_match_out | -0.03 |

#### Large signal over the psat staircase

Fundamental power that crosses each block's input towards RFOUT, each stage's DC power and each network's loss, over the last window of 60 periods of each level.

| Pav (dBm) | into pa_match_in (dBm) | into pa_predriver (dBm) | into pa_driver (dBm) | into pa_interstage (dBm) | into pa_core (dBm) | into pa_match_out (dBm) | into the load (dBm) | gain pa_predriver (dB) | gain pa_driver (dB) | gain pa_core (dB) | DC pre-driver (mW) | DC driver (mW) | DC stage (mW) | DC bias (mW) | loss pa_match_in (dB) | loss pa_interstage (dB) | loss pa_match_out (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -20.0 | -20.14 | -21.39 | -16.03 | -10.91 | -11.89 | -11.25 | -13.88 | 5.36 | 5.12 | 0.63 | 6.90 | 7.05 | 12.88 | 3.13 | 1.25 | 0.97 | 2.63 |
| -10.0 | -10.15 | -11.39 | -6.23 | -1.40 | -2.38 | -1.63 | -4.26 | 5.17 | 4.83 | 0.74 | 7.02 | 7.59 | 15.33 | 3.22 | 1.24 | 0.98 | 2.63 |
| -6.0 | -6.19 | -7.42 | -2.65 | 1.81 | 0.84 | 1.65 | -0.97 | 4.77 | 4.47 | 0.82 | 7.27 | 8.43 | 18.04 | 3.36 | 1.23 | 0.98 | 2.63 |
| -4.0 | -4.22 | -5.46 | -1.08 | 3.18 | 2.20 | 3.03 | 0.41 | 4.38 | 4.26 | 0.83 | 7.54 | 9.04 | 19.77 | 3.46 | 1.24 | 0.98 | 2.63 |
| -2.0 | -2.27 | -3.53 | 0.32 | 4.38 | 3.40 | 4.25 | 1.63 | 3.84 | 4.06 | 0.85 | 7.96 | 9.73 | 21.79 | 3.61 | 1.26 | 0.98 | 2.63 |
| 0.0 | -0.32 | -1.61 | 1.59 | 5.47 | 4.49 | 5.36 | 2.73 | 3.21 | 3.88 | 0.86 | 8.55 | 10.49 | 24.01 | 3.79 | 1.29 | 0.98 | 2.62 |
| 2.0 | 1.63 | 0.29 | 2.82 | 6.49 | 5.52 | 6.38 | 3.76 | 2.53 | 3.67 | 0.86 | 9.31 | 11.32 | 26.43 | 4.01 | 1.34 | 0.97 | 2.62 |
| 4.0 | 3.58 | 2.19 | 4.02 | 7.36 | 6.39 | 7.25 | 4.63 | 1.83 | 3.35 | 0.86 | 10.27 | 12.03 | 28.75 | 4.27 | 1.38 | 0.97 | 2.62 |
| 6.0 | 5.52 | 4.08 | 5.10 | 8.01 | 7.03 | 7.85 | 5.23 | 1.01 | 2.91 | 0.82 | 11.24 | 12.48 | 30.58 | 4.52 | 1.44 | 0.98 | 2.62 |

Loss of each line and bus in dB, at the same windows:

| Pav (dBm) | xlin (pa_match_in) | xlpd (pa_driver) | xlis (pa_interstage) | xlbb (pa_interstage) | xlcb (pa_match_out) | xlout (pa_match_out) |
|---|---|---|---|---|---|---|
| -20.0 | 0.03 | 0.22 | 0.20 | 0.33 | 0.40 | 0.03 |
| -10.0 | 0.04 | 0.21 | 0.20 | 0.33 | 0.40 | 0.03 |
| -6.0 | 0.04 | 0.20 | 0.20 | 0.33 | 0.40 | 0.03 |
| -4.0 | 0.04 | 0.20 | 0.20 | 0.33 | 0.40 | 0.03 |
| -2.0 | 0.04 | 0.19 | 0.20 | 0.33 | 0.40 | 0.03 |
| 0.0 | 0.04 | 0.19 | 0.20 | 0.33 | 0.40 | 0.03 |
| 2.0 | 0.04 | 0.19 | 0.20 | 0.33 | 0.40 | 0.03 |
| 4.0 | 0.04 | 0.18 | 0.19 | 0.33 | 0.40 | 0.03 |
| 6.0 | 0.04 | 0.17 | 0.19 | 0.33 | 0.40 | 0.03 |

## Full tables after the switching stage

## Line-up of poppy_vband at tt

Made by `make lineup CORNER=tt` (scripts/lineup.tcl, tables by benches/lineup.tcl), ngspice-45 runs from 2026-12-22 22:05 UTC to 2026-12-22 22:23 UTC.
Corner tt: mos tt, hbt typ, res typ, cap typ, 27 C, VPA 0.76 V, VDRV 0.65 V, VBIAS 3.3 V.
Netlist: pa_core extracted (build/extracted/pa_core_active.spice), other blocks schematic (build/xschem), top level spice/poppy_vband.spice with a 0 V sense at every boundary (build/lineup/tt/poppy_vband_lineup.spice).
Sources when the runs started: commit cc0f5b0.
CPU: 7 s for the AC deck (build/lineup/tt/ac.sp), 933 s for the staircase (build/lineup/tt/staircase.sp).

### Small signal at 60 GHz

Power that each block delivers into the next over the power it takes from the one before, from an AC analysis of the enabled macro with pa_bias at its operating point (no drive): pre-driver 11.67 mA from VDRV, driver 11.74 mA from VDRV, stage 18.42 mA from VPA, bias 0.98 mA from VBIAS. A transient of 2 ns from that point moves no supply current by more than 0.000% (pre).

| Block | Elements | Gain (dB) |
|---|---|---|
| pa_match_in | xlin, xin | -1.39 |
| pa_predriver | xpre | 8.13 |
| pa_driver | xlpd, xdrv | 5.85 |
| pa_interstage | xlis, xis, xlbb | -2.32 |
| pa_core | xcore | 10.50 |
| pa_match_out | xlcb, xout, xlout | -1.65 |
| macro, operating gain | RFIN to RFOUT | 19.13 |
| macro, transducer gain | 50 ohm source to 50 ohm load | 19.12 |

Each element:

| Element | Cell | Block | Gain (dB) |
|---|---|---|---|
| xlin | line_q15 | pa_match_in | -0.03 |
| xin | pa_match_in | pa_match_in | -1.36 |
| xpre | pa_predriver | pa_predriver | 8.13 |
| xlpd | line_q15 | pa_driver | -0.21 |
| xdrv | pa_driver | pa_driver | 6.07 |
| xlis | line_q15 | pa_interstage | -0.35 |
| xis | pa_interstage | pa_interstage | -1.05 |
| xlbb | ind_q15 | pa_interstage | -0.92 |
| xcore | pa_core | pa_core | 10.50 |
| xlcb | ind_q15 | pa_match_out | -0.23 |
| xout | pa_match_out | pa_match_out | -1.39 |
| xlout | line_q15 | pa_match_out | -0.03 |

### Large signal over the psat staircase

Fundamental power that crosses each block's input towards RFOUT, each stage's DC power and each network's loss, over the last window of 60 periods of each level.

| Pav (dBm) | into pa_match_in (dBm) | into pa_predriver (dBm) | into pa_driver (dBm) | into pa_interstage (dBm) | into pa_core (dBm) | into pa_match_out (dBm) | into the load (dBm) | gain pa_predriver (dB) | gain pa_driver (dB) | gain pa_core (dB) | DC pre-driver (mW) | DC driver (mW) | DC stage (mW) | DC bias (mW) | loss pa_match_in (dB) | loss pa_interstage (dB) | loss pa_match_out (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -20.0 | -20.01 | -21.40 | -13.35 | -7.61 | -9.99 | 0.65 | -1.01 | 8.05 | 5.74 | 10.64 | 7.60 | 7.83 | 16.35 | 3.26 | 1.38 | 2.37 | 1.66 |
| -10.0 | -10.01 | -11.41 | -3.70 | 1.59 | -0.85 | 9.32 | 7.66 | 7.71 | 5.29 | 10.17 | 7.98 | 9.53 | 29.37 | 3.85 | 1.40 | 2.44 | 1.65 |
| -6.0 | -6.03 | -7.49 | -0.37 | 4.55 | 2.14 | 10.41 | 8.76 | 7.13 | 4.91 | 8.27 | 8.65 | 11.35 | 34.58 | 4.95 | 1.46 | 2.41 | 1.65 |
| -4.0 | -4.04 | -5.56 | 1.09 | 5.76 | 3.36 | 10.67 | 9.02 | 6.65 | 4.67 | 7.31 | 9.29 | 12.38 | 36.32 | 5.79 | 1.52 | 2.40 | 1.65 |
| -2.0 | -2.07 | -3.67 | 2.38 | 6.59 | 4.20 | 10.83 | 9.18 | 6.05 | 4.22 | 6.63 | 10.22 | 12.98 | 37.60 | 6.46 | 1.60 | 2.39 | 1.65 |
| 0.0 | -0.11 | -1.81 | 3.56 | 7.11 | 4.72 | 10.92 | 9.27 | 5.37 | 3.54 | 6.20 | 11.47 | 13.04 | 38.37 | 7.00 | 1.70 | 2.39 | 1.65 |
| 2.0 | 1.85 | 0.04 | 4.73 | 7.47 | 5.09 | 10.97 | 9.32 | 4.68 | 2.74 | 5.88 | 13.06 | 12.91 | 38.80 | 7.48 | 1.80 | 2.38 | 1.65 |
| 4.0 | 3.81 | 1.90 | 5.81 | 7.73 | 5.34 | 11.00 | 9.35 | 3.92 | 1.91 | 5.66 | 14.85 | 12.70 | 39.04 | 7.88 | 1.91 | 2.38 | 1.65 |
| 6.0 | 5.77 | 3.75 | 6.66 | 7.89 | 5.50 | 11.02 | 9.37 | 2.92 | 1.22 | 5.52 | 16.37 | 12.51 | 39.14 | 8.20 | 2.02 | 2.38 | 1.65 |

Loss of each line and bus in dB, at the same windows:

| Pav (dBm) | xlin (pa_match_in) | xlpd (pa_driver) | xlis (pa_interstage) | xlbb (pa_interstage) | xlcb (pa_match_out) | xlout (pa_match_out) |
|---|---|---|---|---|---|---|
| -20.0 | 0.03 | 0.22 | 0.35 | 0.95 | 0.23 | 0.03 |
| -10.0 | 0.03 | 0.21 | 0.35 | 0.98 | 0.23 | 0.03 |
| -6.0 | 0.03 | 0.20 | 0.34 | 0.97 | 0.23 | 0.03 |
| -4.0 | 0.03 | 0.20 | 0.34 | 0.96 | 0.23 | 0.03 |
| -2.0 | 0.03 | 0.20 | 0.34 | 0.96 | 0.23 | 0.03 |
| 0.0 | 0.03 | 0.18 | 0.34 | 0.96 | 0.23 | 0.03 |
| 2.0 | 0.02 | 0.17 | 0.34 | 0.95 | 0.23 | 0.03 |
| 4.0 | 0.02 | 0.16 | 0.34 | 0.95 | 0.23 | 0.03 |
| 6.0 | 0.02 | 0.15 | 0.34 | 0.95 | 0.23 | 0.03 |

## Line-up of poppy_vband at slow_hot

Made by `make lineup CORNER=slow_hot` (scripts/lineup.tcl, tables by benches/lineup.tcl), ngspice-45 runs from 2026-12-22 22:05 UTC to 2026-12-22 22:13 UTC.
Corner slow_hot: mos ss, hbt wcs, res wcs, cap wcs, 85 C, VPA 0.72 V, VDRV 0.62 V, VBIAS 3.0 V.
Netlist: pa_core extracted (build/extracted/pa_core_active.spice), other blocks schematic (build/xschem), top level spice/poppy_vband.spice with a 0 V sense at every boundary (build/lineup/slow_hot/poppy_vband_lineup.spice).
Sources when the runs started: commit cc0f5b0.
CPU: 6 s for the AC deck (build/lineup/slow_hot/ac.sp), 391 s for the staircase (build/lineup/slow_hot/staircase.sp).

### Small signal at 60 GHz

Power that each block delivers into the next over the power it takes from the one before, from an AC analysis of the enabled macro with pa_bias at its operating point (no drive): pre-driver 11.15 mA from VDRV, driver 11.30 mA from VDRV, stage 17.77 mA from VPA, bias 1.04 mA from VBIAS. A transient of 2 ns from that point moves no supply current by more than 0.000% (pre).

| Block | Elements | Gain (dB) |
|---|---|---|
| pa_match_in | xlin, xin | -1.32 |
| pa_predriver | xpre | 5.13 |
| pa_driver | xlpd, xdrv | 3.39 |
| pa_interstage | xlis, xis, xlbb | -1.84 |
| pa_core | xcore | 5.81 |
| pa_match_out | xlcb, xout, xlout | -1.72 |
| macro, operating gain | RFIN to RFOUT | 9.46 |
| macro, transducer gain | 50 ohm source to 50 ohm load | 9.29 |

Each element:

| Element | Cell | Block | Gain (dB) |
|---|---|---|---|
| xlin | line_q15 | pa_match_in | -0.03 |
| xin | pa_match_in | pa_match_in | -1.28 |
| xpre | pa_predriver | pa_predriver | 5.13 |
| xlpd | line_q15 | pa_driver | -0.23 |
| xdrv | pa_driver | pa_driver | 3.62 |
| xlis | line_q15 | pa_interstage | -0.23 |
| xis | pa_interstage | pa_interstage | -0.90 |
| xlbb | ind_q15 | pa_interstage | -0.71 |
| xcore | pa_core | pa_core | 5.81 |
| xlcb | ind_q15 | pa_match_out | -0.28 |
| xout | pa_match_out | pa_match_out | -1.41 |
| xlout | line_q15 | pa_match_out | -0.03 |

### Large signal over the psat staircase

Fundamental power that crosses each block's input towards RFOUT, each stage's DC power and each network's loss, over the last window of 60 periods of each level.

| Pav (dBm) | into pa_match_in (dBm) | into pa_predriver (dBm) | into pa_driver (dBm) | into pa_interstage (dBm) | into pa_core (dBm) | into pa_match_out (dBm) | into the load (dBm) | gain pa_predriver (dB) | gain pa_driver (dB) | gain pa_core (dB) | DC pre-driver (mW) | DC driver (mW) | DC stage (mW) | DC bias (mW) | loss pa_match_in (dB) | loss pa_interstage (dB) | loss pa_match_out (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -20.0 | -20.19 | -21.50 | -16.44 | -13.13 | -14.98 | -9.17 | -10.91 | 5.06 | 3.31 | 5.81 | 6.90 | 7.01 | 13.09 | 3.13 | 1.31 | 1.86 | 1.74 |
| -10.0 | -10.20 | -11.51 | -6.68 | -3.54 | -5.44 | 0.59 | -1.15 | 4.83 | 3.14 | 6.03 | 7.02 | 7.27 | 15.69 | 3.22 | 1.31 | 1.90 | 1.74 |
| -6.0 | -6.23 | -7.55 | -3.12 | -0.21 | -2.16 | 4.09 | 2.36 | 4.43 | 2.91 | 6.25 | 7.26 | 7.66 | 18.86 | 3.36 | 1.32 | 1.95 | 1.74 |
| -4.0 | -4.26 | -5.59 | -1.52 | 1.24 | -0.73 | 5.47 | 3.73 | 4.06 | 2.76 | 6.20 | 7.51 | 7.96 | 20.79 | 3.50 | 1.33 | 1.97 | 1.74 |
| -2.0 | -2.30 | -3.64 | -0.08 | 2.52 | 0.54 | 6.49 | 4.75 | 3.56 | 2.60 | 5.95 | 7.90 | 8.34 | 22.69 | 3.71 | 1.35 | 1.98 | 1.74 |
| 0.0 | -0.34 | -1.72 | 1.24 | 3.67 | 1.69 | 7.19 | 5.45 | 2.96 | 2.43 | 5.50 | 8.46 | 8.81 | 24.32 | 4.02 | 1.38 | 1.99 | 1.74 |
| 2.0 | 1.61 | 0.19 | 2.52 | 4.76 | 2.77 | 7.68 | 5.95 | 2.33 | 2.24 | 4.91 | 9.22 | 9.38 | 25.71 | 4.45 | 1.42 | 1.99 | 1.73 |
| 4.0 | 3.57 | 2.11 | 3.81 | 5.76 | 3.77 | 8.03 | 6.30 | 1.69 | 1.95 | 4.27 | 10.18 | 9.98 | 26.84 | 5.00 | 1.46 | 1.99 | 1.74 |
| 6.0 | 5.52 | 4.02 | 5.04 | 6.53 | 4.54 | 8.26 | 6.53 | 1.02 | 1.49 | 3.73 | 11.31 | 10.37 | 27.73 | 5.55 | 1.50 | 1.99 | 1.73 |

Loss of each line and bus in dB, at the same windows:

| Pav (dBm) | xlin (pa_match_in) | xlpd (pa_driver) | xlis (pa_interstage) | xlbb (pa_interstage) | xlcb (pa_match_out) | xlout (pa_match_out) |
|---|---|---|---|---|---|---|
| -20.0 | 0.04 | 0.23 | 0.23 | 0.71 | 0.29 | 0.03 |
| -10.0 | 0.04 | 0.23 | 0.23 | 0.74 | 0.29 | 0.03 |
| -6.0 | 0.04 | 0.23 | 0.23 | 0.76 | 0.29 | 0.03 |
| -4.0 | 0.04 | 0.23 | 0.23 | 0.77 | 0.29 | 0.03 |
| -2.0 | 0.04 | 0.22 | 0.23 | 0.78 | 0.29 | 0.03 |
| 0.0 | 0.04 | 0.22 | 0.23 | 0.78 | 0.29 | 0.03 |
| 2.0 | 0.04 | 0.22 | 0.23 | 0.78 | 0.29 | 0.03 |
| 4.0 | 0.04 | 0.21 | 0.24 | 0.78 | 0.29 | 0.03 |
| 6.0 | 0.04 | 0.20 | 0.24 | 0.79 | 0.29 | 0.03 |
