rosds startup: beta_ref and bias_mirror from a VDD ramp, with the LNA's loads on the bias outputs
* Prints
*   settle_us       time from VDD reaching 95% of its final value (20 us ramp from 0 V) until the
*                   reference current (the current into bias_mirror's iref, from beta_ref) is
*                   within 2% of its final value and stays there (0 if it already is)
*   iref_ratio      that final current over the conducting operating point's current, solved
*                   separately by .op with the loop set conducting by .nodeset: a reference that
*                   never starts reads near 0 here, though its leakage may "settle" at once
*   settle_fast_us, iref_ratio_fast   the same on a 200 ns ramp (the function bench's ramp)
*   iref_op_ua      the conducting operating point's reference current, in uA
*   iref_vdd_pct_per_v   the reference current's sensitivity to VDD, from a DC sweep of the
*                   supply over 1.08 to 1.32 V (conducting state), in % of I_REF per volt
*   ibias_ua        the bias chain's own supply current at the end of the 20 us ramp run: the
*                   VDD current less the current delivered at idac, in uA
* A run fails when the operating point is not conducting, when a measure fails, or when the
* current is still outside the 2% band near the end of a run (never settled): the deck then
* prints no settle figure and forces an ngspice error, which voids the run.
*
* Supply: a 0 V to {vdd} ramp through 1 ohm and 1 nH (the benches' supply feed). The .op uses the
* source's DC value {vdd}; each transient starts from its PWL value at t = 0, i.e. 0 V.
.param tramp=20u
Vsup vs 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rsup vs vl 1
Lsup vl vdd 1n
*
* The blocks under test. Vir is an ammeter (0 V) in the reference line, bench side.
XREF iref vdd 0 beta_ref
Vir iref irefm 0
XBIAS irefm vg1 vcas idacm vdd 0 bias_mirror
* Ammeter (0 V) in the idac line, to take its delivered current out of ibias_ua.
Vid idac idacm 0
*
* Loads as in rosds:
* vg1 through Rb1 (10 kohm rppd, as at the top) to M1's gate, about 0.22 pF (Cgs at 48 mS and
* an fT near 35 GHz): a 12 um x 12 um MIM (1.5 fF/um2).
XRB1 vg1 g1 0 rppd w=0.5u l=19.5u
XCG1 g1 0 cap_cmim w=12u l=12u
* vcas onto a 5 pF MIM (M2's gate decoupling).
XCCAS vcas 0 cap_cmim w=57.7u l=57.7u
* idac out of dac4's reference unit, diode-connected from VDD (node near VDD - 0.5 V).
XMDD idac idac vdd vdd sg13_lv_pmos w=6u l=4u ng=2
*
* The conducting state of beta_ref's loop: NMOS gate near 0.4 V, PMOS gate near VDD - 0.5 V.
.nodeset v(xref.ng)=0.4 v(xref.a)=0.55 v(xref.pg)={vdd-0.5} v(xref.x)=0
*
.control
save v(vdd) i(vir) v(vg1) v(vcas) i(vsup) i(vid)
* --- the conducting operating point ---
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
*
* --- the reference current against VDD, 1.08 to 1.32 V ---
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
*
* --- slow ramp: 20 us, then 10 us flat; the step is limited to tstop/2000 ---
let tmax = 30e-6/2000
tran $&tmax 30e-6 0 $&tmax
let ir = i(vir)
meas tran vfin avg v(vdd) from=28e-6 to=30e-6
meas tran ifin avg i(vir) from=28e-6 to=30e-6
meas tran isup avg i(vsup) from=28e-6 to=30e-6
meas tran iid avg i(vid) from=28e-6 to=30e-6
let ibias_ua = (-isup - iid)/1e-6
echo "ibias_ua = $&ibias_ua"
let v95 = 0.95*vfin
meas tran t95 when v(vdd)=$&v95 rise=1
let err = abs(ir/ifin - 1)
meas tran tset when err=0.02 cross=last
let settle_us = (tset - t95)/1e-6
if settle_us < 0
  let settle_us = 0
end
let iref_ratio = ifin/$iopv
echo "iref_ratio = $&iref_ratio"
if tset > 28e-6
  echo "startup: I_REF still outside 2% in the last 2 us of the ramp run: no figure"
  let fail = startup_slow_never_settled[0]
else
  echo "settle_us = $&settle_us"
end
*
* --- fast ramp: 200 ns, then 5.8 us flat; the step is limited to tstop/2000 ---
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
echo "iref_ratio_fast = $&iref_ratio_fast"
if tsetf > 5e-6
  echo "startup: I_REF still outside 2% in the last 1 us of the fast-ramp run: no figure"
  let fail = startup_fast_never_settled[0]
else
  echo "settle_fast_us = $&settle_fast_us"
end
.endc
.end
