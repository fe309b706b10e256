import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError, raw  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLE_GAP = 8e-6  # s, between the signal and reset samples at 1 MHz
AUTOZERO_GAP = 5e-6  # s, from AZ opening to the end of the DONE cycle at 1 MHz
GAIN = 1
C_ADC = 2e-12  # F, the ADC's sampling capacitor
# A phase's band ends with the first decade whose power is below DECADE_SHARE of the power up to it
# and less than half the decade before. Every decade that the deck computes above it, to 100 GHz and
# beyond the kit devices' transit frequencies, must stay below the share too, or the phase fails.
DECADE_SHARE = 0.01
DECADE_FALL = 0.5
TABLE_ROWS = 12


def read_plot(name):
    """Noise spectrum plot of one phase, with every generator's density."""
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    try:
        plot = raw.select(raw.read(path, number_repeats=True), "Noise Spectral Density")
    except MeasureError as error:
        sys.exit(f"{name}: {error}")

    frequency = np.real(plot["frequency"])
    density = np.real(plot["onoise_spectrum"])
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        sys.exit(f"{name}: the noise density is negative or not a number somewhere")
    return plot, frequency, density


def band_weight(frequency, gap):
    """Mean of 4 sin^2(pi f gap) over each interval, so the fast ripple of the weight needs no points."""
    phase = 2 * np.pi * gap * frequency
    width = np.diff(phase)
    return 2 - 2 * np.diff(np.sin(phase)) / width


def integrate(frequency, power, weight=None):
    """Power in each interval by the trapezoid rule, times the interval's weight."""
    parts = 0.5 * (power[1:] + power[:-1]) * np.diff(frequency)
    if weight is not None:
        parts = parts * weight
    return np.sum(parts)


def converged_band(name, frequency, density, weight=None):
    """Intervals up to the decade at which the phase's power per decade has fallen."""
    if np.any(np.abs(np.log10(frequency[[0, -1]]) - np.round(np.log10(frequency[[0, -1]]))) > 1e-6):
        sys.exit(f"{name}: the band must start and end on whole decades")
    parts = 0.5 * (density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency)
    if weight is not None:
        parts = parts * weight
    decade = np.floor(np.log10(frequency[:-1]) + 1e-9)
    first, last = int(decade[0]), int(decade[-1])
    powers = np.array([np.sum(parts[decade == index]) for index in range(first, last + 1)])
    shares = powers / np.cumsum(powers)

    falling = [index for index in range(1, len(powers))
               if shares[index] < DECADE_SHARE and powers[index] < DECADE_FALL * powers[index - 1]]
    if falling and np.all(shares[falling[0]:] < DECADE_SHARE):
        index = falling[0]
        print(f"band_{name}_hz = {10.0 ** (first + index + 1):.0e}")
        print(f"decade_share_{name}_pct = {100 * shares[index]:.2f}")
        return decade <= first + index

    table = ", ".join(f"1e{first + index}: {np.sqrt(power) * 1e6:.1f} uV" for index, power in enumerate(powers))
    print(f"{name}: the power per decade does not stay below {100 * DECADE_SHARE:.0f}% of the phase "
          f"by {frequency[-1]:.0e} Hz ({table}); the figures below take the whole band")
    unconverged.append(name)
    return np.ones(len(parts), dtype=bool)


def contributors(label, plot, frequency, weight, total):
    """Each device's share of a phase, the table of the note on chain noise."""
    names = [name for name in plot.names if name.lower().startswith("onoise_")
             and name.lower() != "onoise_spectrum"]
    keys = {name.lower() for name in names}

    # a device's total has its generators beside it as NAME_GENERATOR
    devices = {}
    for name in names:
        key = name.lower()
        parts = key.split("_")
        if any("_".join(parts[:cut]) in keys for cut in range(2, len(parts))):
            continue
        device = re.sub(r"^onoise_(n|r|c)\.", "", key)
        device = re.sub(r"\.(nsg13_hv_[np]mos|r\d*|c\d*)$", "", device)
        power = np.real(plot[name]) ** 2
        devices[device] = devices.get(device, 0.0) + integrate(frequency, power, weight)

    listed = sum(devices.values())
    print(f"{label}: {np.sqrt(total) * 1e6:.1f} uV rms, devices sum to {np.sqrt(listed) * 1e6:.1f} uV")
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    for device, power in ranked[:TABLE_ROWS]:
        print(f"  {device:34s} {np.sqrt(power) * 1e6:7.1f} uV {100 * power / total:6.1f} %")
    rest = sum(power for _, power in ranked[TABLE_ROWS:])
    print(f"  {'others':34s} {np.sqrt(rest) * 1e6:7.1f} uV {100 * rest / total:6.1f} %")


unconverged = []

# SAMPLING
# Both samples see the same follower and sink, so their difference is weighted by the
# double-sampling response, and switch noise sampled twice comes out doubled.
plot, frequency, density = read_plot("noise_sample.raw")
weight = band_weight(frequency, SAMPLE_GAP)
weight = weight * converged_band("sample", frequency, density, weight)
sampled = GAIN ** 2 * integrate(frequency, density ** 2, weight)
contributors("sample", plot, frequency, weight, sampled / GAIN ** 2)

# AUTO-ZERO
# The deck gives the charge through the auto-zero switch over C_F. Below 1/(6 gap) the charge left
# on X is taken again at the transfer, where X sits at the same level, so it is weighted as a double
# sample. Above, the weight is 1 because the transfer phase counts its own part. C_F carries no such
# part, since both plates follow X there.
plot, frequency, density = read_plot("noise_az.raw")
weight = np.minimum(band_weight(frequency, AUTOZERO_GAP), 1.0)
corner = 1 / (6 * AUTOZERO_GAP)
middle = 0.5 * (frequency[1:] + frequency[:-1])
weight[middle > corner] = 1.0
weight = weight * converged_band("az", frequency, density, weight)
autozero = integrate(frequency, density ** 2, weight)
contributors("az", plot, frequency, weight, autozero)

# TRANSFER
# The auto-zero resets C_F but stores no input offset of the amplifier, which reaches the output
# times 1 + (C_S + C_R)/C_F. Its low-frequency noise is therefore counted in full.
plot, frequency, density = read_plot("noise_xfer.raw")
weight = converged_band("xfer", frequency, density).astype(float)
transfer = integrate(frequency, density ** 2, weight)
contributors("xfer", plot, frequency, weight, transfer)

load = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15) / C_ADC

total = sampled + autozero + transfer + load
for name, value in (("sample", sampled), ("az", autozero), ("xfer", transfer), ("load", load)):
    print(f"vn_{name}_uv = {np.sqrt(value) * 1e6:.1f}")
if unconverged:
    sys.exit("the noise of " + ", ".join(unconverged) + " has not converged within the band")
print(f"vn_out_uv = {np.sqrt(total) * 1e6:.1f}")
