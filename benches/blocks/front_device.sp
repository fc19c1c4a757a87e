* Pre-driver device size, Y-parameters of three banks at 12 mA and 0.65 V, typical corner
.include ../../spice/ind_q15.spice
.include ../../build/blocks/corner_tt.spice
.option reltol=1e-4 method=gear
.temp 27

* BANKS
* 8 x Nx=5 (40 emitters), 4 x Nx=5 (20) and 4 x Nx=3 (12), each on the 2 pH emitter bus
vb40 b40 0 dc 0.82 ac 0
vc40 c40 0 dc 0.65 ac 0
xq40_1 c40 b40 e40 0 npn13G2 Nx=5
xq40_2 c40 b40 e40 0 npn13G2 Nx=5
xq40_3 c40 b40 e40 0 npn13G2 Nx=5
xq40_4 c40 b40 e40 0 npn13G2 Nx=5
xq40_5 c40 b40 e40 0 npn13G2 Nx=5
xq40_6 c40 b40 e40 0 npn13G2 Nx=5
xq40_7 c40 b40 e40 0 npn13G2 Nx=5
xq40_8 c40 b40 e40 0 npn13G2 Nx=5
xbus40 e40 0 ind_q15 l=2p rdc=0.02

vb20 b20 0 dc 0.85 ac 0
vc20 c20 0 dc 0.65 ac 0
xq20_1 c20 b20 e20 0 npn13G2 Nx=5
xq20_2 c20 b20 e20 0 npn13G2 Nx=5
xq20_3 c20 b20 e20 0 npn13G2 Nx=5
xq20_4 c20 b20 e20 0 npn13G2 Nx=5
xbus20 e20 0 ind_q15 l=2p rdc=0.02

vb12 b12 0 dc 0.87 ac 0
vc12 c12 0 dc 0.65 ac 0
xq12_1 c12 b12 e12 0 npn13G2 Nx=3
xq12_2 c12 b12 e12 0 npn13G2 Nx=3
xq12_3 c12 b12 e12 0 npn13G2 Nx=3
xq12_4 c12 b12 e12 0 npn13G2 Nx=3
xbus12 e12 0 ind_q15 l=2p rdc=0.02

.control
set noaskquit

* BIAS
* each base is stepped up in 1 mV steps until its bank draws 12 mA
foreach bank 40 20 12
  let vbase = 0.80
  let ic = 0
  while ic < 12e-3
    let vbase = vbase + 1e-3
    alter vb$bank dc = vbase
    op
    let ic = -i(vc$bank)
  end
  let ic_ma = 1e3*ic
  let ib_ua = -1e6*i(vb$bank)
  echo "bank $bank: vbe $&vbase V, ic $&ic_ma mA, ib $&ib_ua uA"
end

* Y-PARAMETERS AT 60 GHZ
* base driven with the collector held, then the other way round
foreach bank 40 20 12
  alter vb$bank acmag = 1
  ac lin 1 60g 60g
  let y11 = -i(vb$bank)
  let y21 = -i(vc$bank)
  set forward = $curplot
  alter vb$bank acmag = 0
  alter vc$bank acmag = 1
  ac lin 1 60g 60g
  let y12 = -i(vb$bank)
  let y22 = -i(vc$bank)
  alter vc$bank acmag = 0
  let y11 = {$forward}.y11
  let y21 = {$forward}.y21
  let msg_db = 10*log10(mag(y21)/mag(y12))
  let k = (2*real(y11)*real(y22) - real(y12*y21))/mag(y12*y21)
  let zin = 1/y11
  let zin_re = real(zin)
  let zin_im = imag(zin)
  let cbc_ff = -1e15*imag(y12)/(2*pi*60e9)
  let gm_ms = 1e3*mag(y21)
  echo "bank $bank: msg $&msg_db dB, k $&k, zin $&zin_re $&zin_im ohm, cbc $&cbc_ff fF, y21 $&gm_ms mS"
end
.endc
.end
