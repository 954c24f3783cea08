# Hand-checked CR-LM case with source degeneration (numbers worked in tests/test_sizing.py):
# pair gm 20 mS, Cgs 200 fF -> nmos gm 10 mS, Cgs 100 fF: wT = 1e11 rad/s; Ls_n = 1 nH gives the
# gate Z = 100 ohm - j 634.2 ohm at 2.45 GHz, G = 100/(100^2 + 634.2^2) = 0.2426 mS; the feedback
# makes up the rest of 1/R_in = 1/700 ohm.
f0: 2.45e9
Rs: 50.0
gm: 20.0e-3
Cgs: 200.0e-15
Ls_n: 1.0e-9
R_in: 700.0
