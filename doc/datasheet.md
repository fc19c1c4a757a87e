# poppy-vband datasheet

poppy-vband is a three-stage 60 GHz power amplifier macro in IHP SG13G2. A
class-A pre-driver gives the gain, and a common-emitter Class-F driver with a
2f0 trap at its collector and a 3f0 tank in series with its output drives the
bases of a cascode switching stage. The stage is a 2x2 array of npn13G2 unit
cells, each a switch and a cascode, drawn in Magic with a ring of dummies, and
feeds 50 ohms through a finite-DC-feed Class-E load network. Bias comes from
plain npn13G2 mirrors of a 100 uA bench reference, one for each stage, that
EN switches.

![Block diagram](block_diagram.png)

The diagram is drawn by `scripts/plot_block_diagram.tcl` (`make block-diagram`).

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| RFIN | input | up to +6 dBm available | 60 GHz drive from a 50 ohm source |
| RFOUT | output | 50 ohm load | amplified output |
| VPA | supply | 0.72 to 0.80 V | Class-E stage supply |
| VDRV | supply | 0.62 to 0.68 V | Class-F driver supply |
| VBIAS | supply | 3.0 to 3.6 V | bias followers and enable switches |
| IREF | input | 100 uA sunk | bench reference current |
| EN | input | VBIAS CMOS levels | high enables the amplifier |
| GND | ground | | emitters, substrate and decoupling |

## Operating conditions

| Condition | Range |
|---|---|
| Carrier frequency | 60 GHz |
| Stage supply VPA | 0.72 to 0.80 V |
| Driver supply VDRV | 0.62 to 0.68 V |
| Bias and enable supply VBIAS | 3.0 to 3.6 V |
| Reference current IREF | 100 uA, sunk by the macro |
| Temperature | -20 to 85 C |
| Source and load | 50 ohm |

The corners of the tables below are tt (27 C, VPA 0.76 V, VDRV 0.65 V,
VBIAS 3.3 V), slow_hot (ss MOS, wcs HBT and passives, 85 C, 0.72, 0.62,
3.0 V), slow_cold (the same at -20 C) and fast_cold (ff MOS, bcs HBT and
passives, -20 C, 0.80, 0.68, 3.6 V). Two project rows also run fast_cold's
devices and supplies at 85 C.

## Absolute maximum ratings

| Item | Rating | Run |
|---|---|---|
| Input power at RFIN | +6 dBm | `make absmax`, extracted core, steady drive: every HBT at or below 1.436 V at fast_cold and 1.270 V at fast, 85 C (VPA 0.80 V, VDRV 0.68 V, VBIAS 3.6 V); +8 dBm takes the driver to 1.497 V and +10 dBm to 1.542 V at fast_cold. At the fast_cold enable edge with +6 dBm present the driver reaches 1.5003 V (wakeup bench, whole run), which is open |
| VPA | 0.80 V | top of the specification's range. The psat bench at fast_cold (VPA 0.80 V, VDRV 0.68 V, VBIAS 3.6 V, -20 C) keeps every HBT at or below 1.452 V up to +6 dBm, and 1.276 V at 85 C (whole run of 5a149e4). No run goes above these supplies |
| VDRV | 0.68 V | as VPA, the driver reaching 1.452 V at fast_cold |
| VBIAS | 3.6 V | as VPA; over the drive sweep the bias HBTs stay at or below 0.85 V at fast_cold and 1.19 V at every corner |

## Performance

The figures below are from the whole `.ci/run` on a clean clone of 5a149e4
(`signoff run`), with pa_core extracted from its drawing and every other
block on its schematic.

