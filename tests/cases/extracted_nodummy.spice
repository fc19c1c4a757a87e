* pa_core, extracted by Magic
.subckt pa_core SWB CASREF TOP VEE VSS
X2 MID1 SWB VEE VSS npn13g2 nx=6
C0 TOP VSS 5.6e-15
.ends pa_core
