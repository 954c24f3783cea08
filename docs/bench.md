# Flow wall time

`olta bench --cold --jobs 2` at commit 9395d94, 2026-12-17 16:09 UTC: 2 jobs, x86_64, 2 cores available; 20-run MC per view; extraction forced (--cold).

| stage | wall s |
|---|---|
| char | 10.6 |
| corners | 59.9 |
| mc | 9.9 |
| layout | 0.8 |
| drc | 81.0 |
| lvs | 16.4 |
| pex | 540.6 |
| post-layout corners | 125.8 |
| post-layout mc | 13.2 |
| frontier | 15.0 |
| cost side by side | 510.7 |
| **total** (stages above the cost table) | 875.4 |

## One bench set at tt: schematic, reduced extracted, full extracted

Every bench of the block once at tt (`olta.flow.measure`, CI form: for an LNA ac/noise, sp, the two two-tone transients side by side and op; for the mirror its DC sweep and its in-use op runs), all sets of this table in one run (`olta.flow.reduction_check`), wall seconds of each set; the full netlist's transients run under KLU (olta.flow.KLU), the others under ngspice's default SPARSE. The agreement column is the gate of `tests/test_reduce.py` on these same figures.

| block | schematic s | reduced extracted s | ratio to schematic | full extracted s | ratio to schematic | R / C / devices, full -> reduced | agreement |
|---|---|---|---|---|---|---|---|
| bias_mirror | 0.5 | 0.5 | 1.02 | 1.0 | 2.1 | 283 / 1588 / 16 -> 17 / 49 / 3 | every figure within its tolerance |
| cs_ld | 15.3 | 24.2 | 1.59 | 305.4 | 20.0 | 2690 / 12302 / 40 -> 114 / 503 / 14 | every figure within its tolerance |
| cr_lm | 30.2 | 51.5 | 1.71 | 506.9 | 16.8 | 4965 / 19182 / 68 -> 344 / 1006 / 39 | every figure within its tolerance |
