# make mismatch, 2026-12-23 22:28

Written by benches/sweep_report.py from the run folder. Source: the column with the extracted gain stage, TINT 1 (1.024 ms), gain 1.

Command: `signoff sim runs/mismatch/mismatch.toml column_typ gain --corner tt`

## tt

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7894 V | 0.7707 V | 0.7663 V |
| 1e-12 A | 0.8366 V | 0.8222 V | 0.8177 V |
| 1e-11 A | 1.2926 V | 1.2819 V | 1.1442 V |
| 1e-10 A | 1.8078 V | 1.5598 V | 1.3097 V |
| 1e-09 A | 1.9591 V | 1.7126 V | 1.4637 V |
| 1e-08 A | 2.1116 V | 1.8669 V | 1.6195 V |
| 1e-07 A | 2.2930 V | 2.0523 V | 1.8069 V |
| 1e-06 A | 2.5416 V | 2.3803 V | 2.1486 V |

Smallest rise per decade from 1 pA to 1 nA: 151.3 mV

## tt_sample_1

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7936 V | 0.7749 V | 0.7704 V |
| 1e-12 A | 0.8407 V | 0.8263 V | 0.8217 V |
| 1e-11 A | 1.2961 V | 1.2854 V | 1.1476 V |
| 1e-10 A | 1.8105 V | 1.5627 V | 1.3129 V |
| 1e-09 A | 1.9616 V | 1.7153 V | 1.4667 V |
| 1e-08 A | 2.1140 V | 1.8696 V | 1.6224 V |
| 1e-07 A | 2.2953 V | 2.0547 V | 1.8095 V |
| 1e-06 A | 2.5447 V | 2.3827 V | 2.1509 V |

Smallest rise per decade from 1 pA to 1 nA: 151.1 mV

## tt_sample_2

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7778 V | 0.7600 V | 0.7558 V |
| 1e-12 A | 0.8252 V | 0.8115 V | 0.8073 V |
| 1e-11 A | 1.2821 V | 1.2724 V | 1.1378 V |
| 1e-10 A | 1.8025 V | 1.5542 V | 1.3039 V |
| 1e-09 A | 1.9538 V | 1.7071 V | 1.4581 V |
| 1e-08 A | 2.1064 V | 1.8616 V | 1.6140 V |
| 1e-07 A | 2.2879 V | 2.0471 V | 1.8015 V |
| 1e-06 A | 2.5358 V | 2.3750 V | 2.1434 V |

Smallest rise per decade from 1 pA to 1 nA: 151.4 mV

## tt_sample_3

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7748 V | 0.7555 V | 0.7510 V |
| 1e-12 A | 0.8218 V | 0.8070 V | 0.8024 V |
| 1e-11 A | 1.2774 V | 1.2663 V | 1.1274 V |
| 1e-10 A | 1.7909 V | 1.5428 V | 1.2927 V |
| 1e-09 A | 1.9422 V | 1.6956 V | 1.4467 V |
| 1e-08 A | 2.0947 V | 1.8500 V | 1.6025 V |
| 1e-07 A | 2.2761 V | 2.0354 V | 1.7900 V |
| 1e-06 A | 2.5241 V | 2.3631 V | 2.1317 V |

Smallest rise per decade from 1 pA to 1 nA: 151.3 mV

## Printed by the command

