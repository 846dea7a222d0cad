* lna_main: M1 common-source main device and M2 cascode of rosds.
* Ports: g (M1 gate), s (M1 source, to L1), d (M2 drain, to the tank), cas (M2 gate),
*        vss (substrate), mid (M1 drain = M2 source, where M3's drain joins; see the design
*        notes: the plan's port list had no pin for this node).
.subckt lna_main g s d cas vss mid
* M1: 64 fingers of 2 um at the least length. At 7 mA (55 uA/um) it is in strong inversion,
* gm near 48 mS, g3 < 0: the device whose g3 and g2-through-degeneration the auxiliary M3 cancels.
* 2 um fingers keep the gate resistance per finger low and give ps/pd from ng.
XM1 mid g s vss sg13_lv_nmos w=128u l=0.13u ng=64
* M2: twice M1's width (128 fingers of 2 um), so its Vgs at 7.5 mA (0.66 V at tt with body
* effect, 60 mV below a copy of M1) leaves M1 about 0.4 V of drain under a vcas that stays
* 0.1 V below VDD even at 1.08 V and -40 C (design notes: the first cut's 128 um left M1 at the
* edge of saturation); its source node is low impedance (1/gm2 near 15 ohm).
XM2 d cas mid vss sg13_lv_nmos w=256u l=0.13u ng=128
.ends lna_main
