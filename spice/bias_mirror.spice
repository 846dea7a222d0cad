* ----------------------------------------------------------------------------
* bias_mirror.spice    M1 gate bias, M2 cascode bias, DAC current
* ----------------------------------------------------------------------------
.subckt bias_mirror iref vg1 vcas idac pd pdb vdd vss

* --- Input: cascoded NMOS diode, 1 um x 2 um fingers ---
* lifts iref 0.15 V above bn: cascode bias
XRIN iref bn vss rppd w=1u l=28u b=0
* MN0's cascode
XMCI bn iref xi  vss sg13_lv_nmos w=25u l=2u ng=25
* MN0 diode, terminates I_REF
XMN0 xi bn   vss vss sg13_lv_nmos w=25u l=2u ng=25

* --- NMOS outputs, cascoded ---
* 1:1 into MPD
XMNP xp   bn   vss vss sg13_lv_nmos w=25u l=2u ng=25
XMCP pb   iref xp  vss sg13_lv_nmos w=25u l=2u ng=25
* 8/25 of I_REF: the DAC's LSB, 6.4 uA
XMND xd   bn   vss vss sg13_lv_nmos w=8u  l=2u ng=8
XMCD idac iref xd  vss sg13_lv_nmos w=8u  l=2u ng=8

* --- PMOS mirror, 4 um x 2 um fingers at 2.5 uA ---
* MPD diode, 20 uA
XMPD pb   pb vdd vdd sg13_lv_pmos w=32u  l=2u ng=8
* 220 uA into M1's replica (7.04 mA / 32)
XMPR vg1  pb vdd vdd sg13_lv_pmos w=352u l=2u ng=88
* 120 uA share, 112 uA at tt (drain near VDD)
XMPC vcas pb vdd vdd sg13_lv_pmos w=192u l=2u ng=48

* --- M1 replica, K = 32, one instance a finger (own mismatch) ---
* M2's replica at M2's density: mr at mid
XM2RA vg1 vcas mr  vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2RB vg1 vcas mr  vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2RC vg1 vcas mr  vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2RD vg1 vcas mr  vss sg13_lv_nmos w=2u l=0.13u ng=1
* M1's replica, gates at vg1
XM1RA mr  vg1  sr1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1RB mr  vg1  sr1 vss sg13_lv_nmos w=2u l=0.13u ng=1
* 32 x 3.6 ohm: M1's source drop in L1 + L2
XRS1  sr1 vss vss rppd w=8u l=3.3u b=0

* --- Cascode bias: vcas = Vgs(M2) + Vds(M1) ---
* M2's replica, diode, at M2's density
XM2C vcas vcas yc vss sg13_lv_nmos w=4u l=0.13u ng=2
* sets mid: 112 uA x 3.6 kohm, near 0.4 V at tt
XRY  yc vss vss rppd w=1u l=14u b=0

* --- Power-down: every mirror gate to its off rail ---
* a gate left to its diode falls as C n UT / t below threshold, and its copies draw microamps
* for microseconds (DR-17)
XPDI iref pd  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPDN bn   pd  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPDP pb   pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* dac4's unit node: its 16 units off
XPDU idac pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* M1's and M2's gates to VSS; vg1 takes g1 and Cb through feed_bypass's pass gate
XPDG vg1  pd  vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XPDC vcas pd  vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bias_mirror
