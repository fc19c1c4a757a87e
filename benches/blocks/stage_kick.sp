* pa_core with pa_match_out and its buses, cascode base kick and Psat spur at the typical corner

* MODELS AND CELLS
.include ../../build/blocks/corner_tt.spice
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_core.spice
.include ../../build/xschem/pa_match_out.spice
.option reltol=1e-4 method=gear
.temp 27
.param vdd=0.76
.param pav_dbm=9 vsw=0.71 vcas=1.40
.param vsrc={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}

* The kick source reaches the core's shared cascode base through a global node name.
* This works only while the deck holds a single pa_core.
.global casb

* SUPPLY
vpa supply 0 {vdd}
rpa supply vpa_r 0.1
lpa vpa_r vpa 0.3n

* DRIVE
* The first two runs have no carrier, the third has 9 dBm available.
vrf source 0 dc 0 sin(0 0 60g)
rrf source rf_a 50
cblock rf_a rf_b 10p
cmatch rf_b 0 374f
lmatch rf_b swb_feed 24.6p

* BIAS
* pa_bias followers, about 30 ohm each
vbias bias 0 {vsw}
rbias bias bias_r 30
lchoke bias_r swb_feed 1n
vref cas_ref 0 {vcas}
rref cas_ref casref 30

* BUSES
xbus_swb swb_feed swb ind_q15 l=6p rdc=0.02 srf=500g
xbus_top top_core top ind_q15 l=6p rdc=0.02 srf=500g
xbus_vee vee 0 ind_q15 l=3p rdc=0.01 srf=500g

* DEVICE UNDER TEST
xcore swb casref top_core vee 0 pa_core
xmatch top rfout vpa 0 pa_match_out
rload rfout 0 50

* KICK
* 10 mA for 1.5 ps plus two 0.5 ps edges carries 20 fC.
ikick 0 casb pulse(0 10m 3n 0.5p 0.5p 1.5p 1)

.tran 0.2604p 6n 0 0.2604p uic

.control
set noaskquit
save v(casb) v(rfout)

* KICK AND REFERENCE
* The same run without the kick is subtracted, so the supply's own settling drops out.
run
linearize v(casb)
set kicked = $curplot
alter @ikick[pulse] = [ 0 0 3n 0.5p 0.5p 1.5p 1 ]
run
linearize v(casb)
set quiet = $curplot
let ring = abs({$kicked}.v(casb) - {$quiet}.v(casb))
let kick_time = 3e-9
meas tran ring_pk max ring from=3n to=6n
let ring_thr = 0.1*ring_pk
meas tran ring_end when ring=ring_thr cross=last from=3n to=6n
let kick_decay_ns = 1e9*(ring_end - kick_time)
let ring_pk_mv = 1e3*ring_pk
echo "ring_pk_mv = $&ring_pk_mv"
echo "kick_decay_ns = $&kick_decay_ns"

* PSAT SPUR
* Tones on a grid of f0/120 over the last 120 carrier periods, harmonics and DC left out.
alter @ikick[pulse] = [ 0 0 3n 0.5p 0.5p 1.5p 1 ]
let amplitude = sqrt(8*50*1e-3*10^(9/10))
alter @vrf[sin] = [ 0 $&amplitude 60g ]
tran 0.2604p 12n 0 0.2604p uic
linearize v(rfout)
let period = 1/60e9
let step = period/64
let first = floor(10e-9/step + 0.5)
let last = first + 120*64 - 1
let tw = time[first,last]
let vw = v(rfout)[first,last]
let phase = 2*pi*60e9*tw
let h1 = sqrt(mean(vw*cos(phase))^2 + mean(vw*sin(phase))^2)
let spur = 0
let spur_bin = 0
let bin = 1
while bin < 300
  let rest = bin - 120*floor(bin/120)
  if rest > 0
    let phase = 2*pi*60e9*bin/120*tw
    let tone = sqrt(mean(vw*cos(phase))^2 + mean(vw*sin(phase))^2)
    if tone > spur
      let spur = tone
      let spur_bin = bin
    end
  end
  let bin = bin + 1
end
let spur_dbc = 20*log10(spur/h1)
let spur_ghz = 60*spur_bin/120
let half = 2*pi*30e9*tw
let sub_dbc = 20*log10(sqrt(mean(vw*cos(half))^2 + mean(vw*sin(half))^2)/h1)
let pout_dbm = 10*log10(2*h1^2/50/1e-3)

echo "pout_dbm = $&pout_dbm"
echo "spur_dbc = $&spur_dbc"
echo "spur_ghz = $&spur_ghz"
echo "half_dbc = $&sub_dbc"
.endc
.end
