# make corners, 2026-12-23 19:40

Written by benches/sweep_report.py from the run folder. Source: the column with the extracted gain stage, TINT 1 (1.024 ms), gain 1.

Command: `signoff sim runs/crossings/crossings.toml column_typ --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_3v0,ff_cold_3v6`

## ff_cold_3v6

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7216 V | 0.7148 V | 0.7131 V |
| 1e-12 A | 0.7720 V | 0.7673 V | 0.7660 V |
| 1e-11 A | 1.2426 V | 1.2415 V | 1.1284 V |
| 1e-10 A | 1.7809 V | 1.5310 V | 1.2789 V |
| 1e-09 A | 1.9168 V | 1.6681 V | 1.4172 V |
| 1e-08 A | 2.0547 V | 1.8074 V | 1.5577 V |
| 1e-07 A | 2.2220 V | 1.9771 V | 1.7290 V |
| 1e-06 A | 2.4978 V | 2.2905 V | 2.0473 V |

Smallest rise per decade from 1 pA to 1 nA: 135.9 mV

## ff_hot

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.9233 V | 0.7353 V | 0.5969 V |
| 1e-12 A | 0.9526 V | 0.7725 V | 0.6277 V |
| 1e-11 A | 1.2404 V | 1.0211 V | 0.7744 V |
| 1e-10 A | 1.4646 V | 1.2131 V | 0.9583 V |
| 1e-09 A | 1.6419 V | 1.3927 V | 1.1397 V |
| 1e-08 A | 1.8194 V | 1.5719 V | 1.3221 V |
| 1e-07 A | 2.0266 V | 1.7817 V | 1.5339 V |
| 1e-06 A | 2.3717 V | 2.1507 V | 1.9081 V |

Smallest rise per decade from 1 pA to 1 nA: 146.7 mV

## ff_hot_3v0

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.9170 V | 0.7316 V | 0.6047 V |
| 1e-12 A | 0.9459 V | 0.7680 V | 0.6295 V |
| 1e-11 A | 1.2306 V | 1.0141 V | 0.7699 V |
| 1e-10 A | 1.4564 V | 1.2042 V | 0.9520 V |
| 1e-09 A | 1.6334 V | 1.3844 V | 1.1316 V |
| 1e-08 A | 1.8105 V | 1.5636 V | 1.3132 V |
| 1e-07 A | 2.0175 V | 1.7731 V | 1.5258 V |
| 1e-06 A | 2.3624 V | 2.1425 V | 1.9004 V |

Smallest rise per decade from 1 pA to 1 nA: 140.4 mV

## ss_cold

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.8625 V | 0.8623 V | 0.8603 V |
| 1e-12 A | 0.9123 V | 0.9128 V | 0.9116 V |
| 1e-11 A | 1.3755 V | 1.3667 V | 1.3616 V |
| 1e-10 A | 2.0648 V | 1.8196 V | 1.5720 V |
| 1e-09 A | 2.2003 V | 1.9567 V | 1.7104 V |
| 1e-08 A | 2.3363 V | 2.0961 V | 1.8513 V |
| 1e-07 A | 2.4848 V | 2.2664 V | 2.0241 V |
| 1e-06 A | 2.5846 V | 2.5368 V | 2.3441 V |

Smallest rise per decade from 1 pA to 1 nA: 135.5 mV

## ss_hot

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.9216 V | 0.8267 V | 0.7919 V |
| 1e-12 A | 0.9566 V | 0.8731 V | 0.8354 V |
| 1e-11 A | 1.3481 V | 1.2652 V | 1.0630 V |
| 1e-10 A | 1.7458 V | 1.4996 V | 1.2509 V |
| 1e-09 A | 1.9230 V | 1.6785 V | 1.4317 V |
| 1e-08 A | 2.0999 V | 1.8578 V | 1.6127 V |
| 1e-07 A | 2.3032 V | 2.0687 V | 1.8262 V |
| 1e-06 A | 2.5324 V | 2.4147 V | 2.2040 V |

