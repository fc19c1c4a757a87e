* psat: drive staircase to +6 dBm at 60 GHz, whole macro
.include spice/poppy_vband.spice
.param f0=60g
.param en0=1 en1=1 en2=1 ten1=1n ten2=2n
.include benches/fixture.inc

* STAIRCASE
* 3 ns at the lowest level for the idle currents, 6 and 4 ns after the two largest steps because
* self-heating (about 5 ns) follows the jump in dissipation, then 3 ns a level, which leaves 1 ns
* to settle before two windows of 60 periods; each step falls at a carrier zero crossing
.param tramp=1p
vpav pav 0 pwl(0 -20 3n -20 {3e-9+tramp} -10 9n -10 {9e-9+tramp} -6 13n -6 {13e-9+tramp} -4
+ 16n -4 {16e-9+tramp} -2 19n -2 {19e-9+tramp} 0 22n 0 {22e-9+tramp} 2 25n 2 {25e-9+tramp} 4 28n 4
+ {28e-9+tramp} 6 31n 6)

* RF SOURCE
* EMF amplitude sqrt(8 R P) behind 50 ohm
brf rf_emf 0 v = sqrt(0.4*pwr(10, v(pav)/10)) * sin(2*3.14159265358979*f0*time)
rsrc rf_emf rfin 50

.tran {1/(64*f0)} 31n 0 {1/(64*f0)}
.control
save pav rfout vpa vdrv vbias vpa_src#branch vdrv_src#branch vbias_src#branch
+ xdut.xdrv.col xdut.drv_vee xdut.top xdut.core_vee xdut.swb xdut.xcore.casb
+ xdut.xcore.mid1 xdut.xcore.mid2 xdut.xcore.mid3 xdut.xcore.mid4
+ xdut.vb_pre xdut.vb_drv xdut.vb_sw xdut.vb_cas xdut.xpre.col xdut.pre_vee
+ xdut.xbias.fpre xdut.xbias.kpre xdut.xbias.fdrv xdut.xbias.kdrv xdut.xbias.fsw xdut.xbias.ksw xdut.xbias.kcas xdut.xbias.ncas
+ @q.xdut.xdrv.xq1.qnpn13g2[ic] @q.xdut.xdrv.xq2.qnpn13g2[ic] @q.xdut.xdrv.xq3.qnpn13g2[ic] @q.xdut.xdrv.xq4.qnpn13g2[ic] @q.xdut.xdrv.xq5.qnpn13g2[ic]
+ @l.xdut.xlpee.lcoil[i] @r.xdut.xlpee.rloss[i] @c.xdut.xlpee.cwind[i]
+ @l.xdut.xldee.lcoil[i] @r.xdut.xldee.rloss[i] @c.xdut.xldee.cwind[i]
+ @l.xdut.xlcee.lcoil[i] @r.xdut.xlcee.rloss[i] @c.xdut.xlcee.cwind[i]
+ @l.xdut.xlcb.lcoil[i] @r.xdut.xlcb.rloss[i] @c.xdut.xlcb.cwind[i]
+ @l.xdut.xlbb.lcoil[i] @r.xdut.xlbb.rloss[i] @c.xdut.xlbb.cwind[i]
+ @q.xdut.xcore.xqs1_1.qnpn13g2[ic] @q.xdut.xcore.xqs1_2.qnpn13g2[ic] @q.xdut.xcore.xqs1_3.qnpn13g2[ic] @q.xdut.xcore.xqs1_4.qnpn13g2[ic]
+ @q.xdut.xcore.xqs1_5.qnpn13g2[ic] @q.xdut.xcore.xqs1_6.qnpn13g2[ic] @q.xdut.xcore.xqs2_1.qnpn13g2[ic] @q.xdut.xcore.xqs2_2.qnpn13g2[ic]
+ @q.xdut.xcore.xqs2_3.qnpn13g2[ic] @q.xdut.xcore.xqs2_4.qnpn13g2[ic] @q.xdut.xcore.xqs2_5.qnpn13g2[ic] @q.xdut.xcore.xqs2_6.qnpn13g2[ic]
+ @q.xdut.xcore.xqs3_1.qnpn13g2[ic] @q.xdut.xcore.xqs3_2.qnpn13g2[ic] @q.xdut.xcore.xqs3_3.qnpn13g2[ic] @q.xdut.xcore.xqs3_4.qnpn13g2[ic]
+ @q.xdut.xcore.xqs3_5.qnpn13g2[ic] @q.xdut.xcore.xqs3_6.qnpn13g2[ic] @q.xdut.xcore.xqs4_1.qnpn13g2[ic] @q.xdut.xcore.xqs4_2.qnpn13g2[ic]
+ @q.xdut.xcore.xqs4_3.qnpn13g2[ic] @q.xdut.xcore.xqs4_4.qnpn13g2[ic] @q.xdut.xcore.xqs4_5.qnpn13g2[ic] @q.xdut.xcore.xqs4_6.qnpn13g2[ic]
run
rusage time
linearize
set wr_singlescale
set wr_vecnames

