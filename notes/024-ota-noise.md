# 024 OTA output noise above its share

What failed: a .noise run of the transfer phase at gain 1 (tt, the loop bench's circuit with its 1 GOhm path made noiseless, 1 Hz to 3 GHz at VOUT) gave 368 uV rms from the OTA alone, against a share near 160 uV. The largest terms were the cascode bias devices XMB8 (152 uV), XMB7 (114 uV) and XMB5 (92 uV).

Cause: the cascode gate biases sit on 5 uA diodes with impedances of several tens of kOhm, and their noise reaches the output through the cascodes above the loop bandwidth.

Fix: 1 pF cap_cmim on cascode_n and cascode_p. The OTA share fell to 308 uV and the whole output to 369 uV. The rest comes from the sinks XM3 and XM4 (about 120 uV each), the input pair (117 and 106 uV) and the top sources (75 uV each). A folded cascode carries about twice the thermal noise of its input pair, and the noise bandwidth is set by the 100 MHz GBW over a feedback factor of 0.3. Reaching 160 uV would need about 1.5 mS in each input device, which does not fit in 350 uA at this GBW. This share is not met.

Run: own .noise deck built from the tt loop deck, outside signoff. The noise bench of the column carries the figure that is judged.
