# testmode_window_mismatch at tt and ss_hot

The row holds the least margin of the log test decades in both window positions, less three
sigma over 20 mismatch samples (benches/window_mc.sp and .py). signoff takes the statistic as
the mean less three sample sigmas of the figure, checked against min = 0 (a run of 3 samples at tt
gave margins of 614.6, 581.4 and 597.6 mV and the row read 548.06 mV, which is 597.87 - 3 x
16.60). Each attempt is one run of `signoff sim -j 2 signoff/amilog.toml window_mc --corner C
--samples 20` on the schematics with the gain stage extracted.

| attempt | window replica | corner | mean | sigma | mean - 3 sigma | least sample |
|---|---|---|---|---|---|---|
| 0 | the single window of main (git show main:spice/refgen.spice) | ss_hot | 8.1 mV | 23.5 mV | -62.3 mV | -45.8 mV |
| 1 | two positions, XMD5 10.4/4 um, XMD6 3.7/20 um, sized mirrors, pair, stacks and followers | ss_hot | 377.1 mV | 14.3 mV | 334.3 mV | 355.4 mV |
| 1 | as above | tt | 598.7 mV | 20.4 mV | 537.4 mV | 560.7 mV |

Attempt 0 is the circuit before the change, run from a copy of the tree with main's refgen. It
misses the row, as it must: its decades keep 42.8 mV at the bottom and 58.7 mV at the top on
average (the testmode bench read 43.3 and 64.3 mV), every decade moves with 48.7 mV sigma at the
output, and 6 of the 20 samples clip a decade. The window level alone has 10.0 mV sigma there.

In attempt 1 at ss_hot each decade moves with 20.6 to 24.0 mV sigma at the output. The window
level has 4.1 mV sigma in the upper position and 3.7 mV in the lower one (10.0 mV before), the
column difference (pixel and divider, whose ratio has 4.7% sigma at 20 nA) 5.2 mV, and the gain
stage's output offset 12.7 mV. The gain stage stays linear to within 1% of its gain from
0.087 to 0.101 V up to 2.893 to 2.909 V, outside the 0.3 V and 2.6 V that the test is held to.
The decades' nominal places agree with the testmode bench to within 16 mV at ss_hot (upper
position 442.4 and 393.2 mV against 434.6 and 408.1 mV, lower 397.9 against 397.8 mV) and to
within 28 mV at tt (upper 635.5 and 704.4 mV against 615.1 and 732 mV, lower 598.7 against
588 mV).
