# 060 Chain noise above the limit, and an auto-zero term that did not converge

What failed: chain_noise read 446 to 501 uV on the schematic. The auto-zero term integrated the
voltage across the closed auto-zero switch, whose density stays flat to 10 GHz, so the figure grew
with the band. The sample term was mostly bias noise and the transfer term the amplifier's.

Cause and fix:
- Sample phase. The column sink's 1 uA reference was copied three times unfiltered and V_CM's source
  copied its reference twelve times. The sink branch now runs one to one at the sink's size
  (gm/ID 5), filtered by a pmos in triode (1.7 MOhm) and 2 pF. V_CM's source runs at gm/ID 2.6 with
  its gate filtered by a triode pmos and 4 pF. V_CM stays at 0.852 V at tt.
- Auto-zero. The bench now takes the charge left on the island when AZ opens (C_F units behind their
  group switches, the input gate against the tail, the rest of X against ground, capacitances from
  the operating point) over C_F. Its weighted density falls 38 to 39 dB by 10 GHz.
- Transfer. The sinks run on their own gate bias at gm/ID 3.7, the top mirror at 3.8, the bias
  gates of the amplifier have 1 pF each and the compensation is 0.85 pF. The sinks cannot go lower:
  with 0.7 V on the folding node the output cascode leaves saturation at ff_hot and the auto-zero
  margin fell to 48 deg.
- The review asked for the transfer term below 100 kHz to be weighted as cancelled by the auto-zero.
  It is not cancelled: with 2 mV put in series with the amplifier's INP, the settled output of the
  settle deck at tt moved by 18.3 mV at gain 4 (9.15 times), the noise gain 1 + (C_S + C_R)/C_F.
  The auto-zero resets C_F and stores no offset. Only the charge on X cancels at low frequency,
  so the bench weights the auto-zero term as a double sample 5 us apart below 33 kHz and counts
  the transfer term in full.

Figures, `signoff sim signoff/amilog.toml noise --corner C`, schematic, estimates from .noise:

| corner | sample | az | xfer | load | vn_out_uv |
|---|---|---|---|---|---|
| tt | 112.5 | 71.5 | 259.5 | 45.5 | 295.3 |
| ss_cold | 103.5 | 64.5 | 253.1 | 43.4 | 284.3 |
| ss_hot | 116.4 | 71.5 | 283.3 | 48.7 | 318.3 |
| ff_hot | 125.0 | 81.1 | 269.8 | 48.7 | 312.0 |

The same runs gave loop.pm_deg 82.3, 85.7, 86.2, 74.3 deg and settle.t_settle_ns 140.5, 155.9,
179.8, 128.1 ns (tt, ss_cold, ss_hot, ff_hot). Not yet run on this circuit: knee at ss_cold,
supply, column, and startup at tt (startup at ss_cold gave 8.33 us).

## Contributor tables

Printed by the same command in the bench's post log, in uV rms and share of the phase.

### tt

```
sample: 112.5 uV rms, devices sum to 112.5 uV
  xcol.xp0.xmsf                         78.3 uV   48.4 %
  xcol.xsrc.xmsrc                       39.4 uV   12.3 %
  xcol.xcds.xnshs                       31.1 uV    7.6 %
  xcol.xref.xmpf                        27.2 uV    5.9 %
  xcol.xp0.xmrs                         25.6 uV    5.2 %
  xcol.xcds.xnxss                       21.3 uV    3.6 %
  xcol.xref.xnw0                        21.0 uV    3.5 %
  xcol.xbias.xmrn                       18.8 uV    2.8 %
  xcol.xref.xmps                        14.4 uV    1.6 %
  xcol.xbias.xmn0                       14.1 uV    1.6 %
  xcol.xbias.xmn1                       14.0 uV    1.6 %
  xcol.xref.xmrp                        13.6 uV    1.5 %
  others                                23.8 uV    4.5 %
az: 71.5 uV rms, devices sum to 71.5 uV
  xcol.xgain.xmaz                       48.7 uV   46.5 %
  xcol.xgain.xmx3n                      28.3 uV   15.7 %
  xcol.xgain.xmo3n                      19.6 uV    7.5 %
  xcol.xgain.xota.xm1                   19.5 uV    7.4 %
  xcol.xgain.xmx0n                      17.5 uV    6.0 %
  xcol.xgain.xmx2n                      13.1 uV    3.3 %
  xcol.xgain.xmo0n                      12.1 uV    2.9 %
  xcol.xgain.xmo2n                       9.0 uV    1.6 %
  xcol.xgain.xmx1n                       7.9 uV    1.2 %
  xcol.xgain.xota.xm6                    6.6 uV    0.9 %
  xcol.xgain.xota.xm10                   5.6 uV    0.6 %
  xcol.xgain.xota.xm2                    5.5 uV    0.6 %
  others                                17.3 uV    5.8 %
xfer: 259.5 uV rms, devices sum to 259.5 uV
  xcol.xgain.xota.xm1                  110.8 uV   18.2 %
  xcol.xgain.xota.xm2                   97.7 uV   14.2 %
  xcol.xgain.xota.xm6                   79.1 uV    9.3 %
  xcol.xgain.xota.xm4                   76.4 uV    8.7 %
  xcol.xgain.xota.xm3                   69.5 uV    7.2 %
  xcol.xgain.xota.xm10                  65.5 uV    6.4 %
  xcol.xgain.xota.xrznn                 57.7 uV    4.9 %
  xcol.xgain.xota.xm8                   57.4 uV    4.9 %
  xcol.xgain.xota.xm7                   56.4 uV    4.7 %
  xcol.xgain.xota.xrzpn                 41.5 uV    2.6 %
  xcol.xref.xmpf                        38.6 uV    2.2 %
  xcol.xgain.xota.xmno                  34.5 uV    1.8 %
  others                               100.5 uV   15.0 %
```

