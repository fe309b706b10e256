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

## Two window positions

The sequencer now reads the log test in two window positions (20 nA, 2 nA and 200 pA with WLO 0,
200 pA and 20 pA with WLO 1), and the testmode bench reads photodiode frames in both (WPOS 0, then
1). The margins below are the least over tester and photodiode frames in each position. Each
attempt is one run of `signoff sim signoff/amilog.toml testmode --corner C` (schematic, gain stage
extracted).

| attempt | window replica | corner | upper low | upper high | lower low | lower high | slope error | linear error |
|---|---|---|---|---|---|---|---|---|
| 3 | XMD5 8.1/4 um, XMD6 4/20 um | ss_hot | 510.4 mV | 332.4 mV | 372.4 mV | 1187.8 mV | 0.731% | 0.25% |
| 4 | XMD5 10.4/4 um, XMD6 3.7/20 um | ss_hot | 434.6 mV | 408.1 mV | 397.8 mV | 1162.4 mV | 0.74% | 0.3% |
| 4 | as above | tt | 615.1 mV | 732 mV | 588 mV | 1382.7 mV | 0.539% | 2.31% |

In attempt 3 the lower position moved the decades by 597 mV against a 729 mV decade, because
XMD6's long channel carries more than its W/L (notes/103), so the 20 pA decade sat 137 mV below
the upper position's 200 pA. Attempt 4 sets the ratio to a tenth (3.55 and 0.343 nA at ss_hot)
and raises the upper current by 1.3, which centres the union of both positions at ss_hot.

The bench as it stood before this change no longer runs on the five-frame sequencer: at ss_hot its
last photodiode START fell inside the longer log test and it read 9 frames of the 12 it expects,
so there is no time of the old bench on the present logic to compare with. The new bench has 14
frames (the old one 12). On a shared, loaded machine it took 635 s at tt and 844 s at ss_hot.
