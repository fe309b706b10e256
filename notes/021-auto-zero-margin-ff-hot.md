# 021 Auto-zero phase margin below 60 deg at ff_hot

What failed: with a 1/0.45 um auto-zero switch and 1 um long nulling resistors, the loop bench gave pm_az_deg of 58.6 at ff_hot (66.1 at tt). The transfer cases were above 79 deg.

Cause: in auto-zero the feedback runs through the switch resistance (about 1.7 kOhm) into the input capacitance of the OTA, which adds phase lag near the 100 MHz crossing. C_F bypasses the switch, but at gain 4 only 250 fF of it is selected. At ff_hot the OTA also crosses higher while its output pole moves less.

Fix: the switch is 2/0.45 um (about 0.9 kOhm) with a 1 um dummy, and the resistors in series with the compensation capacitors are 2 um long (about 0.7 kOhm). A 4 um resistor makes the loop gain flatten and cross near 200 MHz, so 2 um leaves a factor of two to that edge over the rppd corners.

Run: `signoff sim signoff/amilog.toml loop --corner ff_hot`, then the same at tt, ss_cold and ss_hot. The final figures are 73.1 deg (tt), 75.1 deg (ss_hot) and 63.7 deg (ff_hot) for auto-zero.
