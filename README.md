# poppy-vband

poppy-vband is a 60 GHz transmit power amplifier macro in IHP SG13G2 for a
duty-cycled short-range V-band radio. A class-A pre-driver and a Class-F
driver drive a cascode Class-E stage built from npn13G2 unit cells into
50 ohms, from a stage supply of 0.72 to 0.80 V and a driver supply of 0.62 to
0.68 V. Plain npn13G2 mirrors of a bench reference bias every stage, switched
by EN. The Class-F-into-Class-E drive follows "A 65nm CMOS 60 GHz Class F-E
Power Amplifier for WPAN applications" (Deltimple et al.), Sections II to IV,
carried to SiGe HBTs with lower supplies so that every device stays below
1.5 V.

```
 VBIAS  IREF  EN         VDRV            VDRV                          VPA
   |     |    |            |               |                             |
 +-+-----+----+--+   +-----+------+  +-----+-----+              +--------+-----+
 |   pa_bias     |   | pa_predriver|  | pa_driver |              | pa_match_out |
 | mirrors,      |-->| class A     |  | Class-F   |              | finite feed, |
 | followers,    |-->|             |  | 2f0 trap, |              | series L0C0, |
 | EN switches   |-->|             |  | series    |              | L-section    |
 +---------------+   +------+------+  | 3f0 tank  |              +--------+-----+
 RFIN -> pa_match_in -------+-------->|           |-> pa_interstage -> pa_core -> RFOUT
                                      +-----------+    step-down,      cascode Class-E,
                                                       DC block,       2x2 unit array,
                                                       base feed       drawn in Magic
```

## Results

Every figure below is from one whole `.ci/run` on a clean clone, which ran
`signoff run` on `signoff/pa_core.toml` and `signoff/poppy_vband.toml`. In the
macro's runs pa_core is its drawn core, extracted by Magic without its shorted
dummies (`make extracted`), and every other block is its schematic netlist;
signoff labels these rows schematic for that reason. The tables are made from
each run's `spec/values.csv` by `make results` (`scripts/results_table.tcl`).
The share column at tt is the worst of 10 mismatch samples.

signoff is the project's sign-off, and only its last line SIGNOFF PASS means
signed off. pa_core ends SIGNOFF PASS (DRC clean, LVS matched, its row met and
fault C caught). The macro is not signed off: the rows marked pending stand in
`signoff/pending` with their reasons. The run read here ended SIGNOFF FAIL on
kick_decay alone, which was then added to `signoff/pending`. A second whole
`.ci/run` on a clean clone of that commit ended SIGNOFF OPEN for the macro and
exited 0, in 8774 s of user CPU time (146 CPU-minutes) and 27 minutes of wall
time on 8 cores with nothing else running. pdc and kick_decay were met by the first,
two-stage circuit and are missed now; they are pending with the analysis in
`doc/failures.rst`.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | fast_cold temp=85 | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| psat_typical | >= 8 dBm | 8.7216 | - | - | - | - | schematic | met |
| psat | >= 8 dBm | 8.7216 | 5.9155 | 7.6945 | 10.026 | - | schematic | pending |
| settle | <= 0.1 dB | 0.0463 | 0.0529 | 0.0953 | 0.0365 | - | schematic | met |
| pae_peak | >= 12 % | 7.8142 | - | - | - | - | schematic | pending |
| gain | >= 8 dB | 11.831 | 2.2823 | 8.4203 | 16.766 | - | schematic | pending |
| pdc | <= 85 mW | 86.327 | - | - | - | - | schematic | pending |
| vce_peak | <= 1.5 V | 1.2759 | 1.1063 | 1.2142 | 1.4956 | - | schematic | met |
| vce_peak_wakeup | <= 1.5 V | 1.3327 | 1.2858 | 1.5328 | 1.4907 | - | schematic | pending |
| wakeup | <= 10 ns | 8.6761 | 7.9609 | 9.9105 | 7.9245 | - | schematic | met |
| off_current | <= 2 uA, at 85 C | 0.0048235 | 0.004043 | 0.004043 | - | 0.0075931 | schematic | met |
| stability | >= 1 | 1.0003 | 1.0004 | 1.0004 | 1.0003 | - | schematic | met |
| share | <= 10 % | 5.5858 | - | - | - | - | schematic | met |
| model | <= 0.5 dB | - | - | - | - | - | - | pending |
| psat_stretch | >= 10 dBm | 8.7216 | 5.9155 | 7.6945 | 10.026 | - | schematic | stretch, printed only |
| pae_sat_stretch | >= 10 % | 4.0185 | -0.1207 | 2.4524 | 5.2689 | - | schematic | stretch, printed only |
| vce_peak_fast_hot | <= 1.5 V | - | - | - | - | 1.3404 | schematic | met |
| vce_peak_wakeup_fast_hot | <= 1.5 V | - | - | - | - | 1.3399 | schematic | met |
| spur | <= -30 dBc | -50.421 | -47.498 | -46.866 | -48.589 | - | schematic | met |
| kick_decay | <= 2 ns | 3.7383 | 2.3088 | 2.6278 | 4.0616 | - | schematic | pending |

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | fast_cold temp=85 | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| core_vce_peak | <= 1.5 V | 0.95465 | 0.87179 | 0.78417 | 1.0814 | - | layout | met |

