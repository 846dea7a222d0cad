# rosds

rosds is a 2.4 GHz single-ended cascode low-noise amplifier, hard IP on IHP SG13G2 (sg13_lv MOS,
1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C), for the receive path of a low-power radio SoC. It is
linearized by modified derivative superposition (MDS): an auxiliary device M3 in weak to moderate
inversion, driven from the main device's gate, with its own smaller share of the source
degeneration, cancels the third-order current of the main device M1, its g3 and the g2 that its
degeneration feeds back. A 4-bit current DAC on static trim pins sets M3's bias, one code per
corner from a DC search. It takes a 50 ohm signal at RFIN and drives a mixer's gm input (150 fF)
at RFOUT. A static pin, pd, puts it in power-down, where every current path is cut; when pd
falls the gate feeds' start-up bypass runs again. Every block is transistors; all seven leaves
(lna_main, lna_aux, bias_mirror, dac4, beta_ref, sf_buf, feed_bypass) are drawn, signed off on
their own (DRC, LVS, extraction), and every RF row is read on their extraction.

```
 RFIN (50 ohm port)                              VDD --+-- Ld 2 nH (Q=8) || tank MIM || Rld 430 ohm
   |                                                   |
   Cb 10 pF (MIM, DC block)                            d ------------------ sf_buf ---> RFOUT (150 fF)
   |                                                   |             (drawn: NMOS follower 450/0.15 um, 127 ohm sink)
   Lg 7.2 nH (Q=8)                                     |
   |                             +==================== | ======= drawn core ==================+
   g1 ---+-- Rb1 250 k - vg1 <---| bias_mirror        M2 cascode 256 um, gate vcas (Rcas, 5 pF) |
   |     |                       |                     |                       lna_main        |
   |    M1 main 128 um ----------|------------------- mid ---------------------+               |
   |    s1                       |                                             |               |
   |    L1 2.63 nH (Q=8)         |                                             |               |
   Cc    S (sn) -----------------|--- M3 aux 650 um source, M3r source (sr) -- M3 drain         |
   4 pF  |                       |    M3r 92 um in M3's centre, diode at vaux     lna_aux       |
   g3 ---+-- Rb3 250 k - vaux <--| dac4: 4-bit current DAC, common-centroid row                 |
         |     Cbt 2 pF vaux-S   +==============================================================+
        L2 1.42 nH (Q=8)
         |
        VSS
 beta_ref (constant-gm, start-up) -> bias_mirror -> vg1, vcas, dac4's unit current
 beta_ref's itim -> feed_bypass: pass gates across Rb1 and Rb3, closed from power-up or pd's fall until its timer runs out
 pd -> beta_ref (start-up and loop off, makes pdb) -> bias_mirror (mirror gates to their off rails, vg1 and vcas
       to VSS), sf_buf (sink open, RFOUT pulled to VDD), feed_bypass (timer reset, pass gates closed)
 beta_ref, sf_buf and feed_bypass are drawn too, each a cell of its own beside the core.
 Not drawn: the top cell, whose wiring between the leaves is estimated (eight wire loads), the
 lumped inductors, the MIMs (Cb, Cc, Cbt, Ccas, tank, decoupling) and the resistors (Rb1, Rb3
 rhigh; Rcas, Rld rppd).
```

Blocks, one file each in `spice/` (ports in order):

