sf_buf_gain: follower gain into the mixer's 150 fF, and its DC output level
* ----------------------------------------------------------------------------
* sf_buf_gain.sp    follower gain at 2.44 GHz into 150 fF
* ----------------------------------------------------------------------------

* --- Supply and drive ---
* in at VDD: the drain tank holds d there in DC
Vsup   vsup   0      {vdd}
Vin    in     0      dc {vdd} ac 1
Vpdb   pdb    0      {vdd}

* --- Block and load ---
Xdut   in out pdb vsup 0 sf_buf
Cmix   out    0      150f

* --- DC level, then the gain and the load on the tank at 2.44 GHz ---
.control
op
let out_dc_v = v(out)
let idd_ma = -1000*i(vsup)
echo "out_dc_v = $&out_dc_v"
echo "idd_ma = $&idd_ma"
ac lin 1 2.44g 2.44g
let gain_db = db(v(out)/v(in))
let cin_ff = 1e15*imag(-i(vin)/v(in))/(2*pi*2.44e9)
echo "gain_db = $&gain_db"
echo "cin_ff = $&cin_ff"
.endc
.end