| Figure | tt | Worst corner | Limit |
|---|---|---|---|
| Psat | 9.18 dBm | 5.23 dBm (slow_hot) | at least 8 dBm |
| Gain at Psat - 1 dB | 8.65 dB | 1.14 dB (slow_hot) | at least 8 dB |
| Peak PAE | 7.76 % | | at least 12 % at tt |
| DC power at Psat | 85.4 mW | | at most 85 mW at tt |
| Peak Vce, drive sweep | 1.22 V | 1.45 V (fast_cold) | at most 1.5 V |
| Peak Vce, enable edges | 1.33 V | 1.5003 V (fast_cold) | at most 1.5 V |
| Wake-up to 1 dB of final | 8.99 ns | 9.93 ns (slow_cold) | at most 10 ns |
| Disabled current at 85 C | 4.8 nA | 7.6 nA (fast_cold) | at most 2 uA |
| Worst unit current over 10 samples | 6.58 % | | at most 10 % |
| Cascode base kick, ring-down to 10 % | 1.20 ns | 1.40 ns (slow_hot) | at most 2 ns |
| Small-signal S21 at 60 GHz | 14.6 dB | 6.4 dB (slow_hot) | |
| Stage collector efficiency at Psat | 29.4 % | 19.9 % (slow_hot) | budget 40 % |
| Driver collector efficiency at Psat | 58.3 % | 45.3 % (fast_cold) | budget 50 % |
| Output network loss | 2.17 dB | 2.62 dB (slow_hot) | budget 1.5 dB |
| Driver collector h3 at Psat | -15.6 dB | | |
| Psat of the model against the whole run | 0.004 dB | 0.19 dB (slow_hot) | at most 0.5 dB |

Every row of the specification and the project at every corner, from the
same run (`make results`, `scripts/results_table.tcl` on its
`spec/values.csv`). signoff labels the macro's rows schematic because its
blocks other than pa_core are schematic netlists; pa_core is extracted in
every one of them, and the core_vce_peak row simulates the core alone from
its layout. The model row is the real-number model's Psat against the
whole-macro run at +6 dBm. Rows marked pending are not met and stand in
signoff/pending; stretch rows gate nothing.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | fast_cold temp=85 | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| psat_typical | >= 8 dBm | 9.1801 | - | - | - | - | schematic | met |
| psat | >= 8 dBm | 9.1801 | 5.2342 | 7.3751 | 11.203 | - | schematic | pending |
| settle | <= 0.1 dB | 0.0447 | 0.0474 | 0.053 | 0.0249 | - | schematic | met |
| pae_peak | >= 12 % | 7.7649 | - | - | - | - | schematic | pending |
| gain | >= 8 dB | 8.6469 | 1.1403 | 6.2979 | 12.281 | - | schematic | pending |
| pdc | <= 85 mW | 85.41 | - | - | - | - | schematic | pending |
| vce_peak | <= 1.5 V | 1.2247 | 1.0648 | 1.1858 | 1.4523 | - | schematic | met |
| vce_peak_wakeup | <= 1.5 V | 1.3329 | 1.2786 | 1.491 | 1.5003 | - | schematic | pending |
| wakeup | <= 10 ns | 8.9928 | 7.8775 | 9.9272 | 8.4079 | - | schematic | met |
| off_current | <= 2 uA, at 85 C | 0.0048237 | 0.004043 | 0.004043 | - | 0.0075964 | schematic | met |
| stability | >= 1 | 1.0165 | 1.0184 | 1.0185 | 1.0146 | - | schematic | met |
| share | <= 10 % | 6.5759 | - | - | - | - | schematic | met |
| model | <= 0.5 dB | 0.004 | 0.1915 | 0.05 | 0.0242 | - | schematic | met |
| psat_stretch | >= 10 dBm | 9.1801 | 5.2342 | 7.3751 | 11.203 | - | schematic | stretch, printed only |
| pae_sat_stretch | >= 10 % | 5.0328 | -1.0939 | 1.9965 | 7.2849 | - | schematic | stretch, printed only |
| vce_peak_fast_hot | <= 1.5 V | - | - | - | - | 1.2761 | schematic | met |
| vce_peak_wakeup_fast_hot | <= 1.5 V | - | - | - | - | 1.2979 | schematic | met |
| spur | <= -30 dBc | -50.243 | -48.703 | -48.462 | -55.13 | - | schematic | met |
| kick_decay | <= 2 ns | 1.1957 | 1.3967 | 1.3643 | 0.96288 | - | schematic | met |

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | fast_cold temp=85 | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| core_vce_peak | <= 1.5 V | 0.77758 | 0.86078 | 0.73504 | 0.69169 | - | layout | met |

