Design review
=============

We reviewed the first version of "AMILOG column architecture" by reading and hand analysis,
before any circuit existed (cases R1 to R10). A second reading of that document added cases S1
to S5. Cases C1 to C3 are changes that the schematic runs forced on it. Every figure below comes
from the schematic, from ``signoff run signoff/amilog.toml`` of 2026-12-23 as CI ran it on a clean clone
(commit 17be20a), at the corner named. Severity is high where a binding row fails at some corner, and
medium where a row or a required function is at risk. The status says whether the row that
covers the case is met in that run, or stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure, status
   * - R1
     - The test switch would put the tester pin (12 to 15 pF of pad) on the 10 fF photodiode
       node, so the 20 pA and 200 pA decades read 15 to 50% low.
     - high
     - testin holds the pin with a regulated cascode and passes the current 1:1 to the test line.
       MTST is a common gate (V_TB on, 0 V off). Log test frames integrate 3.1 ms (TINT 3). The
       tester model carries 15 pF of pad and a 50 Ohm, 5 pF channel.
     - testmode bench, every corner: worst decade error 11.75% at ff_hot (at ff_hot the 20 pA decade
       is clipped, see R2). loop_aux: pin time constant 0.168 ms at tt (limit 0.3 ms).
       testmode_slope met at every corner it runs.
   * - R2
     - At gain 4 no fixed offset keeps the three log test decades inside the output range at
       every corner.
     - high
     - refgen sets the window through the bottom plates of C_S and C_R from a replica stack (ten
       pixel loads at 0.7 nA) and replica followers, so it tracks process and temperature.
     - testmode bench prints both margins, and the row testmode_window holds the smaller to zero
       or more. Low: tt 2.4 mV, ss_cold 165.5 mV, ss_hot 3.8 mV, ff_hot -210.0 mV. High: tt 695.3 mV, ss_cold 426.2 mV, ss_hot 98.3 mV, ff_hot 881.7 mV. testmode_window open on signoff/pending. The window does not
       follow VDD (notes/010-test-window-does-not-follow-supply.md).
   * - R3
     - At ss_cold and V_LOG 2.4 V the log points would lie on the readout floor, leaving the knee
       without a value.
     - high
     - One long-L sink (30/2 um, 3 uA) with about 0.15 V of headroom. The knee bench uses only log
       points 50 mV above the floor.
     - knee bench prints the floor margin and fails below two usable points. Over the four
       corners: 871.3 to 1421.6 mV at 3.0 V, 378.3 to 917.4 mV at 2.4 V.
       Floor per corner in notes/008-load-inversion-and-readout-floor.md.
   * - R4
     - At ff_hot an inversion coefficient of 0.3 at 20 nA would lift the slope to 215 to
       221 mV/dec.
     - high
     - Loads of W/L 1 (2/2 um). The coefficient at 20 nA is 0.13 at ff 70 C, above the budgeted
       0.03, because a smaller I_0 was needed for the knee (S1). The slope is checked per decade.
     - slope bench: 142.1 to 185.5 mV/dec over the four corners, local slope per decade printed.
       log_slope met at every corner it runs.
   * - R5
     - The stack leaks 0.04 to 3 pA at zero bias, so a dark pixel at 10 ms and 70 C is not
       described by a one-way load law.
     - high
     - The model is to use the load law in both directions with the well junctions, fitted from
       dark transistor runs at 70 C, and state its V_LOG.
     - Not built yet: the model and its bench stand on signoff/pending (model, dynamic_range).
       The knee bench prints the dark output at both V_LOG values.
   * - R6
     - At gain 4 and ss_hot, slew, linear settling, the level shifter and an unbuffered ladder
       tap would not fit in 300 ns.
     - high
     - V_CM is a PMOS follower with a 2.4 pF decoupling cap (1985 Ohm at tt). refgen sits
       inside the settle bench.
     - settle bench prints slew time, tau and reference error: 101.4 to 145.3 ns, slew 33.9 to 46.7 ns, tau 13.5 to 18.9 ns, reference error 2.4 to 5.9 mV over the four
       corners. settling met at every corner it runs (on the schematic; the row asks for the extracted core).
   * - R7
     - In auto-zero the amplifier runs at unity feedback and could have 40 degrees of margin.
     - medium
     - The loop bench breaks the loop at the amplifier input in AZ and in XFER at gains 1 to 4.
     - loop bench: worst margin 64.1 to 80.3 deg (AZ is the worst phase at every corner) over the four corners. stability met at every corner it runs.
   * - R8
     - With both bottom plates on VSS the charge transfer could not be wired.
     - high
     - cds holds C_S, C_R and all their switches and exports X and the references. The
       sequencer never overlaps SHS, SHR, AZ and XFER, and the rest state closes them one cycle
       after XFER opens.
     - column bench prints transfer_err_pct at three levels: -10.66 to -1.55% (the largest of the three levels).
       function met at every corner it runs.
   * - R9
     - Every test decade lies in the log region, so the linear region is never tested.
     - medium
     - Linear test frames at V_LOG 2.4 V (see S2 to S4).
     - testmode bench prints linear_gain_err_pct: -4.30 to 1.01%. testmode_linear
       met at every corner it runs.
   * - R10
     - A 10 MHz clock through d_cosim would take hours in CI.
     - high
     - 1 MHz clock, held sources with few edges in the long benches, and the sequenced benches
       in two passes (pass 1 logic, pass 2 column).
     - .ci/run prints its wall time; the README holds the time of each bench.
   * - S1
     - At ff_hot the knee bench applied the 2.4 V line, dark offset included, to the 3.0 V data
       and read a lower bound of 10 while the true ratio was near 1.
     - high
     - A dark-subtracted low-light line is fitted at each V_LOG, and a bound is reported only when
       that line is valid. The loads went from W/L 5 to W/L 1, which lowers I_0 to about 1 pA
       at ff_hot (notes/001-knee-shift-ff-hot.md).
     - knee bench, every corner: knee ratio 2.19 to 9.96. knee_shift met at every corner it runs.
   * - S2
     - With TINT in units of 1024 cycles the shortest linear test frame was 1 ms, so 20 pA and
       200 pA both landed in the log region.
     - medium
     - Linear test frames integrate TINT x 16 cycles (16 us at TINT 1 and 1 MHz, 0.21 V on PH at
       200 pA).
     - testmode bench compares the step between the two linear frames with that of photodiode
       flashes of the same currents over the same 19 cycles: -4.30 to 1.01%.
   * - S3
     - A short linear frame would start before the test line had settled at the new current.
     - medium
     - Before each linear integration the pixel is held in reset with TEST on for TINT x 4096
       cycles (4.1 ms at TINT 1 and 1 MHz). From idle the test line must fall about 0.4 V on the
       tester's 20 pA, which takes about 3 ms. With 1024 cycles the 20 pA frame read low and the
       linear error was 35% at tt.
     - As S2.
   * - S4
     - Nothing defined who changes V_LOG, GAIN, OSEL and TINT between the linear and log test
       frames, and no fixed setting serves both.
     - medium
     - The sequencer has a REGION input. The tester sets V_LOG, GAIN, OSEL and TINT, then gives
       one START per region. WIN is registered from OSEL at START.
     - testmode bench runs both regions with their own settings.
   * - S5
     - The test input and V_CM loops had no stability check.
     - medium
     - loop_aux breaks the testin loop with the pad (12 and 15 pF) at 20 pA and 20 nA, and
       measures the V_CM follower's output impedance with its switched loads.
     - Rows testin_stability (72.6 to 77.8 deg), testin_pin_settling (0.168 ms) and
       vcm_buffer_peaking (0.00 to 0.00 dB) at every corner.
   * - C1
     - With the reset sample taken after the reset opens, a pixel at high light falls to its
       log level within a microsecond and the CDS difference vanishes.
     - high
     - The reset level is sampled with the reset on (notes/003-reset-sample-at-high-light.md).
       The reset feedthrough no longer cancels and shows as an offset of the CDS output.
     - column and column_typ benches, and the linear test frames, whose step comparison
       removes the offset.
   * - C2
     - With row select off through the integration, the column line sits at ground and the
       follower output floats, and every long column run stopped at an RS edge.
     - high
     - RS is held from the first reset cycle to the end of the frame
       (notes/007-column-line-at-ground-stalls-simulator.md). Pads on VRST and V_LOG followed,
       and a run that still stops is run again with another relative tolerance
       (notes/011-retry-of-stalled-runs.md).
     - Every long bench ran to its end at every corner in this run; 2 run(s) needed a retry (fpn/tt_sample_17, fpn/tt_sample_5).
   * - C3
     - In the noise bench's transfer phase the summing node had no DC path, so the amplifier
       sat at a rail and passed almost no noise (303 uV read at tt).
     - high
     - A noiseless 1 nS from VOUT to X sets the operating point
       (notes/006-noise-transfer-phase-at-rail.md).
     - noise bench: 445.9 to 500.7 uV (transfer phase 341.6 to 379.2 uV) over the four corners. chain_noise open on signoff/pending.

