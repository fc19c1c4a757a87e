* Driver chain into the output stage, 60 GHz staircase at the typical corner
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_match_in.spice
.include ../../build/xschem/pa_driver.spice
.include ../../build/xschem/pa_interstage.spice
.include ../../build/xschem/pa_core.spice
.include ../../build/xschem/pa_match_out.spice
.include ../../build/blocks/corner_tt.spice
.option reltol=1e-4 method=gear
.temp 27
.param vdd=0.76 vdrv=0.65 vb_drv=0.83 vb_sw=0.80 vb_cas=1.50 f0=60g

* DRIVE STAIRCASE
* The first level lasts 8 ns to let the bias and supply feeds settle, every other level 3 ns.
* Levels in dBm: -10 -6 -3 -2 -1 0 1 2 3 4 6, amplitude sqrt(400 P) into 50 ohm.
vstair env 0 pwl(
+ 0 0.2000 8n 0.2000 8.01n 0.3170 11n 0.3170 11.01n 0.4477 14n 0.4477
+ 14.01n 0.5024 17n 0.5024 17.01n 0.5637 20n 0.5637 20.01n 0.6325 23n 0.6325
+ 23.01n 0.7096 26n 0.7096 26.01n 0.7962 29n 0.7962 29.01n 0.8934 32n 0.8934
+ 32.01n 1.0024 35n 1.0024 35.01n 1.2619 38n 1.2619)
bsource source 0 v = v(env)*sin(2*pi*f0*time)
vac source source_ac dc 0 ac 1
rsource source_ac rfin 50

* SUPPLIES
vpa supply_pa 0 {vdd}
rpa supply_pa supply_pa_r 0.1
lpa supply_pa_r vpa_pin 0.3n
vdrv supply_drv 0 {vdrv}
rdrv supply_drv supply_drv_r 0.1
ldrv supply_drv_r vdrv_pin 0.3n

* BIAS FOLLOWERS
vbias_drv bias_drv 0 {vb_drv}
rbias_drv bias_drv vb_drv_pin 30
vbias_sw bias_sw 0 {vb_sw}
rbias_sw bias_sw vb_sw_pin 30
vbias_cas bias_cas 0 {vb_cas}
rbias_cas bias_cas vb_cas_pin 30

* DRIVER CHAIN
xmatch_in rfin match_out 0 pa_match_in
vprobe_base match_out base 0
xdriver base driver_out vb_drv_pin vdrv_pin vee_drv 0 pa_driver
xline_drv driver_out line_drv_end ind_q15 l=15p rdc=0 srf=600g
vprobe_is line_drv_end interstage_in 0
xinterstage interstage_in interstage_out vb_sw_pin 0 pa_interstage
xline_swb interstage_out swb_feed ind_q15 l=6p rdc=0 srf=800g
vprobe_swb swb_feed swb 0

* OUTPUT STAGE
xcore swb vb_cas_pin top vee_core 0 pa_core
xline_top top top_line ind_q15 l=6p rdc=0 srf=800g
xmatch_out top_line rfout vpa_pin 0 pa_match_out
rload rfout 0 50

* EMITTER BUSES
xbus_core vee_core 0 ind_q15 l=3p rdc=0 srf=800g
xbus_drv vee_drv 0 ind_q15 l=4p rdc=0 srf=800g

* The operating point stalls on npn13G2 self-heating, so the run starts from zero (uic).
.tran 0.26041667p 38n 0 0.26041667p uic
.save v(rfout) v(env) i(vpa) v(vpa_pin) i(vdrv) v(vdrv_pin) v(xdriver.col) v(vee_drv) v(vee_core)
.save v(top) v(xcore.mid1) v(xcore.mid2) v(xcore.mid3) v(xcore.mid4) v(swb) i(vprobe_swb)
.save v(interstage_in) i(vprobe_is) v(base) i(vprobe_base) v(source) v(rfin)

.control
set noaskquit
run
linearize
let dt = 1/(64*60e9)
let w0 = 2*pi*60e9
let npw = 64*60
set levels = ( -10 -6 -3 -2 -1 0 1 2 3 4 6 )
let level_end = vector(11)
let level_end[0] = 8e-9
let j = 1
while j < 11
  let level_end[j] = 8e-9 + j*3e-9
  let j = j + 1
end
let pav_v = vector(11)
let pout_v = vector(11)
let pae_v = vector(11)
let k = 0
let settle = 0
let vce_drv_pk = 0
let vce_sw_pk = 0*vector(4)
let vce_cas_pk = 0*vector(4)
echo "# pav_dbm pout_dbm gain_db pae_pct pdc_drv_mw pdc_stage_mw pbase_dbm pdrv_out_mw h3_drv_db vcol_min_v zswb_re zswb_im zis_re zis_im zbase_re zbase_im rl_in_db vswb_v settle_db"

