* dac4: 4-bit binary current DAC that sets the auxiliary device's gate bias.
* Ports: t0..t3 (static CMOS trim pins, 1 = that bit's units deliver to iout),
*        iunit (diode-connected reference: bias_mirror sinks I_U = 6.4 uA here at tt),
*        iout (into lna_aux's replica M3r at vb, 0.3 to 0.55 V), vdd, vss.
* iout = code x I_U, 0 to 96 uA at tt. Code 0 steers every unit to vss, so iout sees only the
* leakage of 15 off steering switches whose gates sit 0.5 V beyond cut-off: 15 pA at tt and
* 0.25 nA at ff, 85 C in dac_mismatch, under 0.01 % of an LSB.
*
* Unit current source: PMOS w=6u l=4u, two 3 um fingers, gate at iunit. Sizing, from sg13_lv_pmos
* at 3.2 uA per 3 um finger (operating points run on the kit's models; the first cut had one
* finger at 3.2 uA, doubled with the LSB to 6.4 uA so the density, Vgs and Vdsat stay):
*   |Vgs| = 0.66 / 0.70 / 0.60 V and Vdsat = 0.28 / 0.24 / 0.30 V at tt / ss,-40 C / ff,85 C.
*   Headroom at ss, 1.08 V, -40 C, full scale: vb = 0.55 V; the on switch (gate at vss, well at
*   vdd) conducts only once its source is a body-affected |Vth| above its gate, so the unit's
*   drain sits near 0.68 V and the unit keeps 0.40 V of source-drain voltage against
*   Vdsat = 0.24 V: saturated, with 0.16 V to spare (at 2.5 x I_U the end-point INL is still
*   0.02 LSB). iunit sits at 1.08 - 0.70 = 0.38 V, room for bias_mirror's NMOS sink.
*   Mismatch (kit: A_VT = 2.2 mV um, A_beta = 0.33 % um for sg13_lv_pmos):
*   sigma(dI/I) = sqrt((gm/Id x 2.2 mV)^2 + 0.33 %^2) / sqrt(W L) = 0.32 % at ss (gm/Id = 6.9),
*   0.28 % at tt (the figures below are the one-finger first cut's, a bound). The worst DNL is the 7 -> 8 step, set by all 15 units: sigma = sqrt(15) x
*   0.45 % = 1.7 % of an LSB, so the 0.5 LSB limit is near 29 sigma away; L = 4 um also keeps
*   the unit's output conductance low, so vb's 0.1 to 0.2 V swing over the codes bends the
*   transfer curve (INL) by well under an LSB.
*
* Common-centroid plan (1-D row, one slot per device, left to right, the order of the
* instances below; the layout follows it):
*   slot:  D  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16  D
*   bit:   D  3  2  3  1  3  2  3  0  R  3  2  3  1  3  2  3  D
*   bit 3 at slots 1 3 5 7 10 12 14 16, bit 2 at 2 6 11 15, bit 1 at 4 13: each centroid at 8.5,
*   the row's centre; bit 0 (slot 8) and the reference diode R (slot 9) straddle the centre.
*   D: dummy units at both ends (gate, source, drain and well at vdd).
*
* Switches: each unit has its own PMOS steering pair (w=1u l=0.13u): "o" to iout, gate at the
* bit's inverted pin tkb, and "d" to vss, gate at the pin tk. Only one of the pair conducts; the
* off one has its gate at the far rail, 0.5 V or more beyond cut-off. The on "o" switch works as a
* cascode on a 4 um-long source, so its own mismatch moves the unit current by a negligible
* amount (it only shifts the unit's drain voltage). Each bit has one inverter to make tkb.
* The supply current is code-independent: 16 x I_U (102 uA at tt) plus the inverters' leakage.
*
.subckt dac4 t0 t1 t2 t3 iunit iout vdd vss

* ---- unit row, in slot order (see the plan above) ----
* slot D (left end): dummy unit, off.
XUDL vdd vdd vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 1: bit 3
XU3A n3a iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 2: bit 2
XU2A n2a iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 3: bit 3
XU3B n3b iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 4: bit 1
XU1A n1a iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 5: bit 3
XU3C n3c iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 6: bit 2
XU2B n2b iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 7: bit 3
XU3D n3d iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 8: bit 0
XU0A n0a iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 9: reference diode, the same unit, carrying I_U from bias_mirror (1:1 mirror).
XUR iunit iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 10: bit 3
XU3E n3e iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 11: bit 2
XU2C n2c iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 12: bit 3
XU3F n3f iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 13: bit 1
XU1B n1b iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 14: bit 3
XU3G n3g iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 15: bit 2
XU2D n2d iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot 16: bit 3
XU3H n3h iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
* slot D (right end): dummy unit, off.
XUDR vdd vdd vdd vdd sg13_lv_pmos w=6u l=4u ng=2

* ---- steering pairs, one per unit, in the same slot order (a second row under the units) ----
* bit 0: one unit
XSO0A n0a t0b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD0A n0a t0  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 1: two units
XSO1A n1a t1b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD1A n1a t1  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO1B n1b t1b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD1B n1b t1  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 2: four units
XSO2A n2a t2b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD2A n2a t2  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO2B n2b t2b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD2B n2b t2  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO2C n2c t2b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD2C n2c t2  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO2D n2d t2b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD2D n2d t2  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 3: eight units
XSO3A n3a t3b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3A n3a t3  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO3B n3b t3b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3B n3b t3  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO3C n3c t3b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3C n3c t3  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO3D n3d t3b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3D n3d t3  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO3E n3e t3b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3E n3e t3  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO3F n3f t3b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3F n3f t3  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO3G n3g t3b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3G n3g t3  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSO3H n3h t3b iout vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSD3H n3h t3  vss  vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- pin inverters: tkb = not tk; static levels, so small devices (no speed needed) ----
XIP0 t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN0 t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP1 t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN1 t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP2 t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN2 t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP3 t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN3 t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends dac4
