* model, chain run: the RF blocks joined by the bench's own lines and buses, 60 GHz staircase
* The bias outputs are Thevenin stand-ins at the levels, draws and output resistances of the
* bias run (vth_*, rth_*), so that pa_bias's MOS devices stay out of the carrier-rate run.
.param f0=60g

* LINE SECTION
.subckt model_line a b ref len=30
xl a b ind_q15 l={len*0.4p} rdc={len*0.01}
xca a ref cparasitic c={len*0.05f}
xcb b ref cparasitic c={len*0.05f}
.ends model_line

* SUPPLIES
vpa_src vpa_src 0 {vdd}
rpa_src vpa_src vpa_l 0.1
lpa_src vpa_l vpa 0.3n
vdrv_src vdrv_src 0 {vdrv}
rdrv_src vdrv_src vdrv_l 0.1
ldrv_src vdrv_l vdrv 0.3n

* BIAS STAND-INS
vth_pre th_pre 0 {vth_pre}
rth_pre th_pre vb_pre {rth_pre}
vth_drv th_drv 0 {vth_drv}
rth_drv th_drv vb_drv {rth_drv}
vth_sw th_sw 0 {vth_sw}
rth_sw th_sw vb_sw {rth_sw}
vth_cas th_cas 0 {vth_cas}
rth_cas th_cas vb_cas {rth_cas}

* STAIRCASE
* -20 dBm for 2 ns from the start, then -8, -2, +2 and +8 dBm for 1.5 ns each; every step
* falls at a carrier zero crossing, and the last 0.5 ns of a level is its window
.param tramp=1p
vpav pav 0 pwl(0 -20 2n -20 {2e-9+tramp} -8 3.5n -8 {3.5e-9+tramp} -2 5n -2 {5e-9+tramp} 2
+ 6.5n 2 {6.5e-9+tramp} 8 8n 8)
brf rf_emf 0 v = sqrt(0.4*pwr(10, v(pav)/10)) * sin(2*3.14159265358979*f0*time)
rsrc rf_emf rfin 50

* RF BLOCKS
xlin rfin rfin_m 0 model_line len=30
xin rfin_m pre_b 0 pa_match_in
xpre pre_b pre_out vb_pre vdrv pre_vee 0 pa_predriver
xlpee pre_vee 0 ind_q15 l=2p rdc=0.02
xlpd pre_out drv_b 0 model_line len=30
xdrv drv_b drv_out vb_drv vdrv drv_vee 0 pa_driver
xldee drv_vee 0 ind_q15 l=2p rdc=0.02
xlis drv_out is_in 0 model_line len=40
xis is_in swb_bus vb_sw 0 pa_interstage
xlbb swb_bus swb ind_q15 l=6.3p rdc=0.113
xcore swb vb_cas top core_vee 0 pa_core
xlcb top top_bus ind_q15 l=5.5p rdc=0.083
xlcee core_vee core_ret ind_q15 l=0.33p rdc=0
rlcee core_ret 0 0.031
xout top_bus out_m vpa 0 pa_match_out
xlout out_m rfout 0 model_line len=30
rload rfout 0 50

.control
set noaskquit
save rfout vpa_src#branch vdrv_src#branch vth_pre#branch vth_drv#branch vth_sw#branch vth_cas#branch
tran 0.2604166667p 8n 0 0.2604166667p
rusage time
linearize

* LEVELS
* power in each half of the window, so the settling shows, and the mean supply draws
let samples = 64*15
let ends = vector(5)
let ends[0] = 2e-9
let ends[1] = 3.5e-9
let ends[2] = 5e-9
let ends[3] = 6.5e-9
let ends[4] = 8e-9
let pavs = vector(5)
let pavs[0] = -20
let pavs[1] = -8
let pavs[2] = -2
let pavs[3] = 2
let pavs[4] = 8
let ibias = -(i(vth_pre) + i(vth_drv) + i(vth_sw) + i(vth_cas))
let ipa = -i(vpa_src)
let idrv = -i(vdrv_src)
let k = 0
while k < 5
  let last = floor(ends[k]*64*60e9 + 0.5)
  let mid = last - samples
  let first = mid - samples
  let tw = time[mid,last-1]
  let vw = v(rfout)[mid,last-1]
  let h1 = sqrt(mean(vw*cos(2*pi*60e9*tw))^2 + mean(vw*sin(2*pi*60e9*tw))^2)
  let pout = 10*log10(2*h1^2/50/1e-3)
  let tw = time[first,mid-1]
  let vw = v(rfout)[first,mid-1]
  let h1 = sqrt(mean(vw*cos(2*pi*60e9*tw))^2 + mean(vw*sin(2*pi*60e9*tw))^2)
  let early = 10*log10(2*h1^2/50/1e-3)
  let ipa_ma = 1e3*mean(ipa[first,last-1])
  let idrv_ma = 1e3*mean(idrv[first,last-1])
  let ibias_ma = 1e3*mean(ibias[first,last-1])
  let pav = pavs[k]
  echo "level $&pav pout $&pout early $&early ipa $&ipa_ma idrv $&idrv_ma ibias $&ibias_ma"
  let k = k + 1
end
.endc
