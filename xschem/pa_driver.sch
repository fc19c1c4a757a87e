v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VB}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDRV}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VEE}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {5 x Nx=10, 50 emitters keep the peak near 2 mA per emitter. No row draws mismatch here, so few instances keep the benches short} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=COL}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=COL}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=COL}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=COL}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=RB w=0.5e-6 l=1.682e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 0 {name=l41 sig_type=std_logic lab=VB}
C {lab_pin.sym} 800 280 0 0 {name=l42 sig_type=std_logic lab=FEED}
T {base feed, 1 kohm, copied 50 times in the mirror. Its drop under the rectified base current holds the DC current down when the chain is overdriven} 740 310 0 0 0.2 0.2 {}
C {ind_q15.sym} 1000 250 0 0 {name=LBASE l=18p rdc=0 srf=400g spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l43 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1000 280 0 0 {name=l44 sig_type=std_logic lab=FEED}
T {resonates the base capacitance and carries the bias} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=RSTAB w=100e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l300 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1200 280 0 0 {name=l301 sig_type=std_logic lab=BASE}
T {2 ohm in series with the bases. With the 2 pH emitter return the chain
is potentially unstable near 63 GHz at fast_cold without it} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 500 0 0 {name=CFEED1 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=20e-6 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l45 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 0 530 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 500 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {two in parallel halve the MIM loss} -60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 200 500 0 0 {name=CFEED2 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=20e-6 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l48 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 200 530 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 500 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {ind_q15.sym} 400 500 0 0 {name=LFEED l=35p rdc=0.1 srf=400g spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l51 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 400 530 0 0 {name=l52 sig_type=std_logic lab=COL}
T {collector feed, tunes out the collector and trap capacitance at f0} 340 560 0 0 0.2 0.2 {}
C {ind_q15.sym} 600 500 0 0 {name=LTRAP l=6p rdc=0 srf=500g spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l53 sig_type=std_logic lab=COL}
C {lab_pin.sym} 600 530 0 0 {name=l54 sig_type=std_logic lab=TRAP}
T {2f0 trap with a 9 um MIM. Above 2f0 the trap is inductive and resonates the collector capacitance near 3f0} 540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 800 500 0 0 {name=CTRAP model=cap_rfcmim w=9e-6 l=9e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l55 sig_type=std_logic lab=TRAP}
C {lab_pin.sym} 800 530 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 500 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {ind_q15.sym} 1000 500 0 0 {name=LTANK l=3p rdc=0 srf=600g spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l58 sig_type=std_logic lab=COL}
C {lab_pin.sym} 1000 530 0 0 {name=l59 sig_type=std_logic lab=OUT}
T {3f0 tank with a 7 um MIM, resonant at 180 GHz once the MIM feed inductance is counted} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 750 0 0 {name=CTANK model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l60 sig_type=std_logic lab=COL}
C {lab_pin.sym} 0 780 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -30 750 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=CDEC model=cap_cmim w=50e-6 l=50e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 720 0 0 {name=l63 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 200 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {VDRV decoupling} 140 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 750 0 0 {name=RDAMP w=20e-6 l=0.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 720 0 0 {name=l65 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 400 780 0 0 {name=l66 sig_type=std_logic lab=DAMP}
T {damps the 0.3 nH supply feed} 340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=CDAMP model=cap_cmim w=50e-6 l=50e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l67 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 600 780 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 750 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l69 sig_type=std_logic lab=IN}
C {lab_pin.sym} 800 780 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CWCOL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l71 sig_type=std_logic lab=COL}
C {lab_pin.sym} 1000 780 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWOUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 1030 0 0 {name=l74 sig_type=std_logic lab=VSS}
