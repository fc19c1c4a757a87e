* pa_bias with its loads, typical corner
.include ../../build/blocks/corner_tt.spice
.temp 27
.param vdd=0.76 vdrv=0.65 vbias=3.3
.include ../../benches/blocks/bias_fixture.sp
.include ../../benches/blocks/bias_runs.sp
.end
