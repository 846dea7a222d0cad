* ----------------------------------------------------------------------------
* sf_buf.spice    source follower into the mixer's gm input
* ----------------------------------------------------------------------------
.subckt sf_buf in out pdb vdd vss
* wide for a low Vgs (room at 1.08 V, -40 C); 0.15 um takes 1.1 dB off IM3 at ss_cold, the
* worst corner, against 0.13 um, and adds 3 dB at ff_hot
XMSF vdd in out vss sg13_lv_nmos w=450u l=0.15u ng=225
* resistive sink, 127 ohm at tt, 133 with the switch: no knee, no bias noise; 4.7 mA at tt
XRSK out sk  vss rppd w=20u l=9.5u b=0
* opens the sink in power-down; in the sink, since a drain switch starves the follower (DR-18);
* 6 ohm, 19 mV at ss_cold's 3.1 mA
XMSW sk  pdb vss vss sg13_lv_nmos w=120u l=0.13u ng=24
* holds out at VDD in power-down: a pull-down would draw current through the follower, whose
* gate sits at VDD through Ld (DR-26); 1 um, so its drain adds about 1 fF at out
XMPU out pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sf_buf
