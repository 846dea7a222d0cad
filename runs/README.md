# Recorded runs

Made by make targets from signoff's own benches, committed with their generator named here;
failures are recorded too. Each says whether it ran on the schematic or on the drawn leaves'
extraction (fingers folded, make extract).

- `trim_sweep.csv`, `trim_sweep.log`: `make trim-sweep` (bench trim_sweep, `python3 -m trim.check
  --all`), two tones at -25 dBm at every code at tt, ss_cold and ff_hot; schematic, first circuit,
  2026-12-23. It is also im3_slope's first attempt (the first circuit).
- `im3_attempt2.csv`: bench trim_slopes at tt (`python3 -m trim.check --all --slopes`), schematic,
  2026-12-24: M3r 46 fingers on S, the first follower. Its slope columns are IM3 against the tone
  (a cubic product reads 2), as the file's header says.
- `im3_attempt3.csv`: the same bench at the three corners, schematic, 2026-12-24: the follower with
  its resistive sink.
- `trim_slopes.csv`, `trim_slopes.log`: `make trim-slopes` on the final circuit, extracted,
  2026-12-24: IIP3 at -25 dBm and each side's local IM3 slopes at every code and corner ('floor'
  where a product stands within 10 dB of its run's floor). The trim target is calibrated on it.
- `crossings.csv`, `crossings.log`: `make crossings` (crossings/rosds_crossings.toml, recorded by
  `python3 -m crossings.record`), extracted, 2026-12-24.
- `im5_nodes.csv`, `im5_nodes.log`: `make im5-nodes`, IM3 and IM5 of the core's nodes at -20 dBm
  per tone, at the tabled code and at code 0; extracted, 2026-12-24.
- `curves_small_signal_CORNER.csv`, `curves_im3_CORNER.csv`, `curves.log`: `make curves` (bench curves, `python3 -m
  benches.curves`; this record from the same commands, run before the target was written), tt, ss_cold, ff_hot at the tabled codes, extracted, 2026-12-24.
- `model_codes.csv`: `make trim` (bench trim, `python3 -m trim.search --bench`), extracted,
  2026-12-24: the model at every code and corner (M1's and M3's currents and g1 to g3, the model's
  IIP3 of both sides and its predicted IM3 slope), the model's side of the datasheet's model
  against transistors plot.
- `trim_check.csv`, `trim_check.log`: `make trim-check` (bench trim_check, `python3 -m trim.check
  --neighbours --slopes`), extracted, 2026-12-24: the tabled code and its neighbours at -30, -25
  and -20 dBm at tt and ss_cold. tt's code 10 is the best of 9 to 11 (the products within 10 dB of
  the floor at -30 dBm give no slope); at ss_cold code 10 reads 0.51 dB above the tabled 9
  (3.90 against 3.39 dBm, slopes 2.87 and 2.84).
