# 080 Drawn gain stage

The gain stage (spice/gainstage.spice with spice/ota.spice inside) is drawn by layout/core.py with gdstk. Every transistor and capacitor is a kit PCell (sg13_hv_nmos, sg13_hv_pmos and cap_cmim from the IHP KLayout library, made one at a time by the kit's KLayout python). The script draws its own gate straps, source and drain bars, taps, rails, wells, wires and nofill shapes, and writes build/core/gainstage.gds. It then writes build/core/gainstage_extracted.spice, Magic's netlist of that GDS with the pair's n-well capacitance added, which signoff/core.toml and the gainstage cell of signoff/amilog.toml simulate as the extracted core. `make core` draws the core, renders doc/core_layout.png, runs `signoff run signoff/core.toml` and the column's settle bench at tt.

## Floorplan

From the bottom up:
- two rows of amplifier capacitors (the five 1 pF bias filters, then the class-AB filters and the two 1.13 pF Miller capacitors)
- two nmos rows (bias and sinks, then cascodes and class-AB control)
- two pmos rows (bias and tail, then top mirror and cascodes with the class-AB control)
- the input pair in two rows in its own n-well, which is tied to the tail
- the nmos switches with the output nmos XMNO at the right end
- the pmos switches with the output pmos XMPO at the right end
- the C_F array of 7 x 5 units (cap_cmim, 7.45 x 7.45 um)
- the VSS and VDD straps along the right edge

Every row has a channel of Metal2 tracks above it. The order of the tracks is written out in the script for each channel (ROWS, CAP_TRACKS, ARRAY_TRACKS), and sources, drains and gates rise to their track on Metal3 or Metal1. Nets used in more than one channel meet on Metal3 trunks at the left edge, in the order of TRUNKS. The tracks and trunks of the summing-node side (X, the C_F top plates) are kept apart from those of the output side (VOUT, the bottom plates), because every coupling between the two adds to C_F (note 082). The script stops if a channel's list and its terminals disagree, or if a net runs in two channels without a trunk.

## Supplies

Every device row sits on a rail 2.5 um high, drawn on Metal1, Metal2 and Metal3 over the row's tap strip and joined by via arrays. Sources on the row's rail drop straight onto it on Metal2. The VDD and VSS rails run on to two straps at the right edge, each 4 um of Metal3 and Metal4 joined by a Via3 array, with VSS inside. A VDD rail leaves Metal3 before it crosses the VSS strap and meets its own strap through a Via2 array. The supply tracks of the capacitor rows and the array are 0.6 um of Metal2 with a Via2 array under their strap. The VDD and VSS pins are labels on the straps at the height of the XMPO row. Via arrays are on a 0.48 um pitch, as arrays of more than three rows and columns must be (note 083).

The sizes follow the kit's current ratings (SG13G2 process specification, section 2.15, 11 years at 105 C): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 above 0.3 um, and 0.4 mA for each Via1 to Via4 cut. The core draws 0.37 mA from VDD at tt in auto-zero (core_settle's operating point), and each output device carries about 125 uA quiescent.

| path | current | drawn | rating |
|---|---|---|---|
| strap, Metal3 and Metal4 | 0.37 mA (whole core) | 4 um each | 8 mA each |
| row rail, Metal1 to Metal3 | at most 0.37 mA | 2.5 um each | 2.5 mA on Metal1, 5 mA on each other |
| rail to strap, Via2 array | at most 0.37 mA | at least 40 cuts | 16 mA |
| XMPO sources, Via1 | 125 uA | 52 cuts | 21 mA |
| XMNO sources, Via1 | 125 uA | 13 cuts | 5.2 mA |

The output current itself leaves on VOUT, a signal wire, and passes a single Via2 cut where each output device's riser meets the VOUT track (125 uA quiescent against 0.4 mA).

The drop was measured once on an RC extraction at tt: a copy of signoff/core.toml with `parasitics = "rc"` and a copy of benches/core_settle.sp that saves the source nodes of XMPO and XMNO (13 each) and measures each against its pin, both in auto-zero (1990 ns) and over the whole run, including the transfer step (`signoff sim rc.toml drop --corner tt`). The two copies are not kept in the project, because the deck names nodes of one extraction, which change with every layout. The same deck on the previous layout gave the 22 mV and 18 mV of the design review (Review of the first release, item N5).

