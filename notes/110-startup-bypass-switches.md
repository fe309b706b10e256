# 110 Filter bypass switches at power-up

What failed: with the bypass switches as first added, the startup bench (BYP held high through the
10 us ramp and released at 11 us) gave t_ready of 11.84 us at tt, 12.97 us at ff_hot and 13.83 us at
ss_hot, against the ramp's end at 9.8 us.

Cause:
- XMBP in refgen had its well at VDD. The body effect (about 1.3 V from source to well) left it near
  threshold with only PRD on its gate, so at ss PR was still 238 mV behind PRD at 8 us, 64 mV at 9 us
  and 1.2 to 1.7 mV at the release. With PRD itself 2.6 to 3 mV from its final value then, V_CM was
  1.05 to 1.43 mV low when BYP fell, and the filter (3 to 4 us) held that error for 2 to 3 us.
- XMBN in bias (1/0.45 um) moved NB by -1.23 mV at tt and -1.69 mV at ff_hot when it opened, which
  is more than the 1 mV that the row allows, and NB took 0.8 to 2 us to come back through the
  1.7 MOhm filter.

Fix: XMBP keeps its size (1/0.45 um) and has its well at PRD, as XMRP's, so it has no body effect.
PR is now within 1.9 mV of PRD at 9 us and 0.5 mV at 10 us at ss, and its charge at release moves
V_CM by -0.10 to -0.16 mV. At 2/0.45 um PR followed a little closer but V_CM moved by -0.2 to
-0.46 mV at release. XMBN is 0.5/0.45 um, which halves its charge (NB moves by -0.42 to -0.59 mV at
tt and ss). NB still follows NBD within 1.3 mV from 6 us (tt) or 8 us (ss) on.

Figures after the fix, `signoff sim signoff/amilog.toml startup --corner C`, schematic with the
extracted gain stage. Each judged node is within its tolerance of its final value from the time
given, and moves less than 0.04 mV (or 0.4% of the amplifier's current) over the run's last 5 us:

| corner | t_ready_us | V_CM | VOUT | NB | amplifier current | last level shifter |
|---|---|---|---|---|---|---|
| tt | 9.83 | 9.83 | 9.70 | 9.63 | 7.94 (388.1 uA) | 9.80 |
| ss_cold | 9.96 | 9.96 | 9.86 | 9.62 | 8.14 (359.9 uA) | 9.81 |
| ss_hot | 9.98 | 9.98 | 9.86 | 9.63 | 7.78 (359.3 uA) | 9.81 |
| ff_hot | 9.84 | 9.84 | 9.71 | 9.72 | 7.81 (414.0 uA) | 9.81 |

At the crossings (`signoff sim runs/crossings/crossings.toml startup --corner
ff_hot_3v0,ff_cold_3v6,ss_cold_bcs,ff_hot_wcs`) t_ready is 9.81 to 9.90 us.

The level shifters are judged from the time VDD is within 2% of its final value (9.8 us). With BYP
never asserted, the same bench at tt (run to 60 us) had V_CM in 1 mV at 27.9 us and NB at 51.3 us,
and failed because NB still moved 0.31 mV over the last 5 us.

The gain stage's own filters (1 pF on each bias gate of the amplifier, all on diode-connected
nodes) do not hold start-up back: the amplifier's current is within 10% of its final value by 7.8
to 8.2 us and within 0.5 uA of it at 9.9 us, and VOUT follows V_CM through the ramp.
