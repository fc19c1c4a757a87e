* pa_bias with its loads, disabled at 85 C, typical models
.include ../../build/blocks/corner_tt.spice
.temp 85
.param vdd=0.76 vdrv=0.65 vbias=3.3
.include ../../benches/blocks/bias_fixture.sp
.control
set noaskquit
alterparam en_hold = 0
reset
tran 10p 200n
let idd = -(i(vpa_src) + i(vdrv_src) + i(vbias_src))
meas tran idd_avg avg idd from=100n to=200n
meas tran iref_avg avg i(vref_src) from=100n to=200n
let idd_off_85c_ua = 1e6*idd_avg
let iref_off_85c_ua = -1e6*iref_avg
echo "idd_off_85c_ua = $&idd_off_85c_ua"
echo "iref_off_85c_ua = $&iref_off_85c_ua"
.endc
.end
