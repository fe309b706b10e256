# make model, 2026-12-24 02:13

Written by benches/model_report.py from the run folders. Source: the real-number model, fitted at each corner from its block runs (schematic pixel, extracted gain stage); the column figures are the transistor column run of the same bench.

Command: `signoff sim signoff/amilog.toml model --corner tt,ss_cold,ss_hot,ff_hot`

| figure | ff_hot | ff_hot_temp_70 | ss_cold | ss_cold_temp_70 | ss_hot | ss_hot_temp_70 | tt | tt_temp_70 |
|---|---|---|---|---|---|---|---|---|
| dr_db | 131.17 | 131.17 | 149.51 | 142.12 | 142.12 | 142.12 | 143.78 | 139.19 |
| dr_low_a | 8.7369e-15 | 8.7369e-15 | 1.3318e-15 | 3.1181e-15 | 3.1181e-15 | 3.1181e-15 | 2.0466e-15 | 4.3694e-15 |
| dr_high_a | 3.1623e-08 | 3.1623e-08 | 3.9811e-08 | 3.9811e-08 | 3.9811e-08 | 3.9811e-08 | 3.1623e-08 | 3.9811e-08 |
| dr_log_slope_mv_dec | 173.63 | 173.63 | 139.75 | 174.70 | 174.70 | 174.70 | 150.31 | 174.28 |
| slope_err_pct | 2.453 | 2.453 | 1.396 | 1.874 | 1.874 | 1.874 | 1.351 | 1.951 |
| slope_model_mv_dec | 178.59 | 178.59 | 142.87 | 179.36 | 179.36 | 179.36 | 154.45 | 179.47 |
| slope_column_mv_dec | 183.08 | 183.08 | 140.91 | 182.79 | 182.79 | 182.79 | 156.57 | 183.04 |
| dark_model_v_vlog3v0 | 2.9956 | 2.9956 | 2.8636 | 2.9371 | 2.9371 | 2.9371 | 2.8820 | 2.9813 |
| dark_pixel_v_vlog3v0 | 2.9963 | 2.9963 | 2.8633 | 2.9441 | 2.9441 | 2.9441 | 2.8861 | 2.9849 |
| dark_model_v_vlog2v4 | 2.3977 | 2.3977 | 2.8507 | 2.4681 | 2.4681 | 2.4681 | 2.7253 | 2.4158 |
| dark_pixel_v_vlog2v4 | 2.3979 | 2.3979 | 2.8522 | 2.4768 | 2.4768 | 2.4768 | 2.7298 | 2.4123 |
| dark_err_mv | 0.69 | 0.69 | 1.46 | 8.69 | 8.69 | 8.69 | 4.43 | 3.55 |
| load_fit_rms_np | 0.1454 | 0.1454 | 1.5199 | 1.4414 | 1.4414 | 1.4414 | 0.1705 | 0.2034 |
| follower_fit_max_mv | 11.5503 | 11.5503 | 10.8640 | 14.1388 | 14.1388 | 14.1388 | 11.6342 | 13.3937 |

## Knee against V_LOG

Model at 1 ms, gain 1, three currents a decade from 0.1 pA to 1 nA; the knee as the knee bench takes it (10% below the line through the two lowest currents). A bound means the knee lies outside the currents run.

| V_LOG | ff_hot | ff_hot_temp_70 | ss_cold | ss_cold_temp_70 | ss_hot | ss_hot_temp_70 | tt | tt_temp_70 |
|---|---|---|---|---|---|---|---|---|
| 2.4 V | 1.45e-11 A | 1.45e-11 A | 2.32e-11 A | 2.36e-11 A | 2.36e-11 A | 2.36e-11 A | 1.85e-11 A | 1.91e-11 A |
| 2.5 V | 1.28e-11 A | 1.28e-11 A | 1.98e-11 A | 1.74e-11 A | 1.74e-11 A | 1.74e-11 A | 1.41e-11 A | 1.56e-11 A |
| 2.6 V | 1.03e-11 A | 1.03e-11 A | 1.51e-11 A | 1.33e-11 A | 1.33e-11 A | 1.33e-11 A | 1.24e-11 A | 1.23e-11 A |
| 2.7 V | 6.5e-12 A | 6.5e-12 A | 1.34e-11 A | 1.06e-11 A | 1.06e-11 A | 1.06e-11 A | 1.15e-11 A | 8.32e-12 A |
| 2.8 V | 4.64e-12 A | 4.64e-12 A | 1.25e-11 A | 6.58e-12 A | 6.58e-12 A | 6.58e-12 A | 1.04e-11 A | 5.51e-12 A |
| 2.9 V | 2.82e-12 A | 2.82e-12 A | 1.17e-11 A | 5.27e-12 A | 5.27e-12 A | 5.27e-12 A | 7.07e-12 A | 4.86e-12 A |
| 3.0 V | 1.65e-12 A | 1.65e-12 A | 1.08e-11 A | 3.12e-12 A | 3.12e-12 A | 3.12e-12 A | 5.52e-12 A | 1.93e-12 A |

