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
MIMs, the rppd resistors, the reference and the follower sit outside the drawn core.

The block diagram shows the signal path and the bias chain.

::

  RFIN -- Cb 10 pF -- Lg 7.2 nH --+-- g1: M1 128 um --- mid --- M2 256 um (cascode) --- d -- follower -- RFOUT
                                  |       |                                     |        (450 um, 160 ohm sink)
                                  |      L1 2.63 nH                     Ld 2 nH || tank MIM || Rld 430 ohm to VDD
                                  Cc 4 pF |
                                  |       S ------ M3 650 um (drain on mid) -- L2 1.42 nH -- VSS
                                  g3: M3's gate, fed from vaux through Rb3 20 k, Cbt 2 pF vaux to S
  beta_ref (constant-gm, start-up) -> bias_mirror -> vg1 (Rb1 10 k), vcas, dac4 unit current -> vaux (M3r 46 um x2)

2. Pins
=======

The top cell ``rosds`` has eight pins.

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
     - iref vg1 vcas idac vdd vss
     - yes, 15614 um2
   * - dac4
     - t0 t1 t2 t3 iunit iout vdd vss
     - yes, 3941 um2 (common-centroid)
   * - beta_ref
     - iref vdd vss
     - no
   * - sf_buf
     - in out vdd vss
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
circuit, whose undrawn parts are schematic; "model" the Python model (section 6). Run: ``signoff
run signoff/rosds.toml`` of 2026-12-24 in a fresh clone (benches model and model_code0 for the
model rows).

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
     - 13.32
     - 14.34
     - 14.34
     - dB
     - >= 12
     - extracted
   * - noise figure, 2.44 GHz (.noise)
     - 2.32
     - 2.75
     - 3.36
     - dB
     - <= 4.5
     - extracted
   * - S11, 2.40 to 2.48 GHz (largest)
     - -21.6
     - -21.2
     - -18.6
     - dB
     - <= -8
     - extracted
   * - stability factor mu, 0.1 to 10 GHz (least)
     - 1.39
     - 1.60
     - 1.82
     -
     - > 1
     - extracted
   * - IIP3, tones 2.42 and 2.46 GHz at -25 dBm, worse side
     - 3.39
     - 13.30
     - 13.30
     - dBm
     - >= -6
     - extracted
   * - IIP3 at code 0 (auxiliary path off), tt
     -
     - 3.79
     -
     - dBm
     -
     - extracted
   * - IIP3, 8 mismatch samples at tt, tabled code
     - 9.82
     -
     - 13.47
     - dBm
     - >= -6
     - extracted
   * - two-tone numerical floor
     - -86.7
     - -86.0
     - -85.6
     - dBc
     - <= -80
     - extracted
   * - IM3 slope, -30 to -20 dBm (worst local)
     - 2.84
     - no slope
     - 3.25
     - dB/dB
     - 2.7 to 3.3
     - extracted; tt unmet
   * - MDS benefit, IIP3 over aux gate grounded, tt
     -
     - 7.42
     -
     - dB
     - >= 6
     - schematic, bench's own
   * - supply current, tt (code 15, the most any code draws)
     -
     - 11.91
     -
     - mA
     - <= 14
     - extracted
   * - gain of a -40 dBm tone from power-up
     - 13.12
     - 14.26
     - 14.30
     - dB
     - >= 12
     - extracted
   * - reference start-up, 20 us ramp / 200 ns ramp
     - 0 / 0.11
     - 0 / 0.11
     - 0 / 0.22
     - us
     - <= 5 / <= 1
     - extracted
   * - DAC DNL, 20 mismatch samples, tt
     -
     - 0.043
     -
     - LSB
     - <= 0.5
     - extracted
   * - model IIP3 at the tabled code
     - 3.04
     - 11.49
     - 11.49
     - dBm
     -
     - model
   * - model IIP3, 40 mismatch samples at ss_cold
     - 2.45
     -
     - 3.98
     - dBm
     - 90% >= -8
     - model
   * - model noise figure (.noise beside it)
     - 2.38 (2.52)
     - 2.68 (2.75)
     - 2.91 (2.94)
     - dB
     -
     - model

The typical IIP3 of 13.30 dBm is read where the products stand 8 to 10 dB above the run's floor
(runs/curves_im3_tt.csv): it carries about +-1.5 dB; the same circuit reads 10.5 dBm at -40 dBm
and 10.4 dBm at -20 dBm. At tt the IM3 slope has no value at the tabled code (the -30 dBm product
is within 10 dB of the floor), and no code is both cubic and near the MDS optimum (review table,
DR-11); the row stands pending with its three recorded attempts. The MDS benefit row is on the
schematic, which the sign-off tool refuses for this bench; the bench's own figure stands.

5. The trim
===========

The 4-bit code sets M3's bias through dac4 and the replica M3r. The trim bench (``python3 -m
trim.search``) runs the model's block simulations at every code, the bias chain live, and tables
the code whose M3 current is nearest 0.45 mA x (T / 300 K)^4; ``make trim`` writes the table.
The table's rows follow.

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
     - 11.49
     - 8
   * - ss_cold
     - 9
     - 0.171
     - 3.04
     - 15
   * - ff_hot
     - 10
     - 0.911
     - 6.73
     - 6

