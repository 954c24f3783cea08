# Flow wall time

`olta bench --cold --jobs 2` at commit 92f30de, 2026-12-17 11:22 UTC: 2 jobs, x86_64, 2 cores available; 20-run MC per view; extraction forced (--cold).

| stage | wall s |
|---|---|
| char | 6.9 |
| corners | 42.0 |
| mc | 6.0 |
| layout | 0.6 |
| drc | 135.1 |
| lvs | 10.3 |
| pex | 339.7 |
| post-layout corners | 762.5 |
| post-layout mc | 123.6 |
| frontier | 114.4 |
| **total** | 1542.7 |
