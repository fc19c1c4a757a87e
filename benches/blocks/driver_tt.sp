* Class-F driver block testbench, typical corner
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_match_in.spice
.include ../../build/xschem/pa_driver.spice
.include ../../build/xschem/pa_interstage.spice
.include ../../build/blocks/corner_tt.spice
.option reltol=1e-4 method=gear
.temp 27
.param vdrv=0.65 vb_drv=0.83 vb_sw=0.80 f0=60g

* DRIVE STAIRCASE
* Levels of 3 ns at -10 -6 -3 -1 0 1 3 6 dBm available, amplitude sqrt(400 P) into 50 ohm.
vstair env 0 pwl(
+ 0 0.2000 3n 0.2000 3.01n 0.3170 6n 0.3170 6.01n 0.4477 9n 0.4477 9.01n 0.5637 12n 0.5637
+ 12.01n 0.6325 15n 0.6325 15.01n 0.7096 18n 0.7096 18.01n 0.8934 21n 0.8934 21.01n 1.2619
+ 24n 1.2619)
bsource source 0 v = v(env)*sin(2*pi*f0*time)
rsource source rfin 50

* SUPPLY AND BIAS
vsupply supply 0 {vdrv}
rsupply supply supply_l 0.1
lsupply supply_l vdrv_pin 0.3n
vbias_drv bias_drv 0 {vb_drv}
rbias_drv bias_drv vb_drv_pin 30
vbias_sw bias_sw 0 {vb_sw}
rbias_sw bias_sw vb_sw_pin 30

* BLOCKS
xmatch rfin match_out 0 pa_match_in
vprobe_in match_out base 0
xdriver base driver_out vb_drv_pin vdrv_pin vee_drv 0 pa_driver
vprobe_out driver_out line_drv 0
xline_drv line_drv interstage_in ind_q15 l=15p rdc=0 srf=600g
xinterstage interstage_in interstage_out vb_sw_pin 0 pa_interstage
xline_swb interstage_out swb ind_q15 l=6p rdc=0 srf=800g
xbus_drv vee_drv 0 ind_q15 l=4p rdc=0 srf=800g

* SWITCH ARRAY STAND-IN
* 144 emitters like pa_core, with the collectors held at 0.35 V and the emitters on the 3 pH bus.
vprobe swb swb_in 0
cwire swb 0 20f
vswitch_col switch_col 0 0.35
.subckt switch_unit b c e
xq1 c b e 0 npn13G2 Nx=6
xq2 c b e 0 npn13G2 Nx=6
xq3 c b e 0 npn13G2 Nx=6
xq4 c b e 0 npn13G2 Nx=6
xq5 c b e 0 npn13G2 Nx=6
xq6 c b e 0 npn13G2 Nx=6
.ends switch_unit
xunit1 swb_in switch_col vee_sw switch_unit
xunit2 swb_in switch_col vee_sw switch_unit
xunit3 swb_in switch_col vee_sw switch_unit
xunit4 swb_in switch_col vee_sw switch_unit
xbus_sw vee_sw 0 ind_q15 l=3p rdc=0 srf=800g

.tran 0.26041667p 24n 0 0.26041667p
.save v(rfin) v(source) v(base) i(vprobe_in) v(driver_out) i(vprobe_out) v(swb) i(vprobe)
.save i(vswitch_col) i(vsupply) v(vdrv_pin) v(xdriver.col)

.control
set noaskquit
let dt = 1/(64*60e9)
let w0 = 2*pi*60e9
let npw = 64*60
let level_time = 3e-9
set levels = ( -10 -6 -3 -1 0 1 3 6 )

