beta_ref_iref: beta_ref alone into bias_mirror's input, I_REF and start-up
* ----------------------------------------------------------------------------
* beta_ref_iref.sp    I_REF into the mirror's input, start-up from a ramp
* ----------------------------------------------------------------------------

* --- Supply: ramp from 0 V in 20 us; .op takes the DC value ---
.param tramp=20u
VDD   vdd    0      dc {vdd} pwl(0 0 {tramp} {vdd})

* --- Cell: pd low through 1 kohm; one pulse, 30 to 32 us, after the ramp ---
XDUT  iref   itim   pd     pdb    vdd    0      beta_ref
VPD   pds    0      dc 0 pwl(0 0 30u 0 30.01u {vdd} 32u {vdd} 32.01u 0)
RPD   pds    pd     1k

* --- iref: bias_mirror's input, cascoded NMOS diode and its pd switch ---
VIR   iref   irl    0
XRIN  irl    bn     0      rppd          w=1u   l=28u  b=0
XMCI  bn     irl    xi     0      sg13_lv_nmos  w=25u  l=2u     ng=25
XMN0  xi     bn     0      0      sg13_lv_nmos  w=25u  l=2u     ng=25
XPDI  irl    pd     0      0      sg13_lv_nmos  w=1u   l=0.13u  ng=1

* --- itim: held at 0.3 V ---
VIT   itim   0      dc 0.3

.control
save v(vdd) v(iref) v(pdb) i(vir) i(vit) i(vdd)

* --- Operating point: I_REF ---
op
let iref_ua = i(vir)/1e-6
let itim_ua = i(vit)/1e-6
let iref_v  = v(iref)
let pdb_v   = v(pdb)
let idd_ua  = -i(vdd)/1e-6
print iref_ua itim_ua iref_v pdb_v idd_ua

* --- Start-up: ramp in 20 us, 10 us flat, then the pd pulse ---
tran 10n 40u 0 10n
meas tran vfin avg v(vdd) from=28u to=30u
meas tran ifin avg i(vir) from=28u to=30u
let iref_ramp_ua = ifin/1e-6

* VDD where I_REF first reaches half its final value
let ihalf = 0.5*ifin
meas tran thalf when i(vir)=$&ihalf rise=1
meas tran startup_vdd_v find v(vdd) at=thalf

* settled: I_REF within 2 % from VDD at 95 % on
let v95 = 0.95*vfin
meas tran t95 when v(vdd)=$&v95 rise=1
let err = abs(i(vir)/ifin - 1)
meas tran tset when err=0.02 from=0 to=30u cross=last
let startup_us = (tset - t95)/1e-6
if startup_us < 0
  let startup_us = 0
end
print iref_ramp_ua startup_vdd_v startup_us

* --- Wake: I_REF off in power-down, within 2 % after pd falls, its overshoot ---
meas tran ioff avg i(vir) from=31u to=32u
meas tran twake when err=0.02 from=32u to=40u cross=last
meas tran ipeak max i(vir) from=32u to=40u
let iref_pd_na = ioff/1e-9
let wake_us = (twake - 32.01e-6)/1e-6
let wake_overshoot_pct = 100*(ipeak/ifin - 1)
print iref_pd_na wake_us wake_overshoot_pct
.endc
.end
