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

RESULTS_PLACEHOLDER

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
