* pa_core, extracted by Magic
.subckt pa_core SWB CASREF TOP VEE VSS
X1 VSS VSS VSS VSS npn13g2 nx=8
M1 a b c d sg13_lv_nmos
.ends pa_core
