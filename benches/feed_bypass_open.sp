feed_bypass_open: feed_bypass alone, the switches' opening time after pd falls
* ----------------------------------------------------------------------------
* feed_bypass_open.sp    pd's fall to the switches opening, corner's itim
* ----------------------------------------------------------------------------
* The timer current comes from beta_ref's schematic, held running (its own pd low), so
* itim is the corner's I_REF/16 with MPT's output resistance; only feed_bypass sees pd.
.include ../spice/beta_ref.spice

* --- Supply ---
Vsup  vdd    0      dc {vdd}

* --- Timer current: beta_ref running, iref into 10 kohm ---
XREF  iref   itims  0      pdb    vdd    0      beta_ref
RIREF iref   0      10k
Vit   itims  itim   0
.nodeset v(xref.ng)=0.4 v(xref.a)=0.55 v(xref.pg)={vdd-0.5} v(xref.x)=0

* --- Bias: vg1 and vaux through 10 kohm, g1 and g3 through the feeds' 250 kohm ---
VB1   b1     0      dc 0.76
RVG1  b1     vg1    10k
RG1   b1     g1     250k
VB3   b3     0      dc 0.41
RVA   b3     vaux   10k
RG3   b3     g3     250k

* --- pd: high from 0, falls in 1 ns at 200 ns ---
Vpd   pd     0      pwl(0 {vdd} 200n {vdd} 201n 0)

* --- Block ---
XDUT  g1     vg1    g3     vaux   itim   pd     vdd    0      feed_bypass

.control
save v(vdd) v(pd) v(itim) v(xdut.byp) v(xdut.bypb) i(vit)
tran 1n 3u 0 1n

* --- Timer current, switches closed (pd high) ---
meas tran itim_a avg i(vit) from=150n to=200n
let itim_ua = itim_a/1e-6

* --- Opening: pd through VDD/2 to byp through VDD/2; itim there is the threshold ---
let vhalf = 0.5*v(vdd)[0]
meas tran tpd when v(pd)=$&vhalf fall=1
meas tran topen when v(xdut.byp)=$&vhalf fall=1
meas tran tbypb when v(xdut.bypb)=$&vhalf rise=1
meas tran itim_open find v(itim) at=$&topen
let open_us = (topen - tpd)/1e-6
let bypb_us = (tbypb - tpd)/1e-6

if itim_ua < 0.1
  echo "feed_bypass_open: beta_ref is not in its conducting state (itim below 0.1 uA): no figure"
  let fail = feed_bypass_open_reference_off[0]
else
  print itim_ua open_us bypb_us itim_open
end
.endc
.end
