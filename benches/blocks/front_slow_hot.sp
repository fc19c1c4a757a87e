* Whole chain with the class-A pre-driver at slow models and 85 C, stand-in biases at their typical levels
.include ../../build/blocks/corner_ss.spice
.temp 85
.param vdd=0.72 vdrv=0.62 vb_pre=0.828 vb_drv=0.83 vb_sw=0.80 vb_cas=1.50
* pa_bias will move these levels with Vbe, so this case runs every stage hotter than the product.
.include ../../benches/blocks/front_runs.sp
.end