trim/codes.csv (generated, with its generator named in its header) holds these and the six
crossings. ``make trim-check`` (runs/trim_check.csv, extracted) holds the tabled code against its
neighbours at -30, -25 and -20 dBm: at tt code 10 is the best of 9 to 11; at ss_cold code 10
reads 0.51 dB above the tabled 9. The model's own rule, its best IIP3 among the codes whose predicted slope over -30 to
-20 dBm stays within 3 +- 0.3, is printed beside the table and not tabled: the model's predicted
slope does not follow the transistors' (design notes). IIP3 against the code at each corner:

.. image:: plots/iip3_vs_code.png

*IIP3 at -25 dBm against the trim code, extracted, the tabled codes marked (python3 -m
plots.datasheet, from runs/trim_slopes.csv, make trim-slopes).*

6. The model
============

The model (``model/``) reads each device's current as a polynomial in its own controlling
voltages from in-circuit DC sweeps (M1 in vgs, vds and vbs; M2 in vgs and vds; M3 in vgs and vbs;
the follower in vgs), the gate charges of M1 and M3 from .ac on a grid of vgs and vbs, and every
network function from .ac at the tone, difference and sum frequencies, all from the same netlist
and mismatch draw. IIP3 comes from the Volterra series of "Linearization of a cascode low-noise
amplifier by derivative superposition", section 5 (equations 11 and 12 worked on the circuit's
own network); NF from each noise source's density through its network function. It is held to
the transistors at code 0 first (4.75 against 3.79 dBm, 0.95 dB, goal at most 1 dB) and then at
the tabled code (11.49 against 13.30 dBm, 1.80 dB, goal at most 2 dB). Near the null it is
sensitive: weighting the sweep's axes twice moved its code-10 figure by 0.7 dB (design notes).

.. image:: plots/model_vs_code.png

*The model against the transistors over the codes at tt (python3 -m plots.datasheet, from
runs/model_codes.csv, make trim, and runs/trim_slopes.csv, make trim-slopes; both extracted).*

The model's noise sources at tt, code 10, and their shares of the added noise are these (model
bench, nf_share_* figures): Lg's loss 34%, Ld's loss 18%, M3's channel 12%, Rld 10%, M2's channel
9%, M1's channel 6%, Rb1 4%, L1 3%, the follower 2%, L2 2%, Rb3 2%, M1's induced gate noise 1%,
the sink under 1%.

7. Supply current over the crossings
====================================

The supply current is bounded at tt; the crossings (``make crossings``, runs/crossings.csv,
extracted) print it at the corners' mixed ends.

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

8. Figure of merit
==================

Equation 13 of "Linearization of a cascode low-noise amplifier by derivative superposition"
(section 6), FOM = 10 log(f[GHz] G IIP3[mW] / ((F - 1) P_DC[mW])), with G the gain as a voltage
ratio (10^(dB/20)), the reading that reproduces five of the paper's seven printed figures within
0.1 dB (its own row and [12] come out 0.9 dB higher than printed). rosds's gain is the voltage
gain from half the EMF into 150 fF, not S21; its power is 1.2 V x 11.91 mA. The table sets rosds
beside the paper's rows.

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
     - 14.34
     - 2.75
     - 14.3
     - 13.30
     - 13.3
   * - rosds, worst IIP3 (ss_cold)
     - 0.13
     - 2.44
     - 14.34
     - 2.75
     - 14.3
     - 3.39
     - 3.4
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

The worst-IIP3 row keeps tt's gain, noise figure and power.

9. Curves
=========

S11, gain and NF against frequency at the three corners:

.. image:: plots/small_signal.png

*Each corner at its own supply, temperature and tabled code (python3 -m plots.datasheet, from
runs/curves_small_signal_CORNER.csv, make curves, extracted).*

IM3 against tone power at each corner, with the slope-1 and slope-3 lines:

.. image:: plots/im3_vs_pin.png

*Fundamental and worse-side IM3 at RFOUT; open points stand within 10 dB of their run's floor
(python3 -m plots.datasheet, from runs/curves_im3_CORNER.csv, make curves, extracted).*

10. Layout
==========

The four drawn leaves, each signed off on its own (zero DRC errors in the kit's deck, an LVS
match, one row on its extraction at the three corners), are pictured below (make layout-plots,
from each leaf's GDS).

.. image:: plots/lna_main_layout.png
.. image:: plots/lna_aux_layout.png
.. image:: plots/bias_mirror_layout.png
.. image:: plots/dac4_layout.png

11. Not met
===========

signoff/pending lists what is not met or not built, with its figure and reason: im3_slope at tt
(three recorded attempts), mds_benefit and mds_gain_delta (the sign-off tool refuses the
schematic bench; the bench's figures stand), the model's own trim rule (not tabled), and the
plan's 60% swing budget at -20 dBm.
