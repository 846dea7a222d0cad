* lna_aux: M3, the auxiliary device of the modified derivative superposition, and its
* diode-connected replica M3r that turns the DAC current into the gate bias vb.
* Ports: g (M3 gate, AC-coupled to M1's gate through Cc and fed from vb through Rb3),
*        s (M3 source, node S between L1 and L2), d (M3 drain, joins M1's drain),
*        vb (replica gate and drain, fed by dac4), vss (substrate),
*        sr (replica source, joined to S at the top: DR-15).
.subckt lna_aux g s d vb vss sr
* M3: 325 fingers of 2 um. Near its best trim (about 0.45 mA, 0.7 uA/um) it runs in weak to
* moderate inversion, where g3 > 0. In this kit a device's g3 peaks near 1e-3 A/V^3 per um of
* width, so cancelling M1's residual (about 0.2 A/V^3 with the g2 it feeds back through the
* degeneration) takes several hundred um: 650 um met the two-tone optimum at all three
* corners in the design runs (design notes), 400 and 500 um only at some.
XM3 d g s vss sg13_lv_nmos w=650u l=0.13u ng=325
* M3r: 46 fingers of the same 2 um x 0.13 um, drawn in the centre of M3's fingers, its source on
* S (DR-15, through the pin sr): a 325:46 mirror (7.07:1) whatever L2's DC drop.
XM3R vb vb sr vss sg13_lv_nmos w=92u l=0.13u ng=46
.ends lna_aux
