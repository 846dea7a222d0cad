* two fingers of one device written both ways round, a finger of another width on the same nets,
* a dummy, a resistor and a capacitor, as Magic writes an extraction
.subckt pair g s d b
X0 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.00u w=2u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.20p pd=1.50u as=0.40p ps=2.50u w=2u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.10p pd=1.00u as=0.10p ps=1.00u w=1u l=0.13u pre_layout=0
X3 b b b b sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u pre_layout=0
X4 d s b rppd l=3.3u w=8u b=0
Cw0 d g 1.5e-15
.ends pair
