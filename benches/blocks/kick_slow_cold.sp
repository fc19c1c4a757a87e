* cascode base kick of the whole macro, slow cold corner, with waveforms
.include ../../build/blocks/corner_ss.spice
.temp -20
.param vdd=0.72 vdrv=0.62 vbias=3.0
.control
set corner = slow_cold
.endc
.include ../../benches/blocks/kick_runs.sp
.end
