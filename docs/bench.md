# Flow wall time

`olta bench` on 2 jobs, x86_64, 2 cores available; 20-run MC per view; extraction forced (--cold).

| stage | wall s |
|---|---|
| char | 1.1 |
| corners | 32.9 |
| mc | 5.3 |
| layout | 0.4 |
| drc | 128.2 |
| lvs | 8.6 |
| pex | 244.8 |
| post-layout corners | 682.6 |
| post-layout mc | 82.4 |
| frontier | 62.7 |
| **total** | 1249.0 |
