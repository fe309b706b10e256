# AMILOG column datasheet

## Design

AMILOG is one readout column of a linear-logarithmic image sensor for endoscopy, on IHP SG13G2
with sg13_hv devices at 3.3 V and sg13g2_stdcell logic at 1.2 V. Its pixel integrates
linearly at low light and compresses higher light logarithmically, with the knee between the
two set by V_LOG. The output is the reset level minus the signal level after CDS, amplified 1 to
4 times into a 2 pF ADC sampling load. A test mode lets a tester with no light source check both
response regions through a pin-fed current.

- Pixel. A PMOS hard reset sets the photodiode node PH to VRST (2.8 V). Two stacked
  diode-connected hv PMOS loads, each in its own n-well tied to its source, connect PH to V_LOG.
  In the log region the node falls by twice the loads' subthreshold swing per decade of
  photocurrent, because stacking doubles the slope. An NMOS source follower and a row select drive
  the column line, and an NMOS test switch in common gate connects PH to the test line.
- Column. Sixteen pixels share the column line. Row 0 is read and rows 1 to 15 are held in
  reset as loads. A long-L NMOS sink (3 uA) biases the followers.
- CDS. The signal and reset levels are sampled on C_S and C_R (1 pF each, cap_cmim) through
  transmission gates. The reset level is sampled with the reset still on, because at high
  light a released pixel reaches its log level within a microsecond.
- Gain stage. A PMOS-input folded cascode with a class-AB output works as a switched-capacitor
  stage. It auto-zeros with C_F shorted, then transfers the charge of C_S and C_R onto C_F, which
  is 3, 4, 6 or 12 units of 83.3 fF for a gain of 4, 3, 2 or 1. The follower's offset cancels.
  The stage drives the 2 pF ADC load. Its layout is drawn (layout/core.py) and every bench that
  holds it simulates the extraction.
- References. refgen buffers V_CM and, in window mode, sets the sampling levels of C_S and C_R
  from replica followers of a replica load stack, so the log test decades fit the output range at
  gain 4. bias derives every bias from the 10 uA input.
- Test input. testin holds the tester pin at a fixed voltage with a regulated cascode and divides
  its current by 1000 onto the test line, so a 20 nA to 20 uA pin current draws 20 pA to 20 nA
  from PH.
- Level shifters. Thirteen cross-coupled hv shifters drive the 3.3 V switches from the 1.2 V
  controls.
- Sequencer. amilog_seq (SystemVerilog on sg13g2_stdcell) runs the frame (reset, integration,
  signal sample, reset sample, auto-zero, transfer) and the test sequences. Phases never overlap.
- Model. amilog_column is a real-number SystemVerilog module written as the circuit's
  equations: the load law in both directions with the well junctions, dark current, follower,
  CDS, window, gain, clipping, kT/C and chain noise. Its parameters are fitted from block
  simulations at the same corner, and its log slope is compared with a transistor run of the
  column. It gives the dynamic range at 10 ms and 70 C, which is too long a run for transistors.

The pixel follows Vatteroni et al., "Linear-Logarithmic CMOS Pixel With Tunable Dynamic Range".

## Block diagram

```
 CLK START TEST_EN REGION TINT GAIN OSEL (1.2 V)        IBIAS  VRST  VLOG  ITEST (pad + tester)
   |                                                       |      |     |      |
 amilog_seq --> sg13g2 buffers --> ls x13 (3.3 V)         bias   |     |    testin (1000:1)
                                     |                     |      |     |      |
        +----------------------------+------------------ refgen (V_CM, window replica)
        |                                                         |     |      | test line
 pixel x16 (row 0 read, rows 1 to 15 held in reset)               |     |      |
   PH --MRST-- VRST     PH --MLB--+--MLA-- VLOG     PH --MTST-- test line
   PH --> MSF --> MRS --> COL --> colsrc (3 uA)
                           |
                          cds (C_S, C_R) --> X --> gainstage (ota, C_F 3 to 12 units) --> VOUT --> 2 pF
```

## Pins

The column (spice/column.spice) has these pins.

