* wake-up, load step and disabled runs, shared by the bias corner decks
.control
set noaskquit
let vdd_bias = vbias_v
set vdd_bias_s = "$&vdd_bias"

* WAKE-UP AND IDLE
* EN rises at 1 ns, and every idle figure is read at the end of the 20 ns run.
tran 5p 20n 0 5p
linearize
let ipre = i(vprobe_pre)
let idrv = i(vprobe_drv)
let isw = i(vprobe_sw)
let ibias = -i(vbias_src)
meas tran ipre_avg avg ipre from=19n to=20n
meas tran idrv_avg avg idrv from=19n to=20n
meas tran isw_avg avg isw from=19n to=20n
meas tran ibias_avg avg ibias from=19n to=20n
let idle_pre_ma = 1e3*ipre_avg
let idle_drv_ma = 1e3*idrv_avg
let idle_sw_ma = 1e3*isw_avg
let ibias_ma = 1e3*ibias_avg
let pbias_mw = ibias_ma*$vdd_bias_s
echo "idle_pre_ma = $&idle_pre_ma"
echo "idle_drv_ma = $&idle_drv_ma"
echo "idle_sw_ma = $&idle_sw_ma"
echo "ibias_idle_ma = $&ibias_ma"
echo "pbias_idle_mw = $&pbias_mw"

* settling to 1.5 mV of the level at 20 ns, and a time constant from the last decade
let nlast = length(time) - 1
foreach node vb_pre vb_drv vb_sw vb_cas
  let level = v($node)[nlast]
  let err = abs(v($node) - level)
  let t_fine = vecmax((err gt 1.5e-3)*time) - 1e-9
  let t_coarse = vecmax((err gt 15e-3)*time) - 1e-9
  let settle_ns = 1e9*t_fine
  let tau_ns = 1e9*(t_fine - t_coarse)/ln(10)
  let over_mv = 1e3*(vecmax(v($node)) - level)
  echo "{$node}_v = $&level"
  echo "settle_{$node}_ns = $&settle_ns"
  echo "tau_{$node}_ns = $&tau_ns"
  echo "overshoot_{$node}_mv = $&over_mv"
end

* rise order: the cascode level at 90% before the switch bias leaves 10%
let lvl_cas = v(vb_cas)[nlast]
let lvl_sw = v(vb_sw)[nlast]
meas tran t_cas_up when v(vb_cas)=0.9*lvl_cas cross=1
meas tran t_sw_up when v(vb_sw)=0.8*lvl_sw cross=1
let cas_lead_rise_ns = 1e9*(t_sw_up - t_cas_up)
set lvl_sw_s = "$&lvl_sw"
set lvl_cas_s = "$&lvl_cas"
echo "cas_lead_rise_ns = $&cas_lead_rise_ns"

* headroom at idle: pmos copies and follower collectors
let vsd_pre = v(vbias) - v(xbias.ppre)
let vsd_drv = v(vbias) - v(xbias.pdrv)
let vsd_sw = v(vbias) - v(xbias.psw)
let vsd_min_v = vsd_pre[nlast]
if vsd_drv[nlast] < vsd_min_v
  let vsd_min_v = vsd_drv[nlast]
end
if vsd_sw[nlast] < vsd_min_v
  let vsd_min_v = vsd_sw[nlast]
end
let vsd_cas_v = v(vbias)[nlast] - v(xbias.gcas)[nlast]
echo "vsd_copy_min_v = $&vsd_min_v"
echo "vsd_copy_cas_v = $&vsd_cas_v"
let vbc_f_pre = v(xbias.cpre)[nlast] - v(xbias.fpre)[nlast]
let vbc_f_drv = v(xbias.cdrv)[nlast] - v(xbias.fdrv)[nlast]
let vbc_f_sw = v(xbias.csw)[nlast] - v(xbias.fsw)[nlast]
echo "vbc_follower_pre_v = $&vbc_f_pre"
echo "vbc_follower_drv_v = $&vbc_f_drv"
echo "vbc_follower_sw_v = $&vbc_f_sw"
let vce_ref_pre = v(xbias.kpre)[nlast]
let vce_ref_drv = v(xbias.kdrv)[nlast]
let vce_ref_sw = v(xbias.ksw)[nlast]
echo "vce_ref_pre_v = $&vce_ref_pre"
echo "vce_ref_drv_v = $&vce_ref_drv"
echo "vce_ref_sw_v = $&vce_ref_sw"

