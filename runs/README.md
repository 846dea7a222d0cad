# Recorded runs

Made by make targets, each from signoff's own benches on the schematic (no leaf drawn yet);
committed with their generator named here. Failures are recorded too.

- `trim_sweep.csv`, `trim_sweep.log`: `make trim-sweep` (bench trim_sweep, `python3 -m trim.check --all`):
  two tones at -25 dBm at every trim code at tt, ss_cold and ff_hot; the column tabled marks
  trim/codes.csv's code. It covers what `make trim-check` (the tabled code and its neighbours,
  DR-10) records, and more. Run of 2026-12-23.
