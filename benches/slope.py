import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw, slope  # noqa: E402
from measure.frames import frame_outputs  # noqa: E402

CURRENTS = 20e-12 * 10.0 ** np.arange(4)

plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "slope.raw")), "Transient")
outputs = frame_outputs(plot["time"], plot["v(done)"], plot["v(vout)"], 0.6, 5, before=20e-9)
dark, lit = outputs[0], outputs[1:]

print(f"slope_mv_dec = {slope.slope_mv_dec(CURRENTS, lit):.2f}")
for decade, value in enumerate(slope.local_slopes(CURRENTS, lit), start=1):
    print(f"slope_decade{decade}_mv_dec = {value:.2f}")
print(f"vout_dark_v = {dark:.4f}")
for current, value in zip(CURRENTS, lit):
    print(f"vout_{current * 1e12:g}pA_v = {value:.4f}")
