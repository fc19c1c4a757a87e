* pa_core, extracted by Magic
.subckt pa_core SWB CASREF TOP VEE VSS
X0 TOP VSS VSS cap_rfcmim l=7u w=7u wfeed=5u
X1 VSS VSS VSS VSS npn13g2 nx=8
X2 MID1 SWB VEE VSS npn13g2 nx=6
X3 VSS VSS VSS VSS npn13g2 nx=8
X4 TOP VSS VSS VSS npn13g2 nx=8
X5 casb CASREF VSS rppd l=1u w=1u b=0
C0 TOP VSS 5.6e-15
.ends pa_core
