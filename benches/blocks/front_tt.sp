* Whole chain with the class-A pre-driver, small-signal sweep and 60 GHz staircase at the typical corner
.include ../../build/blocks/corner_tt.spice
.temp 27
.param vdd=0.76 vdrv=0.65 vb_pre=0.828 vb_drv=0.83 vb_sw=0.80 vb_cas=1.50
.include ../../benches/blocks/front_runs.sp
.end
