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
 | mirrors,      |-->| class A     |  | Class-F   |              | feed coil,   |
 | followers,    |-->|             |  | 2f0 trap, |              | series MIMs, |
 | EN switches   |-->|             |  | series    |              | shunt coil   |
 +---------------+   +------+------+  | 3f0 tank  |              +--------+-----+
 RFIN -> pa_match_in -------+-------->|           |-> pa_interstage -> pa_core -> RFOUT
                                      +-----------+    step-down,      cascode Class-E,
                                                       DC block,       2x2 unit array,
                                                       base feed       drawn in Magic
                                                                       over a ground plane
```

## Results

Every figure below is from one whole `.ci/run` on a clean clone of 5a149e4,
which ran `signoff run` on
`signoff/pa_core.toml` and `signoff/poppy_vband.toml`. In the macro's runs
pa_core is its drawn core, extracted by Magic without its shorted dummies
(`make extracted`), the top level carries the buses estimated from the
drawing (SWB 10 pH, TOP 12 pH, emitter return 7 pH), and every other block is
its schematic netlist; signoff labels these rows schematic for that reason.
The tables are made from each run's `spec/values.csv` by `make results`
(`scripts/results_table.tcl`). The share column at tt is the worst of 10
mismatch samples.

signoff is the project's sign-off, and only its last line SIGNOFF PASS means
signed off. pa_core ends SIGNOFF PASS (DRC clean, LVS matched, its row met and
fault C caught). The macro ends SIGNOFF OPEN and the run exits 0: every row
that fails stands in `signoff/pending` with its reason, and no row outside
that list fails. The rows marked pending below are not met. psat, gain,
pae_peak, pdc and vce_peak_wakeup have their attempts in `doc/failures.rst`.
The model row compares the real-number model, fitted at each corner by the
model bench, with a whole-macro run at +6 dBm; both faults of the macro
(fault A on the off bench, fault B on the model row) were caught.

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

### Idle currents

Emitter current of each stage, from the same run (also in the datasheet). The psat figures are taken
at the lowest drive level (-20 dBm, `psat.idle_*_ma`), and the stability
figures with no drive over the nanosecond before the kick
(`stability.idle_*_ma`). Every stage stays within 13% of its tt value.

| Stage | Bench | tt | slow_hot | slow_cold | fast_cold | fast_cold, 85 C |
|---|---|---|---|---|---|---|
| Pre-driver (mA) | psat | 11.76 | 11.21 | 11.09 | 12.22 | 12.15 |
| Driver (mA) | psat | 12.28 | 11.45 | 11.43 | 13.48 | 12.69 |
| Switch (mA) | psat | 19.85 | 18.04 | 18.40 | 22.36 | 19.95 |
| Pre-driver (mA) | stability | 11.69 | 11.19 | 11.04 | 12.08 | - |
| Driver (mA) | stability | 11.77 | 11.34 | 11.14 | 12.12 | - |
| Switch (mA) | stability | 18.20 | 17.65 | 17.35 | 18.49 | - |

The crossings (`make crossings`, `doc/datasheet.md`) stay within 9% of tt.

### Small signal

From the stability bench of the same run: S21 at 60 GHz is 14.6 dB at tt
with its peak there (6.4 dB at slow_hot, 12.2 dB at slow_cold, 18.7 dB at
fast_cold, with peaks at 57, 57 and 62 GHz), and S11 at 60 GHz is -30.3 dB at
tt and at most -12.1 dB at every corner. mu's minimum, 1.0146 to 1.0185, sits
at 1 GHz at every corner, where both ports are nearly shorted.

### Simulation time

The whole `.ci/run` took 8367 s of user CPU time and 53 s of system time
(139 CPU-minutes, against a budget of 150) and 28 minutes of wall time on 8
cores, measured with `/usr/bin/time`. The run of 9721021 before it, with the
same circuits and benches and the same figures, took 7973 s (133
CPU-minutes), and the run of d87fb53 after it, which only checks more of the
model's printed numbers, took 7773 s (130 CPU-minutes) with the same figures;
the psat and wakeup runs account for most of the spread. ngspice's
analysis time from the run logs (`rusage`), summed over each bench's runs:

| Bench | Circuit time a run | Runs | Analysis time |
|---|---|---|---|
| psat | 31 ns | 5 | 3260 s |
| wakeup | 2 x 15 ns | 5 | 2454 s |
| model | 25 ns of bias, 8 ns of the RF blocks, 3 ns of the macro | 4, and 4 more for fault B | 560 s and 566 s |
| share | 12 ns, drawn core alone | 10 | 520 s |
| stability | S-parameters and 8 ns | 4 | not printed by the deck |
| off | 200 ns at 10 ps, no carrier | 4, and 4 more for fault A | not printed by the deck |
| core (pa_core) | 6 ns | 4 | not printed by the deck |

From the times of the run folders, stability took 281 s, off 218 s and
fault A 212 s; the rest of the 8367 s is the core bench, DRC, LVS,
extraction, netlisting and the tests. On a 2-core machine the same
139 CPU-minutes would take about 70 minutes of wall time (not run on 2
cores), and the longest single run (psat at fast_cold, 85 C) is far shorter
than that.

The psat bench runs at 13 to 25 s of analysis per ns of circuit time, the
slow corners fastest. Its staircase has nine levels; the levels at -3, -1
and +1 dBm were dropped to make room for the model bench and its fault,
which moved Psat by at most 0.0006 dB, the interpolated gain at Psat - 1 dB
by -0.005 to +0.08 dB and peak PAE at tt from 7.751 to 7.765 % against the
twelve-level run before it (`doc/failures.rst`, Simulation time); the model
gives the curve in 0.25 dB steps. The share bench drives the drawn core alone, as the core
bench does, because the front stages and pa_bias move every unit alike. The
model bench keeps pa_bias out of its carrier-rate chain run, because pa_bias
costs about twice the RF blocks per time step. Halving every level of the
psat staircase moved Pout by up to 0.1 dB at the low levels, so the levels
keep their length.

## Commands

The main job runs the psat bench at the typical corner, at 27 C and at 85 C
(the vce_peak_fast_hot row), prints its figures and rows and plots the AM-AM
table to `doc/psat_tt.png`. The table itself is in
`build/signoff/poppy_vband.sim.psat/spec/psat/tt/post.log`. On a fresh clone
the target first builds the netlists and the drawn core, and the whole job
takes about 15 minutes on two cores:

    make psat

The tests (rfmeas, the model's fit and the netlist tools on synthetic inputs
with known answers, and the real-number model's self-checking Icarus bench,
its lint and its planted bug):

    make test

One corner of the model bench, which fits the real-number model
(`rtl/poppy_vband_model.sv`) and compares it with a whole-macro run:

    signoff sim signoff/poppy_vband.toml model --corner tt --out build/model_tt

CI (`.ci/run`) installs what it needs, builds the netlists and the drawn core
from source (`make netlists extracted`), runs `make test` and then
`signoff run` whole on `signoff/poppy_vband.toml` and `signoff/pa_core.toml`.

Records too long for CI are make targets whose output is copied into `doc/`:

| Target | Record | Where |
|---|---|---|
| `make lineup CORNER=tt` | each block's gain at 60 GHz between its real neighbours, and over the psat staircase each block's power in and out, each stage's DC power and each network's loss | `doc/notes_lineup.md` |
| `make loadpull` | Psat, efficiency and peak Vce of the drawn stage against the load at TOP, at slow_hot and fast_cold | `doc/notes_stage.md` |
| `make single-switch` | a single switch of the same emitter count beside the stack, each at its own best load, at tt and fast_cold | `doc/notes_stage.md` |
| `make classf` | the driver with its 2f0 trap, without it, and with 3f0 shorted | `doc/datasheet.md` |
| `make absmax` | peak Vce at the absolute maximum input power | `doc/datasheet.md` |
| `make crossings` | corners that the locked set leaves out | `doc/datasheet.md` |
| `make share-100` | 100 mismatch samples of the share bench | `doc/datasheet.md` |
| `make block-bias_headroom` | the mirror branches at VBIAS 3.0 V and -20 C | `doc/notes_bias.md` |

The first four were run on the present circuit. The last four were run on the
previous output stage (5a149e4) and are not yet rerun on this one.

The model's records read the parameter files that the model bench writes:
`make model-amam` (AM-AM and PAE at every corner in 0.25 dB steps),
`make model-bursts` (200 EN bursts with +6 dBm present, and their average
supply currents) and `make model-agreement` (the model's AM-AM against the psat
bench). `make curves` remakes the datasheet's plots (`SPEC` names the run
folder, `RUN` the run in their titles).

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | leaf cells, netlisted by the Makefile |
| Magic, netgen, KLayout (Python module under `$PYTHON_EXE`) | the drawn core, its DRC, LVS and extraction |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, symbols, PCells and rule decks |
| tclsh 8.6 and tcllib | rfmeas, the model's fit, the post scripts and the build tools |
| Icarus Verilog 12 or 13, Verilator 5 | the real-number model, its bench and its lint |
| patch | planted bugs in the tests |
| gnuplot | the datasheet plots |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells pa_bias, pa_match_in, pa_predriver, pa_driver, pa_interstage, pa_core, pa_match_out, and the ind_q15 symbol |
| `layout/` | `pa_core.tcl` (Magic) and `devices.py` (the kit's PCells for its devices) |
| `spice/ind_q15.spice` | coil and line model with Q = 15 at 60 GHz |
| `spice/poppy_vband.spice` | top level with its lines, buses and emitter returns |
| `benches/` | psat, wakeup, off, stability, share, core and absmax decks, their post scripts, the line-up's post script (`lineup.tcl`), the stage's load-pull deck and post script (`stage_pull.sp`, `stage_pull.tcl`), the model bench (`model.tcl`, its decks in `benches/model/` and the Icarus runner `model_run.sv`), and block benches in `benches/blocks/` |
| `rtl/` | the real-number SystemVerilog model |
| `tcl/rfmeas/` | waveform measurement package |
| `tcl/pamodel/` | the model's AM-AM and current laws, their fit and the parameter files |
| `scripts/` | the line-up, the stage's load-pull and single-switch records, corner runs, share statistics, the dummy filter for the extracted core, the results table, the model's records and the plots |
| `signoff/` | both configurations, the locked limits and the open items |
| `tests/` | `run.tcl` and the tests of rfmeas, the model's fit, the netlist tools, the line-up, the stage's load-pull post script and the model (`tests/model/`, with its Icarus bench), their inputs in `tests/cases/`, planted bugs in `tests/faults/` and the listed misses |
| `doc/` | the datasheet and its plots, design review, failures, block notes and the line-up |
