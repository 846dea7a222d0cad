==============================================================
rosds: 2.4 GHz MDS-linearized cascode LNA, IHP SG13G2 hard IP
==============================================================

1. The design
=============

rosds is a single-ended 2.4 GHz cascode low-noise amplifier for the receive path of a low-power
radio SoC, on IHP SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Its input IP3
is raised by modified derivative superposition (MDS): an auxiliary device M3, biased near
threshold from a 4-bit current DAC and driven from the main device's gate through Cc, has its
own share L2 of the source degeneration, which rotates M3's third-order current onto the main
device's g3 and onto the g2 that M1's degeneration feeds back. One trim code per corner sets M3's
bias. A source follower drives a mixer's gm input (150 fF). All seven leaves (lna_main,
lna_aux, bias_mirror, dac4, beta_ref, sf_buf, feed_bypass) are drawn from the kit's PCells and
extracted; the lumped Q = 8 inductors, the MIMs and the rppd and rhigh resistors of the top cell
are not drawn, and the top's wiring between the leaves is an estimate (eight wire loads). M1's and M3's gate feeds are 250 kohm, slow enough that the
tones' rectified gate charge does not move the bias inside a two-tone window; feed_bypass closes
switches across both from power-up until a timer on the reference current runs out. A static
pin, pd, puts the amplifier in power-down, where it draws well under 1 uA at tt, and it wakes
within 2 us (section 6).

The block diagram shows the signal path and the bias chain.

::

  RFIN -- Cb 10 pF -- Lg 7.2 nH --+-- g1: M1 128 um --- mid --- M2 256 um (cascode) --- d -- follower -- RFOUT
                                  |       |                                     |        (450/0.15 um, 127 ohm sink)
                                  |      L1 2.63 nH                     Ld 2 nH || tank MIM || Rld 430 ohm to VDD
                                  Cc 4 pF |
                                  |       S ------ M3 650 um (drain on mid) -- L2 1.42 nH -- VSS
                                  g3: M3's gate, fed from vaux through Rb3 250 k, Cbt 2 pF vaux to S
  beta_ref (constant-gm, start-up) -> bias_mirror -> vg1 (Rb1 250 k), vcas, dac4 unit current -> vaux (M3r 46 um x2)
  beta_ref's itim -> feed_bypass: pass gates across Rb1 and Rb3, closed until 0.36 to 0.96 us after pd falls
  pd -> beta_ref (start-up off, loop held off, pdb) -> bias_mirror (every mirror gate to its off rail,
        vg1 and vcas to VSS), sf_buf (sink open, RFOUT pulled to VDD), feed_bypass (timer reset, pass gates closed)

2. Pins
=======

The top cell ``rosds`` has nine pins.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - pin
     - type
     - function
   * - rfin
     - RF in
     - 50 ohm input; DC-blocked inside (Cb)
   * - rfout
     - RF out
     - follower output to the mixer's gm input, 150 fF; DC level 0.44 V (ss_cold), 0.60 V (tt)
       and 0.75 V (ff_hot) at the tabled codes (model bench's operating point, sign-off run of
       2026-12-25, extracted); VDD in power-down (section 6)
   * - t0 to t3
     - static digital
     - trim code, LSB t0, each tied to VDD or VSS through 1 kohm or more; no clock
   * - pd
     - static digital
     - power-down, active high, CMOS levels; high: every current path cut (section 6)
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - substrate and ground

The leaf cells' ports, in their order, are these.

.. list-table::
   :header-rows: 1
   :widths: 14 40 30

   * - cell
     - ports
     - drawn
   * - lna_main
     - g s d cas vss mid
     - yes, 1470 um2
   * - lna_aux
     - g s d vb vss sr
     - yes, 3032 um2
   * - bias_mirror
     - iref vg1 vcas idac pd pdb vdd vss
     - yes, 15819 um2
   * - dac4
     - t0 t1 t2 t3 iunit iout vdd vss
     - yes, 3941 um2 (common-centroid)
   * - beta_ref
     - iref itim pd pdb vdd vss
     - yes, 11985 um2 (MA and MB 1:4 common-centroid)
   * - sf_buf
     - in out pdb vdd vss
     - yes, 2871 um2
   * - feed_bypass
     - g1 vg1 g3 vaux itim pd vdd vss
     - yes, 1395 um2

