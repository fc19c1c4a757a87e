* share: switch unit currents at saturated drive, one mismatch sample a run
.include spice/poppy_vband.spice
.param f0=60g pdrive=6
.param en0=1 en1=1 en2=1 ten1=1n ten2=2n
.include benches/fixture.inc

* RF SOURCE
brf rf_emf 0 v = sqrt(0.4*pwr(10, pdrive/10)) * sin(2*3.14159265358979*f0*time)
rsrc rf_emf rfin 50

* 12 ns lets the units' self-heating (about 5 ns) settle before the last window
.tran {1/(64*f0)} 12n 0 {1/(64*f0)}
.control
save @q.xdut.xcore.xqs1_1.qnpn13g2[ic] @q.xdut.xcore.xqs1_2.qnpn13g2[ic] @q.xdut.xcore.xqs1_3.qnpn13g2[ic] @q.xdut.xcore.xqs1_4.qnpn13g2[ic]
+ @q.xdut.xcore.xqs1_5.qnpn13g2[ic] @q.xdut.xcore.xqs1_6.qnpn13g2[ic] @q.xdut.xcore.xqs2_1.qnpn13g2[ic] @q.xdut.xcore.xqs2_2.qnpn13g2[ic]
+ @q.xdut.xcore.xqs2_3.qnpn13g2[ic] @q.xdut.xcore.xqs2_4.qnpn13g2[ic] @q.xdut.xcore.xqs2_5.qnpn13g2[ic] @q.xdut.xcore.xqs2_6.qnpn13g2[ic]
+ @q.xdut.xcore.xqs3_1.qnpn13g2[ic] @q.xdut.xcore.xqs3_2.qnpn13g2[ic] @q.xdut.xcore.xqs3_3.qnpn13g2[ic] @q.xdut.xcore.xqs3_4.qnpn13g2[ic]
+ @q.xdut.xcore.xqs3_5.qnpn13g2[ic] @q.xdut.xcore.xqs3_6.qnpn13g2[ic] @q.xdut.xcore.xqs4_1.qnpn13g2[ic] @q.xdut.xcore.xqs4_2.qnpn13g2[ic]
+ @q.xdut.xcore.xqs4_3.qnpn13g2[ic] @q.xdut.xcore.xqs4_4.qnpn13g2[ic] @q.xdut.xcore.xqs4_5.qnpn13g2[ic] @q.xdut.xcore.xqs4_6.qnpn13g2[ic]
run
rusage time
linearize
set wr_singlescale
set wr_vecnames
let ic1 = @q.xdut.xcore.xqs1_1.qnpn13g2[ic] + @q.xdut.xcore.xqs1_2.qnpn13g2[ic] + @q.xdut.xcore.xqs1_3.qnpn13g2[ic] + @q.xdut.xcore.xqs1_4.qnpn13g2[ic] + @q.xdut.xcore.xqs1_5.qnpn13g2[ic] + @q.xdut.xcore.xqs1_6.qnpn13g2[ic]
let ic2 = @q.xdut.xcore.xqs2_1.qnpn13g2[ic] + @q.xdut.xcore.xqs2_2.qnpn13g2[ic] + @q.xdut.xcore.xqs2_3.qnpn13g2[ic] + @q.xdut.xcore.xqs2_4.qnpn13g2[ic] + @q.xdut.xcore.xqs2_5.qnpn13g2[ic] + @q.xdut.xcore.xqs2_6.qnpn13g2[ic]
let ic3 = @q.xdut.xcore.xqs3_1.qnpn13g2[ic] + @q.xdut.xcore.xqs3_2.qnpn13g2[ic] + @q.xdut.xcore.xqs3_3.qnpn13g2[ic] + @q.xdut.xcore.xqs3_4.qnpn13g2[ic] + @q.xdut.xcore.xqs3_5.qnpn13g2[ic] + @q.xdut.xcore.xqs3_6.qnpn13g2[ic]
let ic4 = @q.xdut.xcore.xqs4_1.qnpn13g2[ic] + @q.xdut.xcore.xqs4_2.qnpn13g2[ic] + @q.xdut.xcore.xqs4_3.qnpn13g2[ic] + @q.xdut.xcore.xqs4_4.qnpn13g2[ic] + @q.xdut.xcore.xqs4_5.qnpn13g2[ic] + @q.xdut.xcore.xqs4_6.qnpn13g2[ic]
wrdata share.txt ic1 ic2 ic3 ic4
.endc
.end
