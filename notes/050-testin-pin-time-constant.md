# 050 Test input pin time constant

What failed: the first cut of testin settled the pin with a time constant of 0.68 ms at 20 pA and 15 pF (tt), against a budget of 0.3 ms. Its loop crossed at 227 Hz.

Cause: the amplifier XMA was an hv nmos at L = 0.45 um, whose intrinsic gain in the kit is only about 48 (gm/gds at VDS = 1 V, from the sizing tables). The loop gain A gm_MC / (s C_pin) was therefore four times too low. Its load was the IB port itself, so the amplifier output also carried the wire from the bias block, which would have set the pole that limits the margin at 20 nA.

Fix: testin now sinks IB in its own diode and mirrors it into a pmos load of 10 uA, so the amplifier output (AMP) is an internal node of a few femtofarads. XMA is 10/2 um, which gives A of about 200. The mirror branches are switched off outside test mode, so the extra 15 uA is drawn in test mode alone. AMP must stay short, because 20 fF more on it costs about 14 degrees at 20 nA (ss_cold).

Run: `signoff sim signoff/amilog.toml loop_aux --corner tt,ss_cold,ss_hot,ff_hot`. The failing figure came from the same deck run at tt outside signoff, with the same models.

| corner | testin_pm_deg | tau_pin_ms |
|---|---|---|
| tt | 74.8 | 0.168 |
| ss_cold | 72.6 | 0.146 |
| ss_hot | 74.8 | 0.193 |
| ff_hot | 77.8 | 0.214 |
