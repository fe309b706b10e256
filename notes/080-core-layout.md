# 080 Drawn gain stage

The gain stage (spice/gainstage.spice with spice/ota.spice inside) is drawn by layout/core.py with gdstk. Every transistor and capacitor is a kit PCell (sg13_hv_nmos, sg13_hv_pmos and cap_cmim from the IHP KLayout library, made one at a time by the kit's KLayout python). The script draws its own gate straps, source and drain bars, taps, wells and wires, and writes build/core/gainstage.gds. `make core` draws it, renders doc/core_layout.png, runs `signoff run signoff/core.toml` and the column's settle bench at tt on the extraction.

## Floorplan

From the bottom up:
- two rows of amplifier capacitors (the 1 pF bias filters, then the class-AB filters and the two 0.85 pF Miller capacitors)
- three nmos rows (bias and sinks, cascodes and class-AB control, then the output nmos with the nmos switches)
- four pmos rows (bias and tail, top mirror and cascodes with the class-AB control, the input pair in its own n-well tied to the tail, then the output pmos with the pmos switches)
- the C_F array of 7 x 5 units (cap_cmim, 7.45 x 7.45 um)

Each row has a channel of Metal2 tracks above it, one a net. Sources, drains and gates rise to their track on Metal3 or Metal1. Nets used in more than one row meet on Metal3 trunks at the left edge. The tracks and trunks of the summing-node side (X, the C_F top plates) are kept apart from those of the output side (VOUT, the bottom plates), because every coupling between the two adds to C_F (note 082).

Matching:
- The input pair XM1 and XM2 is drawn as four pieces each (40/0.4 um, 4 fingers), interdigitated as ABBA ABBA, so that both halves share one centroid.
- The sinks XM3 and XM4, the cascodes XM5 and XM6, XM7 and XM8, and XM9 and XM10 are placed side by side, each pair in one row with equal orientation.
- The twelve C_F units sit in a 3 x 5 core inside a ring of dummies. Every group has its centroid at the centre of the core (group 1 at the centre, group 0 at three points whose offsets sum to zero, groups 2 and 3 in point-symmetric pairs). The three remaining places of the core are dummies. Every dummy has both plates on VSS.
- The charge dummy XMAZD lies beside the auto-zero switch XMAZ, and XMXFN and XMXFP beside the switches on X.

## Figures

| figure | value | run | source |
|---|---|---|---|
| area | 163.1 x 224.3 um (36579 um2) | `signoff run signoff/core.toml` | layout |
| DRC | no violation | same run | layout |
| LVS | 85 devices and 18 ports match | same run | layout |
| core_settle.t_settle_ns | 145.9 (tt), 158.7 (ss_cold), 185.0 (ss_hot), 137.4 (ff_hot) ns, limit 300 ns | same run | extracted |
| settle.t_settle_ns | 137.7 ns (138.6 ns on the schematic) | `signoff sim signoff/amilog.toml settle --corner tt` | extracted core, rest schematic |
| settle.step_v | 1.475 V (1.503 V on the schematic) | same run | extracted core |
| slope.slope_mv_dec | 154.95 mV/dec (158.2 on the schematic) | `signoff sim signoff/amilog.toml slope --corner tt` | extracted core, rest schematic |

Run times at tt on this machine: settle 60 s on the extracted core against 41 s on the schematic, slope 125 s against 90 s.

All were run on 2026-12-23 with the amplifier sizes of 4f533e1.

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
| XRZPN, XRZNN | 3/0.45, 1 | 3/0.45, 1 | 3, 1 |
| XRZPP, XRZNP | 6/0.4, 1 | 6/0.4, 1 | 6, 1 |
| XMAZ | 2/0.45, 1 | 2/0.45, 1 | 2, 1 |
| XMAZD | 1/0.45, 1 | 1/0.45, 1 | 1, 1 |
| XMXFN, XMXFP | 8/0.45, 2 | 8/0.45, 2 | 8, 2 |
| XMXkN, XMHTk, XMHBk (k = 0 to 3) | 1/0.45, 1 | 1/0.45, 1 | 1, 1 |
| XMXkP | 1/0.4, 1 | 1/0.4, 1 | 1, 1 |
| XMOkN | 2/0.45, 1 | 2/0.45, 1 | 2, 1 |
| XMOkP | 4/0.4, 1 | 4/0.4, 1 | 4, 1 |
| XCBN, XCBP, XCBS, XCBI, XCBB, XCQN, XCQP | 25.8 x 25.8 | 25.8 x 25.8 | 25.8 x 25.8 |
| XCMP, XCMN | 23.8 x 23.8 | 23.8 x 23.8 | 23.8 x 23.8 |
| C_F units (12) | 7.45 x 7.45 | 7.45 x 7.45, 3 + 1 + 2 + 6 per group | 7.45 x 7.45 |

The array also holds 23 dummy units, which LVS drops as shorted devices.

## Planted fault

tests/faults/core_unit_group.patch wires the unit at the left end of the middle row of the array map to group 3 instead of group 0. `signoff run signoff/core.toml --only faults` showed it caught by LVS (group 0 with 111 um2 of MIM against 167 um2 in the schematic, group 3 with 389 against 333 um2).
