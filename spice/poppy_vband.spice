* poppy_vband top level
.subckt poppy_vband RFIN RFOUT VPA VDRV VBIAS IREF EN GND

* BIAS
xbias IREF EN VBIAS vb_pre vb_drv vb_sw vb_cas GND pa_bias

* INPUT AND PRE-DRIVER
xlin RFIN rfin_m GND line_q15 len=30
xin rfin_m pre_b GND pa_match_in
xpre pre_b pre_out vb_pre VDRV pre_vee GND pa_predriver
* The front stages are not drawn yet. Their returns carry the 2 pH budget of a ground
* plane like the core's, and the driver's bases a 2 ohm series resistor for it.
xlpee pre_vee GND ind_q15 l=2p rdc=0.02

* DRIVER
xlpd pre_out drv_b GND line_q15 len=30
xdrv drv_b drv_out vb_drv VDRV drv_vee GND pa_driver
xldee drv_vee GND ind_q15 l=2p rdc=0.02

* INTERSTAGE
xlis drv_out is_in GND line_q15 len=40
xis is_in swb_bus vb_sw GND pa_interstage

* CORE BUSES
* Base and collector buses as microstrips over the core's ground plane, each with its return,
* and the emitter stacks up to the plane (pa_core layout notes, "Bus resistance and inductance").
* The stacks' 31 mohm is above what a 0.33 pH section can hold, so it stands beside it.
xlbb swb_bus swb ind_q15 l=6.3p rdc=0.113
xcore swb vb_cas top core_vee GND pa_core
xlcb top top_bus ind_q15 l=5.5p rdc=0.083
xlcee core_vee core_ret ind_q15 l=0.33p rdc=0
rlcee core_ret GND 0.031

* OUTPUT
xout top_bus out_m VPA GND pa_match_out
xlout out_m RFOUT GND line_q15 len=30
.ends poppy_vband

* LINE SECTION
* top-metal line over 20 um, about 0.4 pH and 0.1 fF per um, its capacitance split at both ends
.subckt line_q15 a b ref len=30
xl a b ind_q15 l={len*0.4p} rdc={len*0.01}
xca a ref cparasitic c={len*0.05f}
xcb b ref cparasitic c={len*0.05f}
.ends line_q15
