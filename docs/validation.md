# The method's own validations

Written by `olta validate --jobs 4` at `b6d1c59` (2026-12-21 13:05 UTC). Each row's last cell is the sha256 of its inputs (olta/validate.py: the kit and simulator, each block's sources, the extraction's stamp where the row runs on one, the olta code it runs). CI recomputes every digest (tests/test_validation.py) and fails on a row whose inputs changed since this run: `make validate` renews them (`make` runs it as one of its stages).

| validation | what | result | figures | inputs (sha256) |
|---|---|---|---|---|
| reduction/bias_mirror | every bench at tt (the two-tone included) on the reduced extracted netlist against the full one with its parallel R and C merged, at the die's code: pexreduce.agreement's tolerances | pass | nearest its tolerance: V_headroom 0.255643 against 0.255661 (0.01 of it); full 6 s, reduced 2 s | `acc532077d495d4b4b3033e76becbe9d316d0b47620d82a936a41e442941f78b` |
| reduction/cs_ld | every bench at tt (the two-tone included) on the reduced extracted netlist against the full one with its parallel R and C merged, at the die's code: pexreduce.agreement's tolerances | pass | nearest its tolerance: f_peak_GHz 2.44015 against 2.43988 (0.55 of it); full 582 s, reduced 198 s | `7f7b4696b0142f26f7d45393d798fca0ad403197082822bac7415debf690f46a` |
| reduction/cr_lm | every bench at tt (the two-tone included) on the reduced extracted netlist against the full one with its parallel R and C merged, at the die's code: pexreduce.agreement's tolerances | pass | nearest its tolerance: f_peak_GHz 2.44229 against 2.44217 (0.24 of it); full 890 s, reduced 249 s | `e22b59ff6b5be56f11124a3d319e495845e61148c1652632cab25769c92ea38a` |
| reduction/tank_bank_cs_ld | every bench at tt (the two-tone included) on the reduced extracted netlist against the full one with its parallel R and C merged, at the die's code: pexreduce.agreement's tolerances | pass | nearest its tolerance: Q_min 59.801 against 59.5436 (0.43 of it); full 177 s, reduced 6 s | `4f9971cdbdc3ec197892e2cffc0cc4edcaafef3b8415ff8ac7be19706f757864` |
| reduction/tank_bank_cr_lm | every bench at tt (the two-tone included) on the reduced extracted netlist against the full one with its parallel R and C merged, at the die's code: pexreduce.agreement's tolerances | pass | nearest its tolerance: Q_min 46.2158 against 46.0335 (0.40 of it); full 199 s, reduced 6 s | `668c8e632339b5e4fd80d52934d3ea85df2086951feddcd47d1f804212d00bea` |
| klu_sparse/cs_ld | the reduced CS-LD's two-tone at tt, lower tone level: KLU (the flow's solver for an extracted netlist) against ngspice's default SPARSE, its own op; tones and IM3 within 0.01 dB, IIP3 and tone gain within 0.01 dB | pass | largest difference im3_hi 5.2e-08 dB (tolerance 0.01 dB) at -40 dBm per tone; IIP3 -9.045 dBm (KLU), -9.045 (SPARSE) | `01d67f8cad53090aef650c8ccbad8c1e11eacc9ba134577df3388fde474b2477` |
| kpex_launcher/bias_mirror | the mirror's layout as olta cuts it through kpex's own command, kpex's own with kpex_run's item 4 alone and kpex_run (olta.verify.kpex_check): the last two the same CSV netlist line for line and the same SPICE netlist but for device order and names; kpex's own and kpex_run the same SPICE netlist once element names and terminal node numbers are taken out | pass | the three agreements hold on 3961 CSV lines and 32 devices; wall time own 49 s, ordered 49 s, ours 23 s | `4cacbaf8e4b8366fd4a08e43c1d38aaa308de3b5ceda2a02a8f4113744d7d532` |
| bank_compact/tank_bank_cs_ld | C and Q at every code, tt (olta.benches.bank): the compact bank (each schematic MIM's drawn cells merged into one m= device, then reduced: olta.verify.pexmim) against the bank's own reduced extracted netlist, within pexmim.COMPACT_TOL; every drawn MIM cell merged | pass | largest relative difference per code: C 1.8e-06 (tolerance 0.005), Q 0.0012 (tolerance 0.01); 63 MIM cells merged; 21 devices against the reduced netlist's 78 | `9faae3e4cdc0e621084b9cdab47995b9e58daeb7e971c14eb55e5ce646d3cc69` |
| bank_compact/tank_bank_cr_lm | C and Q at every code, tt (olta.benches.bank): the compact bank (each schematic MIM's drawn cells merged into one m= device, then reduced: olta.verify.pexmim) against the bank's own reduced extracted netlist, within pexmim.COMPACT_TOL; every drawn MIM cell merged | pass | largest relative difference per code: C 2.1e-06 (tolerance 0.005), Q 0.0022 (tolerance 0.01); 63 MIM cells merged; 22 devices against the reduced netlist's 79 | `b6bb54988d94d0ddb49610aff402a48bfb7df7d38b7554e5c99048160c36ebc7` |
| bank_op_schematic/tank_bank_cs_ld | the bank bench's plain Newton op against its deck with the benches' gmin stepping, on the schematic at the CI corners: the decks differ in `set noopiter` alone; C and Q at every code within 1e-09 (relative), each switch's VDS within 1 nV | pass | 3 corner(s): largest relative difference C 0, Q 0 (tolerance 1e-09); switch VDS 0 nV (tolerance 1 nV) | `db9f7f1d216cf9f4b14059b71da8a6ef65fc3a9a2de9bf9316e117036718e9fa` |
| bank_op_extracted/tank_bank_cs_ld | the bank bench's plain Newton op against its deck with the benches' gmin stepping, on the reduced extracted netlist at tt: the decks differ in `set noopiter` alone; C and Q at every code within 1e-09 (relative), each switch's VDS within 1 nV | pass | 1 corner(s): largest relative difference C 0, Q 0 (tolerance 1e-09); switch VDS 0 nV (tolerance 1 nV) | `891bd7596283bdf61dd7e94e85cc5659dc045d9735adb3ede2dca5d149bca07c` |
| bank_op_schematic/tank_bank_cr_lm | the bank bench's plain Newton op against its deck with the benches' gmin stepping, on the schematic at the CI corners: the decks differ in `set noopiter` alone; C and Q at every code within 1e-09 (relative), each switch's VDS within 1 nV | pass | 3 corner(s): largest relative difference C 0, Q 0 (tolerance 1e-09); switch VDS 0 nV (tolerance 1 nV) | `e4c1bd5ca01fc28c5a37d6c14a5df501e0776b679c156b5d225e04609dddcb80` |
| bank_op_extracted/tank_bank_cr_lm | the bank bench's plain Newton op against its deck with the benches' gmin stepping, on the reduced extracted netlist at tt: the decks differ in `set noopiter` alone; C and Q at every code within 1e-09 (relative), each switch's VDS within 1 nV | pass | 1 corner(s): largest relative difference C 0, Q 0 (tolerance 1e-09); switch VDS 0 nV (tolerance 1 nV) | `e95e45eea7755eb27538be8b507ecbd892582daa1721d847751534c6b23d5e8c` |
| settle/cs_ld | the two-tone at tt (schematic, the die's trimmed code) after the datasheet's settling (conditions.two_tone.settle_ns) against after twice it: IIP3 within 0.01 dB, or lower (the safe side) by at most 0.1 dB; the IM3 slope within 0.01, or 0.02 where IIP3 reads lower | pass | IIP3 -10.0562 dBm after 70 ns, -10.0436 after 140 ns; IM3 slope 2.8981, 2.9010 (code 28) | `2a46a19e38699a16fd2a9873b21b8478252d1d628bc637ed7c3a2dcb02bb85fc` |
| settle/cr_lm | the two-tone at tt (schematic, the die's trimmed code) after the datasheet's settling (conditions.two_tone.settle_ns) against after twice it: IIP3 within 0.01 dB, or lower (the safe side) by at most 0.1 dB; the IM3 slope within 0.01, or 0.02 where IIP3 reads lower | pass | IIP3 -9.8392 dBm after 100 ns, -9.7654 after 200 ns; IM3 slope 3.0085, 3.0028 (code 46) | `05d6179f7bd9896833c5bcacd3c6a4dd671ceea08185d2df552a40d67722e1bd` |
| trim_search/cs_ld | the trim's search (olta.trim.search) against every code swept in one run, on the schematic at tt, ss, ff and both spiral-error dies (the trim's temperature and supply): the same code, its f0 within 0.01 MHz, fewer codes swept | pass | the full sweep's code at each of 5 dies: tt_27C_1.2V 28 (14 of 64 swept), ss_27C_1.2V 24 (13 of 64 swept), ff_27C_1.2V 33 (13 of 64 swept), tt_27C_1.2V_L-5pct 33 (13 of 64 swept), tt_27C_1.2V_L+5pct 23 (13 of 64 swept); f0 within 0 MHz | `d68650bd144c1aee50fafb6d230b593b5dab1ee2bd5879571f04cb176f2ba734` |
| trim_search/cr_lm | the trim's search (olta.trim.search) against every code swept in one run, on the schematic at tt, ss, ff and both spiral-error dies (the trim's temperature and supply): the same code, its f0 within 0.01 MHz, fewer codes swept | pass | the full sweep's code at each of 5 dies: tt_27C_1.2V 46 (13 of 64 swept), ss_27C_1.2V 38 (13 of 64 swept), ff_27C_1.2V 56 (13 of 64 swept), tt_27C_1.2V_L-5pct 53 (14 of 64 swept), tt_27C_1.2V_L+5pct 40 (13 of 64 swept); f0 within 0 MHz | `c4b177d92bcfb2131595f2097cb8601e471ecd8228e65dbe2bd4232841b46e3c` |
