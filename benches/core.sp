* core: drawn pa_core at the driver's Psat through pa_interstage into pa_match_out
.include spice/poppy_vband.spice
.include build/xschem/pa_interstage.spice
.include build/xschem/pa_match_out.spice
.param f0=60g

* SUPPLY
vpa_src vpa_src 0 {vdd}
rpa_src vpa_src vpa_l 0.1
lpa_src vpa_l vpa 0.3n

* DRIVE
* The driver at Psat as a 5 ohm source, near the interstage's input in small signal.
* 8 dBm available is about what the driver puts into its line at the macro's Psat at tt.
.param rdrv=5 pav_dbm=8
vdrv_src drv_emf 0 dc 0 sin(0 {sqrt(8*rdrv*1e-3*pwr(10, pav_dbm/10))} {f0})
rdrv drv_emf drv_out {rdrv}
xlis drv_out is_in 0 line_q15 len=40
xis is_in swb_bus vb_sw 0 pa_interstage

* BIAS
* stand-ins for the pa_bias followers at their tt levels
vsw_src vsw_src 0 0.799
rsw vsw_src vb_sw 30
vcas_src vcas_src 0 1.157
rcas vcas_src casref 30

* CORE AND BUSES
xlbb swb_bus swb ind_q15 l=6.3p rdc=0.113
xcore swb casref top vee 0 pa_core
xlcb top top_bus ind_q15 l=5.5p rdc=0.083
xlcee vee core_ret ind_q15 l=0.33p rdc=0
rlcee core_ret 0 0.031

* LOAD
xout top_bus rfout vpa 0 pa_match_out
rload rfout 0 50

.tran {1/(64*f0)} 6n 0 {1/(64*f0)} uic
.control
save rfout drv_out vdrv_src#branch top vee xcore.mid1 xcore.mid2 xcore.mid3 xcore.mid4
run
linearize

* WINDOWS
* Peaks over the last 3 ns, power over the last 120 carrier periods.
* The first 3 ns hold the start from uic, which no real enable edge makes.
let step = 1/(64*60e9)
let last = length(time) - 1
let settled = last - 180*64 + 1
let first = last - 120*64 + 1

let vce_switch = 0
let vce_cascode = 0
foreach unit 1 2 3 4
  let switch = v(xcore.mid$unit)[settled,last] - v(vee)[settled,last]
  let cascode = v(top)[settled,last] - v(xcore.mid$unit)[settled,last]
  if vecmax(switch) > vce_switch
    let vce_switch = vecmax(switch)
  end
  if vecmax(cascode) > vce_cascode
    let vce_cascode = vecmax(cascode)
  end
end
let vce_peak_v = vce_switch
if vce_cascode > vce_switch
  let vce_peak_v = vce_cascode
end

* POWER
let tw = time[first,last]
let vw = v(rfout)[first,last]
let phase = 2*pi*60e9*tw
let h1 = sqrt(mean(vw*cos(phase))^2 + mean(vw*sin(phase))^2)
let pout_dbm = 10*log10(2*h1^2/50/1e-3)
let pin_mw = 1e3*mean(-v(drv_out)[first,last]*vdrv_src#branch[first,last])

echo "vce_peak_v = $&vce_peak_v"
echo "vce_switch_v = $&vce_switch"
echo "vce_cascode_v = $&vce_cascode"
echo "pout_dbm = $&pout_dbm"
echo "pin_mw = $&pin_mw"
.endc
.end
