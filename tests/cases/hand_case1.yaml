# CS-LD case with round inputs. The expected values that tests/test_sizing.py asserts were
# computed with a short Python script (math module only, not olta.sizing) from the closed
# forms of LNA Design, section IV steps 2, 3 and 5, at the inputs below (w0 = 2 pi f0):
# wT = gm/Cgs = 1e11 rad/s, Rin_fet = wT*Ls = 100 ohm, C_pad = (gm Ls - Rs Cgs)/Rs = 100 fF,
# Cg_total = Cgs + C_pad = 200 fF, Lg = 1/(w0^2 Cg_total) - Ls = 20.099 nH,
# Cd_total = 1/(w0^2 Ld) = 843.99 fF
f0: 2.45e9
Rs: 50.0
gm: 10.0e-3
Cgs: 100.0e-15
Ls: 1.0e-9
Ld: 5.0e-9
