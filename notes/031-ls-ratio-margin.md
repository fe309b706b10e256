# Level shifter ratio too close at low VDD_D

With latch pull-ups of 0.5/0.4 um against 4 um input devices, `ls` switched at VDD_D 1.08 V and ss_cold in 1.2 ns, but did not switch at all at 0.9 V. The input device pulled its node only from 3.0 to 2.4 V. A 0.2 V margin on VDD_D is too thin for a part that must also survive mismatch and supply droop.

The cause is the weak gate drive of the hv NMOS (1.08 V against a threshold near 0.75 V when slow and cold) meeting a pull-up that was sized for speed.

We lengthened the pull-ups to 2 um and widened the input devices to 8 um. The shifter now switches down to VDD_D 0.8 V at ss_cold (6 ns), and the delay at 1.08 V is 2.7 ns into 0.2 pF.

Shown by the same transient of one `ls` (ngspice, kit models loaded directly, ss_cold, VDD 3.0 V, VDD_D 1.08, 0.9 and 0.8 V).
