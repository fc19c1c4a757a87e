* Whole chain with the class-A pre-driver at slow models and 85 C, stand-in biases at the typical idle currents
.include ../../build/blocks/corner_ss.spice
.temp 85
.param vdd=0.72 vdrv=0.62 vb_pre=0.790 vb_drv=0.792 vb_sw=0.755 vb_cas=1.41
* Each level gives its stage the idle current it has at tt (12, 16 and 19 mA), as a density-holding mirror would.
.include ../../benches/blocks/front_runs.sp
.end
