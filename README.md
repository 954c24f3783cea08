# Olta — Open LNA Topology Audit

Which low-power LNA should a 2.45 GHz ISM receiver on **IHP SG13G2** start from? Olta sizes,
simulates, lays out and signs off two rivals on one specification, and ranks them:

- **CS-LD** (`blocks/cs_ld`): cascoded common-source LNA, inductive degeneration, LC tank load;
- **CR-LM** (`blocks/cr_lm`): complementary current-reuse common-source stage (cascoded) with an L-match;
- **bias mirror** (`blocks/bias_mirror`): 1:5 pmos mirror, common centroid, dummies, guard ring.

Only the 1.2 V `sg13_lv` nmos/pmos, the kit's MIM caps and rppd resistors. The current
verdict and every figure: [`docs/report.md`](docs/report.md); the hand analysis against the
brief: [`docs/milestone1.md`](docs/milestone1.md); one datasheet per block in `blocks/<b>/datasheet.md`.

## Status (first release, in progress)

- **Schematic sign-off over the full 45-corner PVT set** (`make corners`) and 200-run
  fixed-seed mismatch and process Monte Carlo (`make signoff-sch`): CS-LD meets every row; with
  the corrected measurements (worse IM3 side, the mirror held where each LNA uses it) **CR-LM
  misses IIP3 at ss/-40 C/1.08 V (-15.02 dBm)** and **the mirror misses its ratio and compliance
  where CR-LM uses it at ss/-40 C and ss/27 C, 1.08 V** (4.66 and 4.73 against 4.75: CR-LM's
  cascode-gate node vcn sits 0.20-0.23 V below a 1.08 V supply). All are in
  [`unmet.yaml`](unmet.yaml), the one list of figures not yet met. Thinnest passing margins
  (schematic): CS-LD f0 13 MHz (ff/-40 C/1.08 V), power 0.08 mW (ff/85 C/1.32 V), NF 0.62 dB
  (ss/85 C/1.08 V), IIP3 1.8 dB; CR-LM f0 35 MHz, IM3 slope 0.005 (validity row, ff/-40 C/1.2 V),
  power 0.25 mW, NF 0.62 dB; mu over 0.61-9.8 GHz 1.028 (CS-LD) and 1.019 (CR-LM), at the upper
  edge, where it falls towards 1 at every corner.
- CR-LM got an output LC tank (spiral LO to an RF-ground MIM CX, CO across; sized like seed
  step 5): without it the cascoded output peaked below 0.5 GHz. Its Rf sets both the input
  match and the reverse path, so S11 and S12 are traded against each other (see
  `blocks/cr_lm/params.yaml` reasons). S11 is measured as in use: output loaded by the 100 fF
  next stage only (the 50 ohm of the 2-port bench stays for S12/S22/mu).
- Layout: all three blocks DRC clean (full deck) and LVS matched; planted faults caught.
  The LNA layouts were made compact (cascode stack, tank cap under the inductor, TopMetal
  risers): extracted CS-LD went from 10.9 to 18.5 dB gain and 4.9 to 3.3 dB NF at tt.
- **Post-layout: CS-LD and the bias mirror meet every row after extraction** at the CI
  corners (tt, ss/85 C/1.08 V, ff/-40 C/1.32 V), and CS-LD still meets them in the schematic
  view with the same sizes. Extracted CS-LD was also run at all 45 PVT corners (short sweeps,
  2183 s on 6 jobs, re-run on the corrected measurements; `olta signoff --full --blocks cs_ld`
  does the same with full sweeps): all 585 rows pass; thinnest f0 2.349 GHz (ss/85 C/1.32 V),
  NF 3.79 dB (ss/85 C/1.08 V), power 0.92 mW (ff/85 C/1.32 V), IIP3 -12.39 dBm (ss/-40 C/1.08 V),
  mu 1.128 over 0.61-9.8 GHz. CS-LD's Lg, Cex and Cd were tuned on the worst of both views
  (`olta tune --view schematic extracted`: the extracted netlist is re-sized in place,
  `olta.verify.pexnet.resize`, then the layout is redrawn and re-extracted to confirm).
  Thinnest: f0 (schematic ff 2.555 GHz, extracted ss 2.347 GHz, window 2.33-2.57), NF
  extracted ss 3.80 dB (limit 4). The layout's ~45 fF on the tank node moves f0 by about
  -0.06 GHz; the MIM corner spread (+/-10 %) takes ~0.15 GHz of the window.
