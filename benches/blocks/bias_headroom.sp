* pa_bias mirror branches at slow models, -20 C and VBIAS 3.0 V: Vds against Vdsat at idle
.include ../../build/blocks/corner_ss.spice
.temp -20
.param vdd=0.72 vdrv=0.62 vbias=3.0
.include ../../benches/blocks/bias_fixture.sp
.control
set noaskquit
tran 5p 20n 0 5p

* MIRROR BRANCHES
* every copy, follower cascode and the cascode follower, read at 20 ns
let worst = 1e3
foreach device xmnp.nsg13_hv_nmos xmppre.nsg13_hv_pmos xmpdrv.nsg13_hv_pmos xmpsw.nsg13_hv_pmos xmpcas.nsg13_hv_pmos xmfpre.nsg13_hv_nmos xmfdrv.nsg13_hv_nmos xmfsw.nsg13_hv_nmos xmfcas.nsg13_hv_nmos
  let vds = abs(@n.xbias.{$device}[vds])
  let vdss = abs(@n.xbias.{$device}[vdss])
  let margin = vds - vdss
  echo "$device vds $&vds vdsat $&vdss margin $&margin"
  if margin < worst
    let worst = margin
  end
end
echo "headroom_min_v = $&worst"
.endc
.end
