# rosds design review: findings and what answers them

The plan was reviewed twice by reading, before and after the first circuit. This table holds
each finding with the test or run that answers it and its result. Figures are from the schematic
(signoff configuration rosds, kind models; no leaf is drawn yet), from the run named in the row.
"Not yet" says why.

## First review (DR-1 to DR-10)

| | finding | answered by | result |
|---|---|---|---|
| DR-1 | No DC block at RFIN: M1 off | Cb (10 pF MIM) inside rosds; `supply` prints M1's operating point; `function_tt` | supply at tt: RFIN at 0 V, M1 Vgs 0.735 V and 6.8 mA; function_tt met (see README) |
| DR-2 | -20 dBm clips at 1.2 V | vcas from a tracking replica 0.1 V or more below VDD, M2 twice M1's width; `im3_sweep` prints the peak swing at d and RFOUT as a share of each node's room and the slope at every corner | see README (im3_slope, swing_d_pct, swing_out_pct); the follower's room at ss_cold is the tightest |
| DR-3 | L1 + L2 of a few nH vs match and NF | design runs: the rotation needs w L1 g1 near 1.7 (L1 2.63 nH, L2 1.42 nH); nf and s11 at every corner and temperature (`small_signal`) | the review's 0.7 nH gave too little rotation (design notes); NF and S11 rows: README |
| DR-4 | M3's drive, span and order | k from .ac printed by `trim` (0.86 to 0.89); DAC span 0 to 96 uA reaching past the optimum at every corner (`trim_sweep`); `im3_sweep` at ss_cold | the weak-inversion premise fails in this kit (design notes): M3 650 um, k near 0.88; the model with M3's g2 is not built yet |
| DR-5 | A DC sweep of the input can't see M3 | `trim` builds its own DC decks from the leaves with the bias chain live and a DC source in series with each gate feed; codes per corner in trim/codes.csv | codes differ by corner: tt 5, ss_cold 11, ff_hot 3. The residual does not choose yet (design notes: the rule is an M3-current target) |
| DR-6 | Gain and NF into the wrong load and source temperature | `small_signal`: 150 fF alone in .ac/.noise, noiseless source and F = 1 + S/(4 k T0 Rs); .sp in its own deck; measure test: an attenuator's NF equals its loss | test passes (6.000 dB pad, within 0.001 dB); ngspice 45's instance temp= found wrong for noise (design notes) |
| DR-7 | Grounding M3's gate detunes the input | `mds_benefit` at code 0 (dac4 delivers nothing, vaux at VSS through M3r, Cc and M3 kept), prints gain_delta_db; project row mds_gain_delta within 0.5 dB | signoff run of 2026-12-23, tt, schematic: vaux 5 mV and M3 5.7 nA at code 0; gain 13.82 dB trimmed, 13.35 dB off (delta 0.46 dB, met); IIP3 11.40 against 3.53 dBm |
| DR-8 | Yield samples miss the bias-chain mismatch | the model bench | not yet: the model is work order 3 (signoff/pending) |
| DR-9 | function bench too long | 200 ns VDD ramp, delayed tone, DFT over the last 20 periods; project row startup_fast (reference settled within 1 us of a 200 ns ramp); `.ci/run` prints each configuration's minutes | function about 100 s at one corner; startup_fast: README |
| DR-10 | The staleness check repeats the DC method | `make trim-check` / `make trim-sweep`: two tones at the tabled code and the others (runs/trim_sweep.csv) | the trim sweep covers the neighbours too: tabled code best at tt and ff_hot; at ss_cold code 6 is best, 2.3 dB above the tabled 11 (recorded, schematic) |

## Second review (cases 1 to 3)

| case | finding | answered by | result |
|---|---|---|---|
| 1 | No row judges the whole LNA with extracted transistors | the rule, for when the four leaves are drawn: small_signal, two_tone and im3_sweep run the extracted netlists of the drawn leaves (each leaf's layout key and parasitics = "c" in rosds.toml, so signoff simulates its extraction, and fails if it is missing); mds_benefit keeps the schematic | not built yet: no leaf is drawn (signoff/pending: extracted_rows) |
| 2 | The start-up bench passes a reference that never starts | `startup` also prints iref_ratio, the ramp's final reference current over the conducting operating point's (solved with a nodeset); project row startup_conducting, 0.9 to 1.1 | held for the plan; fixed. A scratch run with the start-up circuit removed gave iref_ratio 1.4e-7 at ss_cold and no settle figure (the bench fails): see README for the rows |
| 3 | A least-squares IM3 slope hides a null at -25 dBm | `im3_sweep` prints as slope_db_per_db the local slope (-30 to -25, -25 to -20 dBm) farthest from 3, over both IM3 sides; the least-squares slope beside it; measure test with the case's factors 0.060, 0.031, 0.060 | held for the plan; fixed (the test gives local slopes 1.85 and 4.15 where least squares gives 3.0) |
