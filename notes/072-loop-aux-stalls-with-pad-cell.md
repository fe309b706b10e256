# 072 loop_aux did not finish with the pad cell

What failed: loop_aux at tt with the kit's pad cell on the pin ran out of signoff's 30 minutes.
The loop-gain part had finished (phase margin 61.4 deg at 20 nA and 12 pF, 98 deg at 20 uA).

Cause: not found yet. The pin time constant alone, in an own deck of testin, bias and the tester
on the pad cell (no pixels, no refgen), ran in well under two minutes and gave 25 us at tt. The
stall lies in one of the bench's later transients (the 4 ms step with sixteen pixels, or the V_CM
kick at 0.1 ns steps), with the pad cell's resistors warning that they leave their voltage range.

Fix: open.