![AM-AM at tt](psat_tt.png)

The plot is written by `scripts/plot_psat.tcl` from the AM-AM table of the
psat run at tt of the same whole run (pa_core extracted); `make psat` remakes
it from `signoff sim signoff/poppy_vband.toml psat --corner tt`.

## Idle currents

Emitter current of each stage in the same run: the psat bench at its lowest
drive level (-20 dBm), and the stability bench with no drive over the
nanosecond before its kick. Every stage stays within 13 % of its tt value.

| Stage | Bench | tt | slow_hot | slow_cold | fast_cold | fast_cold, 85 C |
|---|---|---|---|---|---|---|
| Pre-driver (mA) | psat | 11.76 | 11.21 | 11.09 | 12.22 | 12.15 |
| Driver (mA) | psat | 12.28 | 11.45 | 11.43 | 13.48 | 12.69 |
| Switch (mA) | psat | 19.85 | 18.04 | 18.40 | 22.36 | 19.95 |
| Pre-driver (mA) | stability | 11.69 | 11.19 | 11.04 | 12.08 | - |
| Driver (mA) | stability | 11.77 | 11.34 | 11.14 | 12.12 | - |
| Switch (mA) | stability | 18.20 | 17.65 | 17.35 | 18.49 | - |

## Typical curves

The AM-AM and wake-up curves come from the whole `signoff run` on a clean
clone of commit 5a149e4, which gave the figures of the performance table,
with pa_core extracted and every other block on its schematic. The
S-parameter and unit curves come from two block decks on the same circuit at
tt with the extracted core. `make curves` redraws all four and reruns both decks. It
reads the last whole run under `build/signoff/poppy_vband/spec` unless SPEC
names another run's folder, and RUN gives the run's name for the titles.

![AM-AM at four corners](amam_corners.png)

Pout, gain and PAE against available input power, from the AM-AM tables of
the psat bench at each corner (points) and from the real-number model fitted
by the model bench of the same run (lines, `make model-amam`), drawn by
`scripts/plot_amam.tcl`. At +6 dBm the output
is 9.18 dBm at tt, 5.23 dBm at slow_hot, 7.38 dBm at slow_cold and 11.20 dBm
at fast_cold. PAE peaks between -2 and 0 dBm of drive at every corner, at
7.76 % at tt. The Model section gives the model's agreement.

![S21 and S11 at tt](sparam_tt.png)

Small-signal S21 and S11 of the enabled macro from 40 to 80 GHz in 1 GHz
steps (`make block-sparam_tt`, `benches/blocks/sparam_tt.sp`, tt, pa_core
extracted). S21 peaks at 14.6 dB at 60 GHz and stays within 3 dB of its peak
from 57 to 64 GHz, and S11 is -30.3 dB at 60 GHz, the same figures as the
stability bench of the whole run.

![Wake-up at tt](wakeup_tt.png)

Fundamental output power of every carrier period after EN rises, at -10 and
+6 dBm of drive, from the tables of the wakeup bench at tt in the whole run
(`scripts/plot_wakeup.tcl`). The dashed lines are the 1 dB band around the
final power over the 60 periods before EN falls, and the dots are the bench's
own t_on figures (8.99 and 6.64 ns). While disabled the output is 61 dB
below the drive, and it stays there for about 3.3 ns after EN rises.

![Unit waveforms at tt](unit_waves_tt.png)