foreach pav $levels
  let iend = floor(level_end[k]/dt + 0.5) - 1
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
  let pdc_drv = -mean(v(vdrv_pin)[ib,iend]*i(vdrv)[ib,iend])
  let pdc_stage = -mean(v(vpa_pin)[ib,iend]*i(vpa)[ib,iend])
  let pdc = pdc_drv + pdc_stage + 8e-3
  let pav_w = 1e-3*10^($pav/10)
  let pae = 100*(pout - pav_w)/pdc

  * fundamental power into the switch bases and out of the driver line
  let vsw = v(swb)[ib,iend]
  let isw = i(vprobe_swb)[ib,iend]
  let pbase = 2*(mean(vsw*cb)*mean(isw*cb) + mean(vsw*sb)*mean(isw*sb))
  let vis = v(interstage_in)[ib,iend]
  let iis = i(vprobe_is)[ib,iend]
  let pdrv_out = 2*(mean(vis*cb)*mean(iis*cb) + mean(vis*sb)*mean(iis*sb))

  * fundamental impedances at the switch bases and at the interstage input
  let vr = mean(vsw*cb)
  let vi = mean(vsw*sb)
  let ir = mean(isw*cb)
  let ii = mean(isw*sb)
  let zswb_re = (vr*ir + vi*ii)/(ir^2 + ii^2)
  let zswb_im = (vr*ii - vi*ir)/(ir^2 + ii^2)
  let vr = mean(vis*cb)
  let vi = mean(vis*sb)
  let ir = mean(iis*cb)
  let ii = mean(iis*sb)
  let zis_re = (vr*ir + vi*ii)/(ir^2 + ii^2)
  let zis_im = (vr*ii - vi*ir)/(ir^2 + ii^2)
  let vswb = mean(vsw)
  let vbs = v(base)[ib,iend]
  let ibs = i(vprobe_base)[ib,iend]
  let vr = mean(vbs*cb)
  let vi = mean(vbs*sb)
  let ir = mean(ibs*cb)
  let ii = mean(ibs*sb)
  let zbase_re = (vr*ir + vi*ii)/(ir^2 + ii^2)
  let zbase_im = (vr*ii - vi*ir)/(ir^2 + ii^2)

  * input return loss from the source and pin voltages
  let vr = mean(v(rfin)[ib,iend]*cb)
  let vi = mean(v(rfin)[ib,iend]*sb)
  let ir = (mean(v(source)[ib,iend]*cb) - vr)/50
  let ii = (mean(v(source)[ib,iend]*sb) - vi)/50
  let zin_re = (vr*ir + vi*ii)/(ir^2 + ii^2)
  let zin_im = (vr*ii - vi*ir)/(ir^2 + ii^2)
  let rl_in = -10*log10(((zin_re - 50)^2 + zin_im^2)/((zin_re + 50)^2 + zin_im^2))

  * driver collector
  let col = v(xdriver.col)[ib,iend]
  let h1 = mean(col*cb)^2 + mean(col*sb)^2
  let h3 = mean(col*cos(3*w0*tb))^2 + mean(col*sin(3*w0*tb))^2
  let h3_db = 10*log10(h3/h1)
  let vcol_min = vecmin(col)

  * peak Vce over both windows
  let vce = vecmax(v(xdriver.col)[ia,iend] - v(vee_drv)[ia,iend])
  if vce > vce_drv_pk
    let vce_drv_pk = vce
  end
  let u = 0
  foreach unit 1 2 3 4
    let vce = vecmax(v(xcore.mid$unit)[ia,iend] - v(vee_core)[ia,iend])
    if vce > vce_sw_pk[u]
      let vce_sw_pk[u] = vce
    end
    let vce = vecmax(v(top)[ia,iend] - v(xcore.mid$unit)[ia,iend])
    if vce > vce_cas_pk[u]
      let vce_cas_pk[u] = vce
    end
    let u = u + 1
  end

  let pout_dbm = 10*log10(pout/1e-3)
  let gain = pout_dbm - $pav
  let pdc_drv_mw = 1e3*pdc_drv
  let pdc_stage_mw = 1e3*pdc_stage
  let pbase_dbm = 10*log10(pbase/1e-3)
  let pdrv_out_mw = 1e3*pdrv_out
  echo "# $pav $&pout_dbm $&gain $&pae $&pdc_drv_mw $&pdc_stage_mw $&pbase_dbm $&pdrv_out_mw $&h3_db $&vcol_min $&zswb_re $&zswb_im $&zis_re $&zis_im $&zbase_re $&zbase_im $&rl_in $&vswb $&step"
  let pav_v[k] = $pav
  let pout_v[k] = pout_dbm
  let pae_v[k] = pae
  if k = 0
    let pdc_total_low = 1e3*pdc
  end
  let k = k + 1
end

* FIGURES
* The input at Psat - 1 dB is interpolated in dB between the two levels that bracket it.
let psat = vecmax(pout_v)
let isat = 0
let j = 0
while j < 11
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
echo "psat_dbm = $&psat"
echo "gain_db = $&gain_1db"
echo "pae_peak_pct = $&pae_peak"
echo "vce_peak_drv_v = $&vce_drv_pk"
let vce_sw1 = vce_sw_pk[0]
let vce_sw2 = vce_sw_pk[1]
let vce_sw3 = vce_sw_pk[2]
let vce_sw4 = vce_sw_pk[3]
let vce_cas1 = vce_cas_pk[0]
let vce_cas2 = vce_cas_pk[1]
let vce_cas3 = vce_cas_pk[2]
let vce_cas4 = vce_cas_pk[3]
echo "vce_peak_sw1_v = $&vce_sw1"
echo "vce_peak_sw2_v = $&vce_sw2"
echo "vce_peak_sw3_v = $&vce_sw3"
echo "vce_peak_sw4_v = $&vce_sw4"
echo "vce_peak_cas1_v = $&vce_cas1"
echo "vce_peak_cas2_v = $&vce_cas2"
echo "vce_peak_cas3_v = $&vce_cas3"
echo "vce_peak_cas4_v = $&vce_cas4"
echo "settle_db = $&settle"

* SMALL-SIGNAL PEAK OF THE SWITCH BASES
* The operating point converges without drive, so the check runs after the staircase.
op
ac lin 121 30g 90g
let swb_gain = mag(v(swb))
meas ac swb_peak_hz max_at swb_gain
let swb_peak_ghz = swb_peak_hz/1e9
echo "swb_peak_ghz = $&swb_peak_ghz"
.endc
.end
