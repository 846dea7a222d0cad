===================================================
rosds design review: findings and what answers them
===================================================

rosds, the 2.4 GHz MDS-linearized cascode LNA, was reviewed seven times: the plan by reading
(first and second reviews), the plan as built by the first circuit (third review, DR-11 to
DR-15), the first circuit's runs (R1 to R7), the drawn core and model with the plan's new parts
(fourth review, R8 to R13 and DR-16 to DR-20), the slow feeds as built (fifth review, R14
to R18 and DR-21), and the seven-leaf tree as built (sixth review, R19 to R26 and DR-22 to
DR-26, section 8). Section 7 gathers the findings that the power-down mode answers. Each finding
below carries its failing case, its severity, the fix or the reason for none, and the test or
run that answers it with its result. In sections 1 to 5 and R14, "sign-off run" is ``signoff
run signoff/rosds.toml`` of 2026-12-24, with four leaves drawn; R17 and section 7 cite the run of
2026-12-25 with seven leaves drawn, which README's table holds. RF rows are read on the drawn
leaves' extraction (fingers folded), mds_benefit on the schematic. Severity: *high* breaks a binding row, *medium* a project row or a record, *low* a
document or a margin.

1. First review (DR-1 to DR-10)
===============================

The first review read the plan for ordinary operation, limits and budgets; its ten findings and
what answers them follow.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - 
     - finding and failing case
     - severity
     - fix; test or run
     - result
   * - DR-1
     - No DC block at RFIN: M1 off (any bench at tt)
     - high
     - Cb (10 pF MIM) inside rosds; ``supply`` prints M1's operating point; function_tt
     - supply at tt: M1 Vgs and current printed; function_tt met in the sign-off run
   * - DR-2
     - -20 dBm clips at 1.2 V (im3_sweep at ss_cold)
     - high
     - vcas from a tracking replica, M2 twice M1's width; the follower's resistive sink (DR-12);
       ``im3_sweep`` prints the peak swing at d and RFOUT as a share of each node's room
     - swing_d_pct and swing_out_pct in the sign-off run (README); dr2_swing pending where above
       60%
   * - DR-3
     - L1 + L2 of a few nH against match and NF
     - medium
     - the rotation needs w L1 g1 near 1.7 (L1 2.63 nH, L2 1.42 nH); nf and s11 at every corner
       and temperature (``small_signal``)
     - NF and S11 met in the sign-off run, extracted; Lg retuned to 7.2 nH on the extracted core
       (design notes)
   * - DR-4
     - M3's drive, span and order
     - high
     - M3r 46 fingers (7.07:1); code sweeps ``make trim-slopes`` (runs/trim_slopes.csv); the
       model keeps M3's g2 and its fits span the real swing (M3 in vgs, vds and vbs over
       +-120 mV, its terms to third order from the middle +-60 mV), ``model`` bench and
       ``make trim`` (runs/model_codes.csv)
     - the DAC span passes tt's and ff_hot's optimum, not ss_cold's (runs/trim_slopes.csv of
       2026-12-25: best codes 9 and 5 at tt and ff_hot, ss_cold still rising at code 15);
       M3's fifth order found (DR-11); the model meets its 2 dB goal (DR-13) but not the slope
       (design notes: the model's predicted IM3 slope)
   * - DR-5
     - A DC sweep of the input can't see M3
     - high
     - ``trim`` runs the model's block simulations: a DC source in series with each gate feed
       and a probe in each source return, the bias chain live
     - codes differ by corner and crossing (trim/codes.csv: tt 10, ss_cold 8, ff_hot 9, the
       crossings 6 to 12); the rule reads M1's and M3's g1 to g3 from DC sweeps at each code
       (R19, section 8), in place of the temperature-scaled M3-current target that the fourth
       review kept (R12)
   * - DR-6
     - Gain and NF into the wrong load and source temperature
     - high
     - ``small_signal``: 150 fF alone, noiseless source with T0 = 290 K; measure test on a pad
     - test passes (6.000 dB pad)
   * - DR-7
     - Grounding M3's gate detunes the input
     - high
     - ``mds_benefit`` at code 0 (vaux at VSS, Cc and M3 kept); project row mds_gain_delta
     - sign-off run: mds_benefit 7.04 dB and mds_gain_delta 0.36 dB, met (schematic, R8)
   * - DR-8
     - Yield samples miss the bias-chain mismatch
     - medium
     - the ``model`` bench takes its g's in each sample's own whole bias chain (M3r, the DAC's
       units, the reference) at the corner's tabled code; row iip3_yield, 40 samples at ss_cold
     - sign-off run: the samples' model IIP3 differ, 2.71 to 4.51 dBm (sigma 0.47), all above
       -8 dBm (yield 1.0, model); the recorded run with a smaller replica is not made (a half replica can't be
       drawn, design notes)
   * - DR-9
     - function bench too long
     - medium
     - 200 ns ramp, delayed tone, last 20 periods; startup_fast; ``.ci/run`` prints minutes
     - met in the sign-off run; CI's minutes printed
   * - DR-10
     - The staleness check repeats the DC method
     - medium
     - ``make trim-slopes``: two tones at every code at -30, -25 and -20 dBm (runs/trim_slopes.csv)
     - the tabled code is the best of the sweep at tt (13.30 dBm, code 10, extracted); at ss_cold
       and ff_hot it is the cubic code the rule aims at, 3.4 and 3.7 dB under the sweep's best

2. Second review (cases 1 to 3)
===============================

The second review asked three cases of the plan; each is answered below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - 
     - finding and failing case
     - severity
     - fix; test or run
     - result
   * - 1
     - No row judges the whole LNA with extracted transistors
     - high
     - each drawn leaf has its layout and extraction keys in rosds.toml; every bench but
       mds_benefit simulates the folded extraction; a missing extraction fails
     - done: the sign-off run reads gain, NF, S11, mu, IIP3, floor and the slope on the extraction
   * - 2
     - The start-up bench passes a reference that never starts
     - high
     - ``startup`` prints iref_ratio; project row startup_conducting
     - met in the sign-off run
   * - 3
     - A least-squares IM3 slope hides a null at -25 dBm
     - high
     - the local slope farthest from 3, both sides; measure test with the case's factors
     - test passes (local slopes 1.85 and 4.15)

3. Third review (DR-11 to DR-15, lesser findings)
=================================================

The third review read the plan as built by the first circuit; its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - 
     - finding and failing case
     - severity
     - fix; test or run
     - result
   * - DR-11
     - At tt no code passes both im3_slope and mds_benefit
     - high
     - fifth order located (``make im5-nodes``: M3's, -72 dBc at d with M3 on against -84 to
       -88 with it off); the follower's distortion removed (DR-12); three recorded attempts
       (runs/trim_sweep.csv, runs/im3_attempt2.csv, runs/im3_attempt3.csv) and the final sweep
       (runs/trim_slopes.csv)
     - holds: at tt only codes 0 and 1 are cubic (2.94 to 3.19), without MDS benefit; codes 9 to
       12 have no -30 dBm product 10 dB above the floor; 13 to 15 read 3.40 to 3.76. ss_cold and
       ff_hot are cubic at their codes. im3_slope at tt out of reach (R12). The model's rule (its best IIP3 among
       codes it predicts cubic) is printed by ``trim`` (model_code) and not tabled: its predicted
       slopes don't follow the transistors'; an explored form that does would table code 0 at tt
       and lose mds_benefit (design notes). Decided by the fourth review (R12): im3_slope_tt out
       of reach, the M3-current target kept
   * - DR-12
     - At ss_cold the follower has no room
     - high
     - resistive sink (160 ohm rppd), 450 um follower: no knee, current 2.8 mA at ss_cold instead of
       the constant-gm reference's 1.86 mA
     - follower alone at ss_cold: IM3 -52.3 dBc, IM5 -79.1 against -43.6 and -62.1; swing_out_pct
       in the sign-off run
   * - DR-13
     - The model's 2 dB agreement is asked where the model is least reliable
     - medium
     - the model held at code 0 first (rows model_iip3_code0 and iip3_code0, goal
       model_code0_error_db at most 1 dB), then at the tabled code (goal model_iip3_error_db)
     - sign-off run, tt: code 0 3.54 dBm (model) against 3.84 (extracted), 0.29 dB, met; code 10
       12.65 against 14.15 dBm, 1.49 dB, met on the fourth attempt, after three that missed
       once the floor fell (R9, R10): the model's series summed at -25 dBm, with M1's and M3's
       terminal charges from three drives, M3 in vds over its whole swing, the follower in vbs
       and the charges at d (design notes; ``make im3-orders``, runs/im3_orders.csv)
   * - DR-14
     - Extraction makes CI exceed 30 minutes
     - high
     - one extracted two-tone run timed; fingers folded (extract/fold.py, ``make extract``),
       ``extracted =`` in rosds.toml; im3_sweep's powers side by side
     - tt two-tone: 9 min 16 s per finger, 1 min 22 s folded (same load); CI's minutes printed
   * - DR-15
     - M3's current and drive hang on resistances no run holds
     - high
     - M3r's source on S (pin sr, joined at the top) with a 2 pF MIM from vaux to S; ind_q8 with its
       own DC resistance (half its RF loss, crossings at a tenth and the whole); straps drawn wide
       and fed from both ends, their resistance computed (build/layout/CELL.straps.txt)
     - lna_aux's replica_ratio 7.065 at every corner; label to strap, M3's gate 0.9 to 2.1 ohm and
       source 1.3 to 2.8 ohm a row, M1's gate 0.85 ohm and source 1.2 ohm (drawn geometry, the
       kit's typical sheet and via resistances); the trim bench at the crossings (make trim) puts
       M1 at 8.3 mA with a tenth and 6.0 mA with the whole of the loss as DC resistance, against
       7.0 mA nominal (bias_mirror replicates the nominal drop)
   * - lesser
     - The yield row can't tell a good design from a bad one at ss_cold
     - low
     - the datasheet gives the spread
     - not yet (the model)
   * - lesser
     - Nothing checks dac4's common centroid
     - medium
     - layout/dac4.py writes each bit's centroid; tests/test_layout_dac4.py holds them at the row's
       centre and catches two swaps; the planted layout fault (a unit on the wrong bit) fails LVS
     - test passes; fault caught in signoff/dac4.toml
   * - lesser
     - mds_gain_delta has 0.04 dB of margin and moves with the code
     - low
     - printed by mds_benefit at the tabled code
     - sign-off run: 0.36 dB (limit 0.5), schematic

