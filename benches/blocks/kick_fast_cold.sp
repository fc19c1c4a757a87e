* cascode base kick of the whole macro, fast cold corner, with waveforms
.include ../../build/blocks/corner_ff.spice
.temp -20
.param vdd=0.80 vdrv=0.68 vbias=3.6
.control
set corner = fast_cold
.endc
.include ../../benches/blocks/kick_runs.sp
.end
