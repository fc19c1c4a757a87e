v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=EN}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VBIAS}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=VB_DRV}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=VB_SW}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VB_CAS}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=VSS}
T {ENABLE INVERTER} -160 -340 0 0 0.2 0.2 {}
T {hv CMOS, VBIAS levels} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p8 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -20 -300 0 0 {name=p9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -270 0 1 {name=p10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -300 0 1 {name=p11 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p12 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -200 0 0 {name=p13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=p15 sig_type=std_logic lab=VSS}
T {MASTER} 160 -340 0 0 0.2 0.2 {}
T {IREF flows here also when disabled} 160 -260 0 0 0.2 0.2 {}
T {100 uA sets every branch} 160 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=p16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 -300 0 0 {name=p17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 -270 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=p19 sig_type=std_logic lab=VSS}
T {DRV REFERENCE} 360 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 0 {name=MDRVH l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=p20 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 380 -480 0 0 {name=p21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 -450 0 1 {name=p22 sig_type=std_logic lab=HDRV}
C {lab_pin.sym} 420 -480 0 1 {name=p23 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -380 0 0 {name=MDRVD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=p24 sig_type=std_logic lab=HDRV}
C {lab_pin.sym} 380 -380 0 0 {name=p25 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 420 -350 0 1 {name=p26 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 420 -380 0 1 {name=p27 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MDRVN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=p28 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 380 -280 0 0 {name=p29 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 -250 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -280 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -380 0 0 {name=MDRVM l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -410 0 1 {name=p32 sig_type=std_logic lab=HDRV}
C {lab_pin.sym} 500 -380 0 0 {name=p33 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 540 -350 0 1 {name=p34 sig_type=std_logic lab=GDRV}
C {lab_pin.sym} 540 -380 0 1 {name=p35 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -280 0 0 {name=MDRVR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -310 0 1 {name=p36 sig_type=std_logic lab=GDRV}
C {lab_pin.sym} 500 -280 0 0 {name=p37 sig_type=std_logic lab=GDRV}
C {lab_pin.sym} 540 -250 0 1 {name=p38 sig_type=std_logic lab=TDRV}
C {lab_pin.sym} 540 -280 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -200 0 0 {name=MDRVG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=p40 sig_type=std_logic lab=GDRV}
C {lab_pin.sym} 440 -200 0 0 {name=p41 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 480 -170 0 1 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -200 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -380 0 0 {name=MDRVC l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -410 0 1 {name=p44 sig_type=std_logic lab=HDRV}
C {lab_pin.sym} 620 -380 0 0 {name=p45 sig_type=std_logic lab=GDRV}
C {lab_pin.sym} 660 -350 0 1 {name=p46 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 660 -380 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 -280 0 0 {name=QDRVF model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 660 -310 0 1 {name=p48 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 620 -280 0 0 {name=p49 sig_type=std_logic lab=TDRV}
C {lab_pin.sym} 660 -250 0 1 {name=p50 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 660 -280 0 1 {name=p51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -150 0 0 {name=MDRVS l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -180 0 1 {name=p52 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 620 -150 0 0 {name=p53 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 660 -120 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -150 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -50 0 0 {name=MDRVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -80 0 1 {name=p56 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 620 -50 0 0 {name=p57 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 660 -20 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -50 0 1 {name=p59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 -150 0 0 {name=CDRVW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 740 -180 0 0 {name=p60 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 740 -120 0 0 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 520 -180 0 0 {name=RDRVO w=1e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -210 0 0 {name=p62 sig_type=std_logic lab=TDRV}
C {lab_pin.sym} 520 -150 0 0 {name=p63 sig_type=std_logic lab=ODRV}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QDRV1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=p64 sig_type=std_logic lab=ODRV}
C {lab_pin.sym} 500 0 0 0 {name=p65 sig_type=std_logic lab=ODRV}
C {lab_pin.sym} 540 30 0 1 {name=p66 sig_type=std_logic lab=DRV1}
C {lab_pin.sym} 540 0 0 1 {name=p67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 100 0 0 {name=QDRV2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 70 0 1 {name=p68 sig_type=std_logic lab=DRV1}
C {lab_pin.sym} 500 100 0 0 {name=p69 sig_type=std_logic lab=DRV1}
C {lab_pin.sym} 540 130 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=p71 sig_type=std_logic lab=VSS}
T {SW REFERENCE} 760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=MSWH l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=p72 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 780 -480 0 0 {name=p73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 -450 0 1 {name=p74 sig_type=std_logic lab=HSW}
C {lab_pin.sym} 820 -480 0 1 {name=p75 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -380 0 0 {name=MSWD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=p76 sig_type=std_logic lab=HSW}
C {lab_pin.sym} 780 -380 0 0 {name=p77 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 820 -350 0 1 {name=p78 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 820 -380 0 1 {name=p79 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -280 0 0 {name=MSWN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=p80 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 780 -280 0 0 {name=p81 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 -250 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -280 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -380 0 0 {name=MSWM l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -410 0 1 {name=p84 sig_type=std_logic lab=HSW}
C {lab_pin.sym} 900 -380 0 0 {name=p85 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 940 -350 0 1 {name=p86 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 940 -380 0 1 {name=p87 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -280 0 0 {name=MSWR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -310 0 1 {name=p88 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 900 -280 0 0 {name=p89 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 940 -250 0 1 {name=p90 sig_type=std_logic lab=TSW}
C {lab_pin.sym} 940 -280 0 1 {name=p91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -200 0 0 {name=MSWG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -230 0 1 {name=p92 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 840 -200 0 0 {name=p93 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 880 -170 0 1 {name=p94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -200 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -380 0 0 {name=MSWC l=0.45u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -410 0 1 {name=p96 sig_type=std_logic lab=HSW}
C {lab_pin.sym} 1020 -380 0 0 {name=p97 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 1060 -350 0 1 {name=p98 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1060 -380 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 -280 0 0 {name=QSWF model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1060 -310 0 1 {name=p100 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1020 -280 0 0 {name=p101 sig_type=std_logic lab=TSW}
C {lab_pin.sym} 1060 -250 0 1 {name=p102 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1060 -280 0 1 {name=p103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -150 0 0 {name=MSWS l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 1 {name=p104 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1020 -150 0 0 {name=p105 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1060 -120 0 1 {name=p106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -150 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -50 0 0 {name=MSWP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -80 0 1 {name=p108 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1020 -50 0 0 {name=p109 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 -20 0 1 {name=p110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -50 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 -150 0 0 {name=CSWW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 -180 0 0 {name=p112 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1140 -120 0 0 {name=p113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 920 -180 0 0 {name=RSWO w=2e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -210 0 0 {name=p114 sig_type=std_logic lab=TSW}
C {lab_pin.sym} 920 -150 0 0 {name=p115 sig_type=std_logic lab=OSW}
C {sg13g2_pr/npn13G2.sym} 920 0 0 0 {name=QSW1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 -30 0 1 {name=p116 sig_type=std_logic lab=OSW}
C {lab_pin.sym} 900 0 0 0 {name=p117 sig_type=std_logic lab=OSW}
C {lab_pin.sym} 940 30 0 1 {name=p118 sig_type=std_logic lab=SW1}
C {lab_pin.sym} 940 0 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 100 0 0 {name=QSW2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 70 0 1 {name=p120 sig_type=std_logic lab=SW1}
C {lab_pin.sym} 900 100 0 0 {name=p121 sig_type=std_logic lab=SW1}
C {lab_pin.sym} 940 130 0 1 {name=p122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 100 0 1 {name=p123 sig_type=std_logic lab=VSS}
T {CAS REFERENCE} 1160 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MCASH l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=p124 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1180 -400 0 0 {name=p125 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 -370 0 1 {name=p126 sig_type=std_logic lab=HCAS}
C {lab_pin.sym} 1220 -400 0 1 {name=p127 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MCASD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=p128 sig_type=std_logic lab=HCAS}
C {lab_pin.sym} 1180 -300 0 0 {name=p129 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1220 -270 0 1 {name=p130 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1220 -300 0 1 {name=p131 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MCASN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=p132 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1180 -200 0 0 {name=p133 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 -170 0 1 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=p135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -300 0 0 {name=MCASM l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 1 {name=p136 sig_type=std_logic lab=HCAS}
C {lab_pin.sym} 1300 -300 0 0 {name=p137 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1340 -270 0 1 {name=p138 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1340 -300 0 1 {name=p139 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -150 0 0 {name=MCASR l=0.45u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -180 0 1 {name=p140 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1300 -150 0 0 {name=p141 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1340 -120 0 1 {name=p142 sig_type=std_logic lab=RCAS}
C {lab_pin.sym} 1340 -150 0 1 {name=p143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -300 0 0 {name=MCASF l=0.45u w=200u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -330 0 1 {name=p144 sig_type=std_logic lab=HCAS}
C {lab_pin.sym} 1420 -300 0 0 {name=p145 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1460 -270 0 1 {name=p146 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 1460 -300 0 1 {name=p147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -150 0 0 {name=MCASS l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -180 0 1 {name=p148 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 1420 -150 0 0 {name=p149 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1460 -120 0 1 {name=p150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -150 0 1 {name=p151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MCASP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=p152 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 1420 0 0 0 {name=p153 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1460 30 0 1 {name=p154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=p155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 -150 0 0 {name=CCASW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1540 -180 0 0 {name=p156 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 1540 -120 0 0 {name=p157 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 0 0 0 {name=QCAS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 -30 0 1 {name=p158 sig_type=std_logic lab=OCAS}
C {lab_pin.sym} 1300 0 0 0 {name=p159 sig_type=std_logic lab=OCAS}
C {lab_pin.sym} 1340 30 0 1 {name=p160 sig_type=std_logic lab=MCAS}
C {lab_pin.sym} 1340 0 0 1 {name=p161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 100 0 0 {name=QCAS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 70 0 1 {name=p162 sig_type=std_logic lab=MCAS}
C {lab_pin.sym} 1300 100 0 0 {name=p163 sig_type=std_logic lab=MCAS}
C {lab_pin.sym} 1340 130 0 1 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 100 0 1 {name=p165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1360 -60 0 0 {name=RCASO w=1e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -90 0 0 {name=p166 sig_type=std_logic lab=RCAS}
C {lab_pin.sym} 1360 -30 0 0 {name=p167 sig_type=std_logic lab=OCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -200 0 0 {name=MCASG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 1 {name=p168 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1240 -200 0 0 {name=p169 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 -170 0 1 {name=p170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -200 0 1 {name=p171 sig_type=std_logic lab=VSS}
T {headers open every branch when EN is low, and pull-downs ground every gate and output} 300 300 0 0 0.2 0.2 {}
T {pmos mirrors 1:4, so the diode takes a quarter} 300 320 0 0 0.2 0.2 {}
T {DRV and SW: npn emitter followers one Vbe below a two-diode stack, about 26 ohm at 1 mA} 300 340 0 0 0.2 0.2 {}
T {nmos cascodes hold those follower collectors near their stacks, so no HBT sees VBIAS} 300 360 0 0 0.2 0.2 {}
T {sinks 400 uA keep the npn followers on at idle} 300 380 0 0 0.2 0.2 {}
T {CAS: a wide sg13_hv source follower, its stack too tall for an npn follower and a cascode under VBIAS = 3.0 V} 300 400 0 0 0.2 0.2 {}
T {rppd offsets of I x R lift each level above its diodes} 300 420 0 0 0.2 0.2 {}
T {DRV: 2 Vbe at 100 uA plus 80 mV, minus one Vbe} 400 -560 0 0 0.2 0.2 {}
T {SW: 2 Vbe at 100 uA plus 15 mV, minus one Vbe} 800 -560 0 0 0.2 0.2 {}
T {CAS: two Vbe at 50 uA plus 50 mV, through a source follower} 1200 -560 0 0 0.2 0.2 {}
