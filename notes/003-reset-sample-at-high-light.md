# Reset sample taken after release lost the log signal

- Failed: the slope bench at tt gave -153 mV/dec. The output rose from 20 pA to 200 pA and then fell back to V_CM at 20 nA.
- Cause: the reset level was sampled 1 to 4 us after the second reset was released, to cancel the reset feedthrough. At 20 nA the pixel falls to its log level with a time constant of about 80 ns, so V_R had already reached V_S and the difference vanished.
- Fix: the reset level is sampled with the reset still on, and the pixel stays in reset until the next integration starts. The feedthrough of the first release remains in V_S as an offset that does not depend on light, and the dark frame takes it out.
- Shown by: `signoff sim signoff/amilog.toml slope --corner tt` before (-152.6 mV/dec) and after (147.9 mV/dec).
