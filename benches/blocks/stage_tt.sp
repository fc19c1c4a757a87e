* pa_core with pa_match_out, 60 GHz large signal at the typical corner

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

* SUPPLY
vpa supply 0 {vdd}
rpa supply vpa_r 0.1
lpa vpa_r vpa 0.3n

* DRIVE
* An ideal L-section matches 50 ohm to the switch bases (about 1.0 - j2.3 ohm).
vrf source 0 dc 0 sin(0 {vsrc} 60g)
rrf source rf_a 50
cblock rf_a rf_b 10p
cmatch rf_b 0 374f
lmatch rf_b swb_feed 24.6p
* pa_bias followers, about 30 ohm each
vbias bias 0 {vsw}
rbias bias bias_r 30
lchoke bias_r swb_feed 1n
vsense swb_feed swb 0

* CASCODE REFERENCE
vref cas_ref 0 {vcas}
rref cas_ref casref 30

* DEVICE UNDER TEST
xcore swb casref top_core 0 0 pa_core
vtop top_core top 0
xmatch top rfout vpa 0 pa_match_out
rload rfout 0 50

* The operating point stalls on npn13G2 self-heating, so the run starts from zero (uic).
* Figures come from the last two windows of 60 carrier periods (10 to 11 ns, 11 to 12 ns).
.save all @q.xcore.xqs1_1.qnpn13g2[ic] @q.xcore.xqs1_2.qnpn13g2[ic] @q.xcore.xqs1_3.qnpn13g2[ic]
+ @q.xcore.xqs1_4.qnpn13g2[ic] @q.xcore.xqs1_5.qnpn13g2[ic] @q.xcore.xqs1_6.qnpn13g2[ic]
.tran 0.2604p 12n 0 0.2604p uic

.control
set noaskquit
run
linearize v(source) v(rfout) v(top) v(swb) v(vpa) v(xcore.mid1) v(xcore.mid2) v(xcore.mid3) v(xcore.mid4) v(xcore.casb) v(casref) i(vpa) i(vsense) i(vtop)
+ @q.xcore.xqs1_1.qnpn13g2[ic] @q.xcore.xqs1_2.qnpn13g2[ic] @q.xcore.xqs1_3.qnpn13g2[ic]
+ @q.xcore.xqs1_4.qnpn13g2[ic] @q.xcore.xqs1_5.qnpn13g2[ic] @q.xcore.xqs1_6.qnpn13g2[ic]
let omega = 2*pi*60e9
let cw = cos(omega*time)
let sw = sin(omega*time)

* OUTPUT POWER PER WINDOW
let vout_c = v(rfout)*cw
let vout_s = v(rfout)*sw
meas tran oc1 avg vout_c from=10n to=11n
meas tran os1 avg vout_s from=10n to=11n
meas tran oc2 avg vout_c from=11n to=12n
meas tran os2 avg vout_s from=11n to=12n
let pout1 = 2*(oc1^2 + os1^2)/50
let pout2 = 2*(oc2^2 + os2^2)/50

* SUPPLY AND DRIVE
let ppa = -v(vpa)*i(vpa)
let pbase = v(swb)*i(vsense)
meas tran pdc avg ppa from=11n to=12n
meas tran ipa avg i(vpa) from=11n to=12n
meas tran vpa_pin avg v(vpa) from=11n to=12n
meas tran pbase_avg avg pbase from=11n to=12n
meas tran ibase avg i(vsense) from=11n to=12n
meas tran vswb avg v(swb) from=11n to=12n
meas tran vcasb avg v(xcore.casb) from=11n to=12n
meas tran vcasref avg v(casref) from=11n to=12n
let vb_c = v(swb)*cw
let vb_s = v(swb)*sw
let ib_c = i(vsense)*cw
let ib_s = i(vsense)*sw
meas tran vbc avg vb_c from=11n to=12n
meas tran vbs avg vb_s from=11n to=12n
meas tran ibc avg ib_c from=11n to=12n
meas tran ibs avg ib_s from=11n to=12n
let pbase_fund = 2*(vbc*ibc + vbs*ibs)
let zin_re = (vbc*ibc + vbs*ibs)/(ibc^2 + ibs^2)
let zin_im = (vbc*ibs - vbs*ibc)/(ibc^2 + ibs^2)

