AMILOG
======

AMILOG is one readout column of a linear-logarithmic image sensor for endoscopy, on IHP SG13G2
(sg13_hv devices at 3.3 V, sg13g2_stdcell logic at 1.2 V). Sixteen pixels share the column line.
Each pixel integrates linearly until its node reaches a level set by V_LOG, and two stacked PMOS
diode loads compress the rest of the light logarithmically. A CDS sample-and-hold and a
switched-capacitor gain stage (gain 1 to 4) deliver the reset-minus-signal voltage to a 2 pF ADC
sampling load. In test mode a pin-fed current of 20 pA to 20 nA is drawn from the photosensitive
node, so a tester with no light source can check both response regions. The pixel follows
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

RESULTS_TABLE

![Output against photocurrent at tt](doc/column_typical.png)

The plot is the record of `make typical` (runs/typical/20261223-0443.md): schematic, tt, 27 C,
1 ms, gain 1. The dotted lines are the dark outputs.

## Ports

| port | level | function |
|---|---|---|
| PH | | photodiode node of the read pixel (the photodiode is a bench model) |
| VOUT | 0.3 V to VDD - 0.4 V | output to the ADC, 2 pF sampling load |
| ITEST | | tester pin, held near 0.8 V in test mode |
| IBIAS | 10 uA | bias current input |
| VRST, VLOG | 2.8 V; 2.4 to 3.0 V | reset level and log reference from the bench |
| RST_PX, RS, TEST, SHS, SHR, XS, AZ, XFER, G0 to G3, WIN | 1.2 V | switch controls from the sequencer, shifted to 3.3 V inside |
| VDD, VDD_D, VSS | 3.3 V, 1.2 V, 0 V | supplies |

The sequencer (rtl/amilog_seq.sv) takes CLK, RST_N, START, TEST_EN, REGION, TINT[3:0],
GAIN[1:0] and OSEL, and drives the switch controls, GSEL[3:0], DEC[1:0] and DONE. Its frame
table is at the top of the file. A test runs as one START per region: REGION 0 gives two linear
frames (20 pA, then 200 pA, 16 TINT cycles each after a 4096 TINT-cycle hold in reset with TEST
on), REGION 1 the four log decades (20 nA down to 20 pA). The tester sets V_LOG, GAIN, OSEL and
TINT before each START and follows DEC while TEST is high.

## Setting up and running

Two commands do all the set-up on a fresh machine of this kind (ngspice with d_cosim, Icarus
Verilog, the IHP kit under PDK_ROOT and `signoff` on the PATH; Python packages come from
requirements.txt):

| command | what it does |
|---|---|
| `make typical` | the whole column with its sequencer at tt, 27 C, V_LOG 2.4, 2.7 and 3.0 V, 1 ms, dark to 1 uA; writes a record in runs/typical/ and doc/column_typical.png |
| `make test` | pytest on the measurements, then `signoff run signoff/amilog.toml`, whole |

`make testmode GAIN=4` runs the tester sequence alone at tt. `make sizing` writes the gm/ID
tables to build/sizing/. CI (.ci/run) installs what is missing, calls `make test`, prints
signoff/pending and its own wall time.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine. Only its last line
SIGNOFF PASS is signed off. While rows stand open on signoff/pending the run ends with SIGNOFF
OPEN, and that list is the project's record of what is not yet met or not yet built.

Every figure above comes from the schematic (every block as transistors on the kit's models,
estimated wire loads, no layout yet). A figure of the model or of an extracted layout will say
so when those exist.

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

CI_TIMES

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