4. The first circuit's runs (R1 to R7)
======================================

A review of the first circuit measured seven points; each is answered below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - 
     - finding and failing case
     - severity
     - fix; test or run
     - result
   * - R1
     - IM3 not cubic at any corner; a real sideband null and fifth order
     - high
     - as DR-11 and DR-12; ``im3_sweep`` now prints each power's floor and fails, naming the
       product, when one stands less than 10 dB above it (measure test)
     - ss_cold and ff_hot cubic; tt measured at 4.81 dB/dB, out of reach (im3_slope_tt, R12)
   * - R2
     - sf_buf's sink knee 0.16 to 0.27 V, not 0.1 V
     - medium
     - the sink is a resistor: no knee
     - sf_buf's comment states it
   * - R3
     - The IIP3 peak against the code is sharp; per-finger extraction moved IIP3 by 2 dB
     - high
     - project row iip3_mismatch: 8 fixed-seed samples at tt, each at least -6 dBm, the spread
       printed; the finer code step (M3r 7.07:1)
     - sign-off run (README)
   * - R4
     - M3's current rides on L2's modelled DC drop (25:1 reads 14:1)
     - high
     - as DR-15
     - replica ratio 7.065 at every corner (lna_aux alone)
   * - R5
     - Crossings and the supply current's spread
     - medium
     - ``make crossings`` (crossings/rosds_crossings.toml, runs/crossings.csv)
     - recorded; the constant-gm reference still spreads M1's current (left open, design notes)
   * - R6
     - The review table belongs in doc/design_review.rst
     - low
     - docs/ became doc/; this table
     - done
   * - R7
     - The follower's bias chain makes 15% of the output noise
     - medium
     - the resistive sink removes that chain
     - NF at tt and 27 C from 3.24 to 2.80 dB (small_signal, schematic)

