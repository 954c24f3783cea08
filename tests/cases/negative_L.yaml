f0: 2.45e9
gm: 5.0e-3
Cgs: 10.0e-15
Ls: -1.0e-9
Ld: 5.0e-9
