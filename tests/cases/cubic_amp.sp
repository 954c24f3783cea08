* A memoryless cubic amplifier for the IIP3 processing test: the 50 ohm termination makes
* v(in) = EMF/2 of a matched 50 ohm source, and v(out) = A1 v(in) + A3 v(in)^3, whose
* two-tone IIP3 has the closed form A_ip3^2 = 4/3 |A1/A3| at v(in) (see tests/test_measurements.py).
.subckt cubic_amp in out
Rterm in 0 50
Bnl out 0 V = {A1}*v(in) + {A3}*v(in)*v(in)*v(in)
Rload out 0 1k
.ends cubic_amp