## ff_hot

Full response at 10 ms, 70 C, V_LOG 2.4 V, gain 1, every half decade (dark output 1.0632 V). The local slope is that of the half decade below each point, against the log slope of 173.6 mV/dec from 20 pA to 20 nA.

| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |
|---|---|---|---|---|---|---|
| 1.00e-15 A | 1.0633 V | 0.09 mV | 0.724 mV | 0.119 |  | no |
| 3.16e-15 A | 1.0635 V | 0.27 mV | 0.725 mV | 0.373 | 0.4 mV/dec | no |
| 1.00e-14 A | 1.0640 V | 0.83 mV | 0.726 mV | 1.14 | 1.1 mV/dec | no |
| 3.16e-14 A | 1.0656 V | 2.46 mV | 0.730 mV | 3.37 | 3.3 mV/dec | no |
| 1.00e-13 A | 1.0708 V | 7.65 mV | 0.741 mV | 10.3 | 10.4 mV/dec | no |
| 3.16e-13 A | 1.0867 V | 23.52 mV | 0.771 mV | 30.5 | 31.7 mV/dec | no |
| 1.00e-12 A | 1.1278 V | 64.58 mV | 0.820 mV | 78.7 | 82.1 mV/dec | no |
| 3.16e-12 A | 1.1985 V | 135.34 mV | 0.845 mV | 160 | 141.5 mV/dec | no |
| 1.00e-11 A | 1.2813 V | 218.11 mV | 0.844 mV | 258 | 165.5 mV/dec | no |
| 3.16e-11 A | 1.3657 V | 302.51 mV | 0.840 mV | 360 | 168.8 mV/dec | no |
| 1.00e-10 A | 1.4501 V | 386.93 mV | 0.837 mV | 462 | 168.8 mV/dec | no |
| 3.16e-10 A | 1.5348 V | 471.61 mV | 0.837 mV | 564 | 169.4 mV/dec | no |
| 1.00e-09 A | 1.6203 V | 557.13 mV | 0.838 mV | 665 | 171.0 mV/dec | no |
| 3.16e-09 A | 1.7077 V | 644.48 mV | 0.843 mV | 764 | 174.7 mV/dec | no |
| 1.00e-08 A | 1.7986 V | 735.43 mV | 0.855 mV | 860 | 181.9 mV/dec | no |
| 3.16e-08 A | 1.8965 V | 833.29 mV | 0.878 mV | 949 | 195.7 mV/dec | no |
| 1.00e-07 A | 2.0077 V | 944.48 mV | 0.923 mV | 1.02e+03 | 222.4 mV/dec | no |
| 3.16e-07 A | 2.1453 V | 1082.11 mV | 1.008 mV | 1.07e+03 | 275.3 mV/dec | no |
| 1.00e-06 A | 2.3371 V | 1273.87 mV | 1.162 mV | 1.1e+03 | 383.5 mV/dec | no |
| 3.16e-06 A | 2.4944 V | 1431.21 mV | 0.528 mV | 2.71e+03 | 314.7 mV/dec | yes |
| 1.00e-05 A | 2.4944 V | 1431.21 mV | 0.528 mV | 2.71e+03 | 0.0 mV/dec | yes |

## ff_hot_temp_70

Full response at 10 ms, 70 C, V_LOG 2.4 V, gain 1, every half decade (dark output 1.0632 V). The local slope is that of the half decade below each point, against the log slope of 173.6 mV/dec from 20 pA to 20 nA.

| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |
|---|---|---|---|---|---|---|
| 1.00e-15 A | 1.0633 V | 0.09 mV | 0.724 mV | 0.119 |  | no |
| 3.16e-15 A | 1.0635 V | 0.27 mV | 0.725 mV | 0.373 | 0.4 mV/dec | no |
| 1.00e-14 A | 1.0640 V | 0.83 mV | 0.726 mV | 1.14 | 1.1 mV/dec | no |
| 3.16e-14 A | 1.0656 V | 2.46 mV | 0.730 mV | 3.37 | 3.3 mV/dec | no |
| 1.00e-13 A | 1.0708 V | 7.65 mV | 0.741 mV | 10.3 | 10.4 mV/dec | no |
| 3.16e-13 A | 1.0867 V | 23.52 mV | 0.771 mV | 30.5 | 31.7 mV/dec | no |
| 1.00e-12 A | 1.1278 V | 64.58 mV | 0.820 mV | 78.7 | 82.1 mV/dec | no |
| 3.16e-12 A | 1.1985 V | 135.34 mV | 0.845 mV | 160 | 141.5 mV/dec | no |
| 1.00e-11 A | 1.2813 V | 218.11 mV | 0.844 mV | 258 | 165.5 mV/dec | no |
| 3.16e-11 A | 1.3657 V | 302.51 mV | 0.840 mV | 360 | 168.8 mV/dec | no |
| 1.00e-10 A | 1.4501 V | 386.93 mV | 0.837 mV | 462 | 168.8 mV/dec | no |
| 3.16e-10 A | 1.5348 V | 471.61 mV | 0.837 mV | 564 | 169.4 mV/dec | no |
| 1.00e-09 A | 1.6203 V | 557.13 mV | 0.838 mV | 665 | 171.0 mV/dec | no |
| 3.16e-09 A | 1.7077 V | 644.48 mV | 0.843 mV | 764 | 174.7 mV/dec | no |
| 1.00e-08 A | 1.7986 V | 735.43 mV | 0.855 mV | 860 | 181.9 mV/dec | no |
| 3.16e-08 A | 1.8965 V | 833.29 mV | 0.878 mV | 949 | 195.7 mV/dec | no |
| 1.00e-07 A | 2.0077 V | 944.48 mV | 0.923 mV | 1.02e+03 | 222.4 mV/dec | no |
| 3.16e-07 A | 2.1453 V | 1082.11 mV | 1.008 mV | 1.07e+03 | 275.3 mV/dec | no |
| 1.00e-06 A | 2.3371 V | 1273.87 mV | 1.162 mV | 1.1e+03 | 383.5 mV/dec | no |
| 3.16e-06 A | 2.4944 V | 1431.21 mV | 0.528 mV | 2.71e+03 | 314.7 mV/dec | yes |
| 1.00e-05 A | 2.4944 V | 1431.21 mV | 0.528 mV | 2.71e+03 | 0.0 mV/dec | yes |

## ss_cold

Full response at 10 ms, 0 C, V_LOG 2.4 V, gain 1, every half decade (dark output 0.8757 V). The local slope is that of the half decade below each point, against the log slope of 139.8 mV/dec from 20 pA to 20 nA.

| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |
|---|---|---|---|---|---|---|
| 1.00e-15 A | 0.8761 V | 0.46 mV | 0.612 mV | 0.752 |  | no |
| 3.16e-15 A | 0.8771 V | 1.48 mV | 0.618 mV | 2.39 | 2.0 mV/dec | no |
| 1.00e-14 A | 0.8804 V | 4.69 mV | 0.637 mV | 7.35 | 6.4 mV/dec | no |
| 3.16e-14 A | 0.8906 V | 14.90 mV | 0.696 mV | 21.4 | 20.4 mV/dec | no |
| 1.00e-13 A | 0.9232 V | 47.57 mV | 0.861 mV | 55.2 | 65.3 mV/dec | no |
| 3.16e-13 A | 1.0287 V | 153.08 mV | 1.265 mV | 121 | 211.0 mV/dec | no |
| 1.00e-12 A | 1.3671 V | 491.44 mV | 2.069 mV | 238 | 676.7 mV/dec | no |
| 3.16e-12 A | 1.8314 V | 955.76 mV | 0.749 mV | 1.28e+03 | 928.6 mV/dec | no |
| 1.00e-11 A | 1.8994 V | 1023.77 mV | 0.747 mV | 1.37e+03 | 136.0 mV/dec | no |
| 3.16e-11 A | 1.9674 V | 1091.68 mV | 0.747 mV | 1.46e+03 | 135.8 mV/dec | no |
| 1.00e-10 A | 2.0354 V | 1159.71 mV | 0.747 mV | 1.55e+03 | 136.1 mV/dec | no |
| 3.16e-10 A | 2.1037 V | 1228.04 mV | 0.748 mV | 1.64e+03 | 136.7 mV/dec | no |
| 1.00e-09 A | 2.1727 V | 1297.04 mV | 0.751 mV | 1.73e+03 | 138.0 mV/dec | no |
| 3.16e-09 A | 2.2430 V | 1367.35 mV | 0.756 mV | 1.81e+03 | 140.6 mV/dec | no |
| 1.00e-08 A | 2.3158 V | 1440.17 mV | 0.767 mV | 1.88e+03 | 145.6 mV/dec | no |
| 3.16e-08 A | 2.3934 V | 1517.71 mV | 0.787 mV | 1.93e+03 | 155.1 mV/dec | no |
| 1.00e-07 A | 2.4799 V | 1604.26 mV | 0.824 mV | 1.95e+03 | 173.1 mV/dec | no |
| 3.16e-07 A | 2.5841 V | 1708.42 mV | 0.893 mV | 1.91e+03 | 208.3 mV/dec | no |
| 1.00e-06 A | 2.5845 V | 1708.84 mV | 0.462 mV | 3.7e+03 | 0.8 mV/dec | yes |
| 3.16e-06 A | 2.5845 V | 1708.84 mV | 0.462 mV | 3.7e+03 | 0.0 mV/dec | yes |
| 1.00e-05 A | 2.5845 V | 1708.84 mV | 0.462 mV | 3.7e+03 | 0.0 mV/dec | yes |

## ss_cold_temp_70

