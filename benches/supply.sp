* supply: rosds's supply current after start-up, and M1's operating point (DR-1)
* VDD ramps from 0 V in 200 ns through 1 ohm and 1 nH; RFIN sees its 50 ohm port; RFOUT the
* mixer's 150 fF. The trim pins are all at VDD through 1 kohm: code 15, the most current that
* any code draws, so the row bounds the supply current whatever the corner's trim code.
* The idle current is the mean over the last 0.5 us of a 3 us transient (tool traps: not an op).
.include ../spice/rosds.spice
VSUP vsup 0 pwl(0 0 200n {vdd})
RSUP vsup vsup1 1
LSUP vsup1 vdd 1n
XDUT rfin rfout t0 t1 t2 t3 vdd 0 rosds
RT0 vsup t0 1k
RT1 vsup t1 1k
RT2 vsup t2 1k
RT3 vsup t3 1k
RS rfin 0 50
CLOAD rfout 0 150f
.tran 1n 3u 0 2n uic
.meas tran idd_a avg i(vsup) from=2.5u to=3u
.meas tran idd_ma param='-1000*idd_a'
.meas tran m1_vgs_v avg par('v(xdut.g1)-v(xdut.s1)') from=2.5u to=3u
.meas tran m1_id_a avg i(l.xdut.xl1.l1) from=2.5u to=3u
.meas tran m1_id_ma param='1000*m1_id_a'
.meas tran vg1_v avg v(xdut.g1) from=2.5u to=3u
.meas tran rfin_v avg v(rfin) from=2.5u to=3u
.meas tran vmid_v avg v(xdut.mid) from=2.5u to=3u
.meas tran vaux_v avg v(xdut.vaux) from=2.5u to=3u
.end
