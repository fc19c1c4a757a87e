* share: switch unit currents of the drawn core at the driver's Psat, one mismatch sample a run
.include spice/poppy_vband.spice
.include build/xschem/pa_interstage.spice
.include build/xschem/pa_match_out.spice
.param f0=60g

* The units share one drive and one bias, so the front stages and pa_bias move every unit
* alike. The deck keeps only the cells whose devices split the current: the core's stimulus
* of the core bench (the driver at Psat as a 5 ohm source) and pa_bias's levels at tt.

* SUPPLY
vpa_src vpa_src 0 {vdd}
rpa_src vpa_src vpa_l 0.1
lpa_src vpa_l vpa 0.3n

* DRIVE
.param rdrv=5 pav_dbm=8
vdrv_src drv_emf 0 dc 0 sin(0 {sqrt(8*rdrv*1e-3*pwr(10, pav_dbm/10))} {f0})
rdrv drv_emf drv_out {rdrv}
xlis drv_out is_in 0 line_q15 len=40
xis is_in swb_bus vb_sw 0 pa_interstage

* BIAS
* VB_SW and VB_CAS of pa_bias at tt, behind about the followers' output resistance
vsw_src vsw_src 0 0.799
rsw vsw_src vb_sw 30
vcas_src vcas_src 0 1.157
rcas vcas_src casref 30

* CORE AND BUSES
* the top level's buses
xlbb swb_bus swb ind_q15 l=6.3p rdc=0.113
xcore swb casref top vee 0 pa_core
xlcb top top_bus ind_q15 l=5.5p rdc=0.083
xlcee vee core_ret ind_q15 l=0.33p rdc=0
rlcee core_ret 0 0.031

* LOAD
xout top_bus rfout vpa 0 pa_match_out
rload rfout 0 50

* 12 ns lets the units' self-heating (about 5 ns) settle before the last window
.tran {1/(64*f0)} 12n 0 {1/(64*f0)} uic
.control
save @q.xcore.xqs1_1.qnpn13g2[ic] @q.xcore.xqs1_2.qnpn13g2[ic] @q.xcore.xqs1_3.qnpn13g2[ic] @q.xcore.xqs1_4.qnpn13g2[ic]
+ @q.xcore.xqs1_5.qnpn13g2[ic] @q.xcore.xqs1_6.qnpn13g2[ic] @q.xcore.xqs2_1.qnpn13g2[ic] @q.xcore.xqs2_2.qnpn13g2[ic]
+ @q.xcore.xqs2_3.qnpn13g2[ic] @q.xcore.xqs2_4.qnpn13g2[ic] @q.xcore.xqs2_5.qnpn13g2[ic] @q.xcore.xqs2_6.qnpn13g2[ic]
+ @q.xcore.xqs3_1.qnpn13g2[ic] @q.xcore.xqs3_2.qnpn13g2[ic] @q.xcore.xqs3_3.qnpn13g2[ic] @q.xcore.xqs3_4.qnpn13g2[ic]
+ @q.xcore.xqs3_5.qnpn13g2[ic] @q.xcore.xqs3_6.qnpn13g2[ic] @q.xcore.xqs4_1.qnpn13g2[ic] @q.xcore.xqs4_2.qnpn13g2[ic]
+ @q.xcore.xqs4_3.qnpn13g2[ic] @q.xcore.xqs4_4.qnpn13g2[ic] @q.xcore.xqs4_5.qnpn13g2[ic] @q.xcore.xqs4_6.qnpn13g2[ic]
run
rusage time
linearize
set wr_singlescale
set wr_vecnames
let ic1 = @q.xcore.xqs1_1.qnpn13g2[ic] + @q.xcore.xqs1_2.qnpn13g2[ic] + @q.xcore.xqs1_3.qnpn13g2[ic] + @q.xcore.xqs1_4.qnpn13g2[ic] + @q.xcore.xqs1_5.qnpn13g2[ic] + @q.xcore.xqs1_6.qnpn13g2[ic]
let ic2 = @q.xcore.xqs2_1.qnpn13g2[ic] + @q.xcore.xqs2_2.qnpn13g2[ic] + @q.xcore.xqs2_3.qnpn13g2[ic] + @q.xcore.xqs2_4.qnpn13g2[ic] + @q.xcore.xqs2_5.qnpn13g2[ic] + @q.xcore.xqs2_6.qnpn13g2[ic]
let ic3 = @q.xcore.xqs3_1.qnpn13g2[ic] + @q.xcore.xqs3_2.qnpn13g2[ic] + @q.xcore.xqs3_3.qnpn13g2[ic] + @q.xcore.xqs3_4.qnpn13g2[ic] + @q.xcore.xqs3_5.qnpn13g2[ic] + @q.xcore.xqs3_6.qnpn13g2[ic]
let ic4 = @q.xcore.xqs4_1.qnpn13g2[ic] + @q.xcore.xqs4_2.qnpn13g2[ic] + @q.xcore.xqs4_3.qnpn13g2[ic] + @q.xcore.xqs4_4.qnpn13g2[ic] + @q.xcore.xqs4_5.qnpn13g2[ic] + @q.xcore.xqs4_6.qnpn13g2[ic]
wrdata share.txt ic1 ic2 ic3 ic4
.endc
.end
