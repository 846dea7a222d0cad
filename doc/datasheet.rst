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
bias. A source follower drives a mixer's gm input (150 fF). The core's four leaves (lna_main,
lna_aux, bias_mirror, dac4) are drawn from the kit's PCells; the lumped Q = 8 inductors, the
MIMs, the rppd and rhigh resistors, the reference, the follower and the gate feeds' start-up
bypass sit outside the drawn core. M1's and M3's gate feeds are 250 kohm, slow enough that the
tones' rectified gate charge does not move the bias inside a two-tone window; feed_bypass closes
switches across both from power-up until a timer on the reference current runs out. A static
pin, pd, puts the amplifier in power-down, where it draws well under 1 uA at tt, and it wakes
within 2 us (section 6).

The block diagram shows the signal path and the bias chain.

::

  RFIN -- Cb 10 pF -- Lg 7.2 nH --+-- g1: M1 128 um --- mid --- M2 256 um (cascode) --- d -- follower -- RFOUT
                                  |       |                                     |        (450 um, 160 ohm sink)
                                  |      L1 2.63 nH                     Ld 2 nH || tank MIM || Rld 430 ohm to VDD
                                  Cc 4 pF |
                                  |       S ------ M3 650 um (drain on mid) -- L2 1.42 nH -- VSS
                                  g3: M3's gate, fed from vaux through Rb3 250 k, Cbt 2 pF vaux to S
  beta_ref (constant-gm, start-up) -> bias_mirror -> vg1 (Rb1 250 k), vcas, dac4 unit current -> vaux (M3r 46 um x2)
  beta_ref's itim -> feed_bypass: pass gates across Rb1 and Rb3, closed 0.6 to 1.1 us after power-up or pd falling
  pd -> beta_ref (start-up off, loop held off, pdb) -> bias_mirror (every mirror gate to its off rail,
        vg1 and vcas to VSS), sf_buf (sink open), feed_bypass (timer reset, pass gates closed)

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
     - follower output to the mixer's gm input, 150 fF; DC level 0.44 V (ss_cold) to 0.75 V
       (ff_hot)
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
     - no
   * - sf_buf
     - in out pdb vdd vss
     - no
   * - feed_bypass
     - g1 vg1 g3 vaux itim pd vdd vss
     - no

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
means the four drawn leaves' extraction (Magic, capacitance only, fingers folded) inside the
circuit, whose undrawn parts (beta_ref, sf_buf, feed_bypass, the top's passives) are schematic;
"schematic" every leaf's schematic; "model" the Python model (section 7). Run: ``signoff run
signoff/rosds.toml`` of 2026-12-24 (benches model and model_code0 for the model rows; the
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
     - 13.28
     - 14.30
     - 14.30
     - dB
     - >= 12
     - extracted
   * - noise figure, 2.44 GHz (.noise)
     - 2.27
     - 2.72
     - 3.35
     - dB
     - <= 4.5
     - extracted
   * - S11, 2.40 to 2.48 GHz (largest)
     - -18.6
     - -18.6
     - -16.0
     - dB
     - <= -8
     - extracted
   * - stability factor mu, 0.1 to 10 GHz (least)
     - 1.40
     - 1.61
     - 1.82
     -
     - > 1
     - extracted
   * - IIP3, tones 2.42 and 2.46 GHz at -25 dBm, worse side
     - 3.33
     - 14.15 (least of three powers 9.97)
     - 14.15
     - dBm
     - >= -6
     - extracted
   * - IIP3, 8 mismatch samples at tt, tabled code
     - 9.88
     -
     - 14.13
     - dBm
     - >= -6
     - extracted
   * - two-tone floor after 10 ns, tabled code
     - -115.8
     - -110.7
     - -107.4
     - dBc
     - <= -80 (project: <= -100)
     - extracted
   * - IM3 slope, -30 to -20 dBm (worst local)
     - 2.86
     - 4.81
     - 3.24
     - dB/dB
     - 2.7 to 3.3
     - extracted; tt out of reach
   * - MDS benefit, IIP3 over aux gate grounded, tt
     -
     - 7.04
     -
     - dB
     - >= 6
     - schematic
   * - supply current, tt (code 15, the most any code draws)
     -
     - 11.80
     -
     - mA
     - <= 14
     - extracted
   * - gain of a -40 dBm tone from power-up
     - 13.02
     - 14.16
     - 14.21
     - dB
     - >= 12
     - extracted
   * - the same against the settled circuit: gain / supply current
     - -0.35 / -0.44
     - -0.14 / +0.03
     - +0.04 / +0.09
     - dB / %
     - +-0.5 / +-5
     - extracted
   * - reference start-up, 20 us ramp / 200 ns ramp
     - 0 / 0.11
     - 0 / 0.11
     - 0 / 0.22
     - us
     - <= 5 / <= 1
     - extracted
   * - gate feeds' bypass opens, from a 200 ns ramp's start
     - 0.57
     - 0.74
     - 1.09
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
     - 3.37
     - 12.65
     - 12.65
     - dBm
     -
     - model
   * - model IIP3, 40 mismatch samples at ss_cold
     - 2.71
     -
     - 4.51
     - dBm
     - 90% >= -8
     - model
   * - model noise figure (.noise beside it)
     - 2.39 (2.51)
     - 2.64 (2.72)
     - 2.83 (2.88)
     - dB
     -
     - model

Linearity at tt and over temperature
------------------------------------

tt's IIP3 at the tabled code depends on the tone power (im3_sweep in the sign-off run,
extracted). At -25 dBm, the row's power, the auxiliary device's fifth order partly cancels the
third-order residual that MDS leaves, so -25 dBm reads highest; at -20 dBm the fifth order
dominates. A system that sees stronger interferers should use the least figure.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - tone power (dBm)
     - -30
     - -25
     - -20
     - least
   * - IIP3 at tt, code 10 (dBm)
     - 11.92
     - 14.15
     - 9.97
     - 9.97
   * - floor of that run (dBc)
     - -116.5
     - -110.7
     - -102.4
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
     - 6.54
     - 9.58
     - 14.15
     - 10.77
     - 7.73

Every figure stays above -6 dBm, but the MDS peak is narrow in temperature as it is in the code.
A user who needs the peak sets the code from the table's rule at the die temperature (section
5), re-applied when the temperature moves by about 25 C; the pins are static, so this is the
SoC's controller writing a new code, not the IP.

