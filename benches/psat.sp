* psat: drive staircase to +6 dBm at 60 GHz, whole macro
.include spice/poppy_vband.spice
.param f0=60g
.param en0=1 en1=1 en2=1 ten1=1n ten2=2n
.include benches/fixture.inc

* STAIRCASE
* 6 ns a level (4 ns to settle, then two windows of 60 periods), each step at a carrier zero crossing
.param tlev=6n tramp=1p
vpav pav 0 pwl(0 -12 {1*tlev} -12 {1*tlev+tramp} -6 {2*tlev} -6 {2*tlev+tramp} -3
+ {3*tlev} -3 {3*tlev+tramp} -1 {4*tlev} -1 {4*tlev+tramp} 0 {5*tlev} 0 {5*tlev+tramp} 1
+ {6*tlev} 1 {6*tlev+tramp} 2 {7*tlev} 2 {7*tlev+tramp} 3 {8*tlev} 3 {8*tlev+tramp} 4
+ {9*tlev} 4 {9*tlev+tramp} 5 {10*tlev} 5 {10*tlev+tramp} 6 {11*tlev} 6)

* RF SOURCE
* EMF amplitude sqrt(8 R P) behind 50 ohm
brf rf_emf 0 v = sqrt(0.4*pwr(10, v(pav)/10)) * sin(2*3.14159265358979*f0*time)
rsrc rf_emf rfin 50

.tran {1/(64*f0)} {11*tlev} 0 {1/(64*f0)}
.control
save pav rfout vpa vdrv vbias vpa_src#branch vdrv_src#branch vbias_src#branch
+ xdut.xdrv.col xdut.drv_vee xdut.top xdut.core_vee xdut.xcore.casb
+ xdut.xcore.mid1 xdut.xcore.mid2 xdut.xcore.mid3 xdut.xcore.mid4
+ xdut.vb_drv xdut.vb_sw xdut.vb_cas xdut.xbias.rcas xdut.xbias.mcas
+ @l.xdut.xlcb.lcoil[i] @r.xdut.xlcb.rloss[i] @c.xdut.xlcb.cwind[i]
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
let vcasb = v(xdut.xcore.casb)
let vmid1 = v(xdut.xcore.mid1)
let vmid2 = v(xdut.xcore.mid2)
let vmid3 = v(xdut.xcore.mid3)
let vmid4 = v(xdut.xcore.mid4)
let vbdrv = v(xdut.vb_drv)
let vbsw = v(xdut.vb_sw)
let vbcas = v(xdut.vb_cas)

* CURRENTS
* TOP current is the collector bus section's coil, loss and winding currents together
let itop = @l.xdut.xlcb.lcoil[i] + @r.xdut.xlcb.rloss[i] + @c.xdut.xlcb.cwind[i]
let ic1 = @q.xdut.xcore.xqs1_1.qnpn13g2[ic] + @q.xdut.xcore.xqs1_2.qnpn13g2[ic] + @q.xdut.xcore.xqs1_3.qnpn13g2[ic] + @q.xdut.xcore.xqs1_4.qnpn13g2[ic] + @q.xdut.xcore.xqs1_5.qnpn13g2[ic] + @q.xdut.xcore.xqs1_6.qnpn13g2[ic]
let ic2 = @q.xdut.xcore.xqs2_1.qnpn13g2[ic] + @q.xdut.xcore.xqs2_2.qnpn13g2[ic] + @q.xdut.xcore.xqs2_3.qnpn13g2[ic] + @q.xdut.xcore.xqs2_4.qnpn13g2[ic] + @q.xdut.xcore.xqs2_5.qnpn13g2[ic] + @q.xdut.xcore.xqs2_6.qnpn13g2[ic]
let ic3 = @q.xdut.xcore.xqs3_1.qnpn13g2[ic] + @q.xdut.xcore.xqs3_2.qnpn13g2[ic] + @q.xdut.xcore.xqs3_3.qnpn13g2[ic] + @q.xdut.xcore.xqs3_4.qnpn13g2[ic] + @q.xdut.xcore.xqs3_5.qnpn13g2[ic] + @q.xdut.xcore.xqs3_6.qnpn13g2[ic]
let ic4 = @q.xdut.xcore.xqs4_1.qnpn13g2[ic] + @q.xdut.xcore.xqs4_2.qnpn13g2[ic] + @q.xdut.xcore.xqs4_3.qnpn13g2[ic] + @q.xdut.xcore.xqs4_4.qnpn13g2[ic] + @q.xdut.xcore.xqs4_5.qnpn13g2[ic] + @q.xdut.xcore.xqs4_6.qnpn13g2[ic]
let isw = ic1 + ic2 + ic3 + ic4

* DEVICE STRESS
let vce_drv = v(xdut.xdrv.col) - v(xdut.drv_vee)
let vce_sw1 = vmid1 - v(xdut.core_vee)
let vce_sw2 = vmid2 - v(xdut.core_vee)
let vce_sw3 = vmid3 - v(xdut.core_vee)
let vce_sw4 = vmid4 - v(xdut.core_vee)
let vce_cas1 = vtop - vmid1
let vce_cas2 = vtop - vmid2
let vce_cas3 = vtop - vmid3
let vce_cas4 = vtop - vmid4
let vce_ref = v(xdut.xbias.rcas) - v(xdut.xbias.mcas)

wrdata psat.txt pav vout vpa ipa vdrv idrv vbias ibias vdrvc vtop itop isw vcasb
+ vmid1 vmid2 vmid3 vmid4 vbdrv vbsw vbcas
+ vce_drv vce_sw1 vce_sw2 vce_sw3 vce_sw4 vce_cas1 vce_cas2 vce_cas3 vce_cas4 vce_ref
.endc
.end