Node voltages and switch collector current of unit 1 over the last three
carrier periods of a 6 ns run at Psat drive (`make block-unit_waves_tt`,
`benches/blocks/unit_waves_tt.sp`, tt, pa_core extracted). The deck is the
core bench's circuit, with the driver as a 7 ohm source at 10.5 dBm
available, and gives 9.14 dBm over these periods. The top node peaks at
1.29 V and the switch collector at 0.60 V, and the cascode base follows the
top node between 1.00 and 1.30 V through the MIM ratio. Note that the
emitter node swings by 0.32 V either side of ground on the 7 pH return, so
the device voltages are differences to vee.
The six switches of the unit carry 35.7 mA at peak and 15.2 mA on average.

## Layout

![pa_core layout](pa_core_layout.png)

pa_core is 196.4 um by 109.5 um. Its 2x2 unit array is a common centroid
inside a ring of 41 dummies. The cascode base resistors and the four base
MIMs stand to the right of the array, and C_top and the MIM shunt above its
right half. `make layout-png` draws the picture from
the GDS that `make layout` builds; doc/notes_layout.md has the floorplan.

## Changes from the original design

The design follows "A 65nm CMOS 60 GHz Class F-E Power Amplifier for WPAN
applications" (Deltimple, Dréan, Kerhervé, Martineau, Belot), Sections II to
IV, which used 65 nm CMOS at 1.5 V. We changed it as follows.

- **Bipolar switches.** The switches and the driver are npn13G2 HBTs. Their
  base is a large capacitance that the driver resonates, and their
  exponential input squares the switch current.
- **Lower supplies.** An ideal Class-E peak is 3.56 times its supply and a
  Class-F peak about twice, and npn13G2 breaks down near 1.6 V. The stage runs
  from 0.72 to 0.80 V and the driver from 0.62 to 0.68 V so that every device
  stays at or below 1.5 V.
- **Cascode kept.** The stack splits the stage's peak between two devices,
  the cascode base swinging with the top node by a MIM ratio.
- **Sized from simulation.** The textbook Class-E table assumes an ideal
  switch and a lossless choke. The devices put about 0.5 pF on the top node,
  so the load is a finite-DC-feed network tuned in transient runs, and the
  stage runs as a saturated tuned stage with a sub-optimum Class-E load.
- **VBIAS.** The 3.3 V I/O rail feeds the bias followers and EN switches only,
  because a cascode base fed through a resistor can never average above its
  source.
- **Pre-driver.** A class-A npn13G2 stage ahead of the driver gives the chain
  its small-signal gain, so that the driver can be driven hard enough for its
  harmonic terminations to act.
- **Mirrors.** Each stage's bias is a copy of the reference at its RF
  device's current density, so its idle current follows process and
  temperature with the device.

## Class-F terminations

The driver's harmonic terminations were removed one at a time and the psat
bench rerun at tt (`make classf`, pa_core extracted, every other block on its
schematic). Removing the 2f0 trap drops the series LC from the driver's
collector to ground; shorting 3f0 adds a series 3 pH coil and 7 um rfcmim
from the collector to ground.

| Driver terminations | Psat | Gain at Psat - 1 dB | Peak PAE | Driver collector efficiency at Psat | h3 at the driver collector | Driver peak Vce |
|---|---|---|---|---|---|---|
| as designed | 9.18 dBm | 8.64 dB | 7.75 % | 58.3 % | -15.6 dB | 1.225 V |
| without the 2f0 trap | 8.20 dBm | 6.79 dB | 5.66 % | 34.0 % | -8.0 dB | 1.516 V |
| 3f0 shorted at the collector | 9.24 dBm | 7.54 dB | 7.38 % | 53.3 % | -30.1 dB | 1.221 V |

The 2f0 trap is worth 1 dB of Psat, 2.1 points of PAE and 24 points of
driver efficiency, and without it the driver's collector passes the 1.5 V
limit. Opening 3f0 adds 5 points of driver efficiency and 0.4 points of PAE
over a short, so the collector wave is flattened as the Class-F driver
intends, although the stage, not the driver, sets most of the macro's
efficiency.

