* ----------------------------------------------------------------------------
* sf_buf.spice    source follower into the mixer's gm input
* ----------------------------------------------------------------------------
.subckt sf_buf in out vdd vss
* wide for a low Vgs (room at 1.08 V, -40 C)
XMSF vdd in out vss sg13_lv_nmos w=450u l=0.13u ng=225
* resistive sink, 160 ohm: no knee, no bias noise
XRSK out vss vss rppd w=16u l=9.5u b=0
.ends sf_buf