Full response at 10 ms, 70 C, V_LOG 2.4 V, gain 1, every half decade (dark output 1.1354 V). The local slope is that of the half decade below each point, against the log slope of 174.7 mV/dec from 20 pA to 20 nA.

| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |
|---|---|---|---|---|---|---|
| 1.00e-15 A | 1.1356 V | 0.24 mV | 0.754 mV | 0.322 |  | no |
| 3.16e-15 A | 1.1362 V | 0.77 mV | 0.756 mV | 1.01 | 1.0 mV/dec | no |
| 1.00e-14 A | 1.1379 V | 2.45 mV | 0.762 mV | 3.21 | 3.4 mV/dec | no |
| 3.16e-14 A | 1.1432 V | 7.82 mV | 0.781 mV | 10 | 10.7 mV/dec | no |
| 1.00e-13 A | 1.1606 V | 25.21 mV | 0.842 mV | 29.9 | 34.8 mV/dec | no |
| 3.16e-13 A | 1.2188 V | 83.41 mV | 1.017 mV | 82 | 116.4 mV/dec | no |
| 1.00e-12 A | 1.3707 V | 235.33 mV | 0.954 mV | 247 | 303.8 mV/dec | no |
| 3.16e-12 A | 1.4707 V | 335.26 mV | 0.836 mV | 401 | 199.8 mV/dec | no |
| 1.00e-11 A | 1.5553 V | 419.94 mV | 0.832 mV | 505 | 169.4 mV/dec | no |
| 3.16e-11 A | 1.6402 V | 504.78 mV | 0.830 mV | 608 | 169.7 mV/dec | no |
| 1.00e-10 A | 1.7251 V | 589.73 mV | 0.829 mV | 712 | 169.9 mV/dec | no |
| 3.16e-10 A | 1.8105 V | 675.05 mV | 0.829 mV | 815 | 170.6 mV/dec | no |
| 1.00e-09 A | 1.8966 V | 761.20 mV | 0.831 mV | 916 | 172.3 mV/dec | no |
| 3.16e-09 A | 1.9845 V | 849.09 mV | 0.836 mV | 1.02e+03 | 175.8 mV/dec | no |
| 1.00e-08 A | 2.0758 V | 940.38 mV | 0.848 mV | 1.11e+03 | 182.6 mV/dec | no |
| 3.16e-08 A | 2.1736 V | 1038.15 mV | 0.870 mV | 1.19e+03 | 195.5 mV/dec | no |
| 1.00e-07 A | 2.2838 V | 1148.42 mV | 0.914 mV | 1.26e+03 | 220.5 mV/dec | no |
| 3.16e-07 A | 2.4188 V | 1283.38 mV | 0.996 mV | 1.29e+03 | 269.9 mV/dec | no |
| 1.00e-06 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 226.1 mV/dec | yes |
| 3.16e-06 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 0.0 mV/dec | yes |
| 1.00e-05 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 0.0 mV/dec | yes |

## ss_hot

Full response at 10 ms, 70 C, V_LOG 2.4 V, gain 1, every half decade (dark output 1.1354 V). The local slope is that of the half decade below each point, against the log slope of 174.7 mV/dec from 20 pA to 20 nA.

| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |
|---|---|---|---|---|---|---|
| 1.00e-15 A | 1.1356 V | 0.24 mV | 0.754 mV | 0.322 |  | no |
| 3.16e-15 A | 1.1362 V | 0.77 mV | 0.756 mV | 1.01 | 1.0 mV/dec | no |
| 1.00e-14 A | 1.1379 V | 2.45 mV | 0.762 mV | 3.21 | 3.4 mV/dec | no |
| 3.16e-14 A | 1.1432 V | 7.82 mV | 0.781 mV | 10 | 10.7 mV/dec | no |
| 1.00e-13 A | 1.1606 V | 25.21 mV | 0.842 mV | 29.9 | 34.8 mV/dec | no |
| 3.16e-13 A | 1.2188 V | 83.41 mV | 1.017 mV | 82 | 116.4 mV/dec | no |
| 1.00e-12 A | 1.3707 V | 235.33 mV | 0.954 mV | 247 | 303.8 mV/dec | no |
| 3.16e-12 A | 1.4707 V | 335.26 mV | 0.836 mV | 401 | 199.8 mV/dec | no |
| 1.00e-11 A | 1.5553 V | 419.94 mV | 0.832 mV | 505 | 169.4 mV/dec | no |
| 3.16e-11 A | 1.6402 V | 504.78 mV | 0.830 mV | 608 | 169.7 mV/dec | no |
| 1.00e-10 A | 1.7251 V | 589.73 mV | 0.829 mV | 712 | 169.9 mV/dec | no |
| 3.16e-10 A | 1.8105 V | 675.05 mV | 0.829 mV | 815 | 170.6 mV/dec | no |
| 1.00e-09 A | 1.8966 V | 761.20 mV | 0.831 mV | 916 | 172.3 mV/dec | no |
| 3.16e-09 A | 1.9845 V | 849.09 mV | 0.836 mV | 1.02e+03 | 175.8 mV/dec | no |
| 1.00e-08 A | 2.0758 V | 940.38 mV | 0.848 mV | 1.11e+03 | 182.6 mV/dec | no |
| 3.16e-08 A | 2.1736 V | 1038.15 mV | 0.870 mV | 1.19e+03 | 195.5 mV/dec | no |
| 1.00e-07 A | 2.2838 V | 1148.42 mV | 0.914 mV | 1.26e+03 | 220.5 mV/dec | no |
| 3.16e-07 A | 2.4188 V | 1283.38 mV | 0.996 mV | 1.29e+03 | 269.9 mV/dec | no |
| 1.00e-06 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 226.1 mV/dec | yes |
| 3.16e-06 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 0.0 mV/dec | yes |
| 1.00e-05 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 0.0 mV/dec | yes |

