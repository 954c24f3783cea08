# gm and Cgs given but no Ls: sizing must refuse with a one-line error
f0: 2.45e9
gm: 5.0e-3
Cgs: 10.0e-15
Ld: 5.0e-9
