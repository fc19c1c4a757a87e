v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VBIAS}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VB_PRE}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VB_DRV}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VB_SW}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VB_CAS}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {ENABLE} -160 -700 0 0 0.2 0.2 {}
T {ENP kicks CSW and GCAS by about one Vbe through CKSW and CKCAS, in place of a precharge window} -160 -680 0 0 0.2 0.2 {}
T {HOLDD releases the driver and pre-driver C nodes about 1 ns after EN rises, and their feed RCs keep both stages about 2 ns behind the switch} -160 -660 0 0 0.2 0.2 {}
T {HOLDS follows ENB within 0.1 ns} -160 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -580 0 0 {name=MENN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -140 -610 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -180 -580 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} -140 -550 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -580 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -580 0 0 {name=MENP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -610 0 1 {name=l5 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -20 -580 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -550 0 1 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -580 0 1 {name=l8 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -580 0 0 {name=MEPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 180 -610 0 1 {name=l9 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 140 -580 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 -550 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -580 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -580 0 0 {name=MEPP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 340 -610 0 1 {name=l13 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 300 -580 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 340 -550 0 1 {name=l15 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 340 -580 0 1 {name=l16 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rhigh.sym} 480 -580 0 0 {name=RDLYS w=0.5e-6 l=1.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -610 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 480 -550 0 0 {name=l18 sig_type=std_logic lab=HOLDS}
C {sg13g2_pr/rhigh.sym} -160 -440 0 0 {name=RDLYD w=0.5e-6 l=1.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -470 0 0 {name=l19 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -160 -410 0 0 {name=l20 sig_type=std_logic lab=HOLDD}
C {sg13g2_pr/cap_rfcmim.sym} 0 -440 0 0 {name=CDLYD model=cap_rfcmim w=8e-6 l=8e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 0 -470 0 0 {name=l21 sig_type=std_logic lab=HOLDD}
C {lab_pin.sym} 0 -410 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 -440 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {REFERENCE AND PMOS LINE} -160 -300 0 0 0.2 0.2 {}
T {IREF flows through MREF also when disabled, so it is steered to VSS} -160 -280 0 0 0.2 0.2 {}
T {RPU holds PG at VBIAS while MNPS is open and takes 2% of the 50 uA line} -160 -260 0 0 0.2 0.2 {}
T {CKPG pulls PG down at the enable edge, which lifts every copy for about 1 ns} -160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -180 0 0 {name=MREF l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -140 -210 0 1 {name=l24 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -180 -180 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -140 -150 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -180 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=MNP l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.7e-12 as=1.7e-12 pd=1.068e-05 ps=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -210 0 1 {name=l28 sig_type=std_logic lab=NPD}
C {lab_pin.sym} -20 -180 0 0 {name=l29 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -180 0 0 {name=MNPS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 180 -210 0 1 {name=l32 sig_type=std_logic lab=PG}
C {lab_pin.sym} 140 -180 0 0 {name=l33 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 180 -150 0 1 {name=l34 sig_type=std_logic lab=NPD}
C {lab_pin.sym} 180 -180 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -180 0 0 {name=MPD l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.53e-12 as=1.53e-12 pd=9.68e-06 ps=9.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 340 -210 0 1 {name=l36 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 300 -180 0 0 {name=l37 sig_type=std_logic lab=PG}
C {lab_pin.sym} 340 -150 0 1 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 340 -180 0 1 {name=l39 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rhigh.sym} 480 -180 0 0 {name=RPU w=0.5e-6 l=340e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -210 0 0 {name=l40 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 480 -150 0 0 {name=l41 sig_type=std_logic lab=PG}
C {sg13g2_pr/cap_rfcmim.sym} -160 -40 0 0 {name=CKPG model=cap_rfcmim w=6e-6 l=6e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} -160 -70 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -160 -10 0 0 {name=l43 sig_type=std_logic lab=PG}
C {lab_pin.sym} -190 -40 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {PRE MIRROR} -160 100 0 0 0.2 0.2 {}
T {QRPRE at 283 uA, the density of 8 x Nx=5 at 12 mA} -160 120 0 0 0.2 0.2 {}
T {RBPRE is 40 x the 100 ohm feed of pa_predriver, so both base drops match} -160 140 0 0 0.2 0.2 {}
T {RS lifts the gate of MF about 0.75 V above the follower base} -160 160 0 0 0.2 0.2 {}
T {RDPRE discharges VB_PRE while disabled} -160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 220 0 0 {name=MPPRE l=0.45u w=25.43u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.832e-12 as=5.785e-12 pd=2.847e-05 ps=3.543e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -140 190 0 1 {name=l45 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -180 220 0 0 {name=l46 sig_type=std_logic lab=PG}
C {lab_pin.sym} -140 250 0 1 {name=l47 sig_type=std_logic lab=PPRE}
C {lab_pin.sym} -140 220 0 1 {name=l48 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RSPRE w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l49 sig_type=std_logic lab=PPRE}
C {lab_pin.sym} 0 250 0 0 {name=l50 sig_type=std_logic lab=CPRE}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 220 0 0 {name=MFPRE l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 180 190 0 1 {name=l51 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 140 220 0 0 {name=l52 sig_type=std_logic lab=PPRE}
C {lab_pin.sym} 180 250 0 1 {name=l53 sig_type=std_logic lab=FPRE}
C {lab_pin.sym} 180 220 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 220 0 0 {name=QFPRE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 190 0 1 {name=l55 sig_type=std_logic lab=FPRE}
C {lab_pin.sym} 300 220 0 0 {name=l56 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 340 250 0 1 {name=l57 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 340 220 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 220 0 0 {name=MCPRE l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 190 0 1 {name=l59 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 460 220 0 0 {name=l60 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 500 250 0 1 {name=l61 sig_type=std_logic lab=KPRE}
C {lab_pin.sym} 500 220 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -160 360 0 0 {name=QRPRE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -140 330 0 1 {name=l63 sig_type=std_logic lab=KPRE}
C {lab_pin.sym} -180 360 0 0 {name=l64 sig_type=std_logic lab=RPRE}
C {lab_pin.sym} -140 390 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 360 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RBPRE w=0.5e-6 l=125.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l67 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 0 390 0 0 {name=l68 sig_type=std_logic lab=RPRE}
C {sg13g2_pr/cap_rfcmim.sym} 160 360 0 0 {name=CMPRE model=cap_rfcmim w=13e-6 l=13e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 160 330 0 0 {name=l69 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 160 390 0 0 {name=l70 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 130 360 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 360 0 0 {name=MCDPRE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 340 330 0 1 {name=l72 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 300 360 0 0 {name=l73 sig_type=std_logic lab=HOLDD}
C {lab_pin.sym} 340 390 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 360 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 480 360 0 0 {name=CKPRE model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 480 330 0 0 {name=l76 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 480 390 0 0 {name=l77 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 450 360 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -160 500 0 0 {name=RDPRE w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 470 0 0 {name=l79 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} -160 530 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CWPRE model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l81 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 0 530 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {DRV MIRROR} 700 100 0 0 0.2 0.2 {}
T {QRDRV at 228 uA, the density of 10 x Nx=5 at 12 mA} 700 120 0 0 0.2 0.2 {}
T {RBDRV is 50 x the 50 ohm feed of pa_driver} 700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 220 0 0 {name=MPDRV l=0.45u w=20.56u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.906e-12 as=4.934e-12 pd=2.284e-05 ps=3.029e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 190 0 1 {name=l83 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 680 220 0 0 {name=l84 sig_type=std_logic lab=PG}
C {lab_pin.sym} 720 250 0 1 {name=l85 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 720 220 0 1 {name=l86 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rppd.sym} 860 220 0 0 {name=RSDRV w=0.5e-6 l=5.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 190 0 0 {name=l87 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 860 250 0 0 {name=l88 sig_type=std_logic lab=CDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 220 0 0 {name=MFDRV l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1040 190 0 1 {name=l89 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1000 220 0 0 {name=l90 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 1040 250 0 1 {name=l91 sig_type=std_logic lab=FDRV}
C {lab_pin.sym} 1040 220 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1180 220 0 0 {name=QFDRV model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 190 0 1 {name=l93 sig_type=std_logic lab=FDRV}
C {lab_pin.sym} 1160 220 0 0 {name=l94 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 1200 250 0 1 {name=l95 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 1200 220 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 220 0 0 {name=MCDRV l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1360 190 0 1 {name=l97 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 1320 220 0 0 {name=l98 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 1360 250 0 1 {name=l99 sig_type=std_logic lab=KDRV}
C {lab_pin.sym} 1360 220 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 360 0 0 {name=QRDRV model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 330 0 1 {name=l101 sig_type=std_logic lab=KDRV}
C {lab_pin.sym} 680 360 0 0 {name=l102 sig_type=std_logic lab=RDRV}
C {lab_pin.sym} 720 390 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 860 360 0 0 {name=RBDRV w=0.5e-6 l=98.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 330 0 0 {name=l105 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 860 390 0 0 {name=l106 sig_type=std_logic lab=RDRV}
C {sg13g2_pr/cap_rfcmim.sym} 1020 360 0 0 {name=CMDRV model=cap_rfcmim w=13e-6 l=13e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l107 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 1020 390 0 0 {name=l108 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 990 360 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 360 0 0 {name=MCDDRV l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1200 330 0 1 {name=l110 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 1160 360 0 0 {name=l111 sig_type=std_logic lab=HOLDD}
C {lab_pin.sym} 1200 390 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 360 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1340 360 0 0 {name=RDDRV w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 330 0 0 {name=l114 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 1340 390 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 500 0 0 {name=CWDRV model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l116 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 700 530 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {SW MIRROR} 1560 100 0 0 0.2 0.2 {}
T {QRSW at 132 uA, the density of 144 emitters at 20 mA} 1560 120 0 0 0.2 0.2 {}
T {RBSW is 144 x the 20 ohm feed of pa_interstage} 1560 140 0 0 0.2 0.2 {}
T {RESW is only about 30 ohm, so the follower can charge the switch bases quickly at wake-up. RSKSW keeps the follower on after the overshoot} 1560 160 0 0 0.2 0.2 {}
T {RCSW returns CSW to VSS while disabled, so the kick starts from a known level} 1560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=MPSW l=0.45u w=11.92u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.265e-12 as=3.159e-12 pd=1.344e-05 ps=2e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1580 190 0 1 {name=l118 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1540 220 0 0 {name=l119 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1580 250 0 1 {name=l120 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 1580 220 0 1 {name=l121 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rppd.sym} 1720 220 0 0 {name=RSSW w=0.5e-6 l=10.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 190 0 0 {name=l122 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 1720 250 0 0 {name=l123 sig_type=std_logic lab=CSW}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 220 0 0 {name=MFSW l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.9e-11 as=2.2e-11 pd=0.0001038 ps=0.0001244
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1900 190 0 1 {name=l124 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1860 220 0 0 {name=l125 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 1900 250 0 1 {name=l126 sig_type=std_logic lab=FSW}
C {lab_pin.sym} 1900 220 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2040 220 0 0 {name=QFSW model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2060 190 0 1 {name=l128 sig_type=std_logic lab=FSW}
C {lab_pin.sym} 2020 220 0 0 {name=l129 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 2060 250 0 1 {name=l130 sig_type=std_logic lab=ESW}
C {lab_pin.sym} 2060 220 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 2200 220 0 0 {name=RESW w=0.5e-6 l=2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 190 0 0 {name=l132 sig_type=std_logic lab=ESW}
C {lab_pin.sym} 2200 250 0 0 {name=l133 sig_type=std_logic lab=VB_SW}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 360 0 0 {name=MCSW l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1580 330 0 1 {name=l134 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1540 360 0 0 {name=l135 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1580 390 0 1 {name=l136 sig_type=std_logic lab=KSW}
C {lab_pin.sym} 1580 360 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1720 360 0 0 {name=QRSW model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1740 330 0 1 {name=l138 sig_type=std_logic lab=KSW}
C {lab_pin.sym} 1700 360 0 0 {name=l139 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 1740 390 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 360 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1880 360 0 0 {name=RBSW w=0.5e-6 l=5.39e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 330 0 0 {name=l142 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1880 390 0 0 {name=l143 sig_type=std_logic lab=RSW}
C {sg13g2_pr/cap_rfcmim.sym} 2040 360 0 0 {name=CMSW model=cap_rfcmim w=16e-6 l=16e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 2040 330 0 0 {name=l144 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 2040 390 0 0 {name=l145 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 2010 360 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 360 0 0 {name=MBDSW l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 330 0 1 {name=l147 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 2180 360 0 0 {name=l148 sig_type=std_logic lab=HOLDS}
C {lab_pin.sym} 2220 390 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 360 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1560 500 0 0 {name=RSKSW w=0.5e-6 l=6.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 470 0 0 {name=l151 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1560 530 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1720 500 0 0 {name=RCSW w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 470 0 0 {name=l153 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1720 530 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1880 500 0 0 {name=CKSW model=cap_rfcmim w=14e-6 l=14e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1880 470 0 0 {name=l155 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1880 530 0 0 {name=l156 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1850 500 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2040 500 0 0 {name=CWSW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2040 470 0 0 {name=l158 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 2040 530 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {CASCODE REFERENCE} 700 -700 0 0 0.2 0.2 {}
T {Vbe multiplier, VB_CAS is (1 + R1CAS/R2CAS) times the Vbe of QRCAS at 75 uA} 700 -680 0 0 0.2 0.2 {}
T {MDCAS is a pmos in the VBIAS well, so its larger threshold keeps the Vce of QRCAS low} 700 -660 0 0 0.2 0.2 {}
T {RECAS degenerates QRCAS by about 50 mV} 700 -640 0 0 0.2 0.2 {}
T {CFCAS and CBCAS divide about as R1CAS and R2CAS do, so the loop sees a kick on VB_CAS at once} 1500 -700 0 0 0.2 0.2 {}
T {CBCAS brings the capacitive ratio within 1% of the resistive one} 1500 -680 0 0 0.2 0.2 {}
T {CECAS bypasses RECAS, so QRCAS has its full gm in the loop at a few hundred MHz} 1500 -660 0 0 0.2 0.2 {}
T {RSKCAS and the divider keep MFCAS at 73 to 110 uA, because a source follower sinks no more than its standing current} 1500 -640 0 0 0.2 0.2 {}
T {RISCAS (110 ohm) isolates the follower from the 1.2 pF of core base MIMs; CFCAS takes the loop's fast feedback from the follower side, R1CAS the DC from VB_CAS, so its drop is regulated out} 1500 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -580 0 0 {name=MPCAS l=0.45u w=6.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.295e-12 as=2.295e-12 pd=1.418e-05 ps=1.418e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -610 0 1 {name=l160 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 680 -580 0 0 {name=l161 sig_type=std_logic lab=PG}
C {lab_pin.sym} 720 -550 0 1 {name=l162 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 720 -580 0 1 {name=l163 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -580 0 0 {name=MDCAS l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 880 -610 0 1 {name=l164 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 840 -580 0 0 {name=l165 sig_type=std_logic lab=KCAS}
C {lab_pin.sym} 880 -550 0 1 {name=l166 sig_type=std_logic lab=KCAS}
C {lab_pin.sym} 880 -580 0 1 {name=l167 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/npn13G2.sym} 1020 -580 0 0 {name=QRCAS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 -610 0 1 {name=l168 sig_type=std_logic lab=KCAS}
C {lab_pin.sym} 1000 -580 0 0 {name=l169 sig_type=std_logic lab=BCAS}
C {lab_pin.sym} 1040 -550 0 1 {name=l170 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1040 -580 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {MKCAS holds KCAS at VSS while disabled, because the VBIAS well of MDCAS couples it up during a supply ramp} 700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -580 0 0 {name=MKCAS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -610 0 1 {name=l250 sig_type=std_logic lab=KCAS}
C {lab_pin.sym} 1480 -580 0 0 {name=l251 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 -550 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -580 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1180 -580 0 0 {name=RECAS w=0.5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -610 0 0 {name=l172 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1180 -550 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1340 -580 0 0 {name=R1CAS w=0.5e-6 l=5.76e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -610 0 0 {name=l174 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 1340 -550 0 0 {name=l175 sig_type=std_logic lab=BCAS}
C {sg13g2_pr/rhigh.sym} 700 -440 0 0 {name=R2CAS w=0.5e-6 l=13.85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -470 0 0 {name=l176 sig_type=std_logic lab=BCAS}
C {lab_pin.sym} 700 -410 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -440 0 0 {name=MFCAS l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.14e-11 as=1.44e-11 pd=6.228e-05 ps=8.288e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 880 -470 0 1 {name=l178 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 840 -440 0 0 {name=l179 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 880 -410 0 1 {name=l180 sig_type=std_logic lab=FCAS}
C {lab_pin.sym} 880 -440 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1020 -440 0 0 {name=CFCAS model=cap_rfcmim w=16e-6 l=16e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 0 {name=l182 sig_type=std_logic lab=BCAS}
C {lab_pin.sym} 1020 -410 0 0 {name=l183 sig_type=std_logic lab=FCAS}
C {lab_pin.sym} 990 -440 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -440 0 0 {name=MGCAS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1200 -470 0 1 {name=l185 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1160 -440 0 0 {name=l186 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1200 -410 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -440 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1340 -440 0 0 {name=CKCAS model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1340 -470 0 0 {name=l189 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1340 -410 0 0 {name=l190 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1310 -440 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=CWCAS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=l192 sig_type=std_logic lab=FCAS}
C {lab_pin.sym} 700 -270 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 860 -300 0 0 {name=RSKCAS w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -330 0 0 {name=l194 sig_type=std_logic lab=FCAS}
C {lab_pin.sym} 860 -270 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1020 -300 0 0 {name=CBCAS model=cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l196 sig_type=std_logic lab=BCAS}
C {lab_pin.sym} 1020 -270 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 -300 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1180 -300 0 0 {name=CECAS model=cap_rfcmim w=26e-6 l=26e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l199 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1180 -270 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 -300 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1340 -300 0 0 {name=RISCAS w=3e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -330 0 0 {name=l202 sig_type=std_logic lab=FCAS}
C {lab_pin.sym} 1340 -270 0 0 {name=l203 sig_type=std_logic lab=VB_CAS}