3. Operating conditions
=======================

The figures below hold over these conditions; the three sign-off corners sit at their ends.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - source resistance
     -
     - 50
     -
     - ohm
   * - load at RFOUT
     -
     - 150
     -
     - fF
   * - process (sg13_lv MOS; resistors, MIMs)
     - ss, wcs
     - tt
     - ff, bcs
     -

4. Electrical characteristics
=============================

The table gives each figure's least, typical (tt, 1.2 V, 27 C) and greatest value over the three
corners (tt; ss_cold: ss, 1.08 V, -40 C, wcs passives; ff_hot: ff, 1.32 V, 85 C, bcs passives)
and, for the small-signal rows, over -40, 27 and 85 C at each corner, after trim. "Extracted"
means the seven leaves' extraction (Magic, capacitance only, fingers folded) inside the top
cell, whose passives and wiring between the leaves are not drawn; "schematic" every leaf's
schematic; "model" the Python model (section 7). Run: ``signoff run signoff/rosds.toml`` of
2026-12-25 (benches model and model_code0 for the model rows; the
bypass row from its startup bench).

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 10 18

   * - parameter (conditions)
     - min
     - typ
     - max
     - unit
     - limit
     - source
   * - voltage gain, half the source EMF to RFOUT, 2.44 GHz
     - 13.19
     - 14.27
     - 14.27
     - dB
     - >= 12
     - extracted
   * - noise figure, 2.44 GHz (.noise)
     - 2.26
     - 2.69
     - 3.32
     - dB
     - <= 4.5
     - extracted
   * - S11, 2.40 to 2.48 GHz (largest)
     - -18.0
     - -18.0
     - -15.4
     - dB
     - <= -8
     - extracted
   * - stability factor mu, 0.1 to 10 GHz (least)
     - 1.32
     - 1.49
     - 1.67
     -
     - > 1
     - extracted
   * - IIP3, tones 2.42 and 2.46 GHz at -25 dBm, worse side
     - 3.07
     - 11.49 (least of three powers 7.71)
     - 11.49
     - dBm
     - >= -6
     - extracted
   * - IIP3, 8 mismatch samples at tt, tabled code
     - 8.71
     -
     - 12.70
     - dBm
     - >= -6
     - extracted
   * - two-tone floor after 10 ns, tabled code
     - -118.8
     - -111.8
     - -107.8
     - dBc
     - <= -80 (project: <= -100)
     - extracted
   * - IM3 slope, -30 to -20 dBm (worst local)
     - 2.88
     - 4.80
     - 3.26
     - dB/dB
     - 2.7 to 3.3
     - extracted; tt out of reach
   * - MDS benefit, IIP3 over aux gate grounded, tt
     -
     - 7.47
     -
     - dB
     - >= 6
     - schematic
   * - supply current, code 15 (the most any code draws); maximum set by ff_hot
     - 8.12
     - 12.66
     - 18.65
     - mA
     - <= 14 (tt)
     - extracted
   * - gain of a -40 dBm tone from power-up
     - 13.03
     - 14.14
     - 14.14
     - dB
     - >= 12
     - extracted
   * - the same against the settled circuit: gain / supply current
     - -0.35 / -1.68
     - -0.13 / -0.11
     - +0.05 / +0.02
     - dB / %
     - +-0.5 / +-5
     - extracted
   * - reference start-up, 20 us ramp / 200 ns ramp
     - 0 / 0.28
     - 0 / 0.30
     - 0 / 0.48
     - us
     - <= 5 / <= 1
     - extracted
   * - gate feeds' bypass opens, from a 200 ns ramp's start
     - 0.72
     - 0.80
     - 1.05
     - us
     -
     - extracted (startup bench)
   * - DAC DNL, 20 mismatch samples, tt
     -
     - 0.043
     -
     - LSB
     - <= 0.5
     - extracted
   * - model IIP3 at the tabled code, -25 dBm a tone
     - 3.04
     - 11.30
     - 11.30
     - dBm
     -
     - model
   * - model IIP3, 40 mismatch samples at ss_cold
     - 2.51
     -
     - 4.18
     - dBm
     - 90% >= -8
     - model
   * - model noise figure (.noise beside it)
     - 2.37 (2.47)
     - 2.63 (2.69)
     - 2.84 (2.87)
     - dB
     -
     - model