5. Fourth review: the drawn core and model (R8 to R13), DR-19
==============================================================

The fourth review measured six points on a fresh clone of the landed tree and read the plan's new
parts; R8 to R13 and DR-19 are answered here, DR-16 to DR-18 and DR-20 with the power-down
mode in section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - 
     - finding and failing case
     - severity
     - fix; test or run
     - result
   * - R8
     - The 'tool:' rows of mds_benefit and mds_gain_delta are not true: the bench listed cells it
       never read
     - medium
     - the bench lists no cell and includes $SIGNOFF_HEADER and the leaves' schematics itself,
       saying why; test tests/test_bench_device.py (a schematic run needs no netlist)
     - sign-off run: both rows judged by signoff and met, 7.04 dB and 0.36 dB (schematic); the
       'tool:' rows left signoff/pending; README, datasheet and design notes corrected
   * - R9
     - The two-tone floor at the tabled code is a bias drift (tt, code 10: -86 dBc after 10 ns)
     - high
     - located by the bias_drift bench (``make bias-drift``): g1 and g3 creep back through Rb1 and
       Rb3 after the tones' rectified gate charge and S's step through L2's DC resistance (the
       inductor-DC crossings tell the two apart); fix on the first attempt, both gate feeds
       250 kohm with feed_bypass closing them at power-up; project row iip3_floor_settled (at
       most -100 dBc at every corner)
     - runs/bias_drift_before.csv and runs/bias_drift.csv (extracted); sign-off run: floor -115.8
       to -107.4 dBc, row met; im3_sweep prints tt's slope with every product 10 dB above its
       floor; NF 3.35 dB worst (3.36 before the slow feeds), mds_benefit 7.04 dB
   * - R10
     - tt's IIP3 is a sweet-spot figure (-25 dBm reads highest)
     - medium
     - im3_sweep prints each power's IIP3 and the least of the three (iip3_least_dbm); the
       datasheet's table gives tt's three figures, the temperature record (``make iip3-temp``)
       and code 0 beside the tabled code at each corner
     - sign-off run: 11.92, 14.15 and 9.97 dBm at -30, -25 and -20 dBm at tt (least 9.97);
       runs/iip3_temp.log, runs/iip3_code0.log (extracted)
   * - R11
     - The kit-rule script is built nowhere and listed nowhere
     - low
     - pending row kit_rules_script, no colon, with the reason: signoff's drc runs those rules
     - signoff run signoff/dac4.toml: its drc log executes LU.b, M1.e, M1.f, M2.e, M2.f and
       TM2.bR; the row stands in signoff/pending
   * - R12
     - The trim rule and DR-11 to be decided
     - medium
     - im3_slope at tt becomes the locked im3_slope_tt, out of reach; the table keeps the
       temperature-scaled M3-current target, the model's rule printed beside it (model_code)
     - trim_mds_residual left signoff/pending; ``make trim`` remade trim/codes.csv with the same
       codes at every corner and crossing; the datasheet's trim section says how the code is
       chosen
   * - R13
     - The function row passes a circuit that has not settled (Rb3 250 kohm: 17.3 dB, 16.9 mA)
     - high
     - the function bench also runs the settled circuit (op and .ac at the same code); rows
       function_gain_settled (0.5 dB) and function_idd_settled (5 %) at every corner; tone at
       1.5 us, after feed_bypass opens
     - sign-off run: gain -0.35 to +0.04 dB, idd -0.44 to +0.09 %, met; a scratch copy without
       the bypass read -6.22 dB and -56.8 % at tt and fails both (design notes)
   * - DR-19
     - No passive gate feed fixes the drift without breaking another row
     - high
     - the slow route on both feeds (Rb1 and Rb3 250 kohm, rhigh) with a transistor bypass across
       them, closed from power-up until a timer on I_REF runs out (feed_bypass, 0.57 to 1.09 us
       after the ramp); g3's pass gate 20 um for the dead zone at 1.08 V and -40 C (design notes)
     - first attempt met the floor (above); k kept (mds_benefit met), NF lower; startup bench
       prints bypass_open_us and g1's lag at opening

