* ----------------------------------------------------------------------------
* rosds.spice    top level: LNA core, passives, bias chain, wire loads
* ----------------------------------------------------------------------------
.subckt rosds rfin rfout t0 t1 t2 t3 pd vdd vss

* --- Input loop, resonant at 2.44 GHz ---
* DC block, 10 pF
XCB   rfin a cap_cmim w=81.6u l=81.6u
* input tuning, retuned on the extracted core
XLG   a  g1  ind_q8 l=7.2n
* M1's gate feed, 250 kohm: 2.5 us with Cb, so the bias stays put in a two-tone window (R9)
XRB1  vg1 g1 vss rhigh w=0.5u l=85u
XMAIN g1 s1 d cas vss mid lna_main
* w L1 gm1 near 2.0 (gm1 48.5 mS at tt): the MDS rotation
XL1   s1 sn  ind_q8 l=2.63n
* common degeneration, L1/(L1+L2) = 0.65
XL2   sn vss ind_q8 l=1.42n

* --- Auxiliary path ---
* 4 pF against Cgs3 0.55 pF: k near 0.88
XCC  g1   g3 cap_cmim w=51.6u l=51.6u
* M3's gate feed, 250 kohm: 1.2 us with Cc + Cgs3 (R9); bypassed at power-up
XRB3 vaux g3 vss rhigh w=0.5u l=85u
* bootstrap, 2 pF: vaux follows S at RF
XCBT vaux sn cap_cmim w=36.5u l=36.5u
* sr (M3r's source) joins S here
XAUX g3 sn mid vaux vss sn lna_aux

* --- Output: drain tank, follower ---
* Ld 2 nH, tank MIM 1.7 pF, Rld 430 ohm: loaded Q near 5
XLD  vdd d ind_q8 l=2n
XCT  d vdd cap_cmim w=33u l=33u
XRLD d vdd vss rppd w=2u l=3.2u
XBUF d rfout pdb vdd vss sf_buf

* --- Bias chain ---
XREF  iref itim pd pdb vdd vss beta_ref
* the gate feeds' start-up bypass, closed until itim has charged its timer
XBYP  g1 vg1 g3 vaux itim pd vdd vss feed_bypass
XBIAS iref vg1 vcasb idac pd pdb vdd vss bias_mirror
* M2's gate filter, Ccas 5 pF
XRCAS vcasb cas vss rppd w=0.5u l=7.5u
XCCAS cas vss cap_cmim w=57.7u l=57.7u
XDAC  t0 t1 t2 t3 idac vaux vdd vss dac4

* --- Supply decoupling, 4 x 5 pF ---
XDEC1 vdd vss cap_cmim w=57.7u l=57.7u
XDEC2 vdd vss cap_cmim w=57.7u l=57.7u
XDEC3 vdd vss cap_cmim w=57.7u l=57.7u
XDEC4 vdd vss cap_cmim w=57.7u l=57.7u

* --- Estimated wire loads between blocks ---
XW1 g1    vss cparasitic c=15f
XW2 s1    vss cparasitic c=10f
XW3 sn    vss cparasitic c=10f
XW4 mid   vss cparasitic c=20f
XW5 d     vss cparasitic c=20f
XW6 g3    vss cparasitic c=15f
XW7 rfout vss cparasitic c=10f
XW8 vaux  vss cparasitic c=5f
.ends rosds
