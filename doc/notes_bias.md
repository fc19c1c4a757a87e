# Bias notes (pa_bias)

pa_bias is a set of plain npn13G2 mirrors of the bench reference. IREF (100 uA sunk) always flows through the diode MREF, and sg13_hv copies of it feed one beta-helper mirror for each stage. Each mirror has an npn13G2 reference of one emitter at its RF device's current density, with an npn follower that drives the reference base and, through the stage's own feed network, the RF bases. The cascode reference is a second loop that regulates VB_CAS to two Vbe through an sg13_hv source follower. An enable block of sg13_hv gates brings the cascode level up first and takes it down last.

All figures below are from the schematic netlists with wire loads, simulated in ngspice. The benches load pa_bias with pa_predriver, pa_driver, pa_interstage, pa_core and pa_match_out, the top level's lines and emitter returns (2, 4 and 3 pH), and the supplies of the whole-circuit benches.

## Pins

| Pin | Level at tt | Load |
|---|---|---|
| IREF | 1.05 V | 100 uA sunk, also while disabled |
| EN | VBIAS CMOS levels | high enables |
| VBIAS | 3.0 to 3.6 V | every MOS of the cell and the followers' collectors |
| VB_PRE | 0.827 V | pa_predriver VB, 100 ohm behind LBASE to 40 emitters |
| VB_DRV | 0.819 V | pa_driver VB, 50 ohm behind LBASE to 50 emitters |
| VB_SW | 0.801 V | pa_interstage VB, 20 ohm behind LCH to the 144 switch emitters |
| VB_CAS | 1.448 V | pa_core CASREF, about 330 ohm to CASB |
| VSS | 0 V | |

## Stage mirrors

A pmos copy MP feeds node P. RS drops about 0.75 V from P to the follower base C, so P can serve as the gate of MF, the nmos cascode on the follower's collector. MC, a wide diode-connected nmos, sits between C and the reference collector K. QR's base is taken from VB through RB, which is the stage's feed resistor times the emitter ratio, so the base drops of the reference and of the RF devices match at every beta. The loop holds QR at its copy current, so each stage's idle current is the copy times the emitter ratio.

| Stage | Copy current (RF density) | Copy MP | RB | RS | CM | Follower |
|---|---|---|---|---|---|---|
| PRE | 283 uA (300 uA per emitter) | 25.4/0.45 um, 8 fingers | rppd 0.5 x 7.57 um, 3.99 kohm | 0.5 x 4.5 um | rfcmim 13 um | QFPRE Nx=1, MFPRE 40/0.45 um |
| DRV | 228 uA (240 uA per emitter) | 20.6/0.45 um, 6 fingers | 0.5 x 4.64 um, 2.50 kohm | 0.5 x 5.7 um | rfcmim 13 um | QFDRV Nx=1, MFDRV 40/0.45 um |
| SW | 132 uA (139 uA per emitter) | 11.9/0.45 um, 4 fingers | 0.5 x 5.39 um, 2.88 kohm | 0.5 x 10.1 um | rfcmim 24 um | QFSW Nx=2, MFSW 100/0.45 um, sink MSSW 40 uA |

The copies are scaled from MPD (9/0.45 um at 100 uA). They run 5% below the RF density, which trims out the mirror's own offset and brings the typical currents to 12.06, 12.07 and 20.15 mA.

Some choices follow from headroom at VBIAS = 3.0 V and -20 C with slow models:

- MF's source sits near the follower base, so its body effect puts its threshold near 0.9 V. A gate at C + 0.75 V keeps the follower's Vbc at 0.23 V or less and leaves 0.58 V across the pmos copies.
- The reference collector is held by MC rather than a biased cascode. It sits at 0.49 to 0.74 V over the corners, so the reference runs near the Vce of the driver and pre-driver (0.65 V). No separate bias line is needed, which would have to wake up too.
- CM is a Miller capacitor from C to VB. The feed networks put 1.5 to 2.8 pF on each VB node, and a capacitor from C to ground would have to be over 10 pF to hold the loop.

## Cascode reference

QRCAS on the diode QDCAS (both Nx=8 at 64 uA, 8 uA per emitter) set VB_CAS to two Vbe, and the loop regulates it through MFCAS (100/0.45 um). The follower's own drop is inside the loop, so VB_CAS tracks Vbe and never VBIAS. It reads 1.448 V at tt, 1.319 V at slow_hot, 1.571 V at slow_cold, 1.553 V at fast_cold and 1.289 V at fast, 85 C. The cascode line has its own header MHCAS, pmos diode MPDCAS (16 uA from MNCAS) and copy MPCAS, so it does not wait for the stage line. MFCAS is wide because its gate must stay below the pmos copy's headroom with 0.7 mA of rectified base current at slow_cold (GCAS leaves 0.35 V across MPCAS).

