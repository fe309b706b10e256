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

Figures of `signoff run signoff/amilog.toml` as CI ran it on a clean clone on 2026-12-23 (commit
17be20a), at each corner of the specification: tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot
(3.0 V, 70 C) and ff_hot (3.6 V, 70 C). Every figure comes from the schematic. The chain noise
is an estimate from .noise of each phase plus the kT/C of each sampling, because the circuit is
clocked. log_fpn is the sigma over 20 mismatch samples at tt. Open rows are listed, with their
reasons, on signoff/pending.

That run ended SIGNOFF FAIL on one item alone: signoff/pending still held a row for the stretch
row dynamic_range_120, under which nothing fails.

Since that run the column has changed: the gain stage is drawn and every column bench simulates
its extraction, the amplifier, the bias and V_CM were reworked for noise, the row select is
wider, and the test input divides a 1000 times larger pin current on the kit's pad cell. The table
below is therefore the state of 17be20a, not of the current design. A whole CI run on the current
design has not been completed: the one started on commit 26a97e2 had not finished its slope and
knee runs at ss_cold and ss_hot after 25 minutes (notes/015-ci-slow-at-ss-with-extracted-core.md).
Figures of single runs of the current design are in doc/design_review.rst (rows L1 to L9, T1 to
T3), each with its command and corner.

| row | bench.figure | limit | tt | ss_cold | ss_hot | ff_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| log_slope | slope.slope_mv_dec | >= 90 and <= 210 mV/dec | 158.2 | 142.1 | 182.9 | 185.5 | schematic | met |
| knee_shift | knee.knee_ratio | >= 1.5 x | 4.022 | 2.191 | 5.02 | 9.964 | schematic | met |
| dynamic_range | model.dr_db | >= 110 dB |  |  |  |  | not built | open |
| chain_noise | noise.vn_out_uv | <= 400 uV | 466.5 | 445.9 | 500.7 | 496.9 | schematic | open |
| settling | settle.t_settle_ns | <= 300 ns | 113 | 126 | 145.3 | 101.4 | schematic | met |
| testmode_slope | testmode.slope_err_pct | <= 10 % | 0.018 | 0.017 | 0.051 | 1.462 | schematic | met |
| supply_current | supply.i_col_ua | <= 700 uA | 534.6 |  |  |  | schematic | met |
| dynamic_range_120 | model.dr_db | >= 120 dB |  |  |  |  | not built | stretch, not built |
| log_fpn | fpn.vout_log_mv | <= 8 mV | 3.813 (sigma, 20 samples) |  |  |  | schematic | stretch, met |
| function_typical | column_typ.min_decade_step_mv | >= 50 mV | 153.5 |  |  |  | schematic | met |
| function | column.min_decade_step_mv | >= 50 mV | 154.9 | 132.8 | 180.3 | 182.4 | schematic | met |
| stability | loop.pm_deg | >= 60 deg | 73.64 | 79.05 | 80.27 | 64.13 | schematic | met |
| startup | startup.t_ready_us | <= 20 us | 8.04 | 9.69 | 9.47 | 8 | schematic | met |
| model_agreement | model.slope_err_pct | <= 5 % |  |  |  |  | not built | open |
| logic_bench | seq_tb.failures | <= 0  |  |  |  |  | not built | open |
| logic_reset | seq_reset.unknown_outputs | <= 0  |  |  |  |  | not built | open |
| flow_routed | seq_flow.route_violations | <= 0  |  |  |  |  | not built | open |
| flow_setup_slack | seq_flow.setup_slack_ns | >= 0 ns |  |  |  |  | not built | open |
| flow_hold_slack | seq_flow.hold_slack_ns | >= 0 ns |  |  |  |  | not built | open |
| testin_stability | loop_aux.testin_pm_deg | >= 60 deg | 74.8 | 72.63 | 74.84 | 77.82 | schematic | met |
| testin_pin_settling | loop_aux.tau_pin_ms | <= 0.3 ms | 0.1685 | 0.1467 | 0.1931 | 0.1918 | schematic | met |
| vcm_buffer_peaking | loop_aux.vcm_peaking_db | <= 1 dB | 0 | 0 | 0 | 0 | schematic | met |
| testmode_linear | testmode.linear_gain_err_pct | >= -10 and <= 10 % | 0.87 | 1.01 | -4.16 | -4.3 | schematic | met |
| testmode_window | testmode.window_margin_mv | >= 0 mV | 2.4 | 165.5 | 3.8 | -210 | schematic | open |

![Output against photocurrent at tt](doc/column_typical.png)

The plot is the record of `make typical` (runs/typical/20261223-0443.md): schematic, tt, 27 C,
1 ms, gain 1. The dotted lines are the dark outputs.

## Ports

| port | level | function |
|---|---|---|
| PH | | photodiode node of the read pixel (the photodiode is a bench model) |
| VOUT | 0.3 V to VDD - 0.4 V | output to the ADC, 2 pF sampling load |
| ITEST | 20 nA to 20 uA | tester pin on the kit's analog pad cell, held near 0.8 V in test mode and divided by 1000 onto the test line |
| IBIAS | 10 uA | bias current input |
| VRST, VLOG | 2.8 V; 2.4 to 3.0 V | reset level and log reference from the bench |
| RST_PX, RS, TEST, SHS, SHR, XS, AZ, XFER, G0 to G3, WIN | 1.2 V | switch controls from the sequencer, shifted to 3.3 V inside |
| VDD, VDD_D, VSS | 3.3 V, 1.2 V, 0 V | supplies |