The benefit of the auxiliary path at each corner, code 0 (vaux at VSS) beside the tabled code
(runs/iip3_code0.log from ``make iip3-temp``, and the sign-off run; extracted, -25 dBm):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - corner
     - tt
     - ss_cold
     - ff_hot
   * - IIP3 at code 0 (dBm)
     - 3.84
     - 0.62
     - 5.32
   * - IIP3 at the tabled code (dBm)
     - 14.15
     - 3.33
     - 5.34

The benefit is large at tt, where the tabled code sits at the MDS optimum, and small at the
corners whose codes keep IM3 cubic (im3_slope at ss_cold and ff_hot). At tt the slope is
measured, 4.81 dB/dB, and stands out of reach (review table, DR-11 and R12). The MDS benefit row
is judged by the sign-off on the schematic, as the specification sets it.

5. The trim
===========

The 4-bit code sets M3's bias through dac4 and the replica M3r. The trim bench (``python3 -m
trim.search``) runs the model's block simulations at every code, the bias chain live, and tables
the code whose M3 current is nearest 0.45 mA x (T / 300 K)^4; ``make trim`` writes the table.
The target is calibrated on the recorded two-tone sweeps over every code (runs/trim_slopes.csv):
it picks tt's best code and, at ss_cold and ff_hot, codes whose IM3 stays cubic. The model's own
rule, its best IIP3 at -25 dBm among the codes whose predicted slope over -30 to -20 dBm stays
within 3 +- 0.3, would pick the codes in the last column; it is printed, not tabled, because the
model's predicted slope does not follow the transistors' (design notes). The table's rows follow
(``make trim`` of 2026-12-24, extracted, with the model of section 7).

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 16 14

   * - corner or crossing
     - code
     - M3 current (mA)
     - model IIP3 (dBm)
     - model's own code
   * - tt
     - 10
     - 0.442
     - 12.82
     - 12
   * - ss_cold
     - 9
     - 0.171
     - 3.34
     - 11
   * - ff_hot
     - 10
     - 0.912
     - 4.90
     - 8

trim/codes.csv (generated, with its generator named in its header) holds these and the six
crossings; the slow gate feeds left every code as it was. ``make trim-check`` (runs/trim_check.csv,
extracted, recorded on the circuit before the slow gate feeds: Rb1 10 kohm, Rb3 20 kohm) holds the
tabled code against its neighbours at -30, -25 and -20 dBm: at tt code 10 is the best of 9 to 11;
at ss_cold code 10 reads 0.51 dB above the tabled 9. IIP3 against the code at each corner, from
the same earlier circuit:

