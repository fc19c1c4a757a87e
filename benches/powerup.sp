* powerup: supplies ramp from zero with EN low, EN rises 100 ns after they are up, no drive
.include spice/poppy_vband.spice
.param en0=0 en1=1 en2=1 ten1=1.1u ten2=2u
.include benches/fixture.inc

* RF SOURCE
rsrc rfin 0 50

.control
save en xdut.xdrv.col xdut.drv_vee xdut.top xdut.core_vee xdut.xpre.col xdut.pre_vee
+ xdut.vb_pre xdut.vb_drv xdut.vb_sw xdut.vb_cas
+ xdut.xbias.fpre xdut.xbias.kpre xdut.xbias.fdrv xdut.xbias.kdrv xdut.xbias.fsw xdut.xbias.esw
+ xdut.xbias.ksw xdut.xbias.kcas xdut.xbias.ncas xdut.xbias.gcas
+ xdut.xcore.mid1 xdut.xcore.mid2 xdut.xcore.mid3 xdut.xcore.mid4
set wr_singlescale
set wr_vecnames

* RAMP FROM ZERO
alterparam supply_zero=1
alterparam supply_ramp=1u
reset
tran 1p 1.13u 0 10p uic
rusage time

* EVERY HBT
let vce_pre = v(xdut.xpre.col) - v(xdut.pre_vee)
let vce_drv = v(xdut.xdrv.col) - v(xdut.drv_vee)
let vce_sw = v(xdut.xcore.mid1) - v(xdut.core_vee)
let vce_next = v(xdut.xcore.mid2) - v(xdut.core_vee)
let vce_sw = (vce_sw + vce_next + abs(vce_sw - vce_next))/2
let vce_next = v(xdut.xcore.mid3) - v(xdut.core_vee)
let vce_sw = (vce_sw + vce_next + abs(vce_sw - vce_next))/2
let vce_next = v(xdut.xcore.mid4) - v(xdut.core_vee)
let vce_sw = (vce_sw + vce_next + abs(vce_sw - vce_next))/2
let vce_cas = v(xdut.top) - v(xdut.xcore.mid1)
let vce_next = v(xdut.top) - v(xdut.xcore.mid2)
let vce_cas = (vce_cas + vce_next + abs(vce_cas - vce_next))/2
let vce_next = v(xdut.top) - v(xdut.xcore.mid3)
let vce_cas = (vce_cas + vce_next + abs(vce_cas - vce_next))/2
let vce_next = v(xdut.top) - v(xdut.xcore.mid4)
let vce_cas = (vce_cas + vce_next + abs(vce_cas - vce_next))/2
let vce_qfpre = v(xdut.xbias.fpre) - v(xdut.vb_pre)
let vce_qrpre = v(xdut.xbias.kpre)
let vce_qfdrv = v(xdut.xbias.fdrv) - v(xdut.vb_drv)
let vce_qrdrv = v(xdut.xbias.kdrv)
let vce_qfsw = v(xdut.xbias.fsw) - v(xdut.xbias.esw)
let vce_qrsw = v(xdut.xbias.ksw)
let vce_qrcas = v(xdut.xbias.kcas) - v(xdut.xbias.ncas)

let vce_peak_pre_v = vecmax(vce_pre)
let vce_peak_drv_v = vecmax(vce_drv)
let vce_peak_sw_v = vecmax(vce_sw)
let vce_peak_cas_v = vecmax(vce_cas)
let vce_peak_qfpre_v = vecmax(vce_qfpre)
let vce_peak_qrpre_v = vecmax(vce_qrpre)
let vce_peak_qfdrv_v = vecmax(vce_qfdrv)
let vce_peak_qrdrv_v = vecmax(vce_qrdrv)
let vce_peak_qfsw_v = vecmax(vce_qfsw)
let vce_peak_qrsw_v = vecmax(vce_qrsw)
let vce_peak_qrcas_v = vecmax(vce_qrcas)
let vce_peak_v = vce_peak_pre_v
foreach group drv_v sw_v cas_v qfpre_v qrpre_v qfdrv_v qrdrv_v qfsw_v qrsw_v qrcas_v
  let vce_next = vce_peak_{$group}
  let vce_peak_v = (vce_peak_v + vce_next + abs(vce_peak_v - vce_next))/2
end

* DISABLED LEVELS
* bias nodes just before EN rises, with the supplies up for 100 ns
meas tran kcas_disabled_v find v(xdut.xbias.kcas) at=1.099u
meas tran gcas_disabled_v find v(xdut.xbias.gcas) at=1.099u
meas tran fpre_disabled_v find v(xdut.xbias.fpre) at=1.099u
meas tran fdrv_disabled_v find v(xdut.xbias.fdrv) at=1.099u
meas tran fsw_disabled_v find v(xdut.xbias.fsw) at=1.099u
meas tran ksw_disabled_v find v(xdut.xbias.ksw) at=1.099u
meas tran kpre_disabled_v find v(xdut.xbias.kpre) at=1.099u
meas tran kdrv_disabled_v find v(xdut.xbias.kdrv) at=1.099u

print vce_peak_v vce_peak_pre_v vce_peak_drv_v vce_peak_sw_v vce_peak_cas_v
print vce_peak_qfpre_v vce_peak_qrpre_v vce_peak_qfdrv_v vce_peak_qrdrv_v vce_peak_qfsw_v vce_peak_qrsw_v vce_peak_qrcas_v
* bias nodes for the notes
wrdata powerup.txt en v(xdut.xbias.kcas) v(xdut.xbias.gcas) v(xdut.vb_cas) v(xdut.vb_sw) v(xdut.vb_drv) v(xdut.vb_pre)
.endc
.end
