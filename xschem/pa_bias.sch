v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=EN}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VBIAS}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=VB_PRE}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=VB_DRV}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VB_SW}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=VB_CAS}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=VSS}
T {ENABLE LOGIC} -160 -640 0 0 0.2 0.2 {}
T {ENC rises with EN and falls one delay later, ENS rises one delay later and falls with EN} -160 -620 0 0 0.2 0.2 {}
T {RDLY into MDLYC sets the delay, about 0.8 ns at tt} -160 -600 0 0 0.2 0.2 {}
T {REFERENCE AND PMOS LINE} -160 -260 0 0 0.2 0.2 {}
T {IREF flows through MREF also when disabled, so the gate line is ready at enable} -160 -240 0 0 0.2 0.2 {}
T {MPD carries 100 uA, the copies use L 0.45 um so PG settles within about 1 ns} -160 -220 0 0 0.2 0.2 {}
T {PRE MIRROR} -160 40 0 0 0.2 0.2 {}
T {QRPRE at 300 uA, the density of 8 x Nx=5 at 12 mA} -160 60 0 0 0.2 0.2 {}
T {RBPRE is 40 x the 100 ohm feed of pa_predriver, so both base drops match} -160 80 0 0 0.2 0.2 {}
T {DRV MIRROR} 480 40 0 0 0.2 0.2 {}
T {QRDRV at 240 uA, the density of 10 x Nx=5 at 12 mA} 480 60 0 0 0.2 0.2 {}
T {RBDRV is 50 x the 50 ohm feed of pa_driver} 480 80 0 0 0.2 0.2 {}
T {SW MIRROR} 1120 40 0 0 0.2 0.2 {}
T {QRSW at 139 uA, the density of 144 emitters at 20 mA} 1120 60 0 0 0.2 0.2 {}
T {RBSW is 144 x the 20 ohm feed of pa_interstage} 1120 80 0 0 0.2 0.2 {}
T {MFSW and QFSW Nx=2 carry about 1 mA of rectified base current} 1120 100 0 0 0.2 0.2 {}
T {MSSW sinks 40 uA, so the follower stays on after the wake-up overshoot} 1120 120 0 0 0.2 0.2 {}
T {RS lifts the gate of MF about 0.75 V above the follower base, so QF stays out of saturation} -160 700 0 0 0.2 0.2 {}
T {MC holds the reference collector near 0.6 V, MD clamps P while the window charges C} -160 720 0 0 0.2 0.2 {}
T {MQ charges CM to one Vbe in the rise window (EN high, ENDP low) while MBD holds VB low} -160 740 0 0 0.2 0.2 {}
T {CASCODE REFERENCE} 1760 -60 0 0 0.2 0.2 {}
T {two Vbe at 8 uA per emitter, 1.45 V at tt, regulated through the source follower MFCAS} 1760 -40 0 0 0.2 0.2 {}
T {own header and pmos line, so the level comes up first and goes down last} 1760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MEN1P l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MEN1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -500 0 0 {name=MEN2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 -530 0 1 {name=l9 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 100 -500 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 140 -470 0 1 {name=l11 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 140 -500 0 1 {name=l12 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -400 0 0 {name=MEN2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 -430 0 1 {name=l13 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 100 -400 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 140 -370 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 240 -500 0 0 {name=RDLY w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -530 0 0 {name=l17 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 240 -470 0 0 {name=l18 sig_type=std_logic lab=DLY}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -380 0 0 {name=MDLYC l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 260 -410 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -380 0 0 {name=l20 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 260 -350 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -380 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -500 0 0 {name=MEN3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 380 -530 0 1 {name=l23 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 340 -500 0 0 {name=l24 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 380 -470 0 1 {name=l25 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 380 -500 0 1 {name=l26 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -400 0 0 {name=MEN3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 380 -430 0 1 {name=l27 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 340 -400 0 0 {name=l28 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 380 -370 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -400 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -500 0 0 {name=MEN4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 -530 0 1 {name=l31 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 460 -500 0 0 {name=l32 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 500 -470 0 1 {name=l33 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 500 -500 0 1 {name=l34 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -400 0 0 {name=MEN4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 -430 0 1 {name=l35 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 460 -400 0 0 {name=l36 sig_type=std_logic lab=ENDB}
C {lab_pin.sym} 500 -370 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -400 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=MSNA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -530 0 1 {name=l39 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 580 -500 0 0 {name=l40 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 620 -470 0 1 {name=l41 sig_type=std_logic lab=ENSB}
C {lab_pin.sym} 620 -500 0 1 {name=l42 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -500 0 0 {name=MSNB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 -530 0 1 {name=l43 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 700 -500 0 0 {name=l44 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 740 -470 0 1 {name=l45 sig_type=std_logic lab=ENSB}
C {lab_pin.sym} 740 -500 0 1 {name=l46 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=MSNC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -430 0 1 {name=l47 sig_type=std_logic lab=ENSB}
C {lab_pin.sym} 580 -400 0 0 {name=l48 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 620 -370 0 1 {name=l49 sig_type=std_logic lab=SNX}
C {lab_pin.sym} 620 -400 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -400 0 0 {name=MSND l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 -430 0 1 {name=l51 sig_type=std_logic lab=SNX}
C {lab_pin.sym} 700 -400 0 0 {name=l52 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 740 -370 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -400 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -500 0 0 {name=MEN5P l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44e-12 as=5.44e-12 pd=3.268e-05 ps=3.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 860 -530 0 1 {name=l55 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 820 -500 0 0 {name=l56 sig_type=std_logic lab=ENSB}
C {lab_pin.sym} 860 -470 0 1 {name=l57 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 860 -500 0 1 {name=l58 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -400 0 0 {name=MEN5N l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 860 -430 0 1 {name=l59 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 820 -400 0 0 {name=l60 sig_type=std_logic lab=ENSB}
C {lab_pin.sym} 860 -370 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -400 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -500 0 0 {name=MCNA l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 -530 0 1 {name=l63 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 940 -500 0 0 {name=l64 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 980 -470 0 1 {name=l65 sig_type=std_logic lab=CNX}
C {lab_pin.sym} 980 -500 0 1 {name=l66 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -500 0 0 {name=MCNB l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1100 -530 0 1 {name=l67 sig_type=std_logic lab=CNX}
C {lab_pin.sym} 1060 -500 0 0 {name=l68 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 1100 -470 0 1 {name=l69 sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 1100 -500 0 1 {name=l70 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -400 0 0 {name=MCNC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 -430 0 1 {name=l71 sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 940 -400 0 0 {name=l72 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 980 -370 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -400 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -400 0 0 {name=MCND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1100 -430 0 1 {name=l75 sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 1060 -400 0 0 {name=l76 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 1100 -370 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -400 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=MEN6P l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -530 0 1 {name=l79 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1180 -500 0 0 {name=l80 sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 1220 -470 0 1 {name=l81 sig_type=std_logic lab=ENC}
C {lab_pin.sym} 1220 -500 0 1 {name=l82 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MEN6N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -430 0 1 {name=l83 sig_type=std_logic lab=ENC}
C {lab_pin.sym} 1180 -400 0 0 {name=l84 sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 1220 -370 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MREF l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -130 0 1 {name=l87 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -100 0 0 {name=l88 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -70 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -100 0 0 {name=MNP l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 -130 0 1 {name=l91 sig_type=std_logic lab=NPD}
C {lab_pin.sym} 100 -100 0 0 {name=l92 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 140 -70 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -100 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -200 0 0 {name=MNPS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 -230 0 1 {name=l95 sig_type=std_logic lab=PG}
C {lab_pin.sym} 100 -200 0 0 {name=l96 sig_type=std_logic lab=ENC}
C {lab_pin.sym} 140 -170 0 1 {name=l97 sig_type=std_logic lab=NPD}
C {lab_pin.sym} 140 -200 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=MPD l=0.45u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.06e-12 as=3.06e-12 pd=1.868e-05 ps=1.868e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 260 -230 0 1 {name=l99 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 220 -200 0 0 {name=l100 sig_type=std_logic lab=PG}
C {lab_pin.sym} 260 -170 0 1 {name=l101 sig_type=std_logic lab=PG}
C {lab_pin.sym} 260 -200 0 1 {name=l102 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -200 0 0 {name=MPU l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 380 -230 0 1 {name=l103 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 340 -200 0 0 {name=l104 sig_type=std_logic lab=ENC}
C {lab_pin.sym} 380 -170 0 1 {name=l105 sig_type=std_logic lab=PG}
C {lab_pin.sym} 380 -200 0 1 {name=l106 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPPRE l=0.45u w=25.43u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.832e-12 as=5.785e-12 pd=2.847e-05 ps=3.543e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 170 0 1 {name=l107 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l108 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 230 0 1 {name=l109 sig_type=std_logic lab=PPRE}
C {lab_pin.sym} 20 200 0 1 {name=l110 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rppd.sym} -120 300 0 0 {name=RSPRE w=0.5e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 270 0 0 {name=l111 sig_type=std_logic lab=PPRE}
C {lab_pin.sym} -120 330 0 0 {name=l112 sig_type=std_logic lab=CPRE}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 300 0 0 {name=MDPRE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -220 270 0 1 {name=l113 sig_type=std_logic lab=PPRE}
C {lab_pin.sym} -260 300 0 0 {name=l114 sig_type=std_logic lab=PPRE}
C {lab_pin.sym} -220 330 0 1 {name=l115 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} -220 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 300 0 0 {name=MFPRE l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 140 270 0 1 {name=l117 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 100 300 0 0 {name=l118 sig_type=std_logic lab=PPRE}
C {lab_pin.sym} 140 330 0 1 {name=l119 sig_type=std_logic lab=FPRE}
C {lab_pin.sym} 140 300 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 400 0 0 {name=QFPRE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 370 0 1 {name=l121 sig_type=std_logic lab=FPRE}
C {lab_pin.sym} 100 400 0 0 {name=l122 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 140 430 0 1 {name=l123 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 140 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MCPRE l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 370 0 1 {name=l125 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} -20 400 0 0 {name=l126 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 20 430 0 1 {name=l127 sig_type=std_logic lab=KPRE}
C {lab_pin.sym} 20 400 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QRPRE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 1 {name=l129 sig_type=std_logic lab=KPRE}
C {lab_pin.sym} -20 500 0 0 {name=l130 sig_type=std_logic lab=RPRE}
C {lab_pin.sym} 20 530 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 120 500 0 0 {name=RBPRE w=0.5e-6 l=7.57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 470 0 0 {name=l133 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 120 530 0 0 {name=l134 sig_type=std_logic lab=RPRE}
C {sg13g2_pr/cap_rfcmim.sym} 240 400 0 0 {name=CMPRE model=cap_rfcmim w=13e-6 l=13e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l135 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 240 430 0 0 {name=l136 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 210 400 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 100 0 0 {name=MQPREA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 260 70 0 1 {name=l138 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 220 100 0 0 {name=l139 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 260 130 0 1 {name=l140 sig_type=std_logic lab=QPRE}
C {lab_pin.sym} 260 100 0 1 {name=l141 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=MQPREB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 260 170 0 1 {name=l142 sig_type=std_logic lab=QPRE}
C {lab_pin.sym} 220 200 0 0 {name=l143 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 260 230 0 1 {name=l144 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 260 200 0 1 {name=l145 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 400 0 0 {name=MCDPRE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 380 370 0 1 {name=l146 sig_type=std_logic lab=CPRE}
C {lab_pin.sym} 340 400 0 0 {name=l147 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 430 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 500 0 0 {name=MBDPRE l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 380 470 0 1 {name=l150 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 340 500 0 0 {name=l151 sig_type=std_logic lab=ENSB}
C {lab_pin.sym} 380 530 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 500 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 500 0 0 {name=CWPRE model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l154 sig_type=std_logic lab=VB_PRE}
C {lab_pin.sym} 480 530 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MPDRV l=0.45u w=20.56u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.906e-12 as=4.934e-12 pd=2.284e-05 ps=3.029e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 660 170 0 1 {name=l156 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 620 200 0 0 {name=l157 sig_type=std_logic lab=PG}
C {lab_pin.sym} 660 230 0 1 {name=l158 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 660 200 0 1 {name=l159 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=RSDRV w=0.5e-6 l=5.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 270 0 0 {name=l160 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 520 330 0 0 {name=l161 sig_type=std_logic lab=CDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MDDRV l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 270 0 1 {name=l162 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 380 300 0 0 {name=l163 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 420 330 0 1 {name=l164 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 420 300 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 300 0 0 {name=MFDRV l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 780 270 0 1 {name=l166 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 740 300 0 0 {name=l167 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 780 330 0 1 {name=l168 sig_type=std_logic lab=FDRV}
C {lab_pin.sym} 780 300 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 760 400 0 0 {name=QFDRV model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 370 0 1 {name=l170 sig_type=std_logic lab=FDRV}
C {lab_pin.sym} 740 400 0 0 {name=l171 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 780 430 0 1 {name=l172 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 780 400 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 0 {name=MCDRV l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
ad=7.6e-12 as=9.1e-12 pd=4.304e-05 ps=5.364e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 660 370 0 1 {name=l174 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 620 400 0 0 {name=l175 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 660 430 0 1 {name=l176 sig_type=std_logic lab=KDRV}
C {lab_pin.sym} 660 400 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 500 0 0 {name=QRDRV model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 470 0 1 {name=l178 sig_type=std_logic lab=KDRV}
C {lab_pin.sym} 620 500 0 0 {name=l179 sig_type=std_logic lab=RDRV}
C {lab_pin.sym} 660 530 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 500 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 760 500 0 0 {name=RBDRV w=0.5e-6 l=4.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 470 0 0 {name=l182 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 760 530 0 0 {name=l183 sig_type=std_logic lab=RDRV}
C {sg13g2_pr/cap_rfcmim.sym} 880 400 0 0 {name=CMDRV model=cap_rfcmim w=13e-6 l=13e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 880 370 0 0 {name=l184 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 880 430 0 0 {name=l185 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 850 400 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=MQDRVA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 900 70 0 1 {name=l187 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 860 100 0 0 {name=l188 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 900 130 0 1 {name=l189 sig_type=std_logic lab=QDRV}
C {lab_pin.sym} 900 100 0 1 {name=l190 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=MQDRVB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 900 170 0 1 {name=l191 sig_type=std_logic lab=QDRV}
C {lab_pin.sym} 860 200 0 0 {name=l192 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 900 230 0 1 {name=l193 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 900 200 0 1 {name=l194 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MCDDRV l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 370 0 1 {name=l195 sig_type=std_logic lab=CDRV}
C {lab_pin.sym} 980 400 0 0 {name=l196 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 430 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MBDDRV l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 470 0 1 {name=l199 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 980 500 0 0 {name=l200 sig_type=std_logic lab=ENSB}
C {lab_pin.sym} 1020 530 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 500 0 0 {name=CWDRV model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l203 sig_type=std_logic lab=VB_DRV}
C {lab_pin.sym} 1120 530 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=MPSW l=0.45u w=11.92u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.265e-12 as=3.159e-12 pd=1.344e-05 ps=2e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1300 170 0 1 {name=l205 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1260 200 0 0 {name=l206 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1300 230 0 1 {name=l207 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 1300 200 0 1 {name=l208 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/rppd.sym} 1160 300 0 0 {name=RSSW w=0.5e-6 l=10.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 270 0 0 {name=l209 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 1160 330 0 0 {name=l210 sig_type=std_logic lab=CSW}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 300 0 0 {name=MDSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1060 270 0 1 {name=l211 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 1020 300 0 0 {name=l212 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 1060 330 0 1 {name=l213 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1060 300 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MFSW l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.9e-11 as=2.2e-11 pd=0.0001038 ps=0.0001244
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 270 0 1 {name=l215 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1380 300 0 0 {name=l216 sig_type=std_logic lab=PSW}
C {lab_pin.sym} 1420 330 0 1 {name=l217 sig_type=std_logic lab=FSW}
C {lab_pin.sym} 1420 300 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QFSW model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1420 370 0 1 {name=l219 sig_type=std_logic lab=FSW}
C {lab_pin.sym} 1380 400 0 0 {name=l220 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1420 430 0 1 {name=l221 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1420 400 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 400 0 0 {name=MCSW l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1300 370 0 1 {name=l223 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1260 400 0 0 {name=l224 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1300 430 0 1 {name=l225 sig_type=std_logic lab=KSW}
C {lab_pin.sym} 1300 400 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 500 0 0 {name=QRSW model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 470 0 1 {name=l227 sig_type=std_logic lab=KSW}
C {lab_pin.sym} 1260 500 0 0 {name=l228 sig_type=std_logic lab=RSW}
C {lab_pin.sym} 1300 530 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 500 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=RBSW w=0.5e-6 l=5.39e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 470 0 0 {name=l231 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1400 530 0 0 {name=l232 sig_type=std_logic lab=RSW}
C {sg13g2_pr/cap_rfcmim.sym} 1520 400 0 0 {name=CMSW model=cap_rfcmim w=24e-6 l=24e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l233 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1520 430 0 0 {name=l234 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1490 400 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 100 0 0 {name=MQSWA l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.08e-12 as=4.08e-12 pd=2.468e-05 ps=2.468e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 70 0 1 {name=l236 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1500 100 0 0 {name=l237 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1540 130 0 1 {name=l238 sig_type=std_logic lab=QSW}
C {lab_pin.sym} 1540 100 0 1 {name=l239 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 200 0 0 {name=MQSWB l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.08e-12 as=4.08e-12 pd=2.468e-05 ps=2.468e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 170 0 1 {name=l240 sig_type=std_logic lab=QSW}
C {lab_pin.sym} 1500 200 0 0 {name=l241 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 1540 230 0 1 {name=l242 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1540 200 0 1 {name=l243 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 400 0 0 {name=MCDSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1660 370 0 1 {name=l244 sig_type=std_logic lab=CSW}
C {lab_pin.sym} 1620 400 0 0 {name=l245 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1660 430 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 400 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 500 0 0 {name=MBDSW l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1660 470 0 1 {name=l248 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1620 500 0 0 {name=l249 sig_type=std_logic lab=ENSB}
C {lab_pin.sym} 1660 530 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 500 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 500 0 0 {name=CWSW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 470 0 0 {name=l252 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1760 530 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 600 0 0 {name=MSSW l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 570 0 1 {name=l254 sig_type=std_logic lab=SSW}
C {lab_pin.sym} 1500 600 0 0 {name=l255 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1540 630 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 600 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 500 0 0 {name=MSSSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1540 470 0 1 {name=l258 sig_type=std_logic lab=VB_SW}
C {lab_pin.sym} 1500 500 0 0 {name=l259 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 1540 530 0 1 {name=l260 sig_type=std_logic lab=SSW}
C {lab_pin.sym} 1540 500 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MHCAS l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1700 -30 0 1 {name=l262 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1660 0 0 0 {name=l263 sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 1700 30 0 1 {name=l264 sig_type=std_logic lab=HCAS}
C {lab_pin.sym} 1700 0 0 1 {name=l265 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 100 0 0 {name=MPDCAS l=0.45u w=2.88u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=9.792e-13 as=9.792e-13 pd=6.44e-06 ps=6.44e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1700 70 0 1 {name=l266 sig_type=std_logic lab=HCAS}
C {lab_pin.sym} 1660 100 0 0 {name=l267 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 1700 130 0 1 {name=l268 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 1700 100 0 1 {name=l269 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MNCAS l=1u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=5.44e-13 as=5.44e-13 pd=3.88e-06 ps=3.88e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1700 170 0 1 {name=l270 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 1660 200 0 0 {name=l271 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1700 230 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 200 0 0 {name=MPCAS l=0.45u w=11.52u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.917e-12 as=3.917e-12 pd=2.372e-05 ps=2.372e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1940 170 0 1 {name=l274 sig_type=std_logic lab=HCAS}
C {lab_pin.sym} 1900 200 0 0 {name=l275 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 1940 230 0 1 {name=l276 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1940 200 0 1 {name=l277 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 300 0 0 {name=MDCAS l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1940 270 0 1 {name=l278 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1900 300 0 0 {name=l279 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 1940 330 0 1 {name=l280 sig_type=std_logic lab=KCAS}
C {lab_pin.sym} 1940 300 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 400 0 0 {name=QRCAS model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1940 370 0 1 {name=l282 sig_type=std_logic lab=KCAS}
C {lab_pin.sym} 1900 400 0 0 {name=l283 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 1940 430 0 1 {name=l284 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1940 400 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 500 0 0 {name=QDCAS model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1940 470 0 1 {name=l286 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1900 500 0 0 {name=l287 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1940 530 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 500 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 300 0 0 {name=MFCAS l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.9e-11 as=2.2e-11 pd=0.0001038 ps=0.0001244
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2060 270 0 1 {name=l290 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2020 300 0 0 {name=l291 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 2060 330 0 1 {name=l292 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 2060 300 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 2160 300 0 0 {name=CMCAS model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 2160 270 0 0 {name=l294 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 2160 330 0 0 {name=l295 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 2130 300 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 100 0 0 {name=MQCASA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2180 70 0 1 {name=l297 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 2140 100 0 0 {name=l298 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2180 130 0 1 {name=l299 sig_type=std_logic lab=QCAS}
C {lab_pin.sym} 2180 100 0 1 {name=l300 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 200 0 0 {name=MQCASB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2180 170 0 1 {name=l301 sig_type=std_logic lab=QCAS}
C {lab_pin.sym} 2140 200 0 0 {name=l302 sig_type=std_logic lab=ENDP}
C {lab_pin.sym} 2180 230 0 1 {name=l303 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 2180 200 0 1 {name=l304 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 300 0 0 {name=MGDCAS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2300 270 0 1 {name=l305 sig_type=std_logic lab=GCAS}
C {lab_pin.sym} 2260 300 0 0 {name=l306 sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 2300 330 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 300 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 400 0 0 {name=MBDCAS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2300 370 0 1 {name=l309 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 2260 400 0 0 {name=l310 sig_type=std_logic lab=ENCB}
C {lab_pin.sym} 2300 430 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 400 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CWCAS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l313 sig_type=std_logic lab=VB_CAS}
C {lab_pin.sym} 2400 430 0 0 {name=l314 sig_type=std_logic lab=VSS}
