lna_aux_ratio: M3's current over its replica M3r's
* ----------------------------------------------------------------------------
* lna_aux_ratio.sp    replica ratio at a DAC-like current
* ----------------------------------------------------------------------------

* --- Bias ---
Vsup   vsup   0      {vdd}
Idac   vsup   vb     32u
Rb3    vb     g      20k
* M3's drain held at vb, as M3r's: the drawn width ratio at every corner
Edrn   vdrn   0      vb     0      1
Vd     vdrn   d      0

* --- Block ---
* s and sr at ground: M3r's source at M3's source's DC level, as at the top
Xdut   g 0 d vb 0 0 lna_aux

* --- Ratio: M3's drain current over the 32 uA into vb ---
.op
.control
run
let ratio = i(vd)/32u
let vb_v = v(vb)
echo "ratio = $&ratio"
echo "vb_v = $&vb_v"
.endc
.end
