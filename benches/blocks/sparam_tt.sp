* small-signal S21 and S11 of the whole macro, enabled, typical corner
.include ../../build/blocks/corner_tt.spice
.temp 27
.param vdd=0.76 vdrv=0.65 vbias=3.3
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
* each port carries its own 50 ohm, so the fixture's load is lifted
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set noaskquit
alter rload 1g

* 1 GHz steps from 40 to 80 GHz, so index 20 is the carrier
sp lin 41 40g 80g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s21_60_db = s21_db[20]
let s11_60_db = s11_db[20]
let s21_peak_db = vecmax(s21_db)
echo "s21_60_db = $&s21_60_db"
echo "s11_60_db = $&s11_60_db"
echo "s21_peak_db = $&s21_peak_db"

* SWEEP TABLE
let f_ghz = real(frequency)/1e9
set wr_singlescale
set wr_vecnames
wrdata sparam_tt.txt f_ghz s21_db s11_db
.endc
.end
