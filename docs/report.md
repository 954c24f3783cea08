# Olta report: which 2.45 GHz LNA to start from

| figure | cs_ld tt | cs_ld worst (ss_85C_1.08V) | cr_lm tt | cr_lm worst (ss_85C_1.08V) |
|---|---|---|---|---|
| gain_min_dB | 21.3 | 19 | 24.2 | 23.3 |
| NF_max_dB | 2.56 | 3.27 | 2.65 | 3.15 |
| S11_max_dB | -15 | -14.6 | -11.9 | -10.2 |
| IIP3_dBm | -9.61 | -10.2 | -12.4 | -12.3 |
| P_mW | 0.66 | 0.518 | 0.629 | 0.537 |
| BW_3dB_MHz | 380 | 340 | nan | nan |
| f_peak_GHz | 2.44 | 2.38 | 0.16 | 0.14 |
| S12_max_dB | -39.2 | -39.6 | -29.7 | -30.1 |
| mu_min | 1.01 | 1.01 | 1.02 | 1.02 |
| FOM | 72.7 | 36.6 | 71.7 | 56.2 |

- cs_ld: 3 corners; datasheet rows failing: none
- cr_lm: 3 corners; datasheet rows failing: S12, band_in_3dB, bandwidth, f0

**Verdict:** Start from CS-LD because cs_ld fails no row of its datasheet while cr_lm fails S12, band_in_3dB, bandwidth, f0; worst-corner FOM 36.60 vs 56.22 (typical 72.69 vs 71.69); -10.21 vs -12.32 dBm IIP3 at the worst corner; 0.52 vs 0.54 mW at the worst corner.

![bias_mirror_layout](img/bias_mirror_layout.png)
![bias_mirror_mmmc_hist](img/bias_mirror_mmmc_hist.png)
![cr_lm_corner_spread](img/cr_lm_corner_spread.png)
![cr_lm_layout](img/cr_lm_layout.png)
![cr_lm_mmmc_hist](img/cr_lm_mmmc_hist.png)
![cr_lm_rf_corners](img/cr_lm_rf_corners.png)
![cs_ld_corner_spread](img/cs_ld_corner_spread.png)
![cs_ld_layout](img/cs_ld_layout.png)
![cs_ld_mmmc_hist](img/cs_ld_mmmc_hist.png)
![cs_ld_rf_corners](img/cs_ld_rf_corners.png)
![gmid_curves](img/gmid_curves.png)
![gmid_steps](img/gmid_steps.png)
