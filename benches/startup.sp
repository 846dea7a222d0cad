rosds startup: beta_ref and bias_mirror from a VDD ramp, with the LNA's loads on the bias outputs
* ----------------------------------------------------------------------------
* startup.sp    reference start-up and settling from VDD ramps
* ----------------------------------------------------------------------------

* --- Supply: ramp from 0 V through 1 ohm and 1 nH ---
* .op takes the DC value {vdd}; each transient starts from the PWL's 0 V
.param tramp=20u
Vsup  vs     0      dc {vdd} pwl(0 0 {tramp} {vdd})
Rsup  vs     vl     1
Lsup  vl     vdd    1n

* --- Blocks, ammeters in the iref and idac lines ---
XREF  iref   itim   pd     pdb    vdd    0      beta_ref
Vir   iref   irefm  0
XBIAS irefm  vg1    vcas   idacm  pd     pdb    vdd    0      bias_mirror
RPD   0      pd     1k
Vid   idac   idacm  0

* --- Loads as in rosds ---
* vg1: Rb1, M1's gate, Cgs near 0.22 pF (48 mS, fT near 35 GHz), Cb 10 pF to the port
XRB1  vg1    g1     0      rhigh        w=0.5u   l=85u
XCG1  g1     0      cap_cmim            w=12u    l=12u
XCB   g1     0      cap_cmim            w=81.6u  l=81.6u
* itim: the gate feeds' bypass and its timer; M3's gate side held at VSS
XBYP  g1     vg1    0      0      itim   pd     vdd    0      feed_bypass
* vcas: M2's gate MIM
XCCAS vcas   0      cap_cmim            w=57.7u  l=57.7u
* idac: dac4's reference unit, diode from VDD
XMDD  idac   idac   vdd    vdd   sg13_lv_pmos  w=6u  l=4u  ng=2

* --- beta_ref's conducting state: NMOS gate near 0.4 V, PMOS gate near VDD - 0.5 V ---
.nodeset v(xref.ng)=0.4 v(xref.a)=0.55 v(xref.pg)={vdd-0.5} v(xref.x)=0

* a failed state prints no figure and forces an ngspice error, which voids the run
.control
save v(vdd) i(vir) v(vg1) v(g1) v(vcas) i(vsup) i(vid) v(xbyp.byp)
* --- Conducting operating point ---
op
let iop = i(vir)
if iop < 1e-6
  echo "startup: the operating point is not the conducting one (iref below 1 uA): no figure"
  let fail = startup_op_not_conducting[0]
else
  let iref_op_ua = iop/1e-6
  echo "iref_op_ua = $&iref_op_ua"
end
set iopv = "$&iop"

* --- Reference current against VDD, 1.08 to 1.32 V, % of I_REF a volt ---
dc vsup 1.08 1.32 0.12
let irs = i(vir)
let irmin = minimum(irs)
if irmin < 1e-6
  echo "startup: the VDD sweep left the conducting state (iref below 1 uA): no figure"
  let fail = startup_sweep_not_conducting[0]
else
  let iref_vdd_pct_per_v = 100*(irs[2] - irs[0])/irs[1]/0.24
  echo "iref_vdd_pct_per_v = $&iref_vdd_pct_per_v"
end

* --- Slow ramp: 20 us, then 10 us flat; step limit tstop/2000 ---
let tmax = 30e-6/2000
tran $&tmax 30e-6 0 $&tmax
let ir = i(vir)
meas tran vfin avg v(vdd) from=28e-6 to=30e-6
meas tran ifin avg i(vir) from=28e-6 to=30e-6
meas tran isup avg i(vsup) from=28e-6 to=30e-6
meas tran iid avg i(vid) from=28e-6 to=30e-6
* the bias chain's own current: VDD's less idac's
let ibias_ua = (-isup - iid)/1e-6
echo "ibias_ua = $&ibias_ua"
* settled: within 2% from VDD at 95% on
let v95 = 0.95*vfin
meas tran t95 when v(vdd)=$&v95 rise=1
let err = abs(ir/ifin - 1)
meas tran tset when err=0.02 cross=last
let settle_us = (tset - t95)/1e-6
if settle_us < 0
  let settle_us = 0
end
* over the conducting point's: a reference that never starts reads near 0,
* though its leakage may 'settle' at once
let iref_ratio = ifin/$iopv
echo "iref_ratio = $&iref_ratio"
if tset > 28e-6
  echo "startup: I_REF still outside 2% in the last 2 us of the ramp run: no figure"
  let fail = startup_slow_never_settled[0]
else
  echo "settle_us = $&settle_us"
end

* --- Fast ramp: 200 ns (the function bench's), then 5.8 us flat; step limit tstop/2000 ---
alterparam tramp=200n
reset
let tmax = 6e-6/2000
tran $&tmax 6e-6 0 $&tmax
let ir = i(vir)
meas tran vfinf avg v(vdd) from=5e-6 to=6e-6
meas tran ifinf avg i(vir) from=5e-6 to=6e-6
let v95f = 0.95*vfinf
meas tran t95f when v(vdd)=$&v95f rise=1
let errf = abs(ir/ifinf - 1)
meas tran tsetf when errf=0.02 cross=last
let settle_fast_us = (tsetf - t95f)/1e-6
if settle_fast_us < 0
  let settle_fast_us = 0
end
let iref_ratio_fast = ifinf/$iopv
* the bypass opens (byp falls through VDD/2) and what g1 still lacks of vg1 then
let vhalf = 0.5*vfinf
meas tran topen when v(xbyp.byp)=$&vhalf fall=last
let g1lag = v(vg1) - v(g1)
meas tran g1err find g1lag at=$&topen
let bypass_open_us = topen/1e-6
let g1_error_open_mv = g1err/1e-3
echo "bypass_open_us = $&bypass_open_us"
echo "g1_error_open_mv = $&g1_error_open_mv"
echo "iref_ratio_fast = $&iref_ratio_fast"
if tsetf > 5e-6
  echo "startup: I_REF still outside 2% in the last 1 us of the fast-ramp run: no figure"
  let fail = startup_fast_never_settled[0]
else
  echo "settle_fast_us = $&settle_fast_us"
end
.endc
.end
