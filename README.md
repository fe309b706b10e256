AMILOG
======

AMILOG is one readout column of a linear-logarithmic image sensor for endoscopy, on IHP SG13G2
(sg13_hv devices at 3.3 V, sg13g2_stdcell logic at 1.2 V). Sixteen pixels share the column line.
Each pixel integrates linearly until its node reaches a level set by V_LOG, and two stacked PMOS
diode loads compress the rest of the light logarithmically. A CDS sample-and-hold and a
switched-capacitor gain stage (gain 1 to 4) deliver the reset-minus-signal voltage to a 2 pF ADC
sampling load. In test mode the tester sinks 20 nA to 20 uA from its pin, and the column divides it
by 1000 on chip and draws 20 pA to 20 nA from the photosensitive node, so a tester with no light
source can check both response regions. The gain stage (amplifier, feedback capacitor units and
their switches) is drawn (layout/core.py) and every column bench simulates its extraction. The pixel follows
Vatteroni et al., "Linear-Logarithmic CMOS Pixel With Tunable Dynamic Range".

```
 CLK START TEST_EN REGION TINT GAIN OSEL (1.2 V)        IBIAS  VRST  VLOG  ITEST (pad + tester)
   |                                                       |      |     |      |
 amilog_seq (RTL) --> sg13g2 buffers --> ls x13 (3.3 V)   bias   |     |    testin
                                           |               |      |     |      |
        +----------------------------------+------------- refgen (V_CM, window replica)
        |                                                         |     |      | test line
 pixel x16 (row 0 read, rows 1 to 15 held in reset)               |     |      |
   PH --MRST-- VRST     PH --MLB--+--MLA-- VLOG     PH --MTST-- test line
   PH --> MSF --> MRS --> COL --> colsrc
                           |
                          cds (C_S, C_R, switches) --> X --> gainstage (ota, C_F, switches) --> VOUT --> 2 pF
```

## Results

Figures of `signoff run signoff/amilog.toml` as CI ran it (`.ci/run`, empty HOME) on a clean
clone of commit 3788f48 on 2026-12-24, at each corner of the specification: tt (3.3 V, 27 C),
ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and ff_hot (3.6 V, 70 C). The source column says
which netlist a figure comes from. "Extracted core" means the gain stage (amplifier, feedback
units and their switches) is its extraction from layout/core.py and the other blocks are
schematics; "schematic" means the bench holds no drawn block. The model rows are figures of the
real-number model, fitted at each corner from block runs of those netlists; dynamic_range is
taken at 70 C at every corner. The chain noise is an estimate from .noise of each phase plus the
kT/C of each sampling, because the circuit is clocked. log_fpn is the sigma over 20 mismatch
samples at tt, and ls_delay the worst of 20 samples at ss_cold.

That run ended SIGNOFF PASS, with every row met and the five planted faults caught
(row_select_length, pixel_load_lv, autozero_gap, and the core's core_unit_group and
core_unit_swap). signoff/pending holds the blocks not drawn yet, the colour array and two open
review cases (doc/design_review.rst, W2 and W3), and no row. The column bench at ss_cold took its
last retry, with 1e15 Ohm from every node to ground, after its operating point failed
(notes/017-column-operating-point-at-ss-cold.md), and the testmode bench at ff_hot took one
retry (notes/105-testmode-ff-hot-stall.md). The core's own configuration, signoff/core.toml,
ended SIGNOFF PASS (DRC, LVS, extraction, core_settling). doc/datasheet.md holds the same
figures, written by `make datasheet` from that run.