.. image:: plots/iip3_vs_code.png

*IIP3 at -25 dBm against the trim code, extracted, the tabled codes marked (python3 -m
plots.datasheet, from runs/trim_slopes.csv, make trim-slopes, recorded before the slow gate
feeds; its tt points near the optimum carry about +-1.5 dB from that circuit's -86 dBc floor).*

6. Power-down
=============

pd high puts rosds in power-down. beta_ref turns its start-up off as a whole, pull-up included,
holds its loop off and makes pdb with an inverter of its own. bias_mirror drives every mirror
gate to its off rail (pb and dac4's unit node to VDD, the input's gates to VSS) and pulls vg1 and
vcas to VSS. feed_bypass discharges its timer MIM, so its pass gates close and g1 and g3 follow
vg1 and vaux down. sf_buf opens its sink with a 120 um NMOS switch gated by pdb, whose 6 ohm
(15 mV at ss_cold) sit inside the follower's room. When pd falls the reference restarts, the timer
runs from zero and the bypass opens again 0.6 to 1.1 us later, as after power-up.

The wake-up time runs from pd's fall until M1's and M3's currents, g1, g3 and cas all stay
within their bounds. Each bound is the change that small_signal's .ac maps to 0.5 dB of gain;
for M3's current and g3 it is also the change that keeps the two-tone IIP3 within 1 dB at the
tabled code. That band comes from tt's tabled code and its neighbours (``make iip3-band``,
runs/iip3_band.csv, extracted): codes 9, 10 and 11 read 10.16, 14.15 and 12.08 dBm at 0.401,
0.442 and 0.482 mA, so M3 may sit 1.6% below and 3.9% above its settled current. The bounds at
tt follow (power_down bench, sign-off run of 2026-12-24, extracted).

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16

   * - quantity
     - settled
     - low bound
     - high bound
   * - M1's current
     - 7.03 mA
     - -2.66 mA
     - +6.52 mA
   * - M3's current
     - 0.442 mA
     - -7.1 uA
     - +17.3 uA
   * - g1
     - 0.760 V
     - -77.6 mV
     - +160 mV (sweep's end)
   * - g3
     - 0.409 V
     - -0.69 mV
     - +1.62 mV
   * - cas
     - 1.060 V
     - -127 mV
     - +200 mV (sweep's end)

M3's current and g3 set the wake-up at every corner. The figures in power-down and after it
follow (sign-off run of 2026-12-24, extracted; tone-free transients at a 2 ns step, which a 1 ns
step moved by under 1 ns on the schematic).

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
     - 0.019
     - 0.006
     - 0.68
     - uA
     - <= 1 (tt), <= 10
   * - wake-up, pd high for 2.2 us from the running state
     - 0.54
     - 0.90
     - 1.30
     - us
     - <= 2
   * - wake-up, 20 us ramp with pd high until VDD reaches 95%
     - 0.77
     - 0.91
     - 0.95
     - us
     - <= 2
   * - gain of a -40 dBm tone 2 us after pd falls, from power-up
     - 14.30
     -
     -
     - dB
     - >= 12

The last row runs the whole cycle, a 200 ns supply ramp, pd high from 2 to 3 us and the tone from
5 us; the settled circuit's .ac reads 14.30 dB as well. Two tones at -25 dBm from 2 us after pd
falls (``make wake-tones``, runs/wake_tones.log, tt, extracted) read 14.12 dBm against the settled
circuit's 14.15 dBm.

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
     - 9.4
     - 23.4
     - 1.2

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

The model is held to the transistors at code 0 first (3.54 against 3.84 dBm, 0.29 dB, goal at
most 1 dB, met) and then at the tabled code (12.65 against 14.15 dBm, 1.49 dB, goal at most
2 dB, met), both from the benches model and model_code0 and two_tone at tt (sign-off run of
2026-12-24, extracted). The table below is the earlier record of ``make im3-orders``, taken
before the power-down devices, when code 10 read 14.33 dBm and the model 12.82. Near the
MDS null the third order is a small difference of large terms, and at -25 dBm the fifth order
cancels part of it, so the agreement rests on each term's size and phase. ``make im3-orders``
splits both into their A^3, A^5 and A^7 terms over -35 to -20 dBm at codes 8 to 12 and 0
(runs/im3_orders.csv); the next table gives the worse side of each at tt.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - code
     - transistors, -25 dBm (dBm)
     - model, -25 dBm (dBm)
     - transistors, A^3 term (dBm)
     - model, cubic limit (dBm)
   * - 0
     - 3.82
     - 3.53
     - 4.04
     - 3.56
   * - 8
     - 7.92
     - 8.48
     - 6.98
     - 8.17
   * - 9
     - 10.19
     - 11.26
     - 8.96
     - 10.44
   * - 10
     - 14.33
     - 12.82
     - 11.32
     - 10.93
   * - 11
     - 12.11
     - 11.11
     - 10.94
     - 9.72
   * - 12
     - 9.93
     - 9.35
     - 9.45
     - 8.41

.. image:: plots/model_vs_code.png

*The model against the transistors at codes 8 to 12 at tt (python3 -m plots.datasheet, from
runs/im3_orders.csv, make im3-orders, extracted).*

The model's noise sources at tt, code 10, and their shares of the added noise are these (model
bench in the sign-off run, ``nf_share_*`` figures): Lg's loss 34%, Ld's loss 18%, M3's channel 13%,
Rld 10%, M2's channel 9%, M1's channel 6%, the follower 4%, L1 3%, L2 2%, the sink 0.6%, Rb1
0.2%, M1's induced gate noise 0.1% and Rb3 0.1% (Rb1 and Rb3 4% and 2% at 10 and 20 kohm).

8. Supply current over the crossings
====================================

The supply current is bounded at tt; the crossings (``make crossings``, runs/crossings.csv,
extracted, recorded before the slow gate feeds and the power-down devices; the sign-off's supply
row read 11.91 mA before and after the feeds, and reads 11.80 mA with sf_buf's sink switch, whose
6 ohm lowers the follower's current) print it at the corners' mixed ends.

.. list-table::
   :header-rows: 1
   :widths: 24 40 12

   * - crossing
     - process, supply, temperature, passives
     - idd (mA)
   * - ff_lowv_hot
     - ff, 1.08 V, 85 C, bcs
     - 15.69
   * - ss_highv_cold
     - ss, 1.32 V, -40 C, wcs
     - 9.03
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, bcs
     - 9.56
   * - ff_hot_wcs
     - ff, 1.32 V, 85 C, wcs
     - 14.08
   * - tt_ind_dc_tenth
     - tt, inductors' DC loss a tenth
     - 13.21
   * - tt_ind_dc_whole
     - tt, inductors' DC loss whole
     - 10.81

9. Figure of merit
==================

Equation 13 of "Linearization of a cascode low-noise amplifier by derivative superposition"
(section 6), FOM = 10 log(f[GHz] G IIP3[mW] / ((F - 1) P_DC[mW])), with G the gain as a voltage
ratio (10^(dB/20)), the reading that reproduces five of the paper's seven printed figures within
0.1 dB (its own row and [12] come out 0.9 dB higher than printed). rosds's gain is the voltage
gain from half the EMF into 150 fF, not S21; its power is 1.2 V x 11.80 mA (sign-off run). The
table sets rosds beside the paper's rows.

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
     - 14.30
     - 2.72
     - 14.2
     - 14.15
     - 14.3
   * - rosds, tt, least of three powers
     - 0.13
     - 2.44
     - 14.30
     - 2.72
     - 14.2
     - 9.97
     - 10.1
   * - rosds, worst IIP3 (ss_cold)
     - 0.13
     - 2.44
     - 14.30
     - 2.72
     - 14.2
     - 3.33
     - 3.5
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
runs/curves_small_signal_CORNER.csv, make curves of 2026-12-24, extracted).*

IM3 against tone power at each corner, with the slope-1 and slope-3 lines:

.. image:: plots/im3_vs_pin.png

*Fundamental and worse-side IM3 at RFOUT; open points stand within 10 dB of their run's floor
(python3 -m plots.datasheet, from runs/curves_im3_CORNER.csv, make curves of 2026-12-24,
extracted).*

11. Layout
==========

The four drawn leaves, each signed off on its own (zero DRC errors in the kit's deck, an LVS
match, one row on its extraction at the three corners), are pictured below (make layout-plots,
from each leaf's GDS).

.. image:: plots/lna_main_layout.png
.. image:: plots/lna_aux_layout.png
.. image:: plots/bias_mirror_layout.png
.. image:: plots/dac4_layout.png

12. Not met
===========

signoff/pending lists what is not met or not built, with its figure and reason: im3_slope at tt
(measured 4.81 dB/dB, out of reach by analysis and three recorded attempts), the plan's 60% swing
budget at -20 dBm, and the plan's kit-rule script (not built: signoff's drc runs those rules).