| supply | auto-zero | worst over the run | previous layout, auto-zero | previous layout, worst |
|---|---|---|---|---|
| VDD low at XMPO | 0.58 mV | 0.59 mV | 21.8 mV | 36.7 mV |
| VSS high at XMNO | 0.85 mV | 1.16 mV | 18.2 mV | 20.4 mV |

## Matching

- The input pair XM1 and XM2 is drawn as four pieces each (40/0.4 um, 4 fingers) in two rows, ABBA over BAAB, so that both devices share one centroid in x and in y. Each row has a dummy finger (XMPD, 10/0.4 um) at both ends, with gate, source, drain and body on the tail, so the end pieces see the same neighbours as the inner ones. LVS drops the dummies as shorted devices.
- The sinks XM3 and XM4, the cascodes XM5 and XM6, XM7 and XM8, and XM9 and XM10 are placed side by side, each pair in one row with equal orientation.
- The twelve C_F units sit in a 3 x 5 core inside a ring of dummies. Every group has its centroid at the centre of the core (group 1 at the centre, group 0 at three points whose offsets sum to zero, groups 2 and 3 in point-symmetric pairs). The three remaining places of the core are dummies. Every dummy has both plates on VSS.
- The charge dummy XMAZD lies beside the auto-zero switch XMAZ, and XMXFN and XMXFP beside the switches on X.

Before it draws anything, layout/core.py checks the array map. Each group must have as many units as the schematic (3, 1, 2 and 6 for groups 0 to 3), and its centroid must lie exactly at the centre of the array. Otherwise the build stops with the group and its offset. DRC and LVS cannot see a swapped pair of units, because the units are equal.

## Nofill

The kit's fill generators stay out of nofill shapes (datatype 23 on each fill layer). Nofill is drawn over the C_F array with its ring and its tracks, over each Miller capacitor with 1 um of margin, and over the pair's n-well with 1 um of margin. It covers Metal1 to Metal5, TopMetal1 and TopMetal2 whole. On Activ and GatPoly it leaves out the drawn Activ and GatPoly, because Magic reads those nofill layers as obstructions and cut the pair apart (note 085).

## Well capacitance

Magic's IHP extraction has no n-well capacitance. The script therefore adds the pair's n-well to the substrate as one capacitor from the tail to VSS in build/core/gainstage_extracted.spice. The value comes from the drawn well (771 um2 and 112 um of edge) and the area, edge and corner terms of the kit's n-well to substrate diode (ddnwpsub in diodes.lib), graded to the tail's 1.45 V in auto-zero at tt. This gives 69.6 fF. The other n-wells are on VDD, so their capacitance is across the supply and does not matter here.

## Figures

| figure | value | run | source |
|---|---|---|---|
| area | 175.3 x 261.3 um (45813 um2) | `signoff run signoff/core.toml` | layout |
| DRC | no violation | same run | layout |
| LVS | 81 devices and 19 ports match | same run | layout |
| wiring | 1206 fF, with the 69.6 fF of the well | same run | extracted |
| core_settle.t_settle_ns | 187.0 (tt), 202.1 (ss_cold), 233.8 (ss_hot), 177.8 (ff_hot) ns, limit 300 ns | same run | extracted |
| settle.t_settle_ns | 181.6 ns (180.21 ns on the previous layout, 183.33 ns with `--schematic`) | `signoff sim signoff/amilog.toml settle --corner tt` | extracted core, rest schematic |
| settle.step_v | 1.750 V (1.727 V on the previous layout, 1.761 V with `--schematic`) | same run | extracted core, rest schematic |
| slope.slope_mv_dec | 158.37 mV/dec | `signoff sim signoff/amilog.toml slope --corner tt` | extracted core, rest schematic |

The well capacitance and the new layout move core_settle at tt from 186.3 to 186.9 ns and at ss_hot from 232.7 to 233.6 ns (`signoff sim signoff/core.toml core_settle`, previous layout against this one). Run times at tt on this machine: core_settle 35 to 45 s, settle 84 s, slope 142 s. The whole `signoff run signoff/core.toml` takes about 50 s.

## Drawn sizes

Drawn W is the sum over the extracted fingers of each device, read from build/extracted/gainstage.spice and matched to the schematic by its nets. LVS requires the sizes to agree within 1%.

