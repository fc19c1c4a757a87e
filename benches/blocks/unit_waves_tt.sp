* unit cell waveforms of the drawn core at Psat drive, typical corner
.include ../../build/blocks/corner_tt.spice
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_interstage.spice
.include ../../build/extracted/pa_core_active.spice
.include ../../build/xschem/pa_match_out.spice
.include ../../spice/poppy_vband.spice
.option reltol=1e-4 method=gear
.temp 27
.param vdd=0.76 f0=60g

* SUPPLY
vpa_src vpa_src 0 {vdd}
rpa_src vpa_src vpa_l 0.1
lpa_src vpa_l vpa 0.3n

* DRIVE
* the driver at Psat as a 5 ohm source, as in the core bench
.param rdrv=5 pav_dbm=8
vdrv_src drv_emf 0 dc 0 sin(0 {sqrt(8*rdrv*1e-3*pwr(10, pav_dbm/10))} {f0})
rdrv drv_emf drv_out {rdrv}
xlis drv_out is_in 0 line_q15 len=40
xis is_in swb_bus vb_sw 0 pa_interstage

* BIAS
* pa_bias follower levels at tt
vsw_src vsw_src 0 0.799
rsw vsw_src vb_sw 30
vcas_src vcas_src 0 1.157
rcas vcas_src casref 30

* CORE AND BUSES
xlbb swb_bus swb ind_q15 l=6.3p rdc=0.113
xcore swb casref top vee 0 pa_core
xlcb top top_bus ind_q15 l=5.5p rdc=0.083
xlcee vee core_ret ind_q15 l=0.33p rdc=0
rlcee core_ret 0 0.031

* LOAD
xout top_bus rfout vpa 0 pa_match_out
rload rfout 0 50

.tran {1/(64*f0)} 6n 0 {1/(64*f0)} uic
.control
set noaskquit
save rfout swb top vee xcore.mid1 xcore.cb1
+ @q.xcore.xqs1_1.qnpn13g2[ic] @q.xcore.xqs1_2.qnpn13g2[ic] @q.xcore.xqs1_3.qnpn13g2[ic]
+ @q.xcore.xqs1_4.qnpn13g2[ic] @q.xcore.xqs1_5.qnpn13g2[ic] @q.xcore.xqs1_6.qnpn13g2[ic]
run
linearize

* UNIT 1
let ic_sw = @q.xcore.xqs1_1.qnpn13g2[ic] + @q.xcore.xqs1_2.qnpn13g2[ic] + @q.xcore.xqs1_3.qnpn13g2[ic]
+ + @q.xcore.xqs1_4.qnpn13g2[ic] + @q.xcore.xqs1_5.qnpn13g2[ic] + @q.xcore.xqs1_6.qnpn13g2[ic]
let v_swb = v(swb)
let v_mid = v(xcore.mid1)
let v_casb = v(xcore.cb1)
let v_top = v(top)
let v_vee = v(vee)

* LAST THREE PERIODS
let last = length(time) - 1
let first = last - 3*64
let top_peak_v = vecmax(v_top[first,last])
let mid_peak_v = vecmax(v_mid[first,last])
let ic_sw_peak_ma = 1e3*vecmax(ic_sw[first,last])
let ic_sw_mean_ma = 1e3*mean(ic_sw[first+1,last])
let tw = time[first+1,last]
let vw = v(rfout)[first+1,last]
let phase = 2*pi*60e9*tw
let h1 = sqrt(mean(vw*cos(phase))^2 + mean(vw*sin(phase))^2)
let pout_dbm = 10*log10(2*h1^2/50/1e-3)
echo "top_peak_v = $&top_peak_v"
echo "mid_peak_v = $&mid_peak_v"
echo "ic_sw_peak_ma = $&ic_sw_peak_ma"
echo "ic_sw_mean_ma = $&ic_sw_mean_ma"
echo "pout_dbm = $&pout_dbm"

set wr_singlescale
set wr_vecnames
wrdata unit_waves_tt.txt v_swb v_mid v_casb v_top v_vee ic_sw
.endc
.end