* peak Vce of every bias HBT over the run
let vce_1 = vecmax(v(xbias.kpre))
let vce_2 = vecmax(v(xbias.fpre) - v(vb_pre))
let vce_3 = vecmax(v(xbias.kdrv))
let vce_4 = vecmax(v(xbias.fdrv) - v(vb_drv))
let vce_5 = vecmax(v(xbias.ksw))
let vce_6 = vecmax(v(xbias.fsw) - v(vb_sw))
let vce_7 = vecmax(v(xbias.kcas) - v(xbias.ncas))
let vce_8 = vecmax(v(xbias.ncas))
let vce_all = vector(8)
let vce_all[0] = vce_1
let vce_all[1] = vce_2
let vce_all[2] = vce_3
let vce_all[3] = vce_4
let vce_all[4] = vce_5
let vce_all[5] = vce_6
let vce_all[6] = vce_7
let vce_all[7] = vce_8
let vce_peak_rise = vecmax(vce_all)
echo "vce_peak_bias_rise_v = $&vce_peak_rise"

* LOAD STEP AND FALLING EDGE
* Rectified base currents of Psat are pulled from the bias pins at 12 ns, and EN falls at 20 ns.
alterparam iload_pre = 0.3m
alterparam iload_drv = 0.3m
alterparam iload_sw = 1m
alterparam iload_cas = 0.7m
alterparam toff = 20n
reset
tran 5p 24n 0 5p
linearize
foreach node vb_pre vb_drv vb_sw vb_cas
  meas tran idle_lvl avg v($node) from=11.5n to=12n
  meas tran load_lvl avg v($node) from=19.5n to=20n
  let shift_mv = 1e3*(load_lvl - idle_lvl)
  echo "shift_{$node}_mv = $&shift_mv"
end
let ibias = -i(vbias_src)
meas tran ibias_load avg ibias from=19.5n to=20n
let pbias_load_mw = 1e3*ibias_load*$vdd_bias_s
echo "pbias_psat_load_mw = $&pbias_load_mw"
meas tran t_sw_down when v(vb_sw)=0.2*$lvl_sw_s fall=last
meas tran t_cas_down when v(vb_cas)=0.9*$lvl_cas_s fall=last
let cas_lag_fall_ns = 1e9*(t_cas_down - t_sw_down)
echo "cas_lag_fall_ns = $&cas_lag_fall_ns"
let vce_all = vector(8)
let vce_all[0] = vecmax(v(xbias.kpre))
let vce_all[1] = vecmax(v(xbias.fpre) - v(vb_pre))
let vce_all[2] = vecmax(v(xbias.kdrv))
let vce_all[3] = vecmax(v(xbias.fdrv) - v(vb_drv))
let vce_all[4] = vecmax(v(xbias.ksw))
let vce_all[5] = vecmax(v(xbias.fsw) - v(vb_sw))
let vce_all[6] = vecmax(v(xbias.kcas) - v(xbias.ncas))
let vce_all[7] = vecmax(v(xbias.ncas))
let vce_peak_load = vecmax(vce_all)
echo "vce_peak_bias_load_fall_v = $&vce_peak_load"

* DISABLED AT 85 C
* The temperature is set after reset, because reset restores the deck's own .temp.
alterparam en_hold = 0
alterparam iload_pre = 0
alterparam iload_drv = 0
alterparam iload_sw = 0
alterparam iload_cas = 0
alterparam toff = 1
reset
option temp=85
tran 10p 100n
let idd = -(i(vpa_src) + i(vdrv_src) + i(vbias_src))
meas tran idd_avg avg idd from=50n to=100n
meas tran iref_avg avg i(vref_src) from=50n to=100n
let idd_off_ua = 1e6*idd_avg
let iref_off_ua = -1e6*iref_avg
echo "idd_off_85c_ua = $&idd_off_ua"
echo "iref_off_85c_ua = $&iref_off_ua"
meas tran iref_pin_v find v(iref) at=100n
.endc
