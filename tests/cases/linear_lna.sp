* A linear stand-in for an LNA with cs_ld's pins, for the two-tone bench's own test: every
* element is linear (R, C, a VCCS), so any IM3 the bench reports is a processing artefact.
* Input about 600 ohm || 300 fF like the real block's, ~5 mS into a 2 kohm || 200 fF load.
* b0..b5: cs_ld's code pins, left open here (the bench drives them; nothing inside uses them)
.subckt cs_ld rfin src out vdd vss iref b0 b1 b2 b3 b4 b5
Rin rfin vss 600
Cin rfin vss 300f
Gm out vss rfin vss 5m
Rl out vdd 2k
Cl out vdd 200f
Rsrc src vss 1
Rref iref vss 10k
.ends cs_ld
