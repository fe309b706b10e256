import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw, slope  # noqa: E402
from measure.frames import frame_outputs  # noqa: E402

LOG_CURRENTS = np.array([20e-9, 2e-9, 200e-12, 20e-12])  # DEC 0 to 3, the order the sequencer runs
OUT_LOW = 0.3  # V, the gain stage's lowest output
OUT_HEADROOM = 0.4  # V, below VDD

plot = raw.select(raw.read(os.path.join(os.environ["SIGNOFF_DIR"], "testmode.raw")), "Transient")
time = plot["time"]
outputs = frame_outputs(time, plot["v(done)"], plot["v(vout)"], 0.6, 12, before=20e-9)
linear, linear_diode, tested, diode = outputs[0:2], outputs[2:4], outputs[4:8], outputs[8:12]

# WINDOW
top = float(os.environ["SIGNOFF_VDD"]) - OUT_HEADROOM
margin_low = (min(tested.min(), diode.min()) - OUT_LOW) * 1e3
margin_high = (top - max(tested.max(), diode.max())) * 1e3
print(f"window_margin_low_mv = {margin_low:.1f}")
print(f"window_margin_high_mv = {margin_high:.1f}")
print(f"window_margin_mv = {min(margin_low, margin_high):.1f}")

# A decade outside the output range voids the slope: two clipped responses would agree.
clipped = [f"{current * 1e12:g} pA" for current, low, high in
           zip(LOG_CURRENTS, np.minimum(tested, diode), np.maximum(tested, diode)) if low < OUT_LOW or high > top]

# LOG SLOPE
if clipped:
    sys.exit(f"decades outside the output range ({', '.join(clipped)}): no slope at this corner")
slope_test = slope.slope_mv_dec(LOG_CURRENTS, tested)
slope_diode = slope.slope_mv_dec(LOG_CURRENTS, diode)
print(f"slope_test_mv_dec = {slope_test:.2f}")
print(f"slope_diode_mv_dec = {slope_diode:.2f}")
print(f"slope_err_pct = {100 * abs(slope_test - slope_diode) / abs(slope_diode):.3f}")

# DECADES
# each decade's test output against the photodiode's, as an error of the current seen
errors = 100 * (10 ** ((tested - diode) / (slope_diode * 1e-3)) - 1)
for current, error in zip(LOG_CURRENTS, errors):
    print(f"decade_{current * 1e12:g}pA_err_pct = {error:.2f}")
print(f"decade_err_pct = {errors[np.argmax(np.abs(errors))]:.2f}")

# LINEAR FRAMES
# 20 pA then 200 pA from the tester, against photodiode flashes of the same currents and
# length. The step between the two frames drops the offset of the reset sample and the dark
# charge, so the test path's conversion gain is compared with the light path's.
step_test = linear[1] - linear[0]
step_diode = linear_diode[1] - linear_diode[0]
print(f"vout_linear_20pA_v = {linear[0]:.4f}")
print(f"vout_linear_200pA_v = {linear[1]:.4f}")
print(f"vout_linear_diode_low_v = {linear_diode[0]:.4f}")
print(f"vout_linear_diode_high_v = {linear_diode[1]:.4f}")
print(f"linear_gain_err_pct = {100 * (step_test / step_diode - 1):.2f}")
