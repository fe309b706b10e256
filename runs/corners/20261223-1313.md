# make corners, 2026-12-23 13:13

Written by benches/sweep_report.py from the run folder. Source: the column with the extracted gain stage, TINT 1 (1.024 ms), gain 1.

Command: `make corners JOBS=2 CORNERS=tt,ss_cold,ss_hot,ff_hot,ff_cold_3v6 (signoff sim runs/crossings/crossings.toml column_typ --corner tt,ss_cold,ss_hot,ff_hot,ff_cold_3v6 -j 2)`

## ss_cold

Failed: build/corners/spec/column_typ/ss_cold/vlog_2v4/column_typ.raw: cannot read raw file (No such file or directory)

## ss_hot

Failed: build/corners/spec/column_typ/ss_hot/vlog_2v4/column_typ.raw: cannot read raw file (No such file or directory)

## tt

| photocurrent | V_LOG 2.4 V | V_LOG 2.7 V | V_LOG 3.0 V |
|---|---|---|---|
| dark | 0.7894 V | 0.7707 V | 0.7662 V |
| 1e-12 A | 0.8365 V | 0.8221 V | 0.8176 V |
| 1e-11 A | 1.2926 V | 1.2819 V | 1.1442 V |
| 1e-10 A | 1.8079 V | 1.5598 V | 1.3097 V |
| 1e-09 A | 1.9591 V | 1.7126 V | 1.4637 V |
| 1e-08 A | 2.1116 V | 1.8670 V | 1.6195 V |
| 1e-07 A | 2.2931 V | 2.0523 V | 1.8069 V |
| 1e-06 A | 2.5417 V | 2.3804 V | 2.1486 V |

Smallest rise per decade from 1 pA to 1 nA: 151.3 mV

## Printed by the command

```
Stopped by hand at 13:13 UTC after tt had finished, to free the machine for the CI run; ss_cold, ss_hot, ff_hot and ff_cold_3v6 did not finish.
```