## ss_hot_temp_70

Full response at 10 ms, 70 C, V_LOG 2.4 V, gain 1, every half decade (dark output 1.1354 V). The local slope is that of the half decade below each point, against the log slope of 174.7 mV/dec from 20 pA to 20 nA.

| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |
|---|---|---|---|---|---|---|
| 1.00e-15 A | 1.1356 V | 0.24 mV | 0.754 mV | 0.322 |  | no |
| 3.16e-15 A | 1.1362 V | 0.77 mV | 0.756 mV | 1.01 | 1.0 mV/dec | no |
| 1.00e-14 A | 1.1379 V | 2.45 mV | 0.762 mV | 3.21 | 3.4 mV/dec | no |
| 3.16e-14 A | 1.1432 V | 7.82 mV | 0.781 mV | 10 | 10.7 mV/dec | no |
| 1.00e-13 A | 1.1606 V | 25.21 mV | 0.842 mV | 29.9 | 34.8 mV/dec | no |
| 3.16e-13 A | 1.2188 V | 83.41 mV | 1.017 mV | 82 | 116.4 mV/dec | no |
| 1.00e-12 A | 1.3707 V | 235.33 mV | 0.954 mV | 247 | 303.8 mV/dec | no |
| 3.16e-12 A | 1.4707 V | 335.26 mV | 0.836 mV | 401 | 199.8 mV/dec | no |
| 1.00e-11 A | 1.5553 V | 419.94 mV | 0.832 mV | 505 | 169.4 mV/dec | no |
| 3.16e-11 A | 1.6402 V | 504.78 mV | 0.830 mV | 608 | 169.7 mV/dec | no |
| 1.00e-10 A | 1.7251 V | 589.73 mV | 0.829 mV | 712 | 169.9 mV/dec | no |
| 3.16e-10 A | 1.8105 V | 675.05 mV | 0.829 mV | 815 | 170.6 mV/dec | no |
| 1.00e-09 A | 1.8966 V | 761.20 mV | 0.831 mV | 916 | 172.3 mV/dec | no |
| 3.16e-09 A | 1.9845 V | 849.09 mV | 0.836 mV | 1.02e+03 | 175.8 mV/dec | no |
| 1.00e-08 A | 2.0758 V | 940.38 mV | 0.848 mV | 1.11e+03 | 182.6 mV/dec | no |
| 3.16e-08 A | 2.1736 V | 1038.15 mV | 0.870 mV | 1.19e+03 | 195.5 mV/dec | no |
| 1.00e-07 A | 2.2838 V | 1148.42 mV | 0.914 mV | 1.26e+03 | 220.5 mV/dec | no |
| 3.16e-07 A | 2.4188 V | 1283.38 mV | 0.996 mV | 1.29e+03 | 269.9 mV/dec | no |
| 1.00e-06 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 226.1 mV/dec | yes |
| 3.16e-06 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 0.0 mV/dec | yes |
| 1.00e-05 A | 2.5318 V | 1396.42 mV | 0.515 mV | 2.71e+03 | 0.0 mV/dec | yes |

## tt

Full response at 10 ms, 27 C, V_LOG 2.4 V, gain 1, every half decade (dark output 0.8934 V). The local slope is that of the half decade below each point, against the log slope of 150.3 mV/dec from 20 pA to 20 nA.

| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |
|---|---|---|---|---|---|---|
| 1.00e-15 A | 0.8937 V | 0.33 mV | 0.676 mV | 0.49 |  | no |
| 3.16e-15 A | 0.8944 V | 1.05 mV | 0.679 mV | 1.54 | 1.4 mV/dec | no |
| 1.00e-14 A | 0.8967 V | 3.33 mV | 0.688 mV | 4.84 | 4.6 mV/dec | no |
| 3.16e-14 A | 0.9040 V | 10.63 mV | 0.720 mV | 14.8 | 14.6 mV/dec | no |
| 1.00e-13 A | 0.9280 V | 34.60 mV | 0.821 mV | 42.1 | 47.9 mV/dec | no |
| 3.16e-13 A | 1.0110 V | 117.61 mV | 1.147 mV | 103 | 166.0 mV/dec | no |
| 1.00e-12 A | 1.3107 V | 417.34 mV | 1.905 mV | 219 | 599.5 mV/dec | no |
| 3.16e-12 A | 1.5674 V | 673.98 mV | 0.781 mV | 863 | 513.3 mV/dec | no |
| 1.00e-11 A | 1.6402 V | 746.79 mV | 0.779 mV | 959 | 145.6 mV/dec | no |
| 3.16e-11 A | 1.7129 V | 819.49 mV | 0.778 mV | 1.05e+03 | 145.4 mV/dec | no |
| 1.00e-10 A | 1.7857 V | 892.29 mV | 0.777 mV | 1.15e+03 | 145.6 mV/dec | no |
| 3.16e-10 A | 1.8589 V | 965.46 mV | 0.778 mV | 1.24e+03 | 146.3 mV/dec | no |
| 1.00e-09 A | 1.9329 V | 1039.48 mV | 0.780 mV | 1.33e+03 | 148.0 mV/dec | no |
| 3.16e-09 A | 2.0086 V | 1115.18 mV | 0.786 mV | 1.42e+03 | 151.4 mV/dec | no |
| 1.00e-08 A | 2.0875 V | 1194.12 mV | 0.798 mV | 1.5e+03 | 157.9 mV/dec | no |
| 3.16e-08 A | 2.1726 V | 1279.25 mV | 0.821 mV | 1.56e+03 | 170.2 mV/dec | no |
| 1.00e-07 A | 2.2697 V | 1376.28 mV | 0.866 mV | 1.59e+03 | 194.1 mV/dec | no |
| 3.16e-07 A | 2.3903 V | 1496.92 mV | 0.949 mV | 1.58e+03 | 241.3 mV/dec | no |
| 1.00e-06 A | 2.5565 V | 1663.06 mV | 0.491 mV | 3.38e+03 | 332.3 mV/dec | yes |
| 3.16e-06 A | 2.5565 V | 1663.06 mV | 0.491 mV | 3.38e+03 | 0.0 mV/dec | yes |
| 1.00e-05 A | 2.5565 V | 1663.06 mV | 0.491 mV | 3.38e+03 | 0.0 mV/dec | yes |

## tt_temp_70

Full response at 10 ms, 70 C, V_LOG 2.4 V, gain 1, every half decade (dark output 1.1142 V). The local slope is that of the half decade below each point, against the log slope of 174.3 mV/dec from 20 pA to 20 nA.

| photocurrent | VOUT | signal | rms noise | SNR | local slope | clipped |
|---|---|---|---|---|---|---|
| 1.00e-15 A | 1.1144 V | 0.17 mV | 0.742 mV | 0.231 |  | no |
| 3.16e-15 A | 1.1148 V | 0.54 mV | 0.743 mV | 0.726 | 0.7 mV/dec | no |
| 1.00e-14 A | 1.1160 V | 1.74 mV | 0.746 mV | 2.33 | 2.4 mV/dec | no |
| 3.16e-14 A | 1.1198 V | 5.54 mV | 0.757 mV | 7.32 | 7.6 mV/dec | no |
| 1.00e-13 A | 1.1319 V | 17.63 mV | 0.787 mV | 22.4 | 24.2 mV/dec | no |
| 3.16e-13 A | 1.1689 V | 54.63 mV | 0.856 mV | 63.8 | 74.0 mV/dec | no |
| 1.00e-12 A | 1.2501 V | 135.85 mV | 0.860 mV | 158 | 162.4 mV/dec | no |
| 3.16e-12 A | 1.3354 V | 221.11 mV | 0.845 mV | 262 | 170.5 mV/dec | no |
| 1.00e-11 A | 1.4202 V | 305.97 mV | 0.839 mV | 365 | 169.7 mV/dec | no |
| 3.16e-11 A | 1.5051 V | 390.82 mV | 0.836 mV | 468 | 169.7 mV/dec | no |
| 1.00e-10 A | 1.5899 V | 475.63 mV | 0.834 mV | 570 | 169.6 mV/dec | no |
| 3.16e-10 A | 1.6750 V | 560.71 mV | 0.833 mV | 673 | 170.2 mV/dec | no |
| 1.00e-09 A | 1.7609 V | 646.60 mV | 0.835 mV | 774 | 171.8 mV/dec | no |
| 3.16e-09 A | 1.8485 V | 734.26 mV | 0.840 mV | 874 | 175.3 mV/dec | no |
| 1.00e-08 A | 1.9396 V | 825.39 mV | 0.852 mV | 969 | 182.3 mV/dec | no |
| 3.16e-08 A | 2.0374 V | 923.19 mV | 0.874 mV | 1.06e+03 | 195.6 mV/dec | no |
| 1.00e-07 A | 2.1481 V | 1033.88 mV | 0.918 mV | 1.13e+03 | 221.4 mV/dec | no |
| 3.16e-07 A | 2.2844 V | 1170.10 mV | 1.001 mV | 1.17e+03 | 272.4 mV/dec | no |
| 1.00e-06 A | 2.4727 V | 1358.50 mV | 1.152 mV | 1.18e+03 | 376.8 mV/dec | no |
| 3.16e-06 A | 2.5213 V | 1407.04 mV | 0.523 mV | 2.69e+03 | 97.1 mV/dec | yes |
| 1.00e-05 A | 2.5213 V | 1407.04 mV | 0.523 mV | 2.69e+03 | 0.0 mV/dec | yes |