| row | bench.figure | limit | tt | ss_cold | ss_hot | ff_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| log_slope | slope.slope_mv_dec | >= 90 and <= 210 mV/dec | 158.4 | 142.4 | 184.7 | 185.6 | extracted core | met |
| knee_shift | knee.knee_ratio | >= 1.5 x | 3.859 | 2.169 | 6.625 | 6.728 | extracted core | met |
| dynamic_range | model.dr_db | >= 110 dB | 139.22 | 142.14 | 142.14 | 131.2 | model (extracted core) | met |
| chain_noise | noise.vn_out_uv | <= 400 uV | 257.3 | 240.7 | 266.8 | 279.3 | extracted core | met |
| settling | settle.t_settle_ns | <= 300 ns | 181.6 | 200.8 | 230.2 | 169.7 | extracted core | met |
| testmode_slope | testmode.slope_err_pct | <= 10 % | 0.538 | 0.544 | 0.74 | 0.363 | extracted core | met |
| supply_current | supply.i_col_ua | <= 700 uA | 542.1 |  |  |  | extracted core | met |
| dynamic_range_120 | model.dr_db | >= 120 dB | 139.22 | 142.14 | 142.14 | 131.2 | model (extracted core) | stretch, met |
| log_fpn | fpn.vout_log_mv | <= 8 mV | 5.167 (sigma, 20 samples) |  |  |  | extracted core | stretch, met |
| function_typical | column_typ.min_decade_step_mv | >= 50 mV | 153.3 |  |  |  | extracted core | met |
| function | column.min_decade_step_mv | >= 50 mV | 154.8 | 138.8 | 181.1 | 182.3 | extracted core | met |
| stability | loop.pm_deg | >= 60 deg | 71.54 | 73.04 | 72.31 | 66.64 | extracted core | met |
| startup | startup.t_ready_us | <= 20 us | 9.83 | 9.95 | 9.98 | 9.84 | extracted core | met |
| model_agreement | model.slope_err_pct | <= 5 % | 1.342 | 1.447 | 1.874 | 2.444 | model against the column (extracted core) | met |
| logic_bench | seq_tb.failures | <= 0  | 0 |  |  |  | RTL and model (Icarus) | met |
| logic_reset | seq_reset.unknown_outputs | <= 0  | 0 |  |  |  | RTL (Icarus) | met |
| flow_routed | seq_flow.route_violations | <= 0  | 0 |  |  |  | routed netlist (OpenROAD) | met |
| flow_setup_slack | seq_flow.setup_slack_ns | >= 0 ns | 69.28 |  |  |  | routed netlist, worst of slow and fast | met |
| flow_hold_slack | seq_flow.hold_slack_ns | >= 0 ns | 0.1056 |  |  |  | routed netlist, worst of slow and fast | met |
| row_select_drop | readout.rs_drop_mv | <= 10 mV | 2.206 | 5.967 | 6.933 | 1.556 | schematic | met |
| hold_ringing | hold.hold_ring_pct | <= 1 % | 0.08175 | 0.08828 | 0.09996 | 0.1186 | extracted core | met |
| testin_stability | loop_aux.testin_pm_deg | >= 60 deg | 63.58 | 62.49 | 64.01 | 66.64 | schematic | met |
| testin_pin_settling | loop_aux.tau_pin_ms | <= 0.3 ms | 0.2238 | 0.2057 | 0.2537 | 0.2579 | schematic | met |
| vcm_load_margin | vcm_loop.vcm_margin_db | >= -6 dB | -1.23 | -1.228 | -1.196 | -1.232 | extracted core | met |
| testmode_linear | testmode.linear_gain_err_pct | >= -10 and <= 10 % | 2.3 | 1.57 | 0.3 | -1.7 | extracted core | met |
| testmode_window | testmode.window_margin_mv | >= 0 mV | 588.4 | 552.4 | 391.9 | 594.5 | extracted core | met |
| testmode_window_mismatch | window_mc.margin_mv | >= 0 mV | 521.1 (mean less 3 sigma, 20 samples) |  | 308.5 (mean less 3 sigma, 20 samples) |  | extracted core | met |
| ls_delay | ls.t_delay_ns | <= 20 ns |  | 2.795 (worst of 20 samples) |  |  | schematic | met |

![Output against photocurrent at tt](doc/column_typical.png)

The plot is the record of `make typical` (runs/typical/20261223-1919.md): extracted core, tt,
27 C, 1 ms, gain 1. The dotted lines are the dark outputs.

Records of the runs outside CI (the benches that hold the gain stage run its extraction):

- runs/crossings/20261223-2200.log, `make crossings`: each block's shortest bench at ff 3.0 V
  70 C, ff 3.6 V 0 C, ss with bcs passives and ff with wcs passives; every row met.
- runs/corners/20261223-2315.md, `make corners`: the typical run at six corners, function 135.5
  to 177.2 mV (doc/corners.png).
- runs/model/20261224-0213.md, `make model`: the model at the four corners and at 70 C, its
  full response at 10 ms and its knee against V_LOG (doc/model_range.png, doc/model_knee.png).
