* sf_buf: NMOS source follower that drives the mixer's gm input (150 fF) at RFOUT.
* Ports: in (follower gate, DC-coupled to the drain node d, which sits at VDD), out (RFOUT),
*        ib (bias current in from bias_mirror, 100 uA at tt), vdd, vss.
.subckt sf_buf in out ib vdd vss
* MSF: 150 fingers of 2 um. At 3 mA (10 uA/um) it is in moderate inversion, so its Vgs (0.6 V
* at tt, 0.67 V at ss and -40 C with body effect) leaves RFOUT as high as the supply allows:
* about 0.58 V at tt and 0.42 V at ss_cold, against the sink's knee of about 0.1 V. Its gm
* near 45 mS against gmb and the 150 fF load (435 ohm at 2.44 GHz) costs about 1.3 dB.
XMSF vdd in out vss sg13_lv_nmos w=300u l=0.13u ng=150
* MSK: the sink, 30 copies of the diode's 2 um x 0.26 um finger pair: 3 mA from 100 uA.
* Twice the least length for output resistance; 60 fingers of 2 um (5 uA/um) keep its
* saturation voltage near 0.1 V at the lowest RFOUT.
XMSK out ib vss vss sg13_lv_nmos w=120u l=0.26u ng=60
XMD ib ib vss vss sg13_lv_nmos w=4u l=0.26u ng=2
.ends sf_buf