## Crossings

Corners that the locked set leaves out, each run once outside CI
(`make crossings`, pa_core extracted). The drive run holds +6 dBm for 8 ns
and takes the peaks over its last 4 ns; the idle currents, S21, mu and the
cascode base kick come from the stability bench and the disabled current from
the off bench at the same crossing.

| Crossing | Process | Temperature | VPA, VDRV, VBIAS |
|---|---|---|---|
| slow_cold_vbias3 | mos ss, hbt, cap, res wcs | -20 C | 0.72, 0.62, 3.0 V |
| fast_hot_low | mos ff, hbt, cap, res bcs | 85 C | 0.72, 0.62, 3.0 V |
| ff_passives_cold | mos ff, hbt bcs, cap, res wcs | -20 C | 0.80, 0.68, 3.6 V |
| ff_passives_hot | mos ff, hbt bcs, cap, res wcs | 85 C | 0.80, 0.68, 3.6 V |
| ss_passives_cold | mos ss, hbt wcs, cap, res bcs | -20 C | 0.80, 0.68, 3.6 V |
| ss_passives_hot | mos ss, hbt wcs, cap, res bcs | 85 C | 0.80, 0.68, 3.6 V |

| Crossing | Pout at +6 dBm | Peak Vce (group) | Top node peak | S21 at 60 GHz | mu_min | Kick decay | Idle pre / drv / sw | Disabled current |
|---|---|---|---|---|---|---|---|---|
| slow_cold_vbias3 | 7.35 dBm | 1.184 V (bias) | 1.24 V | 12.2 dB | 1.0185 | 1.36 ns | 11.04 / 11.14 / 17.35 mA | 3.7 nA |
| fast_hot_low | 8.84 dBm | 1.164 V (driver) | 1.16 V | 12.2 dB | 1.0144 | 2.22 ns | 11.51 / 11.57 / 17.73 mA | 6.1 nA |
| ff_passives_cold | 10.62 dBm | 1.488 V (driver) | 1.61 V | 20.9 dB | 1.0183 | 1.32 ns | 12.18 / 12.23 / 18.90 mA | 4.5 nA |
| ff_passives_hot | 9.71 dBm | 1.352 V (driver) | 1.50 V | 15.9 dB | 1.0182 | 1.38 ns | 12.22 / 12.30 / 19.07 mA | 7.6 nA |
| ss_passives_cold | 8.67 dBm | 1.168 V (driver) | 1.23 V | 11.8 dB | 1.0147 | 0.99 ns | 11.72 / 11.78 / 18.09 mA | 4.3 nA |
| ss_passives_hot | 5.90 dBm | 1.081 V (driver) | 1.08 V | 6.0 dB | 1.0145 | 1.03 ns | 11.67 / 11.78 / 18.04 mA | 4.7 nA |

Every stage idles within 9% of its tt current (11.69, 11.77 and 18.85 mA in
the stability bench at tt), and every HBT stays below 1.5 V. Two crossings
miss a row. At fast_hot_low the kicked cascode base takes 2.22 ns to ring down
against the 2 ns of the project's kick_decay row, and at ss_passives_hot the
output at +6 dBm is 5.90 dBm, below the 8 dBm of psat, which the slow corners
already miss. Both stand in `signoff/pending`.

## Current sharing

The share row takes the worst of the four switch units' mean collector
currents against their average over 10 fixed-seed mismatch samples at tt.
The bench drives the drawn core as the core bench does (the driver at Psat
as a 7 ohm source through pa_interstage, pa_bias's tt levels, the drawn
buses, pa_match_out into 50 ohms), because the front stages and pa_bias move
every unit alike. `make share-100` runs the same bench for 100 samples.

| Run | Samples | Median | 90th percentile | Worst |
|---|---|---|---|---|
| whole run (CI) | 10 | 3.39 % | not computed | 6.58 % |
| `make share-100` | 99 of 100 | 4.12 % | 6.89 % | 9.03 % |