* SUPPLIES AND OUTPUT
let vout = v(rfout)
let ipa = -i(vpa_src)
let idrv = -i(vdrv_src)
let ibias = -i(vbias_src)

* NODES
let vdrvc = v(xdut.xdrv.col)
let vtop = v(xdut.top)
let vswb = v(xdut.swb)
let vstack = v(xdut.top) - v(xdut.core_vee)
let vcasb = v(xdut.xcore.casb)
let vmid1 = v(xdut.xcore.mid1)
let vmid2 = v(xdut.xcore.mid2)
let vmid3 = v(xdut.xcore.mid3)
let vmid4 = v(xdut.xcore.mid4)
let vbpre = v(xdut.vb_pre)
let vbdrv = v(xdut.vb_drv)
let vbsw = v(xdut.vb_sw)
let vbcas = v(xdut.vb_cas)

* CURRENTS
* TOP current is the collector bus section's coil, loss and winding currents together
let itop = @l.xdut.xlcb.lcoil[i] + @r.xdut.xlcb.rloss[i] + @c.xdut.xlcb.cwind[i]
* SWB current is the base bus section's, into the core
let iswb = @l.xdut.xlbb.lcoil[i] + @r.xdut.xlbb.rloss[i] + @c.xdut.xlbb.cwind[i]
let ic1 = @q.xdut.xcore.xqs1_1.qnpn13g2[ic] + @q.xdut.xcore.xqs1_2.qnpn13g2[ic] + @q.xdut.xcore.xqs1_3.qnpn13g2[ic] + @q.xdut.xcore.xqs1_4.qnpn13g2[ic] + @q.xdut.xcore.xqs1_5.qnpn13g2[ic] + @q.xdut.xcore.xqs1_6.qnpn13g2[ic]
let ic2 = @q.xdut.xcore.xqs2_1.qnpn13g2[ic] + @q.xdut.xcore.xqs2_2.qnpn13g2[ic] + @q.xdut.xcore.xqs2_3.qnpn13g2[ic] + @q.xdut.xcore.xqs2_4.qnpn13g2[ic] + @q.xdut.xcore.xqs2_5.qnpn13g2[ic] + @q.xdut.xcore.xqs2_6.qnpn13g2[ic]
let ic3 = @q.xdut.xcore.xqs3_1.qnpn13g2[ic] + @q.xdut.xcore.xqs3_2.qnpn13g2[ic] + @q.xdut.xcore.xqs3_3.qnpn13g2[ic] + @q.xdut.xcore.xqs3_4.qnpn13g2[ic] + @q.xdut.xcore.xqs3_5.qnpn13g2[ic] + @q.xdut.xcore.xqs3_6.qnpn13g2[ic]
let ic4 = @q.xdut.xcore.xqs4_1.qnpn13g2[ic] + @q.xdut.xcore.xqs4_2.qnpn13g2[ic] + @q.xdut.xcore.xqs4_3.qnpn13g2[ic] + @q.xdut.xcore.xqs4_4.qnpn13g2[ic] + @q.xdut.xcore.xqs4_5.qnpn13g2[ic] + @q.xdut.xcore.xqs4_6.qnpn13g2[ic]
let isw = ic1 + ic2 + ic3 + ic4

