lna_main_bias: M1's drain current at a fixed gate bias
* ----------------------------------------------------------------------------
* lna_main_bias.sp    M1's drain current and mid, fixed gate bias
* ----------------------------------------------------------------------------

* --- Supply and bias ---
Vsup   vsup   0      {vdd}
Vd     vsup   d      0
Vcas   vcas   0      {vdd-0.14}
Vg     vg     0      0.76
Rb1    vg     g      10k
* L1 + L2's DC resistance
Rsrc   s      0      3.6

* --- Block ---
Xdut   g s d vcas 0 mid lna_main

* --- Current into d, M1's drain ---
.op
.control
run
let m1_id_ma = 1000*i(vd)
let mid_v = v(mid)
echo "m1_id_ma = $&m1_id_ma"
echo "mid_v = $&mid_v"
.endc
.end
