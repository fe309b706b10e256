# Level shifter powers up with both outputs high

The first cut of `ls` was a symmetric cross-coupled pair. With VDD ramped from 0 to 3.0 V in 10 us and VDD_D held at 0 (ss_cold), both latch nodes rose together and stayed near 2.9 V, so OUT and OUTB both ended at VDD. An operating point at VDD 3.0 V and VDD_D 0 landed on the same balanced solution. On a transmission gate this closes the switch through both devices, and on the reset and transfer switches it would short the wrong nodes at power-up.

The cause is the symmetry itself. With both input devices off, nothing in the circuit prefers one side, and the simulator keeps the balance exactly.

We added a weak hv NMOS keeper (0.5/1 um) from the OUT-side latch node to VSS, gated by the OUTB-side node. It conducts only in the state it holds, so it adds no static current, and it makes the ramp resolve to OUT low at tt, ss_cold, ss_hot and ff_hot. An input held at VDD_D/2 also resolves to OUT low.

Note that at a DC operating point with VDD_D exactly 0 both latch states are held by leakage alone, and the solver can still return either one. A supply ramp or an input driven by powered logic is defined.

Shown by a transient of one `ls` with the kit models loaded directly (ngspice, outside signoff), VDD ramp 10 us, VDD_D ramp 20 to 30 us.