The 90th percentile stays under the 8% at which the plan would add
instances, so each switch keeps six instances a unit. Sample 11 of the
100 stopped at the last time point with "timestep too small" in a cascode
instance and gave no figure; it stays listed in `signoff/pending`.

## Model

rtl/poppy_vband_model.sv is a real-number SystemVerilog model of the macro
for the chip's own simulations. It takes the available input power in dBm, EN
and the three supplies, and gives the output power, the current of each
supply and a ready flag. Icarus runs it, and `verilator --lint-only -Wall`
accepts it. The AM-AM law has four parameters:

    x  = 10^(Pin/10)                      available input power, mW
    S  = 10^(sat_dbm/10) (VPA/vpa_v)^2    saturation power, mW
    y0 = x 10^(gain_db/10),  r = y0/S
    y  = y0 10^((expansion_db/10) r/(1 + r))
    P  = y / (1 + (y/S)^knee)^(1/knee)    output power, mW

Each supply current is I_idle + I_rise (P/S)^power, and the VPA current
scales with VPA. After EN rises the output amplitude follows
1 - exp(-t/tau), with tau set so that the output is 1 dB low at wake_ns,
when ready rises. While EN is low the outputs are the disabled currents and
a -120 dBm floor, since the disabled feed-through is not modelled. The model
holds ready low while VDRV or VBIAS is more than 10 % from its fitted value.

The model bench (`model` in signoff/poppy_vband.toml, `benches/model.tcl`)
makes the parameters at each corner from three runs:

- a bias run of pa_bias loaded by the undriven RF blocks, for the bias
  levels, the idle and disabled currents and the wake-up time, 25 ns with no
  carrier;
- a chain run of the RF blocks with the bench's own lines and buses and the
  bias outputs as stand-ins at their idle levels, at -20, -8, -2, +2 and
  +8 dBm, 8 ns;
- a whole run of the macro from spice/poppy_vband.spice at +6 dBm, a level
  the fit does not use, 3 ns.

tcl/pamodel fits the law to the chain run's five levels by least squares
and each current law by a search of its power, the model runs in Icarus at
the fitted levels and at +6 dBm, and the bench prints the model's and the
transistors' Psat. The fitted expansion is negative at every corner: the
macro's gain droops from small signal and shows no expansion, because the
pre-driver and driver are class-A stages that compress first.

| Parameter | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| gain_db | 14.54 | 6.23 | 12.01 | 18.92 |
| expansion_db | -3.57 | -3.83 | -5.74 | -5.60 |
| sat_dbm | 9.36 | 6.33 | 7.54 | 11.26 |
| knee | 1.65 | 1.46 | 2.93 | 1.93 |
| ipa_idle_ma, ipa_rise_ma, ipa_power | 18.2, 45.0, 0.88 | 17.6, 30.9, 0.84 | 17.4, 39.5, 0.89 | 18.6, 69.1, 0.91 |
| idrv_idle_ma, idrv_rise_ma, idrv_power | 23.5, 30.3, 1.32 | 22.5, 21.4, 1.05 | 22.2, 27.4, 1.28 | 24.3, 56.5, 2.17 |
| ibias_idle_ma, ibias_rise_ma, ibias_power | 0.98, 0.71, 1.81 | 1.04, 0.66, 1.37 | 0.92, 0.80, 1.31 | 0.99, 0.59, 1.63 |
| disabled VPA, VDRV, VBIAS current (nA) | 0.03, 0.67, 3.3 | 0.15, 0.75, 3.1 | 0.03, 0.64, 3.0 | 0.03, 0.70, 3.8 |
| wake_ns | 10.22 | 11.05 | 12.64 | 9.39 |

