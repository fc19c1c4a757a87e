* Output network and switch base with the drawn core buses, small signal, typical corner
.include ../../build/blocks/corner_tt.spice
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_match_in.spice
.include ../../build/xschem/pa_driver.spice
.include ../../build/xschem/pa_interstage.spice
.include ../../build/xschem/pa_match_out.spice
* needs make extracted
.include ../../build/extracted/pa_core_active.spice
.option reltol=1e-4 method=gear
.temp 27
.param vdd=0.76 vdrv=0.65 vb_drv=0.83 vb_sw=0.80 vb_cas=1.50

* OUTPUT NETWORK ALONE
* 1 A into the core side of the TOP bus, VPA through the testbench feed
itest 0 net_top dc 0 ac 1
xnet_bus net_top net_top_bus ind_q15 l=12p rdc=0.25
xnet_match net_top_bus net_out net_vpa 0 pa_match_out
rnet_load net_out 0 50
rnet_feed net_vpa net_vpa_l 0.1
lnet_feed net_vpa_l 0 0.3n

* SOURCE, SUPPLIES AND BIAS
vsource source 0 dc 0 ac 1
rsource source rfin 50
vpa_src vpa_src 0 {vdd}
rpa_src vpa_src vpa_l 0.1
lpa_src vpa_l vpa 0.3n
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
xline_drv driver_out interstage_line ind_q15 l=16p rdc=0.4
vprobe interstage_line interstage_in dc 0
xinterstage interstage_in swb_bus vb_sw 0 pa_interstage
xbus_base swb_bus swb ind_q15 l=10p rdc=0.13
xcore swb vb_cas top vee_core 0 pa_core
xbus_top top top_bus ind_q15 l=12p rdc=0.25
xmatch_out top_bus rfout vpa 0 pa_match_out
rload rfout 0 50
xbus_core vee_core 0 ind_q15 l=7p rdc=0.07
xbus_drv vee_drv 0 ind_q15 l=4p rdc=0.02

.ac lin 401 20g 120g
.control
run

* TOP NODE LOAD AT F0
let y_top = 1/v(net_top)
let efficiency = 0.5*mag(v(net_out))^2/50 / (0.5*real(v(net_top)))
let r_par = 1/real(y_top)
let x_par = -1/imag(y_top)
meas ac top_r_par find r_par at=60e9
meas ac top_x_par find x_par at=60e9
meas ac network_eff find efficiency at=60e9
let top_x_2f0 = imag(v(net_top))
meas ac top_x_2f0_ohm find top_x_2f0 at=120e9

* DRIVER LOAD AT F0
* the line's end of the interstage, small signal, so only a guide to the load at Psat
let z_is = v(interstage_in)/i(vprobe)
let z_is_re = real(z_is)
let z_is_im = imag(z_is)
meas ac interstage_r find z_is_re at=60e9
meas ac interstage_x find z_is_im at=60e9

* SWITCH BASE PEAK
let swb_mag = mag(v(swb))
meas ac swb_peak max swb_mag
meas ac f_peak when swb_mag=swb_peak
let f_peak_ghz = f_peak / 1e9
echo "top_r_par_ohm = $&top_r_par"
echo "top_x_par_ohm = $&top_x_par"
echo "network_eff = $&network_eff"
echo "top_x_2f0_ohm = $&top_x_2f0_ohm"
echo "interstage_r_ohm = $&interstage_r"
echo "interstage_x_ohm = $&interstage_x"
echo "swb_peak_ghz = $&f_peak_ghz"
.endc
.end