- runs/mismatch/20261223-2228.md, `make mismatch`: gain error sigma 0.038% at gain 1 and 0.085%
  at gain 4 over 20 samples, output offset sigma 5.0 and 14.9 mV; the typical run over 3 samples,
  function 151.1 to 151.4 mV (doc/mismatch.png).

## Ports

| port | level | function |
|---|---|---|
| PH | | photodiode node of the read pixel (the photodiode is a bench model) |
| VOUT | 0.3 V to VDD - 0.4 V | output to the ADC, 2 pF sampling load |
| AZO | 3.3 V analog | auto-zero return of the gain stage, tie to VOUT at the column's edge |
| ITEST | 20 nA to 20 uA | tester pin on the kit's analog pad cell, held near 0.8 V in test mode and divided by 1000 onto the test line |
| IBIAS | 10 uA | bias current input |
| VRST, VLOG | 2.8 V; 2.4 to 3.0 V | reset level and log reference from the bench |
| RST_PX, RS, TEST, SHS, SHR, XS, AZ, XFER, G0 to G3, WIN, WLO, BYP | 1.2 V | switch controls from the sequencer, shifted to 3.3 V inside |
| VDD, VDD_D, VSS | 3.3 V, 1.2 V, 0 V | supplies |
| VDDA | 3.3 V | supply of the gain stage, tie to VDD |

The sequencer (rtl/amilog_seq.sv) takes CLK, RST_N, START, TEST_EN, REGION, TINT[3:0],
GAIN[1:0], OSEL and WPOS, and drives the switch controls, GSEL[3:0], DEC[1:0], WLO, BYP and DONE.
Its frame table is at the top of the file. A test runs as one START per region: REGION 0 gives two
linear frames (20 pA, then 200 pA, 16 TINT cycles each after a 1024 TINT-cycle hold in reset with
TEST on), REGION 1 five log frames in two window positions (20 nA, 2 nA and 200 pA with WLO low,
then 200 pA and 20 pA with WLO high, where the window sits one decade lower). The tester sets
V_LOG, GAIN, OSEL and TINT before each START and follows DEC while TEST is high. Normal frames
take the window position from WPOS, latched when a sequence leaves idle. BYP is high while RST_N
holds the sequencer in reset and falls at the first clock after release; it shorts the filters
of V_CM's reference and of the sink's gate so that the column is ready soon after power-up.

## Setting up and running

Two commands do all the set-up on a fresh machine of this kind (ngspice with d_cosim, Icarus
Verilog, the IHP kit under PDK_ROOT and `signoff` on the PATH; Python packages come from
requirements.txt):

| command | what it does |
|---|---|
| `make typical` | the whole column with its sequencer at tt, 27 C, V_LOG 2.4, 2.7 and 3.0 V, 1 ms, dark to 1 uA; writes a record in runs/typical/ and doc/column_typical.png |
| `make test` | draws the core, runs pytest on the measurements, then `signoff run` whole on each configuration in signoff/ (amilog.toml, core.toml) |
| `make datasheet` | writes the figure table of doc/datasheet.md and its plots of settling and noise from the last sign-off run in build/signoff; where build/signoff/amilog/spec/values.csv or build/signoff/core/spec/values.csv is missing, it first runs `signoff run` on signoff/core.toml and signoff/amilog.toml, which takes about half an hour |

`make model` fits and runs the model at the four corners and writes a record in runs/model/,
doc/model_range.png (response and SNR at 10 ms) and doc/model_knee.png (knee against V_LOG, from
the model). `make testmode GAIN=4` runs the tester sequence alone at tt. `make sizing` writes the gm/ID
tables to build/sizing/. `make core` draws the gain stage, signs it off and runs the column's
settling on its extraction. `make corners` and `make mismatch` run the typical run over corners
(runs/crossings/crossings.toml adds the crossings of the ranges) or over mismatch samples
(runs/mismatch/mismatch.toml) and write a record in runs/ and a PNG in doc/. `make crossings`
runs each block's shortest bench at the crossing corners. CI (.ci/run) installs what is
missing, calls `make test`, prints signoff/pending and its own wall time.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine. Only its last line
SIGNOFF PASS is signed off. While rows stand open on signoff/pending the run ends with SIGNOFF
OPEN, and that list is the project's record of what is not yet met or not yet built.

