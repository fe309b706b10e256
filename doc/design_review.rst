Design review
=============

We reviewed the first version of "AMILOG column architecture" by reading and hand analysis,
before any circuit existed (cases R1 to R10). A second reading of that document added cases S1
to S5. Cases C1 to C3 are changes that the schematic runs forced on it. The figures of rows R1
to C3 come from the schematic, from ``signoff run signoff/amilog.toml`` of 2026-12-23 as CI ran it
on a clean clone (commit 17be20a), at the corner named. Severity is high where a binding row fails
at some corner, and medium where a row or a required function is at risk. The status says whether
the row that covers the case is met in that run, or stands on signoff/pending. The cases L1 to L13 come from a review of the landed column and the runs that
followed it, the cases T1 onward from a fresh review of the changed test input, and G1 onward from
a fresh review of the changed gain stage, and M1 onward from building the model and the
sequencer's benches. Their figures name their own runs; a figure marked (CI)
comes from ``.ci/run`` on a clean clone of commit b4b572c (1520 s), on the column with the
extracted gain stage.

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
     - The model uses the load law in both directions with the well junctions, fitted from
       the pixel's node current at the corner, and states its V_LOG (2.4 V). See M1 and M2.
     - model bench at every corner, at its own temperature and at 70 C (CI of 09c329e): the
       model's dark level 10 ms after the reset against the transistor pixel's, within 8.69 mV
       at V_LOG 2.4 and 3.0 V; dynamic_range 131.17 dB at worst. Met.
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
     - Before each linear integration the pixel is held in reset with TEST on for TINT x 1024
       cycles (1 ms at TINT 1 and 1 MHz). The hold was first 4096 cycles, because from idle the
       test line had to fall about 0.4 V on the tester's 20 pA (about 3 ms, and with 1024 cycles
       the linear error was 35% at tt). Since the test input holds the pin (L5) the line settles in
       tens of microseconds, and the hold went back to 1024 cycles (L4).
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


Review of the landed column
---------------------------

