* small-signal sweep and 60 GHz staircase of the whole chain behind stand-in biases, shared by the front corner decks
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_match_in.spice
.include ../../build/xschem/pa_predriver.spice
.include ../../build/xschem/pa_driver.spice
.include ../../build/xschem/pa_interstage.spice
.include ../../build/xschem/pa_core.spice
.include ../../build/xschem/pa_match_out.spice
.option reltol=1e-4 method=gear
.param f0=60g

* LINE SECTION
* top-metal line over 20 um, about 0.4 pH and 0.1 fF per um, its capacitance split at both ends
.subckt line_q15 a b ref len=30
xl a b ind_q15 l={len*0.4p} rdc={len*0.01}
xca a ref cparasitic c={len*0.05f}
xcb b ref cparasitic c={len*0.05f}
.ends line_q15

* DRIVE STAIRCASE
* The first level lasts 8 ns for self-heating and the supply feeds, every other level 3 ns.
* Levels in dBm: -20 -12 -8 -5 -3 -2 -1 0 1 2 3 4, amplitude sqrt(400 P) into 50 ohm.
vstair env 0 pwl(
+ 0 0.06325 8n 0.06325 8.01n 0.15887 11n 0.15887 11.01n 0.25179 14n 0.25179
+ 14.01n 0.35566 17n 0.35566 17.01n 0.44774 20n 0.44774 20.01n 0.50238 23n 0.50238
+ 23.01n 0.56368 26n 0.56368 26.01n 0.63246 29n 0.63246 29.01n 0.70963 32n 0.70963
+ 32.01n 0.79621 35n 0.79621 35.01n 0.89337 38n 0.89337 38.01n 1.00237 41n 1.00237)
bsource source 0 v = v(env)*sin(2*pi*f0*time)
vac_in source_ac source dc 0 ac 1
rsource source_ac rfin 50

* SUPPLIES
vpa supply_pa 0 {vdd}
rpa supply_pa supply_pa_r 0.1
lpa supply_pa_r vpa_pin 0.3n
vdrv supply_drv 0 {vdrv}
rdrv supply_drv supply_drv_r 0.1
ldrv supply_drv_r vdrv_pin 0.3n
vprobe_pre vdrv_pin vdrv_pre 0

* BIAS FOLLOWERS
vbias_pre bias_pre 0 {vb_pre}
rbias_pre bias_pre vb_pre_pin 30
vbias_drv bias_drv 0 {vb_drv}
rbias_drv bias_drv vb_drv_pin 30
vbias_sw bias_sw 0 {vb_sw}
rbias_sw bias_sw vb_sw_pin 30
vbias_cas bias_cas 0 {vb_cas}
rbias_cas bias_cas vb_cas_pin 30

* INPUT AND PRE-DRIVER
xline_in rfin rfin_line 0 line_q15 len=30
xmatch_in rfin_line match_out 0 pa_match_in
vprobe_pre_in match_out pre_in 0
xpre pre_in pre_out vb_pre_pin vdrv_pre vee_pre 0 pa_predriver
xbus_pre vee_pre 0 ind_q15 l=2p rdc=0.02
xline_pre pre_out line_pre_end 0 line_q15 len=30
vprobe_base line_pre_end base 0

* DRIVER AND INTERSTAGE
xdriver base driver_out vb_drv_pin vdrv_pin vee_drv 0 pa_driver
xbus_drv vee_drv 0 ind_q15 l=4p rdc=0.02
xline_drv driver_out interstage_in 0 line_q15 len=40
xinterstage interstage_in swb_bus vb_sw_pin 0 pa_interstage

* OUTPUT STAGE
xbus_swb swb_bus swb ind_q15 l=6p rdc=0.02
xcore swb vb_cas_pin top vee_core 0 pa_core
xbus_top top top_bus ind_q15 l=6p rdc=0.02
xbus_core vee_core 0 ind_q15 l=3p rdc=0.01
xmatch_out top_bus out_m vpa_pin 0 pa_match_out
xline_out out_m rfout 0 line_q15 len=30
rload rfout load_ac 50
vac_out load_ac 0 dc 0 ac 0

.control
set noaskquit

* SMALL SIGNAL
* S-parameters come from two AC runs, driven from the 50 ohm source and then from the load.
op
let idle_pre_ma = 1e3*i(vprobe_pre)
let idle_drv_ma = -1e3*(i(vdrv) + i(vprobe_pre))
let idle_pa_ma = -1e3*i(vpa)
echo "idle_pre_ma = $&idle_pre_ma"
echo "idle_drv_ma = $&idle_drv_ma"
echo "idle_pa_ma = $&idle_pa_ma"
ac lin 797 1g 200g
set forward = $curplot
let s21 = 2*v(rfout)
let s11 = 2*v(rfin) - 1