6. Fifth review: the slow feeds as built (R14)
===============================================

The fifth review measured five points on a fresh clone of the landed tree (R14 to R18) and read
the plan's power-down part (DR-21). R14 and R17 are answered here, R15, R16, R18 and DR-21 with
the power-down mode in section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - 
     - finding and failing case
     - severity
     - fix; test or run
     - result
   * - R14
     - CI fails at random in a fresh clone: SIGNOFF FAIL on the fault dac_swapped_bits, a build
       error (FileNotFoundError in the kit's PCell library, whose preprocessed files in the
       shared temporary folder one KLayout run deleted under another)
     - high
     - every KLayout run in the Makefile gets a TMPDIR of its own under build/tmp/, one a
       target; the centroid test's run gets the test's folder (design notes)
     - layout/dac4.py 48 times, eight at a time, twice: 4 and 1 failed with the shared folder,
       none of 48 with a folder each; ``.ci/run`` green in two fresh clones with an empty HOME
       (11 min 12 s on 8 cores, 111 tests, rosds SIGNOFF OPEN on its pending rows alone)
   * - R17
     - feed_bypass's switches sit on RF nodes and are not drawn: g3's pass gate (20 um a side)
       hangs its junctions on g3, and the schematic's estimate cost 0.12 dB of gain
     - medium
     - feed_bypass drawn with sf_buf and beta_ref (layout/feed_bypass.py: the pass gates at the
       cell's edge facing lna_main and lna_aux); its own configuration holds the opening time
       after pd falls; every RF row read again with seven of seven leaves extracted
     - ``signoff run signoff/feed_bypass.toml``: DRC clean, LVS matched, the switches open
       0.363 to 0.958 us after pd falls; extracted wiring on g1 1.5 fF and on g3 5.6 fF (4.8 fF of
       it to vaux); with feed_bypass alone put back to its schematic tt's two-tone IIP3 at code 10
       reads 10.62 against 10.67 dBm drawn (signoff sim, two_tone); sign-off run of
       2026-12-25: gain 13.26 dB at worst (13.28 with four leaves drawn), every RF row but the
       out-of-reach im3_slope_tt met. The drawn follower's load moved ss_cold's IM3 slope to
       3.79 at its old code; the trim rule was calibrated again (design notes)

7. The power-down mode (DR-16 to DR-18, DR-20, DR-21, R15, R16, R18)
=====================================================================

The power-down mode answers the fourth review's DR-16 to DR-18 and DR-20 and the fifth review's
R15, R16, R18 and DR-21. Its rows are pd_idd (at most 1 uA at tt), pd_idd_leakage (at most
10 uA at every corner), wake_up (at most 2 us at every corner) and pd_cycle (at least 12 dB at
tt); the planted fault sf_buf_switch_on_pd is caught by pd_idd.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - 
     - finding and failing case
     - severity
     - fix; test or run
     - result
   * - DR-16
     - The start-up's weak pull-up alone breaks a 1 uA power-down row (MSP 1.1 uA at tt)
     - high
     - MSP's gate on pd, x held low by an NMOS on pd, pg to VDD and ng to VSS (beta_ref);
       rows pd_idd and pd_idd_leakage
     - sign-off run: 0.016 uA at tt, 0.006 uA at ss_cold, 0.69 uA at ff_hot, met
   * - DR-17
     - The mirrors run on for microseconds on their own gates' charge (about 1.5 uA at 2 us)
     - high
     - bias_mirror takes pd and pdb: iref's node and bn to VSS, pb and dac4's unit node to VDD,
       vg1 and vcas to VSS; the power_down bench enters power-down from the running state and
       reads the supply current 2 us later; bias_mirror's layout redrawn with the six switches
     - sign-off run: pd_idd met (above); ``signoff run signoff/bias_mirror.toml``: DRC clean,
       LVS matched, replica_ratio 10.67 to 11.51
   * - DR-18
     - A drain switch gated by pdb starves the follower (triode at ss_cold)
     - high
     - the switch is a 120 um NMOS in the sink, gated by pdb; its drop is inside RFOUT's room,
       which im3_sweep reads with the switch in; fault sf_buf_switch_on_pd (gated by pd) caught
       by pd_idd
     - 6 ohm, 15 mV at ss_cold (operating point, extracted leaves); every RF row but the
       out-of-reach im3_slope_tt met in the sign-off run; with the patch the power_down bench
       reads 3.75 mA in power-down at tt (signoff sim, 2026-12-24), and the sign-off run's faults
       check catches it (3 of 3)
   * - DR-20
     - A wake-up judged on an RF tone would be the longest run of CI
     - medium
     - tone-free transients at a 2 ns step (power_down bench), judged on M1's and M3's currents,
       g1, g3 and cas against bounds from op and .ac sweeps of each bias; one tone record at tt
       (``make wake-tones``); pd_cycle steps coarsely until its tone (design notes)
     - sign-off run of 2026-12-24: power_down 50 s and pd_cycle 31 s for their longest run,
       against function's 2 min 31 s (CI prints each bench's time); a 1 ns step moved the wake-up under 1 ns
       (schematic, tt); runs/wake_tones.log: IIP3 10.87 dBm 2 us after pd falls against 10.67
   * - DR-21
     - The timer is armed by the reference, not by the supply: after a slow ramp the feeds settle
       on their own
     - high
     - pd arms the bypass; the datasheet's power-up sequence holds pd high until VDD is within its
       range and after a dip below it; wake_up's second case is a 20 us ramp with pd high until
       VDD reaches 95%; the case with pd low is recorded (``make power-up``)
     - sign-off run: the sequenced ramp wakes in 0.43, 0.48 and 0.40 us (tt, ss_cold, ff_hot);
       runs/ramp_pd_low.log: with pd low the bias reaches its bounds 8.8, 22.5 and 1.2 us after
       VDD arrives, in the datasheet's power-down section
   * - R15
     - The timer never runs again after pd (about 10 us at ss_cold)
     - high
     - an NMOS across the timer MIM gated by pd (feed_bypass takes pd); the pass gates close in
       pd and the timer runs from zero when pd falls
     - sign-off run: wake-up from a pd pulse 0.38, 0.44 and 0.35 us (tt, ss_cold, ff_hot);
       sign-off run of 2026-12-24: g1 under 2 mV 50 ns after pd rises at tt
   * - R16
     - The ports table was stale (itim, a seventh leaf)
     - low
     - the README's and the datasheet's cell tables list the seven leaves with their pd and pdb
       ports, and the top with pd
     - read against spice/*.spice; bias_mirror's LVS matches its eight ports
   * - R18
     - A wake-up judged on gain alone can leave IIP3 off (one code moves tt's IIP3 by dB)
     - high
     - the bounds on M3's current and g3 are also those that keep the two-tone IIP3 within 1 dB
       at the tabled code, from codes 9 to 11 at tt (``make iip3-band``, runs/iip3_band.csv)
     - 13.84, 10.67 and 8.65 dBm at codes 9, 10 and 11: M3 within -9.3 % and +4.0 %, g3 within
       -4.09 and +1.66 mV at tt; M3's current and g3 set the wake-up at every corner

8. Sixth review (R19 to R26, DR-22 to DR-26)
============================================

The sixth review read the seven-leaf tree as built (R19 to R26) and broke the plan's new parts
with hand calculations and scratch runs (DR-22 to DR-26). R19, R20, R22 to R24, R26 and DR-22 to
DR-24 and DR-26 are answered here; R21 and R25 belong to the macro and DR-25 to the low-gain mode,
which are not built yet. "Sign-off run" in this section is ``signoff run signoff/rosds.toml``
of 2026-12-25 on this tree, which README's table holds; "record" is runs/trim_slopes.csv
(``make trim-slopes`` of 2026-12-25 on the redesigned follower, extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - 
     - finding and failing case
     - severity
     - fix; test or run
     - result
   * - R19
     - The trim gives MDS away at the corners: the current target, a fit through two corners'
       two-tone results, tabled ff_hot at code 15 (3.43 dBm against 5.07 at code 0) and every
       fast-hot crossing at 15
     - high
     - one rule from DC sweeps of M1's and M3's g1 to g3 at each code, the same at every corner
       and crossing (trim/search.py, design notes "The trim rule from DC sweeps"); mds_benefit
       takes the schematic's code by it; rows trim_near_best (the trim bench against the record)
       and mds_corners (the tabled code against code 0); tests/test_trim_search.py
     - trim/codes.csv: tt 10, ss_cold 8, ff_hot 9, the crossings 6 to 12, none at 0 or 15;
       sign-off run: trim_near_best met at tt, ss_cold and ff_hot, im3_slope 2.88 and 3.26
       dB/dB at ss_cold and ff_hot, the worst IIP3 3.07 dBm at ss_cold (1.91 before),
       mds_benefit 7.47 dB at code 10 (schematic); ``make crossings``: trim_near_best missed
       at the six crossings, pending as trim_near_best_crossings (design notes)
   * - R20
     - The follower is the IIP3 bottleneck at tt: its own IM3 (-52 to -56 dBc) the largest at
       RFOUT
     - high
     - sf_buf's own bench (sf_buf_tones, ``make follower-tones``), recorded before and after;
       the follower 450/0.15 um with a 20 um rppd sink, redrawn; sf_buf's row im3 (at most
       -49 dBc) in its own configuration
     - follower alone, extracted: -53.01, -46.31, -56.88 dBc before and -53.18, -49.22,
       -53.78 after (tt, ss_cold, ff_hot; runs/sf_buf_twotone_before.csv, _after.csv); the aim
       (6 dB at tt, 3 dB at ss_cold) missed after three recorded attempts
       (runs/sf_buf_attempts.csv), pending as sf_buf_im3_aim; whole circuit at tt's code 10:
       10.67 before, 11.49 dBm after (record)
   * - R21
     - No ESD at RFIN
     - high
     - the macro with the kit's diodes at RFIN (architecture, section 6)
     - not built here: the macro is the next piece of work
   * - R22
     - out faces VDD across the follower: 96 fF of out's wiring to VDD
     - medium
     - out's vdd straps taken off, vdd on Metal1 buses only (layout/sf_buf.py); out's wiring split
       by layer (layout/net_caps.py)
     - Magic's extraction: out to vdd 96.4 to 70.1 fF, to vss 19.4 to 26.1 fF
       (runs/sf_buf_out_caps.txt); the 47 fF left to vdd lies between the kit's Metal1 on the
       fingers' stripes; ``signoff run signoff/sf_buf.toml`` of 2026-12-25: SIGNOFF PASS, gain
       -2.34 to -2.30 dB, the follower's IM3 -53.8 to -49.2 dBc
   * - R23
     - Power-down leaves RFOUT floating, and the benches start warm: pd held 2.2 us at most,
       pd_cycle powered up with pd low
     - medium
     - the pull-up (DR-26); power_down adds a 100 us power-down case, paced at 50 MHz (design
       notes); pd_cycle holds pd high until 300 ns, as the power-up sequence says
     - sign-off run: RFOUT held at VDD in power-down (1.20, 1.08 and 1.32 V at tt,
       ss_cold and ff_hot); wake-up after the 2.2 us pulse, the 100 us power-down and the
       sequenced ramp: 0.376, 0.375 and 0.435 us at tt, 0.428, 0.426 and 0.484 at ss_cold, 0.354,
       0.352 and 0.407 at ff_hot; pd_cycle 14.27 dB with the sequenced power-up
   * - R24
     - Documents quote figures that their records do not hold
     - low
     - each listed figure read against its record and corrected: the bypass's opening (0.363 to
       0.958 us, feed_bypass's row), the trim codes, the MDS benefit at the corners (mds_corners),
       the crossings' supply current (runs/crossings.csv), the die-temperature advice removed
       (no run behind it); the README's and datasheet's tables remade from the sign-off run
     - README and datasheet read against the sign-off run of 2026-12-25 and runs/ and
       corrected (every table of the electrical characteristics, linearity, temperature,
       power-down, supply at each corner and crossing, model and figure of merit); the bypass's
       opening 0.363 to 0.958 us; the die-temperature advice and three figures with no run
       behind them removed; the review table's codes (DR-4, DR-5) and the design notes'
       crossings supply (16.07 and 14.93 mA) corrected; design-notes entries that describe earlier
       circuits keep their own dated runs
   * - R25
     - The extracted rows rest on eight estimated wire loads at the top
     - medium
     - the macro extracts the top wiring (architecture, section 6)
     - not built here: the macro is the next piece of work
   * - R26
     - The supply current is reported at tt alone
     - medium
     - row idd_corners (stretch): the supply bench at code 15 at every corner and crossing,
       against the datasheet's maximum
     - sign-off run: 12.66, 8.12 and 18.65 mA at tt, ss_cold and ff_hot; ``make
       crossings``: 9.82 to 16.07 mA; ff_hot passes the row's 18 mA, set before the follower's
       redesign, and stands on the pending list (idd_corners); the datasheet gives the measured
       maximum
   * - DR-22
     - The follower's target cannot be relative to the core's residual
     - medium
     - the follower measured alone first; aim 6 dB off its own IM3 at tt, 3 dB at ss_cold
     - see R20: 0.2 dB at tt, 2.9 dB at ss_cold; with an ideal sink of the same current the
       bench reads -60.4 and -61.4 dBc (runs/sf_buf_attempts.csv)
   * - DR-23
     - A transistor sink has no room at ss_cold
     - medium
     - a transistor sink tried on the follower's bench at ss_cold before any was kept
     - a 400/1 um NMOS sink moved its current by -17 and +14% over RFOUT's swing at ss_cold (5%
       allowed), and read -40.5 dBc beside a 10 um rppd (runs/sf_buf_attempts.csv); the rppd
       sink stays
   * - DR-24
     - A DC rule cannot resolve the one-code RF shift
     - medium
     - trim_near_best with one code of slack, im3_slope where it applies; mds_corners a goal
       (stretch row); the DAC's step made finer where a corner moves more than 3 dB a code
     - the largest fall from a corner's best code to a neighbour is 2.99 dB at tt, 1.66 at
       ff_hot, 0.19 at ss_cold (record), so the DAC keeps its step; tt_ind_dc_whole reads 3.04 dB
       (pending as dac_step_finer); mds_corners +8.34, +2.78 and +0.48 dB at tt, ss_cold and
       ff_hot (stretch, missed, pending); MDS gains over code 0 at every crossing (+0.49 to
       +6.95 dB)
   * - DR-25
     - Low gain as planned moves mid and M3's current
     - high
     - the split cascode (architecture, section 7)
     - not built here: the low-gain mode follows the macro
   * - DR-26
     - RFOUT in power-down can only be held at VDD
     - medium
     - a 1/0.13 um PMOS on pdb from vdd to out in sf_buf; the pin tables say that the mixer must
       tolerate VDD at its gate or be off while pd is high
     - sign-off run: pd_idd 0.013 uA at tt, leakage at most 0.71 uA (ff_hot); RFOUT 1.20 V in
       power-down at tt (rfout_pd, printed at every corner)

9. Not built, and why
=====================

The architecture asks for a rule script of the project's own (LU.b and the wide-line spacings).
signoff's drc runs the kit's deck with its main and extra rules, which hold LU.b and M1.e, M1.f,
Mn.e, Mn.f and TM2.bR; the project writes no check that signoff makes, so no such script exists.
It stands in signoff/pending as kit_rules_script.