### ss_cold

```
sample: 103.5 uV rms, devices sum to 103.5 uV
  xcol.xp0.xmsf                         73.5 uV   50.5 %
  xcol.xsrc.xmsrc                       35.2 uV   11.6 %
  xcol.xcds.xnshs                       28.0 uV    7.3 %
  xcol.xref.xmpf                        25.4 uV    6.0 %
  xcol.xp0.xmrs                         25.0 uV    5.9 %
  xcol.xcds.xnxss                       19.7 uV    3.6 %
  xcol.xref.xnw0                        19.5 uV    3.5 %
  xcol.xbias.xmrn                       16.4 uV    2.5 %
  xcol.xref.xmps                        13.4 uV    1.7 %
  xcol.xref.xmrp                        12.0 uV    1.3 %
  xcol.xbias.xmn0                       11.8 uV    1.3 %
  xcol.xbias.xmn1                       11.7 uV    1.3 %
  others                                19.3 uV    3.5 %
az: 64.5 uV rms, devices sum to 64.5 uV
  xcol.xgain.xmaz                       43.9 uV   46.3 %
  xcol.xgain.xmx3n                      25.8 uV   16.0 %
  xcol.xgain.xmo3n                      17.8 uV    7.6 %
  xcol.xgain.xota.xm1                   16.9 uV    6.9 %
  xcol.xgain.xmx0n                      16.0 uV    6.2 %
  xcol.xgain.xmx2n                      12.0 uV    3.5 %
  xcol.xgain.xmo0n                      11.0 uV    2.9 %
  xcol.xgain.xmo2n                       8.3 uV    1.6 %
  xcol.xgain.xmx1n                       7.3 uV    1.3 %
  xcol.xgain.xota.xm6                    6.3 uV    0.9 %
  xcol.xgain.xota.xm10                   5.1 uV    0.6 %
  xcol.xgain.xmo1n                       5.0 uV    0.6 %
  others                                15.2 uV    5.5 %
xfer: 253.1 uV rms, devices sum to 253.1 uV
  xcol.xgain.xota.xm1                  105.6 uV   17.4 %
  xcol.xgain.xota.xm2                   91.2 uV   13.0 %
  xcol.xgain.xota.xm6                   82.4 uV   10.6 %
  xcol.xgain.xota.xm4                   71.9 uV    8.1 %
  xcol.xgain.xota.xm10                  66.4 uV    6.9 %
  xcol.xgain.xota.xm3                   64.2 uV    6.4 %
  xcol.xgain.xota.xrznn                 63.6 uV    6.3 %
  xcol.xgain.xota.xm8                   51.0 uV    4.1 %
  xcol.xgain.xota.xm7                   50.2 uV    3.9 %
  xcol.xgain.xota.xrzpn                 44.6 uV    3.1 %
  xcol.xgain.xota.xmno                  36.3 uV    2.1 %
  xcol.xref.xmpf                        35.7 uV    2.0 %
  others                               101.6 uV   16.1 %
```

### ss_hot