Linearity at tt and over temperature
------------------------------------

tt's IIP3 at the tabled code depends on the tone power (im3_sweep in the sign-off run,
extracted). At -30 and -25 dBm the third-order residual that MDS leaves sets IM3, and the two
read within 0.1 dB. At -20 dBm the auxiliary device's fifth order and the follower's own higher
orders add, and IIP3 falls by 3.8 dB. A system that sees stronger interferers should use the
least figure.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - tone power (dBm)
     - -30
     - -25
     - -20
     - least
   * - IIP3 at tt, code 10 (dBm)
     - 11.59
     - 11.49
     - 7.71
     - 7.71
   * - floor of that run (dBc)
     - -119.2
     - -111.8
     - -103.8
     -

A part trimmed once keeps its code as the temperature moves. At tt with code 10 kept (``make
iip3-temp``, runs/iip3_temp.log, extracted, -25 dBm):

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10

   * - temperature (C)
     - -40
     - 0
     - 27
     - 55
     - 85
   * - IIP3 at code 10 (dBm)
     - 7.40
     - 12.26
     - 11.49
     - 8.36
     - 6.34

Every figure stays above -6 dBm, but the MDS peak is as narrow in temperature as it is in the
code.

The auxiliary path's benefit at each corner and crossing, the tabled code against code 0, is in
section 5. The MDS benefit row is judged by the sign-off on the schematic at tt, as the
specification sets it: 7.47 dB at code 10 (11.70 against 4.23 dBm with vaux at VSS), with the
gain 0.35 dB apart (sign-off run of 2026-12-25).

5. The trim
===========

The 4-bit code t3..t0 sets M3's bias through dac4 and the replica M3r. One code a corner is
tabled in trim/codes.csv (generated by ``make trim``, its generator named in its header); a part
takes its code from its process corner, supply and temperature, and the pins are static.

**The rule.** The trim bench (``python3 -m trim.search``) sweeps M1's and M3's gate voltages at
DC at every code, the bias chain live, and reads each device's g1, g2 and g3 in its own vgs. MDS
asks M3's g3 to cancel the main stage's third order, which with the source inductors is M1's g3
less the g2 term that its degeneration rebuilds::

   |e1| = | g3,M1 - 2 g2,M1^2 / (3 g1,M1) |

