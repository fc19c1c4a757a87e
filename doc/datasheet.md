# poppy-vband datasheet

poppy-vband is a three-stage 60 GHz power amplifier macro in IHP SG13G2. A
class-A pre-driver gives the gain, and a common-emitter Class-F driver with a
2f0 trap at its collector and a 3f0 tank in series with its output drives the
bases of a cascode switching stage. The stage is a 2x2 array of npn13G2 unit
cells, each a switch and a cascode, drawn in Magic with a ring of dummies, and
feeds 50 ohms through a finite-DC-feed Class-E load network. Bias comes from
plain npn13G2 mirrors of a 100 uA bench reference, one for each stage, that
EN switches.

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

## Absolute maximum ratings

| Item | Rating | Run |
|---|---|---|
| Input power at RFIN | +6 dBm | `make absmax`, extracted core: every HBT at or below 1.487 V at fast_cold and 1.337 V at fast, 85 C (VPA 0.80 V, VDRV 0.68 V, VBIAS 3.6 V); +8 dBm takes the driver to 1.526 V at fast_cold |
| VPA | 0.80 V | the specification's range |
| VDRV | 0.68 V | the specification's range |
| VBIAS | 3.6 V | the range of the bias supply |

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

## Performance

The figures below are from the whole `.ci/run` on a clean clone (`signoff
run`), with pa_core extracted from its drawing and every other block on its
schematic. The README holds every row at every corner, and rows marked
pending there are not yet met.

| Figure | tt | Worst corner | Limit |
|---|---|---|---|
| Psat | 8.72 dBm | 5.92 dBm (slow_hot) | at least 8 dBm |
| Gain at Psat - 1 dB | 11.83 dB | 2.28 dB (slow_hot) | at least 8 dB |
| Peak PAE | 7.81 % | | at least 12 % at tt |
| DC power at Psat | 86.3 mW | | at most 85 mW at tt |
| Peak Vce, drive sweep | 1.28 V | 1.50 V (fast_cold) | at most 1.5 V |
| Peak Vce, enable edges | 1.33 V | 1.53 V (slow_cold) | at most 1.5 V |
| Wake-up to 1 dB of final | 8.68 ns | 9.91 ns (slow_cold) | at most 10 ns |
| Disabled current at 85 C | 4.8 nA | 7.6 nA (fast_cold) | at most 2 uA |
| Worst unit current over 10 samples | 5.59 % | | at most 10 % |
| Small-signal S21 at 60 GHz | 15.4 dB | 6.5 dB (slow_hot) | |
| Stage collector efficiency at Psat | 23.9 % | 18.0 % (slow_hot) | budget 40 % |
| Driver collector efficiency at Psat | 65.1 % | 50.1 % (slow_hot) | budget 50 % |
| Output network loss | 2.00 dB | 2.14 dB (slow_hot) | budget 1.5 dB |
| Driver collector h3 at Psat | -19.0 dB | | |

![AM-AM at tt](psat_tt.png)

The plot is written by `scripts/plot_psat.tcl` from the AM-AM table of the
psat run at tt of the same whole run (pa_core extracted); `make psat` remakes
it from `signoff sim signoff/poppy_vband.toml psat --corner tt`.

## Simulation

Every figure comes from an ngspice transient run to steady state, because
ngspice has no harmonic balance. The psat bench holds the lowest level for
3 ns, the next two for 6 and 4 ns and every other level for 3 ns, and measures
the last two windows of 60 carrier periods, and its settle_db figure shows the
change between them. Harmonics are DFTs over whole
periods of a grid of 64 samples a period.