```
sample: 116.4 uV rms, devices sum to 116.4 uV
  xcol.xp0.xmsf                         81.7 uV   49.3 %
  xcol.xsrc.xmsrc                       42.0 uV   13.0 %
  xcol.xcds.xnshs                       32.3 uV    7.7 %
  xcol.xp0.xmrs                         29.3 uV    6.3 %
  xcol.xref.xmpf                        27.8 uV    5.7 %
  xcol.xcds.xnxss                       22.0 uV    3.6 %
  xcol.xref.xnw0                        21.8 uV    3.5 %
  xcol.xbias.xmrn                       19.8 uV    2.9 %
  xcol.xref.xmps                        14.2 uV    1.5 %
  xcol.xbias.xmn0                       12.6 uV    1.2 %
  xcol.xbias.xmn1                       12.6 uV    1.2 %
  xcol.xref.xmrp                        12.5 uV    1.1 %
  others                                20.0 uV    2.9 %
az: 71.5 uV rms, devices sum to 71.5 uV
  xcol.xgain.xmaz                       49.1 uV   47.1 %
  xcol.xgain.xmx3n                      29.0 uV   16.4 %
  xcol.xgain.xmo3n                      20.0 uV    7.9 %
  xcol.xgain.xota.xm1                   18.2 uV    6.5 %
  xcol.xgain.xmx0n                      18.0 uV    6.3 %
  xcol.xgain.xmx2n                      13.5 uV    3.6 %
  xcol.xgain.xmo0n                      12.4 uV    3.0 %
  xcol.xgain.xmo2n                       9.3 uV    1.7 %
  xcol.xgain.xmx1n                       8.2 uV    1.3 %
  xcol.xgain.xmo1n                       5.6 uV    0.6 %
  xcol.xgain.xota.xm6                    5.3 uV    0.5 %
  xcol.xgain.xota.xm2                    4.6 uV    0.4 %
  others                                15.5 uV    4.7 %
xfer: 283.3 uV rms, devices sum to 283.3 uV
  xcol.xgain.xota.xm1                  117.8 uV   17.3 %
  xcol.xgain.xota.xm2                  102.7 uV   13.1 %
  xcol.xgain.xota.xm4                   82.6 uV    8.5 %
  xcol.xgain.xota.xm6                   82.2 uV    8.4 %
  xcol.xgain.xota.xm3                   75.3 uV    7.1 %
  xcol.xgain.xota.xm10                  70.7 uV    6.2 %
  xcol.xgain.xota.xrznn                 69.6 uV    6.0 %
  xcol.xgain.xota.xm8                   65.8 uV    5.4 %
  xcol.xgain.xota.xm7                   64.6 uV    5.2 %
  xcol.xgain.xota.xrzpn                 53.4 uV    3.6 %
  xcol.xref.xmpf                        40.2 uV    2.0 %
  xcol.xgain.xota.xmno                  36.6 uV    1.7 %
  others                               111.5 uV   15.5 %
```

### ff_hot

```
sample: 125.0 uV rms, devices sum to 125.0 uV
  xcol.xp0.xmsf                         85.0 uV   46.3 %
  xcol.xsrc.xmsrc                       45.5 uV   13.2 %
  xcol.xcds.xnshs                       35.8 uV    8.2 %
  xcol.xref.xmpf                        29.9 uV    5.7 %
  xcol.xp0.xmrs                         27.3 uV    4.8 %
  xcol.xcds.xnxss                       24.0 uV    3.7 %
  xcol.xref.xnw0                        23.7 uV    3.6 %
  xcol.xbias.xmrn                       22.1 uV    3.1 %
  xcol.xbias.xmn0                       16.1 uV    1.7 %
  xcol.xbias.xmn1                       16.0 uV    1.6 %
  xcol.xref.xmps                        15.8 uV    1.6 %
  xcol.xref.xmrp                        15.2 uV    1.5 %
  others                                27.7 uV    4.9 %
az: 81.1 uV rms, devices sum to 81.1 uV
  xcol.xgain.xmaz                       55.6 uV   47.0 %
  xcol.xgain.xmx3n                      31.7 uV   15.3 %
  xcol.xgain.xota.xm1                   23.0 uV    8.0 %
  xcol.xgain.xmo3n                      22.0 uV    7.4 %
  xcol.xgain.xmx0n                      19.5 uV    5.8 %
  xcol.xgain.xmx2n                      14.6 uV    3.2 %
  xcol.xgain.xmo0n                      13.5 uV    2.8 %
  xcol.xgain.xmo2n                      10.1 uV    1.5 %
  xcol.xgain.xmx1n                       8.9 uV    1.2 %
  xcol.xgain.xota.xm2                    6.8 uV    0.7 %
  xcol.xgain.xota.xm6                    6.4 uV    0.6 %
  xcol.xgain.xota.xmt                    6.3 uV    0.6 %
  others                                19.6 uV    5.8 %
xfer: 269.8 uV rms, devices sum to 269.8 uV
  xcol.xgain.xota.xm1                  117.1 uV   18.8 %
  xcol.xgain.xota.xm2                  106.0 uV   15.4 %
  xcol.xgain.xota.xm4                   82.8 uV    9.4 %
  xcol.xgain.xota.xm3                   75.6 uV    7.8 %
  xcol.xgain.xota.xm6                   71.8 uV    7.1 %
  xcol.xgain.xota.xm8                   66.1 uV    6.0 %
  xcol.xgain.xota.xm7                   64.6 uV    5.7 %
  xcol.xgain.xota.xm10                  60.8 uV    5.1 %
  xcol.xgain.xota.xrznn                 49.6 uV    3.4 %
  xcol.xref.xmpf                        43.6 uV    2.6 %
  xcol.xgain.xota.xrzpn                 36.0 uV    1.8 %
  xcol.xgain.xota.xmno                  31.8 uV    1.4 %
  others                               106.0 uV   15.4 %
```
