# 111 Chain noise bands that do not converge

What failed: judged on the power per decade, two of the noise bench's three phases had not
converged at 10 GHz, where the band used to end. The density check (38 dB below its peak) had
passed them. At tt, weighted as in the bench, on the earlier core layout:

| phase | 1e8 to 1e9 Hz | 1e9 to 1e10 Hz | 1e10 to 1e11 Hz | 1e11 to 1e12 Hz |
|---|---|---|---|---|
| sample, at C_S's pins | 34.6 uV | 19.3 uV | 14.5 uV | 40.2 uV |
| sample, on C_S's plate node | 34.6 uV | 19.3 uV | 11.4 uV | |
| auto-zero, from voltages | 52.6 uV | 32.5 uV | 36.3 uV | 42.4 uV |
| transfer | 135.7 uV | 21.0 uV | 10.0 uV | 8.5 uV |

Cause:
- Sample phase. The bench read the voltage across C_S at its pins. The kit's cap_cmim has a 55 mOhm
  series resistor, whose noise appears whole at the pins once the capacitor is a short, and that
  reading grows tenfold a decade up to 1 THz. It is not charge on C_S.
- Auto-zero phase. The bench estimated the charge on the island that AZ isolates from voltages: the
  C_F units at their pins, and the rest of X as one capacitance to ground (measured at 100 MHz) at
  X's pin. Above 10 GHz those pins carry the noise of the series resistances inside the island's
  own devices (gate resistance and induced gate noise of the input pair's fingers, the junction
  resistances of the switches and dummies on X, the C_F units' plate resistors), each read through
  a capacitive divider with its corner in the THz. No charge is kept behind a series resistance, so
  the estimate counted noise that the island never holds.

Fix:
- The bench runs each phase to 100 GHz and ends its band at the first decade that carries less
  than 1% of the power up to it and less than half of the decade before. Every decade computed above
  it must stay below 1% as well. A phase that does not get there fails the bench.
- The sample phase is read on the capacitor's own plate node (xcs.1), behind the series resistor.
  It converges in the decade to 100 GHz (0.40% at tt).
- The transfer phase needed no change. It converges in the decade to 10 GHz (0.86% at tt).
- While AZ is closed, the island's net charge changes only through the auto-zero switch, so the
  auto-zero term is now that current integrated. XMAZ's output side is a port of the gain stage of
  its own (AZO, drawn with its own track and a pin beside VOUT's trunk), and spice/column.spice ties
  it to VOUT through a 0 V source (VAZO). In the noise bench a noiseless current-controlled source
  of gain 1/C_F drives that current into 1 F, and the phase's output is the voltage on it. The
  bench's transfer operating-point conductance now ends on AZO, so the probe carries its current
  too.

The probe counts every source as far as it drives current through XMAZ, which includes the group
switches in series with C_F (28.9 uV of the 74.7 uV at tt for XMX3N alone, XMAZ itself 52.9 uV).
It also counts a current that is not the island's, into the few fF on XMAZ's output side and the
AZO wire (2.5 fF of extracted wiring to nets other than VOUT, 0.48 fF of it to X). It leaves out the conducting
paths that are off while AZ is closed: the cds transfer switches, the groups' hold switches and
the reverse-biased junctions on X. What of their noise reaches the probe is 0.23 uV (transfer
switches) and 0.07 uV (hold switches) at tt, so what the probe misses of them is of that order.
The 1e12 Ohm shunts that the bench puts on every node have no generator in .noise.

Below 1 GHz the probe and the old voltage reading agree within 2 uV a decade, which is where the
voltage reading was sound. Above, the probe's power falls six- to eightfold a decade.

## Runs

`signoff sim signoff/amilog.toml noise --corner tt` (and `ff_hot`, `ss_cold`, `ss_hot`), schematic
with the extracted gain stage, estimates from .noise. The auto-zero term per decade, weighted as in
the bench:

| corner | 1e6 to 1e7 Hz | 1e7 to 1e8 Hz | 1e8 to 1e9 Hz | 1e9 to 1e10 Hz | 1e10 to 1e11 Hz | 1e11 to 1e12 Hz |
|---|---|---|---|---|---|---|
| tt, voltages (main before the probe) | 18.1 uV | 47.8 uV | 49.0 uV | 22.4 uV | 25.9 uV | |
| tt, probe | 18.9 uV | 48.4 uV | 49.4 uV | 18.0 uV | 6.5 uV (0.75%) | 2.6 uV (0.13%) |
| ff_hot, probe | 20.4 uV | 53.7 uV | 57.6 uV | 21.8 uV | 7.8 uV (0.85%) | 3.2 uV (0.14%) |
| ss_cold, probe | 18.9 uV | 45.6 uV | 41.4 uV | 14.7 uV | 5.2 uV (0.62%) | |
| ss_hot, probe | 23.7 uV | 52.9 uV | 41.4 uV | 14.8 uV | 5.2 uV (0.50%) | |

The share in parentheses is of the power up to that decade. The voltage reading was taken again on
the current core layout, so its row differs from the first table. The last column comes from a copy
of the tt and ff_hot decks with the auto-zero analysis run to 1 THz, outside CI.

Every phase converges at every corner, the sample and auto-zero phases in the decade to 100 GHz and
the transfer in the decade to 10 GHz:

| corner | sample | auto-zero | transfer | ADC load | vn_out_uv | run time |
|---|---|---|---|---|---|---|
| tt | 111.1 uV | 74.7 uV | 215.6 uV | 45.5 uV | 257.9 uV | 34 to 52 s |
| ff_hot | 123.4 uV | 85.1 uV | 231.3 uV | 48.7 uV | 279.9 uV | 33 s |
| ss_cold | 102.1 uV | 66.7 uV | 203.6 uV | 43.4 uV | 241.3 uV | 36 s |
| ss_hot | 114.5 uV | 73.6 uV | 225.0 uV | 48.7 uV | 267.5 uV | 38 s |

At tt the sample and transfer terms are within 0.1 uV of main before the probe (111.1 and 215.7 uV).
The deck no longer measures X's capacitance, and its run time is that of main within the spread of
the shared machine.
