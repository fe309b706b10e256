# make corners, 2026-12-23 23:15

Written by benches/sweep_report.py from the run folder. Source: the column with the extracted gain stage, TINT 1 (1.024 ms), gain 1.

Command: `signoff sim runs/crossings/crossings.toml column_typ --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_3v0,ff_cold_3v6`

## ff_cold_3v6

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7216 V | 0.7148 V | 0.7131 V |
| 1e-12 A | 0.7720 V | 0.7674 V | 0.7660 V |
| 1e-11 A | 1.2425 V | 1.2414 V | 1.1284 V |
| 1e-10 A | 1.7809 V | 1.5309 V | 1.2788 V |
| 1e-09 A | 1.9168 V | 1.6680 V | 1.4172 V |
| 1e-08 A | 2.0546 V | 1.8074 V | 1.5577 V |
| 1e-07 A | 2.2219 V | 1.9770 V | 1.7289 V |
| 1e-06 A | 2.4977 V | 2.2904 V | 2.0473 V |

Smallest rise per decade from 1 pA to 1 nA: 135.9 mV

## ff_hot

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.9233 V | 0.7353 V | 0.5969 V |
| 1e-12 A | 0.9526 V | 0.7725 V | 0.6277 V |
| 1e-11 A | 1.2404 V | 1.0211 V | 0.7744 V |
| 1e-10 A | 1.4645 V | 1.2130 V | 0.9583 V |
| 1e-09 A | 1.6419 V | 1.3927 V | 1.1397 V |
| 1e-08 A | 1.8193 V | 1.5719 V | 1.3220 V |
| 1e-07 A | 2.0266 V | 1.7817 V | 1.5339 V |
| 1e-06 A | 2.3717 V | 2.1507 V | 1.9081 V |

Smallest rise per decade from 1 pA to 1 nA: 146.7 mV

## ff_hot_3v0

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.9169 V | 0.7315 V | 0.6047 V |
| 1e-12 A | 0.9459 V | 0.7679 V | 0.6295 V |
| 1e-11 A | 1.2306 V | 1.0140 V | 0.7699 V |
| 1e-10 A | 1.4564 V | 1.2041 V | 0.9520 V |
| 1e-09 A | 1.6334 V | 1.3843 V | 1.1315 V |
| 1e-08 A | 1.8105 V | 1.5635 V | 1.3132 V |
| 1e-07 A | 2.0174 V | 1.7730 V | 1.5257 V |
| 1e-06 A | 2.3624 V | 2.1425 V | 1.9004 V |

Smallest rise per decade from 1 pA to 1 nA: 140.4 mV

## ss_cold

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.8624 V | 0.8623 V | 0.8603 V |
| 1e-12 A | 0.9123 V | 0.9128 V | 0.9116 V |
| 1e-11 A | 1.3754 V | 1.3666 V | 1.3616 V |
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
| 1e-11 A | 1.3480 V | 1.2652 V | 1.0630 V |
| 1e-10 A | 1.7458 V | 1.4996 V | 1.2509 V |
| 1e-09 A | 1.9230 V | 1.6785 V | 1.4317 V |
| 1e-08 A | 2.0999 V | 1.8578 V | 1.6127 V |
| 1e-07 A | 2.3032 V | 2.0687 V | 1.8262 V |
| 1e-06 A | 2.5324 V | 2.4147 V | 2.2040 V |

Smallest rise per decade from 1 pA to 1 nA: 177.2 mV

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

## Printed by the command

