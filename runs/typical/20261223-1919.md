# make typical, 2026-12-23 19:19

Written by benches/typical_report.py from the run folder.

Command: `make typical` (signoff sim signoff/amilog.toml column_typ --corner tt). Source: the column with the extracted gain stage, tt, 27 C, 3.3 V, TINT 1 (1.024 ms), gain 1.

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7894 V | 0.7707 V | 0.7662 V |
| 1e-12 A | 0.8365 V | 0.8222 V | 0.8177 V |
| 1e-11 A | 1.2926 V | 1.2819 V | 1.1442 V |
| 1e-10 A | 1.8079 V | 1.5598 V | 1.3097 V |
| 1e-09 A | 1.9592 V | 1.7126 V | 1.4638 V |
| 1e-08 A | 2.1117 V | 1.8670 V | 1.6196 V |
| 1e-07 A | 2.2931 V | 2.0524 V | 1.8069 V |
| 1e-06 A | 2.5417 V | 2.3804 V | 2.1486 V |

Figures printed by the bench:

- vout_dark_2v4_v = 0.7894
- step_2v4_1_mv = 456.1
- step_2v4_2_mv = 515.3
- step_2v4_3_mv = 151.3
- vout_2v4_0_v = 0.8365
- vout_2v4_1_v = 1.2926
- vout_2v4_2_v = 1.8079
- vout_2v4_3_v = 1.9592
- vout_2v4_4_v = 2.1117
- vout_2v4_5_v = 2.2931
- vout_2v4_6_v = 2.5417
- vout_dark_2v7_v = 0.7707
- step_2v7_1_mv = 459.8
- step_2v7_2_mv = 277.9
- step_2v7_3_mv = 152.8
- vout_2v7_0_v = 0.8222
- vout_2v7_1_v = 1.2819
- vout_2v7_2_v = 1.5598
- vout_2v7_3_v = 1.7126
- vout_2v7_4_v = 1.8670
- vout_2v7_5_v = 2.0524
- vout_2v7_6_v = 2.3804
- vout_dark_3v0_v = 0.7662
- step_3v0_1_mv = 326.6
- step_3v0_2_mv = 165.5
- step_3v0_3_mv = 154.0
- vout_3v0_0_v = 0.8177
- vout_3v0_1_v = 1.1442
- vout_3v0_2_v = 1.3097
- vout_3v0_3_v = 1.4638
- vout_3v0_4_v = 1.6196
- vout_3v0_5_v = 1.8069
- vout_3v0_6_v = 2.1486
- min_decade_step_mv = 151.3
- transfer_err_1_pct = -6.034
- transfer_err_2_pct = -3.331
- transfer_err_3_pct = -3.010
- transfer_err_pct = -6.034