| pin | direction | domain | function |
|---|---|---|---|
| PH | inout | 3.3 V analog | photodiode node of the read pixel; the photodiode is outside the column |
| VOUT | out | 3.3 V analog | output to the ADC, 0.3 V to VDD - 0.4 V into 2 pF |
| AZO | inout | 3.3 V analog | auto-zero return of the gain stage, tie to VOUT at the column's edge |
| ITEST | in | 3.3 V analog | tester pin on the kit's analog pad cell, 20 nA to 20 uA sunk by the tester in test mode |
| IBIAS | in | 3.3 V analog | bias current, 10 uA into the pin |
| VRST | in | 3.3 V analog | reset level |
| VLOG | in | 3.3 V analog | log reference of the pixel loads |
| RST_PX, RS, TEST | in | 1.2 V logic | pixel reset, row select and test switch |
| SHS, SHR, XS | in | 1.2 V logic | signal sample, reset sample and bottom-plate switches of C_S and C_R |
| AZ, XFER | in | 1.2 V logic | auto-zero and charge transfer of the gain stage |
| G0 to G3 | in | 1.2 V logic | feedback unit groups of 3, 1, 2 and 6 units (GSEL[0] to GSEL[3]) |
| WIN | in | 1.2 V logic | window mode of the sampling levels |
| WLO | in | 1.2 V logic | window one decade lower |
| BYP | in | 1.2 V logic | bypass of the V_CM reference and sink gate filters |
| VDD | supply | 3.3 V | analog supply |
| VDDA | supply | 3.3 V | supply of the gain stage, tie to VDD |
| VDD_D | supply | 1.2 V | logic supply of the level shifters' inputs |
| VSS | supply | 0 V | ground |

The sequencer (rtl/amilog_seq.sv) drives the logic inputs above from these pins.

| pin | direction | domain | function |
|---|---|---|---|
| CLK | in | 1.2 V logic | frame clock |
| RST_N | in | 1.2 V logic | asynchronous reset, low active |
| START | in | 1.2 V logic | starts a frame, or a test sequence, from idle |
| TEST_EN | in | 1.2 V logic | test sequence in place of a normal frame |
| REGION | in | 1.2 V logic | test region, 0 for two linear frames, 1 for five log frames |
| TINT[3:0] | in | 1.2 V logic | integration in units of 1024 cycles (16 cycles in a linear test frame), 0 read as 1 |
| GAIN[1:0] | in | 1.2 V logic | gain minus 1 |
| OSEL | in | 1.2 V logic | window mode, registered as WIN at START |
| WPOS | in | 1.2 V logic | window position of normal frames, 1 one decade lower, registered as WLO at START |
| RST_PX, RS, TEST, SHS, SHR, XS, AZ, XFER | out | 1.2 V logic | switch controls of the column |
| GSEL[3:0] | out | 1.2 V logic | feedback groups G0 to G3 |
| WIN | out | 1.2 V logic | window mode |
| WLO | out | 1.2 V logic | window one decade lower |
| BYP | out | 1.2 V logic | high while RST_N is low, falls at the first clock after release |
| DEC[1:0] | out | 1.2 V logic | test current for the tester to sink while TEST is high |
| DONE | out | 1.2 V logic | high in the last cycle of a frame, output valid for the ADC |

## Operating conditions

| quantity | range | note |
|---|---|---|
| VDD | 3.0 to 3.6 V, 3.3 V typical | |
| VDD_D | 1.08 to 1.32 V, 1.2 V typical | follows the process corner |
| temperature | 0 to 70 C | |
| IBIAS | 10 uA | |
| VRST | 2.8 V | |
| V_LOG | 2.4 to 3.0 V | sets the knee |
| CLK | up to 10 MHz | 1 MHz in the long benches |
| ADC sampling load | 2 pF | |
| tester pin current | 20 nA to 20 uA | pad cell with 12 to 15 pF of package |
| RST_N release | after VDD and VDD_D are within range | BYP falls at the first clock after release |
| log test frame | at least 0.5 ms | the window settles after WLO changes |

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and
ff_hot (3.6 V, 70 C), with passives following the process. RST_N must be held low until both
supplies are within range. BYP shorts the filters of V_CM's reference and of the sink's gate
until the first clock after release, and a release during the supply ramp leaves the filters to
settle from where they were (V_CM within 1 mV only at 22.6 us at tt for a release at 6 us of a
10 us ramp). A log test frame must last at least 0.5 ms (TINT 3 up to 6 MHz, TINT 5 above),
because 200 us after WLO changes the window is still 4 to 10 mV from its final level at ff_hot
and at ss_cold with 3.6 V. The benches model the photodiode
as 10 fF with a dark current of 1 fA at 27 C that doubles every 8 C.

## Figures

