# make mismatch, 2026-12-23 19:55

Written by benches/sweep_report.py from the run folder. Source: the column with the extracted gain stage, TINT 1 (1.024 ms), gain 1.

Command: `signoff sim runs/mismatch/mismatch.toml column_typ gain --corner tt`

## tt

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

Smallest rise per decade from 1 pA to 1 nA: 151.3 mV

## tt_sample_1

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7938 V | 0.7750 V | 0.7706 V |
| 1e-12 A | 0.8409 V | 0.8265 V | 0.8219 V |
| 1e-11 A | 1.2963 V | 1.2856 V | 1.1476 V |
| 1e-10 A | 1.8106 V | 1.5628 V | 1.3129 V |
| 1e-09 A | 1.9618 V | 1.7154 V | 1.4668 V |
| 1e-08 A | 2.1141 V | 1.8697 V | 1.6224 V |
| 1e-07 A | 2.2954 V | 2.0548 V | 1.8096 V |
| 1e-06 A | 2.5447 V | 2.3828 V | 2.1509 V |

Smallest rise per decade from 1 pA to 1 nA: 151.1 mV

## tt_sample_2

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7779 V | 0.7601 V | 0.7558 V |
| 1e-12 A | 0.8252 V | 0.8116 V | 0.8074 V |
| 1e-11 A | 1.2823 V | 1.2725 V | 1.1378 V |
| 1e-10 A | 1.8025 V | 1.5542 V | 1.3039 V |
| 1e-09 A | 1.9539 V | 1.7071 V | 1.4581 V |
| 1e-08 A | 2.1065 V | 1.8616 V | 1.6140 V |
| 1e-07 A | 2.2880 V | 2.0471 V | 1.8015 V |
| 1e-06 A | 2.5359 V | 2.3750 V | 2.1434 V |

Smallest rise per decade from 1 pA to 1 nA: 151.4 mV

## tt_sample_3

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7748 V | 0.7556 V | 0.7510 V |
| 1e-12 A | 0.8218 V | 0.8070 V | 0.8024 V |
| 1e-11 A | 1.2775 V | 1.2664 V | 1.1274 V |
| 1e-10 A | 1.7910 V | 1.5429 V | 1.2927 V |
| 1e-09 A | 1.9423 V | 1.6957 V | 1.4468 V |
| 1e-08 A | 2.0948 V | 1.8501 V | 1.6026 V |
| 1e-07 A | 2.2762 V | 2.0355 V | 1.7901 V |
| 1e-06 A | 2.5242 V | 2.3632 V | 2.1318 V |

Smallest rise per decade from 1 pA to 1 nA: 151.3 mV

## Printed by the command

```
column_typ tt: vout_dark_2v4_v=0.7894, step_2v4_1_mv=456.1, step_2v4_2_mv=515.3, step_2v4_3_mv=151.3, vout_2v4_0_v=0.8365, vout_2v4_1_v=1.2926, vout_2v4_2_v=1.8079, vout_2v4_3_v=1.9592, vout_2v4_4_v=2.1117, vout_2v4_5_v=2.2931, vout_2v4_6_v=2.5417, vout_dark_2v7_v=0.7707, step_2v7_1_mv=459.8, step_2v7_2_mv=277.9, step_2v7_3_mv=152.8, vout_2v7_0_v=0.8222, vout_2v7_1_v=1.2819, vout_2v7_2_v=1.5598, vout_2v7_3_v=1.7126, vout_2v7_4_v=1.867, vout_2v7_5_v=2.0524, vout_2v7_6_v=2.3804, vout_dark_3v0_v=0.7662, step_3v0_1_mv=326.6, step_3v0_2_mv=165.5, step_3v0_3_mv=154, vout_3v0_0_v=0.8177, vout_3v0_1_v=1.1442, vout_3v0_2_v=1.3097, vout_3v0_3_v=1.4638 and 8 more
gain tt mismatch: v_final=1.2074..2.3503(sigma 0.415), vcm_final=0.84375..0.86004(sigma 0.00517), gain_err_1_pct=-10.574..-5.4763(sigma 1.25), gain_err_2_pct=-10.247..-5.9417(sigma 1.05), gain_err_3_pct=-10.1..-6.0631(sigma 0.982), gain_err_4_pct=-9.8467..-6.0178(sigma 0.942)
column_typ tt mismatch: vout_dark_2v4_v=0.7748..0.7938(sigma 0.0102), step_2v4_1_mv=455.5..457(sigma 0.814), step_2v4_2_mv=513.5..520.2(sigma 3.66), step_2v4_3_mv=151.1..151.4(sigma 0.153), vout_2v4_0_v=0.8218..0.8409(sigma 0.0102), vout_2v4_1_v=1.2775..1.2963(sigma 0.00977), vout_2v4_2_v=1.791..1.8106(sigma 0.00985), vout_2v4_3_v=1.9423..1.9618(sigma 0.00981), vout_2v4_4_v=2.0948..2.1141(sigma 0.00972), vout_2v4_5_v=2.2762..2.2954(sigma 0.00968), vout_2v4_6_v=2.5242..2.5447(sigma 0.0103), vout_dark_2v7_v=0.7556..0.775(sigma 0.0102), step_2v7_1_mv=459.1..460.9(sigma 0.964), step_2v7_2_mv=276.5..281.8(sigma 2.88), step_2v7_3_mv=152.6..152.9(sigma 0.153), vout_2v7_0_v=0.807..0.8265(sigma 0.0102), vout_2v7_1_v=1.2664..1.2856(sigma 0.00981), vout_2v7_2_v=1.5429..1.5628(sigma 0.00998), vout_2v7_3_v=1.6957..1.7154(sigma 0.00989), vout_2v7_4_v=1.8501..1.8697(sigma 0.00985), vout_2v7_5_v=2.0355..2.0548(sigma 0.00972), vout_2v7_6_v=2.3632..2.3828(sigma 0.00987), vout_dark_3v0_v=0.751..0.7706(sigma 0.0102), step_3v0_1_mv=325..330.4(sigma 2.94), step_3v0_2_mv=165.3..166.1(sigma 0.462), step_3v0_3_mv=153.9..154.1(sigma 0.115), vout_3v0_0_v=0.8024..0.8219(sigma 0.0101), vout_3v0_1_v=1.1274..1.1476(sigma 0.0101), vout_3v0_2_v=1.2927..1.3129(sigma 0.0101), vout_3v0_3_v=1.4468..1.4668(sigma 0.01) and 8 more
row function_typical, met on the schematic: 151.3 mV (at least 50) at tt
row gain_error_sigma_g4, missed on the schematic: 0.9417719 % (at most 0.5) at tt, sigma of 20 samples
row gain_error_sigma_g1, missed on the schematic: 1.246526 % (at most 0.5) at tt, sigma of 20 samples
row function_typical_mismatch, met on the schematic: 151.1 mV (at least 50) at tt sample 1; 3 values from 151.1 to 151.4
Not a sign-off. Schematic of pixel, colsrc, cds, ota, refgen and 5 more; runs in build/mismatch/spec
```
