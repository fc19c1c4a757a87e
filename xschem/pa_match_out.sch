v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=VPA}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=VSS}
C {ind_q15.sym} 0 0 0 0 {name=LFEED l=15p rdc=0.05 srf=300g spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=IN}
T {DC feed and the shunt arm at TOP. Through the 5.5 pH TOP bus it resonates the core's
own capacitance with a little to spare, which the stage's efficiency asks for. It carries
the top node's circulating current} 30 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 0 0 0 {name=CDEC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -30 0 0 {name=l7 sig_type=std_logic lab=VPA}
C {lab_pin.sym} -150 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {VPA decoupling} -300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 200 0 0 {name=RDAMP w=40e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 170 0 0 {name=l30 sig_type=std_logic lab=VPA}
C {lab_pin.sym} -150 230 0 0 {name=l31 sig_type=std_logic lab=DAMP}
C {sg13g2_pr/cap_cmim.sym} -150 350 0 0 {name=CDAMP model=cap_cmim w=70e-6 l=70e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -150 320 0 0 {name=l32 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} -150 380 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {5 ohm and 15 pF damp the supply's 0.3 nH with CDEC, which rang near 3 GHz after each drive step} -300 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 200 0 0 0 {name=CS1 model=cap_rfcmim w=7.5e-6 l=7.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 30 0 0 {name=l10 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 170 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 320 0 0 0 {name=CS2 model=cap_rfcmim w=7.5e-6 l=7.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l12 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 290 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {Series arm and DC block, two 7.5 um rfcmim. Small parts keep Q near 60
at f0, far below self-resonance} 230 -60 0 0 0.2 0.2 {}
C {ind_q15.sym} 500 0 0 0 {name=LOUT l=40p rdc=0.1 srf=300g spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l15 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 500 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Shunt arm at RFOUT. With CS it is a high-pass L-section from 50 ohm
to about 2.8 + j4.8 ohm at the core's TOP through the bus. rdc stays below wL/15} 530 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CWIN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CWOUT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l21 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 900 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
