# Olta report: which 2.45 GHz LNA to start from

| figure | cs_ld tt | cs_ld worst (ss_85C_1.08V) | cr_lm tt | cr_lm worst (ss_85C_1.08V) |
|---|---|---|---|---|
| gain_min_dB | 21.3 | 19 | 24.2 | 23.3 |
| NF_max_dB | 2.56 | 3.27 | 2.65 | 3.15 |
| S11_max_dB | -15 | -14.6 | -11.9 | -10.2 |
| IIP3_dBm | -9.64 | -10.3 | -12.6 | -12.5 |
| P_mW | 0.66 | 0.518 | 0.629 | 0.537 |
| BW_3dB_MHz | 380 | 340 | nan | nan |
| f_peak_GHz | 2.44 | 2.38 | 0.16 | 0.14 |
| S12_max_dB | -39.2 | -39.6 | -29.7 | -30.1 |
| mu_min | 1.01 | 1.01 | 1.02 | 1.02 |
| FOM | 71.5 | 35.6 | 68.2 | 53.4 |

- cs_ld: 3 corners; datasheet rows failing: none
- cr_lm: 3 corners; datasheet rows failing: S12, band_in_3dB, bandwidth, f0

**Verdict:** Start from CS-LD because cs_ld fails no row of its datasheet while cr_lm fails S12, band_in_3dB, bandwidth, f0; worst-corner FOM 35.59 vs 53.41 (typical 71.55 vs 68.22); -10.28 vs -12.52 dBm IIP3 at the worst corner; 0.52 vs 0.54 mW at the worst corner.

![bias_mirror_layout](img/bias_mirror_layout.png)
![bias_mirror_mmmc_hist](img/bias_mirror_mmmc_hist.png)
![bias_mirror_statmc_hist](img/bias_mirror_statmc_hist.png)
![cr_lm_corner_spread](img/cr_lm_corner_spread.png)
![cr_lm_layout](img/cr_lm_layout.png)
![cr_lm_mmmc_hist](img/cr_lm_mmmc_hist.png)
![cr_lm_rf_corners](img/cr_lm_rf_corners.png)
![cr_lm_statmc_hist](img/cr_lm_statmc_hist.png)
![cs_ld_corner_spread](img/cs_ld_corner_spread.png)
![cs_ld_layout](img/cs_ld_layout.png)
![cs_ld_mmmc_hist](img/cs_ld_mmmc_hist.png)
![cs_ld_rf_corners](img/cs_ld_rf_corners.png)
![cs_ld_statmc_hist](img/cs_ld_statmc_hist.png)
![gmid_curves](img/gmid_curves.png)
![gmid_steps](img/gmid_steps.png)
