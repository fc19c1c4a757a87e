* cascode base kick of the whole macro, typical corner, with waveforms
.include ../../build/blocks/corner_tt.spice
.temp 27
.param vdd=0.76 vdrv=0.65 vbias=3.3
.control
set corner = tt
.endc
.include ../../benches/blocks/kick_runs.sp
.end