## Enable and wake-up

EN (through 1 kohm) drives an inverter chain and an RC delay of about 0.8 ns (RDLY into the gate of MDLYC). ENC rises with EN and falls one delay later, and it releases the pmos line, the cascode reference and the pull-downs of every C node. ENS rises one delay later and falls with EN, and it releases the VB pull-downs. In the rise window, MQ charges each CM to one Vbe through the follower's base-emitter junction while MBD still holds VB low, and MQCAS lifts GCAS. Without this, CM would charge from the copy current alone, which takes 5 ns for the switch mirror. EN low pulls every C node, every VB node and GCAS to VSS, opens MF and MFCAS, returns PG to VBIAS and opens MHCAS. IREF keeps flowing through MREF to VSS.

| Corner | Cascode lead on the rise | Cascode lag on the fall |
|---|---|---|
| tt | 0.98 ns | 1.06 ns |
| slow_hot | 0.73 ns | 1.17 ns |
| slow_cold | 0.80 ns | 1.10 ns |
| fast_cold | 1.00 ns | 0.97 ns |
| fast, 85 C | 1.05 ns | 1.02 ns |

The lead is the time from VB_CAS at 90% to VB_SW at 80% of its final level. The lag is the time from VB_SW at 20% to VB_CAS at 90% once EN falls.

## Results

Commands (each netlists the cells, then runs the deck in build/blocks):

    make block-bias_tt
    make block-bias_slow_hot
    make block-bias_slow_cold
    make block-bias_fast_cold
    make block-bias_fast_hot
    make block-bias_off

Each corner deck runs three transients through bias_runs.sp. The first is 20 ns with EN rising at 1 ns, and the idle figures are read over its last nanosecond. The second pulls 0.3, 0.3, 1.0 and 0.7 mA from VB_PRE, VB_DRV, VB_SW and VB_CAS at 12 ns and drops EN at 20 ns. The third holds EN low at 85 C for 100 ns. The corners are tt (27 C, VPA 0.76 V, VDRV 0.65 V, VBIAS 3.3 V), slow_hot (ss and wcs, 85 C, 0.72, 0.62, 3.0 V), slow_cold (the same at -20 C, which is also the VBIAS 3.0 V headroom case), fast_cold (ff and bcs, -20 C, 0.80, 0.68, 3.6 V) and fast, 85 C (ff and bcs, 0.80, 0.68, 3.6 V).

### Idle currents

| Corner | Pre-driver | Driver | Switch |
|---|---|---|---|
| tt | 12.06 mA | 12.07 mA | 20.15 mA |
| slow_hot | 11.60 mA (-3.9%) | 11.61 mA (-3.8%) | 19.25 mA (-4.5%) |
| slow_cold | 11.20 mA (-7.1%) | 11.22 mA (-7.0%) | 18.74 mA (-7.0%) |
| fast_cold | 12.46 mA (+3.3%) | 12.47 mA (+3.3%) | 20.89 mA (+3.7%) |
| fast, 85 C | 12.73 mA (+5.5%) | 12.73 mA (+5.5%) | 21.08 mA (+4.6%) |

Every stage stays within 8% of its typical current (the plan allows 25%). The first circuit's followers gave 22.0 and 15.4 mA at tt and 1.2 to 3.3 mA at the slow corners.

### Bias power, load shift, disabled current and stress

| Corner | VBIAS power, idle | VBIAS power with the Psat loads | Largest shift, stage nodes | Shift of VB_CAS | Disabled current at 85 C | Peak Vce of the bias HBTs |
|---|---|---|---|---|---|---|
| tt | 3.28 mW | 10.84 mW | 0.77 mV | 1.4 mV | 1.9 nA | 1.01 V |
| slow_hot | 3.22 mW | 10.05 mW | 1.62 mV | 3.3 mV | 1.2 nA | 0.91 V |
| slow_cold | 3.02 mW | 9.82 mW | 1.07 mV | 7.9 mV | 1.2 nA | 1.00 V |
| fast_cold | 3.51 mW | 11.78 mW | 1.36 mV | 0.9 mV | 5.7 nA | 1.12 V |
| fast, 85 C | 3.62 mW | 11.89 mW | 0.75 mV | 2.2 mV | 5.7 nA | 1.01 V |

The shifts are taken between 12 ns and 20 ns of the load-step run, and every one is far inside the 20 mV of R13. The disabled current counts VPA, VDRV and VBIAS, and IREF (100 uA) is printed apart. The peak Vce covers both enable edges and the load step. The idle bias power misses the 2 mW budget (see the open points). With the loads of Psat, VBIAS also carries the 2.3 mA of rectified base current, which adds about 7.6 mW at tt.