The gain stage is drawn (layout/core.py, `make core`) and checked by `signoff run
signoff/core.toml` (DRC, LVS, its extraction and the row core_settling on the gain stage alone).
Every column bench simulates its extraction while the other blocks stay schematics, and
signoff's own wording ("met on the schematic") counts that as a schematic run because the other
blocks are not drawn. The rows dynamic_range and model_agreement are figures of the model, fitted
from those same netlists.

## The model

model/amilog_column.sv is a real-number SystemVerilog model of the column from the photodiode node
to the ADC load. It is event driven: at each switch edge it integrates the node from the last edge
(backward Euler on C dV/dt = I_load - I_photo - I_dark - I_test) and carries the node's noise
variance beside it, so the reset kT/C, the shot noise of signal and dark current and the loads'
own noise come out of one equation. Its parts:

- photodiode node: 10 fF of photodiode plus the pixel's own capacitance (about 6.4 fF, read by an
  AC run), dark current 1 fA at 27 C doubling every 8 C;
- load stack: two equal diodes in their own wells, each taking half the stack, in the EKV form
  with the forward and reverse channel currents and the junction of the drain in its well, so
  the law holds in both directions and a dark pixel at 70 C is described;
- reset to VRST with its release step, follower and row select (gain, its change with level, and
  the floor of the column sink), CDS with the reset sampled with the reset on;
- gain stage with its measured gain error and offset, the window, the output range 0.3 V to
  VDD - 0.4 V, and the chain noise of the noise bench.

The bench `model` (benches/model.py) fits the model at each corner from block runs made through
that corner's netlists: the pixel (benches/model_pixel.sp: node current against node level at
V_LOG 3.0 and 2.4 V, follower, node capacitance, reset release, window levels, and two dark pixels
run for 10 ms), the gain stage at gain 1 (benches/gain.sp) and the chain's .noise
(benches/noise.sp). It then runs the sequencer and the model in Icarus (benches/model_tb.sv) and
prints the dynamic range at 10 ms and V_LOG 2.4 V, from the photocurrent where SNR = 1 to the top
of the band where the local slope stays within 20% of the log slope and the output is unclipped.
The transistor column (benches/model_column.sp, 20 pA and 20 nA frames at V_LOG 3.0 V, gain 1,
1 ms) gives the slope that the model's is held against; it enters no fit. The model's dark pixel
is printed against the transistor pixel's at both V_LOG.

The sequencer's own benches are Icarus runs around the RTL and the model: seq_tb checks every
frame against the frame table and the model's output rising with light, and seq_reset counts
unknown outputs after a reset with every input unknown (benches/logic.py). seq_flow runs the
sequencer through the kit's OpenROAD flow at 10 MHz with its slow and fast corners and times the
routed netlist with a 5% derate, one corner at a time (flow/).

## How the benches run

- Long benches (slope, knee, fpn, supply) drive the switches from held sources that follow the
  sequencer's frame table (benches/include/controls.inc), at a 1 MHz clock with 2 ns edges.
- The sequenced benches (column, column_typ, testmode) run the RTL through d_cosim in two passes
  (benches/cosim.py). Pass 1 co-simulates the sequencer with its stdcell drivers, the route and
  the level shifters' input capacitance (21 fF each) as load. Pass 2 replays the drivers'
  waveforms into the column and its real level shifters. The logic has no analog input, so
  nothing is lost, and a coupled run stalled at switching edges (notes/004-cosim-coupled-stall.md).
- The long decks take at most 10 us a time step; every driver edge is a breakpoint, and the
  truncation error holds the step elsewhere (notes/018-ci-time-step-and-logic-load.md). The
  [spice] options of signoff/amilog.toml allow 1000 Newton iterations for an operating point
  before ngspice steps gmin or the sources (notes/019-hold-operating-point-ff-hot-3v0.md).
- The long benches run through benches/cosim.py as command benches. A run that stops with
  "timestep too small" is run again with a relative tolerance of 8e-5, then 1.25e-4, and last
  with 1e15 Ohm from every node to ground for an operating point that does not converge. Every
  attempt keeps its deck and log (notes/011-retry-of-stalled-runs.md,
  notes/017-column-operating-point-at-ss-cold.md).
