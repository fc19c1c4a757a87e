* absmax: peak Vce of every device group at the absolute maximum input power
.include spice/poppy_vband.spice
.param f0=60g pdrive=10
.param en0=1 en1=1 en2=1 ten1=1n ten2=2n
.include benches/fixture.inc

* RF SOURCE
brf rf_emf 0 v = sqrt(0.4*pwr(10, pdrive/10)) * sin(2*3.14159265358979*f0*time)
rsrc rf_emf rfin 50

.tran {1/(64*f0)} 8n 0 {1/(64*f0)}
.control
save rfout xdut.xpre.col xdut.pre_vee xdut.xdrv.col xdut.drv_vee xdut.top xdut.core_vee
+ xdut.xcore.mid1 xdut.xcore.mid2 xdut.xcore.mid3 xdut.xcore.mid4
+ xdut.vb_pre xdut.vb_drv xdut.vb_sw
+ xdut.xbias.fpre xdut.xbias.kpre xdut.xbias.fdrv xdut.xbias.kdrv xdut.xbias.fsw xdut.xbias.ksw xdut.xbias.kcas xdut.xbias.ncas
run
linearize

* GROUPS
* the highest device of each group at each instant, over the last 4 ns
let vce_pre = v(xdut.xpre.col) - v(xdut.pre_vee)
let vce_drv = v(xdut.xdrv.col) - v(xdut.drv_vee)
let vce_sw = v(xdut.xcore.mid1) - v(xdut.core_vee)
let vce_cas = v(xdut.top) - v(xdut.xcore.mid1)
let vce_bias = v(xdut.xbias.fpre) - v(xdut.vb_pre)
foreach unit 2 3 4
  let vce_next = v(xdut.xcore.mid$unit) - v(xdut.core_vee)
  let vce_sw = (vce_sw + vce_next + abs(vce_sw - vce_next))/2
  let vce_next = v(xdut.top) - v(xdut.xcore.mid$unit)
  let vce_cas = (vce_cas + vce_next + abs(vce_cas - vce_next))/2
end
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
meas tran vce_peak_pre_v max vce_pre from=4n to=8n
meas tran vce_peak_drv_v max vce_drv from=4n to=8n
meas tran vce_peak_sw_v max vce_sw from=4n to=8n
meas tran vce_peak_cas_v max vce_cas from=4n to=8n
meas tran vce_peak_bias_v max vce_bias from=4n to=8n
meas tran vtop_peak_v max v(xdut.top) from=4n to=8n

* OUTPUT
let w0 = 2*pi*60e9
let vout_c = v(rfout)*cos(w0*time)
let vout_s = v(rfout)*sin(w0*time)
meas tran out_c avg vout_c from=7n to=8n
meas tran out_s avg vout_s from=7n to=8n
let pout_dbm = 10*log10(2*(out_c^2 + out_s^2)/50/1e-3)
let vce_peak_v = vce_peak_pre_v
foreach group drv sw cas bias
  let vce_next = vce_peak_{$group}_v
  let vce_peak_v = (vce_peak_v + vce_next + abs(vce_peak_v - vce_next))/2
end
print pout_dbm vce_peak_v vce_peak_pre_v vce_peak_drv_v vce_peak_sw_v vce_peak_cas_v vce_peak_bias_v vtop_peak_v
.endc
.end
