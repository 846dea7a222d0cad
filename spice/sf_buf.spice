* ----------------------------------------------------------------------------
* sf_buf.spice    source follower into the mixer's gm input
* ----------------------------------------------------------------------------
.subckt sf_buf in out pdb vdd vss
* wide for a low Vgs (room at 1.08 V, -40 C)
XMSF vdd in out vss sg13_lv_nmos w=450u l=0.13u ng=225
* resistive sink, 159 ohm at tt, 164 with the switch: no knee, no bias noise
XRSK out sk  vss rppd w=16u l=9.5u b=0
* opens the sink in power-down; in the sink, since a drain switch starves the follower (DR-18);
* 6 ohm, 15 mV at ss_cold's 2.4 mA
XMSW sk  pdb vss vss sg13_lv_nmos w=120u l=0.13u ng=24
.ends sf_buf
