dac4_dnl: dac4 alone into the replica load, DNL over the 16 codes
* ----------------------------------------------------------------------------
* dac4_dnl.sp    worst DNL, unit reference sink, replica load
* ----------------------------------------------------------------------------

* --- Supply and reference ---
Vsup   vsup   0      {vdd}
Rsup   vsup   vdd    1
Iu     iunit  0      6.4u

* --- Trim pins from one code level, each through 1 kohm ---
Vcode  code   0      0
Bt0    t0s    0      v = v(vsup)*(floor(v(code))   - 2*floor(v(code)/2))
Bt1    t1s    0      v = v(vsup)*(floor(v(code)/2) - 2*floor(v(code)/4))
Bt2    t2s    0      v = v(vsup)*(floor(v(code)/4) - 2*floor(v(code)/8))
Bt3    t3s    0      v = v(vsup)*(floor(v(code)/8) - 2*floor(v(code)/16))
Rt0    t0s    t0     1k
Rt1    t1s    t1     1k
Rt2    t2s    t2     1k
Rt3    t3s    t3     1k

* --- Block and load ---
Xdut   t0 t1 t2 t3 iunit iout vdd 0 dac4
Vprobe iout   vb     0
* lna_aux's replica M3r, 46 fingers of 2 um x 0.13 um, diode at vb
XM3R   vb vb 0 0 sg13_lv_nmos w=92u l=0.13u ng=46

.control
* --- Codes 0 to 15, levels made by floor() ---
dc vcode 0.25 15.25 1
* a sweep cut short prints no figure
if length(v(vb)) = 16
  let ik = i(vprobe)
  let lsb = (ik[15] - ik[0])/15
  let dnl = (ik[1,15] - ik[0,14])/lsb - 1
  let inl = (ik - ik[0])/lsb - vector(16)
* worst step, worst end-point error
  let dnl_lsb = vecmax(abs(dnl))
  let inl_lsb = vecmax(abs(inl))
  let lsb_ua = lsb*1e6
* code 0: the auxiliary device off
  let i0_na = ik[0]*1e9
  let vb_fs_v = v(vb)[15]
  if lsb > 0
    print dnl_lsb inl_lsb lsb_ua i0_na vb_fs_v
  else
    echo dac4_dnl: LSB is not positive - no figure printed
  end
else
  echo dac4_dnl: the code sweep did not complete - no figure printed
end
.endc
.end
