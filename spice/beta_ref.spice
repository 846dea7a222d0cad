* ----------------------------------------------------------------------------
* beta_ref.spice    constant-gm current reference with start-up
* ----------------------------------------------------------------------------
.subckt beta_ref iref itim pd pdb vdd vss

* --- NMOS pair, 2 um x 2 um fingers ---
* MA diode, through MCA and RC
XMA  na ng vss vss sg13_lv_nmos w=8u  l=2u ng=4
* MA's cascode
XMCA ng a  na  vss sg13_lv_nmos w=8u  l=2u ng=4
* cascode gate step, I RC near 0.16 V
XRC  a  ng  vss rppd w=1u l=30u   b=0
* MB, K = 4 times MA
XMB  nb ng sr  vss sg13_lv_nmos w=32u l=2u ng=16
* MB's cascode, holds MB's drain near MA's
XMCB pg a  nb  vss sg13_lv_nmos w=32u l=2u ng=16
* law resistor, I R near 0.1 V
XR   sr vss vss rppd w=1u l=18.7u b=0

* --- PMOS mirror, 4 um x 4 um fingers ---
* L = 4 um: 7 %/V of I_REF against VDD, 10 %/V at 2 um
* MPB diode
XMPB pg   pg vdd vdd sg13_lv_pmos w=64u l=4u ng=16
* MPA into MA's branch
XMPA a    pg vdd vdd sg13_lv_pmos w=64u l=4u ng=16
* MPO output, 1:1
XMPO iref pg vdd vdd sg13_lv_pmos w=64u l=4u ng=16
* MPT, 1:16: feed_bypass's timer current, zero until the reference has started
XMPT itim pg vdd vdd sg13_lv_pmos w=4u  l=4u ng=1

* --- Start-up ---
* weak pull-up, 1.1 uA at tt; its gate on pd, since alone it would draw 1.1 uA in power-down (DR-16)
XMSP x pd  vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
* sense on MA's gate
XMSS x  ng vss vss sg13_lv_nmos w=4u   l=2u   ng=1
* pulls pg down until started
XMSI pg x  vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* --- Power-down: pdb for the other blocks, the loop held off ---
XIPP pdb pd  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XIPN pdb pd  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
* x low: MSI off
XPDX x   pd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* PMOS mirror gate to VDD
XPDP pg  pdb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
* NMOS pair gate to VSS
XPDN ng  pd  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
.ends beta_ref
