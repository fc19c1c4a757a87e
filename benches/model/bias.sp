* model, bias run: pa_bias loaded by the undriven RF blocks, enable edge
.param ten=1n
.csparam vbias_v={vbias}

* LINE SECTION
.subckt model_line a b ref len=30
xl a b ind_q15 l={len*0.4p} rdc={len*0.01}
xca a ref cparasitic c={len*0.05f}
xcb b ref cparasitic c={len*0.05f}
.ends model_line

* SUPPLIES
* 0.3 nH and 0.1 ohm for each stage supply, 2 ohm for VBIAS
vpa_src vpa_src 0 {vdd}
rpa_src vpa_src vpa_l 0.1
lpa_src vpa_l vpa 0.3n
vdrv_src vdrv_src 0 {vdrv}
rdrv_src vdrv_src vdrv_l 0.1
ldrv_src vdrv_l vdrv 0.3n
vbias_src vbias_src 0 {vbias}
rbias_src vbias_src vbias 2

* REFERENCE AND ENABLE
vref_src vref_src 0 {vbias}
iref_src vref_src iref 100u
ven_src en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vbias})
ren_src en_src en 1k

* BIAS
* Each output has its own probe, so the current that the RF blocks draw from it is read.
xbias iref en vbias bias_pre bias_drv bias_sw bias_cas 0 pa_bias
vprobe_bpre bias_pre vb_pre 0
vprobe_bdrv bias_drv vb_drv 0
vprobe_bsw bias_sw vb_sw 0
vprobe_bcas bias_cas vb_cas 0

* RF BLOCKS, NO DRIVE
rsrc rfin 0 50
xlin rfin rfin_m 0 model_line len=30
xin rfin_m pre_b 0 pa_match_in
vprobe_pre vdrv vdrv_pre 0
xpre pre_b pre_out vb_pre vdrv_pre pre_vee 0 pa_predriver
xlpee pre_vee 0 ind_q15 l=2p rdc=0.02
vprobe_drv vdrv vdrv_drv 0
xlpd pre_out drv_b 0 model_line len=30
xdrv drv_b drv_out vb_drv vdrv_drv drv_vee 0 pa_driver
xldee drv_vee 0 ind_q15 l=2p rdc=0.02
xlis drv_out is_in 0 model_line len=40
xis is_in swb_bus vb_sw 0 pa_interstage
xlbb swb_bus swb ind_q15 l=6.3p rdc=0.113
xcore swb vb_cas top core_vee 0 pa_core
xlcb top top_bus ind_q15 l=5.5p rdc=0.083
xlcee core_vee core_ret ind_q15 l=0.33p rdc=0
rlcee core_ret 0 0.031
vprobe_sw vpa vpa_sw 0
xout top_bus out_m vpa_sw 0 pa_match_out
xlout out_m rfout 0 model_line len=30
rload rfout 0 50

.control
set noaskquit
save vb_pre vb_drv vb_sw vb_cas vprobe_bpre#branch vprobe_bdrv#branch vprobe_bsw#branch vprobe_bcas#branch
+ vprobe_pre#branch vprobe_drv#branch vprobe_sw#branch vbias_src#branch
tran 10p 25n 0 10p
rusage time
linearize

* DISABLED
* the operating point with EN low, read before the edge
let ipa = i(vprobe_sw)
let idrv = i(vprobe_pre) + i(vprobe_drv)
let ibias = -i(vbias_src)
meas tran ipa_off avg ipa from=0.5n to=1n
meas tran idrv_off avg idrv from=0.5n to=1n
meas tran ibias_off avg ibias from=0.5n to=1n

* IDLE
meas tran ipa_idle avg ipa from=24n to=25n
meas tran idrv_idle avg idrv from=24n to=25n
meas tran ibias_idle avg ibias from=24n to=25n

* WAKE-UP
* Each stage's small-signal power gain follows its collector current squared, so the gain of
* the chain is within 1 dB once the three idle currents together are: the last time that
* 20 log10 of their product, each over its final value, lies outside +-1 dB.
meas tran ipre_final avg i(vprobe_pre) from=24n to=25n
meas tran idrvs_final avg i(vprobe_drv) from=24n to=25n
let gain_error = 20*log10(abs(i(vprobe_pre)/ipre_final * i(vprobe_drv)/idrvs_final * ipa/ipa_idle) + 1e-30)
let awake = time lt 25n
let outside = awake * (abs(gain_error) gt 1) * time
let wake_ns = 1e9*(vecmax(outside) - 1n)

* BIAS OUTPUTS
* level and draw at idle
foreach output pre drv sw cas
  meas tran level_idle avg v(vb_$output) from=24n to=25n
  meas tran draw_idle avg i(vprobe_b$output) from=24n to=25n
  echo "bias_$output $&level_idle $&draw_idle"
end

let ipa_off_ma = 1e3*ipa_off
let idrv_off_ma = 1e3*idrv_off
let ibias_off_ma = 1e3*ibias_off
let ipa_idle_ma = 1e3*ipa_idle
let idrv_idle_ma = 1e3*idrv_idle
let ibias_idle_ma = 1e3*ibias_idle
echo "ipa_off_ma $&ipa_off_ma"
echo "idrv_off_ma $&idrv_off_ma"
echo "ibias_off_ma $&ibias_off_ma"
echo "ipa_idle_ma $&ipa_idle_ma"
echo "idrv_idle_ma $&idrv_idle_ma"
echo "ibias_idle_ma $&ibias_idle_ma"
echo "wake_ns $&wake_ns"
.endc
