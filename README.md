# poppy-vband

poppy-vband is a 60 GHz transmit power amplifier macro in IHP SG13G2 for a
duty-cycled short-range V-band radio. A Class-F driver drives a cascode
Class-E stage built from npn13G2 unit cells into 50 ohms, from a stage supply
of 0.72 to 0.80 V and a driver supply of 0.62 to 0.68 V. The Class-F-into-Class-E
drive follows "A 65nm CMOS 60 GHz Class F-E Power Amplifier for WPAN
applications" (Deltimple et al.), Sections II to IV, carried to SiGe HBTs
with lower supplies so that every device stays below 1.5 V.

```
 VBIAS  IREF  EN                 VDRV                          VPA
   |     |    |                   |                             |
 +-+-----+----+--+          +-----+-----+              +--------+-----+
 |   pa_bias     |- vb_drv ->| pa_driver |              | pa_match_out |
 | mirrors,      |- vb_sw  ------------------------+    | finite feed, |
 | followers,    |- vb_cas ----------------------+ |    | series L0C0, |
 | EN switches   |          |  Class-F   |       | |    | L-section    |
 +---------------+          |  2f0 trap, |       v v    +--------+-----+
 RFIN -> pa_match_in -----> |  series    |-> pa_interstage -> pa_core -> RFOUT
                            |  3f0 tank  |    step-down,      cascode Class-E,
                            +------------+    DC block,       2x2 unit array,
                                              base feed       MIM shunt and k MIMs
```

## Results

RESULTS

## Commands

The main job runs the psat bench at the typical corner, prints the AM-AM
table and writes its plot to `doc/psat_tt.png`:

    make psat

The tests (rfmeas on synthetic waveforms with known answers):

    make test

CI (`.ci/run`) builds the netlists from source, runs `make test` and then
`signoff run signoff/poppy_vband.toml` whole.

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | leaf cells, netlisted by the Makefile |
| IHP SG13G2 PDK under `$PDK_ROOT` | models and symbols |
| tclsh 8.6 and tcllib | rfmeas and the bench post scripts |
| gnuplot | the datasheet plot |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells pa_bias, pa_match_in, pa_driver, pa_interstage, pa_core, pa_match_out, and the ind_q15 symbol |
| `spice/ind_q15.spice` | coil and line model with Q = 15 at 60 GHz |
| `spice/poppy_vband.spice` | top level with its lines, buses and emitter returns |
| `benches/` | psat, wakeup, off, stability and share decks, their post scripts, and block benches in `benches/blocks/` |
| `tcl/rfmeas/` | waveform measurement package |
| `signoff/` | configuration, the locked limits and the open items |
| `doc/` | datasheet notes, design review, failures, block notes |