| device | schematic W/L (um), fingers | drawn | extracted W (um), fingers |
|---|---|---|---|
| XMB0, XMB1, XMB5, XMQP3 | 1.1/1, 1 | 1.1/1, 1 | 1.1, 1 |
| XMB2, XMB8, XMB9, XMQN3 | 3.5/1, 1 | 3.5/1, 1 | 3.5, 1 |
| XMB3 | 2/0.4, 1 | 2/0.4, 1 | 2, 1 |
| XMB4 | 1.5/2, 1 | 1.5/2, 1 | 1.5, 1 |
| XMB6 | 3/0.45, 1 | 3/0.45, 1 | 3, 1 |
| XMB7 | 1.5/5, 1 | 1.5/5, 1 | 1.5, 1 |
| XMBS | 0.7/2, 1 | 0.7/2, 1 | 0.7, 1 |
| XMQP1 | 5/0.4, 1 | 5/0.4, 1 | 5, 1 |
| XMQP2 | 4/0.4, 1 | 4/0.4, 1 | 4, 1 |
| XMQN1 | 1.25/0.45, 1 | 1.25/0.45, 1 | 1.25, 1 |
| XMQN2 | 1/0.45, 1 | 1/0.45, 1 | 1, 1 |
| XMT | 77/1, 22 | 77/1, 22 | 77, 22 |
| XM1, XM2 | 160/0.4, 16 | 4 pieces of 40/0.4, 4 fingers each | 160, 16 |
| XM3, XM4 | 15.4/2, 4 | 15.4/2, 4 | 15.4, 4 |
| XM5, XM6 | 24/0.45, 4 | 24/0.45, 4 | 24, 4 |
| XM7, XM8 | 6/0.5, 2 | 6/0.5, 2 | 6, 2 |
| XM9, XM10 | 28/0.4, 4 | 28/0.4, 4 | 28, 4 |
| XMABP | 16/0.4, 2 | 16/0.4, 2 | 16, 2 |
| XMABN | 4/0.45, 1 | 4/0.45, 1 | 4, 1 |
| XMPO | 96/0.4, 24 | 96/0.4, 24 | 96, 24 |
| XMNO | 24/0.45, 24 | 24/0.45, 24 | 24, 24 |
| XMAZ | 2/0.45, 1 | 2/0.45, 1 | 2, 1 |
| XMAZD | 1/0.45, 1 | 1/0.45, 1 | 1, 1 |
| XMXFN, XMXFP | 8/0.45, 2 | 8/0.45, 2 | 8, 2 |
| XMXkN, XMHTk, XMHBk (k = 0 to 3) | 1/0.45, 1 | 1/0.45, 1 | 1, 1 |
| XMXkP | 1/0.4, 1 | 1/0.4, 1 | 1, 1 |
| XMOkN | 2/0.45, 1 | 2/0.45, 1 | 2, 1 |
| XMOkP | 4/0.4, 1 | 4/0.4, 1 | 4, 1 |
| XCBN, XCBP, XCBS, XCBI, XCBB, XCQN, XCQP | 25.8 x 25.8 | 25.8 x 25.8 | 25.8 x 25.8 |
| XCMP, XCMN | 27.5 x 27.5 | 27.5 x 27.5 | 27.5 x 27.5 |
| C_F units (12) | 7.45 x 7.45 | 7.45 x 7.45, 3 + 1 + 2 + 6 per group | 7.45 x 7.45 |

The array also holds 23 dummy units, and the pair rows four dummy fingers (XMPD, 10/0.4 um), which LVS drops as shorted devices.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| tests/faults/core_unit_group.patch | the unit at the left end of the middle row is wired to group 3 in the drawing loop, with the map left right | LVS: XC0A with 111 um2 of MIM against 167 um2 in the schematic, XC3A with 389 against 333 um2 |
| tests/faults/core_unit_swap.patch | the first two units of the middle row of the map are swapped ("0313D" to "3013D") | the build, as the fault's own test: "C_F group 0 is off centre by +0.33 columns" |

A build that exits with an error is no catch for signoff, so the swap is declared with `command` and `says` rather than with a check that it fails (note 084). Both were caught in `signoff run signoff/core.toml`.