- **CR-LM does not meet S11 (and f0) after extraction (issue 12 open), and no size set of this
  topology within its datasheet can**: its L-match works onto R_in ~ Rf/(1+A) || the stage's
  other input losses (~1.8 kohm at tt, A = v(out)/v(in) ~ 2.7, match Q ~6), and the layout adds
  57 fF to its ~220 fF input (Cc bottom plates on gp ~17 fF, MIM top plates and the rfin track
  ~12 fF, the Mp gate's coupling to vdd/dp ~15 fF, the rest gate buses). For a lossless match
  the S11 a die shows on another view's match is fixed by the two input admittances alone
  (`benches.view_distance`): the drawn die shows -4.4 dB on the schematic's match, and the best
  one match gives both views is -9.5 dB (CS-LD: -14.3 and -20.2 dB). **`olta frontier`** (`make
  frontier`) measures what Rf, CR-LM's one knob on both rows, can buy: Rf swept on the schematic
  and on the drawn extraction (resized in place), the shared-match S11 at tt against the worst
  S12 (tt and ff/85 C/1.32 V, both views). The points lie on one line: each dB of shared S11 gained costs
  about 1.2 dB of S12 (`docs/report.md`, `docs/img/cr_lm_frontier.png`): at S12 = -30 dB the line gives
  about -10 dB of shared S11 at tt, before the ~5 dB the schematic S11 spreads over the corners.
  Variants drawn, DRC/LVS-checked, extracted and swept the same way this session moved the line
  by 1-3 dB only: Cc 2 -> 0.5 pF -10.8 dB at S12 -31.0 dB; a 5-turn LO (A 2.5 -> 3.1, S12 worse
  with it) -10.3 at -30.7; Mn/Mp 5/3 wider at the same current ~0.3 dB; plus 20 % current
  (0.90 mW at ff/85 C) ~1.5 dB; plus Cc 0.5 pF ~2.5-3 dB (-14.5 dB at -27.8, -13.7 at -28.3;
  the layout C on the input 57 -> ~45 fF). S12 at ff/85 C scales as about 1/(1+A), and A only
  reaches ~3.5 within 1 mW. Closing it takes a decision outside the sizes: a different CR-LM
  (an output stage that isolates the feedback node from port 2, or a much higher-gm input) or
  the S12 designer row (not the brief's). The sign-off test for CR-LM is a strict xfail.
- Gate resistance: kpex's poly R and the kit's rfmode RG (ngcon=2) overlap in part; shorting
  all extracted rfin resistors lowers CS-LD's NF by 0.2 dB, which bounds the double count
  (kept: pessimistic).
- Verdict (schematic and, provisionally, extracted): start from CS-LD.

## How each figure is measured

Benches in `olta/benches.py`, one deck per analysis, the block's one-source netlist and the
stated bench parts; every row's sense is the datasheet's (worst in-band S11 and NF, band-minimum
gain, maximum S12).

- **IIP3** (`iip3`): two tones at 2.44/2.46 GHz, 100 ns of settling, then a window of two
  periods of the 20 MHz beat. Tones and IM3 products are the exact Fourier integral of the
  piecewise-linear waveform through ngspice's own time points (printed to 16 digits; no
  `linearize`, no resampling), so a linear circuit through the whole path shows IM3 at about
  -143 dBc. IIP3 is taken from the **worse** IM3 product (2f1-f2 or 2f2-f1, which differ by up to
  3 dB through the stage's memory at the 20 MHz beat) against the mean fundamental, from the
  first 5 dB level pair whose slope on that side is 3 +/- 0.3; both sides are kept in the raw
  results (`IIP3_lo_dBm`, `IIP3_hi_dBm`, `IM3_slope_lo/hi`). Short (CI) and full time steps
  agree within 0.1 dB. Tests: a linear stand-in (`tests/cases/linear_lna.sp`) and a memoryless
  cubic with a closed-form IIP3 (`tests/cases/cubic_amp.sp`, within 0.1 dB).
- **Bandwidth**: the -3 dB edges (`f_3dB_lo_GHz`, `f_3dB_hi_GHz`) interpolated linearly in dB
  between the sweep points around the interpolated peak; within 1 % of a 1 MHz sweep (test).
- **Noise shares** (datasheets): each device's share of the band-integrated output noise
  *power*: ngspice's per-device `onoise_total_*` are rms volts, so shares are their squares over
  the square of the total; all shares add to 1 (`sum_all`), and at 290 K the source's share is
  1/F within 1 % (test).
- **The mirror in use**: besides its ratio at the nominal 0.5 V, the mirror's ratio and
  compliance are held at the output voltage each LNA gives it at the same corner (CS-LD: the MB
  diode, 0.36-0.55 V over the 45 corners; CR-LM: its cascode-gate node vcn, 0.69-0.90 V), read from that LNA's
  operating point (rows `ratio_in_<lna>`, `compliance_in_<lna>`); the users and their nets come
  from the netlists.
- **Stability**: mu, Rollett K and |Delta| over 0.61-9.8 GHz, the range over which the bench
  parts' and spirals' loss, fixed at 2.45 GHz, stays within a factor 2 of its sqrt(f) skin-effect
  value (`olta.passives.validity_band`); the minimum of mu over 0.1-20 GHz stays in the raw
  results (`mu_min_0p1_20GHz`) for information.
- **FOM** = OIP3 f0 / ((F-1) P) (seed `001_cf1599f7441f856d.txt`) with the measured f0 (gain
  peak) and F at 2.45 GHz. `FOM` (ranked) takes OIP3 = IIP3 + the in-use voltage gain into the
  100 fF next stage (a voltage ratio used as a power gain: the LNA drives a capacitive input);
  `FOM_50` takes OIP3 = IIP3 + |S21|^2 into 50 ohm, for comparison with published LNAs.

## Set up, run, test

```sh
make          # creates .venv, installs the project, runs the flow, writes the report
make test     # same set-up, then pytest (what CI runs: .ci/run)
```

Designer's verbs (each mirrors an `olta` sub-command, `.venv/bin/olta --help`):

| make | olta | what |
|---|---|---|
| `make char` | `olta char` | gm/ID sweeps (nmos/pmos, L 0.13/0.2/0.5 um, 3 finger widths, 5 corners), cached in `build/char` |
| `make size` | `olta size all` | seed 000 steps 1-7 as code; writes `blocks/*/params.yaml` (hand values; tuned values keep theirs and their reason) |
| | `olta size cs-ld --input F.yaml --json` | the sizing contract (keys `f0 Rs gm Cgs Ls Ld` suffice) |
| | `olta tune --write [--view schematic extracted]` | Nelder-Mead trim of a few sizes at the CI corners (on the worst of the given views), recorded with its reason |
| `make sim` / `make corners` | `olta sim` / `olta corners --full` | benches at tt / all 45 PVT corners, in parallel |
| `make mc` | `olta mc --runs 200` | fixed-seed mismatch Monte Carlo (`--stat`: process) |
| `make check` | `olta check` | every figure against the datasheet, table + `build/results/<block>.json` |
| `make rank` | `olta rank` | FOM table and the generated verdict |
| `make frontier` | `olta frontier` | CR-LM: Rf swept on schematic and extraction, shared-match S11 vs worst S12 (`build/results/frontier_cr_lm.json`) |
| `make layout drc lvs` | `olta layout/drc/lvs` | own gdstk layouts; kit KLayout DRC (full deck) and LVS |
| `make pex` / `make signoff` | `olta pex` / `olta signoff` | extraction and post-layout benches |
| `make report` | `olta report` | `docs/milestone1.md`, datasheets, `docs/report.md`, plots in `docs/img` |

## Layout of the code

`olta/pdk.py` (kit paths, corners), `char.py` (gm/ID), `sizing.py` + `params.py` (hand sizing
to sizes), `passives.py` (geometry-tied spiral model, bench-part models), `netlist.py` (one
source per block), `spice.py` + `benches.py` (ngspice benches), `flow.py` (corners, MC),
`spec.py` (datasheet checker), `frontier.py` (CR-LM's Rf trade in both views), `rank.py`, `report.py`, `plots.py`, `layout/` (generators),
`verify/` (DRC, LVS, ring check, extraction), `cli.py`.

Each block folder holds its topology (`<b>.sp`), design inputs (`design.yaml`), sizes
(`params.yaml`), datasheet spec (`spec.yaml`) and generated `datasheet.md`.

## Results on disk

`build/` (git-ignored) holds every build product. `olta check` writes
`build/results/<block>.json`: a list of rows `{block, view, corner, parameter, value, min,
max, unit, brief, margin, pass}`; `view` is `schematic`, `mmmc` (mismatch Monte Carlo),
`statmc` (process MC), `extracted` (the klayout-pex netlist) or `extracted-mmmc` (mismatch MC on
the extracted netlist). Every datasheet row is checked on both netlists; the `view: mc` rows
apply to every MC view. Raw figures per bench run are under `build/results/raw/<block>/<view>/` (besides the rows: both IM3 sides and
their slopes, the two tone levels, the -3 dB edges, where mu is lowest, the noise shares, K and |Delta|, both
FOMs, and for the mirror each LNA's `V_use_<lna>`);
`build/results/layout_checks.json` holds the last DRC / LVS / ring-check outcome per block.

## Post-layout sign-off

`olta signoff` (`make signoff`): layout, DRC (full deck), LVS, extraction (cached by layout
digest), every bench on the extracted netlist at tt, ss/85 C/1.08 V and ff/-40 C/1.32 V
(`--full`: all 45 corners, full sweeps), a fixed-seed mismatch MC on the extracted netlist
(`--runs`, default 20), then `olta check --require extracted extracted-mmmc`: a block whose
extraction failed has no extracted rows and fails as "not measured". `make` (`olta all`) runs the
schematic flow, then the sign-off, then the ranking and `docs/report.md`. The datasheets show
schematic and extracted side by side with the shift the parasitics cause; the ranking and the
verdict use the extracted figures when both LNAs have them (the report names the view used).

## CI

`.ci/run` = `make test` on a clean clone: hand sizing, gm/ID, passives, layout, DRC (full deck)
and LVS per block, planted layout faults (LVS/DRC), extraction and its planted open-gate fault,
short benches at tt + the two extreme CI corners and a 20-run mismatch MC on the schematic
(`tests/test_benches.py`), the same corners and a 10-run mismatch MC on the extracted netlists
with a planted routing-C fault (`tests/test_signoff.py`), and the checker. pytest ends with the
wall time per test module ("CI stage wall time"); `make bench` times the whole flow (a cold
extraction and the post-layout benches included) into `docs/bench.md`.

Measured with `taskset -c 0,1 .ci/run` on a clean clone of this tree (2 cores, the other 6
busy with an extracted 45-corner run): 85 passed, 1 strict xfail, 30.2 min in all (set-up 54 s);
test_signoff 914 s, test_drc_lvs 315 s, test_pex 257 s, test_frontier 187 s (the cr_lm
extraction, then shared by test_pex and test_signoff through the layout-digest cache),
test_benches 69 s, the rest under 8 s (test_measurements 3 s on top of the shared CI results).
`.ci/run` ends by printing [`unmet.yaml`](unmet.yaml), the one list of figures not yet met.
`make bench` on 2 jobs (cold extraction, CI forms): 1249 s, per stage in
[`docs/bench.md`](docs/bench.md) (measured before the measurement corrections; the benches' cost
is unchanged).
`tests/test_signoff.py::test_extracted_view_meets_every_row[cs_ld|cr_lm]` is the sign-off gate:
it fails while an extracted LNA misses a datasheet row (it is currently marked strict xfail for
issue 12, so CI stays green while the gap is open and turns red the day that mark is stale; its rows are in `unmet.yaml`).

## Where the tools come from

- ngspice 45 with the IHP OSDI models (`psp103.osdi`, `psp103_nqs.osdi`, `r3_cmc.osdi`,
  `mosvar.osdi`): on the machine; models under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`.
- KLayout 0.30 and the kit's `run_drc.py` / `run_lvs.py` under
  `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech`, run with `/opt/eda/bin/python`: on the machine.
- `PDK_ROOT` defaults to `/opt/pdk`; `$PDK` (sky130A here) is never used.
- Python 3.11 packages from PyPI, installed by `make`: numpy, scipy, matplotlib, pyyaml,
  gdstk, klayout, scikit-rf, pytest. klayout-pex (extraction) goes into its own Python 3.12
  venv `.venv-kpex`. Every package named in the brief is served; none was replaced.

## Bench parts (the only ideal or off-chip elements)

Ports and sources, the 1.2 V supply, IREF (16 uA), the 100 fF next-stage load, and lumped
models with loss of: a 22 pF 0402 DC block (ESR 0.2 ohm, ESL 0.4 nH), the 0402 wire-wound
off-chip Lg (Q = 40 at 2.4 GHz, 0.11 pF self-capacitance), the gold bond wire Ls (1 nH/mm,
skin-effect R), and the RF pad (80 um TopMetal2 over a Metal1 shield). The on-chip spiral is a
pi model computed from its drawn geometry (`olta/passives.py` states formulas, sources and
expected errors).
