* stability: mu factor 1 to 200 GHz enabled with no drive, then a kick into the cascode base node
.include spice/poppy_vband.spice
.param f0=60g
.param en0=1 en1=1 en2=1 ten1=1n ten2=2n
.include benches/fixture.inc

* PORTS
* each port carries its own 50 ohm, in the transient too, so the fixture's load is lifted
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* KICK
* 20 fC into the shared cascode base node at 3 ns, for the transient
ikick 0 xdut.xcore.casb pulse(0 2m 3n 5p 5p 5p 1)

.control
alter rload 1g
sp dec 40 1g 200g
let s11 = s_1_1
let s12 = s_1_2
let s21 = s_2_1
let s22 = s_2_2
let delta = s11*s22 - s12*s21
let mu = (1 - mag(s11)^2) / (mag(s22 - conj(s11)*delta) + mag(s12*s21))
let mu_min = vecmin(mu)
let at_min = mu <= mu_min
let f_mu_min_ghz = mean(at_min*real(frequency))/mean(at_min)/1e9
print mu_min f_mu_min_ghz

* IN BAND
* 1 GHz steps from 40 to 80 GHz, so index 20 is the carrier
sp lin 41 40g 80g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s21_60_db = s21_db[20]
let s11_60_db = s11_db[20]
let s21_peak_db = vecmax(s21_db)
let at_peak = s21_db >= s21_peak_db
let f_s21_peak_ghz = mean(at_peak*real(frequency))/mean(at_peak)/1e9
print s21_60_db s11_60_db s21_peak_db f_s21_peak_ghz

* IDLE CURRENTS
* emitter current of each stage over the nanosecond before the kick, no drive
save all @l.xdut.xlpee.lcoil[i] @r.xdut.xlpee.rloss[i] @c.xdut.xlpee.cwind[i]
+ @l.xdut.xldee.lcoil[i] @r.xdut.xldee.rloss[i] @c.xdut.xldee.cwind[i]
+ @l.xdut.xlcee.lcoil[i] @r.xdut.xlcee.rloss[i] @c.xdut.xlcee.cwind[i]
tran 0.25p 8n 0 0.25p
let ie_pre = @l.xdut.xlpee.lcoil[i] + @r.xdut.xlpee.rloss[i] + @c.xdut.xlpee.cwind[i]
let ie_drv = @l.xdut.xldee.lcoil[i] + @r.xdut.xldee.rloss[i] + @c.xdut.xldee.cwind[i]
let ie_sw = @l.xdut.xlcee.lcoil[i] + @r.xdut.xlcee.rloss[i] + @c.xdut.xlcee.cwind[i]
meas tran ie_pre_a avg ie_pre from=2n to=3n
meas tran ie_drv_a avg ie_drv from=2n to=3n
meas tran ie_sw_a avg ie_sw from=2n to=3n
let idle_pre_ma = 1e3*ie_pre_a
let idle_drv_ma = 1e3*ie_drv_a
let idle_sw_ma = 1e3*ie_sw_a
print idle_pre_ma idle_drv_ma idle_sw_ma

let vk = v(xdut.xcore.casb)
meas tran vk_final avg vk from=7n to=8n
let dev = abs(vk - vk_final)
meas tran dev_max max dev from=3n to=8n
let thr = 0.1 * dev_max
meas tran t_last when dev=thr fall=last
let kick_decay_ns = (t_last - 3n) * 1e9
print kick_decay_ns
.endc
.end
