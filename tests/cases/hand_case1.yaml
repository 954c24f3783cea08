# Hand-checked CS-LD case (numbers worked by hand in tests/test_sizing.py):
# wT = gm/Cgs = 1e11 rad/s, Rin_fet = wT*Ls = 100 ohm, C_pad = (gm Ls - Rs Cgs)/Rs = 100 fF,
# Cg_total = 200 fF, Lg = 1/(w0^2 Cg_total) - Ls = 20.099 nH, Cd_total = 1/(w0^2 Ld) = 843.96 fF
f0: 2.45e9
Rs: 50.0
gm: 10.0e-3
Cgs: 100.0e-15
Ls: 1.0e-9
Ld: 5.0e-9
