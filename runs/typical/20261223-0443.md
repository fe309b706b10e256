# make typical, 2026-12-23 04:43

Written by benches/typical_report.py from the run folder.

Command: `make typical` (signoff sim signoff/amilog.toml column_typ --corner tt). Source: schematic, tt, 27 C, 3.3 V, TINT 1 (1.024 ms), gain 1.

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7882 V | 0.7696 V | 0.7652 V |
| 1e-12 A | 0.8351 V | 0.8207 V | 0.8163 V |
| 1e-11 A | 1.2937 V | 1.2830 V | 1.1442 V |
| 1e-10 A | 1.8161 V | 1.5646 V | 1.3113 V |
| 1e-09 A | 1.9696 V | 1.7195 V | 1.4672 V |
| 1e-08 A | 2.1244 V | 1.8761 V | 1.6251 V |
| 1e-07 A | 2.3097 V | 2.0642 V | 1.8152 V |
| 1e-06 A | 2.5680 V | 2.4053 V | 2.1621 V |

Figures printed by the bench:

- vout_dark_2v4_v = 0.7882
- step_2v4_1_mv = 458.7
- step_2v4_2_mv = 522.4
- step_2v4_3_mv = 153.5
- vout_2v4_0_v = 0.8351
- vout_2v4_1_v = 1.2937
- vout_2v4_2_v = 1.8161
- vout_2v4_3_v = 1.9696
- vout_2v4_4_v = 2.1244
- vout_2v4_5_v = 2.3097
- vout_2v4_6_v = 2.5680
- vout_dark_2v7_v = 0.7696
- step_2v7_1_mv = 462.2
- step_2v7_2_mv = 281.6
- step_2v7_3_mv = 154.9
- vout_2v7_0_v = 0.8207
- vout_2v7_1_v = 1.2830
- vout_2v7_2_v = 1.5646
- vout_2v7_3_v = 1.7195
- vout_2v7_4_v = 1.8761
- vout_2v7_5_v = 2.0642
- vout_2v7_6_v = 2.4053
- vout_dark_3v0_v = 0.7652
- step_3v0_1_mv = 327.9
- step_3v0_2_mv = 167.1
- step_3v0_3_mv = 155.9
- vout_3v0_0_v = 0.8163
- vout_3v0_1_v = 1.1442
- vout_3v0_2_v = 1.3113
- vout_3v0_3_v = 1.4672
- vout_3v0_4_v = 1.6251
- vout_3v0_5_v = 1.8152
- vout_3v0_6_v = 2.1621
- min_decade_step_mv = 153.5
- transfer_err_1_pct = -4.280
- transfer_err_2_pct = -1.399
- transfer_err_3_pct = -1.056
- transfer_err_pct = -4.280
