bias_mirror replica: MPR's current into the M1 replica over I_REF
* ----------------------------------------------------------------------------
* bias_mirror_replica.sp    replica current over I_REF, rosds's loads
* ----------------------------------------------------------------------------

* --- Reference and cell ---
IREF  vdd    iref   dc 20u
XDUT  iref   vg1    vcas   idac   pd     pdb    vdd    0      bias_mirror
VDD   vdd    0      dc {vdd}

* --- Running: pd low, pdb high, through 1 kohm ---
RPD   0      pd     1k
RPDB  vdd    pdb    1k

* --- Loads as in rosds ---
* vg1: Rb1, M1's gate
XRB1  vg1    g1     0      rppd         w=0.5u   l=19.5u
XCG1  g1     0      cap_cmim            w=12u    l=12u
* vcas: M2's gate MIM
XCCAS vcas   0      cap_cmim            w=57.7u  l=57.7u
* idac: dac4's reference unit
VID   idacl  idac   0
XMDD  idacl  idacl  vdd    vdd   sg13_lv_pmos  w=6u  l=4u  ng=2

* --- RS1's twin: its resistance here (keep RS1's size) ---
VRT   rt     0      dc 25m
XRT   rt     0      0      rppd         w=8u     l=3.3u   b=0

* --- Replica current: v(sr1) over the twin's resistance ---
.control
op
let rs1     = v(rt)/abs(i(vrt))
let irep    = v(xdut.sr1)/rs1
let ratio   = irep/20e-6
let irep_ua = irep/1e-6
let idac_ua = i(vid)/1e-6
let vg1_v   = v(vg1)
let vcas_v  = v(vcas)
echo "ratio = $&ratio"
echo "irep_ua = $&irep_ua"
echo "idac_ua = $&idac_ua"
echo "vg1_v = $&vg1_v"
echo "vcas_v = $&vcas_v"
.endc
.end