The tabled code is the first whose M3 g3 reaches 3.45 ``|e1|``, and not before the first code past
M3's g3 peak where that peak lies inside the DAC's span (at ff_hot it peaks at code 8; on its
rising flank M3's g3 follows its own swing and the IM3 slope leaves 3). The rule is the same at
every corner and crossing. Its one constant, 3.45, was set on the schematic at tt, where the row
mds_benefit takes its code by the same rule; no other corner set it (design notes, "The trim
rule from DC sweeps"). The bench prints the ratio at the tabled code (cancel_ratio), the model's
IIP3 there and the model's own choice beside it (model_code: its best predicted IIP3 among the
codes whose predicted slope is 3 +- 0.3; printed, not tabled).

**Each corner's code, and MDS against M3 off.** IIP3 at -25 dBm from the recorded sweep of every
code (runs/trim_slopes.csv, ``make trim-slopes`` of 2026-12-25, extracted); code 0 puts vaux at
VSS, M3 off. The table's codes and M3's currents are from ``make trim`` of 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 18 7 11 13 13 11 13 14

   * - corner or crossing
     - code
     - M3 (mA)
     - IIP3 at the code (dBm)
     - IIP3 at code 0 (dBm)
     - MDS gain (dB)
     - IM3 slope at the code
     - best code of the sweep (dBm)
   * - tt
     - 10
     - 0.441
     - 11.49
     - 3.15
     - +8.34
     - 4.80
     - 9 (12.75)
   * - ss_cold
     - 8
     - 0.153
     - 3.07
     - 0.29
     - +2.78
     - 2.88
     - 15 (6.04, slope 4.09)
   * - ff_hot
     - 9
     - 0.829
     - 5.06
     - 4.58
     - +0.48
     - 3.26
     - 5 (10.18, slope 2.25)
   * - ff_hot_wcs
     - 12
     - 0.824
     - 6.30
     - 5.04
     - +1.26
     - 3.61
     - 8 (10.83)
   * - ff_lowv_hot
     - 7
     - 0.502
     - 5.26
     - 1.11
     - +4.15
     - 3.46
     - 6 (5.59)
   * - ss_cold_bcs
     - 6
     - 0.151
     - 2.58
     - -0.58
     - +3.17
     - 3.16
     - 11 (4.58)
   * - ss_highv_cold
     - 7
     - 0.154
     - 2.78
     - 2.29
     - +0.49
     - 2.39
     - 15 (9.42)
   * - tt_ind_dc_tenth
     - 9
     - 0.395
     - 10.04
     - 3.09
     - +6.95
     - 5.40
     - 10 (11.45)
   * - tt_ind_dc_whole
     - 10
     - 0.447
     - 9.76
     - 3.12
     - +6.64
     - 4.34
     - 9 (12.80)

MDS gains over M3 off at every corner and crossing. At ss_cold and ff_hot the codes keep IM3
cubic, as the row im3_slope asks there; at tt the slope at the MDS optimum stands out of reach
(DR-11). The project's row trim_near_best asks, from the same record, that the tabled code lie
within one code of the sweep's best at tt, and elsewhere meet the slope window and lie within
one code of the best code that does: it is met at tt, ss_cold and ff_hot and missed at the six
crossings, where the cubic codes near the optimum are 0 to 2 (M3 all but off) or 13 to 15
(signoff/pending, design notes). The row mds_corners prints the same gain from the sign-off run
against a goal of 3 dB: +8.34, +2.78 and +0.48 dB at tt, ss_cold and ff_hot
(missed at ss_cold and ff_hot, on the pending list).

``make trim-check`` (runs/trim_check.csv, extracted) holds the tabled code against its
neighbours at -30, -25 and -20 dBm: at tt code 10 reads 11.49 dBm against 12.75 at code 9 and
9.13 at code 11; at ss_cold code 8 reads 3.07 dBm with a worst local slope of 2.88 dB/dB, against
2.62 dBm and 2.86 at code 7 and 3.55 dBm and 3.17 at code 9. IIP3 against the code at each
corner:

.. image:: plots/iip3_vs_code.png

*IIP3 at -25 dBm against the trim code, extracted, the tabled codes marked (python3 -m
plots.datasheet, from runs/trim_slopes.csv, make trim-slopes of 2026-12-25, seven leaves
extracted).*

6. Power-down
=============

pd high puts rosds in power-down. beta_ref turns its start-up off as a whole, pull-up included,
holds its loop off and makes pdb with an inverter of its own. bias_mirror drives every mirror
gate to its off rail (pb and dac4's unit node to VDD, the input's gates to VSS) and pulls vg1 and
vcas to VSS. feed_bypass discharges its timer MIM, so its pass gates close and g1 and g3 follow
vg1 and vaux down. sf_buf opens its sink with a 120 um NMOS switch gated by pdb, whose drop
sits inside the follower's room (im3_sweep reads RFOUT's swing with the switch in), and a
1/0.13 um PMOS on pdb pulls RFOUT to VDD. A pull-down would draw
current through the follower, whose gate sits at VDD through Ld. RFOUT therefore stands at VDD in
power-down (table below), so the mixer must tolerate VDD at its gate or be off while pd is high.
When pd falls the reference restarts, the timer runs from zero and the bypass opens again 0.363
to 0.958 us later over the corners (row bypass_open of feed_bypass's own sign-off, ``signoff run
signoff/feed_bypass.toml``).