Every figure is taken after CDS, with no trim. "schematic, gainstage extracted" means that the
gain stage is its extraction from layout/core.py and every other block is a schematic with
estimated wire loads. The chain noise is an estimate from .noise of each phase plus the kT/C of
each sampling, because the circuit is clocked and ngspice has no periodic noise analysis.

<!-- datasheet table: begin -->

This table is generated by `make datasheet` (benches/datasheet.py) from the last sign-off run in build/signoff, whose recorded source files are compared with the working tree at commit 3788f48. Edit the text outside its markers only.

- `signoff run signoff/amilog.toml`: verdict PASS, report written 2026-12-24 10:25 UTC, its 25 recorded source files match the working tree.
- `signoff run signoff/core.toml`: verdict PASS, report written 2026-12-24 09:55 UTC, its 5 recorded source files match the working tree.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source | run |
|---|---|---|---|---|---|---|---|
| log_slope | 90 to 210 mV/dec | 158.4 | 142.4 | 184.7 | 185.6 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench slope |
| knee_shift | at least 1.5 x | 3.859 | 2.169 | 6.625 | 6.728 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench knee |
| dynamic_range | at least 110 dB | 139.2 (70 C) | 142.1 (70 C) | 142.1 (70 C) | 131.2 (70 C) | model, fitted at the corner from block runs (schematic, gainstage extracted) | `signoff run signoff/amilog.toml`, bench model |
| chain_noise | at most 400 uV | 257.3 | 240.7 | 266.8 | 279.3 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench noise |
| settling | at most 300 ns | 181.6 | 200.8 | 230.2 | 169.7 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench settle |
| testmode_slope | at most 10 % | 0.538 | 0.544 | 0.74 | 0.363 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench testmode |
| supply_current | at most 700 uA | 542.1 |  |  |  | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench supply |
| dynamic_range_120 | at least 120 dB, stretch | 139.2 (70 C) | 142.1 (70 C) | 142.1 (70 C) | 131.2 (70 C) | model, fitted at the corner from block runs (schematic, gainstage extracted) | `signoff run signoff/amilog.toml`, bench model |
| log_fpn | at most 8 mV, stretch | 5.167 (sigma of 20 samples) |  |  |  | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench fpn |
| function_typical | at least 50 mV | 153.3 |  |  |  | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench column_typ |
| function | at least 50 mV | 154.8 | 138.8 | 181.1 | 182.3 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench column |
| stability | at least 60 deg | 71.54 | 73.04 | 72.31 | 66.64 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench loop |
| startup | at most 20 us | 9.83 | 9.95 | 9.98 | 9.84 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench startup |
| model_agreement | at most 5 % | 1.342 | 1.447 | 1.874 | 2.444 | model against the transistor column run (schematic, gainstage extracted) | `signoff run signoff/amilog.toml`, bench model |
| logic_bench | at most 0 | 0 |  |  |  | RTL around the real-number model (Icarus) | `signoff run signoff/amilog.toml`, bench seq_tb, run once (no corner bears on it) |
| logic_reset | at most 0 | 0 |  |  |  | RTL (Icarus) | `signoff run signoff/amilog.toml`, bench seq_reset, run once (no corner bears on it) |
| flow_routed | at most 0 | 0 |  |  |  | routed gate-level netlist (kit's stock OpenROAD flow) | `signoff run signoff/amilog.toml`, bench seq_flow, run once (no corner bears on it) |
| flow_setup_slack | at least 0 ns | 69.28 |  |  |  | routed gate-level netlist (kit's stock OpenROAD flow) | `signoff run signoff/amilog.toml`, bench seq_flow, run once (no corner bears on it) |
| flow_hold_slack | at least 0 ns | 0.1056 |  |  |  | routed gate-level netlist (kit's stock OpenROAD flow) | `signoff run signoff/amilog.toml`, bench seq_flow, run once (no corner bears on it) |
| testin_stability | at least 60 deg | 63.58 | 62.49 | 64.01 | 66.64 | schematic | `signoff run signoff/amilog.toml`, bench loop_aux |
| testin_pin_settling | at most 0.3 ms | 0.2238 | 0.2057 | 0.2537 | 0.2579 | schematic | `signoff run signoff/amilog.toml`, bench loop_aux |
| vcm_load_margin | at least -6 dB | -1.23 | -1.228 | -1.196 | -1.232 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench vcm_loop |
| row_select_drop | at most 10 mV | 2.206 | 5.967 | 6.933 | 1.556 | schematic | `signoff run signoff/amilog.toml`, bench readout |
| hold_ringing | at most 1 % | 0.08175 | 0.08828 | 0.09996 | 0.1186 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench hold |
| testmode_linear | -10 to 10 % | 2.3 | 1.57 | 0.3 | -1.7 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench testmode |
| testmode_window | at least 0 mV | 588.4 | 552.4 | 391.9 | 594.5 | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench testmode |
| testmode_window_mismatch | at least 0 mV | 521.1 to 676.2 (3sigma of 20 samples; 2 values) |  | 308.5 to 419.5 (3sigma of 20 samples; 2 values) |  | schematic, gainstage extracted | `signoff run signoff/amilog.toml`, bench window_mc |
| ls_delay | at most 20 ns |  | 2.72 to 2.795 (20 samples) |  |  | schematic | `signoff run signoff/amilog.toml`, bench ls |
| core_settling | at most 300 ns | 187 | 202.1 | 233.8 | 177.8 | extracted layout | `signoff run signoff/core.toml`, bench core_settle |

Each row's conditions, as its configuration states them:

- log_slope (signoff/amilog.limits.toml): Log slope at the output after CDS, gain 1, V_LOG 3.0 V, 20 pA to 20 nA (extracted core).
- knee_shift (signoff/amilog.limits.toml): Knee photocurrent (where the output falls 10% below the linear law fitted at low light) at V_LOG 2.4 V over that at 3.0 V, 1 ms, gain 1 (transistors).
- dynamic_range (signoff/amilog.limits.toml): Intraframe dynamic range at 10 ms and 70 C: SNR = 1 to the highest photocurrent whose output is unclipped and within 20% of the log slope (model).
- chain_noise (signoff/amilog.limits.toml): Readout-chain noise at the output, gain 1, photodiode reset noise excluded: .noise of each phase plus the kT/C of each sampling, an estimate (transistors).
- settling (signoff/amilog.limits.toml): Time for the output to settle within 0.05% of its final step, gain 4, 2 pF ADC sampling load, full-scale step (extracted core).
- testmode_slope (signoff/amilog.limits.toml): Test-mode log slope (pin-fed 20 pA to 20 nA through the test switch onto the photosensitive node, tester pin on the kit's analog pad cell with its capacitance and leakage) against the photodiode-driven slope, gain 4 as the tester runs it, V_LOG 3.0 V (transistors).
- supply_current (signoff/amilog.limits.toml): Column supply current, 3.3 V supply plus the bias input, averaged over a whole frame in a transient (transistors).
- dynamic_range_120 (signoff/amilog.limits.toml): Intraframe dynamic range at 10 ms and 70 C, stretch (model).
- log_fpn (signoff/amilog.limits.toml): Log-region output after CDS (2 nA, V_LOG 3.0 V, gain 1), referred to V_CM and with no per-pixel correction such as a dark-frame subtraction: sigma over mismatch samples (transistors).
- function_typical (signoff/amilog.limits.toml): Whole column with its sequencer at 27 C, V_LOG 2.4, 2.7 and 3.0 V, 1 ms, dark to saturation: smallest output rise per decade from 1 pA to 1 nA (transistors).
- function (signoff/amilog.limits.toml): Whole column with its sequencer, V_LOG 2.7 V, 1 ms, gain 1: smallest output rise per decade from 1 pA to 1 nA (transistors).
- stability (signoff/amilog.limits.toml): Phase margin of the gain stage's loop into 2 pF, worst of its reset phase (unity feedback) and its amplifying phase at gains 1 to 4 (transistors).
- startup (signoff/amilog.limits.toml): After a 10 us supply ramp: time until the amplifier draws 90% of its final current, V_CM, VOUT and the column sink's gate are within 1 mV or 1% of their final values, and every level-shifter output follows its input (transistors).
- model_agreement (signoff/amilog.limits.toml): Real-number model's log slope against the transistors' at the same corner, V_LOG 3.0 V, gain 1.
- logic_bench (signoff/amilog.limits.toml): Failed checks of the sequencer's self-checking bench around the real-number model (Icarus).
- logic_reset (signoff/amilog.limits.toml): Sequencer outputs unknown after reset (Icarus).
- flow_routed (signoff/amilog.limits.toml): Sequencer through the kit's stock OpenROAD flow: routing and DRC violations.
- flow_setup_slack (signoff/amilog.limits.toml): Worst setup slack of the routed sequencer, slow and fast corners, 5% derate.
- flow_hold_slack (signoff/amilog.limits.toml): Worst hold slack of the routed sequencer, slow and fast corners, 5% derate.
- testin_stability (signoff/amilog.toml): Phase margin of the test input's regulated cascode on the tester with the kit's analog pad cell (12 and 15 pF of package), at pin currents of 20 nA and 20 uA, node currents 20 pA and 20 nA (transistors).
- testin_pin_settling (signoff/amilog.toml): Time constant of the current that the read pixel draws from its photodiode node through the test switch, line capacitance included, for a 10% step of the lowest pin current (20 nA, node current 20 pA) with the kit's analog pad cell and 15 pF of package (transistors).
- vcm_load_margin (signoff/amilog.toml): Least distance |1 + T| of the V_CM follower's loop gain at refgen's pin from -1, with its switched loads as in the column: transfer at gain 1 and 4, auto-zero with C_R's reset sample (transistors).
- row_select_drop (signoff/amilog.toml): Drop across the read pixel's row select at 3 uA with the photodiode node at 2.9 V, just above the reset level where integration starts (transistors).
- hold_ringing (signoff/amilog.toml): Ringing of the output left 20 ns after a 50 mV step in the hold between transfer and auto-zero (both open, C_F alone in feedback), gains 1 and 4, at V_CM - 0.45 V, V_CM + 0.7 V and V_CM + 1.6 V, as a share of the step: catches the local loops of the amplifier that the loop bench does not probe (transistors).
- testmode_linear (signoff/amilog.toml): Linear test frames (node currents 20 pA and 200 pA from pin currents 1000 times larger, 16 cycles at TINT 1 after a 1024-cycle hold, V_LOG 2.4 V, gain 4): output step between them against that of photodiode flashes of the same currents over the same 19 cycles (transistors).
- testmode_window (signoff/amilog.toml): Least distance of the log test decades (tester and photodiode; 20 nA, 2 nA and 200 pA with the window up, 200 pA and 20 pA with it one decade lower) from the output range (0.3 V to VDD - 0.4 V), gain 4, window on: a negative figure is a clipped decade (transistors).
- testmode_window_mismatch (signoff/amilog.toml): Least margin of the log test decades (20 nA, 2 nA, 200 pA with the window up, 200 pA and 20 pA with it one decade lower) inside the output range (0.3 V to VDD - 0.4 V, or the gain stage's linear range where narrower), gain 4, V_LOG 3.0 V, from the read pixel's column levels at the divider's node currents, the window levels and the gain stage's measured transfer: mean less three sigma over mismatch samples (transistors).
- ls_delay (signoff/amilog.toml): Level shifter delay, worst of both outputs and both edges, 1.2 V logic edge through the sequencer's route into 0.2 pF of switch gates, over mismatch samples (transistors).
- core_settling (signoff/core.limits.toml): Drawn gain stage alone (amplifier, feedback capacitor units and their switches), extracted: time for its output to settle within 0.05% of a full-scale step at gain 4 into the 2 pF ADC sampling load.

<!-- datasheet table: end -->

## Curves

![Output against photocurrent at V_LOG 2.4, 2.7 and 3.0 V](column_typical.png)

Output against photocurrent at tt, 27 C, 1 ms and gain 1, from `make typical` (`signoff sim
signoff/amilog.toml column_typ --corner tt`, schematic with the gain stage extracted), recorded
in runs/typical/20261223-1919.md. The dotted lines are the dark outputs. Raising V_LOG moves the
knee to lower photocurrent.

![Knee against V_LOG](model_knee.png)

The knee photocurrent against V_LOG at 1 ms and gain 1, from the model at each corner's own
temperature, by `make model` (runs/model/20261224-0213.md). The model's knee ratio between
V_LOG 2.4 and 3.0 V is 2.15 at ss_cold, 3.35 at tt and 8.8 at ff_hot; the knee bench reads the
transistor column (row knee_shift).

![Dynamic range and SNR of the model at 10 ms](model_range.png)

The model's response and SNR at 10 ms and 70 C, V_LOG 2.4 V and gain 1 at each corner, from
`make model` (`signoff sim signoff/amilog.toml model --corner tt,ss_cold,ss_hot,ff_hot`, record
runs/model/20261224-0213.md). The dotted lines are the ends of the dynamic range: SNR = 1 at 3
to 9 fA, and the top of the band where the local slope stays within 20% of the log slope at 32
to 40 nA, 131.2 dB at ff_hot and 139.2 to 142.1 dB elsewhere (model). At 70 C the stack's leak
at zero bias holds a dark pixel near V_LOG, so the lowest light is compressed rather than
integrated. Above about 1 uA the output reaches the top of its range.

![Settling at gain 4](settle_gain4.png)

Settling of a full-scale step at gain 4 into 2 pF, from the settle bench. The right-hand plot
gives the error against the final level, with the 0.05% band. The plot's title names the run
and the netlist that made it, and `make datasheet` redraws it from the sign-off run of the table.

![Noise density of each phase](noise_phases.png)

Output noise density of each phase at gain 1, from the noise bench: the signal sample across
C_S (on the capacitor's plate node), the charge left on X over C_F when the auto-zero opens, and
the transfer at VOUT. The densities come from .noise at the operating point of each phase, so
they are an estimate for a clocked circuit. The auto-zero term is the current of a probe in
series with the auto-zero switch, integrated, because only that current changes the charge of
the island on X. Each phase's band ends at the first decade that carries less than 1% of the power up to it and
less than half of the decade before. The noise bench weights the two samples as a double sample, counts the transfer in full
because the auto-zero stores no amplifier offset, and adds the kT/C of the ADC load. In the CI
run of commit 3788f48 (`signoff run signoff/amilog.toml`, bench noise, tt, schematic with the
gain stage extracted) the terms were 111.1 uV (sample), 74.7 uV (auto-zero), 214.9 uV (transfer)
and 45.5 uV (load), 257.3 uV rms in all, an estimate from .noise.

![Layout of the gain stage core](core_layout.png)

The drawn gain stage (amplifier with an interdigitated input pair, C_F units in common centroid
with dummies, the pair in two rows with end dummies, supply rails to straps at the right edge,
and nofill over the matched parts), 175.3 by 261.3 um, from `make core`. In the CI run of commit
3788f48, `signoff run signoff/core.toml` ended SIGNOFF PASS (DRC, LVS, extraction and
core_settling).

## Gain settings

The gain is set by GAIN[1:0] for each frame. C_S and C_R each equal twelve C_F units.

| GAIN[1:0] | GSEL[3:0] | C_F units | nominal gain | measured gain |
|---|---|---|---|---|
| 0 | 1111 | 12 | 1 | 0.968 to 0.969 |
| 1 | 0111 | 6 | 2 | 1.933 to 1.936 |
| 2 | 0011 | 4 | 3 | 2.897 to 2.905 |
| 3 | 0001 | 3 | 4 | 3.867 to 3.877 |

The measured gain is read between 0.2 V and 0.4 V of input difference, over 20 mismatch
samples at tt, from `make mismatch` (`signoff sim runs/mismatch/mismatch.toml
column_typ gain --corner tt`, schematic with the gain stage extracted), recorded in
runs/mismatch/20261223-2228.md. The gain error is about -3% at every setting, and its sigma is
0.038% at gain 1 and 0.085% at gain 4. The output at zero difference is offset by the
amplifier's offset, which the transfer carries 1 + 2G times: -9 to -30 mV at gain 1 and -46 to
-106 mV at gain 4 over the same samples.

## Test mode

In test mode the sequencer asserts TEST with RS, the test switch of row 0 connects PH to the
test line, and testin draws one thousandth of the pin current from PH. The tester sinks the
current that DEC selects while TEST is high.

| DEC | pin current | node current |
|---|---|---|
| 0 | 20 uA | 20 nA |
| 1 | 2 uA | 2 nA |
| 2 | 200 nA | 200 pA |
| 3 | 20 nA | 20 pA |

The pad cell leaks far more than 20 pA, which is why the pin current is 1000 times the node
current. Both sides of each mirror of the divider run at equal current density, so a ratio error
shifts every decade alike and leaves the log slope unchanged. In window mode (OSEL 1) the
sampling levels follow a replica of the pixel's log level over process, temperature and supply,
so the log decades fit the output range at gain 4 with no setting per corner. The window has two
positions. In the upper one (WLO 0) 20 nA, 2 nA and 200 pA are read, and in the lower one (WLO 1)
the replica runs at a tenth of its current, so 200 pA and 20 pA are read. At ss_hot the least
margin of the decades inside the output range is 397.8 mV (`signoff sim signoff/amilog.toml
testmode --corner ss_hot`, schematic with the gain stage extracted), against a mismatch sigma of
about 21 to 24 mV for each decade (window_mc below).

## Production test sequence

The tester sets V_LOG, GAIN, OSEL and TINT before each START, holds TEST_EN high and reads VOUT
at DONE. At 1 MHz the two regions take about 17.6 ms.

| step | settings | frames | reading |
|---|---|---|---|
| linear region | REGION 0, V_LOG 2.4 V, OSEL 0, TINT 1, GAIN 3 (gain 4) | 20 pA then 200 pA, 1061 cycles each: 1024 cycles in reset with TEST on, then 16 cycles of integration | output step between the two frames |
| log region | REGION 1, V_LOG 3.0 V, OSEL 1, TINT 3, GAIN 3 (gain 4) | 20 nA, 2 nA and 200 pA with WLO 0, then 200 pA and 20 pA with WLO 1, 3097 cycles each | log slope over the four decades, the lower position joined to the upper one at 200 pA |

The testmode bench runs this sequence with the tester on the kit's pad cell and compares it with
photodiode frames of the same currents in both window positions (two normal sequences, WPOS 0
then 1). The rows testmode_slope, testmode_linear and testmode_window hold the comparison and the
least window margin of both positions.

The window_mc bench rebuilds the decades' outputs from their parts over mismatch: the read
pixel's column levels at the node currents that the divider makes, the window level of each
position, and the gain stage's transfer at gain 4, whose linear range it measures as well. At
ss_hot the output keeps 99% of its mid-range gain from 0.087 to 0.101 V up to 2.893 to 2.909 V
over 20 samples, well outside the 0.3 V and VDD - 0.4 V that the test is held to (`signoff sim
-j 2 signoff/amilog.toml window_mc --corner ss_hot --samples 20`, schematic with the gain stage
extracted). The row testmode_window_mismatch holds the least margin, less three sigma over 20
samples, at tt and ss_hot.

## Records outside CI

These runs are too long for CI and are recorded in runs/. Each bench that holds the gain stage
simulates its extraction.

- runs/typical/20261223-1919.md, `make typical`: the curves above, tt.
- runs/corners/20261223-2315.md, `make corners` (`signoff sim runs/crossings/crossings.toml
  column_typ` at tt, ss_cold, ss_hot, ff_hot, ff 3.0 V 70 C and ff 3.6 V 0 C): smallest rise per
  decade from 1 pA to 1 nA 135.5 to 177.2 mV (doc/corners.png).
- runs/mismatch/20261223-2228.md, `make mismatch`: the gain table above, and the typical run
  over 3 samples at tt (doc/mismatch.png).
- runs/crossings/20261223-2200.log, `make crossings`: each block's shortest bench at ff 3.0 V
  70 C, ff 3.6 V 0 C, ss with bcs passives and ff with wcs passives, every row met.
- runs/attempts/testmode_window.md: the attempts at the test window's margin at ss_hot, and
  runs/attempts/testmode_window_mismatch.md those at its margin over mismatch.

## Known limits and open items

- Only the gain stage is drawn. Every other block is a schematic with estimated wire loads.
- No row checks that BYP actually opens the filters after reset: with BYP stuck high the startup
  figure is unchanged and the chain noise rises from 257.9 to 271.1 uV at tt.
- window_mc reads its levels from one DC sweep. At ff_hot, outside the row's corners, that sweep
  settles on a lower window level of -209 mV where a transient gives -48 mV, and the bench stops.
- Noise figures are estimates from .noise, because ngspice has no periodic noise analysis.
- No column bench runs the sequencer at 10 MHz. At that clock the sequencer's timing is covered
  by its flow (seq_flow) and the gain stage's settling by the settle bench.
- The auto-zero stores no amplifier offset, so the column has an output offset that grows with
  the gain (see the gain settings). No trim is applied.
- The test input's phase margin at a 20 uA pin current is read from the pin impedance, not from
  the loop gain, so that figure is not a loop margin.
- The model's load law is fitted with one slope factor, so its log slope differs from the
  transistor column's by 1.4 to 2.5% (row model_agreement), and its dark level at 10 ms by up to
  8.7 mV at ss_hot (model bench, dark_err_mv).
- The model scales the gain error and offset of gain 1 to the other gains, which the gain bench
  shows to within 0.2% and 3 mV at tt.