The top level still carries the bus estimates made before the core was drawn
(SWB 6 pH, TOP 6 pH, emitter return 3 pH). The drawn buses give 10 pH, 12 pH
and 7 pH, which cost about 2.5 dB at tt with the present output network
(`doc/notes_layout.md`, `doc/notes_predriver.md`), and this stands in
`signoff/pending`.

### Idle currents

Emitter current of each stage at the lowest drive level (-20 dBm) of the psat
bench, from the same run (`psat.idle_*_ma`). The mirrors hold each stage
within 25% of its tt value except the switch at fast_cold, which is 32% high.

| Stage | tt | slow_hot | slow_cold | fast_cold | fast_cold, 85 C |
|---|---|---|---|---|---|
| Pre-driver (mA) | 11.74 | 11.21 | 11.08 | 12.22 | 12.16 |
| Driver (mA) | 12.12 | 11.42 | 11.33 | 13.32 | 12.67 |
| Switch (mA) | 21.61 | 18.69 | 19.53 | 28.61 | 22.21 |

### Small signal

From the stability bench of the same run: S21 at 60 GHz is 15.4 dB at tt
(6.5 dB at slow_hot, 12.5 dB at slow_cold, 22.1 dB at fast_cold), its peak
over 40 to 80 GHz lies at 58 GHz at tt and 56 to 60 GHz elsewhere, and S11 at
60 GHz is -24.9 dB at tt and at most -14.0 dB at every corner. mu's minimum,
1.0003 to 1.0004, sits at 1 GHz at every corner, where both ports are nearly
shorted.

### Simulation time

The whole `.ci/run` took 9715 s of user CPU time (162 CPU-minutes) and 32
minutes of wall time on 8 cores, measured with `/usr/bin/time`, while other
simulations shared the machine; that is over the 150 CPU-minute budget and
stands in `signoff/pending`. ngspice's analysis time from the run logs
(`rusage`), summed over each bench's runs:

| Bench | Circuit time a run | Runs | Analysis time |
|---|---|---|---|
| psat | 40 ns | 5 | 4664 s |
| wakeup | 2 x 15 ns | 5 | 3018 s |
| share | 12 ns | 10 | 2883 s |
| stability | S-parameters and 8 ns | 4 | not printed by the deck |
| off | 200 ns at 10 ps, no carrier | 4, and 4 more for fault A | not printed by the deck |

The psat bench ran at about 23 s of analysis per ns of circuit time in this
run. Without other runs beside it, 4 ns of the same deck at tt took 46 s with
ideal stand-ins for pa_bias and 133 s with the first mirrors of 62 MOS; the
mirrors now have 24 MOS (`doc/notes_bias.md`).

## Commands

The main job runs the psat bench at the typical corner, prints the AM-AM
table and writes its plot to `doc/psat_tt.png`:

    make psat

The tests (rfmeas and the netlist tools on synthetic inputs with known
answers):

    make test

CI (`.ci/run`) installs what it needs, builds the netlists and the drawn core
from source (`make netlists extracted`), runs `make test` and then
`signoff run` whole on `signoff/poppy_vband.toml` and `signoff/pa_core.toml`.

Records too long for CI are make targets whose output is copied into `doc/`:
`make stage-sweep` (k, cascode reference and load of the stage),
`make classf` (the Class-F terminations), `make absmax` (peak Vce at the
absolute maximum input power), `make crossings` (corners that the locked set
leaves out) and `make share-100` (100 mismatch samples).

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | leaf cells, netlisted by the Makefile |
| Magic, netgen, KLayout (Python module under `$PYTHON_EXE`) | the drawn core, its DRC, LVS and extraction |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, symbols, PCells and rule decks |
| tclsh 8.6 and tcllib | rfmeas, the post scripts and the build tools |
| gnuplot | the datasheet plot |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells pa_bias, pa_match_in, pa_predriver, pa_driver, pa_interstage, pa_core, pa_match_out, and the ind_q15 symbol |
| `layout/` | `pa_core.tcl` (Magic) and `devices.py` (the kit's PCells for its devices) |
| `spice/ind_q15.spice` | coil and line model with Q = 15 at 60 GHz |
| `spice/poppy_vband.spice` | top level with its lines, buses and emitter returns |
| `benches/` | psat, wakeup, off, stability, share, core and absmax decks, their post scripts, and block benches in `benches/blocks/` |
| `tcl/rfmeas/` | waveform measurement package |
| `scripts/` | the stage sweep, corner runs, share statistics, the dummy filter for the extracted core, the results table and the plots |
| `signoff/` | both configurations, the locked limits and the open items |
| `doc/` | datasheet notes, design review, failures and block notes |
