* pa_bias with its loads, fast models, 85 C, high supplies
.include ../../build/blocks/corner_ff.spice
.temp 85
.param vdd=0.80 vdrv=0.68 vbias=3.6
.include ../../benches/blocks/bias_fixture.sp
.include ../../benches/blocks/bias_runs.sp
.end
