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
| ITEST | in | 3.3 V analog | tester pin on the kit's analog pad cell, 20 nA to 20 uA sunk by the tester in test mode |
| IBIAS | in | 3.3 V analog | bias current, 10 uA into the pin |
| VRST | in | 3.3 V analog | reset level |
| VLOG | in | 3.3 V analog | log reference of the pixel loads |
| RST_PX, RS, TEST | in | 1.2 V logic | pixel reset, row select and test switch |
| SHS, SHR, XS | in | 1.2 V logic | signal sample, reset sample and bottom-plate switches of C_S and C_R |
| AZ, XFER | in | 1.2 V logic | auto-zero and charge transfer of the gain stage |
| G0 to G3 | in | 1.2 V logic | feedback unit groups of 3, 1, 2 and 6 units (GSEL[0] to GSEL[3]) |
| WIN | in | 1.2 V logic | window mode of the sampling levels |
| VDD | supply | 3.3 V | analog supply |
| VDD_D | supply | 1.2 V | logic supply of the level shifters' inputs |
| VSS | supply | 0 V | ground |

The sequencer (rtl/amilog_seq.sv) drives the logic inputs above from these pins.

| pin | direction | domain | function |
|---|---|---|---|
| CLK | in | 1.2 V logic | frame clock |
| RST_N | in | 1.2 V logic | asynchronous reset, low active |
| START | in | 1.2 V logic | starts a frame, or a test sequence, from idle |
| TEST_EN | in | 1.2 V logic | test sequence in place of a normal frame |
| REGION | in | 1.2 V logic | test region, 0 for two linear frames, 1 for four log decades |
| TINT[3:0] | in | 1.2 V logic | integration in units of 1024 cycles (16 cycles in a linear test frame), 0 read as 1 |
| GAIN[1:0] | in | 1.2 V logic | gain minus 1 |
| OSEL | in | 1.2 V logic | window mode, registered as WIN at START |
| RST_PX, RS, TEST, SHS, SHR, XS, AZ, XFER | out | 1.2 V logic | switch controls of the column |
| GSEL[3:0] | out | 1.2 V logic | feedback groups G0 to G3 |
| WIN | out | 1.2 V logic | window mode |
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

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and
ff_hot (3.6 V, 70 C), with passives following the process. The benches model the photodiode
as 10 fF with a dark current of 1 fA at 27 C that doubles every 8 C.

## Figures

Every figure is taken after CDS, with no trim. "schematic, gainstage extracted" means that the
gain stage is its extraction from layout/core.py and every other block is a schematic with
estimated wire loads. The chain noise is an estimate from .noise of each phase plus the kT/C of
each sampling, because the circuit is clocked and ngspice has no periodic noise analysis.

<!-- datasheet table: begin -->
The table is written here by `make datasheet` from the last sign-off run.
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
C_S, the charge left on X over C_F when the auto-zero opens, and the transfer at VOUT. The
densities come from .noise at the operating point of each phase, so they are an estimate for a
clocked circuit. The noise bench weights the two samples as a double sample, counts the transfer
in full because the auto-zero stores no amplifier offset, and adds the kT/C of the ADC load. In
`signoff sim signoff/amilog.toml settle noise --corner tt` (schematic, gainstage extracted) the
terms were 110.9 uV (sample), 81.3 uV (auto-zero), 220.2 uV (transfer) and 45.5 uV (load),
263.6 uV rms in all, an estimate from .noise.

![Layout of the gain stage core](core_layout.png)

The drawn gain stage (amplifier with an interdigitated input pair, C_F units in common centroid
with dummies, and their switches), 162.1 by 221.5 um, from `make core`. In the CI run of commit
b4b572c, `signoff run signoff/core.toml` ended SIGNOFF PASS (DRC, LVS, extraction and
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
so the four log decades fit the output range at gain 4 with no setting per corner.

## Production test sequence

The tester sets V_LOG, GAIN, OSEL and TINT before each START, holds TEST_EN high and reads VOUT
at DONE. At 1 MHz the two regions take about 14.5 ms.

| step | settings | frames | reading |
|---|---|---|---|
| linear region | REGION 0, V_LOG 2.4 V, OSEL 0, TINT 1, GAIN 3 (gain 4) | 20 pA then 200 pA, 1061 cycles each: 1024 cycles in reset with TEST on, then 16 cycles of integration | output step between the two frames |
| log region | REGION 1, V_LOG 3.0 V, OSEL 1, TINT 3, GAIN 3 (gain 4) | 20 nA, 2 nA, 200 pA, 20 pA, 3097 cycles each | log slope over the four decades |

The testmode bench runs this sequence with the tester on the kit's pad cell and compares it with
photodiode frames of the same currents. The rows testmode_slope, testmode_linear and
testmode_window hold the comparison and the window margin.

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
- runs/attempts/testmode_window.md: the two attempts at the test window's margin at ss_hot.

## Known limits and open items

- Only the gain stage is drawn. Every other block is a schematic with estimated wire loads.
- Noise figures are estimates from .noise, because ngspice has no periodic noise analysis.
- No column bench runs the sequencer at 10 MHz. At that clock the sequencer's timing is covered
  by its flow (seq_flow) and the gain stage's settling by the settle bench.
- The auto-zero stores no amplifier offset, so the column has an output offset that grows with
  the gain (see the gain settings). No trim is applied.
- In the CI run of commit b4b572c (`signoff run signoff/amilog.toml`, schematic with the gain
  stage extracted) the test window's margin at ss_hot was 43.3 mV, and no mismatch run of the
  test mode exists.
- The test input's phase margin at a 20 uA pin current is read from the pin impedance, not from
  the loop gain, so that figure is not a loop margin.
- The model's load law is fitted with one slope factor, so its log slope differs from the
  transistor column's by 1.4 to 2.5% (row model_agreement), and its dark level at 10 ms by up to
  8.7 mV at ss_hot (model bench, dark_err_mv).
- The model scales the gain error and offset of gain 1 to the other gains, which the gain bench
  shows to within 0.2% and 3 mV at tt.
