* pa_bias with its real loads, shared by the bias corner decks
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_bias.spice
.include ../../build/xschem/pa_match_in.spice
.include ../../build/xschem/pa_predriver.spice
.include ../../build/xschem/pa_driver.spice
.include ../../build/xschem/pa_interstage.spice
.include ../../build/xschem/pa_core.spice
.include ../../build/xschem/pa_match_out.spice
.option reltol=1e-4 method=gear
.param ten=1n toff=1 tload=12n iload_pre=0 iload_drv=0 iload_sw=0 iload_cas=0 en_hold=1
.csparam vbias_v={vbias}

* LINE SECTION
.subckt bias_line a b ref len=30
xl a b ind_q15 l={len*0.4p} rdc={len*0.01}
xca a ref cparasitic c={len*0.05f}
xcb b ref cparasitic c={len*0.05f}
.ends bias_line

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
ven_src en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vbias*en_hold} {toff} {vbias*en_hold} {toff+100p} 0)
ren_src en_src en 1k

* BIAS
xbias iref en vbias vb_pre vb_drv vb_sw vb_cas 0 pa_bias

* RF CHAIN, NO DRIVE
* Each supply pin has its own probe, so the stage currents are read apart.
rsrc rfin 0 50
xlin rfin rfin_m 0 bias_line len=30
xin rfin_m pre_b 0 pa_match_in
vprobe_pre vdrv vdrv_pre 0
xpre pre_b pre_out vb_pre vdrv_pre pre_vee 0 pa_predriver
xlpee pre_vee 0 ind_q15 l=2p rdc=0.01
vprobe_drv vdrv vdrv_drv 0
xdrv pre_out drv_out vb_drv vdrv_drv drv_vee 0 pa_driver
xldee drv_vee 0 ind_q15 l=2p rdc=0.02
xlis drv_out is_in 0 bias_line len=40
xis is_in swb_bus vb_sw 0 pa_interstage
xlbb swb_bus swb ind_q15 l=6.3p rdc=0.113
xcore swb vb_cas top core_vee 0 pa_core
xlcb top top_bus ind_q15 l=5.5p rdc=0.083
xlcee core_vee core_ret ind_q15 l=0.33p rdc=0
rlcee core_ret 0 0.031
vprobe_sw vpa vpa_sw 0
xout top_bus out_m vpa_sw 0 pa_match_out
xlout out_m rfout 0 bias_line len=30
rload rfout 0 50

* RECTIFIED BASE CURRENT
iload_pre vb_pre 0 pwl(0 0 {tload} 0 {tload+100p} {iload_pre})
iload_drv vb_drv 0 pwl(0 0 {tload} 0 {tload+100p} {iload_drv})
iload_sw vb_sw 0 pwl(0 0 {tload} 0 {tload+100p} {iload_sw})
iload_cas vb_cas 0 pwl(0 0 {tload} 0 {tload+100p} {iload_cas})
