import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLE_GAP = 8e-6  # s, between the signal and reset samples at 1 MHz
GAIN = 1
C_ADC = 2e-12  # F, the ADC's sampling capacitor


def spectrum(name):
    plot = raw.read(os.path.join(os.environ["SIGNOFF_DIR"], name))[0]
    frequency = np.real(plot["frequency"])
    density = np.real(plot["onoise_spectrum"])
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        sys.exit(f"{name}: the noise density is negative or not a number somewhere")
    return frequency, density ** 2


def integrate(frequency, power, weight=None):
    if weight is not None:
        power = power * weight
    return np.trapezoid(power, frequency)


# SAMPLING
# both samples see the same follower and sink, so their difference is weighted
# by the double-sampling response; switch noise sampled twice comes out doubled
frequency, power = spectrum("noise_sample.raw")
weight = 4 * np.sin(np.pi * frequency * SAMPLE_GAP) ** 2
sampled = GAIN ** 2 * integrate(frequency, power, weight)

frequency, power = spectrum("noise_az.raw")
autozero = integrate(frequency, power)

frequency, power = spectrum("noise_xfer.raw")
transfer = integrate(frequency, power)

load = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15) / C_ADC

total = sampled + autozero + transfer + load
for name, value in (("sample", sampled), ("az", autozero), ("xfer", transfer), ("load", load)):
    print(f"vn_{name}_uv = {np.sqrt(value) * 1e6:.1f}")
print(f"vn_out_uv = {np.sqrt(total) * 1e6:.1f}")