* DRIVER COLLECTORS
let icdrv = @q.xdut.xdrv.xq1.qnpn13g2[ic] + @q.xdut.xdrv.xq2.qnpn13g2[ic] + @q.xdut.xdrv.xq3.qnpn13g2[ic] + @q.xdut.xdrv.xq4.qnpn13g2[ic] + @q.xdut.xdrv.xq5.qnpn13g2[ic]

* EMITTER RETURNS
let ie_pre = @l.xdut.xlpee.lcoil[i] + @r.xdut.xlpee.rloss[i] + @c.xdut.xlpee.cwind[i]
let ie_drv = @l.xdut.xldee.lcoil[i] + @r.xdut.xldee.rloss[i] + @c.xdut.xldee.cwind[i]
let ie_core = @l.xdut.xlcee.lcoil[i] + @r.xdut.xlcee.rloss[i] + @c.xdut.xlcee.cwind[i]

* DEVICE STRESS
* bias devices as one group, the highest of its eight HBTs at each instant
let vce_pre = v(xdut.xpre.col) - v(xdut.pre_vee)
let vce_bias = v(xdut.xbias.fpre) - v(xdut.vb_pre)
let vce_next = v(xdut.xbias.kpre)
let vce_bias = (vce_bias + vce_next + abs(vce_bias - vce_next))/2
let vce_next = v(xdut.xbias.fdrv) - v(xdut.vb_drv)
let vce_bias = (vce_bias + vce_next + abs(vce_bias - vce_next))/2
let vce_next = v(xdut.xbias.kdrv)
let vce_bias = (vce_bias + vce_next + abs(vce_bias - vce_next))/2
let vce_next = v(xdut.xbias.fsw) - v(xdut.vb_sw)
let vce_bias = (vce_bias + vce_next + abs(vce_bias - vce_next))/2
let vce_next = v(xdut.xbias.ksw)
let vce_bias = (vce_bias + vce_next + abs(vce_bias - vce_next))/2
let vce_next = v(xdut.xbias.kcas) - v(xdut.xbias.ncas)
let vce_bias = (vce_bias + vce_next + abs(vce_bias - vce_next))/2
let vce_next = v(xdut.xbias.ncas)
let vce_bias = (vce_bias + vce_next + abs(vce_bias - vce_next))/2
let vce_drv = v(xdut.xdrv.col) - v(xdut.drv_vee)
let vce_sw1 = vmid1 - v(xdut.core_vee)
let vce_sw2 = vmid2 - v(xdut.core_vee)
let vce_sw3 = vmid3 - v(xdut.core_vee)
let vce_sw4 = vmid4 - v(xdut.core_vee)
let vce_cas1 = vtop - vmid1
let vce_cas2 = vtop - vmid2
let vce_cas3 = vtop - vmid3
let vce_cas4 = vtop - vmid4

wrdata psat.txt pav vout vpa ipa vdrv idrv vbias ibias vdrvc vtop itop isw vcasb vswb iswb vstack
+ vmid1 vmid2 vmid3 vmid4 vbpre vbdrv vbsw vbcas ie_pre ie_drv ie_core icdrv
+ vce_pre vce_drv vce_sw1 vce_sw2 vce_sw3 vce_sw4 vce_cas1 vce_cas2 vce_cas3 vce_cas4 vce_bias
.endc
.end