The wake-up time runs from pd's fall until M1's and M3's currents, g1, g3 and cas all stay
within their bounds. Each bound is the change that small_signal's .ac maps to 0.5 dB of gain;
for M3's current and g3 it is also the change that keeps the two-tone IIP3 within 1 dB at the
tabled code. That band comes from tt's tabled code and its neighbours (``make iip3-band``,
runs/iip3_band.csv, extracted): codes 9, 10 and 11 read 12.75, 11.49 and 9.13 dBm at 0.400,
0.441 and 0.482 mA, so M3 may sit 9.3% below and 3.3% above its settled current. The bounds at
tt follow (power_down bench, sign-off run of 2026-12-25, extracted).

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16

   * - quantity
     - settled
     - low bound
     - high bound
   * - M1's current
     - 7.03 mA
     - -2.67 mA
     - +6.52 mA
   * - M3's current
     - 0.441 mA
     - -41.0 uA
     - +14.6 uA
   * - g1
     - 0.760 V
     - -78.0 mV
     - +160 mV (sweep's end)
   * - g3
     - 0.409 V
     - -4.09 mV
     - +1.36 mV
   * - cas
     - 1.060 V
     - -126 mV
     - +200 mV (sweep's end)

M3's current and g3 set the wake-up at every corner. The figures in power-down and after it
follow (sign-off run of 2026-12-25, extracted; tone-free transients at a 2 ns step).

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 12

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - unit
     - limit
   * - supply current 2 us after pd rises from the running state
     - 0.013
     - 0.0015
     - 0.71
     - uA
     - <= 1 (tt), <= 10
   * - supply current at the end of a 100 us power-down
     - 0.016
     - 0.0002
     - 0.89
     - uA
     -
   * - RFOUT 2 us after pd rises, 150 fF, no tone
     - 1.20
     - 1.08
     - 1.32
     - V
     -
   * - wake-up, pd high for 2.2 us from the running state
     - 0.38
     - 0.43
     - 0.35
     - us
     - <= 2
   * - wake-up, pd high for 100 us from the running state
     - 0.38
     - 0.43
     - 0.35
     - us
     - <= 2
   * - wake-up, 20 us ramp with pd high until VDD reaches 95%
     - 0.43
     - 0.48
     - 0.41
     - us
     - <= 2
   * - gain of a -40 dBm tone 2 us after pd falls, from power-up
     - 14.27
     -
     -
     - dB
     - >= 12

The last row runs the whole cycle: a 200 ns supply ramp with pd high until 300 ns, as the
power-up sequence below asks, pd high again from 2 to 3 us, and the tone from 5 us; the settled
circuit's .ac reads 14.27 dB as well. Two tones at -25 dBm from 2 us after pd falls (``make
wake-tones``, runs/wake_tones.log of 2026-12-25, tt, extracted) read 11.73 dBm against the
settled circuit's 11.49 dBm, with a floor of -96.2 dBc against the settled run's -111.8 dBc.

Power-up sequence
-----------------

pd must be held high until VDD is within its range, and again after any dip below 1.08 V, as an
SoC's power-on reset gives. The timer then starts with a full supply, and the bias reaches its
bounds within the wake-up times above. Without the sequence the bypass opens partway up the
ramp, while vg1 still follows VDD, and the gate feeds then settle through Rb1 and Rb3 on their
own. With pd low throughout a 20 us ramp (``make power-up``, runs/ramp_pd_low.log, extracted)
the bias reaches its bounds this long after VDD reaches 95%.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - corner
     - tt
     - ss_cold
     - ff_hot
   * - time to the bounds, pd low through the ramp (us)
     - 9.7
     - 23.5
     - 1.4

7. The model
============

The model (``model/``) reads each device's current as a polynomial in its own controlling
voltages from in-circuit DC sweeps (M1 in vgs, vds and vbs; M2 in vgs and vds; M3 in vgs, vds
and vbs over its whole two-tone swing; the follower in vgs and vbs), every terminal charge of M1
and M3, the follower's gate charge and M2's drain charge from .ac on a grid of bias points, and
every network function from .ac at the tone, difference and sum frequencies, all from the same
netlist and mismatch draw. IIP3 comes from the Volterra series of "Linearization of a cascode
low-noise amplifier by derivative superposition", section 5 (equations 11 and 12 worked on the
circuit's own network), summed at -25 dBm a tone as the two-tone bench drives the transistors;
NF from each noise source's density through its network function.

The model is held to the transistors at code 0 first (2.94 against 3.15 dBm, 0.21 dB, goal at most
1 dB, met) and then at the tabled code (11.30 against 11.49 dBm, 0.19 dB, goal at most 2 dB, met),
from the benches model_code0 and mds_corners at code 0 and model and two_tone at the tabled code,
all at tt (sign-off run of 2026-12-25, extracted). Near the MDS null the third order is a small
difference of large terms, and at -25 dBm the fifth order cancels part of it, so the agreement
rests on each term's size and phase. ``make im3-orders`` splits both into their A^3, A^5 and A^7
terms over -35 to -20 dBm at tt's tabled code, two codes either side, and code 0
(runs/im3_orders.csv, seven leaves extracted, 2026-12-25); the next table gives the worse side of
each at tt.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - code
     - transistors, -25 dBm (dBm)
     - model, -25 dBm (dBm)
     - transistors, A^3 term (dBm)
     - model, cubic limit (dBm)
   * - 0
     - 3.15
     - 2.94
     - 3.31
     - 2.98
   * - 8
     - 9.76
     - 10.41
     - 9.09
     - 10.50
   * - 9
     - 12.75
     - 13.95
     - 13.59
     - 12.71
   * - 10
     - 11.49
     - 11.30
     - 11.38
     - 10.21
   * - 11
     - 9.13
     - 9.02
     - 9.05
     - 8.35
   * - 12
     - 7.73
     - 7.63
     - 7.59
     - 7.12

.. image:: plots/model_vs_code.png

*The model against the transistors at codes 8 to 12 at tt (python3 -m plots.datasheet, from
runs/im3_orders.csv, make im3-orders, extracted).*

The model's noise sources at tt, code 10, and their shares of the added noise are these (model
bench in the sign-off run, ``nf_share_*`` figures): Lg's loss 34%, Ld's loss 19%, M3's channel 13%,
Rld 10%, M2's channel 9%, M1's channel 6%, the follower 3%, L1 3%, L2 2%, the sink 0.5%, Rb1
0.2%, M1's induced gate noise 0.1% and Rb3 0.1%.