- hold and loop judge the gain stage's stability in every phase: loop by the small-signal loop
  through X, hold by the ring after a 50 mV output step in the hold between transfer and
  auto-zero, which also sees the amplifier's local loops (notes/016-hold-oscillation.md).
- Noise is an estimate from .noise in each phase plus the kT/C of each sampling, because the
  circuit is clocked.

## CI time

The CI run of the table took 1890 s on 8 cores, over the 30 minutes that CI aims at:
`signoff run signoff/amilog.toml` took 1745 s for its spec check and 138 s for its faults, with
signoff/core.toml (about 100 s) run beside it. The run times below are from that run's folders
(first to last file of each run), 13,889 s in all, against 11,632 s before the two-position test
window. The growth is the window's mismatch bench (1409 s for 40 samples) and the testmode bench
(3711 s against 2411 s), which now reads five tester and five photodiode log frames and at ff_hot
takes a retry (notes/105-testmode-ff-hot-stall.md). The times overlap because signoff runs them
side by side, knee and column_typ run their V_LOG parts in parallel inside one run, and the model
bench runs its gain, noise and column runs side by side, so its times are wall times of three
simulations. A sequenced bench counts both of its passes. The model bench runs eight times: at
each corner, and again at 70 C for the dynamic range (at ss_hot and ff_hot the second run repeats
the first).

| bench | corners | seconds (sum of runs) | longest run |
|---|---|---|---|
| column | ff_hot, ss_cold, ss_hot, tt (4 runs) | 1291 | 474 |
| column_typ | tt (1 run) | 399 | 399 |
| fpn | tt (20 runs) | 937 | 56 |
| hold | ff_hot, ss_cold, ss_hot, tt (4 runs) | 173 | 44 |
| knee | ff_hot, ss_cold, ss_hot, tt (4 runs) | 2312 | 664 |
| loop | ff_hot, ss_cold, ss_hot, tt (4 runs) | 238 | 65 |
| loop_aux | ff_hot, ss_cold, ss_hot, tt (4 runs) | 94 | 37 |
| ls | ss_cold (20 runs) | 37 | 2 |
| model | each corner, and each at 70 C (8 runs) | 1101 | 157 |
| noise | ff_hot, ss_cold, ss_hot, tt (4 runs) | 282 | 78 |
| readout | ff_hot, ss_cold, ss_hot, tt (4 runs) | 1 | 0 |
| seq_flow | once (1 run) | 142 | 142 |
| seq_reset | once (1 run) | 1 | 1 |
| seq_tb | once (1 run) | 9 | 9 |
| settle | ff_hot, ss_cold, ss_hot, tt (4 runs) | 353 | 102 |
| slope | ff_hot, ss_cold, ss_hot, tt (4 runs) | 1067 | 364 |
| startup | ff_hot, ss_cold, ss_hot, tt (4 runs) | 213 | 77 |
| supply | tt (1 run) | 68 | 68 |
| testmode | ff_hot, ss_cold, ss_hot, tt (4 runs) | 3711 | 1151 |
| vcm_loop | ff_hot, ss_cold, ss_hot, tt (4 runs) | 51 | 17 |
| window_mc | ss_hot, tt (20 samples each) | 1409 | 43 |

The clean-clone run of commit 09c329e took 1647 s and 11,632 s in all, before the window's two
positions. Two earlier clean-clone runs of this work took 1704 s (commit 6c72437, with knee's settling
frame dropped, notes/092-first-frame-needs-no-settling-frame.md) and 1810 s (commit 8811e27,
with the configurations run one after the other). The CI run of commit a570a69 took 2117 s;
the long decks then stepped at most 1 us and the logic pass carried the 13 level shifters
(notes/018-ci-time-step-and-logic-load.md).

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits with the reason for each size |
| benches/ | ngspice decks and their post scripts, shared includes in benches/include/ |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the real-number model of the column |
| flow/ | the sequencer's configuration for the kit's OpenROAD flow, its SDC and the bench that runs and times it |
| sizing/ | gm/ID tables made with ngspice |
| measure/ | raw reader, slope, knee, settling, SNR crossing, frame sampling |
| tests/ | pytest on waveforms the project writes (tests/cases/) |
| signoff/ | amilog.toml, the locked limits, pending |
| notes/ | one note per design failure met |
| doc/ | datasheet, design review, plots |
| runs/ | recorded make runs |
