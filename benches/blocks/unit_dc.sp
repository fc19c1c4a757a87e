* pa_core stack on-voltage at each unit's share of the Psat peak current, DC

* MODELS AND CELLS
.include ../../build/blocks/corner_tt.spice
.include ../../build/xschem/pa_core.spice
.option reltol=1e-4 method=gear
.temp 27
.param vdd=0.76

* OPERATING POINT
* The four units share the forced current, so each carries its Psat peak share (38 mA).
* SWB sits at its Psat crest (0.95 V), and CASREF ramps until the cascode base node
* reaches the middle of its on-phase range at Psat (1.05 V).
* The operating point does not converge with self-heating, so a slow ramp in a transient
* stands in for the DC sweep.
vswb swb 0 0.95
vref casref 0 pwl(0 0.9 2n 0.9 102n 2.2)
itop 0 top pwl(0 0 1n 152m)
xcore swb casref top 0 0 pa_core

.tran 20p 102n 0 20p uic

.control
set noaskquit
run
meas tran von find v(top) when v(xcore.casb)=1.05 cross=last
meas tran vmid find v(xcore.mid1) when v(xcore.casb)=1.05 cross=last
meas tran vref_on find v(casref) when v(xcore.casb)=1.05 cross=last
meas tran ibase_sw find i(vswb) when v(xcore.casb)=1.05 cross=last
let vce_cas_on = von - vmid
let ibase_sw_ma = -1e3*ibase_sw
echo "iunit_ma = 38"
echo "von_v = $&von"
echo "vce_sw_on_v = $&vmid"
echo "vce_cas_on_v = $&vce_cas_on"
echo "vcasref_on_v = $&vref_on"
echo "ibase_sw_ma = $&ibase_sw_ma"
.endc
.end
