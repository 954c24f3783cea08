# The method's own validations

Written by `olta validate --suites kpex_launcher --jobs 1` at `6958ce5` (2026-12-21 11:42 UTC). Each row's last cell is the sha256 of its inputs (olta/validate.py: the kit and simulator, each block's sources, the extraction's stamp where the row runs on one, the olta code it runs). CI recomputes every digest (tests/test_validation.py) and fails on a row whose inputs changed since this run: `make validate` renews them (`make` runs it as one of its stages).

| validation | what | result | figures | inputs (sha256) |
|---|---|---|---|---|
| kpex_launcher/bias_mirror | the mirror's layout as olta cuts it through kpex's own command, kpex's own with kpex_run's item 4 alone and kpex_run (olta.verify.kpex_check): the last two the same CSV netlist line for line and the same SPICE netlist but for device order and names; kpex's own and kpex_run the same SPICE netlist once element names and terminal node numbers are taken out | pass | the three agreements hold on 3961 CSV lines and 32 devices; wall time own 55 s, ordered 56 s, ours 29 s | `d21dc17bb03527f6089557d8e571aa0e7dbb17b81f055757659accb87b196f1e` |
