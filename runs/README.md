# Recorded runs

Made by make targets from signoff's own benches, committed with their generator named here;
failures are recorded too. Each says whether it ran on the schematic or on the drawn leaves'
extraction (fingers folded, make extract). "Seven leaves" means the final circuit, every leaf
drawn and extracted, with the redesigned follower (450/0.15 um, 20 um rppd sink, the pull-up on
pdb) and the trim table of the rule from DC sweeps (tt 10, ss_cold 8, ff_hot 9). The first four
entries are im3_slope's attempts on earlier circuits, and bias_drift_before.csv the run that
located the bias drift; they describe the circuits they name. The follower's before records
describe the follower before its redesign.

- `trim_sweep.csv`, `trim_sweep.log`: `make trim-sweep` (bench trim_sweep, `python3 -m trim.check
  --all`), two tones at -25 dBm at every code at tt, ss_cold and ff_hot; schematic, first circuit,
  2026-12-23. It is also im3_slope's first attempt (the first circuit).
- `im3_attempt2.csv`: bench trim_slopes at tt (`python3 -m trim.check --all --slopes`), schematic,
  2026-12-24: M3r 46 fingers on S, the first follower. Its slope columns are IM3 against the tone
  (a cubic product reads 2), as the file's header says.
- `im3_attempt3.csv`: the same bench at the three corners, schematic, 2026-12-24: the follower with
  its resistive sink.
- `bias_drift_before.csv`: the bias_drift bench (`python3 -m benches.bias_drift`, the commands of
  `make bias-drift` at tt and the two inductor-DC crossings), extracted, 2026-12-24, before the
  slow gate feeds: the DC of g1, vg1, g3, vaux, S, mid, cas, d and RFOUT, each the mean of a
  coherent 50 ns window slid through a 310 ns two-tone run at -25 dBm, with each window's floor,
  at the tabled code and code 0. It located the drift (design notes, R9).
- `trim_slopes.csv`, `trim_slopes.log`: `make trim-slopes`, seven leaves, 2026-12-25: IIP3 at
  -25 dBm and each side's local IM3 slopes at every code, at the three corners and the six
  crossings ('floor' where a product stands within 10 dB of its run's floor). The trim bench's
  row trim_near_best reads it. Its 'tabled' column marks trim/codes.csv's code. The runs
  started while the table was being remade, so the log's tabled_code lines name the table that
  each run began with. The crossings ran as three signoff sim processes side by side (two with
  --out build/signoff/xts2 and xts3); the lines of ff_lowv_hot and ss_highv_cold are their
  benches' own command.log, since their process was stopped after them.
- `model_codes.csv`: `make trim` (bench trim, `python3 -m trim.search --bench`), seven leaves,
  2026-12-25: the model at every code and corner (M1's and M3's currents and g1 to g3, the model's
  IIP3 at -25 dBm of both sides and its predicted IM3 slope).
- `trim_check.csv`, `trim_check.log`: `make trim-check` (bench trim_check, `python3 -m trim.check
  --neighbours --slopes`), seven leaves, 2026-12-25: the tabled code and its neighbours at -30,
  -25 and -20 dBm at tt and ss_cold.
- `im5_nodes.csv`, `im5_nodes.log`: `make im5-nodes`, IM3 and IM5 of the core's nodes at -20 dBm
  per tone, at the tabled code and at code 0; seven leaves, 2026-12-25.
- `crossings.csv`, `crossings.log`: `make crossings` (crossings/rosds_crossings.toml, recorded by
  `python3 -m crossings.record`), seven leaves, 2026-12-25.
- `curves_small_signal_CORNER.csv`, `curves_im3_CORNER.csv`, `curves.log`: `make curves` (bench
  curves, `python3 -m benches.curves`), tt, ss_cold, ff_hot at the tabled codes, seven leaves,
  2026-12-25.
- `im3_orders.csv`, `im3_orders_points.csv`, `im3_orders.log`: `make im3-orders` (benches
  im3_orders and im3_orders_code0, `python3 -m benches.im3_orders`), seven leaves, 2026-12-25, at
  tt: two tones at seven powers from -35 to -20 dBm at the tabled code and two codes either side
  and at code 0, each IM3 phasor turned by the output tones' phases, the transistors' and the
  model's, fitted as A^3, A^5 and A^7 terms (`im3_orders.csv`: the A^3 term's IIP3 and angle, the
  higher terms' share of it at -25 dBm, and the IIP3 at -25 dBm; `model_cubic` is the cubic
  Volterra product). The model's side of the datasheet's model against transistors plot.
- `bias_drift.csv`, `bias_drift.log`: `make bias-drift`, seven leaves, 2026-12-25: tt, ss_cold,
  ff_hot and the two inductor-DC crossings, the DC of the bias nodes through a two-tone run and
  each window's floor.
- `iip3_temp.log`, `iip3_code0.log`: `make iip3-temp`, seven leaves, 2026-12-25: two_tone at tt's
  code 10 at -40, 0, 27, 55 and 85 C, and mds_corners (`python3 -m benches.two_tone --code0`) at
  the three corners: the tabled code and code 0 side by side, and their difference.
- `iip3_band.csv`, `iip3_band.log`: `make iip3-band` (bench iip3_band, `python3 -m
  benches.power_down --band`), seven leaves, 2026-12-25: two tones at -25 dBm at tt's tabled code
  and its neighbours, and M3's drain current at each operating point. The power_down bench reads
  it for the IIP3 band of its bounds on M3's current and g3.
- `ramp_pd_low.log`: `make power-up` (bench ramp_pd_low, `python3 -m benches.power_down
  --pd-low`), seven leaves, 2026-12-25: a 20 us supply ramp with pd low throughout, the time after
  VDD reaches 95% until M1's and M3's currents, g1, g3 and cas hold within the wake-up's bounds,
  at each corner.
- `wake_tones.log`: `make wake-tones` (bench wake_tones, `python3 -m benches.power_down --tones`),
  seven leaves, 2026-12-25: two tones at -25 dBm from 2 us after pd falls, at tt, against the
  settled circuit's.
- `sf_buf_twotone_before.csv`, `.log` and `sf_buf_twotone_after.csv`, `.log`: `make follower-tones
  FOLLOWER_RECORD=before` and `=after` (bench sf_buf_tones of signoff/sf_buf.toml), sf_buf's own
  extraction alone at tt, ss_cold and ff_hot, 2026-12-25: two tones at d's -20 dBm level from the
  drain tank into 150 fF, the follower's IM3 and IM5 against its own tones, its current and out's
  DC level. Before is the 450/0.13 um follower with the 16 um rppd sink, after the 450/0.15 um
  one with the 20 um sink and the pull-up; each file lists its circuit.
- `sf_buf_attempts.csv`: the same bench on trial netlists of sf_buf, schematic with estimated
  wiring capacitance, 2026-12-25: the follower's three recorded attempts and the bounds that
  decided them (no wiring, an ideal sink, a current sink beside the rppd).
- `sf_buf_out_caps.txt`: out's wiring capacitance by neighbour (Magic's extraction) and by layer
  (layout/net_caps.py, a geometric estimate), before and after the redraw, 2026-12-25.
