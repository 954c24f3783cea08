# CR-LM case with source degeneration and round inputs. olta.sizing splits the pair's gm 20 mS
# and Cgs 200 fF equally: nmos gm 10 mS, Cgs 100 fF, wT = gm/Cgs = 1e11 rad/s. The gate figures
# that tests/test_sizing.py asserts were computed with a short Python script (math and cmath
# only, not olta.sizing) from the degenerated stage's input impedance (LNA Design, section III)
# at w0 = 2 pi f0: Z = 1/(j w0 Cgs) + j w0 Ls_n + gm Ls_n/Cgs = 100 - j634.2 ohm,
# G = Re(1/Z) = 100/(100^2 + 634.2^2) = 0.2426 mS. The feedback makes up the rest of
# 1/R_in = 1/700 ohm.
f0: 2.45e9
Rs: 50.0
gm: 20.0e-3
Cgs: 200.0e-15
Ls_n: 1.0e-9
R_in: 700.0
