# Poly divider for V_CM stalled the column transient

- Failed: the slope bench stopped at the first switching edges with "timestep too small", trouble at node vrst, and the kit's resistor model warned that V(i1,c) exceeded vmax.
- Cause: V_CM came from an rhigh divider on VRST. Its top end sat 2.8 V above the substrate, outside the range of the r3_cmc model, and the model's currents stopped converging there. Replacing the two resistors by ideal ones let the same run finish.
- Fix: V_CM is now one VSG of a pmos follower whose gate is at ground (0.76 V at ff_hot to 0.93 V at ss_cold). It needs no resistor and ignores VDD. The follower runs at 60 uA, which also brings its output resistance to 1.5 kOhm (see 051).
- Shown by: own reruns of the slope deck at tt with the divider and with ideal resistors in its place.
