* kick into the shared cascode base node with the extracted core, shared by the kick corner decks
.include ../../spice/ind_q15.spice
.include ../../build/xschem/pa_bias.spice
.include ../../build/xschem/pa_match_in.spice
.include ../../build/xschem/pa_predriver.spice
.include ../../build/xschem/pa_driver.spice
.include ../../build/xschem/pa_interstage.spice
.include ../../build/extracted/pa_core_active.spice
.include ../../build/xschem/pa_match_out.spice
.include ../../spice/poppy_vband.spice
.option reltol=1e-4 method=gear
.param f0=60g
.param en0=1 en1=1 en2=1 ten1=1n ten2=2n
.include ../../benches/fixture.inc

* PORTS
vport1 rfin 0 dc 0
rport1 rfin 0 50

* KICK
* 20 fC at 3 ns, as in the stability bench
ikick 0 xdut.xcore.casb pulse(0 2m 3n 5p 5p 5p 1)

.control
set noaskquit

* FOLLOWER AT IDLE
op
let vb_cas_v = v(xdut.vb_cas)
let gcas_v = v(xdut.xbias.gcas)
let follower_ua = 1e6*@n.xdut.xbias.xmfcas.nsg13_hv_nmos[ids]
echo "vb_cas_v = $&vb_cas_v"
echo "gcas_v = $&gcas_v"
echo "follower_ua = $&follower_ua"

* KICK
* the same measure as the stability bench, with the waveforms kept
save xdut.xcore.casb xdut.vb_cas xdut.xbias.gcas xdut.xbias.kcas @n.xdut.xbias.xmfcas.nsg13_hv_nmos[ids]
tran 0.25p 8n 0 0.25p
let vk = v(xdut.xcore.casb)
meas tran vk_final avg vk from=7n to=8n
let dev = abs(vk - vk_final)
meas tran dev_max max dev from=3n to=8n
let thr = 0.1*dev_max
meas tran t_last when dev=thr fall=last
let kick_decay_ns = (t_last - 3n)*1e9
let kick_peak_mv = 1e3*dev_max
echo "kick_decay_ns = $&kick_decay_ns"
echo "kick_peak_mv = $&kick_peak_mv"
linearize
wrdata kick_wave_{$corner}.txt v(xdut.xcore.casb) v(xdut.vb_cas) v(xdut.xbias.gcas) v(xdut.xbias.kcas) @n.xdut.xbias.xmfcas.nsg13_hv_nmos[ids]
.endc