The parameters are from the model bench of the whole `signoff run` of
5a149e4 on a clean clone (pa_core extracted, every other block on its
schematic), and `signoff sim signoff/poppy_vband.toml model --corner CORNER`
gives the same files. The disabled currents are at each corner's own
temperature. The agreement below is from the same run.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| Psat of the model at +6 dBm | 9.233 dBm | 5.366 dBm | 7.500 dBm | 11.200 dBm | |
| Psat of the whole run at +6 dBm | 9.229 dBm | 5.174 dBm | 7.450 dBm | 11.224 dBm | |
| psat_error_db | 0.004 | 0.192 | 0.050 | 0.024 | at most 0.5 |
| Whole run, change between its two windows | 0.11 dB | 0.19 dB | 0.08 dB | 0.03 dB | |
| Worst fit error at the fitted levels | 0.046 dB | 0.033 dB | 0.078 dB | 0.061 dB | |
| DC power at +6 dBm, model and whole run | 86.9, 86.4 mW | 60.1, 58.8 mW | 76.4, 75.4 mW | 129.1, 128.0 mW | |

The 3 ns whole run starts from the operating point with the drive on, so at
slow_hot its output still rises 0.19 dB between its two windows of 45
periods. The chain run's levels are 1.5 ns long, so they run a little cooler
than the psat bench's 3 ns levels. Against the psat bench of the same run
(`make model-agreement` after `make model-amam`, both pointed at that run),
the model reads high by at most 0.25 dB at tt, 0.38 dB at slow_hot, 0.29 dB
at slow_cold and 0.18 dB at fast_cold over the nine levels, and its Psat
differs from the psat bench's by -0.003 to +0.13 dB. The wake-up time of the bias run is the
last time that the chain's small-signal gain, estimated from the three
stages' idle currents, lies outside 1 dB of its final value. It is 1.2 to
3.2 ns longer than the wakeup bench's, so the model's ready flag is late,
on the safe side.

The bus-swap fault (tests/faults/bus_sections_swapped.patch) exchanges the
core's collector bus and emitter return in the top level. The bench's own
bus copies do not see it, so the model keeps its Psat while the whole run
loses 1.0 to 1.6 dB. In the fault check of the same whole run the patched
copy gave psat_error_db of 1.58 dB at tt, 1.57 dB at slow_hot, 0.99 dB at
slow_cold and 1.51 dB at fast_cold, and the model row failed.

### Records through the model

`make model-amam` runs the model at every corner from -20 to +8 dBm in
0.25 dB steps and writes build/model/amam_CORNER.txt. `make model-bursts`
runs 200 EN bursts of 100 ns on and 900 ns off with +6 dBm present. Both read
the parameter files of the model bench; the figures below used those of the
whole run above.

| Record | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Psat (+6 dBm) | 9.23 dBm | 5.37 dBm | 7.50 dBm | 11.20 dBm |
| Gain at Psat - 1 dB | 9.17 dB | 1.58 dB | 6.87 dB | 12.33 dB |
| Peak PAE | 7.81 % | 2.18 % | 5.36 % | 9.54 % |
| Burst average VPA, VDRV, VBIAS current | 5.92, 5.02, 0.158 mA | 4.11, 3.75, 0.145 mA | 5.33, 4.64, 0.161 mA | 8.32, 7.60, 0.150 mA |
| Output while ready | 9.19 dBm | 5.31 dBm | 7.44 dBm | 11.16 dBm |
| Share of time ready | 8.98 % | 8.90 % | 8.74 % | 9.06 % |

The model's gain at Psat - 1 dB reads higher than the psat bench's (9.17
against 8.65 dB at tt), because its curve is smooth where the bench
interpolates between levels 1 to 2 dB apart, and because it reads up to
0.25 dB high near the compression point.

## Simulation

Every figure comes from an ngspice transient run to steady state, because
ngspice has no harmonic balance. The psat bench holds the lowest level for
3 ns, the next two for 6 and 4 ns and every other level for 3 ns, and measures
the last two windows of 60 carrier periods, and its settle_db figure shows the
change between them. Harmonics are DFTs over whole
periods of a grid of 64 samples a period.