## Printed by the command

```
model tt temp=70: dr_db=139.19, dr_low_a=4.3694e-15, dr_high_a=3.9811e-08, dr_vlog_v=2.4, dr_log_slope_mv_dec=174.28, slope_err_pct=1.951, slope_model_mv_dec=179.47, slope_column_mv_dec=183.04, dark_model_v_vlog3v0=2.9813, dark_pixel_v_vlog3v0=2.9849, dark_model_v_vlog2v4=2.4158, dark_pixel_v_vlog2v4=2.4123, dark_err_mv=3.55, load_fit_rms_np=0.2034, follower_fit_max_mv=13.394, param_temp_c=70, param_vdd=3.3, param_c_pixel=6.4788e-15, param_c_slope=-5.4519e-16, param_i_spec=1.4069e-07, param_v_th=0.61304, param_n_slope=1.5336, param_i_well=1.0666e-13, param_m_well=1.915, param_i_leak=1.2423e-16, param_v_release=0.067504, param_v_col_ref=1.0885, param_a_sf=0.83282, param_a_sf_slope=0.038125, param_v_floor=0.64 and 5 more
model ss_cold temp=70: dr_db=142.12, dr_low_a=3.1181e-15, dr_high_a=3.9811e-08, dr_vlog_v=2.4, dr_log_slope_mv_dec=174.7, slope_err_pct=1.874, slope_model_mv_dec=179.36, slope_column_mv_dec=182.79, dark_model_v_vlog3v0=2.9371, dark_pixel_v_vlog3v0=2.9441, dark_model_v_vlog2v4=2.4681, dark_pixel_v_vlog2v4=2.4768, dark_err_mv=8.69, load_fit_rms_np=1.4414, follower_fit_max_mv=14.139, param_temp_c=70, param_vdd=3, param_c_pixel=6.4957e-15, param_c_slope=-3.3557e-16, param_i_spec=1.511e-07, param_v_th=0.6681, param_n_slope=1.5542, param_i_well=4.8743e-14, param_m_well=1.7348, param_i_leak=1.92e-14, param_v_release=0.064349, param_v_col_ref=1.034, param_a_sf=0.8245, param_a_sf_slope=0.03353, param_v_floor=0.7 and 5 more
model ss_hot temp=70: dr_db=142.12, dr_low_a=3.1181e-15, dr_high_a=3.9811e-08, dr_vlog_v=2.4, dr_log_slope_mv_dec=174.7, slope_err_pct=1.874, slope_model_mv_dec=179.36, slope_column_mv_dec=182.79, dark_model_v_vlog3v0=2.9371, dark_pixel_v_vlog3v0=2.9441, dark_model_v_vlog2v4=2.4681, dark_pixel_v_vlog2v4=2.4768, dark_err_mv=8.69, load_fit_rms_np=1.4414, follower_fit_max_mv=14.139, param_temp_c=70, param_vdd=3, param_c_pixel=6.4957e-15, param_c_slope=-3.3557e-16, param_i_spec=1.511e-07, param_v_th=0.6681, param_n_slope=1.5542, param_i_well=4.8743e-14, param_m_well=1.7348, param_i_leak=1.92e-14, param_v_release=0.064349, param_v_col_ref=1.034, param_a_sf=0.8245, param_a_sf_slope=0.03353, param_v_floor=0.7 and 5 more
model ff_hot temp=70: dr_db=131.17, dr_low_a=8.7369e-15, dr_high_a=3.1623e-08, dr_vlog_v=2.4, dr_log_slope_mv_dec=173.63, slope_err_pct=2.453, slope_model_mv_dec=178.59, slope_column_mv_dec=183.08, dark_model_v_vlog3v0=2.9956, dark_pixel_v_vlog3v0=2.9963, dark_model_v_vlog2v4=2.3977, dark_pixel_v_vlog2v4=2.3979, dark_err_mv=0.69, load_fit_rms_np=0.1454, follower_fit_max_mv=11.55, param_temp_c=70, param_vdd=3.6, param_c_pixel=6.4732e-15, param_c_slope=-7.3163e-16, param_i_spec=1.3251e-07, param_v_th=0.5586, param_n_slope=1.5114, param_i_well=2.4729e-13, param_m_well=1.9852, param_i_leak=-2.1836e-15, param_v_release=0.0713, param_v_col_ref=1.1452, param_a_sf=0.83979, param_a_sf_slope=0.035826, param_v_floor=0.6 and 5 more
model tt: dr_db=143.78, dr_low_a=2.0466e-15, dr_high_a=3.1623e-08, dr_vlog_v=2.4, dr_log_slope_mv_dec=150.31, slope_err_pct=1.351, slope_model_mv_dec=154.45, slope_column_mv_dec=156.57, dark_model_v_vlog3v0=2.882, dark_pixel_v_vlog3v0=2.8861, dark_model_v_vlog2v4=2.7253, dark_pixel_v_vlog2v4=2.7298, dark_err_mv=4.43, load_fit_rms_np=0.1705, follower_fit_max_mv=11.634, param_temp_c=27, param_vdd=3.3, param_c_pixel=6.4082e-15, param_c_slope=-4.4172e-16, param_i_spec=1.2744e-07, param_v_th=0.66299, param_n_slope=1.5099, param_i_well=5.0812e-15, param_m_well=2.1479, param_i_leak=2.1727e-15, param_v_release=0.067312, param_v_col_ref=1.0807, param_a_sf=0.83612, param_a_sf_slope=0.034035, param_v_floor=0.65 and 5 more
model ss_cold: dr_db=149.51, dr_low_a=1.3318e-15, dr_high_a=3.9811e-08, dr_vlog_v=2.4, dr_log_slope_mv_dec=139.75, slope_err_pct=1.396, slope_model_mv_dec=142.87, slope_column_mv_dec=140.91, dark_model_v_vlog3v0=2.8636, dark_pixel_v_vlog3v0=2.8633, dark_model_v_vlog2v4=2.8507, dark_pixel_v_vlog2v4=2.8522, dark_err_mv=1.46, load_fit_rms_np=1.5199, follower_fit_max_mv=10.864, param_temp_c=0, param_vdd=3, param_c_pixel=6.3727e-15, param_c_slope=-8.275e-18, param_i_spec=1.8896e-07, param_v_th=0.76804, param_n_slope=1.5649, param_i_well=2.8564e-17, param_m_well=1.5498, param_i_leak=1.6146e-15, param_v_release=0.064021, param_v_col_ref=1.0226, param_a_sf=0.83026, param_a_sf_slope=0.026439, param_v_floor=0.72 and 5 more
model ss_hot: dr_db=142.12, dr_low_a=3.1181e-15, dr_high_a=3.9811e-08, dr_vlog_v=2.4, dr_log_slope_mv_dec=174.7, slope_err_pct=1.874, slope_model_mv_dec=179.36, slope_column_mv_dec=182.79, dark_model_v_vlog3v0=2.9371, dark_pixel_v_vlog3v0=2.9441, dark_model_v_vlog2v4=2.4681, dark_pixel_v_vlog2v4=2.4768, dark_err_mv=8.69, load_fit_rms_np=1.4414, follower_fit_max_mv=14.139, param_temp_c=70, param_vdd=3, param_c_pixel=6.4957e-15, param_c_slope=-3.3557e-16, param_i_spec=1.511e-07, param_v_th=0.6681, param_n_slope=1.5542, param_i_well=4.8743e-14, param_m_well=1.7348, param_i_leak=1.92e-14, param_v_release=0.064349, param_v_col_ref=1.034, param_a_sf=0.8245, param_a_sf_slope=0.03353, param_v_floor=0.7 and 5 more
model ff_hot: dr_db=131.17, dr_low_a=8.7369e-15, dr_high_a=3.1623e-08, dr_vlog_v=2.4, dr_log_slope_mv_dec=173.63, slope_err_pct=2.453, slope_model_mv_dec=178.59, slope_column_mv_dec=183.08, dark_model_v_vlog3v0=2.9956, dark_pixel_v_vlog3v0=2.9963, dark_model_v_vlog2v4=2.3977, dark_pixel_v_vlog2v4=2.3979, dark_err_mv=0.69, load_fit_rms_np=0.1454, follower_fit_max_mv=11.55, param_temp_c=70, param_vdd=3.6, param_c_pixel=6.4732e-15, param_c_slope=-7.3163e-16, param_i_spec=1.3251e-07, param_v_th=0.5586, param_n_slope=1.5114, param_i_well=2.4729e-13, param_m_well=1.9852, param_i_leak=-2.1836e-15, param_v_release=0.0713, param_v_col_ref=1.1452, param_a_sf=0.83979, param_a_sf_slope=0.035826, param_v_floor=0.6 and 5 more
row dynamic_range, met on the schematic: 131.17 dB (at least 110) at ff_hot temp=70; 4 values from 131.17 to 142.12
row dynamic_range_120, met on the schematic: 131.17 dB (at least 120) at ff_hot temp=70; 4 values from 131.17 to 142.12
row model_agreement, met on the schematic: 2.453 % (at most 5) at ff_hot; 4 values from 1.351 to 2.453
Not a sign-off. Schematic of pixel, colsrc, cds, ota, refgen and 3 more; runs in build/model/spec
```
