* supply: rosds's supply current after start-up, and M1's operating point (DR-1)
* ----------------------------------------------------------------------------
* supply.sp    idle supply current at code 15, M1's bias
* ----------------------------------------------------------------------------
.include ../spice/rosds.spice

* --- Supply: 200 ns ramp through 1 ohm and 1 nH ---
VSUP  vsup   0      pwl(0 0 200n {vdd})
RSUP  vsup   vsup1  1
LSUP  vsup1  vdd    1n
XDUT  rfin rfout t0 t1 t2 t3 pd vdd 0 rosds

* --- Trim pins at VDD: code 15, the most current of any code ---
RT0   vsup   t0     1k
RT1   vsup   t1     1k
RT2   vsup   t2     1k
RT3   vsup   t3     1k

* --- Power-down low ---
RPD   0      pd     1k

* --- 50 ohm port, mixer's 150 fF ---
RS    rfin   0      50
CLOAD rfout  0      150f

* --- Idle figures: mean of the last 0.5 us, a transient, not an op (tool traps) ---
.tran 1n 3u 0 2n uic
.meas tran idd_a     avg i(vsup)                      from=2.5u to=3u
.meas tran idd_ma    param='-1000*idd_a'
.meas tran m1_vgs_v  avg par('v(xdut.g1)-v(xdut.s1)') from=2.5u to=3u
.meas tran m1_id_a   avg i(l.xdut.xl1.l1)             from=2.5u to=3u
.meas tran m1_id_ma  param='1000*m1_id_a'
.meas tran vg1_v     avg v(xdut.g1)                   from=2.5u to=3u
.meas tran rfin_v    avg v(rfin)                      from=2.5u to=3u
.meas tran vmid_v    avg v(xdut.mid)                  from=2.5u to=3u
.meas tran vaux_v    avg v(xdut.vaux)                 from=2.5u to=3u
.end