* The tank is detuned by shrinking its MIM to 1 fF, which moves its resonance far above 3f0
* while its reactance at f0 changes by about 0.2 ohm.
foreach detune 0 1
  reset
  if $detune = 1
    alter @c.xdriver.xctank.cmim[capacitance] = 1e-15
  end
  run
  linearize
  echo "# detune $detune: pav_dbm pbase_dbm pin_drv_mw pout_drv_mw pdc_mw eff_pct h3_db vcol_min_v vcol_max_v rl_db edge_pct settle_db"
  let k = 0
  let pav_6mw = 99
  let settle = 0
  let vcol_low = 9
  let vcol_high = 0
  let pbase_last = -99
  let pav_last = -99
  let rl_worst = 99
  foreach pav $levels
    let k = k + 1
    let iend = floor(k*level_time/dt + 0.5) - 1
    let ib = iend - npw + 1
    let ia = ib - npw
    let tb = time[ib,iend]
    let cb = cos(w0*tb)
    let sb = sin(w0*tb)
    let ta = time[ia,ib-1]
    let ca = cos(w0*ta)
    let sa = sin(w0*ta)

    * fundamental powers, last window and the one before
    let pbase = 2*(mean(v(swb)[ib,iend]*cb)*mean(i(vprobe)[ib,iend]*cb) + mean(v(swb)[ib,iend]*sb)*mean(i(vprobe)[ib,iend]*sb))
    let pbase_a = 2*(mean(v(swb)[ia,ib-1]*ca)*mean(i(vprobe)[ia,ib-1]*ca) + mean(v(swb)[ia,ib-1]*sa)*mean(i(vprobe)[ia,ib-1]*sa))
    let pin = 2*(mean(v(base)[ib,iend]*cb)*mean(i(vprobe_in)[ib,iend]*cb) + mean(v(base)[ib,iend]*sb)*mean(i(vprobe_in)[ib,iend]*sb))
    let pout = 2*(mean(v(driver_out)[ib,iend]*cb)*mean(i(vprobe_out)[ib,iend]*cb) + mean(v(driver_out)[ib,iend]*sb)*mean(i(vprobe_out)[ib,iend]*sb))
    let pdc = -mean(v(vdrv_pin)[ib,iend]*i(vsupply)[ib,iend])
    let eff = 100*pout/pdc
    let step = abs(10*log10(pbase/pbase_a))
    if step > settle
      let settle = step
    end

    * collector harmonics and swing
    let col = v(xdriver.col)[ib,iend]
    let h1 = mean(col*cb)^2 + mean(col*sb)^2
    let h3 = mean(col*cos(3*w0*tb))^2 + mean(col*sin(3*w0*tb))^2
    let h3_db = 10*log10(h3/h1)
    let vcol_min = vecmin(col)
    let vcol_max = vecmax(col)
    if vcol_min < vcol_low
      let vcol_low = vcol_min
    end
    if vcol_max > vcol_high
      let vcol_high = vcol_max
    end

    * input return loss from the source and pin voltages
    let vrf_r = mean(v(rfin)[ib,iend]*cb)
    let vrf_i = mean(v(rfin)[ib,iend]*sb)
    let irf_r = (mean(v(source)[ib,iend]*cb) - vrf_r)/50
    let irf_i = (mean(v(source)[ib,iend]*sb) - vrf_i)/50
    let zin_r = (vrf_r*irf_r + vrf_i*irf_i)/(irf_r^2 + irf_i^2)
    let zin_i = -(vrf_i*irf_r - vrf_r*irf_i)/(irf_r^2 + irf_i^2)
    let rl = -10*log10(((zin_r - 50)^2 + zin_i^2)/((zin_r + 50)^2 + zin_i^2))
    if rl < rl_worst
      let rl_worst = rl
    end

    * switch current rise, share of samples between 10 and 90 % on a rising slope
    let isw = -i(vswitch_col)[ib,iend]
    let ilow = vecmin(isw) + 0.1*(vecmax(isw) - vecmin(isw))
    let ihigh = vecmin(isw) + 0.9*(vecmax(isw) - vecmin(isw))
    let inow = isw[1,npw-1]
    let iprev = isw[0,npw-2]
    let edge = 100*mean((inow gt iprev)*(inow ge ilow)*(inow le ihigh))

    let pbase_dbm = 10*log10(pbase/1e-3)
    if pbase_dbm ge 7.8
      if pbase_last lt 7.8
        let pav_6mw = pav_last + (7.8 - pbase_last)*($pav - pav_last)/(pbase_dbm - pbase_last)
      end
    end
    let pbase_last = pbase_dbm
    let pav_last = $pav
    let pin_mw = 1e3*pin
    let pout_mw = 1e3*pout
    let pdc_mw = 1e3*pdc
    echo "# $pav $&pbase_dbm $&pin_mw $&pout_mw $&pdc_mw $&eff $&h3_db $&vcol_min $&vcol_max $&rl $&edge $&step"
    if $pav = 0
      let pbase_0 = pbase_dbm
      let pdc_0 = pdc_mw
      let eff_0 = eff
      let h3_0 = h3_db
      let vcol_min_0 = vcol_min
      let edge_0 = edge
      let rl_0 = rl
    end
  end

  * FIGURES
  if $detune = 0
    echo "pbase_0dbm_dbm = $&pbase_0"
    echo "pbase_max_dbm = $&pbase_dbm"
    echo "pav_6mw_dbm = $&pav_6mw"
    echo "pdc_drv_0dbm_mw = $&pdc_0"
    echo "pdc_drv_max_mw = $&pdc_mw"
    echo "eff_drv_0dbm_pct = $&eff_0"
    echo "h3_drv_db = $&h3_0"
    echo "vdrv_min_0dbm_v = $&vcol_min_0"
    echo "vdrv_min_v = $&vcol_low"
    echo "vce_peak_drv_v = $&vcol_high"
    echo "edge_pct = $&edge_0"
    echo "rl_in_0dbm_db = $&rl_0"
    echo "rl_in_worst_db = $&rl_worst"
    echo "settle_db = $&settle"
  else
    echo "pbase_0dbm_detuned_dbm = $&pbase_0"
    echo "eff_drv_0dbm_detuned_pct = $&eff_0"
    echo "h3_drv_detuned_db = $&h3_0"
    echo "settle_detuned_db = $&settle"
  end
end
.endc
.end
