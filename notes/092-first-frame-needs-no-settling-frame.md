# The first frame needs no settling frame

fpn ran two frames a sample and read the second, and knee ran a frame before its dark frame, both
"to let the references settle". Nothing needed it. The frame starts from an operating point with
every switch at rest and the pixel in reset, and the references settle within microseconds of
a 1 ms frame.

- The model's column run (20 pA in its first frame, from the operating point) read 1.19997 V at
  tt, against 1.2000 V for the same current in the slope bench, where it follows a dark frame.
- fpn at tt with no mismatch: 658.31 mV from the second frame, 658.35 mV from the first.

- knee without its first frame: knee_ratio 3.924 at tt and 2.174 at ss_cold, against 3.854 and
  2.168 in the CI run of b4b572c. The dark output is now the first frame, and the lowest points
  of the line are a few mV signals, so their fit moves by that much.

Fix: fpn reads its first frame and knee starts with its dark frame, which takes 660 s off the 20
fpn samples of a CI run and one frame in twelve off knee.
