* pa_bias with its loads, slow models, 85 C, low supplies
.include ../../build/blocks/corner_ss.spice
.temp 85
.param vdd=0.72 vdrv=0.62 vbias=3.0
.include ../../benches/blocks/bias_fixture.sp
.include ../../benches/blocks/bias_runs.sp
.end
