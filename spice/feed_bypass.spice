* ----------------------------------------------------------------------------
* feed_bypass.spice    start-up bypass of the slow gate feeds Rb1 and Rb3
* ----------------------------------------------------------------------------
* Rb1 and Rb3 are 250 kohm, so g1 and g3 settle in microseconds (Rb1 with Cb,
* Rb3 with Cc + Cgs3): the tones' rectified gate charge and S's step then stay
* outside the two-tone window (R9, DR-19). From power-up until the timer runs
* out, switches across both feeds bring g1 and g3 to their bias in tens of ns.
.subckt feed_bypass g1 vg1 g3 vaux itim pd vdd vss

* --- Timer: beta_ref's itim (1/16 of I_REF) charges CT once the reference runs ---
* 1.5 pF: opens 0.57 to 1.09 us after a 200 ns ramp (startup bench), vg1 within a few mV;
* held at VDD after
XCT  itim vss cap_cmim w=31.6u l=31.6u
* emptied in power-down, so the switches close and the timer runs again from zero (R15)
XRST itim pd  vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* --- Two inverters: byp high, bypb low (switches closed) while itim is low ---
* long L: itim rises at about 1 V/us, so the crossing current stays near 1 uA
XI1P byp  itim vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
XI1N byp  itim vss vss sg13_lv_nmos w=0.5u l=1u ng=1
* sharpens the edge, drives the PMOS half of g1's switch
XI2P bypb byp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI2N bypb byp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- Switches: off (gates at the far rails) once settled ---
* g1 near 0.7 V: an NMOS alone has too little drive at 1.08 V; a pass gate, a few kohm with Cb 10 pF
XS1N g1 byp  vg1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XS1P g1 bypb vg1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
* g3 at 0 to 0.55 V, in the pass gate's dead zone at 1.08 V and -40 C (a 1 um pair reads
* 70 to 180 kohm at 0.5 to 0.55 V): 20 um each, under 10 kohm, to take Cc's charge as g1 rises
XS3N g3 byp  vaux vss sg13_lv_nmos w=20u l=0.13u ng=4
XS3P g3 bypb vaux vdd sg13_lv_pmos w=20u l=0.13u ng=4
.ends feed_bypass
