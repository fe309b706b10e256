# 111 Chain noise bands that do not converge

What failed: judged on the power per decade, two of the noise bench's three phases had not
converged at 10 GHz, where the band used to end. The density check (38 dB below its peak) had
passed them. At tt, weighted as in the bench:

| phase | 1e8 to 1e9 Hz | 1e9 to 1e10 Hz | 1e10 to 1e11 Hz | 1e11 to 1e12 Hz |
|---|---|---|---|---|
| sample, at C_S's pins | 34.6 uV | 19.3 uV | 14.5 uV | 40.2 uV |
| sample, on C_S's plate node | 34.6 uV | 19.3 uV | 11.4 uV | |
| auto-zero | 52.6 uV | 32.5 uV | 36.3 uV | 42.4 uV |
| transfer | 135.7 uV | 21.0 uV | 10.0 uV | 8.5 uV |

Cause:
- Sample phase. The bench read the voltage across C_S at its pins. The kit's cap_cmim has a 55 mOhm
  series resistor, whose noise appears whole at the pins once the capacitor is a short, and that
  reading grows tenfold a decade up to 1 THz. It is not charge on C_S.
- Auto-zero phase. Above 10 GHz the density is set by the gate resistance, induced gate noise and
  junction resistances of the devices on X (the input pair's fingers, the auto-zero switch and the
  transfer dummies) and by the C_F units' series resistors. Each is read through a capacitive divider
  onto X, with its own corner in the THz. Most of these sources only move charge within the island
  that AZ isolates, but the bench's charge estimate (C_F units from their pins, the rest of X as one
  capacitance to ground at X's pin) counts them as charge.

Fix:
- The bench now runs each phase to 100 GHz and ends its band at the first decade that carries less
  than 1% of the power up to it and less than half of the decade before. Every decade computed above
  it must stay below 1% as well. A phase that does not get there fails the bench.
- The sample phase is read on the capacitor's own plate node (xcs.1), behind the series resistor.
  It converges at the decade from 10 to 100 GHz (0.40%).
- The transfer phase converges at the decade from 1 to 10 GHz (0.90%).
- Open: the auto-zero phase does not converge by 100 GHz, so chain_noise gives no figure. While AZ
  is closed, the island's net charge changes only by the current through the auto-zero switch, so
  the exact estimate is that current integrated (a noiseless current-controlled source into an
  ideal capacitor). It needs a 0 V probe in series with XMAZ, which sits inside the gain stage:
  the switch's output side on its own pin, as VDDA was given to the amplifier.

Runs: `signoff sim signoff/amilog.toml noise --corner tt` and `--corner ff_hot`, schematic with the
extracted gain stage, estimates from .noise. Over the whole band to 100 GHz the terms are, at tt,
111.1 uV (sample), 90.2 uV (auto-zero), 220.8 uV (transfer) and 45.5 uV (ADC load), 267.0 uV in
all, and at ff_hot 123.4, 104.9, 236.1 and 48.7 uV, 290.4 uV in all. The auto-zero's decade from
10 to 100 GHz carries 36.3 uV at tt and 43.7 uV at ff_hot.