8. Supply current over the crossings
====================================

The supply current is given at code 15, the most any code draws (supply bench, trim pins at VDD),
and the specification bounds it at tt alone (12.66 mA against 14 mA). The sign-off run of
2026-12-25 prints it at the three corners, and the crossings (``make crossings`` of 2026-12-25,
runs/crossings.csv, seven leaves extracted) print it at the corners' mixed ends. The maximum in
section 4, 18.65 mA, is the largest of these figures and is set by ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 24 40 12

   * - corner or crossing
     - process, supply, temperature, passives
     - idd (mA)
   * - tt
     - tt, 1.2 V, 27 C, typical
     - 12.66
   * - ss_cold
     - ss, 1.08 V, -40 C, wcs
     - 8.12
   * - ff_hot
     - ff, 1.32 V, 85 C, bcs
     - 18.65
   * - ff_lowv_hot
     - ff, 1.08 V, 85 C, bcs
     - 16.07
   * - ss_highv_cold
     - ss, 1.32 V, -40 C, wcs
     - 9.82
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, bcs
     - 10.15
   * - ff_hot_wcs
     - ff, 1.32 V, 85 C, wcs
     - 14.93
   * - tt_ind_dc_tenth
     - tt, inductors' DC loss a tenth
     - 13.97
   * - tt_ind_dc_whole
     - tt, inductors' DC loss whole
     - 11.55

9. Figure of merit
==================

