v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VB}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 0 0 0 0 {name=CBLK1 model=cap_rfcmim w=10e-6 l=10e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=MID}
C {lab_pin.sym} -30 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 200 0 0 0 {name=CBLK2 model=cap_rfcmim w=10e-6 l=10e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=MID}
C {lab_pin.sym} 170 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 400 0 0 0 {name=CBLK3 model=cap_rfcmim w=10e-6 l=10e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=MID}
C {lab_pin.sym} 370 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 600 0 0 0 {name=CBLK4 model=cap_rfcmim w=10e-6 l=10e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l200 sig_type=std_logic lab=IN}
C {lab_pin.sym} 600 30 0 0 {name=l201 sig_type=std_logic lab=MID}
C {lab_pin.sym} 570 0 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {DC block, four 10 um in parallel. About -3.4 ohm at f0, cancels part of the 16 pH line to the driver} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 250 0 0 {name=CSH1 model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l10 sig_type=std_logic lab=MID}
C {lab_pin.sym} 0 280 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 250 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 200 250 0 0 {name=CSH2 model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l13 sig_type=std_logic lab=MID}
C {lab_pin.sym} 200 280 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 250 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 400 250 0 0 {name=CSH3 model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l16 sig_type=std_logic lab=MID}
C {lab_pin.sym} 400 280 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 250 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 600 250 0 0 {name=CSH4 model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l19 sig_type=std_logic lab=MID}
C {lab_pin.sym} 600 280 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 800 250 0 0 {name=CSH5 model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l300 sig_type=std_logic lab=MID}
C {lab_pin.sym} 800 280 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 250 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1000 250 0 0 {name=CSH6 model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l303 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1000 280 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 250 0 0 {name=l305 sig_type=std_logic lab=VSS}
T {shunt arm, 6 x 7 um (about 0.5 pF at f0). With LSER it lifts the switch bases, about 0.7 - j1.6 ohm,
to about 5 ohm at the driver. The smallest rfcmim has a Q near 70, larger ones far less} -60 310 0 0 0.2 0.2 {}
C {ind_q15.sym} 0 500 0 0 {name=LSER l=6p rdc=0 srf=600g spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l37 sig_type=std_logic lab=MID}
C {lab_pin.sym} 0 530 0 0 {name=l38 sig_type=std_logic lab=OUT}
T {series arm, 6 pH ahead of the 6.3 pH SWB bus. Set with the DC block and shunt arm for the chain's gain
and the driver's load, which the core testbench's fixed source does not show} -60 560 0 0 0.2 0.2 {}
C {ind_q15.sym} 200 500 0 0 {name=LCH l=40p rdc=0 srf=400g spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 530 0 0 {name=l40 sig_type=std_logic lab=FEED}
T {base feed, 15 ohm at f0} 140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 400 500 0 0 {name=CBYP1 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=20e-6 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l41 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 400 530 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 500 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 600 500 0 0 {name=CBYP2 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=20e-6 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l44 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 600 530 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 500 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {bypass, near series resonance} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RFEED w=10e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l47 sig_type=std_logic lab=VB}
C {lab_pin.sym} 800 530 0 0 {name=l48 sig_type=std_logic lab=FEED}
T {about 20 ohm. The bases draw 0.8 mA at Psat, so a larger feed starves the switches} 740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=CWMID model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l49 sig_type=std_logic lab=MID}
C {lab_pin.sym} 0 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 750 0 0 {name=CWOUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 720 0 0 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 780 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 750 0 0 {name=CWFEED model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l53 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 400 780 0 0 {name=l54 sig_type=std_logic lab=VSS}