The sequencer (rtl/amilog_seq.sv) takes CLK, RST_N, START, TEST_EN, REGION, TINT[3:0],
GAIN[1:0] and OSEL, and drives the switch controls, GSEL[3:0], DEC[1:0] and DONE. Its frame
table is at the top of the file. A test runs as one START per region: REGION 0 gives two linear
frames (20 pA, then 200 pA, 16 TINT cycles each after a 1024 TINT-cycle hold in reset with TEST
on), REGION 1 the four log decades (20 nA down to 20 pA). The tester sets V_LOG, GAIN, OSEL and
TINT before each START and follows DEC while TEST is high.

## Setting up and running

Two commands do all the set-up on a fresh machine of this kind (ngspice with d_cosim, Icarus
Verilog, the IHP kit under PDK_ROOT and `signoff` on the PATH; Python packages come from
requirements.txt):

| command | what it does |
|---|---|
| `make typical` | the whole column with its sequencer at tt, 27 C, V_LOG 2.4, 2.7 and 3.0 V, 1 ms, dark to 1 uA; writes a record in runs/typical/ and doc/column_typical.png |
| `make test` | draws the core, runs pytest on the measurements, then `signoff run` whole on each configuration in signoff/ (amilog.toml, core.toml) |

`make testmode GAIN=4` runs the tester sequence alone at tt. `make sizing` writes the gm/ID
tables to build/sizing/. `make core` draws the gain stage, signs it off and runs the column's
settling on its extraction. `make corners` and `make mismatch` run the typical run over corners
(runs/crossings/crossings.toml adds the crossings of the ranges) or over mismatch samples
(runs/mismatch/mismatch.toml) and write a record in runs/ and a PNG in doc/. `make crossings`
runs each block's shortest bench at the crossing corners. CI (.ci/run) installs what is missing, calls `make test`, prints
signoff/pending and its own wall time.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine. Only its last line
SIGNOFF PASS is signed off. While rows stand open on signoff/pending the run ends with SIGNOFF
OPEN, and that list is the project's record of what is not yet met or not yet built.

The figures of the table come from the schematic. In the current design the gain stage is
drawn (layout/core.py, `make core`), checked by `signoff run signoff/core.toml` (DRC, LVS, its
extraction and the row core_settling on the gain stage alone), and every column bench simulates
its extraction while the other blocks stay schematics. A figure of the model will say so when the
model exists.

## How the benches run

- Long benches (slope, knee, fpn, supply) drive the switches from held sources that follow the
  sequencer's frame table (benches/include/controls.inc), at a 1 MHz clock with 2 ns edges.
- The sequenced benches (column, column_typ, testmode) run the RTL through d_cosim in two passes
  (benches/cosim.py). Pass 1 co-simulates the sequencer with its stdcell drivers, the route and
  the level shifters as load. Pass 2 replays the drivers' waveforms into the column. The logic
  has no analog input, so nothing is lost, and a coupled run stalled at switching edges
  (notes/004-cosim-coupled-stall.md).
- The long benches run through benches/cosim.py as command benches. A run that stops with
  "timestep too small" is run again with a relative tolerance of 8e-5, then 1.25e-4, and every
  attempt keeps its deck and log (notes/011-retry-of-stalled-runs.md).
- Noise is an estimate from .noise in each phase plus the kT/C of each sampling, because the
  circuit is clocked.

## CI time

One whole CI run of 17be20a on 8 cores took 2148 s. Since then fpn runs two frames a sample,
knee and column_typ run one process for each V_LOG side by side, and the linear test hold is a
quarter as long, but the first CI run with the extracted core did not finish in 25 minutes (see
above). Seconds per bench are the sum of its runs' wall
times, which overlap because signoff runs them side by side; a sequenced bench counts both of
its passes.

| bench | corners | seconds (sum of runs) | longest run |
|---|---|---|---|
| column | ff_hot, ss_cold, ss_hot, tt (4 runs) | 1582 | 658 |
| column_typ | tt (1 run) | 1162 | 1162 |
| fpn | tt (20 runs) | 1556 | 121 |
| knee | ff_hot, ss_cold, ss_hot, tt (4 runs) | 2966 | 1405 |
| loop | ff_hot, ss_cold, ss_hot, tt (4 runs) | 52 | 16 |
| loop_aux | ff_hot, ss_cold, ss_hot, tt (4 runs) | 426 | 127 |
| noise | ff_hot, ss_cold, ss_hot, tt (4 runs) | 79 | 21 |
| settle | ff_hot, ss_cold, ss_hot, tt (4 runs) | 168 | 46 |
| slope | ff_hot, ss_cold, ss_hot, tt (4 runs) | 734 | 416 |
| startup | ff_hot, ss_cold, ss_hot, tt (4 runs) | 871 | 283 |
| supply | tt (1 run) | 51 | 51 |
| testmode | ff_hot, ss_cold, ss_hot, tt (4 runs) | 3416 | 1055 |

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits with the reason for each size |
| benches/ | ngspice decks and their post scripts, shared includes in benches/include/ |
| rtl/ | the sequencer and its co-simulation wrapper |
| sizing/ | gm/ID tables made with ngspice |
| measure/ | raw reader, slope, knee, settling, SNR crossing, frame sampling |
| tests/ | pytest on waveforms the project writes (tests/cases/) |
| signoff/ | amilog.toml, the locked limits, pending |
| notes/ | one note per design failure met |
| doc/ | design review, plots |
| runs/ | recorded make runs |