Equation 13 of "Linearization of a cascode low-noise amplifier by derivative superposition"
(section 6), FOM = 10 log(f[GHz] G IIP3[mW] / ((F - 1) P_DC[mW])), with G the gain as a voltage
ratio (10^(dB/20)), the reading that reproduces five of the paper's seven printed figures within
0.1 dB (its own row and [12] come out 0.9 dB higher than printed). rosds's gain is the voltage
gain from half the EMF into 150 fF, not S21; its power is 1.2 V x 12.66 mA at code 15 (sign-off
run of 2026-12-25, extracted). The table sets rosds beside the paper's rows.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 8 8 10 8

   * - work
     - um
     - GHz
     - gain dB
     - NF dB
     - P_DC mW
     - IIP3 dBm
     - FOM
   * - rosds, tt (extracted)
     - 0.13
     - 2.44
     - 14.27
     - 2.69
     - 15.2
     - 11.49
     - 11.4
   * - rosds, tt, least of three powers
     - 0.13
     - 2.44
     - 14.27
     - 2.69
     - 15.2
     - 7.71
     - 7.6
   * - rosds, worst IIP3 (ss_cold)
     - 0.13
     - 2.44
     - 14.27
     - 2.69
     - 15.2
     - 3.07
     - 2.9
   * - the paper's design
     - 0.18
     - 2.5
     - 18
     - 2.43
     - 15
     - 7.5
     - 9.0
   * - the paper's [12]
     - 0.18
     - 3
     - 10
     - 1.9
     - 12
     - 8.9
     - 9.6
   * - the paper's [16]
     - 0.09
     - 2.4
     - 22.1
     - 2.5
     - 12.9
     - -10.8
     - -6.0

The last two rosds rows keep tt's gain, noise figure and power.

10. Curves
==========

S11, gain and NF against frequency at the three corners:

.. image:: plots/small_signal.png

*Each corner at its own supply, temperature and tabled code (python3 -m plots.datasheet, from
runs/curves_small_signal_CORNER.csv, make curves of 2026-12-25, extracted).*

IM3 against tone power at each corner, with the slope-1 and slope-3 lines:

.. image:: plots/im3_vs_pin.png

*Fundamental and worse-side IM3 at RFOUT; open points stand within 10 dB of their run's floor
(python3 -m plots.datasheet, from runs/curves_im3_CORNER.csv, make curves of 2026-12-25,
extracted).*

11. Layout
==========

The seven drawn leaves, each signed off on its own (zero DRC errors in the kit's deck, an LVS
match, one row on its extraction at the three corners), are pictured below (make layout-plots,
from each leaf's GDS). Their areas, from each GDS's bounding box: lna_main 1470 um2, lna_aux
3032 um2, bias_mirror 15819 um2, dac4 3941 um2, beta_ref 11985 um2, sf_buf 2871 um2 (redrawn),
feed_bypass 1395 um2; 40513 um2 of leaves in all, the inductors and MIMs of the top cell not
counted. The leaves' own sign-offs were not re-run with the sign-off run of 2026-12-25.

.. image:: plots/lna_main_layout.png
.. image:: plots/lna_aux_layout.png
.. image:: plots/bias_mirror_layout.png
.. image:: plots/dac4_layout.png
.. image:: plots/beta_ref_layout.png
.. image:: plots/sf_buf_layout.png
.. image:: plots/feed_bypass_layout.png

12. Not met
===========

signoff/pending lists what is not met or not built, with its figure and reason: im3_slope at tt
(measured 4.80 dB/dB, out of reach by analysis and three recorded attempts), the plan's 60% swing
budget at -20 dBm (d 61.4 to 79.8% and RFOUT 41.8 to 66.9% of their room over the corners,
im3_sweep), the 3 dB of IIP3 over code 0 at every corner (mds_corners, 0.48 dB at ff_hot), the
follower's own IM3 aim, the supply current at code 15 at ff_hot (18.65 mA against the row
idd_corners' 18 mA), trim_near_best at the six crossings, a finer DAC step, and the plan's
kit-rule script (not built: signoff's drc runs those rules).