* FUNDAMENTAL AT THE TOP NODE
let vt_c = v(top)*cw
let vt_s = v(top)*sw
let it_c = i(vtop)*cw
let it_s = i(vtop)*sw
meas tran vtc avg vt_c from=11n to=12n
meas tran vts avg vt_s from=11n to=12n
meas tran itc avg it_c from=11n to=12n
meas tran its avg it_s from=11n to=12n
let ptop = 2*(vtc*itc + vts*its)
let vk_c = v(xcore.casb)*cw
let vk_s = v(xcore.casb)*sw
meas tran vkc avg vk_c from=11n to=12n
meas tran vks avg vk_s from=11n to=12n
let k_base = sqrt((vkc^2 + vks^2)/(vtc^2 + vts^2))

* TOP NODE CAPACITANCE AND PEAK CURRENT PER FINGER
* the core's fundamental admittance at TOP, with i(vtop) flowing out of the core
let y_im = (its*vtc - itc*vts)/(vtc^2 + vts^2)
let ctop_ff = 1e15*y_im/omega
let iunit = @q.xcore.xqs1_1.qnpn13g2[ic] + @q.xcore.xqs1_2.qnpn13g2[ic] + @q.xcore.xqs1_3.qnpn13g2[ic] + @q.xcore.xqs1_4.qnpn13g2[ic] + @q.xcore.xqs1_5.qnpn13g2[ic] + @q.xcore.xqs1_6.qnpn13g2[ic]
meas tran iunit_pk max iunit from=11n to=12n
let ipk_finger_ma = 1e3*iunit_pk/36

* PEAK VCE
let vce_cas1 = v(top) - v(xcore.mid1)
let vce_cas2 = v(top) - v(xcore.mid2)
let vce_cas3 = v(top) - v(xcore.mid3)
let vce_cas4 = v(top) - v(xcore.mid4)
meas tran vce_sw1_pk max v(xcore.mid1) from=10n to=12n
meas tran vce_sw2_pk max v(xcore.mid2) from=10n to=12n
meas tran vce_sw3_pk max v(xcore.mid3) from=10n to=12n
meas tran vce_sw4_pk max v(xcore.mid4) from=10n to=12n
meas tran vce_cas1_pk max vce_cas1 from=10n to=12n
meas tran vce_cas2_pk max vce_cas2 from=10n to=12n
meas tran vce_cas3_pk max vce_cas3 from=10n to=12n
meas tran vce_cas4_pk max vce_cas4 from=10n to=12n
meas tran vtop_pk max v(top) from=10n to=12n
meas tran vtop_min min v(top) from=10n to=12n

* FIGURES
meas tran vsrc_pk max v(source) from=11n to=12n
let pav = 10*log10(vsrc_pk^2/(8*50)/1e-3)
let pout_dbm = 10*log10(pout2/1e-3)
let settle_db = abs(10*log10(pout2/pout1))
let pdc_mw = 1e3*pdc
let eff_pct = 100*pout2/pdc
let eff_top_pct = 100*ptop/pdc
let net_loss_db = 10*log10(ptop/pout2)
let pbase_mw = 1e3*pbase_avg
let pbase_fund_mw = 1e3*pbase_fund
let ibase_ma = 1e3*ibase
let vce_sw_pk = max(max(vce_sw1_pk, vce_sw2_pk), max(vce_sw3_pk, vce_sw4_pk))
let vce_cas_pk = max(max(vce_cas1_pk, vce_cas2_pk), max(vce_cas3_pk, vce_cas4_pk))
echo "pav_dbm = $&pav"
echo "pout_dbm = $&pout_dbm"
echo "settle_db = $&settle_db"
echo "pdc_mw = $&pdc_mw"
echo "eff_pct = $&eff_pct"
echo "eff_top_pct = $&eff_top_pct"
echo "net_loss_db = $&net_loss_db"
echo "pbase_mw = $&pbase_mw"
echo "pbase_fund_mw = $&pbase_fund_mw"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
echo "ibase_ma = $&ibase_ma"
echo "vswb_v = $&vswb"
echo "vcasb_v = $&vcasb"
echo "k_base = $&k_base"
echo "vcasref_v = $&vcasref"
echo "vpa_pin_v = $&vpa_pin"
echo "vce_sw_pk_v = $&vce_sw_pk"
echo "vce_cas_pk_v = $&vce_cas_pk"
echo "vtop_pk_v = $&vtop_pk"
echo "vtop_min_v = $&vtop_min"
echo "ctop_ff = $&ctop_ff"
echo "ipk_finger_ma = $&ipk_finger_ma"
.endc
.end