| cell | ports | drawn |
|---|---|---|
| `lna_main` | `g s d cas vss mid` | `layout/lna_main.py` (M1 and M2 in rows, straps fed from both ends) |
| `lna_aux` | `g s d vb vss sr` | `layout/lna_aux.py` (M3r in the centre of M3's fingers) |
| `bias_mirror` | `iref vg1 vcas idac pd pdb vdd vss` | `layout/bias_mirror.py` |
| `dac4` | `t0 t1 t2 t3 iunit iout vdd vss` | `layout/dac4.py` (18-slot common-centroid row) |
| `beta_ref` | `iref itim pd pdb vdd vss` | `layout/beta_ref.py` (MA and MB 1:4 in common-centroid rows, the PMOS mirror in one row) |
| `sf_buf` | `in out pdb vdd vss` | `layout/sf_buf.py` (two rows on one in bus, in and out fed from both ends) |
| `feed_bypass` | `g1 vg1 g3 vaux itim pd vdd vss` | `layout/feed_bypass.py` (the gate feeds' start-up bypass and its timer; pass gates at the edge) |
| `rosds` (top) | `rfin rfout t0 t1 t2 t3 pd vdd vss` | no: inductor models, MIMs, rppd, wire loads between blocks |

The top cell's pins are these.

| pin | function |
|---|---|
| `rfin` | 50 ohm RF input, DC-blocked inside |
| `rfout` | follower output into the mixer's gm input (150 fF); held at VDD in power-down, so the mixer must tolerate VDD at its gate or be off while pd is high |
| `t0` to `t3` | static trim code, LSB `t0`, tied to VDD or VSS through 1 kohm or more |
| `pd` | power-down, active high, CMOS levels; held high until VDD is within its range (datasheet, section 6) |
| `vdd`, `vss` | 1.08 to 1.32 V supply; ground and substrate |

The reasons for the sizes are beside the devices; what failed on the way is in
`doc/design_notes.md`, the review findings and what answers them in `doc/design_review.rst`.
Layout pictures: `doc/plots/CELL_layout.png` (`make layout-plots`, from each leaf's GDS).

## Results

From `signoff run signoff/rosds.toml` of 2026-12-25 on this tree (configuration rosds, kind
models). Every RF row and every whole-circuit row is read on the seven leaves' **extraction**
(Magic's, capacitance only, fingers folded by `make extract`) inside the top cell, whose
passives and wiring between the leaves are not drawn; mds_benefit and mds_gain_delta are on the
**schematic**, as the specification sets them. Each row is the worst over its corners (tt;
ss_cold = ss, 1.08 V, -40 C, wcs passives; ff_hot = ff, 1.32 V, 85 C, bcs passives) and, for
the small-signal rows, over -40, 27 and 85 C at each corner; every RF row is taken after trim
(trim/codes.csv: tt 10, ss_cold 8, ff_hot 9). The fresh-clone CI of 2026-12-25 gave the same
figures: rosds SIGNOFF OPEN on im3_slope_tt alone, the row shown out of reach, its three planted
faults caught, and every leaf SIGNOFF PASS (15 min on 8 cores).

| row | limit | worst (range) | where | status |
|---|---|---|---|---|
| gain, half EMF to RFOUT, 2.44 GHz | >= 12 dB | 13.19 dB (13.19 to 14.27) | ss_cold, 85 C | met, extracted |
| noise figure, 2.44 GHz | <= 4.5 dB | 3.32 dB (2.26 to 3.32) | ss_cold, 85 C | met, extracted |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -15.4 dB (-18.0 to -15.4) | ff_hot, -40 C | met, extracted |
| stability mu, 0.1 to 10 GHz | > 1 | 1.32 (1.32 to 1.67) | ff_hot, -40 C | met, extracted |
| IIP3, -25 dBm tones, worse side | >= -6 dBm | 3.07 dBm (3.07 to 11.49) | ss_cold | met, extracted |
| IIP3 at tt over -30, -25, -20 dBm (im3_sweep) | | 11.59, 11.49, 7.71 dBm: least 7.71 | tt | printed, extracted |
| two-tone numerical floor after 10 ns | <= -80 dBc | -107.8 dBc (-118.8 to -107.8) | ff_hot | met, extracted |
| IM3 slope, -30/-25/-20 dBm (worst local), ss_cold and ff_hot | 2.7 to 3.3 dB/dB | 3.26 (2.88 to 3.26) | ff_hot | met, extracted |
| IM3 slope at tt (im3_slope_tt) | 2.7 to 3.3 dB/dB | 4.80 | tt | **missed**, out of reach (three recorded attempts), pending |
| MDS benefit, IIP3 over aux gate grounded | >= 6 dB | 7.47 dB (11.70 against 4.23 dBm) | tt | met, schematic |
| supply current (code 15, the most any code draws) | <= 14 mA | 12.66 mA | tt | met, extracted |
| function_tt, gain of a -40 dBm tone from power-up | >= 12 dB | 14.14 dB | tt | met, extracted |
| function, same at every corner | >= 12 dB | 13.03 dB (13.03 to 14.14) | ss_cold | met, extracted |
| start-up, 20 us ramp | <= 5 us | 0 us (settled before VDD reached 95%) | all | met, extracted |
| DAC DNL, 20 mismatch samples | <= 0.5 LSB | 0.043 LSB | tt | met, extracted |
| stretch: IIP3 at typical | >= 2 dBm | 11.49 dBm | tt | met, extracted |
| stretch: model IIP3 at typical, -25 dBm a tone (model_iip3_typ) | | 11.30 dBm (cubic limit 10.20) | tt | printed, model |
| stretch: model IIP3 >= -8 dBm, 40 samples at ss_cold (iip3_yield) | >= 90% | 100% (2.51 to 4.18 dBm) | ss_cold | met, model |
| goal: model IIP3 within 2 dB of two_tone at tt (model_iip3_error_db) | <= 2 dB | 0.19 dB (11.30 against 11.49 dBm) | tt | met, model against extracted |
| project: trim table current | = 1 | 1 | all | met, extracted |
| project: tabled code against the recorded sweep of every code (trim_near_best) | = 1 | 1 | all | met, extracted |
| project: gain delta, trimmed vs aux off | within 0.5 dB | 0.35 dB | tt | met, schematic |
| project: IIP3 of 8 mismatch samples at the tabled code | >= -6 dBm | 8.71 dBm (8.71 to 12.70) | tt | met, extracted |
| project: two-tone floor after 10 ns (iip3_floor_settled) | <= -100 dBc | -107.8 dBc | ff_hot | met, extracted |
| project: function's gain against the settled circuit's .ac | within 0.5 dB | -0.35 dB (-0.35 to +0.05) | ss_cold | met, extracted |
| project: function's supply current against the settled op | within 5% | -1.68% (-1.68 to +0.02) | ff_hot | met, extracted |
| project: start-up reaches the conducting point | 0.9 to 1.1 | 1.00 | all | met, extracted |
| project: start-up after a 200 ns ramp | <= 1 us | 0.48 us | ff_hot | met, extracted |
| project stretch: supply current at code 15 at every corner (idd_corners) | <= 18 mA | 18.65 mA (8.12 to 18.65) | ff_hot | **missed**, extracted, pending |
| project goal: model at code 0, auxiliary path off (model_code0_error_db) | <= 1 dB | 0.21 dB (2.94 against 3.15 dBm) | tt | met, model against extracted |
| project stretch: IIP3 at the tabled code over code 0 at every corner (mds_corners) | >= 3 dB | 0.48 dB (tt 8.34, ss_cold 2.78, ff_hot 0.48) | ff_hot | **missed**, extracted, pending |
| project stretch: model IIP3 at every corner (model_iip3) | >= -6 dBm | 3.04 dBm (3.04 to 11.30) | ss_cold | met, model |
| project stretch: model NF from per-device contributions (model_nf) | <= 4.5 dB | 2.84 dB (2.37 to 2.84; .noise 2.47 to 2.87) | ff_hot | met, model |
| project: supply current in power-down, 2 us after pd rises (pd_idd) | <= 1 uA | 0.013 uA | tt | met, extracted |
| project: the same at every corner (pd_idd_leakage) | <= 10 uA | 0.71 uA (0.0015 to 0.71) | ff_hot | met, extracted |
| project stretch: RFOUT 2 us after pd rises, 150 fF (rfout_pd) | | VDD: 1.20 V (1.08 to 1.32) | all | printed, extracted |
| project: wake-up, 2.2 us and 100 us pd pulses and sequenced 20 us ramp (wake_up) | <= 2 us | 0.48 us (0.41 to 0.48) | ss_cold | met, extracted |
| project: gain of a -40 dBm tone after power-up, power-down and wake-up (pd_cycle) | >= 12 dB | 14.27 dB (settled 14.27) | tt | met, extracted |

Each drawn leaf is signed off in its own configuration (kind analog): zero DRC errors in the kit's
deck (main and extra rules), an LVS match, and one row on the block alone, on its extraction at the
three corners. The figures are from each leaf's own sign-off; sf_buf's from `signoff run
signoff/sf_buf.toml` of 2026-12-25 on the redrawn cell (SIGNOFF PASS), the others from their last
runs, whose cells this work did not change; the fresh-clone CI of 2026-12-25 read the same
figures for every leaf.

| leaf | row | limit | figures | area |
|---|---|---|---|---|
| lna_main | M1's current, gate at 0.76 V | 3.5 to 12.5 mA | 3.91 to 11.11 mA | 1470 um2 |
| lna_aux | M3's current over M3r's | 6.92 to 7.21 | 7.065 | 3032 um2 |
| bias_mirror | replica current over I_REF | 10 to 12 | 10.67 to 11.51 | 15819 um2 |
| dac4 | worst DNL, 20 samples a corner | <= 0.5 LSB | 0.038 LSB | 3941 um2 |
| beta_ref | I_REF into bias_mirror's input | 12.2 to 31.8 uA | 12.87 to 30.30 uA | 11985 um2 |
| sf_buf | gain into 150 fF at 2.44 GHz; its own IM3, two tones at d's -20 dBm level | -2.55 to -2.05 dB; <= -49 dBc | -2.34 to -2.30 dB; -53.8 to -49.2 dBc | 2871 um2 |
| feed_bypass | pd falling to the pass gates open | 0.3 to 1.5 us | 0.363 to 0.958 us | 1395 um2 |

The planted faults are caught: two of dac4's bit weights swapped (in its schematic and layout
alike) fail dac_mismatch; M3r's finger count slipped from 46 to 92 (schematic and layout alike)
halves the replica ratio and fails trim_table, since the trim search then finds no code whose M3
g3 reaches the rule's ratio and takes code 15, the nearest; one dac4 unit wired to the wrong bit
in the layout fails dac4's LVS; sf_buf's sink switch gated by pd in place of pdb draws milliamps
in power-down and fails pd_idd. What is not met or not built yet is in `signoff/pending`, printed by CI. Recorded runs
are in `runs/` (README there): the code sweeps with the IM3 slopes (`make trim-slopes`), the attempts at
im3_slope, the crossings (`make crossings`), the model at every code (`make trim`), the datasheet's
curves (`make curves`), the bias nodes through a two-tone run before and after the slow gate feeds
(`make bias-drift`), IIP3 over temperature and at code 0 (`make iip3-temp`), the band of M3's current that
bounds the wake-up (`make iip3-band`), the 20 us ramp with pd low (`make power-up`) and two tones
after a wake-up (`make wake-tones`).

## The model

`model/` is the Python model (numpy, scipy) that the specification asks for, run as the bench
`model` (and `model_code0` at code 0). From in-circuit DC sweeps at the bench's corner and sample
(the whole bias chain live, the drawn leaves extracted) it fits each signal-path device's current
in its own controlling voltages (M3 over its whole swing), every terminal charge of M1 and M3, the
follower's gate and M2's drain from .ac on a grid of bias points, and every network function
from .ac at the tone, difference and sum frequencies. IIP3 comes from the Volterra series of the
MDS analysis (`model/volterra.py`, one function a term), summed at -25 dBm a tone as two_tone
reads the transistors (`model/harmonic.py`), with the cubic limit printed beside it; NF from
per-device noise densities (`model/noise.py`), printed beside .noise's total. `make im3-orders`
records both split into their A^3, A^5 and A^7 terms at tt's tabled code, two codes either side,
and code 0. The datasheet, `doc/datasheet.rst`, gathers the figures, the trim, the model against
the transistors, the curves (`make plots`) and the layout.

## Commands

    make signoff    # the main job: installs the Python packages, then the whole sign-off
    make test       # the tests: measurement, model, trim, plot and layout tests (pytest), then the whole sign-off

`.ci/run` installs what it uses and runs `make test`. Both commands draw the leaves (`make layout`)
and fold their extraction (`make extract`) first. They need the tools of this machine's image:
ngspice 45, KLayout 0.30, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and **signoff**, the
project's sign-off tool (`signoff help`). signoff's last line decides: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure stands in `signoff/pending`.

While designing: `signoff sim signoff/rosds.toml BENCH --corner tt` runs one bench at one corner;
`make trim` regenerates `trim/codes.csv` from the trim bench at each corner and crossing, and
`runs/model_codes.csv`; `make curves` records the datasheet's curves and `make plots` draws them;
`make layout-plots` redraws the layout pictures.

## Files

`spice/` cells, `layout/` (one KLayout script a drawn leaf, `rfcore.py` shared by lna_main,
lna_aux and sf_buf, `biascore.py` by bias_mirror and beta_ref, `kitcell.py` by dac4 and
feed_bypass), `extract/` (the finger folding), `benches/` decks and command benches, `measure/` (raw
files, coherent spectra, IIP3, floor, IM3 slope, S-parameters, noise figure), `trim/` (the DC
search and the trim table), `model/` (block simulations, Volterra IIP3, noise, the bench),
`signoff/` (rosds.toml, the copied lock, one configuration a drawn
leaf, leaf.limits.toml with their corners, pending), `crossings/` (the crossings configuration and
its record), `plots/` (the layout pictures' and the datasheet's plots' scripts), `tests/` (cases/,
faults/), `doc/` (datasheet, design notes, review table, plots), `runs/` (recorded sweeps), `Makefile`, `.ci/run`.