```
column_typ tt: vout_dark_2v4_v=0.7894, step_2v4_1_mv=456, step_2v4_2_mv=515.3, step_2v4_3_mv=151.3, vout_2v4_0_v=0.8366, vout_2v4_1_v=1.2926, vout_2v4_2_v=1.8078, vout_2v4_3_v=1.9591, vout_2v4_4_v=2.1116, vout_2v4_5_v=2.293, vout_2v4_6_v=2.5416, vout_dark_2v7_v=0.7707, step_2v7_1_mv=459.7, step_2v7_2_mv=277.9, step_2v7_3_mv=152.8, vout_2v7_0_v=0.8222, vout_2v7_1_v=1.2819, vout_2v7_2_v=1.5598, vout_2v7_3_v=1.7126, vout_2v7_4_v=1.8669, vout_2v7_5_v=2.0523, vout_2v7_6_v=2.3803, vout_dark_3v0_v=0.7663, step_3v0_1_mv=326.5, step_3v0_2_mv=165.5, step_3v0_3_mv=154, vout_3v0_0_v=0.8177, vout_3v0_1_v=1.1442, vout_3v0_2_v=1.3097, vout_3v0_3_v=1.4637 and 8 more
column_typ ss_cold: vout_dark_2v4_v=0.8624, step_2v4_1_mv=463.2, step_2v4_2_mv=689.4, step_2v4_3_mv=135.5, vout_2v4_0_v=0.9123, vout_2v4_1_v=1.3754, vout_2v4_2_v=2.0648, vout_2v4_3_v=2.2003, vout_2v4_4_v=2.3363, vout_2v4_5_v=2.4848, vout_2v4_6_v=2.5846, vout_dark_2v7_v=0.8623, step_2v7_1_mv=453.8, step_2v7_2_mv=453, step_2v7_3_mv=137.1, vout_2v7_0_v=0.9128, vout_2v7_1_v=1.3666, vout_2v7_2_v=1.8196, vout_2v7_3_v=1.9567, vout_2v7_4_v=2.0961, vout_2v7_5_v=2.2664, vout_2v7_6_v=2.5368, vout_dark_3v0_v=0.8603, step_3v0_1_mv=450, step_3v0_2_mv=210.4, step_3v0_3_mv=138.4, vout_3v0_0_v=0.9116, vout_3v0_1_v=1.3616, vout_3v0_2_v=1.572, vout_3v0_3_v=1.7104 and 8 more
column_typ ss_hot: vout_dark_2v4_v=0.9216, step_2v4_1_mv=391.4, step_2v4_2_mv=397.8, step_2v4_3_mv=177.2, vout_2v4_0_v=0.9566, vout_2v4_1_v=1.348, vout_2v4_2_v=1.7458, vout_2v4_3_v=1.923, vout_2v4_4_v=2.0999, vout_2v4_5_v=2.3032, vout_2v4_6_v=2.5324, vout_dark_2v7_v=0.8267, step_2v7_1_mv=392.1, step_2v7_2_mv=234.4, step_2v7_3_mv=178.9, vout_2v7_0_v=0.8731, vout_2v7_1_v=1.2652, vout_2v7_2_v=1.4996, vout_2v7_3_v=1.6785, vout_2v7_4_v=1.8578, vout_2v7_5_v=2.0687, vout_2v7_6_v=2.4147, vout_dark_3v0_v=0.7919, step_3v0_1_mv=227.6, step_3v0_2_mv=187.9, step_3v0_3_mv=180.8, vout_3v0_0_v=0.8354, vout_3v0_1_v=1.063, vout_3v0_2_v=1.2509, vout_3v0_3_v=1.4317 and 8 more
column_typ ff_hot: vout_dark_2v4_v=0.9233, step_2v4_1_mv=287.9, step_2v4_2_mv=224.1, step_2v4_3_mv=177.4, vout_2v4_0_v=0.9526, vout_2v4_1_v=1.2404, vout_2v4_2_v=1.4645, vout_2v4_3_v=1.6419, vout_2v4_4_v=1.8193, vout_2v4_5_v=2.0266, vout_2v4_6_v=2.3717, vout_dark_2v7_v=0.7353, step_2v7_1_mv=248.6, step_2v7_2_mv=191.9, step_2v7_3_mv=179.6, vout_2v7_0_v=0.7725, vout_2v7_1_v=1.0211, vout_2v7_2_v=1.213, vout_2v7_3_v=1.3927, vout_2v7_4_v=1.5719, vout_2v7_5_v=1.7817, vout_2v7_6_v=2.1507, vout_dark_3v0_v=0.5969, step_3v0_1_mv=146.7, step_3v0_2_mv=184, step_3v0_3_mv=181.4, vout_3v0_0_v=0.6277, vout_3v0_1_v=0.7744, vout_3v0_2_v=0.9583, vout_3v0_3_v=1.1397 and 8 more
column_typ ff_hot_3v0: vout_dark_2v4_v=0.9169, step_2v4_1_mv=284.7, step_2v4_2_mv=225.8, step_2v4_3_mv=177, vout_2v4_0_v=0.9459, vout_2v4_1_v=1.2306, vout_2v4_2_v=1.4564, vout_2v4_3_v=1.6334, vout_2v4_4_v=1.8105, vout_2v4_5_v=2.0174, vout_2v4_6_v=2.3624, vout_dark_2v7_v=0.7315, step_2v7_1_mv=246.1, step_2v7_2_mv=190.1, step_2v7_3_mv=180.2, vout_2v7_0_v=0.7679, vout_2v7_1_v=1.014, vout_2v7_2_v=1.2041, vout_2v7_3_v=1.3843, vout_2v7_4_v=1.5635, vout_2v7_5_v=1.773, vout_2v7_6_v=2.1425, vout_dark_3v0_v=0.6047, step_3v0_1_mv=140.4, step_3v0_2_mv=182.1, step_3v0_3_mv=179.5, vout_3v0_0_v=0.6295, vout_3v0_1_v=0.7699, vout_3v0_2_v=0.952, vout_3v0_3_v=1.1315 and 8 more
column_typ ff_cold_3v6: vout_dark_2v4_v=0.7216, step_2v4_1_mv=470.5, step_2v4_2_mv=538.4, step_2v4_3_mv=135.9, vout_2v4_0_v=0.772, vout_2v4_1_v=1.2425, vout_2v4_2_v=1.7809, vout_2v4_3_v=1.9168, vout_2v4_4_v=2.0546, vout_2v4_5_v=2.2219, vout_2v4_6_v=2.4977, vout_dark_2v7_v=0.7148, step_2v7_1_mv=474, step_2v7_2_mv=289.5, step_2v7_3_mv=137.2, vout_2v7_0_v=0.7674, vout_2v7_1_v=1.2414, vout_2v7_2_v=1.5309, vout_2v7_3_v=1.668, vout_2v7_4_v=1.8074, vout_2v7_5_v=1.977, vout_2v7_6_v=2.2904, vout_dark_3v0_v=0.7131, step_3v0_1_mv=362.3, step_3v0_2_mv=150.4, step_3v0_3_mv=138.4, vout_3v0_0_v=0.766, vout_3v0_1_v=1.1284, vout_3v0_2_v=1.2788, vout_3v0_3_v=1.4172 and 8 more
row function_typical, met on the schematic: 135.5 mV (at least 50) at ss_cold; 6 values from 135.5 to 177.2
Not a sign-off. Schematic of pixel, colsrc, cds, ota, refgen and 5 more; runs in build/corners/spec
```
