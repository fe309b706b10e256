# Knee did not move with V_LOG at ff_hot

- Failed: with loads of W/L 5 (5 um / 1 um), a dark pixel at ff_hot sat at V_LOG after 1 ms at both V_LOG 2.4 V and 3.0 V, and both responses compressed near 6 pA. The knee ratio was about 1 against the 1.5 required.
- Cause: the stack's zero-bias current I_0 was about 5 pA at ff_hot, so its conductance (2 n U_T / I_0, about 14 GOhm) pinned the node within one integration. The W/L of 5 had been chosen for an inversion coefficient of 0.03 at 20 nA, which raises I_0 in proportion.
- Fix: loads of W/L 1 (2 um / 2 um, 4 um2). I_0 drops to about 1 pA at ff_hot; the knee is then about 17 pA at 2.4 V and 2 pA at 3.0 V. The inversion coefficient at 20 nA rises to about 0.15; the slope at the column stayed at 178 mV/dec at ff_hot, inside the 210 mV/dec limit.
- Shown by: an own pixel-and-sink transient (1 ms, 0.1 pA to 10 nA, V_LOG 2.4 and 3.0 V) at tt and ff_hot; the knee bench covers it at every corner.
