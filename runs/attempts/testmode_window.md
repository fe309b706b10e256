# testmode_window and testmode_slope at ss_hot

The four log test decades at gain 4 must stay inside the output range (0.3 V to VDD - 0.4 V) at
every corner, or the testmode bench voids the slope there. Each attempt is one run of
`signoff sim signoff/amilog.toml testmode --corner C` on the column with the extracted gain stage.

| attempt | window replica | corner | low margin | high margin | slope error | linear error |
|---|---|---|---|---|---|---|
| 1 | stack at the pixel's level for about 50 pA at 3.0 V (XMD5 1/0.45 of 18) | tt | 337.2 mV | 384.5 mV | 0.573% | 2.32% |
| 1 | as above | ss_cold | 324.8 mV | 285.0 mV | 0.561% | 1.59% |
| 1 | as above | ss_hot | 139.5 mV | -31.9 mV | void (20 nA decade clipped) | void |
| 1 | as above | ff_hot | 349.1 mV | 355.5 mV | 0.379% | -1.89% |

Attempt 1 leaves 108 mV of spare range at ss_hot, where the log slope is steepest, with the
decades 86 mV above the centre. Attempt 2 raises the replica's current by a third (XMD5 1.33 um),
which moves every decade down by about 0.12 decade of the output slope (about 90 mV at ss_hot).

| attempt | window replica | corner | low margin | high margin | slope error | linear error |
|---|---|---|---|---|---|---|
| 2 | stack at the pixel's level for about 65 pA at 3.0 V (XMD5 1.33/0.45 of 18) | tt | 249.5 mV | 472.2 mV | 0.571% | 2.32% |
| 2 | as above | ss_cold | 245.0 mV | 364.8 mV | 0.563% | 1.58% |
| 2 | as above | ss_hot | 43.3 mV | 64.3 mV | 0.771% | 0.21% |
| 2 | as above | ff_hot | 249.7 mV | 455.0 mV | 0.375% | -1.88% |

Attempt 2 meets the three rows at every corner. The margin at ss_hot (43 mV) is thin: the
decades span 2.19 V of the 2.3 V range there, so mismatch of the replica against the read pixel
can clip a decade; no mismatch run of the test mode has been made.
