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
C {ind_q15.sym} 0 0 0 0 {name=LFEED l=48p rdc=0.1 srf=300g spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=IN}
T {DC feed, close to a choke. The 12 pH TOP bus already carries
the top node's circulating current, and a smaller feed adds to it} 30 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 0 0 0 {name=CDEC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -30 0 0 {name=l7 sig_type=std_logic lab=VPA}
C {lab_pin.sym} -150 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {VPA decoupling} -300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 200 0 0 0 {name=C0 model=cap_rfcmim w=40e-6 l=40e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 30 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 170 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {DC block, 2.4 pF. Self-resonant near 21 GHz, so at f0 it is
the series branch's main inductance (about 0.8 + j7.8 ohm)} 230 -40 0 0 0.2 0.2 {}
C {ind_q15.sym} 500 0 0 0 {name=LMATCH l=8p rdc=0.1 srf=300g spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=RFOUT}
C {sg13g2_pr/cap_rfcmim.sym} 650 0 0 0 {name=CMATCH model=cap_rfcmim w=10.25e-6 l=10.25e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 650 -30 0 0 {name=l16 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 650 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {L-section with C0, 50 ohm to about 10 ohm in parallel with +j9 ohm at the core's TOP.
rdc stays below wL/15, where ind_q15 would need a negative parallel loss} 500 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CWIN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CWOUT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l21 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 900 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