* split at the driver base, power gain of the driver and stage against the front's gain from 2.5 mW available
let pin_driver = real(v(base)*conj(i(vprobe_base)))/2
let gp_back_db = 10*log10(mag(v(rfout))^2/100/abs(pin_driver))
let gt_front_db = 10*log10(abs(pin_driver)/2.5e-3)
foreach freq 48e9 52e9 56e9 60e9 64e9 68e9
  meas ac gp_back find gp_back_db at=$freq
  meas ac gt_front find gt_front_db at=$freq
  echo "at $freq Hz: driver and stage $&gp_back dB, front $&gt_front dB"
end
alter vac_in acmag = 0
alter vac_out acmag = 1
ac lin 797 1g 200g
let s12 = 2*v(rfin)
let s22 = 2*v(rfout) - 1
let s21 = {$forward}.s21
let s11 = {$forward}.s11
let delta = s11*s22 - s12*s21
let mu = (1 - mag(s11)^2)/(mag(s22 - conj(s11)*delta) + mag(s12*s21))
let mu_min = vecmin(mu)
meas ac mu_min_hz min_at mu
meas ac mu_min_rf min mu from=5g to=200g
meas ac mu_min_rf_hz min_at mu from=5g to=200g
let s21_db = db(s21)
let s11_db = db(s11)
meas ac s21_60_db find s21_db at=60g
meas ac s11_60_db find s11_db at=60g
meas ac s21_peak_db max s21_db from=40g to=80g
meas ac s21_peak_hz max_at s21_db from=40g to=80g
let s21_peak_ghz = s21_peak_hz/1e9
let mu_min_ghz = mu_min_hz/1e9
echo "s21_60_db = $&s21_60_db"
echo "s11_60_db = $&s11_60_db"
echo "s21_peak_db = $&s21_peak_db"
echo "s21_peak_ghz = $&s21_peak_ghz"
echo "mu_min = $&mu_min"
echo "mu_min_ghz = $&mu_min_ghz"
let mu_min_rf_ghz = mu_min_rf_hz/1e9
echo "mu_min_above_5g = $&mu_min_rf"
echo "mu_min_above_5g_ghz = $&mu_min_rf_ghz"
alter vac_out acmag = 0

* STAIRCASE
* The operating point stalls on npn13G2 self-heating under drive, so the run starts from zero (uic).
tran 0.26041667p 41n 0 0.26041667p uic
linearize v(rfout) v(env) i(vpa) v(vpa_pin) i(vdrv) v(vdrv_pin) i(vprobe_pre) v(vdrv_pre) v(xpre.col) v(vee_pre) v(pre_in) i(vprobe_pre_in) v(base) i(vprobe_base) v(xdriver.col) v(vee_drv) v(top) v(xcore.mid1) v(vee_core) v(rfin) v(source)
let dt = 1/(64*60e9)
let w0 = 2*pi*60e9
let npw = 64*60
set levels = ( -20 -12 -8 -5 -3 -2 -1 0 1 2 3 4 )
let nlev = 12
let pav_v = vector(12)
let pout_v = vector(12)
let pae_v = vector(12)
let gpre_v = vector(12)
let k = 0
let settle = 0
let vce_pre_pk = 0
let vce_drv_pk = 0
let vce_sw_pk = 0
let vce_cas_pk = 0
echo "# pav_dbm pout_dbm gain_db pae_pct ipre_ma vce_pre_v gain_pre_db pdrv_in_dbm pdc_vdrv_mw pdc_vpa_mw rl_in_db settle_db"

