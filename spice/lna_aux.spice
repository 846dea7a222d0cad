* ----------------------------------------------------------------------------
* lna_aux.spice    auxiliary device M3 and its replica M3r
* ----------------------------------------------------------------------------
.subckt lna_aux g s d vb vss sr
* M3, weak to moderate inversion; 650 um for M1's residual
XM3  d  g  s  vss sg13_lv_nmos w=650u l=0.13u ng=325
* M3r 325:46 (7.07:1), source on S through sr
XM3R vb vb sr vss sg13_lv_nmos w=92u  l=0.13u ng=46
.ends lna_aux
