* SUPPLIES
* 0.3 nH and 0.1 ohm for each stage supply, 2 ohm for VBIAS
* Each source holds its level unless the deck sets supply_zero=1, which ramps it from zero over
* supply_ramp. The default ramp ends at 1 s, outside every run, so it adds no breakpoint.
.param supply_zero=0 supply_ramp=1
vpa_src vpa_src 0 pwl(0 {(1-supply_zero)*vdd} {supply_ramp} {vdd})
rpa_src vpa_src vpa_l 0.1
lpa_src vpa_l vpa 0.3n
vdrv_src vdrv_src 0 pwl(0 {(1-supply_zero)*vdrv} {supply_ramp} {vdrv})
rdrv_src vdrv_src vdrv_l 0.1
ldrv_src vdrv_l vdrv 0.3n
vbias_src vbias_src 0 pwl(0 {(1-supply_zero)*vbias} {supply_ramp} {vbias})
rbias_src vbias_src vbias 2

* REFERENCE
* its own source, so IREF stays out of the supply currents
vref_src vref_src 0 pwl(0 {(1-supply_zero)*vbias} {supply_ramp} {vbias})
iref_src vref_src iref pwl(0 {(1-supply_zero)*100u} {supply_ramp} 100u)

* ENABLE
* VBIAS-level drive through 1 kohm with 100 ps edges, timing from the deck's params. A third
* edge at ten3 (default 1 s, outside every run) goes to en3.
.param en3=0 ten3=1
ven_src en_src 0 pwl(0 {en0*vbias} {ten1} {en0*vbias} {ten1+100p} {en1*vbias} {ten2} {en1*vbias} {ten2+100p} {en2*vbias}
+ {ten3} {en2*vbias} {ten3+100p} {en3*vbias})
ren_src en_src en 1k

* LOAD
rload rfout 0 50

* MACRO
xdut rfin rfout vpa vdrv vbias iref en 0 poppy_vband
