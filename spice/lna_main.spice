* ----------------------------------------------------------------------------
* lna_main.spice    main device M1 and cascode M2
* ----------------------------------------------------------------------------
.subckt lna_main g s d cas vss mid
* M1, 55 uA/um: strong inversion, g3 < 0
XM1 mid g   s   vss sg13_lv_nmos w=128u l=0.13u ng=64
* M2 twice M1: 60 mV less Vgs, room for M1's drain
XM2 d   cas mid vss sg13_lv_nmos w=256u l=0.13u ng=128
.ends lna_main
