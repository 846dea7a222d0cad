* ----------------------------------------------------------------------------
* dac4.spice    4-bit binary current DAC for M3's bias
* ----------------------------------------------------------------------------
.subckt dac4 t0 t1 t2 t3 iunit iout vdd vss

* --- Unit row, instances in slot order (common centroid) ---
* slot  D  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16  D
* bit   D  3  2  3  1  3  2  3  0  R  3  2  3  1  3  2  3  D
* D dummies, off; R the reference diode, 1:1
* L = 4 um: matching and output resistance
XUDL vdd   vdd   vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU3A n3a   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU2A n2a   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU3B n3b   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU1A n1a   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU3C n3c   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU2B n2b   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU3D n3d   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU0A n0a   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XUR  iunit iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU3E n3e   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU2C n2c   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU3F n3f   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU1B n1b   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU3G n3g   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU2D n2d   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XU3H n3h   iunit vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XUDR vdd   vdd   vdd vdd sg13_lv_pmos w=6u l=4u ng=2

* --- Steering pairs: o to iout (gate tkb), d to vss (gate tk) ---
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

* --- Pin inverters: tkb = not tk ---
XIP0 t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN0 t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP1 t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN1 t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP2 t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN2 t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP3 t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN3 t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends dac4
