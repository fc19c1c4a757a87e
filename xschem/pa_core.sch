v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=SWB}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=CASREF}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=TOP}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=VEE}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=VSS}
T {unit 1} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QC1_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=QS1_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 120 0 1 {name=l10 sig_type=std_logic lab=MID1}
C {lab_pin.sym} -20 150 0 0 {name=l11 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 20 180 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=QC1_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 -30 0 1 {name=l14 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 120 0 0 0 {name=l15 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 160 30 0 1 {name=l16 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 160 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 150 0 0 {name=QS1_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 120 0 1 {name=l18 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 120 150 0 0 {name=l19 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 160 180 0 1 {name=l20 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 150 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=QC1_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 300 -30 0 1 {name=l22 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 260 0 0 0 {name=l23 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 300 30 0 1 {name=l24 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 300 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 150 0 0 {name=QS1_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 300 120 0 1 {name=l26 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 260 150 0 0 {name=l27 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 300 180 0 1 {name=l28 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 300 150 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 150 0 0 {name=QS1_4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 440 120 0 1 {name=l34 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 400 150 0 0 {name=l35 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 440 180 0 1 {name=l36 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 440 150 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 150 0 0 {name=QS1_5 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 580 120 0 1 {name=l42 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 540 150 0 0 {name=l43 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 580 180 0 1 {name=l44 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 580 150 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 150 0 0 {name=QS1_6 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 720 120 0 1 {name=l50 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 680 150 0 0 {name=l51 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 720 180 0 1 {name=l52 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 720 150 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -120 0 0 0 {name=RB1 w=80e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -30 0 0 {name=l54 sig_type=std_logic lab=CASB}
C {lab_pin.sym} -120 30 0 0 {name=l55 sig_type=std_logic lab=CB1}
T {unit 2} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QC2_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 370 0 1 {name=l58 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -20 400 0 0 {name=l59 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 20 430 0 1 {name=l60 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 20 400 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 550 0 0 {name=QS2_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 520 0 1 {name=l62 sig_type=std_logic lab=MID2}
C {lab_pin.sym} -20 550 0 0 {name=l63 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 20 580 0 1 {name=l64 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 550 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 400 0 0 {name=QC2_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 370 0 1 {name=l66 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 120 400 0 0 {name=l67 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 160 430 0 1 {name=l68 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 160 400 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 550 0 0 {name=QS2_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 520 0 1 {name=l70 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 120 550 0 0 {name=l71 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 160 580 0 1 {name=l72 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 550 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 400 0 0 {name=QC2_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 300 370 0 1 {name=l74 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 260 400 0 0 {name=l75 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 300 430 0 1 {name=l76 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 300 400 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 550 0 0 {name=QS2_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 300 520 0 1 {name=l78 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 260 550 0 0 {name=l79 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 300 580 0 1 {name=l80 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 300 550 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 550 0 0 {name=QS2_4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 440 520 0 1 {name=l86 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 400 550 0 0 {name=l87 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 440 580 0 1 {name=l88 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 440 550 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 550 0 0 {name=QS2_5 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 580 520 0 1 {name=l94 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 540 550 0 0 {name=l95 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 580 580 0 1 {name=l96 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 580 550 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 550 0 0 {name=QS2_6 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 720 520 0 1 {name=l102 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 680 550 0 0 {name=l103 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 720 580 0 1 {name=l104 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 720 550 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -120 400 0 0 {name=RB2 w=80e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 370 0 0 {name=l106 sig_type=std_logic lab=CASB}
C {lab_pin.sym} -120 430 0 0 {name=l107 sig_type=std_logic lab=CB2}
T {unit 3} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QC3_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 770 0 1 {name=l110 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -20 800 0 0 {name=l111 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 20 830 0 1 {name=l112 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 20 800 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 950 0 0 {name=QS3_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 920 0 1 {name=l114 sig_type=std_logic lab=MID3}
C {lab_pin.sym} -20 950 0 0 {name=l115 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 20 980 0 1 {name=l116 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 950 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 800 0 0 {name=QC3_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 770 0 1 {name=l118 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 120 800 0 0 {name=l119 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 160 830 0 1 {name=l120 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 160 800 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 950 0 0 {name=QS3_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 920 0 1 {name=l122 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 120 950 0 0 {name=l123 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 160 980 0 1 {name=l124 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 950 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 800 0 0 {name=QC3_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 300 770 0 1 {name=l126 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 260 800 0 0 {name=l127 sig_type=std_logic lab=CB3}
C {lab_pin.sym} 300 830 0 1 {name=l128 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 300 800 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 950 0 0 {name=QS3_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 300 920 0 1 {name=l130 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 260 950 0 0 {name=l131 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 300 980 0 1 {name=l132 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 300 950 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 950 0 0 {name=QS3_4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 440 920 0 1 {name=l138 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 400 950 0 0 {name=l139 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 440 980 0 1 {name=l140 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 440 950 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 950 0 0 {name=QS3_5 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 580 920 0 1 {name=l146 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 540 950 0 0 {name=l147 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 580 980 0 1 {name=l148 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 580 950 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 950 0 0 {name=QS3_6 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 720 920 0 1 {name=l154 sig_type=std_logic lab=MID3}
C {lab_pin.sym} 680 950 0 0 {name=l155 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 720 980 0 1 {name=l156 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 720 950 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -120 800 0 0 {name=RB3 w=80e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 770 0 0 {name=l158 sig_type=std_logic lab=CASB}
C {lab_pin.sym} -120 830 0 0 {name=l159 sig_type=std_logic lab=CB3}
T {unit 4} -40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QC4_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 1170 0 1 {name=l162 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -20 1200 0 0 {name=l163 sig_type=std_logic lab=CB4}
C {lab_pin.sym} 20 1230 0 1 {name=l164 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 20 1200 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1350 0 0 {name=QS4_1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 1320 0 1 {name=l166 sig_type=std_logic lab=MID4}
C {lab_pin.sym} -20 1350 0 0 {name=l167 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 20 1380 0 1 {name=l168 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 1350 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 1200 0 0 {name=QC4_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 1170 0 1 {name=l170 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 120 1200 0 0 {name=l171 sig_type=std_logic lab=CB4}
C {lab_pin.sym} 160 1230 0 1 {name=l172 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 160 1200 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 1350 0 0 {name=QS4_2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 160 1320 0 1 {name=l174 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 120 1350 0 0 {name=l175 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 160 1380 0 1 {name=l176 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 1350 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 1200 0 0 {name=QC4_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 300 1170 0 1 {name=l178 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 260 1200 0 0 {name=l179 sig_type=std_logic lab=CB4}
C {lab_pin.sym} 300 1230 0 1 {name=l180 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 300 1200 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 1350 0 0 {name=QS4_3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 300 1320 0 1 {name=l182 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 260 1350 0 0 {name=l183 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 300 1380 0 1 {name=l184 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 300 1350 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 1350 0 0 {name=QS4_4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 440 1320 0 1 {name=l190 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 400 1350 0 0 {name=l191 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 440 1380 0 1 {name=l192 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 440 1350 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 1350 0 0 {name=QS4_5 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 580 1320 0 1 {name=l198 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 540 1350 0 0 {name=l199 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 580 1380 0 1 {name=l200 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 580 1350 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 1350 0 0 {name=QS4_6 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 720 1320 0 1 {name=l206 sig_type=std_logic lab=MID4}
C {lab_pin.sym} 680 1350 0 0 {name=l207 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 720 1380 0 1 {name=l208 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 720 1350 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -120 1200 0 0 {name=RB4 w=80e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 1170 0 0 {name=l210 sig_type=std_logic lab=CASB}
C {lab_pin.sym} -120 1230 0 0 {name=l211 sig_type=std_logic lab=CB4}
T {Switch 6 x Nx=6 per unit (144 emitters), sized for Pout at slow_hot.
Cascode 3 x Nx=6 per unit (72 emitters). It saturates in the on-phase anyway,
and the smaller one puts less capacitance and stored charge on TOP.
No MIM from TOP to CASB: the cascode Cbc alone sets k, and every larger k cost efficiency} 0 -170 0 0 0.2 0.2 {}
T {RB 2.5 ohm. The saturated cascode pulls its stored
charge through it, so 20 ohm per unit cost 1.5 dB of Pout} -300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1040 150 0 0 {name=CBASE1 model=cap_rfcmim w=14e-6 l=14e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 0 {name=l217 sig_type=std_logic lab=CASB}
C {lab_pin.sym} 1040 180 0 0 {name=l218 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1010 150 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1040 270 0 0 {name=CBASE2 model=cap_rfcmim w=14e-6 l=14e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1040 240 0 0 {name=l220 sig_type=std_logic lab=CASB}
C {lab_pin.sym} 1040 300 0 0 {name=l221 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1010 270 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1040 390 0 0 {name=CBASE3 model=cap_rfcmim w=14e-6 l=14e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1040 360 0 0 {name=l223 sig_type=std_logic lab=CASB}
C {lab_pin.sym} 1040 420 0 0 {name=l224 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1010 390 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 1040 510 0 0 {name=CBASE4 model=cap_rfcmim w=14e-6 l=14e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1040 480 0 0 {name=l226 sig_type=std_logic lab=CASB}
C {lab_pin.sym} 1040 540 0 0 {name=l227 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1010 510 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {C_base as 4 rfcmim of 14 um to the emitter plane, k near its floor. One larger part
self-resonates below 60 GHz, and eight 12 um parts doubled the macro's simulation time} 1080 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1040 700 0 0 {name=CSH model=cap_rfcmim w=7e-6 l=7e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1040 670 0 0 {name=l229 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1040 730 0 0 {name=l230 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1010 700 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {MIM shunt trim, smallest rfcmim} 1080 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 900 0 0 {name=RFEED w=1.5e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 870 0 0 {name=l232 sig_type=std_logic lab=CASREF}
C {lab_pin.sym} 1040 930 0 0 {name=l233 sig_type=std_logic lab=CASB}
T {base feed, about 220 ohm. It lets CASB sag with the rectified base current, which keeps
the cascode out of deep saturation at Psat. With eight base MIMs, 330 ohm let a kick on CASB
take 2.1 ns to decay at the slow corners} 1080 880 0 0 0.2 0.2 {}
