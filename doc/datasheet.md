# poppy-vband datasheet

poppy-vband is a two-stage 60 GHz power amplifier macro in IHP SG13G2. A
common-emitter Class-F driver with a 2f0 trap at its collector and a 3f0 tank
in series with its output drives the bases of a cascode switching stage. The
stage is a 2x2 array of npn13G2 unit cells, each a switch and a cascode, and
feeds 50 ohms through a finite-DC-feed Class-E load network. Bias comes from a
100 uA bench reference through Vbe-tracking followers that EN switches.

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

The figures below are from the whole `signoff run signoff/poppy_vband.toml`
on the schematic. The README holds every row at every corner, and rows
marked pending there are not yet met.

| Figure | tt | Worst corner | Limit |
|---|---|---|---|
| Psat | 9.26 dBm | 5.00 dBm (slow_hot) | at least 8 dBm |
| Gain at Psat - 1 dB | 6.53 dB | -1.18 dB (slow_hot) | at least 8 dB |
| Peak PAE | 8.34 % | | at least 12 % at tt |
| DC power at Psat | 73.4 mW | | at most 85 mW at tt |
| Peak Vce, drive sweep | 1.15 V | 1.37 V (fast_cold) | at most 1.5 V |
| Peak Vce, enable edges | 1.31 V | 1.50 V (fast_cold) | at most 1.5 V |
| Wake-up to 1 dB of final | 7.1 ns | 8.7 ns (slow_hot) | at most 10 ns |
| Disabled current at 85 C | 1.5 nA | 3.2 nA (fast_cold) | at most 2 uA |
| Worst unit current over 10 samples | 5.2 % | | at most 10 % |
| Stage collector efficiency at Psat | 31.4 % | 19.6 % (slow_hot) | budget 45 % |
| Output network loss | 2.00 dB | 2.14 dB (slow_hot) | budget 1.5 dB |
| Driver collector h3 at Psat | -17.2 dB | | |
| Switch current 10-90 % edge | 25.7 % of a period | | |

The class-AB stages draw 34 mW at -12 dBm and 73 mW at Psat at tt. The
cascode base node rings down within 0.7 ns after a kick at every corner, and
no tone off the harmonics comes within 62 dB of the carrier.

![AM-AM at tt](psat_tt.png)

The plot is written by `scripts/plot_psat.tcl` from the AM-AM table of
`signoff sim signoff/poppy_vband.toml psat --corner tt` (schematic), by
`make psat`.

## Simulation

Every figure comes from an ngspice transient run to steady state, because
ngspice has no harmonic balance. The psat bench holds each drive level for
6 ns and measures the last two windows of 60 carrier periods, and its
settle_db figure shows the change between them. Harmonics are DFTs over whole
periods of a grid of 64 samples a period.