```
column_typ tt: vout_dark_2v4_v=0.7894, step_2v4_1_mv=456, step_2v4_2_mv=515.3, step_2v4_3_mv=151.3, vout_2v4_0_v=0.8366, vout_2v4_1_v=1.2926, vout_2v4_2_v=1.8078, vout_2v4_3_v=1.9591, vout_2v4_4_v=2.1116, vout_2v4_5_v=2.293, vout_2v4_6_v=2.5416, vout_dark_2v7_v=0.7707, step_2v7_1_mv=459.7, step_2v7_2_mv=277.9, step_2v7_3_mv=152.8, vout_2v7_0_v=0.8222, vout_2v7_1_v=1.2819, vout_2v7_2_v=1.5598, vout_2v7_3_v=1.7126, vout_2v7_4_v=1.8669, vout_2v7_5_v=2.0523, vout_2v7_6_v=2.3803, vout_dark_3v0_v=0.7663, step_3v0_1_mv=326.5, step_3v0_2_mv=165.5, step_3v0_3_mv=154, vout_3v0_0_v=0.8177, vout_3v0_1_v=1.1442, vout_3v0_2_v=1.3097, vout_3v0_3_v=1.4637 and 8 more
gain tt mismatch: v_final=1.0137..2.3503(sigma 0.405), vcm_final=0.84375..0.86004(sigma 0.00516), gain_1=0.96807..0.96939(sigma 0.000376), gain_err_1_pct=-3.193..-3.061(sigma 0.0376), out_offset_1_mv=-29.705..-9.375(sigma 4.98), gain_2=1.9326..1.9357(sigma 0.00114), gain_err_2_pct=-3.3712..-3.214(sigma 0.0569), out_offset_2_mv=-55.056..-21.587(sigma 8.25), gain_3=2.8968..2.9045(sigma 0.00247), gain_err_3_pct=-3.4408..-3.182(sigma 0.0824), out_offset_3_mv=-80.592..-33.75(sigma 11.5), gain_4=3.8667..3.8774(sigma 0.00342), gain_err_4_pct=-3.332..-3.0656(sigma 0.0854), out_offset_4_mv=-106.3..-45.848(sigma 14.9)
column_typ tt mismatch: vout_dark_2v4_v=0.7748..0.7936(sigma 0.0101), step_2v4_1_mv=455.4..456.9(sigma 0.814), step_2v4_2_mv=513.5..520.4(sigma 3.75), step_2v4_3_mv=151.1..151.4(sigma 0.153), vout_2v4_0_v=0.8218..0.8407(sigma 0.0101), vout_2v4_1_v=1.2774..1.2961(sigma 0.00973), vout_2v4_2_v=1.7909..1.8105(sigma 0.00985), vout_2v4_3_v=1.9422..1.9616(sigma 0.00976), vout_2v4_4_v=2.0947..2.114(sigma 0.00972), vout_2v4_5_v=2.2761..2.2953(sigma 0.00968), vout_2v4_6_v=2.5241..2.5447(sigma 0.0103), vout_dark_2v7_v=0.7555..0.7749(sigma 0.0102), step_2v7_1_mv=459.1..460.8(sigma 0.929), step_2v7_2_mv=276.5..281.8(sigma 2.84), step_2v7_3_mv=152.6..152.9(sigma 0.153), vout_2v7_0_v=0.807..0.8263(sigma 0.0101), vout_2v7_1_v=1.2663..1.2854(sigma 0.00976), vout_2v7_2_v=1.5428..1.5627(sigma 0.00999), vout_2v7_3_v=1.6956..1.7153(sigma 0.0099), vout_2v7_4_v=1.85..1.8696(sigma 0.00985), vout_2v7_5_v=2.0354..2.0547(sigma 0.00972), vout_2v7_6_v=2.3631..2.3827(sigma 0.00987), vout_dark_3v0_v=0.751..0.7704(sigma 0.0101), step_3v0_1_mv=325..330.5(sigma 2.97), step_3v0_2_mv=165.3..166.1(sigma 0.462), step_3v0_3_mv=153.9..154.1(sigma 0.1), vout_3v0_0_v=0.8024..0.8217(sigma 0.01), vout_3v0_1_v=1.1274..1.1476(sigma 0.0101), vout_3v0_2_v=1.2927..1.3129(sigma 0.0101), vout_3v0_3_v=1.4467..1.4667(sigma 0.01) and 8 more
row function_typical, met on the schematic: 151.3 mV (at least 50) at tt
row gain_error_sigma_g4, met on the schematic: 0.08540899 % (at most 0.5) at tt, sigma of 20 samples
row gain_error_sigma_g1, met on the schematic: 0.03762824 % (at most 0.5) at tt, sigma of 20 samples
row function_typical_mismatch, met on the schematic: 151.1 mV (at least 50) at tt sample 1; 3 values from 151.1 to 151.4
Not a sign-off. Schematic of pixel, colsrc, cds, ota, refgen and 5 more; runs in build/mismatch/spec
```
