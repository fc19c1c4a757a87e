* synthetic top level for the line-up's instrumentation: the macro's chain with one bus facing back
.subckt poppy_vband RFIN RFOUT VPA VDRV VBIAS IREF EN GND
xbias IREF EN VBIAS vb_pre vb_drv vb_sw vb_cas GND pa_bias
xlin RFIN rfin_m GND line_q15 len=30
xin rfin_m pre_b GND pa_match_in
xpre pre_b pre_out vb_pre VDRV pre_vee GND pa_predriver
xlpee pre_vee GND ind_q15 l=2p
xdrv pre_out drv_out vb_drv VDRV drv_vee GND pa_driver
xldee drv_vee GND ind_q15 l=4p
xis drv_out swb_bus vb_sw GND pa_interstage
xlbb swb swb_bus ind_q15 l=10p
+ rdc=0.13
xcore swb vb_cas top core_vee GND pa_core
rcee core_vee GND 0.1
xout top rf_m VPA GND pa_match_out
xlout rf_m RFOUT GND line_q15 len=30
.ends poppy_vband
