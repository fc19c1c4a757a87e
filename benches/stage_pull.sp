* stage_pull: pa_core between an ideal input match and a load-pull termination, drive staircase
.param f0=60g vdd=0.76 vsw=0.80 vcas=1.15 rl=3 xl=4.5 rm=0.8 xm=-0.8
.param w0={2*3.14159265358979*f0} qm={sqrt(50/rm - 1)} l0=300p

* STAIRCASE
* 3 ns at the first level, then 2 ns a level, each step at a carrier zero crossing. The last
* point lies after the end of the run, because a breakpoint at the last time point stopped a
* run with "timestep too small".
vpav pav 0 pwl(0 0 3n 0 3.001n 4 5n 4 5.001n 8 7n 8 7.001n 11 9n 11 9.001n 14 12n 14)

* DRIVE
* 50 ohm source, ideal L-section to the conjugate of rm - j xm at the bus (about 0.8 + j0.8 ohm)
brf rf_emf 0 v = sqrt(0.4*pwr(10, v(pav)/10)) * sin(w0*time)
rsrc rf_emf rf_a 50
cblock rf_a rf_b 10p
cmatch rf_b 0 {qm/(50*w0)}
lmatch rf_b swb_bus {(qm*rm + xm)/w0}

* BIAS
* the pa_bias followers at the corner's levels, through 30 ohm
vsw_src vsw_src 0 {vsw}
rsw vsw_src vsw_r 30
lchoke vsw_r swb_bus 1n
vcas_src vcas_src 0 {vcas}
rcas vcas_src casref 30

* CORE
vswb_sense swb_in swb 0
xcore swb casref top vee 0 pa_core
vtop_sense top top_in 0

* LOAD
* ideal VPA through a 100 pH feed, and a series resonator detuned by xl into rl, so that
* every harmonic sees the core's own capacitance
vpa vpa 0 {vdd}
xlfeed vpa top_bus ind_q15 l=100p rdc=0.02
cdc top_bus load_a 20p
lload load_a load_b {l0 + xl/w0}
cload load_b load_c {1/(w0*w0*l0)}
rload load_c 0 {rl}

.save all
.save @q.xcore.xqs1_1.qnpn13g2[ic] @q.xcore.xqs1_2.qnpn13g2[ic] @q.xcore.xqs1_3.qnpn13g2[ic] @q.xcore.xqs1_4.qnpn13g2[ic] @q.xcore.xqs1_5.qnpn13g2[ic] @q.xcore.xqs1_6.qnpn13g2[ic]
.save @q.xcore.xqs2_1.qnpn13g2[ic] @q.xcore.xqs2_2.qnpn13g2[ic] @q.xcore.xqs2_3.qnpn13g2[ic] @q.xcore.xqs2_4.qnpn13g2[ic] @q.xcore.xqs2_5.qnpn13g2[ic] @q.xcore.xqs2_6.qnpn13g2[ic]
.save @q.xcore.xqs3_1.qnpn13g2[ic] @q.xcore.xqs3_2.qnpn13g2[ic] @q.xcore.xqs3_3.qnpn13g2[ic] @q.xcore.xqs3_4.qnpn13g2[ic] @q.xcore.xqs3_5.qnpn13g2[ic] @q.xcore.xqs3_6.qnpn13g2[ic]
.save @q.xcore.xqs4_1.qnpn13g2[ic] @q.xcore.xqs4_2.qnpn13g2[ic] @q.xcore.xqs4_3.qnpn13g2[ic] @q.xcore.xqs4_4.qnpn13g2[ic] @q.xcore.xqs4_5.qnpn13g2[ic] @q.xcore.xqs4_6.qnpn13g2[ic]
.tran {1/(64*f0)} 11n 0 {1/(64*f0)} uic
.control
run
linearize
set wr_singlescale
set wr_vecnames
let vswb = v(swb)
let iswb = i(vswb_sense)
let vtop = v(top)
let itop = i(vtop_sense)
let vstack = v(top) - v(vee)
let ipa = -i(vpa)
let vpav = v(vpa)
let isw = @q.xcore.xqs1_1.qnpn13g2[ic] + @q.xcore.xqs1_2.qnpn13g2[ic] + @q.xcore.xqs1_3.qnpn13g2[ic] + @q.xcore.xqs1_4.qnpn13g2[ic] + @q.xcore.xqs1_5.qnpn13g2[ic] + @q.xcore.xqs1_6.qnpn13g2[ic]
let isw = isw + @q.xcore.xqs2_1.qnpn13g2[ic] + @q.xcore.xqs2_2.qnpn13g2[ic] + @q.xcore.xqs2_3.qnpn13g2[ic] + @q.xcore.xqs2_4.qnpn13g2[ic] + @q.xcore.xqs2_5.qnpn13g2[ic] + @q.xcore.xqs2_6.qnpn13g2[ic]
let isw = isw + @q.xcore.xqs3_1.qnpn13g2[ic] + @q.xcore.xqs3_2.qnpn13g2[ic] + @q.xcore.xqs3_3.qnpn13g2[ic] + @q.xcore.xqs3_4.qnpn13g2[ic] + @q.xcore.xqs3_5.qnpn13g2[ic] + @q.xcore.xqs3_6.qnpn13g2[ic]
let isw = isw + @q.xcore.xqs4_1.qnpn13g2[ic] + @q.xcore.xqs4_2.qnpn13g2[ic] + @q.xcore.xqs4_3.qnpn13g2[ic] + @q.xcore.xqs4_4.qnpn13g2[ic] + @q.xcore.xqs4_5.qnpn13g2[ic] + @q.xcore.xqs4_6.qnpn13g2[ic]
let vce_sw1 = v(xcore.mid1) - v(vee)
let vce_sw2 = v(xcore.mid2) - v(vee)
let vce_sw3 = v(xcore.mid3) - v(vee)
let vce_sw4 = v(xcore.mid4) - v(vee)
let vce_cas1 = v(top) - v(xcore.mid1)
let vce_cas2 = v(top) - v(xcore.mid2)
let vce_cas3 = v(top) - v(xcore.mid3)
let vce_cas4 = v(top) - v(xcore.mid4)
wrdata stage.txt pav vswb iswb vtop itop vstack ipa vpav isw
+ vce_sw1 vce_sw2 vce_sw3 vce_sw4 vce_cas1 vce_cas2 vce_cas3 vce_cas4
.endc
.end
