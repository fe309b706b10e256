# 073 Test pin pulled below ground at the start of test mode

What failed: the testmode bench at tt stopped with "timestep too small" at 5.54 us, in the
secondary protection diode of the pad cell (node d.xtst.xpad.xsecondprot.xdn.d1#internal), and
both retries stopped there too. Run: `signoff sim signoff/amilog.toml testmode --corner tt` on a
copy of the project with the pad cell's [[cell]] entry.

Cause: outside test mode the pin was held at ground. When TEST rises the tester sinks its current
at once, before the regulated cascode has lifted the pin to its level, so the pad is pulled below
ground onto its protection diode.

Fix: the idle pin is held at IB (one VGS, near the 0.8 V test level) like the line. Not run yet.