### Wake-up

| Corner | VB_PRE | VB_DRV | VB_SW | VB_CAS | Largest overshoot |
|---|---|---|---|---|---|
| tt | 2.7 ns | 6.1 ns | 9.6 ns | 8.8 ns | 85 mV (VB_PRE) |
| slow_hot | 4.1 ns | 5.6 ns | 10.0 ns | 9.4 ns | 80 mV (VB_PRE) |
| slow_cold | 3.2 ns | 5.8 ns | 9.8 ns | 5.8 ns | 78 mV (VB_PRE) |
| fast_cold | 2.3 ns | 2.9 ns | 10.6 ns | 4.7 ns | 98 mV (VB_SW) |
| fast, 85 C | 2.5 ns | 7.5 ns | 9.9 ns | 11.0 ns | 111 mV (VB_CAS) |

Each time runs from the EN edge to the last moment the node is more than 1.5 mV from its level at 20 ns. Every node overshoots by 45 to 111 mV about 1 ns after ENS and then returns. The switch mirror then has a slow tail. After the overshoot, QRSW pulls CSW down faster than the 2.8 pF on VB_SW can follow, the follower turns off, and the node drifts back with the copy current alone. The 40 uA sink MSSW keeps the follower conducting after the overshoot, which shortens this tail. The cascode level at tt and fast, 85 C is disturbed when the switch current rises, and it settles last for that reason.

The decks also print tau_*_ns, the time of the last decade (15 mV to 1.5 mV) divided by ln 10. It reads 0.17 to 0.55 ns for VB_PRE, 0.28 to 2.2 ns for VB_DRV, 2.3 to 3.3 ns for VB_SW and 0.76 to 3.1 ns for VB_CAS, against the plan's 0.9 ns typical and 1.2 ns slow.

## Failures met

- **Slow compensation.** A grounded capacitor on the follower base needs over 10 pF for these loads, and the copy current slews it for tens of nanoseconds. The Miller capacitor CM fixed the loop, but it must hold one Vbe before the follower conducts, which took 5 ns for the switch mirror. MQ now charges it in the rise window against the VB pull-down.
- **Follower saturation during wake-up.** With the gate of MF fed only from the copy current, QF saturated while it charged the VB node, and the wake-up stalled for 1 to 2 ns. RS sets 0.75 V between P and C, and MFSW is 100 um wide.
- **Precharge on both edges.** The first window (ENC high, ENS low) also opened on the falling edge, so the precharge held VB_SW at 0.46 V after EN fell. The window is now EN high with ENDP low, and the C nodes are pulled down by ENB, so the stage levels fall with EN.
- **Temperature of the off run.** `option temp` followed by `reset` restores the deck's own .temp, so the first off runs were at 27 C. bias_runs.sp now sets the temperature after the reset.
- **Stand-in oscillation.** The bench's first pre-driver stand-in (an undamped collector coil into the driver base) oscillated near 45 GHz at fast_cold and carried the oscillation onto every bias node. With pa_predriver in place the chain is quiet at fast_cold.
- **Cascode headroom.** A 40 um MFCAS and a shared pmos line left 0.26 V across the cascode copy at slow_cold, and VB_CAS fell by 28 mV under 0.7 mA. MFCAS is now 100 um with its own line and header, and the shift is 7.9 mV.

## Open points

- The idle bias power is 3.0 to 3.6 mW against the 2 mW budget. The three references alone draw about 640 uA, which is 2.1 mW at 3.3 V, so the budget cannot hold with one-emitter references at the RF devices' density. A reference at half the density would save about 1.1 mW and has not been tried.
- Wake-up misses the plan's 0.9 ns time constant. VB_SW settles to 1.5 mV about 10 ns after EN, against 7 ns typical and 8 ns slow for the whole macro. The wakeup bench, which judges the output within 1 dB rather than 1.5 mV on each node, has not been run with this cell. A lower overshoot (a slower final approach or a precharge that stops short of the final level) is the likely fix.
- The overshoot briefly doubles each stage's current about 1 ns after ENS. The vce_peak_wakeup rows with drive present have not been run.
- MOS saturation at VBIAS 3.0 V and -20 C was judged from the pmos copies' Vsd (0.58 V for the stages, 0.35 V for the cascode) and the unchanged current ratios, not device by device.
- RBPRE copies the 100 ohm feed of the present pa_predriver. It must follow that resistor if it changes.
- The top level still instantiates the old seven-pin pa_bias. It needs VB_PRE wired to the VB pin of pa_predriver.
