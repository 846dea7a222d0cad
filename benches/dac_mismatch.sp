* dac_mismatch: dac4 into its real load (lna_aux's replica M3r at vb), all 16 codes, DNL and INL
* ----------------------------------------------------------------------------
* dac_mismatch.sp    DNL and INL of one mismatch sample, real load
* ----------------------------------------------------------------------------

* --- Supply and reference ---
* supply through 1 ohm
Vsup   vsup   0      {vdd}
Rsup   vsup   vdd    1
* unit sink, 6.4 uA at every corner: DNL and INL are ratios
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

* --- Block, output probe into vb ---
Xdut   t0 t1 t2 t3 iunit iout vdd 0 dac4
Vprobe iout   vb     0

* --- Load as at DC in the LNA ---
* M3r at vb; M3's gate from vb through Rb3, source at S (L2 to ground), drain near 0.35 V
Xaux   g3 0 d3 vb 0 0 lna_aux
Rb3    vb     g3     20k
Vd3    d3s    0      0.35
Rd3    d3s    d3     10

.control
* --- Codes 0 to 15 at 0.25, 1.25, ... 15.25, levels made by floor() ---
dc vcode 0.25 15.25 1
* a sweep cut short prints no figure
if length(v(vb)) = 16
  let ik = i(vprobe)
  let lsb = (ik[15] - ik[0])/15
  let steps = ik[1,15] - ik[0,14]
  let dnl = steps/lsb - 1
  let kk = vector(16)
  let inl = (ik - ik[0])/lsb - kk
* worst step, worst end-point error
  let dnl_lsb = vecmax(abs(dnl))
  let inl_lsb = vecmax(abs(inl))
  let lsb_ua = lsb*1e6
* code 0: the auxiliary device off
  let i0_na = ik[0]*1e9
  let vb_fs_v = v(vb)[15]
* least unit source-drain voltage at full scale
  let vsd_min_v = v(vdd)[15] - v(xdut.n3a)[15]
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n3b)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n3c)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n3d)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n3e)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n3f)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n3g)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n3h)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n2a)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n2b)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n2c)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n2d)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n1a)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n1b)[15])
  let vsd_min_v = min(vsd_min_v, v(vdd)[15] - v(xdut.n0a)[15])
* DAC supply current, full scale and code 0
  let idd_ua = -i(vsup)[15]*1e6
  let idd0_ua = -i(vsup)[0]*1e6
  if lsb > 0
    print ik
    print dnl
    print inl
    print dnl_lsb inl_lsb lsb_ua i0_na vb_fs_v vsd_min_v idd_ua idd0_ua
  else
    echo dac_mismatch: LSB is not positive - no figure printed
  end
else
  echo dac_mismatch: the code sweep did not complete - no figure printed
end
.endc
.end