foreach pav $levels
  let iend = floor((8e-9 + 3e-9*k)/dt + 0.5) - 1
  let ib = iend - npw + 1
  let ia = ib - npw
  let tb = time[ib,iend]
  let cb = cos(w0*tb)
  let sb = sin(w0*tb)
  let ta = time[ia,ib-1]

  * output power, last window and the one before
  let vout = v(rfout)[ib,iend]
  let pout = 2*(mean(vout*cb)^2 + mean(vout*sb)^2)/50
  let vout_a = v(rfout)[ia,ib-1]
  let pout_a = 2*(mean(vout_a*cos(w0*ta))^2 + mean(vout_a*sin(w0*ta))^2)/50
  let step = abs(10*log10(pout/pout_a))
  if step > settle
    let settle = step
  end

  * supply power at the pins
  let pdc_vdrv = -mean(v(vdrv_pin)[ib,iend]*i(vdrv)[ib,iend])
  let pdc_vpa = -mean(v(vpa_pin)[ib,iend]*i(vpa)[ib,iend])
  let ipre = mean(i(vprobe_pre)[ib,iend])
  let pav_w = 1e-3*10^($pav/10)
  let pae = 100*(pout - pav_w)/(pdc_vdrv + pdc_vpa)

  * pre-driver gain, from its base to the driver base
  let vp = v(pre_in)[ib,iend]
  let ip = i(vprobe_pre_in)[ib,iend]
  let ppre_in = 2*(mean(vp*cb)*mean(ip*cb) + mean(vp*sb)*mean(ip*sb))
  let vd = v(base)[ib,iend]
  let id = i(vprobe_base)[ib,iend]
  let pdrv_in = 2*(mean(vd*cb)*mean(id*cb) + mean(vd*sb)*mean(id*sb))
  let gain_pre = 10*log10(pdrv_in/ppre_in)

  * input return loss from the source and pin voltages
  let vr = mean(v(rfin)[ib,iend]*cb)
  let vi = mean(v(rfin)[ib,iend]*sb)
  let ir = (mean(v(source)[ib,iend]*cb) - vr)/50
  let ii = (mean(v(source)[ib,iend]*sb) - vi)/50
  let zin_re = (vr*ir + vi*ii)/(ir^2 + ii^2)
  let zin_im = (vr*ii - vi*ir)/(ir^2 + ii^2)
  let rl_in = -10*log10(((zin_re - 50)^2 + zin_im^2)/((zin_re + 50)^2 + zin_im^2))

  * peak Vce over both windows
  let vce_pre = vecmax(v(xpre.col)[ia,iend] - v(vee_pre)[ia,iend])
  if vce_pre > vce_pre_pk
    let vce_pre_pk = vce_pre
  end
  let vce = vecmax(v(xdriver.col)[ia,iend] - v(vee_drv)[ia,iend])
  if vce > vce_drv_pk
    let vce_drv_pk = vce
  end
  let vce = vecmax(v(xcore.mid1)[ia,iend] - v(vee_core)[ia,iend])
  if vce > vce_sw_pk
    let vce_sw_pk = vce
  end
  let vce = vecmax(v(top)[ia,iend] - v(xcore.mid1)[ia,iend])
  if vce > vce_cas_pk
    let vce_cas_pk = vce
  end

  let pout_dbm = 10*log10(pout/1e-3)
  let gain = pout_dbm - $pav
  let ipre_ma = 1e3*ipre
  let pdrv_in_dbm = 10*log10(pdrv_in/1e-3)
  let pdc_vdrv_mw = 1e3*pdc_vdrv
  let pdc_vpa_mw = 1e3*pdc_vpa
  echo "# $pav $&pout_dbm $&gain $&pae $&ipre_ma $&vce_pre $&gain_pre $&pdrv_in_dbm $&pdc_vdrv_mw $&pdc_vpa_mw $&rl_in $&step"
  let pav_v[k] = $pav
  let pout_v[k] = pout_dbm
  let pae_v[k] = pae
  let gpre_v[k] = gain_pre
  let k = k + 1
end

* FIGURES
* The input at Psat - 1 dB is interpolated in dB between the two levels that bracket it.
let psat = vecmax(pout_v)
let isat = 0
let j = 0
while j < nlev
  if pout_v[j] = psat
    let isat = j
  end
  let j = j + 1
end
let target = psat - 1
let gain_1db = -99
let j = 1
while j le isat
  if pout_v[j] ge target
    if pout_v[j-1] lt target
      let pin_1db = pav_v[j-1] + (target - pout_v[j-1])*(pav_v[j] - pav_v[j-1])/(pout_v[j] - pout_v[j-1])
      let gain_1db = target - pin_1db
    end
  end
  let j = j + 1
end
let pae_peak = vecmax(pae_v)
let pre_compression = gpre_v[0] - gpre_v[isat]
let pav_sat = pav_v[isat]
echo "psat_dbm = $&psat"
echo "pav_sat_dbm = $&pav_sat"
echo "gain_db = $&gain_1db"
echo "pae_peak_pct = $&pae_peak"
echo "pre_compression_db = $&pre_compression"
echo "vce_peak_pre_v = $&vce_pre_pk"
echo "vce_peak_drv_v = $&vce_drv_pk"
echo "vce_peak_sw_v = $&vce_sw_pk"
echo "vce_peak_cas_v = $&vce_cas_pk"
echo "settle_db = $&settle"

* SPURS
* Every bin of 120 periods up to 200 GHz that is not DC or a harmonic, against the fundamental,
* at the first and the last level, so a tone that grows with time or drive shows in the second.
let nspan = 2*npw
foreach tend 8e-9 41e-9
  let iend = floor($tend/dt + 0.5) - 1
  let ia = iend - nspan + 1
  let ts = time[ia,iend] - time[ia]
  let vs = v(rfout)[ia,iend]
  let fund = mean(vs*cos(w0*ts))^2 + mean(vs*sin(w0*ts))^2
  let spur = 0
  let m = 1
  while m le 400
    if m % 120 ne 0
      let wm = w0*m/120
      let tone = mean(vs*cos(wm*ts))^2 + mean(vs*sin(wm*ts))^2
      if tone > spur
        let spur = tone
        let spur_ghz = m/2
      end
    end
    let m = m + 1
  end
  let spur_dbc = 10*log10(spur/fund)
  echo "spur at $tend s: $&spur_dbc dBc at $&spur_ghz GHz"
  let spur_last_dbc = spur_dbc
end
echo "spur_dbc = $&spur_last_dbc"
rusage time
.endc