Smallest rise per decade from 1 pA to 1 nA: 177.2 mV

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

## Printed by the command

```
column_typ tt: vout_dark_2v4_v=0.7894, step_2v4_1_mv=456.1, step_2v4_2_mv=515.3, step_2v4_3_mv=151.3, vout_2v4_0_v=0.8365, vout_2v4_1_v=1.2926, vout_2v4_2_v=1.8079, vout_2v4_3_v=1.9592, vout_2v4_4_v=2.1117, vout_2v4_5_v=2.2931, vout_2v4_6_v=2.5417, vout_dark_2v7_v=0.7707, step_2v7_1_mv=459.8, step_2v7_2_mv=277.9, step_2v7_3_mv=152.8, vout_2v7_0_v=0.8222, vout_2v7_1_v=1.2819, vout_2v7_2_v=1.5598, vout_2v7_3_v=1.7126, vout_2v7_4_v=1.867, vout_2v7_5_v=2.0524, vout_2v7_6_v=2.3804, vout_dark_3v0_v=0.7662, step_3v0_1_mv=326.6, step_3v0_2_mv=165.5, step_3v0_3_mv=154, vout_3v0_0_v=0.8177, vout_3v0_1_v=1.1442, vout_3v0_2_v=1.3097, vout_3v0_3_v=1.4638 and 8 more
column_typ ss_cold: vout_dark_2v4_v=0.8625, step_2v4_1_mv=463.3, step_2v4_2_mv=689.3, step_2v4_3_mv=135.5, vout_2v4_0_v=0.9123, vout_2v4_1_v=1.3755, vout_2v4_2_v=2.0648, vout_2v4_3_v=2.2003, vout_2v4_4_v=2.3363, vout_2v4_5_v=2.4848, vout_2v4_6_v=2.5846, vout_dark_2v7_v=0.8623, step_2v7_1_mv=453.8, step_2v7_2_mv=452.9, step_2v7_3_mv=137.1, vout_2v7_0_v=0.9128, vout_2v7_1_v=1.3667, vout_2v7_2_v=1.8196, vout_2v7_3_v=1.9567, vout_2v7_4_v=2.0961, vout_2v7_5_v=2.2664, vout_2v7_6_v=2.5368, vout_dark_3v0_v=0.8603, step_3v0_1_mv=450, step_3v0_2_mv=210.4, step_3v0_3_mv=138.4, vout_3v0_0_v=0.9116, vout_3v0_1_v=1.3616, vout_3v0_2_v=1.572, vout_3v0_3_v=1.7104 and 8 more
column_typ ss_hot: vout_dark_2v4_v=0.9216, step_2v4_1_mv=391.5, step_2v4_2_mv=397.7, step_2v4_3_mv=177.2, vout_2v4_0_v=0.9566, vout_2v4_1_v=1.3481, vout_2v4_2_v=1.7458, vout_2v4_3_v=1.923, vout_2v4_4_v=2.0999, vout_2v4_5_v=2.3032, vout_2v4_6_v=2.5324, vout_dark_2v7_v=0.8267, step_2v7_1_mv=392.1, step_2v7_2_mv=234.4, step_2v7_3_mv=178.9, vout_2v7_0_v=0.8731, vout_2v7_1_v=1.2652, vout_2v7_2_v=1.4996, vout_2v7_3_v=1.6785, vout_2v7_4_v=1.8578, vout_2v7_5_v=2.0687, vout_2v7_6_v=2.4147, vout_dark_3v0_v=0.7919, step_3v0_1_mv=227.6, step_3v0_2_mv=187.9, step_3v0_3_mv=180.8, vout_3v0_0_v=0.8354, vout_3v0_1_v=1.063, vout_3v0_2_v=1.2509, vout_3v0_3_v=1.4317 and 8 more
column_typ ff_hot: vout_dark_2v4_v=0.9233, step_2v4_1_mv=287.8, step_2v4_2_mv=224.2, step_2v4_3_mv=177.3, vout_2v4_0_v=0.9526, vout_2v4_1_v=1.2404, vout_2v4_2_v=1.4646, vout_2v4_3_v=1.6419, vout_2v4_4_v=1.8194, vout_2v4_5_v=2.0266, vout_2v4_6_v=2.3717, vout_dark_2v7_v=0.7353, step_2v7_1_mv=248.6, step_2v7_2_mv=191.9, step_2v7_3_mv=179.7, vout_2v7_0_v=0.7725, vout_2v7_1_v=1.0211, vout_2v7_2_v=1.2131, vout_2v7_3_v=1.3927, vout_2v7_4_v=1.5719, vout_2v7_5_v=1.7817, vout_2v7_6_v=2.1507, vout_dark_3v0_v=0.5969, step_3v0_1_mv=146.7, step_3v0_2_mv=183.9, step_3v0_3_mv=181.4, vout_3v0_0_v=0.6277, vout_3v0_1_v=0.7744, vout_3v0_2_v=0.9583, vout_3v0_3_v=1.1397 and 8 more
column_typ ff_hot_3v0: vout_dark_2v4_v=0.917, step_2v4_1_mv=284.7, step_2v4_2_mv=225.8, step_2v4_3_mv=177, vout_2v4_0_v=0.9459, vout_2v4_1_v=1.2306, vout_2v4_2_v=1.4564, vout_2v4_3_v=1.6334, vout_2v4_4_v=1.8105, vout_2v4_5_v=2.0175, vout_2v4_6_v=2.3624, vout_dark_2v7_v=0.7316, step_2v7_1_mv=246, step_2v7_2_mv=190.1, step_2v7_3_mv=180.2, vout_2v7_0_v=0.768, vout_2v7_1_v=1.0141, vout_2v7_2_v=1.2042, vout_2v7_3_v=1.3844, vout_2v7_4_v=1.5636, vout_2v7_5_v=1.7731, vout_2v7_6_v=2.1425, vout_dark_3v0_v=0.6047, step_3v0_1_mv=140.4, step_3v0_2_mv=182.1, step_3v0_3_mv=179.5, vout_3v0_0_v=0.6295, vout_3v0_1_v=0.7699, vout_3v0_2_v=0.952, vout_3v0_3_v=1.1316 and 8 more
column_typ ff_cold_3v6: vout_dark_2v4_v=0.7216, step_2v4_1_mv=470.6, step_2v4_2_mv=538.3, step_2v4_3_mv=135.9, vout_2v4_0_v=0.772, vout_2v4_1_v=1.2426, vout_2v4_2_v=1.7809, vout_2v4_3_v=1.9168, vout_2v4_4_v=2.0547, vout_2v4_5_v=2.222, vout_2v4_6_v=2.4978, vout_dark_2v7_v=0.7148, step_2v7_1_mv=474.2, step_2v7_2_mv=289.5, step_2v7_3_mv=137.1, vout_2v7_0_v=0.7673, vout_2v7_1_v=1.2415, vout_2v7_2_v=1.531, vout_2v7_3_v=1.6681, vout_2v7_4_v=1.8074, vout_2v7_5_v=1.9771, vout_2v7_6_v=2.2905, vout_dark_3v0_v=0.7131, step_3v0_1_mv=362.4, step_3v0_2_mv=150.5, step_3v0_3_mv=138.4, vout_3v0_0_v=0.766, vout_3v0_1_v=1.1284, vout_3v0_2_v=1.2789, vout_3v0_3_v=1.4172 and 8 more
row function_typical, met on the schematic: 135.5 mV (at least 50) at ss_cold; 6 values from 135.5 to 177.2
Not a sign-off. Schematic of pixel, colsrc, cds, ota, refgen and 5 more; runs in build/corners/spec
```