The landed column (commit 32dfdc3) was reviewed from its clean-clone CI run and from short DC,
.noise and transient runs of the same netlists at tt, ss_cold, ss_hot and ff_hot. "CI" marks the
rows whose figures at every corner must come from a whole CI run on this circuit. That run has not
been completed yet: the one started on commit 26a97e2 had not finished its slope and knee runs at
ss_cold and ss_hot after 25 minutes (notes/015-ci-slow-at-ss-with-extracted-core.md). Other figures
come from ``signoff sim signoff/amilog.toml BENCH --corner C`` as named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure, status
   * - L1
     - chain_noise read 446 to 501 uV. The sampled term was mostly bias noise (the column sink's
       reference copied three times unfiltered, V_CM's source copying its reference twelve times),
       the auto-zero term integrated a density that stays flat to 10 GHz, and the transfer term
       was set by the amplifier's sinks and top mirror at gm/ID 7 and 8.
     - high
     - Sink branch one to one at gm/ID 5 behind a triode pmos filter, V_CM source at gm/ID 2.6
       behind a filtered gate, amplifier sinks at gm/ID 3.7 on their own bias, top mirror at 3.8,
       1 pF on each bias gate, 0.85 pF compensation. The auto-zero term is the charge left on the
       C_F units and X over C_F, and the bench prints each phase's roll-off and fails below 20 dB
       (notes/060-chain-noise.md).
     - noise bench on the schematic: 295.3, 284.3, 318.3, 312.0 uV at tt, ss_cold, ss_hot,
       ff_hot; roll-off 38 to 98 dB. On the extracted core, with the amplifier of L10 and the X
       capacitance of L11: 263.6, 246.2, 272.2, 285.9 uV, met.
   * - L1c
     - The plan weighted the amplifier's noise below 100 kHz as cancelled by the auto-zero. It is
       not cancelled: the auto-zero resets C_F and stores no offset, so the amplifier's offset
       and low-frequency noise reach the output with the noise gain 1 + (C_S + C_R)/C_F. With
       2 mV in series with the amplifier input the settle deck's output moved by 18.3 mV at
       gain 4 (tt, schematic).
     - medium
     - No circuit change. The noise bench counts the transfer term in full and cancels only the
       charge on X below 33 kHz. The amplifier's offset spread appears as column offset, which
       log_fpn holds over mismatch samples. Storing the offset on C_S and C_R would change the
       charge transfer and needs its own review.
     - noise bench (transfer term in full); fpn bench, 20 samples at tt (CI).
   * - L2
     - At ff_hot the 20 pA test decade and the photodiode's both clipped at the bottom rail
       (testmode_window -210 mV), and testmode_slope passed because two clipped responses agreed.
     - high
     - The window replica takes its current from a weak-inversion pair comparing VDD/7 with
       VRST/7, so the window follows the supply while V_CM stays put
       (notes/071-test-window-follows-supply.md). A decade outside the output range makes the
       testmode bench exit without a slope.
     - testmode bench, every corner (CI): testmode_window and testmode_slope, met at tt,
       ss_cold, ss_hot and ff_hot after T3 (extracted core; figures in T3).
   * - L3
     - fpn.vout_log_mv subtracted each sample's own dark output, a per-pixel dark-frame
       correction that takes out most of the load threshold mismatch.
     - medium
     - The fpn bench runs no dark frame and prints the 2 nA output after CDS minus V_CM.
     - fpn bench, 20 samples at tt (CI), log_fpn (stretch).
   * - L4
     - One CI run took 1906 to 2148 s before the core configuration existed. The long runs are
       limited by edges and devices, not by the time step.
     - medium
     - fpn runs two frames a sample in place of three. knee and column_typ run once for each
       V_LOG in parallel (benches/cosim.py), so no single run holds the whole sweep. The linear
       test hold is 1024 TINT cycles in place of 4096. The pin step of loop_aux lasts 0.8 ms in
       place of 4 ms, since the pin now settles in tens of microseconds. With the core drawn the
       CI run of a570a69 still took 2117 s: the long decks did step at most 1 us (ngspice takes
       TSTEP as the largest step when none is given; 29,400 of testmode's 65,547 points at tt),
       and the logic pass evaluated the 13 level shifters at every clock edge. The long decks now
       step at most 10 us and the logic pass loads each route with the shifter's input
       capacitance, 21 fF (notes/018-ci-time-step-and-logic-load.md).
     - .ci/run prints its wall time; the README holds the time of each bench. CI of b4b572c on a
       clean clone: 1520 s, 11,360 s of run time (testmode 2714 s, knee 2332 s). Met.
   * - L5
     - The tester model put the pin on a bare 15 pF. The kit's pad cell leaks -111 pA at tt,
       -314 pA at ss_hot and +698 pA at 70 C ff, against a 20 pA tester current, and the node's
       slope over four decades fell from 187 to 126 mV/dec at tt.
     - high
     - The tester sinks 1000 times the node current (20 nA to 20 uA) on the kit's
       sg13g2_IOPadAnalog, and testin divides it at equal current density on both sides of each
       mirror (9:10 cascode split, PMOS 25:1, NMOS 36:1), so a ratio error shifts every decade
       alike (notes/070-test-pin-pad-leakage.md). The pad leakage is at most 3.5% of the lowest
       pin current.
     - testmode bench with the pad cell, every corner (CI): testmode_slope, testmode_linear (at
       tt 0.574% and 2.33%).
       loop_aux: testin_stability, testin_pin_settling (CI). Fresh review: cases T1 onward.
   * - L6
     - The row select (1/0.45 um) ran out of gate drive near the reset level: readout gain 0.692
       at PH 2.9 V at ss_cold against 0.84 for the follower, so the knee's low-light line was
       shallow and knee_ratio inflated (2.19 at ss_cold).
     - medium
     - Row select 8/0.45 um: 6.4 mV drop at 2.9 V at ss_cold
       (notes/012-row-select-headroom.md).
     - readout bench prints the drop at 2.9 V and the gain at 2.85 V, row row_select_drop
       (at most 10 mV), every corner (CI). Planted fault row_select_length (4.5 um length) gave
       95.4 mV at ss_cold. knee at tt: 3.843 (was 4.022).
   * - L7
     - XS opens the bottom plate of C_S first, but the top plate goes to X at transfer, so the
       SHS switch's level-dependent charge reaches the output.
     - low
     - No change. With a single-ended inverting transfer the X-side plate of a capacitor enters
       the output with the sign of the level it sampled. For the output to rise with light
       (reset minus signal), the signal capacitor's X-side plate must be the one that sampled the
       column, so transferring C_S's bottom plate would add the two samples instead of
       subtracting them. The SHS switch is a complementary pair of equal W and L, whose channel
       charges change in opposite directions with the level to first order.
     - column bench prints transfer_err_pct at three levels (CI).
   * - L8
     - startup.py compared the gain stage's current with its own final value and never checked
       V_CM or VOUT, and COL was an ideal source with testin absent.
     - medium
     - The start-up bench runs the whole column (pixels, column source, test input, tester on
       the pad, level shifters) from a 10 us ramp with the sequencer's reset state, and judges the
       end against the expected state: supply current 300 to 700 uA, V_CM between 0.3 V and
       VDD - 2.0 V (room for the gain-4 swing), VOUT within 20 mV of V_CM, the photodiode node at
       VRST, and every shifter output at its input's level.
     - startup bench, every corner (CI).
   * - L9
     - Found by the new start-up bench: during the ramp, with VDD between about 1.5 and 2.6 V,
       the gain stage in auto-zero (unity feedback) swings by about 1 V at VOUT, because its
       cascode and class-AB biases collapse at low supply. It stops once the supply is up, and
       the ready time is met, but the run spends most of its time steps there
       (notes/013-ramp-oscillation.md).
     - low
     - The amplifier of L1 (own sink bias, filtered bias gates, 0.85 pF) gives a start-up run of
       80 s at tt in place of 6.5 minutes, with VOUT within 20 mV of V_CM 4.13 us into the ramp;
       the ramp was not examined node by node again. The start-up bench puts 15 pF on the pin,
       because with the kit's pad cell on it the run did not finish in 30 minutes
       (notes/014-startup-with-pad-cell.md).
     - startup bench, every corner (CI). At tt 9.81 us, 539 uA, V_CM 0.852 V, VOUT 0.9 mV
       from V_CM.
   * - L10
     - Found by the CI run of the drawn core, whose slope and knee runs at ss_cold and ss_hot
       crawled (5710 s in all): in the hold between transfer and auto-zero (both open, C_F alone
       in feedback) the gain stage oscillated at 256 MHz, 1.5 V peak to peak at VOUT, from an
       output of 1.63 V at gain 1 at ss_cold, and went on at 300 MHz through the next auto-zero.
       The series transmission gates of the compensation (0.5 to 1.5 kOhm) left the inner loop
       through the cascode and the output device with a damping ratio of 0.02. The loop bench,
       which probes the loop through X, read 86 to 89 deg for every phase.
     - high
     - Compensation capacitors from the output straight to the cascode sources, 1.13 pF in place
       of 0.85 pF (notes/016-hold-oscillation.md). The unity-feedback bandwidth falls to 64 MHz at
       tt and 50 MHz at ss_hot, below the 100 and 80 MHz of the plan's amplifier budget; settling
       and noise, which that budget served, stay met. A new bench, hold, steps the output in the
       hold and prints the ringing left after 40 ns (row hold_ringing, at most 1%); the loop
       bench adds the hold at gains 1 to 4 and the auto-zero at gain 1.
     - hold bench (extracted core, 50 mV step at three levels, gains 1 and 4): 0.237, 0.262,
       0.324, 0.274% at tt, ss_cold, ss_hot, ff_hot; the amplifier before the fix read 92.8% at
       ss_cold. loop: 71.3, 72.7, 72.0, 66.6 deg at tt, ss_cold, ss_hot, ff_hot; 65.8 deg at ff
       3.0 V 70 C. settle: 177.4, 194.3, 227.2, 166.5 ns (ss_hot with the full-scale step of G2).
       Slope run at ss_cold 214 s in place of hours. Commands: ``signoff sim
       signoff/amilog.toml BENCH --corner C``.
   * - L11
     - The noise bench summed X's capacitance from device parameters inside the gain stage,
       which the extracted netlist renumbers, so it gave no figure on the drawn core (chain_noise
       not measured in the CI run of 26a97e2).
     - high
     - The bench measures the rest of X's capacitance in the hold with VOUT held by 1 F: a
       current at 100 MHz into X, less the current into the C_F units from their plate voltages.
       At 1 MHz the same method read -0.4 pF on the extraction, because the amplifier's gate nodes,
       free while the output is held, have a gain near 1000 there and couple to X by 0.4 fF of
       wiring; at 100 MHz that gain is near 10.
     - noise bench (extracted core): X other than C_F 278 fF (192 fF on the schematic) at tt;
       chain noise 263.6, 246.2, 272.2, 285.9 uV at tt, ss_cold, ss_hot, ff_hot, met.
   * - L12
     - In the CI run of a570a69 the column bench gave no figure at ss_cold: the column's first
       operating point did not converge once the window replica's current was raised (T3), and
       the retries with other relative tolerances failed the same way. The operating point at
       ss_cold was already marginal before (gmin and source stepping failed, and ngspice went on
       from a transient start).
     - medium
     - benches/cosim.py gives a run whose operating point still fails a last try with 1e15 Ohm
       from every node to ground, about 3 fA at 3 V (notes/017-column-operating-point-at-ss-cold.md).
     - column bench at ss_cold, CI of b4b572c: 137.1 mV after the last retry (its retries.log
       names all three), met.
   * - L13
     - ``make crossings`` (readout, loop, settle, hold, loop_aux, noise, ls and startup at ff 3.0 V
       70 C, ff 3.6 V 0 C, ss with bcs passives and ff with wcs passives) met every row but three
       (runs/crossings/20261223-1910.log): hold_ringing read 1.09% at ff 3.0 V 70 C at gain 1 at
       every level, testin_stability 59.7 deg at ss_cold_bcs (20 nA, 12 pF), and the noise
       bench's operating point did not converge at ff 3.6 V 0 C.
     - medium
     - The hold figure was no ring: the operating point at gain 1 had failed, and ngspice started
       from a transient operating point that left V_CM 22 mV low and rising 4.6 mV/us. The
       [spice] options take itl1=1000, and both operating points converge
       (notes/019-hold-operating-point-ff-hot-3v0.md). testin's amplifier load runs 12.5 uA
       instead of 10 uA, which moves the second pole out more than the crossover
       (notes/052-testin-phase-margin-ss-cold-bcs.md).
     - runs/crossings/20261223-2200.log (``make crossings``): every row met; hold_ringing at most
       0.287%, testin_stability at least 61.9 deg (ss_cold_bcs), chain_noise 262.6 uV at ff
       3.6 V 0 C.

Review of the changed test input
--------------------------------

The test input with the 1000:1 pin current, the tester on the kit's pad cell and the window that
follows the supply was reviewed afresh, from the specification and the changed design alone
(testin, tester model, window replica, pixel and column, the sequencer's test sequence, testmode
and loop_aux). The reviewer ran ``signoff sim signoff/amilog.toml loop_aux --corner tt`` and its
own DC and transient decks of bias, testin, the tester on the pad cell, 16 pixels and colsrc at
tt, ss 3.0 V 0 C and ss 3.0 V 70 C. At ff 3.6 V 70 C that deck's operating point did not converge,
so that corner was not checked by the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure, status
   * - T1
     - loop_aux's tau_pin_ms reads the current that the line keeper sinks, not the current drawn
       from PH through the test switch, so it leaves out the line node (about 0.2 pF). At a 20 pA
       node current that node's time constant is about 0.26 ms (hand), while the bench reads
       26 us (tt). The reviewer's transients show the line settled at the end of the linear
       hold: 20.56 pA against 20.50 pA at tt, 20.34 against 20.21 pA at ss 70 C.
     - low
     - loop_aux reads the current that row 0 draws from PH (a 0 V source in its test line
       connection), waits 2 ms after the step, and prints the line-side figure beside it.
     - loop_aux, every corner (CI): tau_pin 0.224, 0.206, 0.254, 0.258 ms at tt, ss_cold,
       ss_hot, ff_hot (limit 0.3 ms); the line side reads 0.026 ms at tt. Met.
   * - T2
     - loop_aux reads the margin from Z_pin/Z_testin, not from the loop gain. At 20 nA the
       difference is small (pin term near 7 kHz against a crossover of 0.78 to 0.88 MHz: 61.4
       and 64.1 deg at 12 and 15 pF, tt, before testin's amplifier ran 12.5 uA, L13). At 20 uA
       it reads 98 to 101 deg, more than a two-pole loop gives, so that figure is not a loop
       margin.
     - low
     - Break the loop inside testin (AMP to the gates of XMC and XMG) with double injection, or
       judge the 20 uA case from a pin-current step with 12 pF. Open.
     - loop_aux at every corner (CI), testin_stability.
   * - T3
     - At ss 3.0 V 70 C the log slope at PH is 219 mV/dec (170 at ss 0 C, 186 at tt), so at gain
       4 the three decades span about 2.1 V of a 2.3 V output range (hand, follower gain 0.8
       assumed), leaving about 0.2 V for the window and offsets.
     - medium
     - Confirmed by the testmode bench: the 20 nA decade clipped by 31.9 mV at ss_hot, with the
       low margin at 139.5 mV. The replica stack's current was raised by a third (XMD5 1.33 um),
       which moves every decade down by about 0.12 decade of the output slope
       (runs/attempts/testmode_window.md).
     - testmode bench, every corner (CI): window margin 249.3, 244.9, 43.3, 249.6 mV at tt,
       ss_cold, ss_hot, ff_hot; slope error at most 0.784%, linear error at most 2.33%. Met; the
       43 mV at ss_hot is thin and no mismatch run of the test mode exists.
   * - T4
     - Found by reading refgen for its size comments: the window replica's row selects (5 um at
       15 uA) were sized as five of the pixel's old 1 um device. Since L6 the pixel's is 8 um, so
       each replica drops 15 to 31 mV more than five pixels' would (tt to ss_cold, hand, from the
       pixel's drops at 1 and 8 um).
     - low
     - No change. Both replicas (from PHR and from VRST) carry the same current through equal
       devices, so their drops cancel in the window to first order, and the testmode bench's
       margins are measured with them.
     - testmode bench, every corner (CI), testmode_window.

Review of the changed gain stage
--------------------------------

The amplifier's compensation of L10 (capacitors straight to the cascode sources, 1.13 pF) was
reviewed afresh, from the specification and the changed design alone (ota, gainstage, cds, the
core's layout script and the loop, hold, settle and noise benches). The reviewer ran the loop,
hold, settle and noise benches at some of the four corners, the loop bench at the crossings, and
its own decks: the loop at output levels from 0.05 to 2.95 V at ff_hot, hold steps to 2.55 V at
ss_cold, hold then auto-zero from 2.55 and 0.35 V, and the auto-zero charge on X from the switch
current at tt. It found no binding row failed. It did not check noise at ss_cold, mismatch
samples, the whole column or start-up.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure, status
   * - G1
     - The first hold bench stepped the output by up to 1.3 V and read the ring 40 ns after the
       step began. At ss_cold and gain 1 the output slews at about 34 V/us and enters the 1% band
       38 ns after the step, so the figure was set by slewing, and a 310 MHz ring passed the
       limit up to a Q of about 14 (a local margin near 4 deg).
     - medium
     - The bench sets the level with the large step and reads a second, 50 mV step 300 ns later,
       which does not slew, 20 ns after it ends. Levels V_CM - 0.45, + 0.7 and + 1.6 V, which
       reaches 2.48 V at ss_cold (range top 2.6 V). Below a damping ratio of about 0.12 it reads
       over 1%.
     - hold bench, every corner (CI): 0.262% at ss_cold; the amplifier with the nulling
       resistors read 92.8% there. Met.
   * - G2
     - The settle bench stepped the input by 0.4 V, so at ss_hot (gain 3.72 at setting 4, V_CM
       0.88 V) the output moved 1.487 V, short of the 1.74 V that the range allows.
     - low
     - Input step 0.465 V (reset level 1.965 V).
     - settle bench, every corner (CI): 227.2 ns at ss_hot. Met.
   * - G3
     - The stage's gain at setting 4 read 3.72 at ss_hot (1.487 V for 0.4 V), 7% low, and make
       mismatch read a gain error of -5.5 to -10.6% with a sigma of 1.25% at gain 1 and 0.94%
       at gain 4 (runs/mismatch/20261223-1955.md). Cause: the gain bench took (VOUT - V_CM) over
       one input difference, so every term that does not move with the difference counted as
       gain: the amplifier's offset, which the transfer carries (1 + 2G) times (Architecture,
       charge transfer; X sat 4.1 mV below V_CM in one sample and 2.9 mV above in another), the
       charge of C_S's top-plate wiring (about 8 fC) and of the transfer switches (about 7 fC).
     - low
     - The gain bench reads the gain between 0.2 V and 0.4 V of difference and prints the output
       at zero difference apart (notes/025-gain-bench-counted-offset.md). No circuit change: the
       offset term is the plan's, and the testmode window margins are measured with it.
     - ``signoff sim runs/mismatch/mismatch.toml gain --corner tt``, 20 samples: gain error
       -3.06 to -3.19% at gain 1 (sigma 0.038%), -3.07 to -3.33% at gain 4 (sigma 0.085%), met
       (0.5%); output offset -9 to -30 mV at gain 1 (sigma 5.0 mV), -46 to -106 mV at gain 4
       (sigma 14.9 mV). Of the -3% left, C_S against twelve units (perimeter capacitance) is
       -1.1%; the rest is not split.

Cases from the model and the sequencer's benches
------------------------------------------------

These cases came up while the model, the sequencer's benches and its flow were built. They are
not from a fresh review: no part of the architecture changed. Figures marked (CI) come from
``.ci/run`` on a clean clone of commit 09c329e (1647 s, SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure, status
   * - M1
     - The load law in the EKV form with one slope factor, fitted over every decade and both
       directions, gave the model a log slope 3.7% above the transistors' at tt and 27 C (193.6
       against 186.6 mV/dec at the node between 2.0 and 2.6 V) and 4.6% above at 70 C. With more
       weight on the compared decades the slope came within 1.1%, but the reverse current then
       fell short and the dark pixel at V_LOG 2.4 V and tt read 43 mV above the transistor pixel.
       The reverse current grows by a decade for about 0.27 V of stack, which neither the
       channel (body effect alone) nor an ideal junction gives.
     - medium
     - The well junction's ideality is fitted as well (about 2), and the decades around the
       compared slope and the levels a dark pixel crosses weigh four times.
     - model bench, every corner (CI): slope_err_pct 1.351 to 2.453%, dark_err_mv 0.69 to 8.69
       mV (ss_hot). Met (5%).
   * - M2
     - R5 at 70 C: the stack's leak at zero bias pins a dark pixel. At V_LOG 2.4 V the transistor
       pixel falls from 2.87 V to 2.41 V at tt and 70 C within 10 ms, so the low end of the range is a
       compressed response, not an integration.
     - high
     - The model holds the load law in both directions and its node noise as a variance with the
       loads' own conductance, so the pinned pixel's noise comes out near kT/C. The range is
       stated at V_LOG 2.4 V.
     - model bench (CI): dynamic_range 131.17 dB at ff_hot and 139.19 to 142.12 dB elsewhere,
       SNR = 1 at 3.1 to 8.7 fA. Met (110 dB, stretch 120 dB met).
   * - Q1
     - The sequencer opened SHS, SHR, XS and AZ for one cycle when FINISHED gave way to idle, so
       at the end of every test sequence the plates floated for a cycle and the gap after XFER
       became two cycles.
     - low
     - The rest switches close unless the phase left is TRANSFER
       (notes/091-rest-switches-open-on-leaving-finished.md).
     - seq_tb (CI): failures 0 of its frame-table checks. Met.
   * - Q2
     - CI time with the model: the model bench runs eight times (four corners, and again at 70
       C for the range) and its planted fault four more. With the blocks run one after another
       the estimate was about 2000 s.
     - medium
     - The model bench runs its gain, noise and column runs side by side, one thread each. fpn
       reads its first frame (notes/092-first-frame-needs-no-settling-frame.md); knee keeps its
       settling frame, because without it the hot corners' knee moved 7 to 9%. ``make test``
       runs the core's configuration beside amilog.toml.
     - .ci/run wall time (CI): 1647 s. Earlier runs of this work took 1704 s (6c72437) and
       1810 s (8811e27, the configurations one after the other). Met (30 minutes), with 153 s
       to spare.

Cases from the review of the first release
------------------------------------------

A review of the signed-off first release found the cases N1 to N18. N1 to N9 are mended here;
N10 to N18 stand on signoff/pending until their repairs. Two of the fixes changed the
architecture (the test window's two positions and the filter bypass at start-up), so the changed
design had one fresh review of its own (cases W1 onward, below). Figures name their runs, on the
schematics with the gain stage extracted unless the row says otherwise; figures marked (CI) come
from ``.ci/run`` on a clean clone of commit 3788f48 (1890 s, SIGNOFF PASS on both configurations).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure, status
   * - N1
     - At ss_hot (3.0 V, 70 C, gain 4, window on) the log test decades kept 43.3 mV (bottom) and
       64.3 mV (top) of the output range, while mismatch moved them by about 40 to 48 mV sigma at
       the output. On the first release's refgen the new mismatch bench gives 8.1 mV mean margin,
       23.5 mV sigma and -62.3 mV for mean less three sigma at ss_hot, with 6 of 20 samples
       clipping a decade (runs/attempts/testmode_window_mismatch.md, attempt 0).
     - high
     - The log test reads its four decades in two window positions with the 200 pA decade in
       common. WLO drops the replica to a tenth of its current (XMD5 to XMD6), so the second
       position sits one decade lower. Replica, pair, mirrors, stack diodes and followers were
       sized for mismatch (notes/100 to 104). The testmode bench reads tester and photodiode
       frames in both positions and stitches the slopes at 200 pA. The stage's measured linear
       range (0.09 V to 2.9 V at ss_hot) lies outside the fixed 0.3 V and VDD - 0.4 V.
     - testmode_window_mismatch (window_mc, 20 samples, mean less three sigma): 308.5 mV at
       ss_hot and 521.1 mV at tt (CI), met (0).
       testmode_window and testmode_slope at every corner: least margin 588.4 (tt), 552.4
       (ss_cold), 391.9 (ss_hot) and 594.5 mV (ff_hot); slope error 0.363 to 0.74% (CI). Met.
   * - N2
     - startup read the end of the supply ramp. V_CM was 176 mV low there and within 0.25 mV only
       at 42 to 49 us, and NB reached 1% at 48.6 us, because of the triode filters (XMRP with
       XCPR, XMRN with XCNB). The amplifier current was not judged.
     - high
     - The sequencer holds BYP high in reset until the first clock after RST_N, which shorts
       both filters (XMBP with its well at PRD, XMBN at 0.5 um for less charge at release,
       notes/110). The bench judges V_CM, VOUT and NB within 1 mV and the amplifier current
       through a 0 V probe on VDDA within 10% against their own final values, and every level
       shifter against its input, and checks that the final values hold over the last 5 us.
       Without BYP the same bench gives V_CM at 27.9 us and NB at 51.3 us at tt.
     - startup, every corner: 9.83 (tt), 9.95 (ss_cold), 9.98 (ss_hot) and
       9.84 us (ff_hot), set by V_CM (CI). Met (20 us).
   * - N3
     - The auto-zero noise term carried 49.6 uV in 0.1 to 1 GHz and 31.9 uV in 1 to 10 GHz, and
       the roll-off check compared density with its peak. Judged per decade, the term read from
       voltages on X did not converge by 1 THz, because noise that circulates inside the island
       (gate, junction and plate resistances, the group switches) counted as charge.
     - low
     - Each phase runs to 100 GHz and its band ends at the first decade under 1% of the power
       up to it and under half the decade before; every higher decade must stay under 1%, or
       the bench fails. C_S is read on its plate node. The auto-zero switch's output has its own
       gain stage pin (AZO) with a 0 V probe in the column, and the auto-zero term is that
       current integrated (notes/111).
     - noise, every corner: 257.3 (tt), 240.7 (ss_cold), 266.8 (ss_hot) and
       279.3 uV (ff_hot), every phase converged (CI). Met (400 uV).
   * - N4
     - vcm_buffer_peaking was 0 dB by construction (a follower with its gate at ground), so the
       row could not fail.
     - low
     - The row vcm_load_margin takes the least distance |1 + T| of the V_CM follower's loop at
       refgen's pin from -1, with the CDS and gain stage attached, in transfer at gains 1 and 4
       and in auto-zero (vcm_loop bench). Below -6 dB the loop has less than about 29 degrees
       or 6 dB of margin. With XCDEC removed and the follower's gate fed through 1 MOhm it reads
       -13.6 dB and fails.
     - vcm_load_margin, every corner: -1.23 (tt), -1.228 (ss_cold), -1.196
       (ss_hot) and -1.232 dB (ff_hot) (CI). Met (-6 dB).
   * - N5
     - The core's supplies were minimum-width signal wires: one 0.2 um Metal3 trunk and single
       Via2 cuts carried 370 to 390 uA, at the kit's rating, and RC extraction at tt gave 21.8 mV
       on VDD and 18.2 mV on VSS at the output devices.
     - medium
     - Each device row sits on a 2.5 um rail of Metal1 to Metal3 that runs to 4 um straps of
       Metal3 and Metal4 at the block's right edge, with via arrays at the kit's 0.48 um pitch
       and the pins on the straps. Track orders are written in layout/core.py, with no channel
       router (notes/080, 083).
     - One RC extraction at tt (notes/080): 0.58 mV on VDD and 0.85 mV on VSS at the output
       devices (worst 1.16 mV). Met (5 mV). signoff/core.toml (CI): DRC clean, LVS match, SIGNOFF PASS.
   * - N6
     - No fill exclusion over the matched parts, so fill would land in the C_F array, around X
       and in the pair after sign-off.
     - medium
     - nofill on every fill layer over the C_F array with its ring, both Miller capacitors and
       the pair's well; on Activ and GatPoly it leaves the drawn shapes out, because full cover
       broke LVS (notes/085).
     - signoff/core.toml DRC and LVS (CI). Drawn; the kit's density deck was not run.
   * - N7
     - The input pair was ABBAABBA in one row with no dummies, XM1 at both ends.
     - low
     - Two rows, ABBA over BAAB, with a dummy finger (XMPD, all terminals on the tail) at each
       row end.
     - signoff/core.toml LVS (CI): the dummies drop as shorted devices, 81 devices match.
   * - N8
     - Nothing checked the C_F centroid: a swapped unit row ("0313D" to "3013D") passed DRC and
       LVS.
     - medium
     - layout/core.py stops unless every C_F group has its unit count and its centroid at the
       array's centre.
     - Planted fault tests/faults/core_unit_swap.patch, caught by the build's message "off
       centre" (signoff/core.toml, CI): caught ('the command exited with 1 and printed
       off centre'); core_unit_group caught by LVS.
   * - N9
     - The extraction missed the pair's n-well capacitance on the tail, and the X route from the
       CDS to the core had lost its wire load.
     - low
     - Cw_X (20 fF) is back in spice/column.spice and in the benches that build the chain from
       blocks. layout/core.py adds the well to the substrate (69.6 fF at 1.45 V, from 771 um2 and
       112 um of drawn well and the kit's n-well diode) to Magic's netlist, which both
       configurations name as the extracted gain stage.
     - settle and core_settle (CI): settle 181.6 (tt), 200.8 (ss_cold), 230.2
       (ss_hot), 169.7 ns (ff_hot); core_settle 187.0, 202.1, 233.8, 177.8 ns. Met (300 ns).

Cases from the fresh review of the changed design
-------------------------------------------------

The two architecture changes above (two window positions, the filter bypass in reset) and the
auto-zero probe pin had one fresh review that read only the specification and the changed
design. Its cases W1 to W5 follow. W1 and W2 were shown by runs of copies of the benches, W3 by
runs of window_mc and of a separate operating point and transient, and W4 and W5 by reading and
hand analysis.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure, status
   * - W1
     - BYP falls at the first clock after RST_N whether or not the supplies are up. With BYP
       released at 6 us of the 10 us ramp the startup figure is 22.65 us at tt (V_CM and VOUT
       at 22.6 us), against 9.83 us with the release after the ramp.
     - medium
     - The datasheet's operating conditions require RST_N to be held low until both supplies are
       within range, as for any power-on reset; the sequencer cannot see the supplies. A counted
       hold of BYP after release would cost the startup bench a run of about 45 us at every
       corner, so it is not built.
     - Datasheet, operating conditions. The startup bench releases BYP at the first clock after
       the ramp (11 us).
   * - W2
     - No row can tell whether the bypass ever opens. With BYP held high for the whole run the
       startup figure is unchanged (9.83 us at tt), and the chain noise with BYP high is 271.1 uV
       against 257.9 uV, far inside 400 uV. A polarity slip of BYPH and BYPHB at XREF or XBIAS
       would fail nothing.
     - low
     - Open: the startup bench is to drive BYP from the sequencer and check after release that
       the filters are in.
     - signoff/pending, bypass_release.
   * - W3
     - window_mc reads the lower window level from one DC sweep through the steps where both WLO
       switches are half on. At ff_hot the sweep and an operating point after it give -209.1 mV
       where a separate operating point and an 8 ms transient give -48.2 mV, and at ss_cold with
       3.6 V the sweep stops at step 4.5. At the row's corners the sweep agrees with the
       separate operating point (-352.17 mV at tt, -296.47 mV at ss_hot).
     - low
     - Open: each level is to come from its own solution checked against a transient. At
       ff_hot the bench now stops ("decade outside the measured transfer"), so the wrong level
       cannot pass there.
     - signoff/pending, window_mc_sweep.
   * - W4
     - testmode_slope cannot see the window's settling: tester and photodiode sequences switch
       WLO at the same frame, so an error cancels. 200 us after WLO rises the window is still
       4.2 mV from its final level at ff_hot and 10.3 mV at ss_cold with 3.6 V, settled by
       1 ms. A 5 MHz tester clock at TINT 1 would read the lower 200 pA frame about 40 mV off at
       gain 4 and move the stitched slope by about 2% (hand estimate).
     - low
     - The datasheet requires a log test frame of at least 0.5 ms (TINT 3 up to 6 MHz, TINT 5
       above). The production sequence runs TINT 3 at 1 MHz (3.1 ms a frame).
     - Datasheet, operating conditions and production test sequence.
   * - W5
     - The column held an ideal 0 V source between the gain stage's AZO and VOUT, and the
       AZO-to-VOUT wire in the auto-zero loop had no route estimate.
     - low
     - AZO is a port of the column with a 100 fF route estimate, tied to VOUT at the column's
       edge. The noise bench holds the probe outside the column and takes the route's charge
       back out of the auto-zero term.
     - noise at tt: 257.3 uV, auto-zero term 74.7 uV, converged at 0.75% in its last decade.
       column at tt: 154.8 mV. startup at tt: 9.83 us. All three figures as in CI. Met.
   * - W5b
     - The pin tables of the datasheet and the README lacked AZO and VDDA, the datasheet's also
       WLO and BYP. A column built from them has no auto-zero loop.
     - low
     - Both tables list every column pin.
     - Read against spice/column.spice.
