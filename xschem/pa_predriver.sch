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
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=COL}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=COL}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=COL}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {4 x Nx=10, 40 emitters, class A at 12 mA (0.3 mA an emitter)} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RB w=0.5e-6 l=2.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l33 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 530 0 0 {name=l34 sig_type=std_logic lab=FEED}
T {base feed, 1.6 kohm, copied 40 times in the mirror. Its drop under the rectified base current holds the class-A current down when the input is overdriven} -60 560 0 0 0.2 0.2 {}
C {ind_q15.sym} 200 500 0 0 {name=LBASE l=10p rdc=0 srf=400g spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l35 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 530 0 0 {name=l36 sig_type=std_logic lab=FEED}
T {Kept small on purpose. It tilts the gain upward against the roll-off of the driver and stage above 52 GHz.} 140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 400 500 0 0 {name=CFEED model=cap_rfcmim w=20e-6 l=20e-6 wfeed=20e-6 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l37 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 400 530 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 500 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {bypass at the foot of LBASE} 340 560 0 0 0.2 0.2 {}
C {ind_q15.sym} 600 500 0 0 {name=LFEED l=20p rdc=0.1 srf=400g spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l40 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 600 530 0 0 {name=l41 sig_type=std_logic lab=COL}
T {collector feed, tunes out the collector capacitance and leaves about 10 + j8 ohm at f0} 540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 800 500 0 0 {name=CBLK model=cap_rfcmim w=10e-6 l=10e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l42 sig_type=std_logic lab=COL}
C {lab_pin.sym} 800 530 0 0 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 770 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {DC block and series arm to the driver base} 740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=CDEC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 720 0 0 {name=l45 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 200 780 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {VDRV decoupling} 140 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 750 0 0 {name=RDAMP w=20e-6 l=0.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 720 0 0 {name=l47 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 400 780 0 0 {name=l48 sig_type=std_logic lab=DAMP}
T {damps the 0.3 nH supply feed} 340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=CDAMP model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l49 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 600 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l51 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 1030 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CWCOL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l53 sig_type=std_logic lab=COL}
C {lab_pin.sym} 200 1030 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=CWOUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l55 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 1030 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CWFEED model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l57 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 600 1030 0 0 {name=l58 sig_type=std_logic lab=VSS}
