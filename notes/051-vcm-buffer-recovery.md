# 051 V_CM buffer recovery after a charge kick

What failed: benches/loop_aux.sp finds the V_CM buffer of refgen stable but slow. Its output resistance is 4.5 to 5.1 kOhm over the corners, against the 2 kOhm it was sized for. After a 1 pC kick into VCM (C_R's top plate at XFER), VCM is still 6.2 to 11.3 mV off 50 ns later, against a budget of 0.25 mV. A kick of the other sign is slew-limited by the 20 uA source and leaves 36 to 47 mV.

Cause: XMPF carries 20 uA, which gives 1/gm of about 4.5 kOhm. With 2.4 pF of decoupling and the 1 pF load the recovery time constant is about 15 ns, and 50 ns is only 3.3 of them. There is no peaking or ringing (vcm_peaking_db and vcm_ring_pct are 0 at every corner).

Fix: none made here, because refgen is not part of this change. Reaching 2 kOhm needs roughly twice the follower's gm, from more current in XMPF (and XMPS) or a wider XMPF. The settle bench is where the effect on the output must be judged.

Run: `signoff sim signoff/amilog.toml loop_aux --corner tt,ss_cold,ss_hot,ff_hot`.

Later fix: refgen now runs the follower at 60 uA (XMPF 30/0.45 um, XMPS 120/2 um) with its gate at ground (note 002). loop_aux then gives vcm_rout_ohm of 1504 at tt.
