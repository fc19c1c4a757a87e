* Switch base node against frequency, small signal, typical corner
.include ../../build/blocks/corner_tt.spice
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_match_in.spice
.include ../../build/xschem/pa_driver.spice
.include ../../build/xschem/pa_interstage.spice
.include ../../build/xschem/pa_core.spice
.include ../../build/xschem/pa_match_out.spice
.option reltol=1e-4 method=gear
.temp 27
.param vdd=0.76 vdrv=0.65 vb_drv=0.83 vb_sw=0.80 vb_cas=1.50

* SOURCE, SUPPLIES AND BIAS
vsource source 0 dc 0 ac 1
rsource source rfin 50
vpa vpa 0 {vdd}
vdrv vdrv 0 {vdrv}
vbias_drv bias_drv 0 {vb_drv}
rbias_drv bias_drv vb_drv 30
vbias_sw bias_sw 0 {vb_sw}
rbias_sw bias_sw vb_sw 30
vbias_cas bias_cas 0 {vb_cas}
rbias_cas bias_cas vb_cas 30

* CHAIN WITH THE TOP LEVEL'S LINES AND BUSES
xmatch_in rfin base 0 pa_match_in
xdriver base driver_out vb_drv vdrv vee_drv 0 pa_driver
xline_drv driver_out interstage_in ind_q15 l=16p rdc=0.4
xinterstage interstage_in swb_bus vb_sw 0 pa_interstage
xbus_base swb_bus swb ind_q15 l=10p rdc=0.13
xcore swb vb_cas top vee_core 0 pa_core
xbus_top top top_bus ind_q15 l=12p rdc=0.25
xmatch_out top_bus rfout vpa 0 pa_match_out
rload rfout 0 50
xbus_core vee_core 0 ind_q15 l=7p rdc=0.07
xbus_drv vee_drv 0 ind_q15 l=4p rdc=0.02

.ac dec 400 20g 120g
.control
run
let swb_mag = mag(v(swb))
meas ac swb_peak max swb_mag
meas ac f_peak when swb_mag=swb_peak
let f_peak_ghz = f_peak / 1e9
print f_peak_ghz
.endc
.end
