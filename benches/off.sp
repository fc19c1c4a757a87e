* off: disabled supply current, no drive
.include spice/poppy_vband.spice
.param en0=0 en1=0 en2=0 ten1=1n ten2=2n
.include benches/fixture.inc

* RF SOURCE
rsrc rfin 0 50

.tran 10p 200n
.control
run
let idd = -(i(vpa_src) + i(vdrv_src) + i(vbias_src))
meas tran idd_avg avg idd from=100n to=200n
meas tran iref_avg avg i(vref_src) from=100n to=200n
let idd_ua = idd_avg * 1e6
let iref_ua = -iref_avg * 1e6
print idd_ua iref_ua
.endc
.end
