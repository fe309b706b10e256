# A first frame against a frame that follows another

fpn ran two frames a sample and read the second, and knee ran a frame before its dark frame, both
to let the references settle. The frame starts from an operating point with every switch at rest
and the pixel in reset, so we tried reading the first frame.

- The model's column run (20 pA in its first frame, from the operating point) read 1.19997 V at
  tt, against 1.2000 V for the same current in the slope bench, where it follows a dark frame.
- fpn at tt with no mismatch: 658.31 mV from the second frame, 658.35 mV from the first.

- knee without its settling frame, in the clean-clone CI of 6c72437: knee_ratio 3.924 at tt,
  2.174 at ss_cold, 7.115 at ss_hot and 7.15 at ff_hot, against 3.854, 2.168, 6.677 and 6.579
  in the CI run of b4b572c. The knee's lowest points are signals of a few mV, and at 70 C the
  first frame's dark output differs from that of a frame that follows another by enough to move
  the knee 7 to 9%. The frames of a running imager follow each other, so the settled frame is
  the one to judge.

Fix: fpn reads its first frame, which takes about 660 s off the 20 fpn samples of a CI run. knee
keeps its settling frame.
