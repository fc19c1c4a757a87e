v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VSS}
C {ind_q15.sym} 0 0 0 0 {name=LIN l=47p rdc=0 srf=300g spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {shunt arm at the 50 ohm side, sized in the chain for the pre-driver base with its 2 pH emitter bus} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 200 0 0 0 {name=CBLK model=cap_rfcmim w=8.5e-6 l=8.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 170 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {DC block and series arm} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l6 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 400 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CWOUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
